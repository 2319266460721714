lp powerup: supply, en, codes and the LO rise together from 0 V, then the conversion gain of a -50 dBm 1575.42 MHz tone
.include benches/board_lp.spice
.include spice/lofnoise_lp.spice

* SOURCE
* -50 dBm available from 50 ohm, 2 mV peak of EMF, from t = 0
.param ptone=-50 atone={sqrt(8*50*1e-3*pow(10, ptone/10))}
vrf emf 0 dc 0 sin(0 {atone} 1575.42meg 0)
rsrc emf port 50

* TIMING
* Every rail and pin ramps over tramp. The window opens 2 us after the ramp ends and holds one IF
* period, so the tone, the LO and the IF fall on its bins.
.param mc=8 bc=8 en0={vdd} tlo=0
.param tramp=0.5u twindow=2.5u tperiod={1/4.092meg}
.csparam ramp_s={tramp} window_s={twindow} period_s={tperiod} emf_v={atone}

* SOLVER
* Steps of at most 20 ps, about 32 a period of the tone, carry the whole record, and linearize puts
* the window on the FFT's grid. A ceiling at the grid's own 7.5 ps took about twice as long and read
* the conversion gain 0.17 dB higher at tt (function bench, schematic).

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* SUPPLY RAMP
* The bench supply, the reference's supply, the LO's rail, en and every code pin rise together
* from 0 V, as pins tied to vdd do.
let supply = @vsupply[dc]
alter @ven[pwl] = [ 0 0 $&ramp_s $&supply ]
foreach source vsupply vref_supply vlo_rail vmc0 vmc1 vmc2 vmc3 vbc0 vbc1 vbc2 vbc3
  let final = @{$source}[dc]
  alter @{$source}[dc] = 0
  alter @{$source}[pwl] = [ 0 0 $&ramp_s $&final ]
end

save v(port) v(if_p) v(if_n) v(vdd) i(vsupply)
let step = period_s/32768
let stop = window_s + period_s
let start = window_s
tran $&step $&stop $&start 20p
linearize v(port) v(if_p) v(if_n) v(vdd) i(vsupply)
let vif = v(if_p) - v(if_n)
let vport = v(port)
let vdd_pin = v(vdd)
let isupply = -i(vsupply)
let ramp_end_s = 0*vif + ramp_s
let window_start_s = 0*vif + window_s
let window_period_s = 0*vif + period_s
let emf_peak_v = 0*vif + emf_v
wrdata lp_powerup_wave.txt vif vport vdd_pin isupply ramp_end_s window_start_s window_period_s emf_peak_v
quit 0
.endc
.end
