lp stability: two-port S-parameters from the line to ld for mu, mc 0 and 15, both switches off and each held on
.include benches/board_lp.spice
.include spice/lofnoise_lp.spice

* PORTS
* The line port replaces the 50 ohm source. The ld port sits at vdd through 10 kohm, so it draws no
* DC from the tank and barely loads it; the post renormalises both ports to 50 ohm.
vport port 0 dc 0 ac 1 portnum 1 z0 50
vport_ld ld 0 dc {vdd} ac 1 portnum 2 z0 10k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* EDGE OF THE BOARD RANGE
* the longest supply bond wires and the best gate inductor
alterparam lsupply = 1.2n
alterparam qlg = 80

* SWITCH STATES
* The LO is stopped. Both inputs low leave both switches off, the LNA's least damped state; an
* input held high holds its switch on, which loads the tank through the coupling capacitor.
set states = ( off p_on n_on )
set held_p = ( 0 1 0 )
set held_n = ( 0 0 1 )
alterparam lo_run = 0
foreach index 1 2 3
  set state = $states[$index]
  alterparam hold_p = $held_p[$index]
  alterparam hold_n = $held_n[$index]
  foreach code 0 15
    alterparam mc = $code
    reset
    sp dec 200 50e6 10.5e9
    let mc_code = 0*real(frequency) + (@vmc0[dc] + 2*@vmc1[dc] + 4*@vmc2[dc] + 8*@vmc3[dc])/@vsupply[dc]
    let hold_p_vdd = 0*real(frequency) + @vlo_p[dc]
    let hold_n_vdd = 0*real(frequency) + @vlo_n[dc]
    let lvdd_nh = 0*real(frequency) + 1e9*@lvdd[inductance]
    let lvss_nh = 0*real(frequency) + 1e9*@lvss[inductance]
    let lg_nh = 0*real(frequency) + 1e9*@lg[inductance]
    let rlg_ohm = 0*real(frequency) + @rlg[resistance]
    wrdata lp_stability_{$state}_mc{$code}.dat S_1_1 S_1_2 S_2_1 S_2_2 mc_code hold_p_vdd hold_n_vdd lvdd_nh lvss_nh lg_nh rlg_ohm
  end
end

quit 0
.endc

.end
