Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, each hunting one kind of failure. A second reading of the plan against the
specification added three cases (R1 to R3), a reading of the first cut added F1 to F6, and a
reading of the drawn core and the model, with a resistance extraction of the core, added G1 to
G7 and N1, and a reading of the wiring-resistance work and the bias-sense plan added B1 to B5.
The plan of the 1 mW variant, lofnoise_lp, was read on its own (L1 to L5, at the end).
Each fault below was shown with a failing case.
The "covered by" column names the test or run that checks it now; where a part is not built
yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With vcas at vdd, M1 sits at 0.8 to 1.15 V of Vds while a plain diode MB sits near 0.5 V,
       so DIBL moves the trimmed pair current by -11 to +16% over corners and the old DAC law
       runs out of codes at ff_cold.
     - blocks bias
     - vcas from a replica of the cascode stack fed by icas, MB under a replica cascode, MS
       with its own cascode, the tester holds isense at vdd, long-L pfet DAC, codes clamped.
     - ``bias`` at every corner (trim bench), ``headroom`` lists MB, MS and the replicas.
   * - DR2
     - MS of half an input device has about 1.8% of current offset against M1, so a 20-sample
       run fails in about half of all seeds.
     - blocks bias_mismatch
     - MS as wide as the whole pair, so isense copies the pair current.
     - ``bias_mismatch`` (20 samples), met with thin statistical margin, see design notes.
   * - DR3
     - Pad, ESD and Miller capacitance pull the real part at the pad to 29 ohm, and S11 reads
       -9.4 dB at tt with gm/Id near 13.
     - blocks s11, match_code
     - Real part sized at the pad plane, Ls of 2.0 nH, Ct and Lg chosen with the pad in place.
     - ``s11`` and ``match_code`` at every corner; the trim bench prints ``rpad_ohm``.
   * - DR4
     - The MIM edge term moves a small unit by +17.6/-15.7%, so with Lg, bond-wire, pad and
       Cgs spreads the code needs about 25% of Ct while a 2.5% LSB gives 18%.
     - blocks match_code
     - Larger step from one unit cell, trim centres the resonance, then confirms S11.
     - ``match_code`` at every corner; the project row ``match_code_extremes``.
   * - DR5
     - An ngspice .sp port loads its node in every analysis. On a mixer gate it pulls the bias
       to ground and reads the gain 9 dB low. A port added to a source resistor reads a perfect
       match as -9.5 dB.
     - false fails of gain and s11
     - Gain from .ac with only the mixer as load, the ports replace the source resistors,
       stability ports on the mixer gates with a high Z0 and the gate bias as DC.
     - pytest known-answer cases (matched, mismatched and floating loads, series RLC,
       attenuator); function bench gain against the trim bench's .ac gain.
   * - DR6
     - The sign-off tool exempts dB figures from its sign test, so a signed imbalance,
       flatness or model error passes its maximum while unmet.
     - rows pass while unmet
     - Imbalance, flatness and model error are printed as absolute values.
     - pytest cases with unequal values in both orders.
   * - DR7
     - A 20 kohm gate resistor on a 47 pF DC block settles in about 6.5 us, so a function
       window in the first microsecond reads low and an unsettled transient reads power low.
     - blocks function
     - 22 pF DC block and 10 kohm, en at 20 ns and the window after 2 us, settle time printed.
     - ``function_tt`` and ``function``; ``settle_ns``.
   * - DR8
     - tnoimod 1 gives M1 about 2.5 gm of drain noise, off Cex bits held through 2.5 kohm add
       a 0.6 mS shunt at the gate, and the later stages add 0.45 dB.
     - eats noise margin
     - Budget restated, off bottom plates held through 80 kohm behind a pfet, five largest
       noise contributors printed.
     - ``nf`` and ``nf_stretch`` at every corner.
   * - R1
     - Only the noise figure is simulated on the extracted core, so drawn wiring that shifts
       the resonance or unbalances the halves would pass gain, S11 and imbalance unseen.
     - would ship S11 or imbalance out of limits
     - Once lna_core is drawn, the build extracts it and the trim, function, headroom and
       stability benches use that netlist inside the whole macro, failing if it is missing.
     - Both configurations carry lna_core's layout key, so every bench of ``signoff run``
       simulates the extracted core and the drc and lvs checks fail on a missing GDS; the
       gate row reads the drawn fingers.
   * - R2
     - At ff_cold the old DAC law gives the nominal at code 0, so an MB offset of more than
       2.2 sigma has no code left and the trim clamps and accepts the die.
     - blocks bias at fast corners
     - DAC recentred to (15 + bc) units after the mirrors' own 2% offset, MB at a tenth of the
       pair, and the trim rejects a final reading outside 5%.
     - ``bias`` at ff_cold and ss corners (trim bench prints ``bias_code``); pytest rejection
       cases.
   * - R3
     - An off bit keeps about half of its capacitance behind its switch, so the trim range is
       half of what was planned and cannot cover Lg +5%.
     - blocks match_code
     - Range budgeted as on-minus-off capacitance with about 1.5 ohm of switch loss, the trim
       run again at the Lg and bond-wire extremes, and codes 0 and 15 rejected.
     - ``match_code`` and the project row ``match_code_extremes`` at every corner.
   * - F1
     - At ss_cold over 20 samples 9 dies trim to bc 7, and sample 17 is accepted with isense
       at -4.86% while its pair carries -5.56%. bc 7 gives the nominal ss_cold die only
       +2.4%, because a fixed DAC unit follows each corner's own iref.
     - blocks bias_mismatch
     - MB at a quarter of the pair and a wider reference mirror, DAC over 1.6:1 with product
       groups so every step is 6.8 to 7.1%, each corner's nominal die 3.2 sigma or more from
       both code ends. The trim rejects a die clamped at an end beyond nominal on that side.
     - ``bias_mismatch_corners`` (20 samples at ss_cold, ss_hot, ff_cold) and ``bias_trim``
       (20 samples at every corner); pytest clamp cases and the law checked against
       lna_bias. The margin is statistical, see design notes.
   * - F2
     - With 250 fF of pad and ESD on each source pad, as on the gate pads, the differential mu
       at tt is -1.02 at mc 15 and abs(Sdd11) exceeds 1 from 4.8 to 6.9 GHz. Above the
       resonance of Ls with the source node the source looks capacitive, and gm turns it into
       negative resistance at the gate.
     - oscillation in use
     - Every bonded pad is modelled in ``benches/board.spice`` (gate, source and vdd pads,
       250 fF). The match switches are half as wide, which takes 110 to 200 fF off the source
       node, and each source has a 120 ohm and 0.3 pF series RC to vss. The die then reads no
       less than -0.7 to -1.5 ohm per side against about 3 ohm of board loss.
     - ``stability`` at every corner over every match code with the source pads at 100, 150,
       200 and 250 fF, differential and common mode.
   * - F3
     - mu reads 1.006 to 1.013 because the 10 kohm output ports reflect almost fully, while
       K is 400 to 800.
     - stability margin unreadable
     - The four-port is renormalised to 50 ohm per port by a direct wave transform before mu,
       and K, abs(Delta) and the largest abs(S11) and abs(S22) of each mode are printed.
     - ``stability`` post; pytest known-answer cases (matched attenuator, unilateral
       amplifier, a series resistor between 10 kohm ports renormalised to 50 ohm, a four-port
       through pair).
   * - F4
     - With isense held at vdd, MS's current lifts the on-die vss and the pair by 0.56 to
       0.94% against the pin tied low, so the trim reads a slightly different circuit. In
       use MS still draws 7 to 17 uA.
     - systematic bias error
     - The trim aims isense at nominal times 1.0013, the mean sense offset of the nominal
       dies. The residual is within 0.14% at the trimmed codes and -0.48 to +0.38% over every code.
       MS stays on in use, because gated off it took the common-mode mu below 1.
     - ``sense_offset_pct``, ``sense_offset_min_pct`` and ``sense_offset_max_pct`` of the
       trim bench at every corner; pytest case for the sense ratio.
   * - F5
     - At tt the -30 dBm point sits in a partial IM3 cancellation and the intercept reads
       -3.66 dBm against -4.8 dBm from -50 and -40 dBm. The 2.4 dB move of IM3 at -40 dBm
       came from interpolating over the solver's cut steps rather than from reltol.
     - stretch figure 1.1 dB optimistic
     - Intercept from -50 and -40 dBm at reltol 1e-5 on a uniform 4 ps step, a record with cut
       steps refused, the floor taken over every half-spacing bin.
     - ``iip3`` (stretch, tt); pytest cases on an exact cubic and the refusals.
   * - F6
     - During a supply ramp the bench's ideal iref drove its pin to 3.1 V, and 44 V in a
       scratch ramp at ss_cold.
     - bench unrealistic at power-up
     - iref comes from a pfet mirror on the tester's own supply, within 0.5% of the corner's
       iref. A power-up bench ramps the supply, en and the code pins from 0 V in 10 us.
     - ``powerup`` at ss_cold and ff_cold (gain after the ramp); the bench prints the pair
       current's settling and the highest iref pin voltage.
   * - G1
     - MB's and MS's sources reached the vss pin through the guard ring's 0.6 um metal 1 and
       one strap, 12.6 and 11.2 ohm, which the C-only extraction leaves out. With that in the
       netlist the pair in use ran 7.8 to 8.4% above the isense read in trim at tt.
     - bias row missed on silicon
     - MS and MB moved directly below the pair, across its tap strip, and returned to a vss
       pin on m5 on the axis through plates over their own rows. MB returns through 1.83 ohm
       and MS through 0.75 ohm, most of it Magic's lumped diffusion stripes, and MS's return
       is held near half of one side's source wiring, since in trim it carries both halves'
       current. The plan's 0.3 ohm aim is not met, see signoff/pending.
     - ``make resistance`` (doc/resistance.rst): the whole macro on the resistance-extracted
       core at tt, ss_cold and ff_cold, pair in use against isense in trim at bc 0, 3 and 7,
       within 0.35%. The lna_core configuration simulates the resistance extraction.
   * - G2
     - Gate pin to fingers was 5.95 and 6.22 ohm and source pin to the M1 sources 1.72 and
       1.87 ohm, while the benches carried only the 0.45 ohm of finger poly. With both at
       ss_hot, NF read 3.548 dB.
     - NF row missed on silicon
     - Three contact rows at each end of every pair finger, m3 risers with via arrays, gate
       tracks on m5 and doubled source tracks on m4 and m5. Gate access is 1.48 and 1.58 ohm
       with the finger poly, source access 1.33 and 1.40 ohm. The benches carry the larger
       side of each as lumped elements (benches/board.spice), the source part bypassed at DC
       where MS's return balances it.
     - Every NF and gain row of the lna configuration with those elements; core_nf on the
       resistance extraction (lna_core configuration); doc/resistance.rst.
   * - G3
     - With single 1.0 nH supply bond wires the common-mode mu was -0.22 at 0.79 GHz (ff_cold,
       mc 0), and with Lg at Q 80 the differential mu was -2.04 at 7.4 to 7.7 GHz (ff_cold,
       mc 10 and 15). The row's 1.0109 was set by the DC block at 50 MHz.
     - oscillation with a better inductor or a longer supply wire
     - Every decap capacitor over its own res_high_po (about 18 ohm for the array), the source
       damping MIM from 0.3 to 0.70 pF at 120 ohm (0.45 pF first; the drawn core's source wiring
       then left -0.3 ohm per side at Q 80 and failed the row at Q 70, so it grew again), and
       43 ohm between each follower and its output pin. The die holds from 0.4 to 1.2 nH of
       supply wire and Lg's Q from 20 to 80 with 0.5 ohm of core wiring, every corner, mc 0, 7,
       15 and the trimmed code, 100 and 250 fF source pads: least mu above 0.5 GHz 1.081 (ss_hot,
       common mode at 1.33 GHz), no case below 1 (stability sweep run 20261224T200825Z at
       d7bd7dd, extracted core). The least real part at the board port at Q 80 is +0.10 ohm per
       side (ff_cold, mc 7, 250 fF). The sweep with isense bonded, open and in sense mode (run
       20261225T015648Z at e7b96c5) reads 1.048 at least (see B3).
     - ``stability`` at 1.2 nH supply wires, Q 80 and 0.5 ohm of wiring, every code and four
       source pads, printing the least mu above 0.5 GHz; ``make stability-sweep``
       (doc/stability.rst), failures included.
   * - G4
     - The datasheet called Ld an off-chip inductor, while the bench returns it to the die's
       vdd as an on-die spiral. Built off-chip with 250 fF drain pads and 1 nH bond wires, the
       gain at ss_hot fell from 14.30 to 9.87 dB.
     - datasheet untrue
     - README and datasheet state Ld as an on-die 10 nH spiral at Q 10 beside the macro, with no
       pad or bond wire, and give the board range that the stability sweep holds.
     - README (pins), datasheet (Load inductors, Operating conditions).
   * - G5
     - The follower tails and followers gave 20% of the output noise at tt (5.2% for each
       tail, 4.6% for each follower), and the NF stretch row missed by 0.02 dB at ss_hot.
     - margin
     - Tails and the tail reference at L 3 um with the same fingers, followers 80 um wide.
       Each tail now gives 0.9% and each follower 2.2% at tt.
     - ``nf`` and ``nf_stretch`` at every corner; the trim bench prints the five largest
       contributors.
   * - G6
     - The load tank peaked near 1.45 GHz at the ss corners, so the band sat on its falling
       side: 0.55 dB of flatness and the lowest gain at ss_hot.
     - margin
     - Centring MIMs 18 um square (0.66 pF at tt), de-Q resistor at the kit's 2.85 um width.
       The tank peaks near 1550 MHz at the ss corners and 1700 MHz at ff_cold.
     - ``gain`` and ``flatness`` at every corner.
   * - G7
     - The IIP3 bench did not finish in its 10 minutes on the extracted core, and CI took 33
       minutes against its 30-minute aim.
     - a figure that cannot be measured; CI over its aim
     - IIP3 on two tones 40 MHz apart read over 50 ns after 25 ns, which reads the 400 ns
       record's intercept within 0.001 dB on the schematic; KLU in the transient benches;
       shorter tone windows; a mismatch sample of the trim bench reads only the imbalance and
       the pair current; the core bench trims through a session.
     - ``iip3`` (stretch, tt) measured in CI; the README records the clean-clone time of
       ``make check``.
   * - N1
     - On a fresh clone ``make run`` stopped on a missing GDS for every row, since run and
       mismatch did not depend on the layout, and it ran 20 mismatch samples.
     - the first command fails for a new user
     - Every make target names what it reads; ``make run`` builds the layout and trims and
       measures one nominal die at tt.
     - ``make run`` from a fresh clone with an empty HOME.
   * - B1
     - The trim read a sense replica MS, and the pair's offset against MS had a sigma of 1.4 to
       1.8% over the seeds on top of a code residual of up to 3.55%. CI's 60 samples at ss_cold,
       ss_hot and ff_cold put 4 beyond 5% (worst +6.78%, ss_cold sample 8).
     - bias row out of reach by design
     - The pair sensed in place: sense cascodes M3 take the pair's current to isense while the
       tester holds it at vdd, a mode detector routes vcas, MS and MSC removed, MB at 120 um,
       BIAS_SENSE_RATIO refit on the extracted core, the source wiring carried at DC. The Monte
       Carlo draws the sense error from the trim bench's samples.
     - ``bias_mismatch`` (tt) and ``bias_mismatch_corners``, 20 samples at each corner;
       ``sense_error`` and ``sense_error_high`` over every code, 20 samples at every corner;
       ``bias_trim``; the planted fault cascode_line_gate (``headroom``); ``make resistance``
       (doc/resistance.rst) and ``make montecarlo`` (doc/montecarlo.rst).
   * - B2
     - The differential input resistance fell to 64.3 ohm at tt and 61.8 ohm at ss_hot, so the
       worst in-band S11 was -13.1 and -11.96 dB.
     - S11 margin
     - Fixed Cex unit removed, gate tracks redrawn, Lg at 10.0 nH. Three attempts are recorded
       in doc/design_notes.rst (Input match): the real part peaks near 66 ohm at ss_hot for this
       pair current, Ls and pad, and each code of Cex costs about 0.1 dB of NF. The worst S11 is
       -12.58 dB at ss_hot (clean-clone CI run of c80a341, extracted), short of the -15 dB aim.
     - ``s11`` at every corner; the trim bench prints ``input_resistance_ohm`` beside ``s11_db``.
   * - B3
     - Without MS's channel into an ideally grounded isense pin the supply mode near 1.0 to
       1.1 GHz was undamped: common-mode mu -0.31 at 1.02 GHz with the pin open (extracted),
       -0.30 at 1.07 GHz with it bonded (schematic, MS removed).
     - oscillation that depends on a test pin
     - isense bonded in the bench environment (250 fF, 1 nH, 0.2 ohm); 45 damped decap units
       over 470 ohm; the tank's centring MIMs returned to vdd through a 100 ohm centre resistor,
       which damps the drains in common mode only.
     - ``stability`` with isense grounded, open and in sense mode at every corner;
       ``make stability-sweep`` (doc/stability.rst, run 20261225T015648Z at e7b96c5, extracted:
       no case below 1, least mu above 0.5 GHz 1.048 at ff_cold, common mode, 4.46 GHz, pin open).
   * - B4
     - In sense mode with isense reached through its pad and bond wire, the schematic read
       common-mode mu 0.92 at 8.1 GHz with M3's line undecoupled and -2.13 with it decoupled.
     - oscillation in the one reading the trim takes
     - 43 ohm of res_high_po between the joined M3 drains and the pin, no decap on M3's line; the
       datasheet asks for the tester's bypass within 20 nH of the pin, since a 30 nH lead
       oscillates near 0.9 GHz (schematic).
     - ``stability`` in sense mode with 10 and 20 nH tester leads.
   * - B5
     - M2's line fed through 100 or 200 kohm left the pair 8% low at 2 us at ss_cold.
     - function rows read on an unsettled pair
     - vcas passed to M2's line by a pfet with its gate at vss in use (about 13 kohm).
     - ``function`` and ``powerup`` at their corners.

