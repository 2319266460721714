* BENCH ENVIRONMENT OF LOFNOISE_LP
* The bench attaches its source to the node port: a 50 ohm source, or a 50 ohm .sp port in its place.
* Noise figures come from a noiseless port with the source's 4kT0 50 ohm added, since temp= on an
* ngspice resistor does not give it 290 K of noise.

.param mc=8 bc=8
.param en0={vdd} ten=1n
* lo_run 0 stops the LO with both inputs low, so lop and lon sit low; hold_p or hold_n 1 holds that
* input high instead, which keeps its switch on
.param lo_run=1 hold_p=0 hold_n=0 tlo=0
.param flo=1571.328e6 tedge=30p
.param lg_scale=1 bond_scale=1 lext_scale=1
* The DC block, the shunt capacitor and Lg form the match from 50 ohm down to the pad. The DC
* block is part of it at 4.7 pF, because the gate node's charge must fit in the start pulse: with
* 22 pF the gate was still far from its bias 2 us after en. Ls is the source bond wire plus an
* off-chip inductor to ground.
.param lg={17.5n*lg_scale} cshunt=0.95p cblock=4.7p
.param lbond={1.0n*bond_scale} lbond_src={1.5n*bond_scale} lext={3.0n*lext_scale}
.param ld=22n qlg=40 qext=40 qld=10 qsh=100 f0=1575.42e6
* gold bond wires, about 0.2 ohm per nH at 1575 MHz
.param qbond=50
.param rg_finger=0.4
* pad and ESD of every bonded pad (rf_in, src, vdd)
.param cpad=250f cpad_src=250f

* code pins from the integer codes
.param mcb0={floor(mc/1)-2*floor(mc/2)} mcb1={floor(mc/2)-2*floor(mc/4)}
.param mcb2={floor(mc/4)-2*floor(mc/8)} mcb3={floor(mc/8)-2*floor(mc/16)}
.param bcb0={floor(bc/1)-2*floor(bc/2)} bcb1={floor(bc/2)-2*floor(bc/4)}
.param bcb2={floor(bc/4)-2*floor(bc/8)} bcb3={floor(bc/8)-2*floor(bc/16)}

* DUT
xdut rf_in src ld lo_p lo_n if_p if_n en mc0 mc1 mc2 mc3 bc0 bc1 bc2 bc3 iref vdd vss lofnoise_lp

* SUPPLY
* lsupply is each of the vdd and vss bond wires
.param lsupply=0.5n
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_bw {lsupply}
rvdd vdd_bw vdd {6.283*f0*lsupply/qbond}
lvss vss vss_bw {lsupply}
rvss vss_bw 0 {6.283*f0*lsupply/qbond}
cpad_vdd vdd vss {cpad}

* REFERENCE CURRENT
* The chip's reference is a pfet mirror on its own supply, so the pin never rises above vdd and
* that supply stays out of the macro's power. The sink {iref} has about 0.1 V of compliance, so the
* mirror gate never goes below vss while the supply ramps. viref reads the pin current.
vref_supply vdd_ref 0 {vdd}
bref ref_gate 0 i={iref}*tanh(max(v(ref_gate), 0)/50m)
xref_diode ref_gate ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=4 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xref_out iref_out ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=4 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
viref iref_out iref 0

* INPUT NETWORK
cblk port blk {cblock}
rblk blk line {1/(6.283*f0*cblock*qsh)}
csh line csh_r {cshunt}
rsh csh_r 0 {1/(6.283*f0*cshunt*qsh)}
lg line lgr {lg}
rlg lgr bw {6.283*f0*lg/qlg}
lbw bw bwr {lbond}
rbw bwr pad {6.283*f0*lbond/qbond}
cpad_in pad vss {cpad}
* finger gate resistance, since the kit sets rgatemod = 0
rg pad rf_in {rg_finger}

* SOURCE DEGENERATION
* the source bond wire, then the off-chip inductor to the board's ground
csrc src vss {cpad_src}
lbw_src src bws {lbond_src}
rbw_src bws ext {6.283*f0*lbond_src/qbond}
lext ext extr {lext}
rext extr 0 {6.283*f0*lext/qext}

* LOAD INDUCTOR
* Ld is a lumped model of a spiral beside the macro, returned to the die's vdd
ld ld ldr {ld}
rld ldr vdd {6.283*f0*ld/qld}
cld ld vss 50f

* LO
* The chip's last LO inverters: rail-to-rail square waves with 30 ps edges behind 300 ohm, in
* opposite phases, from tlo on. Their rail is vlo_rail, which the power-up bench ramps with vdd.
* lo_n is drawn as the complement of lo_p's phase, gated on while lo_p first sits high, because
* two pulse sources with coinciding edges put breakpoints 1e-23 s apart and stop the transient.
.param tlo_half={0.5/flo-tedge}
vlo_rail lo_rail 0 {vdd}
vlo_p lo_p_phase 0 dc {hold_p} pulse({hold_p} {lo_run+hold_p-lo_run*hold_p} {tlo} {tedge} {tedge} {tlo_half} {1/flo})
vlo_n lo_n_hold 0 dc {hold_n}
vlo_gate lo_gate 0 dc 0 pwl(0 0 {tlo+100p} 0 {tlo+130p} {lo_run})
blo_p lo_p_drv 0 v=v(lo_p_phase)*v(lo_rail)
blo_n lo_n_drv 0 v=max(v(lo_gate)*(1-v(lo_p_phase)), v(lo_n_hold))*v(lo_rail)
rlo_p lo_p_drv lo_p 300
rlo_n lo_n_drv lo_n 300

* IF STAGE
* The 10 kohm is the IF stage's input, whose noise is the IF stage's own, so it is noiseless here.
cif_p if_p vss 1p
cif_n if_n vss 1p
rif if_p if_n 10k noisy=0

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
vbc3 bc3_drv 0 {vdd*bcb3}
rbc3 bc3_drv bc3 1k
