.subckt lna_decap vdd vss

* DAMPED DECAP
* The decap and the supply bond wires form a series resonance at 0.6 to 1.2 GHz over wires of
* 0.4 to 1.2 nH each. Every capacitor, MIM and MOS alike, sits over its own res_high_po, sized for
* one time constant of about 0.5 ns, so the array looks like 27 pF in series with about 18 ohm.
* With the MOS gates tied straight to vdd they resonated alone with the wires, so the common-mode
* mu fell again as the MIM damping rose (12.6 ohm gave -0.38 at tt). The series resistance is a
* balance: at 1.2 nH and mc 0, 15 ohm left mu at 1.044 near 1.8 GHz at ff_cold and 30 ohm gave
* 0.983 near 1.3 GHz at ss_hot.
xcm0 vdd damp0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd0 damp0 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39     ; 265 ohm
xcm1 vdd damp1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd1 damp1 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm2 vdd damp2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd2 damp2 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm3 vdd damp3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd3 damp3 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm4 vdd damp4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd4 damp4 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm5 vdd damp5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd5 damp5 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm6 vdd damp6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd6 damp6 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm7 vdd damp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd7 damp7 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm8 vdd damp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd8 damp8 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm9 vdd damp9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd9 damp9 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39
xcm10 vdd damp10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd10 damp10 vss vss sky130_fd_pr__res_high_po w=5.73 l=3.39

* GATE
* placed under the MIM array
xrg0 vdd gate0 vss sky130_fd_pr__res_high_po w=1.41 l=3.74     ; 1.14 kohm
xcg0 vss gate0 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg1 vdd gate1 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg1 vss gate1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg2 vdd gate2 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg2 vss gate2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg3 vdd gate3 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg3 vss gate3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg4 vdd gate4 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg4 vss gate4 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg5 vdd gate5 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg5 vss gate5 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg6 vdd gate6 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg6 vss gate6 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg7 vdd gate7 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg7 vss gate7 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg8 vdd gate8 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg8 vss gate8 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg9 vdd gate9 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg9 vss gate9 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg10 vdd gate10 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg10 vss gate10 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg11 vdd gate11 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg11 vss gate11 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg12 vdd gate12 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg12 vss gate12 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg13 vdd gate13 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg13 vss gate13 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg14 vdd gate14 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg14 vss gate14 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg15 vdd gate15 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg15 vss gate15 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

* WIRE LOADS
* MIM bottom plates at 2% of the cap plus 1 fF
cw_vdd vdd vss 20f
cbp_damp0 damp0 vss 38f
cbp_damp1 damp1 vss 38f
cbp_damp2 damp2 vss 38f
cbp_damp3 damp3 vss 38f
cbp_damp4 damp4 vss 38f
cbp_damp5 damp5 vss 38f
cbp_damp6 damp6 vss 38f
cbp_damp7 damp7 vss 38f
cbp_damp8 damp8 vss 38f
cbp_damp9 damp9 vss 38f
cbp_damp10 damp10 vss 38f
.ends lna_decap
