lp iip3: two -40 dBm tones at 1575.42 and 1577.466 MHz, products read at the IF
.include benches/board_lp.spice
.include spice/lofnoise_lp.spice

* TWO-TONE SOURCE
* ptone is the available power of each tone from 50 ohm. The tones land at 4.092 and 6.138 MHz and
* their third-order products at 2.046 and 8.184 MHz, all on the 2.046 MHz grid.
.param ptone=-40 atone={sqrt(8*50*1e-3*pow(10, ptone/10))}
vtone1 emf1 0 dc 0 sin(0 {atone} 1575.42meg 0)
vtone2 emf emf1 dc 0 sin(0 {atone} 1577.466meg 0)
rsrc emf port 50

* TIMING
* en is high from the start, so the operating point is settled, and the LO runs 0.3 us before the
* window of one 2.046 MHz period.
.param mc=8 bc=8 en0={vdd} tlo=0
.param twindow=0.3u tperiod={1/2.046meg}
.csparam window_s={twindow} period_s={tperiod} tone_dbm={ptone}

* SOLVER
* Steps of at most 20 ps, about 32 a period of the tone, carry the whole record, and linearize puts
* the window on the FFT's grid. A ceiling at the grid's own 7.5 ps took about twice as long and read
* the conversion gain 0.17 dB higher at tt (function bench, schematic).

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(port) v(if_p) v(if_n)
let step = period_s/65536
let start = window_s
let stop = window_s + period_s
tran $&step $&stop $&start 20p
linearize v(port) v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
let vport = v(port)
let window_start_s = 0*vif + window_s
let window_period_s = 0*vif + period_s
let ptone_dbm = 0*vif + tone_dbm
wrdata lp_iip3_wave.txt vif vport window_start_s window_period_s ptone_dbm
quit 0
.endc
.end
