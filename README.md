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
| ilorel_bias | xschem | five-transistor NMOS-input OTA forcing VREF across 4 rppd units, start-up branch, power-down |
| ilorel_trim_dac | xschem | 7-bit binary-weighted PMOS current steering on a buffered gate line with an enable boost, regulated-cascode output mirrors |
| ilorel_schmitt | xschem | flipped-voltage-follower input holding Vx, cascoded copy of the shunt current, I1 and switched I0, transimpedance comparator |
| ilorel_tcap | xschem | four cap_cmim units, steered Ic source and Id sink with dump loads, EN reset |
| ilorel_outbuf | xschem | EN-gated NAND and inverter chain |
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

Every figure below is from the schematics with estimated wire loads; no layout is drawn yet. Each
comes from `signoff sim signoff/ilorel.toml BENCH --corner CORNER` on 2026-12-25, one bench at one
corner, with the rows' own supply and temperature; the mismatch figures are 16 fixed-seed samples.
The corners are typ (tt, 1.2 V, 27 C), slow (ss, wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V,
85 C); the range and trim rows run at 1.2 V and 27 C at each corner's process.
The osc rows are from runs after the DAC's boost was paced by the bias current; the other rows
are from runs before that change and before the truncation tolerance was tightened (design
notes), since the whole run with both was the CI run of this release.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| osc_typ: code 64 | 19 to 21 MHz | 19.33 | | | osc |
| osc: code 64 | 15 to 26 MHz | 19.33 | 14.79 (missed) | 21.50 | osc |
| duty (codes 64 and 8) | 45 to 55 % | 49.80, 49.76 | 49.99, 49.86 | 48.86, 48.71 | osc |
| settle from 2 us (codes 64 and 8) | at most 1 % | 0.004, 0.015 | 0.006, 0.004 | 0.025, 0.044 | osc |
| supply_current | at most 200 uA | 197.1 | | | osc |
| range_low: code 0 | at most 20 MHz | 15.76 | 12.99 | 19.16 | codes |
| range_high: code 127 | at least 20 MHz | 23.48 | 19.25 (missed) | 28.50 | codes |
| step | at most 0.4 % | 0.332 | 0.326 | 0.335 | codes |
| range_low_mc: code 0 | at most 20 MHz | | | 18.41 to 19.71 | ends |
| range_high_mc: code 127 | at least 20 MHz | | 18.60 to 19.78 (missed; run with rshunt=1e12, see the design notes) | | ends |
| step_mc: carries | at most 0.4 % | 0.319 to 0.329 | | | carries |
| startup: cycles from 3 to 5 us | at least 20 | | 29 to 31 | | startup |
| bias_pm | at least 45 deg | 69.2 | 67.4 | 72.6 | bias_loop |
| bias_pm_mc | at least 45 deg | | 66.8 to 67.9 | | bias_loop |
| input_pm (estimate, see the bench) | at least 45 deg | 70.0 | 70.0 | 76.6 | input_loop |
| trim_error | within 0.5 % | -0.12 (code 75) | -3.79 (code 127, missed) | +0.10 (code 14) | trim |
| drift | within 2 % | -7.0 to +1.9 (missed) | -8.3 to +2.8 (missed) | -10.0 to +2.5 (missed) | trim |
| jitter, stretch, estimated from .noise | at most 20 ps | 257 | 234 | 302 | noise |

The model, the trim logic, its co-simulation and its flow are not built yet, so their rows
(model_match, model_trim, logic_bench, logic_reset, cosim, flow_setup, flow_hold, flow_violations)
have no figure and stand in signoff/pending.

Further figures that the benches print, from the same kind of runs:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| trigger thresholds IL2H, IH2L at code 64 (uA) | 29.7, 9.2 | | | schmitt |
| trigger delay, falling and rising edge (ns) | 3.0, 2.3 | | | schmitt |
| trigger input resistance over 0 to 40 uA, share of Rin (%) | 6.1 | 1.9 | 30.9 | input_loop |
| duty at codes 0 and 127 (%) | 49.5, 49.9 | 49.5, 49.8 | 49.9, 49.9 | codes |
| bias loop crossover (MHz) | 10.8 | 11.4 | 9.1 | bias_loop |
| charge source at code 0: Ic drop from 0.35 to 0.75 V (%), margin to a 5 % drop (mV) | 0.90, 256 | 1.12, 151 | 0.79, above 0.53 V | headroom |

A settled point of the whole macro costs about 37 s of one core at typical (trim bench); the
DAC's 172 transistors take about two thirds of it.

## CI time

The costs below are core-seconds a run, read from the run folders of a whole `signoff run` on
2026-12-25 on 8 cores. Every range bench starts from EN low and waits 3 us for the DAC's gate line,
because code 0 still reads 1 % fast 1.8 us after EN.

| Bench | Runs | Core-seconds a run | Core-minutes |
|---|---|---|---|
| ends | 16 samples at fast, 16 at slow | 235 | 125 |
| carries | 16 samples at typ | 350 | 93 |
| trim (command) | 3 corners, 17 settled points each | 730 | 37 |
| codes | 3 corners | 700 | 35 |
| startup | 16 samples at slow | 88 | 23 |
| osc, and its fault | 4 | 230 | 15 |
| bias_loop, input_loop, noise | 22 | under 20 | 3 |
| total | | | about 330 |

That is about 45 minutes on 8 cores against the 30 minutes that CI aims at; the whole run on
2026-12-25 took 65 minutes while other simulations shared the cores. The slow DAC line and the
DAC's share of each point are the two costs to cut.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It judges what the
project builds against the limits of the specification, which are kept in
signoff/ilorel.limits.toml as an equal copy of the locked file. Only a last line of SIGNOFF PASS is
signed off. Every figure or part not yet met or built is listed, with its reason, in
signoff/pending, which CI prints.

## Use

You need ngspice 45, xschem, Python 3 with pytest, the IHP SG13G2 kit in `$PDK_ROOT`, and
`signoff`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics and runs the main bench (osc) at typical |
| `make test` | what CI runs: netlists, the pytest suite, `signoff run signoff/ilorel.toml` whole, then prints signoff/pending |
| `make stimuli` | types out the trim-bit sources of the range benches (benches/*_bits.spice) |
| `make review` or `make crossings` | runs the design review benches at the corners, temperatures and supplies of the review, and each block's shortest bench at the crossings of review/crossings.toml (slow with a high supply, fast and hot with a low supply, slow transistors with fast passives and the reverse), and writes Design review runs (doc/review_runs.rst), failures included |
| `make shares` | trims at each corner and measures each block's share of the drift at 85 C with 1.08 V and at 0 C with 1.32 V (scripts/drift_shares.py), and writes Drift shares (doc/drift_shares.rst); about 33 settled points a corner |

CI (.ci/run) installs what it uses and calls `make test`.

## Documents

- doc/design_review.rst: the design review table, each case with the run that covers it.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
- doc/review_runs.rst: Design review runs, generated by `make review`. The copy in this release was
  made on the first build, before the enable latch, the resistor mix and the reworked benches, so
  its figures predate them; `make crossings` was not run on this release (signoff/pending).

