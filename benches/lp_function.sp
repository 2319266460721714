lp function: conversion gain of a -50 dBm 1575.42 MHz tone with the LO running, read 2 us after en rises
.include benches/board_lp.spice
.include spice/lofnoise_lp.spice

* SOURCE
* Three tones of -50 dBm available from 50 ohm (2 mV peak of EMF each): the carrier and the two
* flatness points 2.046 MHz either side. They start with the LO.
.param ptone=-50 atone={sqrt(8*50*1e-3*pow(10, ptone/10))}
vrf_centre emf1 0 dc 0 sin(0 {atone} 1575.42meg {tlo})
vrf_low emf2 emf1 dc 0 sin(0 {atone} 1573.374meg {tlo})
vrf_high emf emf2 dc 0 sin(0 {atone} 1577.466meg {tlo})
rsrc emf port 50

* TIMING
* en rises at 20 ns and the start pulse ends about 0.5 us later. The LO and the tones start 1 us
* before the window, which lets the IF nodes settle to vcm through the mixer's 50 kohm (about
* 0.3 us). The window opens 2 us after en rises and holds one period of 2.046 MHz, so that every
* tone, the LO and the three IFs fall on its bins.
.param mc=8 bc=8 en0=0 ten=20n tlo=1.02u
.param twindow=2.02u tperiod={1/2.046meg}
.csparam en_s={ten} window_s={twindow} period_s={tperiod} lo_s={tlo} emf_v={atone}

* SOLVER
* Steps of at most 20 ps, about 32 a period of the tone, carry the whole record, and linearize puts
* the window on the FFT's grid. A ceiling at the grid's own 7.5 ps took about twice as long and read
* the conversion gain 0.17 dB higher at tt (function bench, schematic).

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* LO STOPPED
* the supply current with en high and the LO stopped, against which the post reads the LO buffer's share
let en_final = @vsupply[dc]
alterparam en0 = $&en_final
alterparam lo_run = 0
reset
op
let stopped_a = -i(vsupply)
set stopped_a = "$&stopped_a"

* GATE SETTLING
* The same start with the LO stopped, on coarse steps: the time from en until the gate of M1 last
* crosses 98% of its value at the window
alterparam en0 = 0
reset
save v(rf_in)
tran 2n $&window_s 0 2n
let final_from = window_s - 100n
meas tran gate_final avg v(rf_in) from=$&final_from to=$&window_s
let gate_level = 0.98*gate_final
meas tran gate_cross when v(rf_in)=$&gate_level cross=last
let gate_settle = gate_cross - en_s
set gate_settle = "$&gate_settle"

alterparam lo_run = 1
reset

save v(port) v(if_p) v(if_n) i(vsupply) i(viref)
let step = period_s/65536
let start = window_s
let stop = window_s + period_s
tran $&step $&stop $&start 20p
linearize v(port) v(if_p) v(if_n) i(vsupply) i(viref)
let vif = v(if_p) - v(if_n)
let vport = v(port)
let isupply = -i(vsupply)
let iref_pin = i(viref)
let en_rise_s = 0*vif + en_s
let window_start_s = 0*vif + window_s
let window_period_s = 0*vif + period_s
let lo_start_s = 0*vif + lo_s
let emf_peak_v = 0*vif + emf_v
let isupply_stopped = 0*vif + $stopped_a
let gate_settle_s = 0*vif + $gate_settle
wrdata lp_function_wave.txt vif vport isupply iref_pin en_rise_s window_start_s window_period_s lo_start_s emf_peak_v isupply_stopped gate_settle_s
quit 0
.endc
.end
