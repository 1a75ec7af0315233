# Ilorel

Ilorel is a trimmed 20 MHz relaxation oscillator hard macro for IHP SG13G2, built from sg13_lv
devices for a 1.08 to 1.32 V supply and 0 to 85 C. It is the boot and always-on clock of a
processor. One timing capacitor is charged and discharged by mirrored currents, and its voltage
drives a current-mode Schmitt trigger with full control (Wang and Guggenbuehl) through an rppd
resistor Rin. Every current is a ratio of Iu = VREF/R, with R made of four units of the same rppd
as Rin, so the frequency rests on Rin, C and current ratios. A 7-bit trim DAC steers its units to
the charge current, the discharge current and the trigger's hysteresis current, so the duty cycle
stays at 50 % at every code.

```
 VREF --> bias ---pb,nb---+---> trim_dac <-- T[6:0]
          (OTA, 4R,       |      | ic_add, id_add       | i0_add
           start-up)      |      v                      v
                          +---> tcap --vcap--Rin--> schmitt --up/dn--> outbuf --> CLK
                          |      ^  (C, Ic, Id,       (FVF input, copy, |
                          |      |   switches)         I1, I0, TIA)     |
                          |      +------------- up, dn <----------------+
 EN ----------------------+---> every block (power-down, cap reset, CLK low)
```

## Blocks

| Block | View | Topology |
|---|---|---|
| ilorel_bias | xschem | five-transistor NMOS-input OTA forcing VREF across four rppd and rhigh units, start-up branch, ready comparator with a rail check, power-down |
| ilorel_trim_dac | xschem | 7-bit binary-weighted PMOS current steering between true and complement sums, gate line held by a class-AB loop, regulated cascode on id_add |
| ilorel_schmitt | xschem | flipped-voltage-follower input holding Vx, cascoded copy of the shunt current, I1 and switched I0, transimpedance comparator |
| ilorel_tcap | xschem | four cap_cmim units, steered Ic source and Id sink with dump loads, EN reset |
| ilorel_outbuf | xschem | enable and run latches, restart delay and ready time-out, gated NAND and inverter chain |
| ilorel | SPICE | top level, spice/ilorel.spice |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog in | 0.6 V reference; drives MOS gates only, and needs at least 10 pF of decoupling at the pin (the benches drive it from 10 kohm) |
| EN | in | high runs the oscillator; low turns every current off, discharges C and holds CLK low |
| T0 to T6 | in | trim code, T0 the LSB; a higher code gives a higher frequency |
| CLK | out | clock; the benches load it with the kit's sg13g2_buf_8 and 50 fF |

## Results

Every figure below is from the schematics with estimated wire loads: no layout is drawn yet, so
no figure is from an extracted netlist. The range, carry and trim figures come from the whole
`signoff run signoff/ilorel.toml` of a CI run on the previous release (2026-12-25), which was
stopped once those benches had run; the trim figures come from whole trim runs at each corner on
this release; the others come
from `signoff sim signoff/ilorel.toml BENCH --corner CORNER` runs of the named bench on the same
circuit, except where the last column says otherwise. Each run uses the row's own supply and
temperature, and the mismatch figures are fixed-seed samples. The corners are typ (tt, 1.2 V,
27 C), slow (ss, wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 85 C); the range and trim rows run at
1.2 V and 27 C at each corner's process. Every row not met is listed, with its reason, in
signoff/pending.

