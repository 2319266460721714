core: lna_core alone with its input network, load tank and a fixed load, noise figure at 1575 MHz
.include benches/board_network.spice
.include spice/lna_tank.spice

* CORE WIRING
* none here, since the core's own extraction carries its wiring resistance
.param rg_wiring=0 rs_wiring=0

* SOURCE PORTS
* noiseless, in place of the 50 ohm source resistors, driven in antiphase as the differential source
vport_p port_p 0 dc 0 ac 0.5 portnum 1 z0 50
vport_n port_n 0 dc 0 ac 0.5 180 portnum 2 z0 50

* CORE UNDER TEST
xcore in_p in_n src_p src_n ld_p ld_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss lna_core
xtank ld_p ld_n vdd vss lna_tank

* BIAS CURRENTS
* MB carries a quarter of the 4.0 mA pair, and the cascode replica iref/2, as lna_bias delivers
* them at the trimmed code. Each comes from vdd through a pfet mirror, so it has a real compliance.
.param ibias_bench=1m icas_bench={iref/2}
iibias_ref ibias_ref 0 {ibias_bench}
xpibias_ref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
xpibias ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6
iicas_ref icas_ref 0 {icas_bench}
xpicas_ref icas_ref icas_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpicas icas icas_ref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* SENSE PIN
* tied low, as in use
visense isense vss 0

* FIXED LOAD
* in place of the followers, their 15 fF of input capacitance at 1575 MHz (benches/blocks/buffer_ac.sp)
xcload_p ld_p vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcload_n ld_n vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam mc=$code
  reset
  sp lin 161 1.2g 2.0g
  wrdata core_sp_mc{$code}.dat S_1_1 S_1_2 S_2_1 S_2_2
  ac lin 1 1575e6 1575e6
  let gain = v(ld_p) - v(ld_n)
  wrdata core_gain_mc{$code}.dat gain
  noise v(ld_p, ld_n) vport_p lin 1 1575e6 1575e6 1
  wrdata core_noise_mc{$code}.dat onoise_spectrum
end
quit 0
.endc
.end
