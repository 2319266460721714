.subckt lna_decap vdd vss

* DAMPED DECAP
* The decap and the supply bond wires form a series resonance near 1.1 to 1.3 GHz over wires of
* 0.4 to 1.2 nH each, and the gate pads' capacitance to the on-die vss carries the bounce into the
* pair in common mode. Every capacitor, MIM and MOS alike, sits over its own res_high_po, so the
* array looks like 86 pF in series with about 10 ohm. With 11 units over 265 ohm (21 pF, 24 ohm)
* the common-mode mu was -0.30 at 1.07 GHz at ff_cold with 1.2 nH wires. With the tank's
* common-mode damping, 45 units over 880 ohm each still left 0.80 at 1.23 GHz at ss_hot, and over
* 470 ohm they hold about 1.07 near the supply mode at every corner (schematic).
xcm0 vdd damp0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd0 damp0 vss vss sky130_fd_pr__res_high_po w=5.73 l=7     ; about 470 ohm
xcm1 vdd damp1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd1 damp1 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm2 vdd damp2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd2 damp2 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm3 vdd damp3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd3 damp3 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm4 vdd damp4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd4 damp4 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm5 vdd damp5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd5 damp5 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm6 vdd damp6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd6 damp6 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm7 vdd damp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd7 damp7 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm8 vdd damp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd8 damp8 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm9 vdd damp9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd9 damp9 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm10 vdd damp10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd10 damp10 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm11 vdd damp11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd11 damp11 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm12 vdd damp12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd12 damp12 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm13 vdd damp13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd13 damp13 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm14 vdd damp14 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd14 damp14 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm15 vdd damp15 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd15 damp15 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm16 vdd damp16 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd16 damp16 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm17 vdd damp17 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd17 damp17 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm18 vdd damp18 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd18 damp18 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm19 vdd damp19 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd19 damp19 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm20 vdd damp20 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd20 damp20 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm21 vdd damp21 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd21 damp21 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm22 vdd damp22 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd22 damp22 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm23 vdd damp23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd23 damp23 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm24 vdd damp24 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd24 damp24 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm25 vdd damp25 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd25 damp25 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm26 vdd damp26 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd26 damp26 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm27 vdd damp27 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd27 damp27 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm28 vdd damp28 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd28 damp28 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm29 vdd damp29 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd29 damp29 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm30 vdd damp30 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd30 damp30 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm31 vdd damp31 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd31 damp31 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm32 vdd damp32 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd32 damp32 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm33 vdd damp33 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd33 damp33 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm34 vdd damp34 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd34 damp34 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm35 vdd damp35 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd35 damp35 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm36 vdd damp36 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd36 damp36 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm37 vdd damp37 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd37 damp37 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm38 vdd damp38 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd38 damp38 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm39 vdd damp39 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd39 damp39 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm40 vdd damp40 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd40 damp40 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm41 vdd damp41 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd41 damp41 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm42 vdd damp42 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd42 damp42 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm43 vdd damp43 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd43 damp43 vss vss sky130_fd_pr__res_high_po w=5.73 l=7
xcm44 vdd damp44 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd44 damp44 vss vss sky130_fd_pr__res_high_po w=5.73 l=7

* GATE
* placed under the MIM array
xrg0 vdd gate0 vss sky130_fd_pr__res_high_po w=1.41 l=3.74     ; 1.14 kohm
xcg0 vss gate0 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg1 vdd gate1 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg1 vss gate1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg2 vdd gate2 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg2 vss gate2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg3 vdd gate3 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg3 vss gate3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg4 vdd gate4 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg4 vss gate4 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg5 vdd gate5 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg5 vss gate5 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg6 vdd gate6 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg6 vss gate6 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg7 vdd gate7 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg7 vss gate7 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg8 vdd gate8 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg8 vss gate8 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg9 vdd gate9 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg9 vss gate9 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg10 vdd gate10 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg10 vss gate10 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg11 vdd gate11 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg11 vss gate11 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg12 vdd gate12 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg12 vss gate12 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg13 vdd gate13 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg13 vss gate13 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg14 vdd gate14 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg14 vss gate14 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
xrg15 vdd gate15 vss sky130_fd_pr__res_high_po w=1.41 l=3.74
xcg15 vss gate15 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9

* WIRE LOADS
* MIM bottom plates at 2% of the cap plus 1 fF
cw_vdd vdd vss 20f
cbp_damp0 damp0 vss 38f
cbp_damp1 damp1 vss 38f
cbp_damp2 damp2 vss 38f
cbp_damp3 damp3 vss 38f
cbp_damp4 damp4 vss 38f
cbp_damp5 damp5 vss 38f
cbp_damp6 damp6 vss 38f
cbp_damp7 damp7 vss 38f
cbp_damp8 damp8 vss 38f
cbp_damp9 damp9 vss 38f
cbp_damp10 damp10 vss 38f
cbp_damp11 damp11 vss 38f
cbp_damp12 damp12 vss 38f
cbp_damp13 damp13 vss 38f
cbp_damp14 damp14 vss 38f
cbp_damp15 damp15 vss 38f
cbp_damp16 damp16 vss 38f
cbp_damp17 damp17 vss 38f
cbp_damp18 damp18 vss 38f
cbp_damp19 damp19 vss 38f
cbp_damp20 damp20 vss 38f
cbp_damp21 damp21 vss 38f
cbp_damp22 damp22 vss 38f
cbp_damp23 damp23 vss 38f
cbp_damp24 damp24 vss 38f
cbp_damp25 damp25 vss 38f
cbp_damp26 damp26 vss 38f
cbp_damp27 damp27 vss 38f
cbp_damp28 damp28 vss 38f
cbp_damp29 damp29 vss 38f
cbp_damp30 damp30 vss 38f
cbp_damp31 damp31 vss 38f
cbp_damp32 damp32 vss 38f
cbp_damp33 damp33 vss 38f
cbp_damp34 damp34 vss 38f
cbp_damp35 damp35 vss 38f
cbp_damp36 damp36 vss 38f
cbp_damp37 damp37 vss 38f
cbp_damp38 damp38 vss 38f
cbp_damp39 damp39 vss 38f
cbp_damp40 damp40 vss 38f
cbp_damp41 damp41 vss 38f
cbp_damp42 damp42 vss 38f
cbp_damp43 damp43 vss 38f
cbp_damp44 damp44 vss 38f
.ends lna_decap
