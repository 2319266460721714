.subckt lna_buffer d_p d_n out_p out_n vbn vdd vss

* FOLLOWERS
* Body effect holds the gain near 0.84 at any width. Going from 20 um to 40 um buys 0.14 dB and
* adds 11 fF to each drain tank.
xfp vdd d_p out_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8   ; 2 um fingers
xfn vdd d_n out_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8   ; 2 um fingers

* TAILS
* Each tail is 16 fingers of the tail reference in lna_bias (5 um, L 1 um), so it carries 8 iref.
xtp out_p vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xtn out_n vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* WIRE LOADS
cw_d_p d_p vss 4f
cw_d_n d_n vss 4f
cw_out_p out_p vss 6f
cw_out_n out_n vss 6f
cw_vbn vbn vss 3f
.ends lna_buffer
