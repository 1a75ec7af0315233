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
| ilorel_schmitt | xschem; drawn (scripts/draw_core.py) | flipped-voltage-follower input holding Vx, cascoded copy of the shunt current, I1 and switched I0, transimpedance comparator |
| ilorel_tcap | xschem; drawn (scripts/draw_core.py) | four cap_cmim units, steered Ic source and Id sink with dump loads, EN reset |
| ilorel_outbuf | xschem | enable and run latches, restart delay and ready time-out, gated NAND and inverter chain |
| ilorel | SPICE | top level, spice/ilorel.spice |

## Layout

The timing capacitor and the Schmitt trigger are drawn with the kit's PCells by one KLayout Python
script, scripts/draw_core.py (`make layout`): matched current sources as interdigitated or
common-centroid arrays with dummies, a unit-cell array of four MIM capacitors, tap rings and
substrate ties, and every port labelled on metal in the top cell. Each passes the kit's KLayout
DRC, LVS and capacitance extraction in its own configuration (signoff/ilorel_tcap.toml,
signoff/ilorel_schmitt.toml, each with one row on the block alone). signoff/ilorel_drawn.toml
runs the macro with both cells from their extracted layouts and the other cells from their
schematics, with the specification's range_low_mc row: there code 0 at fast runs past 20 MHz in
five of 16 mismatch samples (18.79 to 20.58 MHz), which is listed in signoff/pending with three
recorded attempts (design notes, Code 0 past 20 MHz at fast under mismatch with the drawn cells).
signoff/ilorel.toml simulates every row on the schematics. The drawn
cells' schematics carry no estimated wire loads (LVS takes no ideal elements); the bias cell, the
trim DAC and the output cell are not drawn and keep theirs.

