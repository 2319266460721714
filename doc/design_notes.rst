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
- **Codes pulled low again by the redrawn core.** The wider gate and source wiring of the redraw
  (doc/resistance.rst) took each gate net from about 133 to 186 fF and each source net from 130
  to 255 fF (C-only extraction). With Lg at 9.8 nH the trim bench picked mc 4 at ss_hot and 6 at
  tt. We swept Lg at the four corners (``signoff sim signoff/lna.toml trim --samples 0``, extracted
  core, recorded wiring resistance in the bench): 9.0 nH gave codes 7 to 12 and 3.01 dB at ss_hot,
  9.4 nH codes 5 to 10, S11 of -12.5 dB and 2.82 dB at ss_hot, and 9.8 nH mc 4 and 2.73 dB there
  with S11 of -12.1 dB. A higher code adds Cex, which lowers gm Ls/Ct and costs noise figure,
  while it raises the real part at the pad. Lg is now 9.4 nH, which keeps at least 5 codes of
  margin and meets the 3.0 dB stretch row at every corner.
- **Match yield of the Monte Carlo down to 96.6%.** After the redraw, the Lg retune and the
  0.70 pF source damping, the pad real part at ss_hot is 27.8 ohm per side and the trim bench
  reads S11 of -11.96 dB there (``--corner ss_hot``, extracted). The Monte Carlo of the trim on
  the model (``make montecarlo``, doc/montecarlo.rst) puts 343 of 10,000 dies above -10 dB in
  band, nearly all at ss_hot with bond wires near 20% short, where Ls and with it gm Ls/Ct are
  least; the trim rejects them. Before the redraw the same run gave 100% (mean S11 -16.3 dB,
  now -13.3 dB). This is not mended: the real part needs less Ct or more Ls, and either moves the
  codes and the noise figure, which this design has just been centred for. No row of the
  specification judges the Monte Carlo.

- **Real part held by the pad (review B2).** After the redraw the differential input
  resistance at the board ports was 64.3 ohm at tt and 61.8 ohm at ss_hot, so the worst in-band
  S11 was -13.1 and -11.96 dB. Per side the pad plane sees about gm Ls Ct/(Ct + Cp)^2, with Cp
  the 250 fF pad and about 56 fF of drawn gate wiring to vss. It peaks near Ct = Cp, at about
  gm Ls/(4 Cp), which is some 33 ohm per side (66 ohm differential) at ss_hot for the 4 mA pair and
  Ls of 2.0 nH, short of the 69.8 ohm that -15 dB needs. Three attempts were run with the core
  extracted (``signoff sim signoff/lna.toml trim --samples 0`` at the four corners), the first on
  the tree of 489186b with the first redraw of the core (MB at 124 um), the third on 1a07033 with
  Lg edited in board_network.spice. The fitted pad capacitance of the model bench (575 to 590 fF,
  ``make montecarlo`` at e7b96c5) sits above Ct (0.49 to 0.53 pF):

  * the fixed Cex unit removed, Lg at 9.4 nH: 66.7 and 65.2 ohm, S11 -13.77 and -13.22 dB at tt
    and ss_hot, but NF 3.046 dB at ss_hot against the 3.0 dB stretch row (mc 7);
  * the gate tracks redrawn for less capacitance: 185.5 to 180.9 fF per gate net (56 fF to vss),
    since most of it sits in the gate bars (see Layout);
  * Lg at 10.0 and 10.6 nH: 65.3 and 61.4 ohm at tt, 62.7 and 60.0 ohm at ss_hot, with NF at
    ss_hot 2.905 and 2.670 dB. Each code of Cex costs about 0.1 dB of NF at ss_hot (2.947,
    3.046 and 3.210 dB at mc 6, 7 and 8 with bc 7, extracted), while the real part now rises
    with Ct, because Ct sits below Cp.

  Lg is 10.0 nH, the least that keeps the stretch row with margin. The worst in-band S11 is
  -12.58 dB at ss_hot (tt -13.33, ss_cold -13.99, ff_cold -14.35 dB), which meets the -10 dB row
  and misses the -15 dB aim. A larger real part needs more gm, a longer Ls than the bond-wire
  range or a smaller pad.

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
- **Common-mode mu below 1 with longer supply bond wires.** With 1.2 nH on each of the vdd
  and vss wires (0.5 nH is nominal) the common-mode mu fell to -0.84 near 0.72 GHz at ff_cold,
  mc 0 (stability bench network at 2e076a7 with lsupply, qlg and the core wiring set by alterparam,
  extracted core). The damped MIMs of lna_decap resonated with the wires, and the 16 MOS gates on
  vdd stayed undamped beside them, which is why raising the MIM resistors alone made it worse.
  Every decap capacitor now has its own res_high_po (265 ohm under each 30 um MIM, 1.14 kohm
  at each MOS gate), one time constant for the array, about 18 ohm in series with 27 pF. The
  resistance is a compromise between two common-mode dips at mc 0 that move apart with it: 15 ohm
  gave 1.044 near 1.8 GHz at ff_cold and 30 ohm gave 0.983 near 1.3 GHz at ss_hot, both at 1.2 nH
  and Q 80. The decap does not move the trim bench's NF or gain at ss_hot (3.297 dB and
  13.59 dB with the old and the new decap, source MIM resized in both).
- **Differential mu below 1 with a better gate inductor.** With Lg at Q 80 and 0.5 ohm of gate
  and source wiring per side the differential mu read -2.03 at 6.9 to 7.2 GHz at ff_cold, mc 0,
  10 and 15 with 250 fF source pads (same network as above). Sdd11 at the board port sits just
  above 1 there, so mu swings between about -2 and 1.9 and hides the size of the fault. The real
  part of the differential input at the board port measures it instead: -0.76 ohm at 5.9 GHz at
  mc 15. The die had relied on Lg's loss, 2.4 ohm a side at Q 40. The source damping
  resistor is near its best at 120 ohm (60 ohm gave -2.5 ohm and 240 ohm -0.9 ohm), a pure
  capacitor at the source made it worse, and a gate-to-source RC (100 ohm, 0.1 pF) worked but
  moved the trimmed codes down by 3 and cost 0.15 dB with the kit's devices.
  We enlarged the source damping MIM from 0.3 to 0.45 pF (14.8 um square). That gives +0.44 ohm
  at mc 0 and 15, but the odd codes below 8 are weaker and stay just below zero at Q 80 (-0.01
  to -0.07 ohm near 6.6 GHz at mc 3, 5 and 7, mu about -2), and reach +0.28 to +0.34 ohm at
  Q 70. A 0.5 pF MIM holds Q 80 with +0.15 ohm, but it moves ss_hot to code 7, where the trim
  bench reads NF 3.425 dB, so we bound Lg at Q 70 instead. With 0.45 pF the trim bench at
  ss_hot (extracted core with the MIM resized in its netlist and the damped decap) keeps code 6
  and reads NF 3.297 dB and gain 13.59 dB against 3.263 dB and 13.73 dB before (``signoff sim
  signoff/lna.toml trim --corner ss_hot`` at 2e076a7). ff_cold trims one code higher (11).
