6.02 dB differential pi pad behind a noiseless 100 ohm source
.temp 27
vin inp inn dc 0 ac 1
rsp inp ap 50 noisy=0
rsn inn an 50 noisy=0
r1p ap 0 150.48 dtemp=-10.15
r2p ap bp 37.35 dtemp=-10.15
r3p bp 0 150.48 dtemp=-10.15
r1n an 0 150.48 dtemp=-10.15
r2n an bn 37.35 dtemp=-10.15
r3n bn 0 150.48 dtemp=-10.15
rlp bp 0 50 noisy=0
rln bn 0 50 noisy=0
.control
noise v(bp,bn) vin lin 3 1.55e9 1.6e9
setplot noise1
wrdata noise_pad_quiet_source.dat inoise_spectrum
.endc
.end
