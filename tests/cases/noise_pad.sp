6.02 dB differential pi pad between 100 ohm ports, noise at 290 K
* A resistor's temp instance parameter does not set its noise temperature in
* ngspice 45, so every noisy resistor is held at 290 K with dtemp against .temp 27.
.temp 27
vin inp inn dc 0 ac 1
rsp inp ap 50 dtemp=-10.15
rsn inn an 50 dtemp=-10.15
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
wrdata noise_pad.dat inoise_spectrum
.endc
.end
