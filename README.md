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

Every figure below is from the schematics with estimated wire loads: no layout is drawn yet, so
no figure is from an extracted netlist. Each comes from the whole `signoff run signoff/ilorel.toml`
of CI on this release (commit @COMMIT@, 2026-12-25), with the rows' own supply and temperature;
the mismatch figures are 16 fixed-seed samples. The corners are typ (tt, 1.2 V, 27 C), slow (ss,
wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 85 C); the range and trim rows run at 1.2 V and 27 C
at each corner's process. A range means the least and greatest value over the row's runs at that
corner. The rows not met are listed, with their reasons, in signoff/pending.

| Row | typ | slow | fast |
|---|---|---|---|
@TABLE@

The model, the trim logic, its co-simulation and its flow are not built yet, so their rows
(model_match, model_trim, logic_bench, logic_reset, cosim, flow_setup, flow_hold, flow_violations)
have no figure and stand in signoff/pending.

## CI time

The costs below are core-seconds a run, read from the run folders of the CI run above (time from
a run's deck to its last file) on 8 cores.

| Bench | Runs | Core-seconds a run | Core-minutes |
|---|---|---|---|
@COST@

The whole run took @WALL@ minutes. It is above the 200 core-minutes and the 30 minutes aimed at
(signoff/pending). The DAC's device count fell from 177 to 64, but the enable latch and the ready
comparator added about 70 devices to every whole-macro simulation.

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

