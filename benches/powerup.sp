powerup: supply ramp from 0 to vdd in 10 us with en high, then a -40 dBm 1575 MHz tone
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE
* -40 dBm available from 100 ohm differential, 8.94 mV peak of EMF, from ttone on
vin vin 0 dc 0 sin(0 8.944m 1575meg {ttone})
ebal_p bal_p 0 vin 0 0.5
ebal_n bal_n 0 vin 0 -0.5
rsrc_p bal_p port_p 50
rsrc_n bal_n port_n 50

.param mc=8 bc=3 en0={vdd}
.param tramp=10u ttone=12u
.csparam ramp_s={tramp} tone_s={ttone}

* SOLVER
* A 2 ns step ceiling carries the ramp, and once the tone starts the truncation-error control sets
* the step. At the default trtol of 7 that is about 9 points a period, which reads the gain 0.1 dB
* low against a 20 ps ceiling, and trtol 1 still 0.2 dB low at ss_cold. trtol 0.1 brings it within
* 0.02 dB (tt and ss_cold, schematic).
.options trtol=0.1 klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* SUPPLY RAMP
* The bench supply, the tester's iref supply, en and every code pin rise together from 0 V, as
* pins tied to vdd do. The mixer stage keeps its own supply, since it only loads the outputs
* through its coupling capacitors.
let supply = @vsupply[dc]
alter @ven[pwl] = [ 0 0 $&ramp_s $&supply ]
foreach source vsupply vref_supply vmc0 vmc1 vmc2 vmc3 vbc0 vbc1 vbc2
  let final = @{$source}[dc]
  alter @{$source}[dc] = 0
  alter @{$source}[pwl] = [ 0 0 $&ramp_s $&final ]
end

save v(vdd) v(vdd_ref) v(iref) i(viref) i(ls_p) i(ls_n) v(mg_p) v(mg_n) v(pad_p) v(pad_n)
tran 2n 12.045u
let vout = v(mg_p) - v(mg_n)
let vpin = v(pad_p) - v(pad_n)
let pair = i(ls_p) + i(ls_n)
let iref_pin = i(viref)
let vdd_pin = v(vdd)
let vdd_tester = v(vdd_ref)
let iref_v = v(iref)
let ramp_end_s = 0*vout + ramp_s
let tone_start_s = 0*vout + tone_s
wrdata powerup_wave.txt vout vpin pair iref_pin vdd_pin vdd_tester iref_v ramp_end_s tone_start_s
quit 0
.endc

.end