| Row | Limit | typ | slow | fast | Bench and run |
|---|---|---|---|---|---|
| osc_typ: code 64 | 19 to 21 MHz | 19.35 | | | osc |
| osc: code 64 | 15 to 26 MHz | 19.35 | 14.62 (missed) | 21.70 | osc, with the clean-clock changes (typ and slow before the squaring of dr) |
| duty (codes 64 and 8) | 45 to 55 % | 48.56 to 48.77 | 48.61 to 48.62 | 47.84 to 48.06 | osc, same runs |
| settle from 2 us (codes 64 and 8) | at most 1 % | 0.0026 to 0.0045 | 0.0013 to 0.0020 | 0.0013 to 0.0048 | osc, same runs |
| supply_current | at most 200 uA | 178.0 | | | osc, same runs |
| range_low: code 0 | at most 20 MHz | 15.89 | 12.99 | 19.46 | codes, CI run |
| range_high: code 127 | at least 20 MHz | 23.42 | 19.03 (missed) | 28.71 | codes, CI run |
| step | at most 0.4 % | 0.316 | 0.314 | 0.313 | codes, CI run |
| range_low_mc: code 0, 16 samples | at most 20 MHz | | | 18.81 to 19.82 | ends |
| range_high_mc: code 127, 16 samples | at least 20 MHz | | 18.49 to 19.54 (missed) | | ends, CI run |
| step_mc: carries, 16 samples | at most 0.4 % | 0.292 to 0.359 | | | carries |
| trim_error | within 0.5 % | +0.036 (code 75) | -4.84 at code 127 (missed) | +0.079 (code 9) | trim, signoff sim at each corner with the running-macro start, before the clean-clock changes |
| drift | within 2 % | -6.47 to +1.31 (missed) | -8.88 to +2.50 (missed) | -9.75 to +2.04 (missed) | trim, same runs |
| startup: cycles from 3 to 5 us, 16 samples | at least 20 | | 28 to 30 | | startup; 29 without mismatch with the clean-clock changes |
| input_pm | at least 45 deg | | 70.4 | | input_loop |
| startup_settle (project) | at most 1 % | | 0.0006 to 0.0237 | | startup_settle, with the clean-clock changes |
| schmitt_delay_change (project) | at most 0.16 ns | 1.24 (missed; delay sum 4.49 ns) | | | schmitt, before the clean-clock changes |
| clean_clock_phase (project) | at least 12.5 ns | 21.26 | 28.99 | 19.12 | clean_clock, with the restart delay, time-out and rail check |
| clean_clock_off (project) | within 60 mV | 635.5 (missed) | 0.11 | 0.06 | clean_clock, same circuit |
| clean_clock_partial (project) | none | 0 | 0 | 0 | clean_clock, same circuit |
| dac_line_pm, dac_reg_pm (project) | at least 45 deg | 84.6, 56.0 | 84.2, 55.8 | 86.0, 57.2 | dac_line_loop, dac_reg_loop, before the DAC's complement-path change |
| dac_supply (project) | at most 20 uA | 17.15 | | | dac_settle, before the DAC's complement-path change |
| bias_pm, bias_pm_mc | at least 45 deg | 66.1 | 63.9; 16 samples 62.97 to 64.19 | 70.1 | bias_loop, with the ready comparator and the first DAC |

Not run on this release: the noise bench (jitter, stretch), the planted start-up fault, and the
rows above that name an earlier circuit. The model, the trim logic, its co-simulation and its flow
are not built yet, so their rows (model_match, model_trim, logic_bench, logic_reset, cosim,
flow_setup, flow_hold, flow_violations) have no figure and stand in signoff/pending.

## CI time

