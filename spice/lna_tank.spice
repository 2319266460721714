.subckt lna_tank d_p d_n vdd vss

* DE-Q RESISTORS
* 540 ohm across the Q 10 Ld (990 ohm parallel) gives about 350 ohm and a tank Q near 3.5,
* so a 7% shift of the tank centre costs under 0.5 dB in band and needs no trim. 2.85 um is one
* of the widths that the kit draws.
xrp d_p vdd vss sky130_fd_pr__res_high_po w=2.85 l=3.48
xrn d_n vdd vss sky130_fd_pr__res_high_po w=2.85 l=3.48

* CENTRING CAPACITORS
* The MIM (0.66 pF at tt) and about 0.3 pF of drain put the tank centre near 1550 MHz at the ss
* corners, 1620 MHz at tt and 1700 MHz at ff_cold, so the corners straddle the band.
* The two MIMs meet at a centre node that returns to vdd through about 100 ohm. The differential
* tank never sees it, while in common mode the MIMs damp the drains, which the supply mode needs
* with the longest supply wires.
xcp d_p centre sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcn d_n centre sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrc centre vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* WIRE LOADS
cw_d_p d_p vss 8f
cw_d_n d_n vss 8f
cbp_p vdd vss 16f
cbp_n vdd vss 16f
cw_centre centre vss 4f
.ends lna_tank