- **Stability shown over the board.** The stability bench now runs with 1.2 nH supply wires, Lg
  at Q 70 and 0.5 ohm of gate and source wiring, the worst combination that the die holds in the
  stability sweep (``make stability-sweep``, doc/stability.rst), and the post prints the least mu
  above 0.5 GHz beside mu_min. Over 0.4 to 1.2 nH, Q 20 to 70, mc 0, 7, 15 and the trimmed
  code and both source pad values, the least mu above 0.5 GHz is 1.059 (ff_cold, 1.2 nH, Q 70,
  mc 0, 100 fF, common mode at 1.80 GHz) and 1.068 at ss_hot (1.29 GHz). At Q 80 mc 7 with
  250 fF source pads stays below 1 at ff_cold for every supply wire (-2.00 to -2.01 near
  6.6 GHz). These come from the sweep run at 4f84472 with the extracted core and its source
  damping MIMs resized to the schematic's; the drawn core does not carry the larger MIM yet.
- **Drawn core unstable at Q 70.** With the redrawn core and Lg at 9.4 nH the stability bench
  (1.2 nH supply wires, Lg at Q 70, 0.5 ohm of wiring) read mu -2.17 at 6.3 GHz at ff_cold, every
  code from 2 to 15 with 250 fF source pads, in the clean-clone CI run at 8003985. Sdd11 at the
  board port was 1.0002 and the real part of the input -0.3 ohm per side at Q 80 (mc 7). The
  drawn source nets carry about 180 fF each in differential mode (80 fF to vss, 41 fF to the
  other source, 19 fF to isense), which moved the capacitive region of the source down to 5.5 to
  6.5 GHz. Runs on the ff_cold extraction with the damping network changed in its netlist, and
  the trim bench at ss_hot on the same netlist under the ss_hot header, gave:

  .. list-table::
     :header-rows: 1

     * - Damping
       - least Re(Zin) per side, Q 80, mc 7
       - NF at ss_hot
       - ss_hot code
     * - 120 ohm, 0.45 pF (before)
       - -0.30 ohm
       - 2.848 dB
       - 5
     * - 120 ohm, 0.60 pF
       - -0.01 ohm
       - 2.874 dB
       - 5
     * - 120 ohm, 0.70 pF
       - +0.10 ohm
       - 2.885 dB
       - 5
     * - 160 ohm, 0.70 pF
       - +0.02 ohm
       - 2.876 dB
       - 5
     * - 100 ohm, 0.70 pF
       - +0.14 ohm
       - 3.016 dB
       - 6
     * - 80 ohm, 0.83 pF
       - +0.27 ohm
       - 3.033 dB
       - 6

  The damping MIM is now 0.70 pF (14.8 by 23.6 um, grown down beside the bias decap) at
  120 ohm, and the stability bench runs at Q 80, the top of the range, where it reads |Sdd11| at
  most 0.99993 and mu 1.0109 (``signoff sim signoff/lna.toml stability --corner ff_cold``,
  extracted core). The trim bench at ss_hot reads NF 2.885 dB, gain 15.33 dB and S11 -11.96 dB
  (``--corner ss_hot``, extracted). The real margin at Q 80 is small, +0.10 ohm, which the
  stability sweep maps over the corners.

- **Supply mode undamped once MS was gone (review B3).** MS's channel ran from the on-die vss to
  the isense pin, which the benches tied to an ideal ground, and it was all that damped the supply
  mode. Without it the schematic read a common-mode mu of -0.30 at 1.07 GHz at ff_cold with
  1.2 nH supply wires, and with the pin bonded through 1 nH and a 250 fF pad. Referring the gate
  pads' 250 fF to the board's ground instead of the on-die vss removed the fault, so the bounce
  of the on-die vss reaches the pair through the gate pads in common mode. A larger damped decap
  alone (45 units over 470 ohm) left a mode near 2.1 GHz at 0.87, which no decap moved. The
  tank's centring MIMs now meet at a centre node that returns to vdd through about 100 ohm, which
  the differential tank never sees and which damps the drains in common mode. With 45 decap
  units over 470 ohm each the stability bench holds every corner and every isense termination
  on the schematic, least mu above 0.5 GHz 1.063 (ss_cold, pin open, 4.72 GHz), and 1.048
  (ff_cold, pin open, 4.46 GHz) and 1.143 (ss_hot) with the core extracted (``signoff sim
  signoff/lna.toml stability --corner CORNER --samples 0`` at 1a07033). Centre resistors of 20
  to 220 ohm and decaps of 11 to 60 units were tried on the schematic; 50 to 150 ohm with 45
  units over 330 to 470 ohm held, 20 ohm or 880 ohm units did not.
- **Sense mode with a long tester lead (review B4).** In sense mode the stability bench holds
  1.09 or more with tester leads of 3 to 20 nH (schematic, ff_cold, mc 0, 7 and 15, 100 and
  250 fF). At 30 nH the common mode reads -1.08 to -1.25 near 0.81 to 0.93 GHz, with 5 ohm
  in the lead as well, and 1.9 pF of decap on M3's line moved it to 1.19 GHz at -1.37. The bench
  runs 10 and 20 nH leads, and the datasheet asks for the force line's bypass within 20 nH of
  the pin.

Layout
------

- **Codes pulled to the low end by the drawn wiring.** With lna_core extracted (C only) each
  gate net carries about 130 fF of wiring (39 fF to vss, 19 fF to its source, 18 fF to x, 35 fF
  to the Cex bottom-plate nets, 9 fF to the other gate) against the 12 fF estimated, and each
  source net about 130 fF against 17 fF. The trim bench at tt then chose mc 3 with a margin of
  3, 31 ohm at the pad and -14.2 dB of S11. Lg went from 11.2 to 9.8 nH, which brings the codes
  back to 8 (tt), 7 (ss_cold), 6 (ss_hot) and 10 (ff_cold) on the nominal dies (trim bench,
  extracted core). The extra gate capacitance costs real part at the pad (32 to 36 ohm) and
  noise figure: ss_hot reads 3.02 dB against 2.52 dB with the schematic core.
- **MBC narrowed to MB's width.** The replica row draws MB and MBC with one finger count, see
  Bias.
- **MS and MB returned through the guard ring (review G1).** The sign-off extraction is C only,
  so no bench saw the wiring resistance. ``make resistance`` on the drawing of 2e076a7 (with net
  labels added) put MB's sources 12.57 ohm and MS's 11.19 ohm from the vss pin, through the
  ring's 0.6 um metal 1 and one strap, and with the core extracted with resistance the pair in
  use read 7.5 to 8.8% above isense in trim at tt, ss_cold and ff_cold (bc 0, 3 and 7). MS and
  MB now sit directly below the pair across the tap strip (4.6 um centre to centre, was 14.7 um)
  and return to a vss pin on m5 on the axis through plates over their own rows. With one plate
  shared by both (b970839) the pair read 1.0 to 1.9% low at tt, because MS's trim current
  flowing under MB lifted ibias in trim only. MB now has an m3 plate and m4 island of its own,
  MS the m4 plates, and they meet only in the pin's via stack. MS carries both halves' current
  in trim, so its own return must stay near half a side's source wiring. With a single via4
  under the pin it was 0.97 ohm and the pair read 1.56% high (tt, bc 3,
  ``layout/resistance.py --check tt``), and at 0.73 ohm the pair read -0.61% at ff_cold, bc 7
  (61a466f). At 0.75 ohm the pair reads +0.33 to -0.33% against isense over the three corners
  and bc 0, 3 and 7 (doc/resistance.rst, 592450f). The spread over the codes comes from MS's
  fixed two-finger allowance for the bond-wire drop, which grows with the current. MB's path
  reads 1.83 ohm, most of it in its own 32 source stripes (see below), and carries no current
  but MB's.
