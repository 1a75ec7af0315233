Design review
=============

The plan was reviewed before any circuit existed. The table keeps each failing case, its severity,
the fix or the reason for none, the test or run that shows it, and its state in this release. R1 to
R12 come from the first review; S1 to S3 from a second review of the plan; T1 to T11 from the
review of the revision after the first build; P1 to P5 are faults found in the benches and the DAC
by that review; D1 is a fault found on the drawn cells. The states name the run that produced them, as given in the README's results
table.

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
     - CI time table in the README. State: trim points and the ends and carries benches start
       from the running macro's operating point, and the ends bench runs only the end that its
       corner judges; the CI run on commit f59ad6b took 5,254 s on 8 cores, about 590
       core-minutes, still above the 200 core-minutes aimed at. Open.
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
     - carries and ends benches with mismatch. State: each device of the pair moves code 0 at
       fast by about 0.9 % a sigma (design notes, Code 0 past 20 MHz at fast under mismatch with
       the drawn cells); listed in signoff/pending with the mismatch rows.
   * - T1
     - A copied shunt cannot meet matching and speed at once: about 1.7 % of frequency a sigma from
       the 10u/1u pair, 2.2 ns an edge for a pair matched to 0.8 %.
     - High
     - Regulated common-gate input carrying Iin itself to the comparison node, with no copy.
     - A regulated common-gate trigger was built and run (design notes, second attempt): its
       input resistance was 0.71 % of Rin at typ, but its delay change and duty at fast would have
       lost met rows, so it was not kept. State: the kept trigger still has the copy; ends and
       carries with mismatch in the CI run. Open.
   * - T2
     - The decision-stage budget did not add up: each ns of delay sum costs 2.8 to 3.1 % of
       frequency.
     - High
     - Budget on the change of the delay sum itself, at most 0.16 ns anywhere in the range.
     - schmitt bench prints sum_td_ns and dsum_td_max_ns (row schmitt_delay_change). State:
       1.24 ns at typ (schmitt, typ, commit cb607a5); a longer shunt for headroom hot, the third
       attempt on drift, moved it 1.55 ns and was not kept (design notes, Schmitt trigger); missed
       and listed in signoff/pending.
   * - T3
     - Nothing cancelled rppd's 170 ppm/K in the period.
     - Medium
     - About 7 % of each resistor unit in rhigh, in R and Rin alike.
     - rhigh's coefficient and noise checked in ngspice (design notes, Bias); drift shares of the
       resistors (Drift shares). State: built.
   * - T4
     - A fixed follower drop misses the input-resistance rule hot.
     - High
     - The common-gate input of T1.
     - input_loop at 0, 27 and 85 C (Design review runs). State: the follower was also kept and
       given headroom by a longer shunt and a larger bias (third attempt on drift): 1.7 to 10.1 %
       of Rin at typ from 0 to 85 C against 2.4 to 27.1 %, with a drift at typ of -3.93 to
       +1.55 % against -6.47 to +1.31 %, but osc_typ would have been lost; not kept. Open with T1.
   * - T5
     - CLK = up AND EN gives pulses of a few ns when EN falls, and the phase cannot finish.
     - High
     - Enable latch open only while CLK is low; a run latch holds the trigger at rest until the
       bias is ready.
     - clean_clock bench, rows clean_clock_phase, clean_clock_off and clean_clock_partial at
       every corner. State: a restart delay, a ready time-out that charges 0.5 pF through 67 kohm
       of rppd from a switch at VDD and is read by a skewed inverter, and a rail check on the
       ready comparator met all three rows at every corner (shortest phase 21.26, 28.99 and
       19.12 ns; CLK off at 0.064, 0.108 and 0.061 mV; no partial pulse; clean_clock, each
       corner, commit 082d61e).
   * - T6
     - With a common-gate input an I0 source sets the upper threshold at I1 - I0.
     - Medium
     - I0 as a sink in the charge phase.
     - Built in the regulated common-gate trigger that was not kept; the kept trigger sources I0
       into a copy, where the source is right.
   * - T7
     - Timing an edge from the input current's crossing leaves out the input stage's lag.
     - Medium
     - Each edge timed from vcap crossing its static threshold at the oscillator's slope.
     - schmitt bench (9.75 mV/ns, the slope at the trimmed code at every corner). State: done.
   * - T8
     - The current freed by a common-gate input was counted twice.
     - Low
     - The decision stage's current comes from the old class-A current and the DAC.
     - supply_current row; the DAC now draws 17 uA at typ (dac_supply row) against 41 uA.
   * - T9
     - The regulated input's lag moves with temperature by up to 0.48 ns.
     - Medium
     - Hold the input loop's bandwidth over temperature; the lag counts in the delay sum.
     - schmitt bench from vcap. State: open with T1 and T2.
   * - T10
     - A local rail does not hold the delay over temperature.
     - Medium
     - Decision stages biased from Iu.
     - Built in the trigger that was not kept; its delay sum still moved 2.5 ns at typ. Open.
   * - T11
     - An Iu-biased stage costs current and its I0 sink moved with VDD.
     - Medium
     - Current back from the DAC; I0 cascoded.
     - dac_supply row (17 uA at typ); supply_current row.
   * - P1
     - ``let running = tfb > tfa`` in the osc bench wrote a file instead of comparing.
     - Low
     - ``gt`` in every let comparison.
     - osc bench. State: done.
   * - P2
     - The input loop bench's return ratio from a DC step is set at low frequency by the step's
       width.
     - Medium
     - Break the loop for real.
     - Done in the input_loop bench of the trigger that was not kept (inductor break at the level
       shift's gate). The kept trigger's bench still uses the step; listed in signoff/pending.
   * - P3
     - None of the DAC's five regulated-cascode amplifiers had a stability bench, and the DAC
       benches fed it from ideal bias sources.
     - Medium
     - A lean DAC with two loops, each with a bench on the real bias cell and real loads.
     - dac_line_loop and dac_reg_loop, rows dac_line_pm and dac_reg_pm at every corner.
   * - P4
     - A trim point started from another code was measured 0.2 to 0.5 us after the code step.
     - Low
     - Measured from 0.75 us after the step; each point prints its start.
     - trim bench and its tests. State: done.
   * - P5
     - The schmitt bench's ramp was 1.6 times the oscillator's slope and timed from the input
       current's crossing.
     - Medium
     - As T7.
     - schmitt bench. State: done.
   * - D1
     - Drawn trigger: code 0 at fast above 20 MHz in mismatch samples.
     - Medium
     - Three attempts; the best (40u/1u pair, smaller capacitor) met it but lost duty at fast.
     - ends bench on the drawn cells (signoff/ilorel_drawn.toml). State: open, in signoff/pending.
