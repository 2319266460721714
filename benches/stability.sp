stability: four-port S-parameters for mu, every match code, source pads 100 to 250 fF, longest supply wires, Lg at Q 80
.include benches/board.spice
.include spice/lofnoise_lna.spice

* SOURCE PORTS
* in place of the 50 ohm source resistors
vport_p port_p 0 dc 0 ac 1 portnum 1 z0 50
vport_n port_n 0 dc 0 ac 1 portnum 2 z0 50

* LOAD PORTS
* A port drives its node through z0 in every analysis. At 10 kohm and the 0.6 V gate bias they
* leave the mixer gates on bias and barely load them. The post renormalises every port to 50 ohm.
vport_mp mg_p 0 dc 0.6 ac 1 portnum 3 z0 10k
vport_mn mg_n 0 dc 0.6 ac 1 portnum 4 z0 10k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* EDGE OF THE BOARD RANGE
* The longest supply bond wires, the least core wiring resistance and the best gate inductor of the
* range that the stability sweep (make stability-sweep) covers, where it finds the least mu. The
* record carries the wires and Lg's inductance and loss as constant columns.
alterparam lsupply = 1.2n
alterparam qlg = 80
alterparam rg_wiring = 0.5
alterparam rs_wiring = 0.5

* SOURCE PAD AND MATCH CODE SWEEP
* Each record carries the source pad capacitance and the match code that the circuit holds, as
* constant columns, so the post can check them against the file name.
foreach pad 100 150 200 250
  let pad_farad = $pad * 1e-15
  alterparam cpad_src = $&pad_farad
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam mc = $code
    reset
    sp dec 200 50e6 10.5e9
    let cpad_src_ff = 0*real(frequency) + 1e15*@csrc_p[capacitance]
    let cpad_src_n_ff = 0*real(frequency) + 1e15*@csrc_n[capacitance]
    let mc_code = 0*real(frequency) + (@vmc0[dc] + 2*@vmc1[dc] + 4*@vmc2[dc] + 8*@vmc3[dc])/@vsupply[dc]
    let lvdd_nh = 0*real(frequency) + 1e9*@lvdd[inductance]
    let lvss_nh = 0*real(frequency) + 1e9*@lvss[inductance]
    let lg_p_nh = 0*real(frequency) + 1e9*@lg_p[inductance]
    let rlg_p_ohm = 0*real(frequency) + @rlg_p[resistance]
    let lg_n_nh = 0*real(frequency) + 1e9*@lg_n[inductance]
    let rlg_n_ohm = 0*real(frequency) + @rlg_n[resistance]
    wrdata stability_pad{$pad}_mc{$code}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4 cpad_src_ff cpad_src_n_ff mc_code lvdd_nh lvss_nh lg_p_nh rlg_p_ohm lg_n_nh rlg_n_ohm
  end
end

quit 0
.endc

.end