- **Gate and source access (review G2).** On the drawing of 2e076a7 the gate pins reached the
  fingers through 5.22 and 5.40 ohm of wiring (5.72 and 5.91 ohm with the finger poly), and the
  source pins through 1.66 and 1.75 ohm, against the 0.45 ohm that the benches carried. Every
  pair finger is now contacted at both ends in three rows under one li bar (the kit contacts
  one end, alternating), the 0.36 um metal 1 side straps with single via stacks gave way to
  1.6 um m3 risers with via arrays between the drain stripes, and the gate and source tracks
  are doubled on m4 and m5 with via4 arrays along them. The source stripes are contacted over
  their whole length. The gate paths now read 1.02 and 1.07 ohm of wiring (1.48 and 1.55 ohm
  with the finger poly) and the source paths 1.33 and 1.40 ohm (doc/resistance.rst). Magic
  lumps each source stripe's diffusion and contacts at about 45 ohm, about half of each source
  figure, and MS's and MB's stripes carry the same per-stripe share.
- **Wiring capacitance of the redraw.** The C-only extraction (``signoff extract
  signoff/lna_core.toml lna_core``) gives each gate net about 210 fF (131 and 135 fF on the
  drawing of 2e076a7), each source net about 255 fF (was 130 fF), 37 and 39 fF from each gate
  to its cascode node (was 18 and 20 fF) and 31 fF between the gates (was 9 fF), from the
  taller gate bars, the risers and the doubled tracks. The trim bench at tt (``signoff sim
  signoff/lna.toml trim --corner tt --samples 0``, extracted core, rg_wiring and rs_wiring at
  1.5 ohm, Lg 9.8 nH) picks mc 4 (was 8) with a margin of 4, and reads S11 -11.5 dB, 26.3 ohm
  at the pad, NF 2.32 dB and gain 15.10 dB, so Lg is due for a retune. Each gate's coupling to
  both cascode nodes is 43.0 fF on the p side against 47.2 fF on the n side, as unequal as
  before (23.3 against 26.7 fF).
- **Gate tracks on m5 alone.** The gate tracks were doubled on m4 under m5 along their whole
  length, and the n net crossed under the p net on a 9.1 by 7 um m3 bridge that lay under p's
  jog and both of p's tracks beside it, over the innermost cascode-node stripes of both halves.
  That bridge gave g_n about 2 fF more to each cascode node than g_p. The tracks now run on m5
  alone. The n net crosses on m4, which lies under p only across p's 2.7 um jog, and the risers
  climb from m3 to m5. Between the pin and the other net's first piece each track takes the
  full 7 um of both tracks and their space, and the gate pins are on m5. The C-only extraction
  (``signoff extract signoff/lna.toml lna_core``) gives:

  .. list-table::
     :header-rows: 1

     * - Coupling (fF)
       - Before, 26e36d4
       - After, 4abc059
     * - g_p total
       - 209.2
       - 185.5
     * - g_n total
       - 213.8
       - 186.1
     * - g_p to vss, g_n to vss
       - 59.8, 59.8
       - 57.3, 57.0
     * - g_p to g_n
       - 30.7
       - 15.4
     * - g_p to x_p and x_n
       - 43.0
       - 40.5
     * - g_n to x_n and x_p
       - 47.2
       - 41.0
     * - s_p total, s_n total
       - 253.7, 259.5
       - 253.2, 259.1

  The gate paths read 0.99 and 1.06 ohm of wiring, 1.48 and 1.58 ohm with the finger poly,
  and the source paths are unchanged (doc/resistance.rst at 4abc059). With 2.7 um m5 tracks
  throughout and the pins still on m4 the gate paths read 2.14 and 2.26 ohm with the finger
  poly (``layout/resistance.py --paths-only``), and with the full-width stretch 1.87 and
  2.00 ohm, so the via4 array under an m4 pin cost about 0.4 ohm.

  With the gate tracks on m5 and the 0.45 pF source damping MIMs, the trim bench (``signoff sim
  signoff/lna.toml trim --corner C --samples 0 -j 1``, extracted core, rg_wiring 1.107 ohm and
  rs_wiring 1.404 ohm, at 9fe6a5d) reads:

  .. list-table::
     :header-rows: 1

     * - Corner
       - mc
       - S11
       - At the pad
       - Noise figure
       - Gain
     * - tt
       - 6
       - -13.08 dB
       - 29.4 ohm
       - 2.16 dB
       - 15.63 dB
     * - ss_hot
       - 4
       - -12.11 dB
       - 27.8 ohm
       - 2.73 dB
       - 15.51 dB
- **Gate bars hold most of the rest.** Most of the gate's remaining capacitance to vss sits
  in the pair's gate bars, whose three rows of poly contacts lie over field. A Magic
  extraction of the drawing with two rows (``pair_bar`` 0.75) gave 169 fF per gate against
  185 fF, but 2.04 and 2.17 ohm with the finger poly, so the three rows stay.
- **Sense run stopped at ff_cold.** ``make resistance`` at 4abc059 ended at ff_cold, bc 0,
  where ngspice reported "Dynamic gmin stepping failed" for the trim operating point, which
  ``layout/resistance.py`` counts as an error, so doc/resistance.rst was not rewritten. tt and
  ss_cold read +0.314 to -0.062% and +0.334 to -0.052% over bc 0, 3 and 7, as before. The same
  deck with that warning tolerated converged and read +0.151% (bc 0) and -0.044% (bc 3) at
  ff_cold. The record is due for a rerun once the operating point converges without the
  warning.
- **Source damping MIM at 14.8 um.** Drawn at 14.8 um square for the schematic's 0.45 pF, the
  csn bottom plate reached to 0.07 um of the icas riser beside the ring (Magic met3.2 and
  met4.2, KLayout m3.3cd). csn is now placed from its own size, with its plate 0.62 um outside
  the ring as before, and the bias decaps move out with it.

- **Redraw for the sense path.** MS, MSC and their vss plates left the replica row, and the
  sense cascodes M3 were drawn as a row of their own between M1 and M2, the same pieces as M2.
  The detector, its pull-down, the line switches and the isense pin sit above the ring. The cell
  went from 296.7 by 84.9 um to 260.9 by 101.0 um. Each cascode node's wiring grew from 159 to
  214 fF, about 40 fF of it to the sense drain line (C-only extraction). With the first redraw
  extracted (the tree of 489186b, MB at 124 um, Lg at 9.4 nH), at ss_hot and the codes held at
  bc 7 and mc 7, M3 costs 0.092 dB of NF (3.046 against 2.955 dB
  with its fingers taken out of the netlist), and 0.030 dB per 80 um of its width. M2 and M3
  both at 160 um read 3.040 dB, since M2's own gm fell with them, so both stay at the pair's
  width. Sharing M2's diffusion would save only the wiring, because every cascode node diffusion
  is already shared between two fingers.
