.subckt lna_core g_p g_n s_p s_n d_p d_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss

* INPUT PAIR
* W_opt = 1/(3 w L Cox Rs) is about 540 um. Cex takes over part of Ct, so 240 um (120 x 2 um) at
* 2 mA gives gm/Id near 14, gm near 28 mS and Cgg near 0.17 pF. With Ct of 0.35 to 0.7 pF over the
* codes and Ls of 2 nH, the branch's gm Ls/Ct sits near 80 to 160 ohm, which the 250 fF of pad and
* ESD pull down to about 32 to 39 ohm per side at the pad plane at the trimmed codes.
* 2 um fingers contacted at both ends keep Rg near 0.45 ohm
xm1p x_p g_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm1n x_n g_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* CASCODE
* as wide as M1
xm2p d_p cas_use x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm2n d_n cas_use x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* SENSE CASCODES
* While the tester holds isense at vdd, M3 takes the pair's whole current from each cascode node
* to the pin and M2 is off. M3 is a copy of M2, so M1 keeps the Vds it has in use.
xm3p sense_drain cas_sense x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm3n sense_drain cas_sense x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
* About 43 ohm between the joined drains and the pad, so M3 into a tester's lead stays stable
xrsense1 sense_drain isense vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsense2 sense_drain isense vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* MATCH ARRAYS
* Cex is 1, 2, 4 and 8 switched units of 34 fF across each gate-source, top plate on the gate.
* There is no fixed unit. Ct is held as small as the code range allows and Lg centres the codes,
* because the input's real part falls with Ct (gm Ls / Ct, seen through the pad). An off
* bit still leaves its switch's drain capacitance in series at the gate, so the step is sized as on
* minus off. Switches scale with the bit at 15 um per unit (Ron near 52 ohm). Every switch source
* diffusion sits on the source node, where it lowers the resonance of Ls with the node, so the
* switches are half the width that the noise budget alone would pick.
xcex0p0 g_p b0_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex1p0 g_p b1_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex1p1 g_p b1_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2p0 g_p b2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2p1 g_p b2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2p2 g_p b2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2p3 g_p b2_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p0 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p1 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p2 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p3 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p4 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p5 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p6 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3p7 g_p b3_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xsw0p b0_p swg0_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1p b1_p swg1_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xsw2p b2_p swg2_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xsw3p b3_p swg3_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9
* Each switch gate sits behind 10 kohm, so at RF it floats with the channel. Tied straight to the
* code line, the on-channel capacitance loaded the source to ground, and with Ls above resonance the
* input showed negative resistance near 4 GHz at mc 15.
xrsg0p mc0 swg0_p vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg1p mc1 swg1_p vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg2p mc2 swg2_p vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg3p mc3 swg3_p vss sky130_fd_pr__res_high_po w=0.35 l=9
* off bottom plates held at vdd through 80 kohm, so an off bit adds no shunt conductance at the gate
xpu0p pu0_p mc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu0p pu0_p b0_p vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu1p pu1_p mc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu1p pu1_p b1_p vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu2p pu2_p mc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu2p pu2_p b2_p vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu3p pu3_p mc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu3p pu3_p b3_p vss sky130_fd_pr__res_high_po w=0.35 l=84

xcex0n0 g_n b0_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex1n0 g_n b1_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex1n1 g_n b1_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2n0 g_n b2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2n1 g_n b2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2n2 g_n b2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex2n3 g_n b2_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n0 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n1 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n2 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n3 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n4 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n5 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n6 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xcex3n7 g_n b3_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
xsw0n b0_n swg0_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsw1n b1_n swg1_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xsw2n b2_n swg2_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xsw3n b3_n swg3_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9
xrsg0n mc0 swg0_n vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg1n mc1 swg1_n vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg2n mc2 swg2_n vss sky130_fd_pr__res_high_po w=0.35 l=9
xrsg3n mc3 swg3_n vss sky130_fd_pr__res_high_po w=0.35 l=9
* off bottom plates held at vdd through 80 kohm, so an off bit adds no shunt conductance at the gate
xpu0n pu0_n mc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu0n pu0_n b0_n vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu1n pu1_n mc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu1n pu1_n b1_n vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu2n pu2_n mc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu2n pu2_n b2_n vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu3n pu3_n mc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu3n pu3_n b3_n vss sky130_fd_pr__res_high_po w=0.35 l=84

