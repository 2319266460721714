* xm1p has 4 um fingers, xm1n 2 um fingers
.subckt lna_core g_p g_n s_p s_n d_p d_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss
xm1p x_p g_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=120
xm1n x_n g_n s_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=120
.ends lna_core
