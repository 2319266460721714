.subckt lna_buffer d_p d_n out_p out_n vbn vdd vss

* FOLLOWERS
* Referred to the drain, the tail and follower noise falls with the follower's gm, so the followers
* are wide for their 0.8 mA. Body effect still holds the gain near 0.86. At 80 um each drain sees
* about 52 fF (15 fF at 20 um), which the centring capacitors in lna_tank allow for.
xfp vdd d_p out_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2   ; 2 um fingers
xfn vdd d_n out_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2   ; 2 um fingers

* TAILS
* Each tail is 16 fingers of the tail reference in lna_bias (5 um, L 3 um), so it carries 8 iref.
* The long channel lowers gm, and so the channel noise, at the same current.
xtp out_p vbn vss vss sky130_fd_pr__nfet_01v8 l=3 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xtn out_n vbn vss vss sky130_fd_pr__nfet_01v8 l=3 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* WIRE LOADS
cw_d_p d_p vss 8f
cw_d_n d_n vss 8f
cw_out_p out_p vss 12f
cw_out_n out_n vss 12f
cw_vbn vbn vss 6f
.ends lna_buffer
