.subckt lna_decap vdd vss

* MIM
* top plates on vdd, bottom plates on vss
xcm0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
* The MIM bottom plates sit on vss, where their parasitic shorts out.
cw_vdd vdd vss 20f
.ends lna_decap
