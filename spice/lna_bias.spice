.subckt lna_bias iref ibias icas vbn en bc0 bc1 bc2 vdd vss

* REFERENCE
* MR sinks iref whatever en is, so the pin never floats up. The pin sits about 0.2 V above MR's gate
* and holds both cascode gates, so MR and the mirror nfet share one Vds near 0.19 V. iref times a
* res_high_po tracks the bandgap, so the offset holds over corners. The mirror cascode drain is the
* pfet diode, only 0.37 V up at ss_cold, so MR and MN are wide for a Vdsat near 60 mV there. At
* 40 um they left the stack 103 mV of headroom at ss_cold; at 160 um it is 128 mV, and their
* offset falls from 0.9 to 0.7%.
xrr iref ref_gate vss sky130_fd_pr__res_high_po w=1.41 l=7.8   ; about 2.1 kohm
xmrc ref_gate iref ref_drain vss sky130_fd_pr__nfet_01v8 l=1 w=320 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56   ; wide, low Vdsat
xmr ref_drain ref_gate ref_source vss sky130_fd_pr__nfet_01v8 l=1 w=160 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
xsr ref_source vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   ; always on, matches xsn

* PFET DIODE
xmnc pgate iref mirror_drain vss sky130_fd_pr__nfet_01v8 l=1 w=320 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56   ; copy of xmrc
xmn mirror_drain ref_gate mirror_source vss sky130_fd_pr__nfet_01v8 l=1 w=160 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6   ; copy of xmr
xsn mirror_source en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmp pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=304 nf=38 ad=88.16 as=88.16 pd=630.04 ps=630.04   ; 19 units of iref/19

* DAC
* One output unit is four 8 um fingers at L 2 um (two diode units, 2 iref/19), long enough that ibias
* moves under 1% for its node at 0.6 to 1.0 V. The fixed part is 30 units rather than 31 because the
* mirrors read about 2% high at tt, so the nominal falls between codes 3 and 4 with room at both ends.
xdf ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=960 nf=120 ad=278.4 as=278.4 pd=1989.6 ps=1989.6   ; 30 fixed units
xd0 ibias gate0 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=64 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64   ; 2 units
xd1 ibias gate1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=128 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28   ; 4 units
xd2 ibias gate2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=256 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56   ; 8 units

* BIT SWITCHES
* The bits switch the group gates, not the drains, so no switch drop enters the ratio. The pfet gate
* sits at 0.37 to 0.74 V, too low for a pfet pass, so a series nfet pair (en, bit) passes it and a
* pfet pair pulls an off group to vdd.
xpa0 pass0 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0 gate0 bc0 pass0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua0 gate0 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub0 gate0 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpa1 pass1 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 gate1 bc1 pass1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua1 gate1 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub1 gate1 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xpa2 pass2 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 gate2 bc2 pass2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua2 gate2 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub2 gate2 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE REPLICA FEED
xpc icas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=152 nf=19 ad=44.08 as=44.08 pd=315.02 ps=315.02   ; 9.5 units, iref/2

* TAIL REFERENCE
* The buffer tails are 16 copies of xmv, so each carries 8 iref.
xpv vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=152 nf=19 ad=44.08 as=44.08 pd=315.02 ps=315.02   ; 9.5 units, iref/2
xmv vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcv0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ENABLE
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi ibias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc icas enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdv vbn enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* The MIM bottom plates sit on vss, where their parasitic shorts out.
cw_iref iref vss 5f
cw_ref_gate ref_gate vss 3f
cw_ref_drain ref_drain vss 1f
cw_ref_source ref_source vss 1f
cw_mirror_drain mirror_drain vss 1f
cw_mirror_source mirror_source vss 1f
cw_pgate pgate vss 10f
cw_ibias ibias vss 6f
cw_icas icas vss 4f
cw_vbn vbn vss 4f
cw_gate0 gate0 vss 2f
cw_gate1 gate1 vss 2f
cw_gate2 gate2 vss 3f
cw_pass0 pass0 vss 1f
cw_pass1 pass1 vss 1f
cw_pass2 pass2 vss 1f
cw_en en vss 3f
cw_enb enb vss 3f
cw_bc0 bc0 vss 2f
cw_bc1 bc1 vss 2f
cw_bc2 bc2 vss 2f
.ends lna_bias
