.subckt lp_bias iref ibias icas fast vcm en bc0 bc1 bc2 bc3 vdd vss

* REFERENCE
* MR sinks iref whatever en is, so the pin never floats up. The pin sits about 0.29 V above MR's
* gate and holds both cascode gates, so MR and MN share one Vds near 0.23 V, 168 mV above Vdsat at
* ss_cold. iref times a res_high_po tracks the bandgap, so the offset holds over the res corners.
xrr iref ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=28   ; about 29 kohm
xmrc ref_gate iref ref_drain vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   ; twice MR's W/L for a lower Vgs
xmr ref_drain ref_gate ref_source vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   ; long, 64 um2 against MN's offset
xsr ref_source vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16   ; always on, matches xsn

* PFET DIODE
xmnc pgate iref mirror_drain vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   ; copy of xmrc
xmn mirror_drain ref_gate mirror_source vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32   ; copy of xmr
xsn mirror_source en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16   ; 4 um, about 3 mV of drop
xmp pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=86 nf=86 ad=24.94 as=24.94 pd=221.9 ps=221.9   ; 86 units of iref/86

* DAC
* One unit is one 1 um finger at L 2 um, a copy of a diode finger, so it carries iref/86 and ibias is
* 1.64 iref at bc 8. Four single bits and five products of two bits give a near-geometric law with
* steps of 4.3 to 5.2% and a span of 2.0, so the step is about the same share of ibias at every
* code. A binary law over the same span would step by 6.7% near bc 0, where ff_cold trims.
* Units on at codes 0 to 15: 97 102 107 112 117 123 129 135 141 148 155 162 170 178 186 194.
* The block draws (151 + units on) iref/86 from vdd, so its share of the LNA current (20 ibias) is
* k = 1/20 + 151/(20 units), 0.128 at bc 0, 0.1035 at bc 8 and 0.089 at bc 15.
xdf ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=97 nf=97 ad=28.13 as=28.13 pd=250.3 ps=250.3   ; fixed
xd0 ibias gate0 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=5 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9   ; bc0
xd1 ibias gate1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=10 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8   ; bc1
xd2 ibias gate2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=20 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6   ; bc2
xd3 ibias gate3 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=44 nf=44 ad=12.76 as=12.76 pd=113.5 ps=113.5   ; bc3
xd02 ibias gate02 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; bc0 and bc2
xd03 ibias gate03 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   ; bc0 and bc3
xd12 ibias gate12 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16   ; bc1 and bc2
xd13 ibias gate13 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32   ; bc1 and bc3
xd23 ibias gate23 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=9 nf=9 ad=2.61 as=2.61 pd=23.22 ps=23.22   ; bc2 and bc3

