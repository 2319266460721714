.subckt lna_bias iref ibias icas vbn en bc0 bc1 bc2 vdd vss

* REFERENCE
* MR sinks iref whatever en is, so the pin never floats up. The pin sits about 0.2 V above MR's gate
* and holds both cascode gates, so MR and the mirror nfet share one Vds near 0.19 V. iref times a
* res_high_po tracks the bandgap, so the offset holds over corners. The mirror cascode drain is the
* pfet diode, only 0.37 V up at ss_cold, so MR and MN are wide for a Vdsat near 60 mV there. At
* 40 um they left the stack 103 mV of headroom at ss_cold; at 160 um it is 121 mV, and their
* offset falls from 0.9 to 0.7%. The offset resistor balances the mirror cascode against MN where
* slow devices meet low passives (iref 117 uA at 1.62 V, -40 C), which leaves both 107 to 116 mV.
xrr iref ref_gate vss sky130_fd_pr__res_high_po w=1.41 l=7.4   ; about 2.0 kohm
xmrc ref_gate iref ref_drain vss sky130_fd_pr__nfet_01v8 l=1 w=320 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56   ; wide, low Vdsat
xmr ref_drain ref_gate ref_source vss sky130_fd_pr__nfet_01v8 l=1 w=160 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
xsr ref_source vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64   ; always on, matches xsn

* PFET DIODE
xmnc pgate iref mirror_drain vss sky130_fd_pr__nfet_01v8 l=1 w=320 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56   ; copy of xmrc
xmn mirror_drain ref_gate mirror_source vss sky130_fd_pr__nfet_01v8 l=1 w=160 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6   ; copy of xmr
xsn mirror_source en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmp pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=304 nf=38 ad=88.16 as=88.16 pd=630.04 ps=630.04   ; 19 units of iref/19

* DAC
* One unit is one 7.84 um finger at L 2 um, 0.49 of a diode finger (iref/38 times 0.98), long enough
* that ibias moves under 1% for its node at 0.6 to 1.0 V. The 0.98 moves every corner's nominal die
* 0.3 of a code up, so that tt, ss_cold, ss_hot and ff_cold trim within 0.15 of a code of a step
* (at 8 um they sat 0.15 to 0.43 of a code off, tt worst). Three groups switch on the product of
* two bits, so every code step adds 6.8 to 7.1% and the step is the same share of the nominal at
* every corner. A binary law over the same 1.6:1 range would step by 8.6% near bc 0, where ff_cold
* trims, and by 5.4% near bc 7. Fingers on at codes 0 to 7: 299 320 342 366 392 420 449 480.
xdf ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2344.16 nf=299 ad=679.806 as=679.806 pd=4861.74 ps=4861.74   ; fixed
xd0 ibias gate0 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=164.64 nf=21 ad=47.7456 as=47.7456 pd=341.46 ps=341.46   ; bc0
xd1 ibias gate1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=337.12 nf=43 ad=97.7648 as=97.7648 pd=699.18 ps=699.18   ; bc1
xd2 ibias gate2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=729.12 nf=93 ad=211.445 as=211.445 pd=1512.18 ps=1512.18   ; bc2
xd01 ibias gate01 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=23.52 nf=3 ad=6.8208 as=6.8208 pd=48.78 ps=48.78   ; bc0 and bc1
xd02 ibias gate02 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=54.88 nf=7 ad=15.9152 as=15.9152 pd=113.82 ps=113.82   ; bc0 and bc2
xd12 ibias gate12 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=109.76 nf=14 ad=31.8304 as=31.8304 pd=227.64 ps=227.64   ; bc1 and bc2

* BIT SWITCHES
* The bits switch the group gates, not the drains, so no switch drop enters the ratio. The pfet gate
* sits at 0.37 to 0.74 V, too low for a pfet pass, so a series nfet chain (en and the group's bits)
* passes it and parallel pfets pull an off group to vdd.
xp0_en pass0 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_bc0 gate0 bc0 pass0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0_en gate0 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu0_bc0 gate0 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp1_en pass1 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_bc1 gate1 bc1 pass1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_en gate1 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_bc1 gate1 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp2_en pass2 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_bc2 gate2 bc2 pass2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_en gate2 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_bc2 gate2 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp01_en pass01a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp01_bc0 pass01b bc0 pass01a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp01_bc1 gate01 bc1 pass01b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu01_en gate01 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu01_bc0 gate01 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu01_bc1 gate01 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp02_en pass02a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp02_bc0 pass02b bc0 pass02a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp02_bc2 gate02 bc2 pass02b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu02_en gate02 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu02_bc0 gate02 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu02_bc2 gate02 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp12_en pass12a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12_bc1 pass12b bc1 pass12a vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12_bc2 gate12 bc2 pass12b vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu12_en gate12 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu12_bc1 gate12 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu12_bc2 gate12 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE REPLICA FEED
xpc icas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=152 nf=19 ad=44.08 as=44.08 pd=315.02 ps=315.02   ; 9.5 units, iref/2

* TAIL REFERENCE
* The buffer tails are 16 copies of xmv, so each carries 8 iref.
xpv vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=152 nf=19 ad=44.08 as=44.08 pd=315.02 ps=315.02   ; 9.5 units, iref/2
xmv vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=3 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
cw_pgate pgate vss 20f
cw_ibias ibias vss 6f
cw_icas icas vss 4f
cw_vbn vbn vss 4f
cw_gate0 gate0 vss 2f
cw_pass0 pass0 vss 1f
cw_gate1 gate1 vss 3f
cw_pass1 pass1 vss 1f
cw_gate2 gate2 vss 3f
cw_pass2 pass2 vss 1f
cw_gate01 gate01 vss 2f
cw_pass01a pass01a vss 1f
cw_pass01b pass01b vss 1f
cw_gate02 gate02 vss 2f
cw_pass02a pass02a vss 1f
cw_pass02b pass02b vss 1f
cw_gate12 gate12 vss 2f
cw_pass12a pass12a vss 1f
cw_pass12b pass12b vss 1f
cw_en en vss 3f
cw_enb enb vss 3f
cw_bc0 bc0 vss 2f
cw_bc1 bc1 vss 2f
cw_bc2 bc2 vss 2f
.ends lna_bias
