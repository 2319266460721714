.subckt lp_decap vdd vss

* DAMPED DECAP
* Each LO edge takes about 63 fC from the rail (35 fF in all), so 44 pF keeps the droop near 1.5 mV.
* Every capacitor sits over its own res_high_po, so the array looks like 44 pF in series with about
* 6 ohm. That damps the resonance with the supply bond wires (near 530 MHz with 1.2 nH wires, Q near
* 1.2) and still leaves 6 to 7.5 ohm across the supply at the LO (schematic). MIM area 0.022 mm2.
xcm0 vdd damp0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, largest drawn unit
xrd0 damp0 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3   ; about 145 ohm
xcm1 vdd damp1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd1 damp1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm2 vdd damp2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd2 damp2 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm3 vdd damp3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd3 damp3 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm4 vdd damp4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd4 damp4 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm5 vdd damp5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd5 damp5 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm6 vdd damp6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd6 damp6 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm7 vdd damp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd7 damp7 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm8 vdd damp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd8 damp8 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm9 vdd damp9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd9 damp9 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm10 vdd damp10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd10 damp10 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm11 vdd damp11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd11 damp11 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm12 vdd damp12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd12 damp12 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm13 vdd damp13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd13 damp13 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm14 vdd damp14 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd14 damp14 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm15 vdd damp15 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd15 damp15 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm16 vdd damp16 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd16 damp16 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm17 vdd damp17 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd17 damp17 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm18 vdd damp18 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd18 damp18 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm19 vdd damp19 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd19 damp19 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm20 vdd damp20 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd20 damp20 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm21 vdd damp21 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd21 damp21 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm22 vdd damp22 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd22 damp22 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3
xcm23 vdd damp23 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd23 damp23 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.3

* GATE
* placed under the MIM array, lossy below the supply resonance
xrg0 vdd gate0 vss sky130_fd_pr__res_high_po w=1.41 l=3.74   ; 1.14 kohm
xcg0 vss gate0 vss vss sky130_fd_pr__nfet_01v8 l=2 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9   ; about 0.4 pF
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

* WIRE LOADS
* MIM bottom plates at 2% of the cap plus 1 fF
cw_vdd vdd vss 15f
cbp_damp0 damp0 vss 37f
cbp_damp1 damp1 vss 37f
cbp_damp2 damp2 vss 37f
cbp_damp3 damp3 vss 37f
cbp_damp4 damp4 vss 37f
cbp_damp5 damp5 vss 37f
cbp_damp6 damp6 vss 37f
cbp_damp7 damp7 vss 37f
cbp_damp8 damp8 vss 37f
cbp_damp9 damp9 vss 37f
cbp_damp10 damp10 vss 37f
cbp_damp11 damp11 vss 37f
cbp_damp12 damp12 vss 37f
cbp_damp13 damp13 vss 37f
cbp_damp14 damp14 vss 37f
cbp_damp15 damp15 vss 37f
cbp_damp16 damp16 vss 37f
cbp_damp17 damp17 vss 37f
cbp_damp18 damp18 vss 37f
cbp_damp19 damp19 vss 37f
cbp_damp20 damp20 vss 37f
cbp_damp21 damp21 vss 37f
cbp_damp22 damp22 vss 37f
cbp_damp23 damp23 vss 37f
.ends lp_decap
