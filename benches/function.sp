function: transient gain of a -40 dBm 1575 MHz tone after enable
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE
* -40 dBm available from 100 ohm differential is 8.94 mV peak of EMF
vin vin 0 dc 0 sin(0 8.944m 1575meg)
ebal_p bal_p 0 vin 0 0.5
ebal_n bal_n 0 vin 0 -0.5
rsrc_p bal_p port_p 50 temp=16.85
rsrc_n bal_n port_n 50 temp=16.85

.param mc=8 bc=3 en0=0 ten=20n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(mg_p) v(mg_n) v(pad_p) v(pad_n)
tran 20p 2.12u 0 20p
linearize v(mg_p) v(mg_n) v(pad_p) v(pad_n)
let vout = v(mg_p) - v(mg_n)
let vpin = v(pad_p) - v(pad_n)
wrdata function_wave.txt vout vpin
.endc
.end