- **A 0.5 um res_high_po is not drawable.** The kit's generator gives a P+ poly width error
  (poly.1a) at every width for a 0.5 um long res_high_po, and LVS allows 1% on length. The sense
  resistors are 0.51 um in the schematic and the drawing.
- **MB's return retired as a limit.** With the pair sensed in place, MB's offset and its return
  to vss only move the bias code. The return reads 1.72 ohm (doc/resistance.rst), above the 0.3
  ohm that the plan set for a replica that the trim read, and that row left signoff/pending.

Load tank
---------

- **Tank resonant near 3 GHz.** The drain node brings only about 0.27 pF, so a 10 nH Ld
  resonated far above the band and the drain gain was 8.7 dB. A fixed MIM of about 0.8 pF per
  side from drain to vdd in lna_tank centres it. The de-Q resistor went from 350 ohm to
  540 ohm, since the 350 ohm that the plan gives is the whole tank resistance with the Q 10
  inductor in parallel.
- lna_tank has a vss port beside d_p, d_n and vdd, because the res_high_po body terminal is
  the substrate.
- **Tank centred below the band at the ss corners (design review G6).** With 20 um centring
  MIMs (0.81 pF at tt) the tank peaked near 1460 MHz at the ss corners, 1530 MHz at tt and
  1610 MHz at ff_cold, so the ss corners worked on its falling side. With the 1.5 ohm gate and
  source wiring allowance in the bench, the trim bench read 13.73 dB of gain and 0.55 dB of
  flatness at ss_hot (extracted core). The centring MIMs are now 18 um square (0.66 pF at tt),
  which also takes up the 36 fF that the wider followers add to each drain (see Buffer). The
  tank then peaks near 1550 MHz at the ss corners, 1620 MHz at tt and 1700 MHz at ff_cold (.ac of
  the trim bench's deck at the trimmed codes, extracted core), so the band lies between the
  corners. ss_hot now reads 15.63 dB and 0.22 dB, and the lowest gain is 14.89 dB at ff_cold
  (table under Buffer).
- **De-Q resistor at a width the kit does not draw.** It was 2 um wide. It is now 2.85 by
  3.48 um, which keeps the 540 ohm at tt (626 ohm at ss_hot and 454 ohm at ff_cold, against
  625 and 458 ohm before, operating points).

Buffer
------

- **Tails and followers a fifth of the output noise (design review G5).** The trim bench's
  contributors gave each tail 5.0% and each follower 4.5% of the output noise at tt, and 7.0%
  and 6.1% at ss_hot, where the noise figure read 3.26 dB against the 3.0 dB of the
  specification's stretch row (extracted core, wiring allowance in the bench). Referred to the
  drain, a tail's noise power goes as its own gm over the square of the follower's gm, and the
  follower's own as one over its gm, so we changed both:

  * The tails and the tail reference xmv went from L 1 um to 3 um with the same 5 um fingers,
    so the mirror ratio holds. At ss_hot the tail gm falls from 4.37 to 2.30 mS at the same
    0.69 mA. The tails keep 368 mV of Vds over Vdsat at ss_cold (headroom bench). With the old
    followers and tank, L 2 um gave 3.16 dB and L 4 um 3.08 dB at ss_hot, but 4 um left the
    tails only 87 mV at ss_hot.
  * The followers went from 20 to 80 um (40 fingers of 2 um). At ss_hot their gm rises from 5.2
    to 8.9 mS and their Vgs falls by 0.12 V, which the tails get back as Vds. 120 um bought only
    0.03 dB more at ss_hot.
  * A follower with its body tied to its source, in an isolated p-well, gained about 1 dB but
    left the drain-referred noise where it was (3.29 dB against 3.26 dB at ss_hot, old tank), so
    the followers stay on the substrate.

  With the old tank the buffer change alone gave 2.90 dB at ss_hot but only 13.52 dB of gain
  and 0.59 dB of flatness, because the followers add 36 fF to each drain (buffer_ac bench, tt),
  which the re-centred tank takes up. These single-change figures come from ngspice runs of the
  trim bench's deck at the trimmed codes (mc 6, bc 6, extracted core).
- **Common-mode margin lost to the wide followers.** A wide follower into the capacitive mixer
  load couples the output back to the drain more strongly. With the 80 um followers the least
  common-mode mu above 1 GHz fell from 1.20 to 1.02 at ff_cold (near 2 GHz), and the
  differential one from 1.27 to 1.18, over every code and source pad of the stability bench's
  records (extracted core). The row figure, set by the DC block at 50 MHz, hardly moved (1.0109
  to 1.0105). Each follower now reaches its output through two of the shortest 5.73 um
  res_high_po in parallel, 43 ohm at tt, which carry no DC. The stability bench at ff_cold then
  reads 1.21 (common mode) and 1.27 (differential) above 1 GHz and a row figure of 1.0109, as
  before. The resistors take 2.4% of the output noise at tt and about 0.05 dB of noise figure at
  ss_hot. Three in parallel (29 ohm) left the common mode at 1.17 (stability deck at mc 0 and
  100 fF source pads).

With these changes the trim bench (``signoff sim signoff/lna.toml trim --corner C --samples 0``,
extracted core, 1.5 ohm wiring allowance) moves the figures from those of the design at 2e076a7
as follows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise figure
     - Gain at 1575 MHz
     - Flatness
   * - tt
     - 2.44 to 2.22 dB
     - 15.35 to 15.73 dB
     - 0.25 to 0.24 dB
   * - ss_cold
     - 2.00 to 1.75 dB
     - 14.71 to 16.42 dB
     - 0.54 to 0.21 dB
   * - ss_hot
     - 3.26 to 2.83 dB
     - 13.73 to 15.63 dB
     - 0.55 to 0.22 dB
   * - ff_cold
     - 1.78 to 1.64 dB
     - 15.39 to 14.89 dB
     - 0.16 to 0.32 dB

At tt each follower now gives 2.2% of the output noise and each tail 0.9%. The power at tt is
12.30 mW (12.31 mW before), and the least headroom at ss_cold stays 121.5 mV, set by MN in
lna_bias (headroom bench, ``--samples 0``).

Bias
----

- **Pair current 25% low with a plain diode MB.** An exploration with MB as a bare diode
  gave 1.5 mA per side instead of 2.0 mA, because MB sat at 0.78 V of Vds and M1 at 0.41 V.
  This is the DIBL fault of the plan's first review. MB under a replica cascode brings the
  ratio within 3%.
- **Mirror nfet starved of Vds in lna_bias.** The pfet_01v8 threshold is near 1.0 V at tt and
  1.2 V at ss_cold, so the 19-unit pfet diode's gate sat only 0.33 V above vss and the
  mirror nfet read 4.2% low. MR and its copy now sit under cascodes gated by the iref pin,
  offset by about 2.1 kohm of res_high_po, so both share one Vds near 0.19 V (see the
  headroom entry below).
- **Transmission gate and pfet pass cannot switch at 1.62 V.** Neither can pass MR's gate
  near 0.82 V or the pfet gate line at 0.37 to 0.74 V. The enable opens a source switch under
  the mirror nfet, and the DAC bits switch the group gates through series nfets with parallel
  pfet pull-ups.
- **Bias code at its end at ff_cold.** With MB at a twentieth of the pair and 31 fixed DAC
  units the trim chose bc 0 at ff_cold with only 5.5% of room for MB's offset, and the
  mirrors read about 2% high at tt. MB was then made a tenth of the pair and the DAC's fixed
  part 30 units, so the corners needed bc 0 (ff_cold, nominal near 0.6) to bc 6 (ss corners,
  near 6.4) with about 8% of room at each end. That room proved too small (next entry).
- **Bias code out of range at the slow corners (review F1).** The trim bench at ss_cold over
  20 samples put 9 dies at bc 7 and accepted sample 17 with isense at -4.86% while its pair
  carried -5.56% (the same run on the first cut reads -5.56% at sample 17 here too). The nominal ss_cold die read only +2.8% at bc 7. A fixed DAC unit is a fixed
  share of the corner's own iref (88 to 117 uA), so the corners' nominal dies alone took a
  ratio of 1.38 of the 1.47 that the code spanned. MB's offset against MS was 3.1% sigma at
  ss_cold, and isense at a fixed code spread by 2.8 to 3.4% sigma over the corners.

  The range that the code needs is the corner spread times (1 + 3 sigma) at the bc 0 end
  over (1 - 3 sigma) at the bc 7 end. With the first cut's sigma that is 1.69, and a binary
  law over it steps by 10% near bc 0, a residual of 5% before any MS-to-pair offset. We cut
  the sigma first and then made the step a fixed share of the current:

  * MB is 120 um, a quarter of the pair, so its offset against MS is 1.7 to 2.1%. It costs
    0.6 mA.
  * MR and MN are four times wider (headroom entry below), which takes the reference
    mirror's offset from 0.9 to 0.7%.
  * isense at a fixed code now spreads by 1.7 to 2.4% sigma over the corners and codes, so
    the code needs a range of 1.58 with each end's own sigma. The DAC spans 299 to 480
    fingers (1.605), and three of its seven groups switch on the product of two bits, so
    every step is 6.8 to 7.1% at every corner. A binary law over the same range would step
    by 8.6% near bc 0, where ff_cold trims.
  * The trim predicts the code from the law table (``BIAS_DAC_LAW`` in lofnoise/trim.py),
    which pytest checks against the fingers in lna_bias. It rejects a die that is clamped
    at bc 7 and still reads low, or at bc 0 and still reads high, and the project row
    ``bias_trim`` holds every corner's samples to that.

  The nominal dies keep at least 3 sigma of offset at both ends:

  .. list-table::
     :header-rows: 1

     * - Corner
       - isense at bc 0
       - isense at bc 7
       - Offset that still finds a code
     * - tt
       - -21.8%
       - +24.7%
       - 13 sigma at bc 0, 11 sigma at bc 7
     * - ss_cold
       - -32.2%
       - +8.2%
       - 3.5 sigma at bc 7 (sigma 2.15%)
     * - ss_hot
       - -32.1%
       - +8.4%
       - 4.5 sigma at bc 7 (sigma 1.74%)
     * - ff_cold
       - -6.8%
       - +48.4%
       - 3.2 sigma at bc 0 (sigma 2.28%)

  After the trim the pair error is the code residual (within 3.5%) plus the MS-to-pair
  offset, whose sigma is 1.0 to 1.2% from the kit's coefficient and 1.2 to 1.4% over the 20
  seeds. The residual plus twice that sigma is 5.5 to 6.3%, so the 5% limit holds for 20
  samples only statistically. Taken as a uniform residual and a normal offset, the worst of
  20 samples is near 4.4 to 4.6% in the median, and a 20-sample row misses about one time in
  four. A fourth bias bit or a wider input pair would give real margin. The trim bench
  (``signoff sim signoff/lna.toml trim --corner C --samples 20 -j 2``, schematic) gives:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Nominal die
       - Codes of 20 samples
       - Pair error of 20 samples
     * - tt
       - bc 4, +2.03%
       - 3 to 4
       - -3.14 to +4.20% (sample 12)
     * - ss_cold
       - bc 6, +1.04%
       - 5 to 7
       - -3.35 to +3.70% (sample 10)
     * - ss_hot
       - bc 6, +1.42%
       - 5 to 6
       - -3.40 to +3.61% (sample 10)
     * - ff_cold
       - bc 1, -0.51%
       - 0 to 2
       - -4.02 to +4.61% (sample 16)

  The trim accepts all 80 dies. The seeds' draws fall on the devices in netlist order, so an
  added device moves them: a netlist with three more devices in lna_core (the MS shutoff
  below) read +5.01% at ff_cold sample 20 with the same seeds.
- **MB short of M1's Vds.** With MBC as wide as MB, MB sat about 30 mV below M1's Vds,
  because MBC's drain is at ibias while M2 and MSC have theirs near vdd, where DIBL lowers
  their threshold. The ratio of the pair to the DAC current then spread by 3.7% over the
  corners (1.030 at ss_hot to 1.068 at ff_cold), range that the code had to cover. MBC at
  twice MB's width brings MB within 8 mV of M1 at tt and ss_cold (20 mV short at ff_cold)
  and the spread to 2.7%. The drawn replica row gives MB and MBC one finger count, so MBC went
  back to MB's width and MB to 124 um, which keeps the nominal dies at bc 0.9 (ff_cold, about
  6% from bc 0) to 5.8 (ss_cold, about 8.6% from bc 7). The trim bench then reads bc 4, 6, 6
  and 1 at tt, ss_cold, ss_hot and ff_cold, and 20 samples at ff_cold read -3.38 to +4.38%
  (schematic). MB is now 120 um again, once the source wiring was carried at DC (below).
