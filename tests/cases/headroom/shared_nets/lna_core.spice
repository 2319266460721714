.subckt lna_core g_p s_p d_p icas vdd vss
xm1p x_p g_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
xm2p s_p g_p x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
xcex g_p s_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends lna_core