* BIT SWITCHES
* The bits switch the group gates, not the drains, so no switch drop enters the ratio. The pfet gate
* sits at 0.5 to 0.9 V, too low for a pfet pass, so a series nfet chain (en and the group's bits)
* passes it and parallel pfets pull an off group to vdd. Every switch is of minimum size because
* it carries no DC.
xp0_en pass0 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0_bc0 gate0 bc0 pass0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0_en gate0 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0_bc0 gate0 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp1_en pass1 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1_bc1 gate1 bc1 pass1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_en gate1 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_bc1 gate1 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp2_en pass2 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2_bc2 gate2 bc2 pass2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_en gate2 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_bc2 gate2 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp3_en pass3 en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3_bc3 gate3 bc3 pass3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_en gate3 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_bc3 gate3 bc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp02_en pass02a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp02_bc0 pass02b bc0 pass02a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp02_bc2 gate02 bc2 pass02b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu02_en gate02 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu02_bc0 gate02 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu02_bc2 gate02 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp03_en pass03a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp03_bc0 pass03b bc0 pass03a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp03_bc3 gate03 bc3 pass03b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu03_en gate03 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu03_bc0 gate03 bc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu03_bc3 gate03 bc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp12_en pass12a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12_bc1 pass12b bc1 pass12a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12_bc2 gate12 bc2 pass12b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu12_en gate12 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu12_bc1 gate12 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu12_bc2 gate12 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp13_en pass13a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp13_bc1 pass13b bc1 pass13a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp13_bc3 gate13 bc3 pass13b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu13_en gate13 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu13_bc1 gate13 bc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu13_bc3 gate13 bc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xp23_en pass23a en pgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp23_bc2 pass23b bc2 pass23a vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp23_bc3 gate23 bc3 pass23b vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu23_en gate23 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu23_bc2 gate23 bc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu23_bc3 gate23 bc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE REPLICA FEED
xpc icas pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=43 nf=43 ad=12.47 as=12.47 pd=110.9 ps=110.9   ; 43 units, iref/2

* COMMON MODE
* 22 units (2.56 uA at tt) into about 155 kohm give 0.37 to 0.40 V over the corners
xpm vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=22 nf=22 ad=6.38 as=6.38 pd=56.76 ps=56.76   ; 22 units
xrm vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=155   ; about 155 kohm
xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, settles vcm in about 0.3 us

* START PULSE
* fast is en and not start. start follows en through about 255 kohm and 6 pF, so fast falls 0.7 to
* 1.4 us after en rises (ff_cold to ss_hot). The pulse must outlast the start of the mirror, whose
* pgate line iref charges in about 0.2 us, and the charging of the DC block through ibias. At 3 pF
* it ended with the gate 0.17 V short at tt, and Rb then took over 1 us more. enb empties the
* capacitor while en is low, so every en edge gives a whole pulse.
xrs en start vss sky130_fd_pr__res_high_po w=0.35 l=255   ; about 255 kohm
xcs0 start vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4   ; four quarters of 6.0 pF, 30 um at most a side
xcs1 start vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcs2 start vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcs3 start vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrst start enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; empties start while en is low
xfp1 fast_mid enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; pfets twice the nfets for a mid trip point
xfp2 fast start fast_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn1 fast enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn2 fast start vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE
* minimum size, no DC in use
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup pgate en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; holds the mirror off while en is low
xdi ibias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc icas enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdm vcm enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* The MIM bottom plates sit on vss, where their parasitic shorts out.
cw_iref iref vss 3f
cw_ref_gate ref_gate vss 2f
cw_ref_drain ref_drain vss 1f
cw_ref_source ref_source vss 1f
cw_mirror_drain mirror_drain vss 1f
cw_mirror_source mirror_source vss 1f
cw_pgate pgate vss 15f
cw_ibias ibias vss 6f
cw_icas icas vss 3f
cw_vcm vcm vss 3f
cw_start start vss 3f
cw_fast fast vss 2f
cw_fast_mid fast_mid vss 1f
cw_en en vss 3f
cw_enb enb vss 3f
cw_gate0 gate0 vss 2f
cw_pass0 pass0 vss 1f
cw_gate1 gate1 vss 2f
cw_pass1 pass1 vss 1f
cw_gate2 gate2 vss 2f
cw_pass2 pass2 vss 1f
cw_gate3 gate3 vss 2f
cw_pass3 pass3 vss 1f
cw_gate02 gate02 vss 2f
cw_pass02a pass02a vss 1f
cw_pass02b pass02b vss 1f
cw_gate03 gate03 vss 2f
cw_pass03a pass03a vss 1f
cw_pass03b pass03b vss 1f
cw_gate12 gate12 vss 2f
cw_pass12a pass12a vss 1f
cw_pass12b pass12b vss 1f
cw_gate13 gate13 vss 2f
cw_pass13a pass13a vss 1f
cw_pass13b pass13b vss 1f
cw_gate23 gate23 vss 2f
cw_pass23a pass23a vss 1f
cw_pass23b pass23b vss 1f
cw_bc0 bc0 vss 2f
cw_bc1 bc1 vss 2f
cw_bc2 bc2 vss 2f
cw_bc3 bc3 vss 2f
.ends lp_bias
