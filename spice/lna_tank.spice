.subckt lna_tank d_p d_n vdd vss

* DE-Q RESISTORS
* 540 ohm across the Q 10 Ld (990 ohm parallel) gives about 350 ohm and a tank Q near 3.5,
* so a 7% shift of the tank centre costs under 0.5 dB in band and needs no trim
xrp d_p vdd vss sky130_fd_pr__res_high_po w=2 l=2.1
xrn d_n vdd vss sky130_fd_pr__res_high_po w=2 l=2.1

* CENTRING CAPACITORS
* Ld of 10 nH needs about 1.02 pF at 1575 MHz; the drain itself brings about 0.27 pF
xcp d_p vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcn d_n vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOADS
cw_d_p d_p vss 8f
cw_d_n d_n vss 8f
cbp_p vdd vss 16f
cbp_n vdd vss 16f
.ends lna_tank
