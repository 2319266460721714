* lna_core as Magic extracts it: one instance a finger, four on the p side and two on the n side
.subckt lna_core g_p g_n s_p s_n d_p d_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss
X0 x_p g_p s_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 s_p g_p x_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 x_p g_p s_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 s_p g_p x_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X4 x_n g_n s_n vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X5 s_n g_n x_n vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X6 d_p icas x_p vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X7 s_p swg3_p b3_p vss sky130_fd_pr__nfet_01v8 ad=2.475 pd=15.33 as=2.475 ps=15.33 w=15 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X9 g_p b0_p sky130_fd_pr__cap_mim_m3_1 l=3.97 w=3.97
C0 g_p vss 12.5f
.ends lna_core
