.subckt lna_decap vdd vss

* DAMPED MIM
* The decap and the 0.5 nH supply bond wires resonate near 1 GHz, which showed as a negative
* common-mode input resistance. Each MIM sits over its own res_high_po of about 95 ohm, so the
* array has about 8.5 ohm of ESR. Swept at tt, 6 ohm left mu below 1 in common mode and 12.6 ohm
* undamped it again.
xcm0 vdd damp0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd0 damp0 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm1 vdd damp1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd1 damp1 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm2 vdd damp2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd2 damp2 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm3 vdd damp3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd3 damp3 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm4 vdd damp4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd4 damp4 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm5 vdd damp5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd5 damp5 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm6 vdd damp6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd6 damp6 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm7 vdd damp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd7 damp7 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm8 vdd damp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd8 damp8 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm9 vdd damp9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd9 damp9 vss vss sky130_fd_pr__res_high_po w=10 l=1.6
xcm10 vdd damp10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd10 damp10 vss vss sky130_fd_pr__res_high_po w=10 l=1.6

* GATE
* placed under the MIM array
xcg0 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg1 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg2 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg3 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg4 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg5 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg6 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg7 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg8 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg9 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg10 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg11 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg12 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg13 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg14 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xcg15 vss vdd vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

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
