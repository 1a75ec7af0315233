Design review
=============

The plan was reviewed before any circuit existed. The table keeps each failing case, its severity,
the fix or the reason for none, the test or run that shows it, and its state in this release. R1 to
R12 come from the first review; S1 to S3 from a second review of the plan. The states name the run
that produced them, as given in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and state
   * - R1
     - Trim span too small once the trigger delay compresses it; slow code 127 and fast code 0
       miss 20 MHz.
     - High
     - DAC steering Ic : I0 : Id = +20 : -40 : +60 nA a code, flat steps.
     - codes bench (range_low, range_high, step at every corner), ends bench with mismatch, and
       dac_dc (largest step of all 128 codes in LSB). State: see range rows.
   * - R2
     - The input stage acts as a diode when its shunt leaves saturation hot; its 1/gm is 20 to
       45 % of Rin.
     - High
     - Flipped voltage follower with a shunt kept saturated over the whole current range; the
       input resistance is printed.
     - input_loop bench: rin_pct over 0 to 40 uA, input_pm. State: rin_pct above the 0.2 % of
       the plan, listed in signoff/pending.
   * - R3
     - Duty moves with the code when Id does not follow Id = Ic - 2 I1 - I0; the input stage's
       bias current shifts both thresholds.
     - Medium
     - Id takes +60 nA a code; the follower bias Ib that the copy carries is returned to the
       comparison node by an equal PMOS source.
     - duty row at every corner; codes bench prints duty at codes 0 and 127.
   * - R4
     - A slow current comparator (3 to 5 ns an edge, moving with supply) alone gives -2 to -2.7 %
       drift hot.
     - High
     - Transimpedance comparator with matched gain stages.
     - schmitt bench prints both edge delays; ``make review`` runs it at 0 and 85 C and at 1.08
       and 1.32 V at each corner (Design review runs). State: 2.3 to 3.0 ns an edge with the real
       DAC, above the 1.5 ns of the plan; still open.
   * - R5
     - Zero-current bias state after EN or a supply ramp.
     - High
     - Start-up branch in the bias, EN-gated.
     - bias_dc, osc from the off state, startup row; the planted fault no_bias_startup fails
       osc_typ.
   * - R6
     - The DAC's gate line slews too slowly for the 2 us settle row.
     - High
     - DAC on its own buffered line with an enable boost.
     - settle row at every corner; dac_settle bench in ``make review``. State: code 8 at fast
       settled to only 1.75 % from 2 us while the boost ended before the bias had settled; with
       the boost paced by the bias current it settles to 0.044 % (osc bench), and the settle row is
       met at every corner.
   * - R7
     - Start-up window shorter than the row's 3 to 5 us.
     - Medium
     - Start-up bench runs 5.5 us at reltol 1e-3.
     - startup row, 16 samples at slow.
   * - R8
     - Top of the ramp at code 0 leaves the Ic source little headroom at 1.08 V.
     - Medium
     - Vx near 0.2 V; headroom checked at code 0.
     - headroom bench in ``make review``: Ic falls 1.1 % from the bottom to the top of the ramp
       at code 0, slow, 1.08 V and 0 C, with 151 mV left before a 5 % drop; drift points at
       1.08 V.
   * - R9
     - CI time underestimated.
     - Low
     - Bench costs measured and the table corrected.
     - CI time table in the README: about 330 core-minutes, 45 minutes on 8 cores, above the
       30 minutes aimed at. State: still open.
   * - R10
     - Timing capacitor sized without the trigger delay.
     - Medium
     - C sized from simulation with the delay included.
     - osc_typ.
   * - R11
     - Drift budget has no room at 85 C and 1.08 V.
     - High
     - Lines added for the cap, input resistance and delay.
     - drift row at every corner.
   * - R12
     - Centring and mismatch margins at the range ends.
     - Medium
     - Code 64 near 19.8 MHz at typical; range rows with mismatch at fast and slow.
     - ends bench, 16 samples at fast and slow.
   * - S1
     - A delayed switch also overshoots the capacitor, so each edge costs about 1.5 td; drift and
       range budgets built on 2 td a period are short.
     - High
     - C is sized from simulation, which includes the overshoot return; the delay limits of the
       plan are not yet met.
     - schmitt bench delays, drift row. State: still open.
   * - S2
     - The settle row at code 64 hides a slow DAC line, whose error cancels there.
     - Medium
     - osc bench repeats the enable transient at code 8, near the fast corner's trimmed code, and
       settle and duty report both runs.
     - settle and duty rows.
   * - S3
     - The shunt and its copy set the thresholds, so they must match and see equal drain voltages.
     - High
     - Matched 10u/1u shunt and copy; the copy drain is held near Vx by a cascode.
     - carries and ends benches with mismatch. State: the pair's area gives about 1 % of copy
       error a sigma, listed in signoff/pending with the mismatch rows.
