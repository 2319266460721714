* lna_core whose n-side input device lacks its width
.subckt lna_core g_p g_n s_p s_n d_p d_n ibias icas isense mc0 mc1 mc2 mc3 vdd vss
xm1p x_p g_p s_p vss sky130_fd_pr__nfet_01v8 l=0.15 nf=120   ; input device, p side
+ ad=34.8 as=35.38 pd=274.8 ps=279.38
xm1n x_n g_n s_n vss sky130_fd_pr__nfet_01v8
+ l=0.15 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38
xm2p d_p icas x_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=240 nf=12 ad=34.8 as=35.38 pd=274.8 ps=279.38
.ends lna_core

* another cell with a device of the same name, which must not be read
.subckt lna_other a b vss
xm1p a b vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=1
.ends lna_other