Lesser findings of the same reading: MS and MB sat 14.7 um below the pair (now directly below it,
G1); with en low lna_bias still sinks iref (stated in the README and datasheet pins); the gates
coupled 23.3 against 26.7 fF to the cascode nodes (now 40.5 against 41.0 fF, C-only extraction);
the source bond wire's DC resistance is its 1575 MHz skin value (not changed, stated here); the
bias branches draw about 1.3 mA against the plan's 0.4 mA (not changed, power is 12.7 mW against
22 mW).

Lesser findings of the bias-sense reading: neither cascode line's pull-down draws from the
replica, so vcas is the same in both modes; the mode detector's pull-down is a sink of a few
hundred nA (0.76 uA at ff_cold) rather than a resistor of at least 1 Mohm, and adds under 0.02% to a reading; M3 at
M2's width costs 0.092 dB of NF at ss_hot with the codes held (extracted), and the stretch row
holds with Lg at 10.0 nH; the headroom bench runs with isense low and names no removed device;
the source wiring is carried at DC; the pin tables say that isense is bonded to the board's
ground in use.

lofnoise_lp
-----------

The plan of the 1 mW variant was read once by hand calculation before any design, and five
faults were mended in the plan (L1 to L5). The first cut was then built to the mended plan. The
"covered by" column names the row or bench that shows each now, with its figure from the
clean-clone CI run of 107d64c (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The LO buffer budgeted at 35 fF for one phase, and MB at a tenth of M1, took the total
       near 1.1 mW against 1.0 mW.
     - power row missed by arithmetic
     - 35 fF summed over both phases (2.75 um switches), MB at a twentieth of M1, the LNA at
       0.33 mA.
     - ``power`` at tt: 0.824 mW with the LO running; the function bench prints the LO buffer's
       share, 0.152 mW at tt.
   * - L2
     - The pad's 250 fF and Cgd scale the series branch's real part by (Ct/(Ct + Cp))^2, so with a
       2 nH source bond wire the pad's real part is near 9 ohm and Lg's loss costs up to 1.9 dB.
     - NF row at risk
     - Match designed at the pad: Ls is a 1.5 nH bond wire plus a 3.0 nH off-chip inductor, and
       the DC block, one shunt capacitor and Lg match 50 ohm to the pad.
     - ``nf`` at every corner, worst 3.446 dB at ss_hot; the trim bench prints ``rpad_ohm`` (24.1 to 26.9 ohm over the corners) and the
       five largest noise contributors.
   * - L3
     - A 10 kohm gate bias resistor adds about 1 dB against the matched source's 0.3 mS, and
       100 kohm or more against the board's DC block settles in microseconds.
     - NF, function and start-up rows
     - Rb of 120 kohm, shorted by an 8 um nfet while the start pulse from lp_bias is high (0.7 to
       1.4 us after en); the DC block is part of the match at 4.7 pF (doc/design_notes.rst,
       lofnoise_lp).
     - ``function`` and ``powerup`` read 2 us after en and after the ramp; the function bench
       prints ``gate_settle_us``, 0.53 to 0.74 us after en.
   * - L4
     - A sense replica adds its offset to M1's, and a 3-bit code stepping 10% leaves up to 5.2%.
     - bias row out of reach
     - The bias code is set from the macro's supply current with the LO stopped, 4 bits stepping
       4.3 to 5.2%, each code aimed at 0.33 mA times one plus the bias block's own share; no sense
       replica and no sense pin.
     - ``bias`` at every corner and ``bias_mismatch`` over 20 samples at every corner, -3.79 to +4.43% over the 80 samples.
   * - L5
     - With the LO held in one state one switch is on, which loads the tank several times over:
       .noise reads high and stability sees damping that the LNA lacks with both switches off.
     - false NF fail, false stability pass
     - S11, NF and stability with both switches off; stability also with each held on.
     - ``stability`` at mc 0 and 15 in the three switch states, least 1.030 at ff_cold (both off); held on
       it reads 1.202 or more.
