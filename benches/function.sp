function: transient gain of a -40 dBm 1575 MHz tone after enable
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE
* -40 dBm available from 100 ohm differential is 8.94 mV peak of EMF
vin vin 0 dc 0 sin(0 8.944m 1575meg {ttone})
ebal_p bal_p 0 vin 0 0.5
ebal_n bal_n 0 vin 0 -0.5
rsrc_p bal_p port_p 50 temp=16.85
rsrc_n bal_n port_n 50 temp=16.85

* SOLVER
* The tone starts 20 ns before the gain window, about ten time constants of the load tank, so the
* settling before it runs on steps of up to 1 ns, and the window holds 32 periods. A 20 ps ceiling
* over the whole record takes about half an hour with the extracted core. Once the tone starts,
* trtol 0.1 sets steps of about 14 ps, which read the gain within 0.03 dB of the 20 ps record
* (schematic, tt and ss_hot), where trtol 1 reads 0.2 dB low at ss_hot. The 40 ns of tone read
* 0.003 dB from the 170 ns record that came before it (extracted core, tt).
.param mc=8 bc=3 en0=0 ten=20n ttone=2.0u
.csparam en_s={ten} tone_s={ttone}
.options trtol=0.1 klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(mg_p) v(mg_n) v(pad_p) v(pad_n) i(ls_p) i(ls_n)
tran 20p 2.045u 0 1n
linearize v(mg_p) v(mg_n) v(pad_p) v(pad_n) i(ls_p) i(ls_n)
let vout = v(mg_p) - v(mg_n)
let vpin = v(pad_p) - v(pad_n)
let pair = i(ls_p) + i(ls_n)
let en_rise_s = 0*vout + en_s
let tone_start_s = 0*vout + tone_s
wrdata function_wave.txt vout vpin pair en_rise_s tone_start_s
.endc
.end
