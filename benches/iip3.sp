iip3: two tones at 1560 and 1600 MHz into the differential input, mc 8, bc 3
.include benches/board.spice
.include spice/lofnoise_lna.spice

* TWO-TONE SOURCE
* ptone is the available power of each tone from the 100 ohm differential source, so its
* open-circuit amplitude is sqrt(8 R P).
.param ptone=-50 f1=1560e6 f2=1600e6
.param atone={sqrt(8*100*1e-3*pow(10, ptone/10))}
vtone1 vin tone_mid dc 0 ac 1 sin(0 {atone} {f1})
vtone2 tone_mid 0 dc 0 sin(0 {atone} {f2})
ebal_p bal_p 0 vin 0 0.5
ebal_n bal_n 0 vin 0 -0.5
rsrc_p bal_p port_p 50
rsrc_n bal_n port_n 50

.csparam tone_dbm={ptone} tone1_hz={f1} tone2_hz={f2}

* SOLVER
* At -50 dBm the products sit 90 dB below the tones. With reltol 1e-5 and a 10 ps ceiling the
* solver cuts about 700 of its steps, and linearize then interpolates them onto the 10 ps grid,
* which moved IM3 by 2.9 dB at -40 dBm (tt, schematic). A 4 ps ceiling keeps every step at 4 ps,
* so linearize only resamples a uniform grid, and the post refuses a record where it did not.
* KLU solves the extracted core's matrix about 1.5 times as fast as the default solver (function
* bench, tt, gain within 0.001 dB); no transient bench runs .noise, which KLU breaks.
.options reltol=1e-5 klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* SMALL-SIGNAL GAIN
* at both tones and both third-order products
ac lin 4 1520e6 1640e6
let gain = v(mg_p, mg_n)/v(vin)
wrdata iip3_gain.dat gain

* TWO TONES
* en is high from the start, so the operating point is settled. The tones and both products sit
* on a 40 MHz grid, so two whole periods of the spacing take 50 ns; the 25 ns before them let the
* input and tank networks ring out. A 400 ns record of the same tones (200 ns of settling) read
* the same intercept within 0.001 dB (tt, schematic). The two levels sit below the partial IM3
* cancellation near -30 dBm, and 10 dB apart let the post check the 1:1 and 3:1 slopes before it
* trusts an intercept.
foreach level -50 -40
  alterparam ptone=$level
  reset
  save v(mg_p) v(mg_n)
  tran 4p 75n 25n 4p
  let raw_points = length(time)
  set raw_points = "$&raw_points"
  linearize v(mg_p) v(mg_n)
  let vdiff = v(mg_p) - v(mg_n)
  * the stimulus and the solver's own point count go with the record as constant columns
  let ptone_dbm = 0*vdiff + tone_dbm
  let f1_hz = 0*vdiff + tone1_hz
  let f2_hz = 0*vdiff + tone2_hz
  let tran_points = 0*vdiff + $raw_points
  wrdata iip3_tran_at{$level}.dat vdiff ptone_dbm f1_hz f2_hz tran_points
end

quit 0
.endc

.end