The costs below are core-seconds a run (time from a run's deck to its last file). The column
before is from the run folders of the CI run above on 8 cores, for the benches that ran before it
was stopped. The column after is from `signoff sim` runs of the named bench on this release's
circuit, one run at a time on a shared 8-core machine that other work kept loaded (load 8 to 11),
so a run took longer there than in CI; where a bench changed, the old and the new deck were run
on the same machine and samples, and the new cost below is the CI cost scaled by their ratio. The
whole `signoff run` was not run after these changes.

| Bench | Runs | Before: core-seconds a run | After: core-seconds a run | Core-minutes before | Core-minutes after |
|---|---|---|---|---|---|
| trim | 3 corners, 15 points each | about 2,100 so far (stopped after 10 to 13 points) | about 930 (CPU of its points) | 104 so far | 47 |
| ends | 16 samples at fast, 16 at slow | 167 | 167 (unchanged) | 89 | 89 |
| carries | 16 samples at typ | 207 | about 175 | 55 | 47 |
| codes | 3 corners | 728 | 728 (unchanged) | 36 | 36 |
| startup | 16 samples at slow | not read | about 125 (unchanged) | about 33 | about 33 |

Trim: each point now starts from the operating point of the running macro
(benches/running_start.spice) with ngspice's transient fallback turned off, so every point of
the three corners found its operating point at once (design notes, Enable and output). Each
corner ran 15 points: typ at 59.9 s of CPU a point on average (976 s from deck to last file), slow
at 64.6 s (1,045 s; code 64 there needs the 1.2 us rerun) and fast at 61.9 s (1,001 s); before, a
point whose operating point failed cost 470 to 930 s. The corners still run one after another
inside the bench, so its wall time is about 17 minutes a corner.

Ends: a deck that ran code 0 and code 127 each from that operating point (2.0 us in place of
3.2 us) read within 0.006 % of the old deck on samples 1 and 2 at fast and slow, took 653 s
against 906 s for those four runs, and found every operating point on the 16 samples at slow,
but at fast the operating point of code 127 failed on samples 6 and 8, so it was not kept
(design notes, Enable and output).

Carries: the run now starts from that operating point at code 15, measured after eight periods,
and steps to code 16 at 1 us in place of 2 us; the later codes keep their steps and waits. On
sample 1 every code read within 0.002 % of the old deck and the largest step 0.3452 % against
0.3458 %; on sample 2 within 0.001 %, and 0.3234 % against 0.3230 %. Two runs of the new deck
took 422 and 437 s against 511 and 497 s for the old deck on the same machine. At typ without
mismatch, the new deck read codes 15 to 64 within 0.003 % of the codes bench. Its operating point
at code 15 converged on all 16 samples (a 2 ns run of the same start, signoff sim).

Codes, startup and the other benches are unchanged. Stopping the start-up bench at 5.0 us in
place of 5.5 us counted the same cycles on samples 1 and 2 (29 and 28) and saved about 6 % a run,
but every run then ends on a failed measure; not kept. Samples 1 and 2 of the start-up bench took
163 and 180 s here, about 125 s in CI at the ratio that the ends bench showed between this
machine and CI (226 s against 167 s). The five benches of the table come to about 252
core-minutes after the changes, against 317 before with the trim bench only partly run (its
stopped corners had spent 104 core-minutes on 10 to 13 of their 15 points). The rest of the run
(osc, clean_clock, startup_settle, the fault's osc run, and the block benches) was not timed
here, so the whole run is still above the 200 core-minutes aimed at (signoff/pending).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It judges what the
project builds against the limits of the specification, which are kept in
signoff/ilorel.limits.toml as an equal copy of the locked file. Only a last line of SIGNOFF PASS is
signed off. Every figure or part not yet met or built is listed, with its reason, in
signoff/pending, which CI prints.

## Use

You need ngspice 45, xschem, Python 3 with pytest and the klayout module, the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the main bench (osc) at typical |
| `make test` | what CI runs: netlists, the pytest suite, `signoff run signoff/ilorel.toml` whole, then prints signoff/pending |
| `make stimuli` | types out the trim-bit sources of the range benches (benches/*_bits.spice) |
| `make review` or `make crossings` | runs the design review benches at the corners, temperatures and supplies of the review, and each block's shortest bench at the crossings of review/crossings.toml (slow with a high supply, fast and hot with a low supply, slow transistors with fast passives and the reverse), and writes Design review runs (doc/review_runs.rst), failures included |
| `make shares` | trims at each corner and measures each block's share of the drift at 85 C with 1.08 V and at 0 C with 1.32 V (scripts/drift_shares.py), and writes Drift shares (doc/drift_shares.rst); about 33 settled points a corner |
| `make rules GDS=FILE CELL=NAME` | measures the kit's LU.b and wide-metal spacings (M1.e, M1.f, M2.e to M5.f, TM2.bR) on one cell of a GDS file with scripts/layout_rules.py in `$PYTHON_EXE`, which needs the klayout Python module; prints one `rules.NAME = COUNT` figure a rule and each violation's place, and fails on any violation or on an input it can't read |

CI (.ci/run) installs what it uses and calls `make test`.

## Documents

- doc/design_review.rst: the design review table, each case with the run that covers it.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
- doc/review_runs.rst: Design review runs, generated by `make review`. The copy in this release was
  made on the first build, before the enable latch, the resistor mix and the reworked benches, so
  its figures predate them; `make crossings` was not run on this release (signoff/pending).

