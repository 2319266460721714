stability: four-port S-parameters for mu, every match code, source pads 100 to 250 fF, longest supply wires, Lg at Q 80, isense grounded, open and held by the tester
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

* ISENSE TERMINATIONS
* In use the board ties the pin to its ground or leaves it open (100 kohm). In sense mode the
* tester holds it at vdd through its lead: 10 nH and 1 ohm for a probe needle and its trace to the
* force line's bypass, and 20 nH for a bypass some 10 mm further out. With 30 nH the sense cascodes
* and the lead oscillate near 0.9 GHz, so the tester's bypass must sit within 20 nH of the pin. The grounded pin runs every
* pad and code; the others run the edge pads and the codes of the sweep, to keep the extracted
* bench within its time.
set terminations = ( ground open sense_short sense_long )
set sense_vdd = ( 0 0 1 1 )
set lead_henry = ( 1e-12 1e-12 10e-9 20e-9 )
set lead_ohm = ( 1e-3 100e3 1 1 )

* TERMINATION, SOURCE PAD AND MATCH CODE SWEEP
* Each record carries the isense termination, the source pad capacitance and the match code that
* the circuit holds, as constant columns, so the post can check them against the file name.
foreach index 1 2 3 4
  set termination = $terminations[$index]
  let vsense_volt = $sense_vdd[$index] * @vsupply[dc]
  alterparam vsense = $&vsense_volt
  alterparam lsense_lead = $lead_henry[$index]
  alterparam rsense_lead = $lead_ohm[$index]
  if $index = 1
    set pads = ( 100 150 200 250 )
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set pads = ( 100 250 )
    set codes = ( 0 7 15 )
  end
  foreach pad $pads
    let pad_farad = $pad * 1e-15
    alterparam cpad_src = $&pad_farad
    foreach code $codes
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
      let vsense_vdd = 0*real(frequency) + @vsense[dc]/@vsupply[dc]
      let lsense_lead_nh = 0*real(frequency) + 1e9*@lsense_lead[inductance]
      let rsense_lead_ohm = 0*real(frequency) + @rsense_lead[resistance]
      wrdata stability_{$termination}_pad{$pad}_mc{$code}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4 cpad_src_ff cpad_src_n_ff mc_code lvdd_nh lvss_nh lg_p_nh rlg_p_ohm lg_n_nh rlg_n_ohm vsense_vdd lsense_lead_nh rsense_lead_ohm
    end
  end
end

quit 0
.endc

.end