- **Headroom of the reference mirror.** The headroom bench read 102.8 mV at ss_cold, set by
  MN, since MN and its cascode share the 0.37 V under the pfet diode's gate. MR and MN at
  160 um lower their Vdsat from 103 to 61 mV, the enable switches xsr and xsn at 40 um drop
  2 mV instead of 7.5 mV, and xrr at about 2.1 kohm splits the gain between MN and its
  cascode. The least margin is now 127.8 mV at ss_cold, 121.0 mV at tt, 117.4 mV at ss_hot
  and 128.0 mV at ff_cold (headroom bench, ``--samples 0``, schematic).
- The bias branches draw about 1.3 mA at tt (12.56 mW in all at 1.8 V, with 4.08 mA in the
  pair and about 1.6 mA in the followers), because MB and its DAC carry a quarter of the pair.
- **Sense read 0.8% above the pair.** The source bond wires drop about 0.8 mV at DC under
  M1 and nothing under MS. MS is two fingers short of the pair (476 um), which brings isense
  within 0.2% of the pair current at tt.
- **The trim reads a different circuit (review F4).** With isense held at vdd, MS's 3 to
  6 mA returns through the vss bond wire and lifts the pair by 0.56 to 0.94% against the pin
  tied low (review of the first cut, ss_cold and ff_cold). The trim bench prints ``sense_offset_pct``, the pair in use over the isense
  reading at the trimmed code. On the nominal dies it reads -0.09% (tt), -0.27% (ss_cold),
  -0.06% (ss_hot) and -0.11% (ff_cold), since MS's two missing fingers take out most of the
  lift. The trim aims isense at nominal times 1.0013 (``BIAS_SENSE_RATIO``), their mean, so
  the residual is within 0.14% at the trimmed codes. Over every code it is -0.48 to +0.38%
  (``sense_offset_min_pct`` and ``sense_offset_max_pct`` of the same runs, from operating
  points).
