.subckt lp_mixer d lop lon if_p if_n vcm vdd vss

* COUPLING
* 1 pF is about 100 ohm at 1575 MHz, small against the switch. The bottom plate sits on d, where
* its 20 fF only retunes the tank, rather than on the common node, where it would shunt the signal.
xcc d common sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON-NODE BIAS
* About 50 kohm to vcm, so it damps the 1.2 kohm tank by only 2.4%
xrcm common vcm vss sky130_fd_pr__res_high_po w=0.35 l=50

* SWITCHES
* 2.75 um gives Ron near 410 ohm at tt (720 ohm at ss_hot) and about 3.3 fF of gate charge
* per volt, which keeps the LO buffer within its power
xswp if_p lop common vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.75 nf=1 ad=0.80 as=0.80 pd=6.08 ps=6.08
xswn if_n lon common vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.75 nf=1 ad=0.80 as=0.80 pd=6.08 ps=6.08

* IF HOLD CAPACITORS
* 2 pF with the switch holds the LO and 2 LO ripple down while the IF pole stays well above 4 MHz.
* Because each capacitor holds its half-cycle average, the held IF is switched back onto the
* common node, and with the LO running the mixer loads d with about 1.15 kohm at tt. The tank's
* RF voltage falls to about half, while the gain from d to the IF rises to about +3.4 dB, so the
* IF per unit of tank current stays near 860 ohm.
xcifp if_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcifn if_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* WIRE LOADS
cw_common common vss 4f
cw_if_p if_p vss 5f
cw_if_n if_n vss 5f
cbp_cc d vss 21f
.ends lp_mixer
