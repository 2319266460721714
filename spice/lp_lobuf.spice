.subckt lp_lobuf lo_p lo_n lop lon en vdd vss

* ENABLE
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P CHAIN, NAND
* The en nfet sits next to vss and is twice as wide, so it never swings and the stack pulls
* down about like the single 0.42 um nfet of the NOR. Both first stages are sized for equal
* delay through the two chains.
xnand_p1 mid_p lo_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_p2 mid_p en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_n1 mid_p lo_p stack_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_n2 stack_p en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N CHAIN, NOR
* The enb pfet sits next to vdd and is twice as wide, for the same reason
xnor_n1 mid_n lo_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_n2 mid_n enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_p1 mid_n lo_n stack_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xnor_p2 stack_n enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* SWITCH DRIVERS
* Both chains end in the same NOR with enb, so the two switch gates see matched edges and en low
* pulls both low. A NAND first stage leaves mid_p high with en low, and the NOR first stage
* leaves mid_n low, so a plain inverter would lift one of the gates.
* The pull-up is kept about half as strong as the pull-down. Each gate then rises later than the
* other falls, and the two cross near 0.85 V at tt (0.69 to 0.97 V over the corners), close to
* the switches' turn-on at vcm, so the switches barely overlap. The narrow pull-up also keeps the
* switching charge inside the LO buffer's power.
xdrv_pn1 lop mid_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_pn2 lop enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_pp1 lop mid_p head_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv_pp2 head_p enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xdrv_nn1 lon mid_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_nn2 lon enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_np1 lon mid_n head_n vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv_np2 head_n enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* WIRE LOADS
cw_mid_p mid_p vss 1f
cw_mid_n mid_n vss 1f
cw_lop lop vss 3f
cw_lon lon vss 3f
.ends lp_lobuf
