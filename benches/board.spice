.include board_network.spice

* CORE WIRING
* The sign-off extraction of lna_core is C only, so its gate and source wiring resistance is
* carried here, the larger side of each from doc/resistance.rst: gate 1.509 ohm with the finger
* poly (rg_finger is 0.446 of it), source 1.294 ohm.
.param rg_wiring=1.063 rs_wiring=1.294

* DUT
xdut in_p in_n src_p src_n ld_p ld_n rf_out_p rf_out_n iref isense en
+ mc0 mc1 mc2 mc3 bc0 bc1 bc2 vdd vss lofnoise_lna

* REFERENCE CURRENT
* The tester sources iref from a pfet mirror on its own supply, so the pin can never rise above
* vdd, and that supply stays out of the macro's power. The reference sink is {iref} with about
* 0.1 V of compliance, as a tester's current DAC has, so the mirror gate never goes below vss
* while the supply ramps. viref reads the pin current.
vref_supply vdd_ref 0 {vdd}
bref ref_gate 0 i={iref}*tanh(max(v(ref_gate), 0)/50m)
xref_diode ref_gate ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=4 w=200 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xref_out iref_out ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=4 w=200 nf=20 ad=58 as=58 pd=411.6 ps=411.6
viref iref_out iref 0

* SENSE PIN
* Bonded like the other pads. In use the board ties it to ground; while trimming the tester holds
* it at vdd through its lead, and vsense reads the current. rsense_lead of 100 kohm leaves the pin
* open.
cpad_sense isense vss {cpad}
lsense_bw isense sense_bw 1n
rsense_bw sense_bw sense_board 0.2
lsense_lead sense_board sense_lead {lsense_lead}
rsense_lead sense_lead sense_source {rsense_lead}
vsense sense_source 0 {vsense}

* MIXER INPUT STAGE
* 1 pF MIM coupling into an nfet pair, gates at 0.6 V through 10 kohm, 1 mA tail, own supply
vmix vdd_mix 0 {vdd}
vmixg mix_bias 0 0.6
xcmix_p rf_out_p mg_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcmix_n rf_out_n mg_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rmixg_p mg_p mix_bias 10k
rmixg_n mg_n mix_bias 10k
xmix_p md_p mg_p mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
xmix_n md_n mg_n mix_tail 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=1.8 as=2.7 pd=12 ps=18
rmixd_p vdd_mix md_p 500
rmixd_n vdd_mix md_n 500
imix mix_tail 0 1m
