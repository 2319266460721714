Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, each hunting one kind of failure. A second reading of the plan against the
specification added three cases (R1 to R3). Each fault below was shown with a failing case.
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
