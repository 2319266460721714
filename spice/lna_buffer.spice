.subckt lna_buffer d_p d_n out_p out_n vbn vdd vss

* FOLLOWERS
* Referred to the drain, the tail and follower noise falls with the follower's gm, so the followers
* are wide for their 0.8 mA. Body effect still holds the gain near 0.85. At 80 um each drain sees
* about 52 fF (15 fF at 20 um), which the centring capacitors in lna_tank allow for.
xfp vdd d_p follower_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2   ; 2 um fingers
xfn vdd d_n follower_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2   ; 2 um fingers

* TAILS
* Each tail is 16 fingers of the tail reference in lna_bias (5 um, L 3 um), so it carries 8 iref.
* The long channel lowers gm, and so the channel noise, at the same current.
xtp follower_p vbn vss vss sky130_fd_pr__nfet_01v8 l=3 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xtn follower_n vbn vss vss sky130_fd_pr__nfet_01v8 l=3 w=80 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* OUTPUT RESISTORS
* 43 ohm per side at tt, two of the shortest 5.73 um res_high_po in parallel, carrying no DC. A wide
* follower straight into the capacitive mixer load took the common-mode mu above 1 GHz from 1.20
* to 1.02 at ff_cold. The series resistance brings it back to 1.21 for about 0.05 dB of noise figure.
xrs_p1 follower_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrs_p2 follower_p out_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrs_n1 follower_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrs_n2 follower_n out_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* WIRE LOADS
cw_d_p d_p vss 8f
cw_d_n d_n vss 8f
cw_follower_p follower_p vss 10f
cw_follower_n follower_n vss 10f
cw_out_p out_p vss 6f
cw_out_n out_n vss 6f
cw_vbn vbn vss 6f
.ends lna_buffer