![timing capacitor](doc/img/ilorel_tcap.png)
![Schmitt trigger](doc/img/ilorel_schmitt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | analog in | 0.6 V reference; drives MOS gates only, and needs at least 10 pF of decoupling at the pin (the benches drive it from 10 kohm) |
| EN | in | high runs the oscillator; low stops the oscillator, discharges C and holds CLK low; a forward-biased junction at the trigger's I0 switch still draws a small supply current |
| T0 to T6 | in | trim code, T0 the LSB; a higher code gives a higher frequency |
| CLK | out | clock; the benches load it with the kit's sg13g2_buf_8 and 50 fF |

## Results

The table below is from the schematics. The drawn cells' schematics carry no estimated wire loads
(LVS takes no ideal elements); the other cells keep theirs. Unless the last column says otherwise,
every figure comes from the whole `signoff run signoff/ilorel.toml` of the CI run on commit
f59ad6b (`.ci/run` on a clean clone with an empty HOME, 2026-12-27), whose circuit, benches and
configurations are those of this release. It read every figure as the CI run on commit 74d3863 on
the same circuit did, but for the three rows of the ends and carries benches, whose start changed
(CI time, below), and there only in the last digits: step_mc 0.308 to 0.390 against 0.308 to 0.391. Each run uses the row's own supply and temperature, and the
mismatch figures are fixed-seed samples. The corners are typ (tt, 1.2 V, 27 C), slow (ss, wcs,
1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 85 C); the range and trim rows run at 1.2 V and 27 C at
each corner's process. Every row not met is listed, with its reason, in signoff/pending, and CI
prints every row.

| Row | Limit | typ | slow | fast | Bench and run |
|---|---|---|---|---|---|
| osc_typ: code 64 | 19 to 21 MHz | 19.33 | | | osc |
| osc: code 64 | 15 to 26 MHz | 19.33 | 14.63 (missed) | 21.70 | osc |
| duty (codes 64 and 8) | 45 to 55 % | 49.00 to 49.32 | 49.07 to 49.17 | 48.24 to 48.57 | osc |
| settle from 2 us (codes 64 and 8) | at most 1 % | 0.0015 to 0.0019 | 0.0020 to 0.0022 | 0.0022 to 0.0072 | osc |
| supply_current | at most 200 uA | 178.6 | | | osc |
| range_low: code 0 | at most 20 MHz | 15.59 | 12.72 | 19.13 | codes |
| range_high: code 127 | at least 20 MHz | 23.82 | 19.38 (missed) | 29.18 | codes |
| step | at most 0.4 % | 0.340 | 0.349 | 0.341 | codes |
| range_low_mc: code 0, 16 samples | at most 20 MHz | | | 18.54 to 19.83 | ends |
| range_high_mc: code 127, 16 samples | at least 20 MHz | | 18.27 to 19.88 (missed) | | ends |
| step_mc: carries, 16 samples | at most 0.4 % | 0.308 to 0.390 | | | carries |
| trim_error | within 0.5 % | -0.123 (code 74) | -3.10 at code 127 (missed) | -0.073 (code 13) | trim |
| drift | within 2 % | -6.35 to +1.31 (missed) | -8.85 to +2.51 (missed) | -9.65 to +1.99 (missed) | trim |
| startup: cycles from 3 to 5 us, 16 samples | at least 20 | | 27 to 30 | | startup |
| input_pm | at least 45 deg | 70.9 | 71.3 | 77.4 | input_loop |
| bias_pm, bias_pm_mc: bias cell alone with stand-in loads, loop cut between vr and fb; higher than the margin inside the macro | at least 45 deg | 65.8 | 63.5; 16 samples 62.6 to 63.9 | 69.9 | bias_loop |
| jitter (stretch) | at most 20 ps | 326 (missed) | 207 (missed) | 392 (missed) | noise, estimated from .noise |
| startup_settle (project) | at most 1 % | 0.0090 | 0.0042 | 0.0031 | startup_settle |
| schmitt_delay_change (project) | at most 0.16 ns | 1.23 (missed) | 2.91 (missed) | 0.89 (missed) | schmitt |
| clean_clock_phase (project): on a 1 us supply ramp; failing case: at fast, a supply ramp of 100 ns or less with EN tied high puts a runt pulse on CLK before the clock starts | at least 12.5 ns | 21.34 | 28.80 | 19.03 | clean_clock |
| clean_clock_off (project) | within 60 mV | 0.064 | 0.108 | 0.060 | clean_clock, same runs |
| clean_clock_partial (project) | none | 0 | 0 | 0 | clean_clock, same runs |
| dac_line_pm, dac_reg_pm (project) | at least 45 deg | 84.6, 56.1 | 84.2, 55.9 | 86.0, 57.2 | dac_line_loop, dac_reg_loop |
| dac_supply (project) | at most 20 uA | 17.77 | | | dac_settle |
| dac_compliance (project) | at most 0.2 % | 0.16 | 0.19 | 0.17 | dac_dc |

Extracted figures (capacitance only) are not signed off yet. The rows that name a configuration
come from the same CI run on commit f59ad6b; the three rows between them come from `signoff sim`
runs of signoff/ilorel.toml with both cells' layout keys on commit f1a40df, before the DAC's fold
change (design notes, Extracted trigger and the range at fast):

| Figure | typ | slow | fast | Bench and run |
|---|---|---|---|---|
| tcap_c: capacitance at vcap (project row, 1.9 to 2.5 pF) | 2.23 | 2.44 | 2.03 | signoff run signoff/ilorel_tcap.toml |
| schmitt_delay_sum: trigger alone (project row, at most 12.5 ns) | 4.01 | 9.44 | 3.60 | signoff run signoff/ilorel_schmitt.toml |
| code 64 with both cells extracted | 19.79 MHz | | | osc |
| code 0 and code 127 with both cells extracted | 16.26, 23.96 MHz | | 20.11 (past 20 MHz), 29.79 MHz | codes |
| code 0 under mismatch with both cells extracted | | | 20.20 to 21.03 MHz (10 samples) | ends |
| range_low_mc on both cells extracted, 16 samples | | | 18.79 to 20.58 MHz (missed) | signoff run signoff/ilorel_drawn.toml |

The planted start-up fault (no_bias_startup) failed osc_typ in the same CI run, as it should. The
model, the trim logic, its co-simulation and its flow are not built yet, so their rows
(model_match, model_trim, logic_bench, logic_reset, cosim, flow_setup, flow_hold, flow_violations)
have no figure and stand in signoff/pending.

## CI time

CI allows a run 7,200 s. The CI run of commit 506a34d did not finish within it: in-session runs
of that circuit and its benches had taken 7,695 s (commit 74d3863) and 8,699 s (commit 506a34d)
on 8 cores, about 900 core-minutes, twice what the same benches took on commit bbe9a04 (3,034 s,
about 359 core-minutes), so the machine had become slower (design notes, CI past its 7,200 s
limit). The circuit is unchanged since. The ends bench (scripts/ends_bench.py) now runs only the
end that its corner judges, code 0 at fast and code 127 at slow, and both it and the carries
bench (scripts/carries_bench.py) start from the operating point of the running macro
(benches/running_start.spice), as the trim points do, and start again from EN low where that
operating point fails. In the run below, of the 64 ends and carries runs, only sample 7 of the ends bench at slow
found no such operating point and ran from EN low.

The CI run on commit f59ad6b (`.ci/run` on a clean clone with an empty HOME, the release differs
from it in documents and pending reasons only) exited 0 in 5,254 s on 8 cores: 336 s for the
macro with the drawn cells, 4,493 s for the rows of signoff/ilorel.toml and 334 s for its planted
fault. Its run folders add up to about 590 core-minutes, each run counted from its first file to
its last:

| Bench | Runs | CI run on commit 74d3863 | CI run on commit f59ad6b |
|---|---|---|---|
| carries | 16 samples at typ | 205 | 146 |
| ends | 16 samples at fast, 16 at slow | 182 | 57 |
| ends, drawn cells (signoff/ilorel_drawn.toml) | 16 samples at fast | 138 | 38 |
| codes | 3 corners | 68 | 59 |
| trim | 3 corners, 15 points each | 66 | 55 |
| startup | 16 samples at slow | 59 | 57 |
| osc | 3 corners | 56 | 54 |
| clean_clock | 3 corners | 52 | 51 |
| startup_settle | 3 corners | 44 | 42 |
| schmitt | 3 corners | 26 | 25 |

Core-minutes; the planted fault's osc run is not counted. The benches that did not change took 2
to 17 % less in the later run, so part of the gain is the machine's. The whole run is still above
the 200 core-minutes and the 30 minutes aimed at (signoff/pending): the four mismatch rows alone
need 64 runs of the whole macro, and a corner run of codes, osc, clean_clock, startup_settle or
trim takes 13 to 22 minutes.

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
| `make test` | what CI runs: netlists, the layout, the pytest suite, `make rules` on each drawn cell, `signoff run` on each drawn cell's configuration (signoff/ilorel_tcap.toml, signoff/ilorel_schmitt.toml), on the macro with the drawn cells (signoff/ilorel_drawn.toml) and on signoff/ilorel.toml whole, then prints signoff/pending |
| `make layout` | draws the timing capacitor and the Schmitt trigger from the kit's PCells with scripts/draw_core.py into build/gds (a few seconds; the GDS is not committed) |
| `make pictures` | renders doc/img/ilorel_tcap.png and doc/img/ilorel_schmitt.png from the drawn cells (scripts/layout_png.py) |
| `make stimuli` | types out the trim-bit sources of the codes bench (benches/codes_bits.spice); the ends and carries benches type out their own from scripts/ends_bench.py and scripts/carries_bench.py |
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

