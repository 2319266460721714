stability: four-port S-parameters for mu, every match code, source pads 100 to 250 fF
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
    wrdata stability_pad{$pad}_mc{$code}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4 cpad_src_ff cpad_src_n_ff mc_code
  end
end

quit 0
.endc

.end
