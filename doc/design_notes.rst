Design notes
============

Each entry is a design failure met while building the first cut, with its cause and fix.
Figures are schematic, from ngspice 45 runs of the benches named.

Input match
-----------

- **Real part at the pad near 30 ohm.** The first exploration with Ls of 1.5 nH and 300 fF
  of Cex gave 29.6 - j115 ohm per side at the pad, because the 250 fF of pad and ESD sit
  across a branch whose gm Ls/Ct was only about 90 ohm. We moved Ls to 2.0 nH and let the
  match array, not a fixed Cex, set Ct. The trim bench now reads 33 to 42 ohm per side at the
  pad over the corners (``rpad_ohm``), which keeps S11 under -15 dB at the chosen code.
- **Match range too narrow for ff_cold.** With 18 fF units and 18 um switches the codes 0 to
  15 spanned 1601 to 1434 MHz at tt, and ff_cold (low MIM, fast devices) needed a code above
  15 once Lg was at -5%. An off bit keeps its switch's drain capacitance in series at the
  gate, so only about 60% of each unit counts as range. We raised the unit to 34 fF with
  30 um of switch per unit and retuned Lg to 11.2 nH. The trim bench then picks codes 6 to 11
  over the corners and keeps at least 3 codes of margin at the Lg and bond-wire extremes.
- **Code prediction off at the ends of the range.** The resonance is not linear in the code
  (186 MHz for codes 0 to 8, 134 MHz for 8 to 15 at tt), because the code adds capacitance.
  The trim predicts with 1/f^2 linear in the code (2.5% of its value per step), which holds
  within 10% over the range.

Stability
---------

- **Negative differential input resistance near 4 GHz at mc 15.** The stability bench read
  mu of -1.02 at every corner, with Sdd11 just above 1 from 3.5 to 5.6 GHz (Zdd about
  -7 + j480 ohm at 4 GHz). With every bit on, the switches' channel capacitance to their gate
  line loaded the source node to ground, so above the resonance of Ls with that capacitance
  the source looked capacitive and gm turned it into a negative resistance at the gate.
  Replacing the switches by ideal resistors of the same Ron gave +83 ohm, which located it.
  Each switch gate now sits behind 10 kohm of res_high_po, so at RF the gate floats with the
  channel. Zdd at 4 GHz is then +38 ohm, and the differential mu is 1.011 to 1.012.
- **Negative input resistance with the source pads modelled.** The source pads first carried only
  15 fF of wire load. With 250 fF of pad and ESD on each, as on the gate pads, the differential mu
  at tt fell to -1.79 near 5.7 GHz at mc 10 to 15 and to -2.0 at ff_cold. De-embedding the board
  chain showed the die itself at -3.4 ohm per side at 5.2 GHz (mc 15, tt) and below zero at every
  code, while the Lg and bond-wire loss that any termination leaves in series is about 3 ohm per
  side. The source node held about 0.6 pF at mc 0 and 0.8 pF at mc 15 (pad 250 fF, M1's source
  junction 106 fF, the switch junctions 220 to 420 fF), so it turned capacitive above about 4.6 GHz.
  We halved the switches (15 um per unit), which took about 110 to 200 fF off the node and, against
  the first guess, left the noise figure unchanged (1.90 dB against 1.94 dB at tt), and added a
  120 ohm and 0.3 pF series RC from each source to vss. Swept over the codes 0 to 15 with 100 and
  250 fF source pads, the die now reads no less than -0.7 to -1.5 ohm per side at any corner and
  mu above 1 GHz is at least 1.17. The RC costs about 0.15 dB in band. Moving the switches to the
  gate side of the MIMs instead kept the die positive, but their junctions then loaded the gate and
  pulled the real part at the pad from 38 to 23 ohm (S11 -10 dB at tt), so we did not keep it. The
  smaller switches and the pads moved the trimmed codes up by about one step, so Cex gained one
  fixed unit, which puts ss_hot at code 5 and ff_cold at code 10 (schematic, trim bench, nominal
  dies).
- **Common-mode mu below 1 near 1.1 GHz.** The 26 pF decap and the two 0.5 nH supply bond
  wires resonate near 1 GHz, which first showed as -21 ohm of common-mode input resistance.
  Each decap MIM now sits over its own res_high_po (about 8.5 ohm for the array). A sweep of
  that resistance at tt showed the damping is not monotonic: 4.5 ohm gave mu 0.95, 6 ohm 0.997, 8.5 ohm
  1.001 and 12.6 ohm -0.38 (before the next change). The cascode gate decap was also moved from vss to vdd, so the
  cascode gate follows the supply that the tanks return to; with it the common-mode mu is
  1.007 at ff_cold and 1.013 to 1.014 elsewhere. Those figures were read against the 10 kohm
  output ports, where mu sits near 1/|S22| at the sweep ends while K is 400 to 800.