* SOURCE DAMPING
* Above the resonance of Ls with the source node (pad and ESD, M1 and switch junctions) the source
* looks capacitive, and gm turns that into negative resistance at the gate. A series RC to vss
* damps the node from about 4 GHz up while it costs about 0.15 dB in band. Without it the die reads
* -3.4 ohm per side at 5.2 GHz with 250 fF source pads, which the board's 3 ohm of Lg and bond loss
* does not cover. The drawn core adds about 180 fF to each source net in differential mode (80 fF
* to vss and 41 fF to the other source), which moved the capacitive region down to 5.5 to 6.5 GHz,
* where 120 ohm and 0.45 pF left -0.3 ohm per side at the board port with Lg at Q 80 (ff_cold).
* 0.7 pF gives +0.10 ohm there for 0.04 dB of NF at ss_hot; 0.83 pF at 80 ohm gave +0.27 ohm
* but cost 0.19 dB, and 100 ohm moved ss_hot's code and cost 0.17 dB.
xrsnp s_p sn_p vss sky130_fd_pr__res_high_po w=5.73 l=0.84   ; 120 ohm
xcsnp sn_p vss sky130_fd_pr__cap_mim_m3_1 w=14.8 l=23.6      ; 0.70 pF
xrsnn s_n sn_n vss sky130_fd_pr__res_high_po w=5.73 l=0.84
xcsnn sn_n vss sky130_fd_pr__cap_mim_m3_1 w=14.8 l=23.6

* GATE BIAS
* 10 kohm against the 22 pF board DC block settles in about 0.2 us and costs about 0.09 dB
xrbp ibias g_p vss sky130_fd_pr__res_high_po w=0.35 l=9
xrbn ibias g_n vss sky130_fd_pr__res_high_po w=0.35 l=9

* BIAS REPLICA
* MB carries a quarter of the pair current under a replica cascode, so M1 and MB share one Vds.
* The trim reads the pair itself, so MB's offset and its return to vss only move the bias code.
* MBC's drain sits at ibias, near 0.8 V, while M2's is near vdd, so the cascode's DIBL leaves MB
* about 30 mV short of M1's Vds. The pair's source wiring (about 1.3 ohm) lowers its Vgs by about
* 2.6 mV against MB's, so MB is 120 um, which keeps the corners' codes near bc 1 to 6.
xmb mbd ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=60 ad=17.40 as=17.96 pd=137.40 ps=141.83
xmbc ibias icas mbd vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=60 ad=17.40 as=17.96 pd=137.40 ps=141.83
* gate decoupling, about 1.9 pF
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE REPLICA
* vcas = Vgs of a cascode replica at M2's current density plus icas times 8 kohm. icas follows iref, which
* the chip sets as a bandgap voltage over res_high_po, so the 0.4 V offset holds over the res corners.
* M2 over 40 at icas 50 uA
xmcr icas icas cas_r vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrcas cas_r vss vss sky130_fd_pr__res_high_po w=0.35 l=6.9

* MODE DETECTOR
* An open pin is held low by a long nfet whose gate sits on MB's, a sink of under 1 uA
* (over 2 Mohm at the pin) that tracks the pair over the corners and draws under 0.02% of a
* reading from the tester. res_xhigh_po is unreliable in ngspice, res_high_po needs about 2 mm of
* poly for 1 Mohm, and long nfets at vdd took the operating point at the ss corners through every
* stepping method above L 15 um.
xpd isense ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet1p use_mode isense vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet1n use_mode isense vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet2p sense_mode use_mode vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet2n sense_mode use_mode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE LINES
* vcas (1.20 to 1.23 V) reaches each line through a pfet whose gate is at vss in its mode, and the
* other mode's nfet pulls the line to vss. Neither pass draws current, so vcas is the same in both.
* M2's line carries the RF decoupling, about 1.9 pF returned to vdd, and the pass (about 13 kohm)
* settles it within tens of ns.
xpass_use icas sense_mode cas_use vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_use cas_use sense_mode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccas cas_use vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* M3's line carries no decap
xpass_sense icas use_mode cas_sense vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_sense cas_sense use_mode vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lna_core