- **MS gated off in use upset the common-mode stability.** With isense tied low, MS draws 7
  to 23 uA from the on-die vss into the pin. A version fed MS's gate through 500 kohm and
  grounded it from an inverter on the isense pin, because no pass device conducts at ibias
  (near 0.85 V) from a 1.62 V supply. The stability bench then read a common-mode mu of 0.996
  near 1.2 GHz at mc 0 and -0.82 near 4.6 GHz at mc 15 at ff_cold (-0.79 at tt, mc 15),
  against 1.007 and 1.014 with MS on. A second ibias decap of 0.6 or 1.9 pF made it slightly
  worse, which points to the damping of MS's channel between the on-die vss and the isense
  pin, which the bench environment ties straight to ground. MS stays on, and the sense ratio
  covers the offset.
- **bias_mismatch missed by one sample.** The 20-sample run at tt read -5.36% at sample 7.
  That die's pair sat 3.4% below its sense replica (a 2.3 mV Vth difference between the pair
  and MS), on top of a 2.0% code residual. Widening MS to twice the pair left the figure at
  -5.36%, because the offset was mostly the input devices' own draw, so MS went back to the
  pair's width. After the switch gate resistors were added (see Stability), the kit's draws
  fell on the devices in a new order, and the same 20 seeds gave -3.85 to +3.34% with the
  first cut's DAC.
- **bias_mismatch missed again after the core was drawn.** The clean-clone CI run at 8003985
  read +6.43% at tt (sample 11) and +7.39% at ss_cold (sample 8), with the extracted core's
  fingers drawing the kit's mismatch in a new order. The nominal dies sat 0.15 to 0.43 of a
  code from a step (fractional positions 0.85 at ff_cold, 0.575 at tt, 0.76 at ss_cold and 0.75
  at ss_hot, from the trim bench's isense at the chosen code, ``--samples 0``), so at tt the
  code residual alone was +2.9% before any offset of MS against the pair. The DAC's unit finger
  went from 8 to 7.84 um, which moves every corner 0.3 of a code up, to within 0.15 of a code of
  a step. The 20-sample run at tt then reads -3.82 to +4.10% (``signoff sim signoff/lna.toml
  trim --corner tt --samples 20``, extracted core), and the nominal tt die +1.1%. The row still
  holds only statistically, for the reasons in the entry on the code range above.

  The clean-clone CI run at 766ce99 then met bias_mismatch at tt (-4.80 to +4.16%) and missed
  the project's own bias_mismatch_corners: -5.87 to +6.78% over 60 samples at ss_cold, ss_hot
  and ff_cold, 4 outside, worst ss_cold sample 8 (isense +2.8% off target at bc 7, the pair
  +3.8% above isense). Over the 20 seeds the pair sits against MS with a sigma of 1.41 to
  1.76% (mean -0.16 to +0.03%), which is more than the 0.8% that the kit's Vth coefficient
  alone gives for two 72 um^2 devices, and the same die reads within 0.6% of the same offset at
  every corner, so the offset is the die's own. With the residual uniform over a 7% step and
  that offset, about 4% of samples land beyond 5%, so 60 samples hold one or more misses about
  nine times in ten. The three recorded attempts (MS twice the pair's width, which left the
  -5.36% sample at -5.36%; the near-geometric DAC law and MB at a quarter of the pair; the
  centred DAC unit above) do not change that, and a finer step needs a fourth bias bit, which
  the specification's pin list does not hold. The row stood unmet in signoff/pending with its
  best figure, 6.78%, until the trim read the pair itself (below); the clean-clone CI run of
  c80a341 meets it with -3.21% at worst over the 60 samples.

- **Mirror cascode short of headroom where slow devices meet low passives.** The crossings run
  (``make crossings``, schematic) put ss devices at -40 C and 1.62 V with low res and cap, so
  iref is 117 uA while the pfet diode's gate stays as low as at ss_cold. The reference offset of
  about 2.1 kohm then lifted the cascode gates so far that the mirror cascode kept 99.9 mV of
  Vds over Vdsat, under the 100 mV of the headroom row, while MN kept 123 mV. A cascode's margin
  depends on its gate height, not its width, so the offset resistor went from 7.8 to 7.4 um
  (about 2.0 kohm). The crossing now reads 107 mV and ss_cold 121.5 mV (headroom bench).

- **The trim read a replica, not the pair (review B1).** The pair's offset against MS had a sigma
  of 1.4 to 1.8% over the seeds, on top of the code residual of up to 3.5%, and put 4 of 60
  samples beyond 5%. The trim now reads the pair itself. Sense cascodes M3, copies of M2, take
  the pair's whole current from each cascode node to isense while the tester holds the pin at
  vdd, and a mode detector on the pin gives vcas to M3's line and grounds M2's. The reading falls
  from bc 0 to bc 7, because the pair's current drops about 170 mV across the 43 ohm sense
  resistors and M3's drain sits below M2's. BIAS_SENSE_RATIO is the middle of isense over the
  pair at every code of the four corners (0.99212 to 0.99624, extracted), so the sense error is
  within 0.21% on the nominal dies. The 20 samples at ss_cold read the pair at -2.68 to +2.80%
  and the sense error at -0.25 to +0.33% over every code (``signoff sim signoff/lna.toml trim
  --corner ss_cold --samples 20`` at 1a07033, extracted), against -5.87 to +6.78% over the
  three corners before. The clean-clone CI run of c80a341 reads -3.21 to +2.86% over the 80
  samples of the four corners, and a sense error of -0.39 to +0.37% over every code.
- **Pull-downs that stopped the operating point at the ss corners.** Six 20 um nfets in series
  held the open pin low, but the kit's ss model gives no operating point for an nfet of 0.42 um
  width and more than 15 um length at low Vds, and every trim at ss_hot and ss_cold failed.
  res_xhigh_po is unreliable in ngspice, and res_high_po needs about 2 mm of 0.35 um poly for
  1 Mohm. The pull-down is now a 4 um nfet with its gate on MB's, a sink of under 1 uA (0.76 uA at
  ff_cold, schematic) that adds under 0.02% to a reading.
- **Codes moved up by the source wiring at DC.** The bench environment carried the pair's source
  wiring at RF only, on the strength of MS's own return. With that reason gone it is carried at DC
  too, which lowered the pair by about 3.4% at a fixed code (the function bench at ss_cold read
  3.09 against 3.20 mA) and put the ss corners on bc 7. MB went from 124 to 120 um, and the
  nominal dies trim at bc 4 (tt), 6 (ss_cold and ss_hot) and 1 (ff_cold), extracted.
- **M2's line fed through a pass pfet (review B5).** M2's line keeps its 1.9 pF decoupling to vdd
  and takes vcas through a pfet whose gate is at vss in use (about 13 kohm). The function bench
  at ss_cold settles in 1723 ns against 1702 ns before (schematic), so the line is not what sets
  the time.

