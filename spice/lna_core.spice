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
xm2p d_p icas x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm2n d_n icas x_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38

* MATCH ARRAYS
* Cex is one fixed unit plus 1, 2, 4 and 8 switched units of 34 fF across each gate-source, top
* plate on the gate. The fixed unit centres the trimmed codes between ss_hot and ff_cold. An off
* bit still leaves its switch's drain capacitance in series at the gate, so the step is sized as on
* minus off. Switches scale with the bit at 15 um per unit (Ron near 52 ohm). Every switch source
* diffusion sits on the source node, where it lowers the resonance of Ls with the node, so the
* switches are half the width that the noise budget alone would pick.
xcexfp g_p s_p sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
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

xcexfn g_n s_n sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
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
* MB carries a quarter of the pair current under a replica cascode, so M1, MB and MS share one Vds.
* Its offset against MS moves the bias code. At a tenth of the pair (48 um) that offset was 3.1%
* sigma at ss_cold and took most of the code range; at 120 um it is 1.7 to 2.1% over the corners.
* MBC's drain sits at ibias, near 0.8 V, while MSC and M2 have theirs near vdd, so the cascode's
* DIBL leaves MB about 30 mV short of M1's Vds and the pair/MB ratio moves by about 1% over the
* corners more than with matched drains. A twice-wide MBC halved that, but MB and MBC share one
* finger count in the drawn replica row, so MB is 124 um rather than 120 um, which centres the
* nominal dies at bc 0.9 (ff_cold) to 5.8 (ss_cold).
xmb mbd ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=124 nf=62 ad=17.98 as=18.56 pd=141.98 ps=146.56
xmbc ibias icas mbd vss sky130_fd_pr__nfet_01v8 l=0.15 w=124 nf=62 ad=17.98 as=18.56 pd=141.98 ps=146.56
* gate decoupling, about 1.9 pF
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE REPLICA
* vcas = Vgs of a cascode replica at M2's current density plus icas times 8 kohm. icas follows iref, which
* the chip sets as a bandgap voltage over res_high_po, so the 0.4 V offset holds over the res corners.
* M2 over 40 at icas 50 uA
xmcr icas icas cas_r vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrcas cas_r vss vss sky130_fd_pr__res_high_po w=0.35 l=6.9
* Cascode gate decoupling, returned to vdd like the load tanks, so the cascode gate follows the
* supply in common mode. Returned to vss it left the common-mode mu near 0.98 at ff_cold.
xccas icas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SENSE REPLICA
* MS is as wide as both input devices, so isense copies the pair current with sigma near 1%.
* It is two fingers short of the pair because the source bond wires drop about 0.8 mV at DC
* under M1 and nothing under MS, which would read the pair 0.8% high.
* With isense tied low in use, MS conducts 7 to 23 uA from the on-die vss to the pin. It is left
* on, because gated off it took the common-mode mu down to 0.996 near 1.2 GHz at ff_cold.
xms msd ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=476 nf=238 ad=69.02 as=69.6 pd=545.02 ps=549.6
xmsc isense icas msd vss sky130_fd_pr__nfet_01v8 l=0.15 w=476 nf=238 ad=69.02 as=69.6 pd=545.02 ps=549.6

.ends lna_core
