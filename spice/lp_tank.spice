.subckt lp_tank d vdd vss

* DE-Q
* The centring branch's series resistance does most of the de-Q, so this one only trims the
* tank to about 1.2 kohm in band
xrdeq d vdd vss sky130_fd_pr__res_high_po w=1.41 l=64

* CENTRING CAPACITOR
* About 0.33 pF puts the tank centre near 1575 MHz at tt, 1.54 GHz at the ss corners and 1.69 GHz
* at ff_cold, all well inside the tank's 300 MHz bandwidth.
xcc d damp sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
* The MIM returns to vdd through about 29 ohm. Without it the drain showed negative resistance
* near 4.5 GHz with 1.2 nH supply wires (mu 0.975 at ss_cold), where the capacitor's reactance
* is small enough for the resistor to damp the drain.
xrdamp1 damp vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp2 damp vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp3 damp vdd vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* WIRE LOADS
cw_d d vss 8f
cw_damp damp vss 6f
cw_vdd vdd vss 10f
.ends lp_tank
