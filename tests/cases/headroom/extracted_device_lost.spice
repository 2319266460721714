* two fingers a device, drain and source swapped in one, and a shorted dummy
.subckt lna_core g_p s_p d_p icas vdd vss
X0 x_p g_p s_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 s_p g_p x_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 g_p s_p sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 g_p vss 1.2f
.ends lna_core