Model
-----

- **Match frequency of the model 18 MHz off at the long bond wires.** The first input fit took
  the die's impedance at the pads over 1.2 to 2.0 GHz at six codes, and its lumped source node
  could not follow the whole band, so with every bond wire at +20% the predicted resonance sat
  15 to 18 MHz above the transistors' (model bench, tt, extracted). The fit now spans 1.44 to
  1.72 GHz, where the codes resonate with the board network, takes mc 8 at both bond-wire
  extremes as well, and carries one effective series inductance in the gate path. The largest
  error over three codes and both extremes fell to 6.4 to 10.5 MHz at the four corners, about
  0.4 of a code step (model bench in the model run of ``make montecarlo``, extracted).
- **Model noise figure equal to the transistors' by construction.** Noise parameters fitted at the
  trimmed code reproduce that code's noise figure exactly, so model_nf read 0.0000 dB and tested
  only the source network. They are now fitted at mc 2, 7 and 13 and interpolated, so the row
  also holds the interpolation to the trimmed code (0.010 to 0.031 dB at the four corners, model
  bench, extracted; 0 at ss_cold, whose code is 7).
- **Bias codes clamped in a fifth of the Monte Carlo dies.** Scaling each corner's own iref (88,
  100 and 117 uA) by a further +-15% counted the reference's spread twice and put 22% of 500 dies
  at bc 0 or 7 (a 500-die run of benches/montecarlo.py, model). iref is now drawn within +-15% of
  100 uA whatever the corner, and 3 of 10,000 dies land on bc 7 (``make montecarlo``, model).
- **gm over g_d0 above 1.** The input devices sit in moderate inversion, where drain-induced
  barrier lowering makes gm at their own Vds exceed the channel conductance at 1 mV (1.07 to 1.27
  over the corners, model bench, extracted). The induced-gate-noise estimate holds alpha at its long-channel bound of 1.
- **Model's source RC left at the first cut's 0.3 pF.** The model bench gives the fit the core's
  source damping network as known values, and those stayed at 120 ohm and 0.3 pF while the
  MIM went to 0.45 and then 0.70 pF; the fitted source capacitance took up the difference, so
  model_nf still held. The value is now 0.70 pF, and a test reads the MIM's size from
  spice/lna_core.spice and holds the bench's value to it.

Measurement
-----------

- **Resistance record failed on a reading the trim never takes.** After the sense path moved to
  the pair, ``make resistance`` judged isense against the pair in use directly and read +0.45 to
  +0.81% over bc 0, 3 and 7 on the core of 1a07033 (extracted with resistance), beyond its 0.5%, because the sense resistors' drop lowers every
  reading by a known ratio. The record now judges isense over BIAS_SENSE_RATIO, the reading that
  the trim uses, which is -0.23 to +0.14% (doc/resistance.rst, run at 1a07033, extracted with
  resistance).
- **Source resistor noise temperature.** In ngspice 45, ``temp=16.85`` on a resistor reads
  317 K of noise, not 290 K. The trim bench drives the macro from two noiseless .sp ports in
  antiphase and adds the source's own 4kT0 100 ohm against the EMF gain, so the noise figure
  does not depend on the corner temperature.
- **Ringing in the bias block's output-resistance bench.** Trapezoidal integration rang on
  an ideal source stepping the ibias node, which showed false 8% changes. The block bench
  uses gear integration.
- **Headroom bench blind to the drawn core.** The deck probed each device by its schematic name
  (``@m.xdut.xcore.xm1p...``), and the extraction names the core's 1102 saturated fingers X0 and
  on, so it gave no value. The headroom bench now finds each schematic device's fingers in the
  run's netlist by model and terminal nets (drain and source in either order), checks that their
  widths add up to the schematic's, and reports the least finger. It reads 121.5 mV at ss_cold
  on the extracted core (``signoff sim signoff/lna.toml headroom --corner ss_cold``), as the
  schematic did.
- **Transients too slow with the extracted core.** The function record ran at a 20 ps ceiling for
  its whole 2.12 us, about half an hour with 1102 extracted fingers in place of 28 devices, and
  the power-up record took over 10 minutes. Both now keep the tone off while the bias settles,
  on steps of up to 1 or 2 ns, start it 70 ns before the gain window, and let trtol 0.1 set
  steps of about 14 ps under the tone. The function gain moved 0.005 dB at tt and 0.025 dB at
  ss_hot against the 20 ps record, and the power-up gain 0.001 dB at ss_cold (schematic runs of
  both decks). With the core extracted at tt, the new record reads 15.675 dB against 15.660 dB
  from the 20 ps record, which took 43 minutes. trtol 1 was tried first and read 0.2 dB low at ss_hot and ss_cold. With the tone
  off during settling, the function bench times its start by the pair current entering 2% of
  its final value, 1.46 us after en at tt (extracted), in place of the tone gain entering
  0.5 dB. The extracted runs take 9 to 10 minutes at tt and ss_cold.
- **Function record refused at ss_cold.** There the pair current starts to rise about 0.5 us after
  en and still moved 1.25% over the 200 ns before the tone, so the function post found no final
  value and gave no gain (clean-clone CI run). The settle reading now takes the final value over
  the last 50 ns before the tone, where it moves 0.3%. The gain 2 us after en is 14.62 dB at
  ss_cold from the same record.
- **IIP3 bench unfinished on the extracted core.** Two tones 10 MHz apart needed 100 ns a
  period of the spacing and 200 ns of settling at a 4 ps step, 200,000 steps for the two
  levels, so the run passed its 10 minutes with 1102 extracted fingers. The tones now sit at
  1560 and 1600 MHz on a 40 MHz grid, read over two periods of the spacing (50 ns) after 25 ns,
  with reltol 1e-5 and the 4 ps ceiling kept. On the schematic at tt the short record reads
  -4.562 dBm and a 400 ns record of the same tones -4.561 dBm. An 8 ps ceiling was tried first
  and the solver cut its steps, which the post refuses. With KLU the extracted run at tt takes
  about 6 minutes (``signoff sim signoff/lna.toml iip3 --corner tt``, -3.79 dBm).
- **CI over its time.** A clean-clone ``make check`` took 1994 to 2174 s. Three changes bring
  it down:

  * Every trim sample ran the whole bench (both extreme re-trims, the noise figure, a 1 us
    transient and the sense offset at all eight codes), 110 s each, for rows that read only the
    imbalance and the pair current. A sample now trims both codes and reads those two, in
    22 s.
  * The function and power-up tones now start 20 ns (ten tank time constants) before a window
    of 32 periods, and KLU solves the transients. The function gain at tt moved 0.003 dB
    against the 170 ns record (extracted core), and the power-up gain 0.004 dB at ss_cold. The
    runs take about 70 and 115 s in place of 270 and 365 s.
  * The core bench of the lna_core configuration trims through a session and sweeps three or
    four codes, where the deck swept all sixteen with an ac and a noise run each. That lets
    the configuration simulate the core's resistance extraction (about 25,000 resistors) at
    about 70 s a corner.