- **Stability margin unreadable against the bench's port impedances.** The stability post now
  renormalises the four-port to 50 ohm on every port before the mixed-mode split, with a direct
  wave transform (scikit-rf's renormalisation through the Z-matrix left errors near 1e-5 on a
  series resistor between 10 kohm ports), and prints K, abs(Delta) and the largest abs(S11) and
  abs(S22) of each mode beside mu. mu then still reads about 1.01 at 50 MHz, where the 22 pF
  DC block reflects almost fully, so the margin of the differential mode is read from its
  largest abs(Sdd11) (0.9997 at 10.4 GHz, ff_cold, schematic) and from mu above 1 GHz.

Load tank
---------

- **Tank resonant near 3 GHz.** The drain node brings only about 0.27 pF, so a 10 nH Ld
  resonated far above the band and the drain gain was 8.7 dB. A fixed MIM of about 0.8 pF per
  side from drain to vdd in lna_tank centres it. The de-Q resistor went from 350 ohm to
  540 ohm, since the 350 ohm that the plan gives is the whole tank resistance with the Q 10
  inductor in parallel.
- lna_tank has a vss port beside d_p, d_n and vdd, because the res_high_po body terminal is
  the substrate.

Bias
----

- **Pair current 25% low with a plain diode MB.** An exploration with MB as a bare diode
  gave 1.5 mA per side instead of 2.0 mA, because MB sat at 0.78 V of Vds and M1 at 0.41 V.
  This is the DIBL fault of the plan's first review. MB under a replica cascode brings the
  ratio within 3%.
- **Mirror nfet starved of Vds in lna_bias.** The pfet_01v8 threshold is near 1.0 V at tt and
  1.2 V at ss_cold, so the 19-unit pfet diode's gate sat only 0.33 V above vss and the
  mirror nfet read 4.2% low. MR and its copy now sit under cascodes gated by the iref pin,
  offset by 1.5 kohm of res_high_po, so both share one Vds near 0.22 V.
- **Transmission gate and pfet pass cannot switch at 1.62 V.** Neither can pass MR's gate
  near 0.82 V or the pfet gate line at 0.37 to 0.74 V. The enable opens a source switch under
  the mirror nfet, and the DAC bits switch the group gates through nfet pairs with pfet
  pull-ups.
- **Bias code at its end at ff_cold.** With MB at a twentieth of the pair and 31 fixed DAC
  units the trim chose bc 0 at ff_cold with only 5.5% of room for MB's offset, and the
  mirrors read about 2% high at tt. MB is now a tenth of the pair (offset sigma near 2.5%)
  and the DAC's fixed part is 30 units, so the corners need bc 0 (ff_cold, nominal near
  0.6) to bc 6 (ss corners, near 6.4) and each end keeps about 8% of room.
- The bias branches draw about 0.7 mA at tt (11.45 mW in all at 1.8 V, with 4.09 mA in the
  pair and about 1.6 mA in the followers), above the 0.4 mA of the first budget, because MB
  and its DAC now carry a tenth of the pair rather than a twentieth.
- **Sense read 0.8% above the pair.** The source bond wires drop about 0.8 mV at DC under
  M1 and nothing under MS. MS is two fingers short of the pair (476 um), which brings isense
  within 0.2% of the pair current at tt.
- **bias_mismatch missed by one sample.** The 20-sample run at tt read -5.36% at sample 7.
  That die's pair sat 3.4% below its sense replica (a 2.3 mV Vth difference between the pair
  and MS), on top of a 2.0% code residual. Widening MS to twice the pair left the figure at
  -5.36%, because the offset was mostly the input devices' own draw, so MS went back to the
  pair's width. After the switch gate resistors were added (see Stability), the kit's draws
  fall on the devices in a new order, and the same 20 seeds now give -3.85 to +3.34%. The
  margin is statistical: the code residual alone reaches 2.7% and the sense-to-pair offset has
  a sigma near 1.1%, so some seed sets will still miss. A wider input pair or a finer DAC step
  are the candidates if it does.

Measurement
-----------

- **Source resistor noise temperature.** In ngspice 45, ``temp=16.85`` on a resistor reads
  317 K of noise, not 290 K. The trim bench drives the macro from two noiseless .sp ports in
  antiphase and adds the source's own 4kT0 100 ohm against the EMF gain, so the noise figure
  does not depend on the corner temperature.
- **Ringing in the bias block's output-resistance bench.** Trapezoidal integration rang on
  an ideal source stepping the ibias node, which showed false 8% changes. The block bench
  uses gear integration.
