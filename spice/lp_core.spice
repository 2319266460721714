.subckt lp_core g s d ibias icas fast mc0 mc1 mc2 mc3 vdd vss

* INPUT DEVICE
* 0.33 mA over 120 um (60 x 2 um) gives gm/Id near 18 and gm near 6 mS. 120 um rather than
* 100 um, so that MB is a whole number of 2 um fingers at a twentieth.
xm1 x g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98

* CASCODE
* A third of M1. At M1's width the cascode's noise was 14% of the output noise through the
* capacitance at x.
xm2 d icas x vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* MATCH ARRAY
* Cex is 2 fixed units and 1, 2, 4 and 8 switched units of about 20 fF, all of one MIM cell with
* the top plate on the gate. The pad's 250 fF compresses the tuning at the pad plane, so the
* range is wide (about 75 ohm of reactance at the bond wire) to cover the corners and the board's
* inductor tolerances with a code to spare at each end. Switches scale with the bit at 6 um per
* unit (Ron near 130 ohm).
xcexf0 g s sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcexf1 g s sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex0u0 g b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex1u0 g b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex1u1 g b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex2u0 g b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex2u1 g b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex2u2 g b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex2u3 g b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u0 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u1 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u2 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u3 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u4 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u5 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u6 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcex3u7 g b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xsw0 b0 swg0 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsw1 b1 swg1 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xsw2 b2 swg2 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xsw3 b3 swg3 s vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
* Each switch gate sits behind about 36 kohm, so at RF it floats with the channel and the
* on-channel capacitance does not load the source to ground.
xrsg0 mc0 swg0 vss sky130_fd_pr__res_high_po w=0.35 l=36
xrsg1 mc1 swg1 vss sky130_fd_pr__res_high_po w=0.35 l=36
xrsg2 mc2 swg2 vss sky130_fd_pr__res_high_po w=0.35 l=36
xrsg3 mc3 swg3 vss sky130_fd_pr__res_high_po w=0.35 l=36
* off bottom plates held at vdd through 80 kohm, so an off bit adds no shunt conductance at the gate
xpu0 pu0 mc0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu0 pu0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu1 pu1 mc1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu1 pu1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu2 pu2 mc2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu2 pu2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=84
xpu3 pu3 mc3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpu3 pu3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=84

* GATE BIAS
* 120 kohm keeps the bias resistor's noise near 0.1 dB against the matched source's 0.3 mS at the
* gate. The start nfet shorts it while fast is high, so the board's DC block charges from ibias.
* Its channel sits near 0.78 V with fast at 1.62 V at ss_cold, so it is 8 um wide: at 1 um it
* left the gate 40 mV short when the pulse ended and Rb took over 1 us more, at 4 um 8 mV.
xrb ibias g vss sky130_fd_pr__res_high_po w=0.35 l=120
xstart ibias fast g vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* BIAS REPLICA
* MB is a twentieth of M1 (3 x 2 um), so M1 carries 20 times ibias. MBC runs at half the
* density of M2, which lowers its Vgs by about as much as DIBL lowers the Vgs of M2 with its drain
* at vdd, so MB and M1 share one Vds.
xmb mbd ibias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmbc ibias icas mbd vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* gate decoupling, about 2 pF, also the AC ground behind the bias resistor
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE REPLICA
* vcas is the Vgs of a replica at M2's current density plus icas times 60 kohm, which puts M1
* and MB about 280 mV above Vdsat at ss_cold.
xmcr icas icas cas_r vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrcas cas_r vss vss sky130_fd_pr__res_high_po w=0.35 l=60
* M2's gate decoupling, about 1 pF returned to vdd
xccas icas vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE LOADS
cw_g g vss 15f
cw_s s vss 10f
cw_x x vss 8f
cw_d d vss 8f
cw_b0 b0 vss 2f
cw_b1 b1 vss 3f
cw_b2 b2 vss 5f
cw_b3 b3 vss 8f
cw_ibias ibias vss 20f
cw_icas icas vss 12f
cw_mbd mbd vss 1f
cw_cas_r cas_r vss 1f
cw_swg0 swg0 vss 1f
cw_swg1 swg1 vss 1f
cw_swg2 swg2 vss 1f
cw_swg3 swg3 vss 1f
cw_pu0 pu0 vss 1f
cw_pu1 pu1 vss 1f
cw_pu2 pu2 vss 1f
cw_pu3 pu3 vss 1f
cw_mc0 mc0 vss 2f
cw_mc1 mc1 vss 2f
cw_mc2 mc2 vss 2f
cw_mc3 mc3 vss 2f
cw_fast fast vss 2f
.ends lp_core