- **Core bench past its 10 minutes at ff_cold.** The core bench sets the bench's source wiring
  to zero, since the resistance extraction carries it, and ngspice makes a zero resistor
  1e-12 ohm. Beside the 1 uH DC bypass that left the operating point of the resistance-extracted
  core to dynamic and then true gmin stepping at ff_cold, each solve about 140 s, so the bench
  ran out of time in the clean-clone CI run. The bench environment now holds the source wiring
  at 1 mohm or more (benches/board_network.spice); the sense check of ``make resistance`` sets
  it to 0 as well, and its record (doc/resistance.rst) was made before the floor. At 1 mohm the operating point converges in dynamic gmin stepping, in about 70 s
  with the default solver and 14 s with KLU, so the sweeps and the gain run on KLU and only the
  noise run keeps the default solver. The bench takes 2 minutes at ff_cold (``signoff sim
  signoff/lna_core.toml core --corner ff_cold``, extracted with resistance, NF 1.746 dB).

lofnoise_lp
-----------

The entries below were met while building the first cut of the 1 mW variant. Figures are
schematic, from ngspice 45 runs of the lp benches (``signoff sim signoff/lp.toml BENCH --corner
CORNER``) and of first-cut block decks that the project does not keep, as each entry says.

- **M1 5.1% above twenty times ibias.** With MBC at a twentieth of M2, the cascode's DIBL with
  its drain at vdd lowered M2's Vgs against MBC's, whose drain sits at ibias, so M1 sat at a
  higher Vds than MB (block deck, tt). MBC now runs at half M2's current density, which lowers
  its Vgs by about as much, and M1 carries 1.006 times twenty ibias at tt (0.985 to 1.034 over
  the corners).
- **Cascode noise at M1's width.** At 80 um M2 gave 14 to 16% of the output noise through the
  capacitance at its source. At 40 um the noise figure at ss_hot fell from 3.42 to 3.37 dB
  (block deck).
- **Too little code range with 14 fF units.** The pad's 250 fF compresses the tuning at the pad
  plane, and 14 fF units with 6 fixed moved the reactance at the bond wire by only 52 ohm from
  mc 0 to 15, short of the corners and the board's tolerance ends. 20 fF units with 2 fixed
  give about 75 ohm, and the trim bench picks codes 5 to 9 with 3 to 5 codes of margin at the
  tolerance ends (clean-clone CI run of 107d64c).
- **Negative resistance at the drain near 4.5 GHz.** With 1.2 nH on each supply bond wire the
  drain showed |S22| above 1 and mu fell to 0.975 at ss_cold (block deck). The centring MIM now
  returns to vdd through about 29 ohm, which damps the drain where the MIM's reactance is small,
  and the de-Q resistor grew to keep the tank near 1.2 kohm. The stability bench reads 1.030 to
  1.082 over the corners (clean-clone CI run of 107d64c).
- **Tank centred at 1696 MHz** with the first centring MIM. A 12.4 um MIM brings it near 1575
  MHz at tt.
- **Supply resonance with an undamped decap.** A 20 pF decap with 0.3 ohm of series resistance
  in place of lp_decap took mu to 0.535 at 723 MHz, the resonance of the decap with the two
  1.2 nH supply wires (block deck, ff_cold). lp_decap is 44 pF in series with about 6 ohm, each
  MIM over its own 145 ohm, as lna_decap does.
- **Mixer load with the LO running.** Each hold capacitor keeps its half-cycle average, and the
  switches put that held IF back on the common node, so with the LO running the mixer loads d
  with about 1.15 kohm at tt (770 ohm at ff_cold) and the tank's RF voltage falls to about half.
  The gain from d to the IF rises to about +3.4 dB for the same reason, so the IF per unit of
  tank current is 860 ohm at tt against the 764 ohm that a light load in voltage mode would give
  (block deck). The conversion gain is therefore read from the port, never from d.
- **Overlapping switch gates.** The first LO buffer's drivers crossed at 1.18 V, so both switches
  conducted at once, the duty was 54% and the skew up to 28 ps (block deck, tt). The drivers'
  pull-ups are now half as strong as their pull-downs and the two gated first stages are
  balanced, so lop and lon cross near 0.84 V, the duty is 47 to 50% and the skew within 4.4 ps.
- **One NOR cannot gate the n chain.** A NOR first stage with en low forces its output low, and
  lon in phase with lo_n would then need an odd number of inverters after it, which would drive
  lon high with en low. Both chains therefore end in a NOR with en's complement.
- **Reference headroom.** A 20 kohm offset resistor left MR and MN 100 mV above Vdsat at tt.
  29 kohm gives 152 to 180 mV over the corners (block deck); the headroom bench reads 168 mV for
  MN at ss_cold (clean-clone CI run of 107d64c).
- **MIM side over 30 um.** One 38.7 um MIM for the start pulse broke the kit's limit of 30 um a
  side, so the pulse capacitor is made of 27.4 um units.
- **Bias share that moves with the code.** The diode, icas and vcm branches of lp_bias do not
  scale with the code, so its share of the LNA current falls from 0.128 at bc 0 to 0.089 at
  bc 15. One aim of 0.33 mA times 1.1035 would leave the LNA 2.2% low at bc 0. The supply trim
  aims each code at 0.33 mA times (1 + its own share), from the DAC's unit counts
  (lofnoise/lp.py).
- **Gate far from its bias 2 us after en.** With the board's 22 pF DC block and a 0.5 us start
  pulse, the function bench at tt read a supply current of 0.12 mA and a conversion gain of
  -12.2 dB (a working tree before 7bd3a60): the mirror's pgate line takes about 0.2 us to charge from iref, and ibias then needs
  about 0.8 us to charge 22 pF to 0.7 V, after which Rb's time constant is 2.8 us. Three changes
  mend it. The DC block is part of the match at 4.7 pF (Lg 17.5 nH, shunt 0.95 pF), the start
  pulse lasts 0.7 to 1.4 us (6 pF in place of 3 pF), and the start nfet is 8 um wide, because its
  channel sits near 0.78 V with its gate at 1.62 V at ss_cold, where 1 um left the gate 40 mV
  short at the end of the pulse. The function bench now reads the gate within 2% 0.53 to 0.74 us
  after en (``gate_settle_us``, clean-clone CI run of 107d64c).
- **Transient stopped by two LO sources.** With lo_p and lo_n as two pulse sources, a falling edge
  of one and a rising edge of the other fell on the same instant by different arithmetic, and
  the breakpoints 1e-23 s apart stopped the function transient at 1.0216 us with "timestep too
  small". The bench draws lo_n as the complement of lo_p's phase (benches/board_lp.spice).
- **S11 needs a second port.** ngspice's sp analysis refuses a single port, so the trim and noise
  benches add an idle 50 ohm port on a node of its own.
- **CI timed out with three configurations side by side.** The lp transients ran on a step
  ceiling equal to their FFT grid (7.5 ps) for the whole record, 4 to 5 minutes each alone. With
  lna, lna_core and lp sharing the 8 cores the load stood near 14, lp's power-up passed its 20
  minutes and lna's stability bench its 10, and both configurations ended SIGNOFF FAIL (first
  clean-clone CI run of 798624a, 1649 s). The lp transients now run on a 20 ps ceiling, about
  twice as fast, which reads the tt conversion gain 0.17 dB lower, and lna's stability bench is
  allowed 20 minutes. The clean-clone CI run of 107d64c passed in 1486 s.
