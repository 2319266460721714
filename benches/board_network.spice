* BENCH ENVIRONMENT
* The bench attaches its source to port_p and port_n: 50 ohm per side, or the two 50 ohm .sp ports
* in their place. Noise figures come from noiseless ports with the source's 4kT0 100 ohm added, since
* temp= on an ngspice resistor does not give it 290 K of noise.

.param mc=8 bc=3
.param en0={vdd} ten=1n
.param vsense=0
* the sense pin's termination past its bond wire: the board's ground in use
.param lsense_lead=1p rsense_lead=1m
* Ls of 2.0 nH, the top of the bond-wire range, gives the most real part behind the pad. Lg of
* 10.0 nH centres the corners' input resonances on codes 5 to 9 with the core extracted, whose
* wiring adds about 181 fF to each gate net (56 fF of it to vss). Each code of Cex costs about
* 0.1 dB of NF at ss_hot, so Lg is set high enough to keep the codes low; 9.4 nH put ss_hot at
* 3.05 dB. The scales set the tolerance extremes of Lg and of every bond wire.
.param lg_scale=1 bond_scale=1
.param lg={10.0n*lg_scale} ls={2.0n*bond_scale} lbond={1.0n*bond_scale} ld=10n
.param qlg=40 qld=10 f0=1575e6
* gold bond wires, about 0.2 ohm per nH at 1575 MHz
.param qbond=50
.param rg_finger=0.446
* pad and ESD of every bonded pad (gates, sources, vdd); the stability bench also runs the
* source pads at 100 fF
.param cpad=250f cpad_src=250f

* code pins from the integer codes
.param mcb0={floor(mc/1)-2*floor(mc/2)} mcb1={floor(mc/2)-2*floor(mc/4)}
.param mcb2={floor(mc/4)-2*floor(mc/8)} mcb3={floor(mc/8)-2*floor(mc/16)}
.param bcb0={floor(bc/1)-2*floor(bc/2)} bcb1={floor(bc/2)-2*floor(bc/4)} bcb2={floor(bc/4)-2*floor(bc/8)}

* SUPPLY
* lsupply is each of the vdd and vss bond wires
.param lsupply=0.5n
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_bw {lsupply}
rvdd vdd_bw vdd {6.283*f0*lsupply/qbond}
lvss vss vss_bw {lsupply}
rvss vss_bw 0 {6.283*f0*lsupply/qbond}
cpad_vdd vdd vss {cpad}

* INPUT NETWORK, P SIDE
cblk_p port_p lg_p 22p
lg_p lg_p lgr_p {lg}
rlg_p lgr_p bw_p {6.283*f0*lg/qlg}
lbw_p bw_p bwr_p {lbond}
rbw_p bwr_p pad_p {6.283*f0*lbond/qbond}
cpad_p pad_p vss {cpad}
* finger gate resistance, since the kit sets rgatemod = 0 (the gate bench checks it against the
* netlist), in series with the gate wiring that a C-only extraction leaves out; rg_wiring and
* rs_wiring are set by the file that includes this one
rg_p pad_p in_p {rg_finger + rg_wiring}

* INPUT NETWORK, N SIDE
cblk_n port_n lg_n 22p
lg_n lg_n lgr_n {lg}
rlg_n lgr_n bw_n {6.283*f0*lg/qlg}
lbw_n bw_n bwr_n {lbond}
rbw_n bwr_n pad_n {6.283*f0*lbond/qbond}
cpad_n pad_n vss {cpad}
rg_n pad_n in_n {rg_finger + rg_wiring}

* SOURCE DEGENERATION BOND WIRES
* The pair's source wiring is carried at DC too, because the trim reads the pair itself, in sense
* mode as in use. A bench that sets rs_wiring to 0 gets 1 mohm, since ngspice makes a zero
* resistor 1e-12 ohm.
rsw_p src_p srcpad_p {max(rs_wiring, 1m)}
rsw_n src_n srcpad_n {max(rs_wiring, 1m)}
csrc_p srcpad_p vss {cpad_src}
csrc_n srcpad_n vss {cpad_src}
ls_p srcpad_p lsr_p {ls}
rls_p lsr_p 0 {6.283*f0*ls/qbond}
ls_n srcpad_n lsr_n {ls}
rls_n lsr_n 0 {6.283*f0*ls/qbond}

* LOAD INDUCTORS
ld_p ld_p ldr_p {ld}
rld_p ldr_p vdd {6.283*f0*ld/qld}
cld_p ld_p vss 50f
ld_n ld_n ldr_n {ld}
rld_n ldr_n vdd {6.283*f0*ld/qld}
cld_n ld_n vss 50f
cld_vdd vdd vss 100f

* DIGITAL DRIVERS
ven en_drv 0 pwl(0 {en0} {ten} {en0} {ten+100p} {vdd})
ren en_drv en 1k
vmc0 mc0_drv 0 {vdd*mcb0}
rmc0 mc0_drv mc0 1k
vmc1 mc1_drv 0 {vdd*mcb1}
rmc1 mc1_drv mc1 1k
vmc2 mc2_drv 0 {vdd*mcb2}
rmc2 mc2_drv mc2 1k
vmc3 mc3_drv 0 {vdd*mcb3}
rmc3 mc3_drv mc3 1k
vbc0 bc0_drv 0 {vdd*bcb0}
rbc0 bc0_drv bc0 1k
vbc1 bc1_drv 0 {vdd*bcb1}
rbc1 bc1_drv bc1 1k
vbc2 bc2_drv 0 {vdd*bcb2}
rbc2 bc2_drv bc2 1k
