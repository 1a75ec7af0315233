"""Trim command bench tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import spice_run
import trim_bench
from trim_bench import BenchError

TEMPLATE = trim_bench.PROJECT / trim_bench.TEMPLATE


def environment(folder, cases, **changes):
    values = {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(cases / "stand_in_header.spice"),
        "SIGNOFF_NETLIST": str(cases / "stand_in_cells.spice"),
        "SIGNOFF_CORNER": "typ",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
        "SIGNOFF_VREF": "0.6",
    }
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_code_levels_put_the_lsb_on_t0():
    assert trim_bench.code_levels(5) == ["{vdd}", "0", "{vdd}", "0", "0", "0", "0"]
    assert trim_bench.code_levels(64) == ["0"] * 6 + ["{vdd}"]
    assert trim_bench.code_levels(127) == ["{vdd}"] * 7


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_the_range_is_refused(code):
    with pytest.raises(ValueError):
        trim_bench.code_levels(code)


def test_deck_fills_every_field(tmp_path, cases):
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    deck = trim_bench.point_deck(TEMPLATE.read_text(), corner, cases / "edges_top.spice", 5, 1.08, 85)
    assert "@" not in deck
    assert ".temp 85\n.param vdd=1.08\n" in deck
    assert "vt0 t0_source 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})\n" in deck
    assert "vt1 t1_source 0 pwl(0 0 1n 0 1.1n 0)\n" in deck
    assert "when v(CLK)=0.54 rise=5" in deck
    assert f".include {(trim_bench.PROJECT / trim_bench.RUNNING_START).resolve()}\n" in deck
    assert "optran 1 1 1 0 10u 0\ntran 5e-11 6e-07\n" in deck.replace("save CLK VDD vref_source temp_sense\n", "")


def test_running_preset_holds_the_latches_and_the_comparator():
    text = (trim_bench.PROJECT / trim_bench.RUNNING_START).read_text()
    presets = dict(pair.split("=") for line in text.splitlines() if line.startswith(".ic")
                   for pair in line.split()[1:])
    assert presets == {"v(xosc.vcap)": "0.8",
                       "v(xosc.enl)": "{vdd}", "v(xosc.xoutbuf.x1)": "{vdd}", "v(xosc.xoutbuf.q1b)": "0",
                       "v(xosc.run)": "{vdd}", "v(xosc.xoutbuf.x2)": "0", "v(xosc.xoutbuf.q2)": "{vdd}",
                       "v(xosc.rdy)": "{vdd}", "v(xosc.xbias.rdb)": "0"}


def test_preset_file_must_exist(tmp_path, cases):
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    with pytest.raises(BenchError, match="not found"):
        trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice", tmp_path / "no_preset.spice")


def test_preset_on_a_top_level_without_its_nodes_fails(tmp_path, cases):
    top = tmp_path / "bare_top.spice"
    top.write_text("* stand-in without the preset nodes\n.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK\n"
                   "vclk CLK VSS pulse(0 {vdd} 10n 1n 1n 30n 70n)\nrcap vcap VSS 1k\n.ends\n")
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, top)
    with pytest.raises(spice_run.SpiceError):
        runner.frequency(64, 1.2, 27.0)
    assert "IC on non-existent node - xosc.enl" in (tmp_path / "point_code64_1p20v_27c.log").read_text()


def test_unfilled_field_is_refused():
    with pytest.raises(BenchError, match="@stop@"):
        trim_bench.render("tran 1n @stop@\n", {})


def test_corner_is_read_from_the_environment(tmp_path, cases):
    corner = trim_bench.corner_from(environment(tmp_path, cases, SIGNOFF_CORNER="slow", SIGNOFF_VDD="1.08"))
    assert (corner.name, corner.vdd, corner.temp, corner.vref) == ("slow", 1.08, 27.0, 0.6)


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_VDD": None},
    {"SIGNOFF_VDD": "1.2V"},
    {"SIGNOFF_TEMP": "nan"},
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
    {"SIGNOFF_CORNER": ""},
])
def test_incomplete_environment_is_refused(tmp_path, cases, changes):
    with pytest.raises(BenchError):
        trim_bench.corner_from(environment(tmp_path, cases, **changes))


def test_point_log_is_read(cases):
    log = (cases / "point_ok.log").read_text()
    assert trim_bench.read_point(log, vdd=1.2, temp=85, vref=0.6) == 3.1219229547e7


@pytest.mark.parametrize("vdd, temp, vref", [(1.2, 27, 0.6), (1.08, 85, 0.6), (1.2, 85, 0.5)])
def test_point_at_another_operating_point_is_refused(cases, vdd, temp, vref):
    log = (cases / "point_ok.log").read_text()
    with pytest.raises(BenchError):
        trim_bench.read_point(log, vdd=vdd, temp=temp, vref=vref)


@pytest.mark.parametrize("text", [
    "f_hz = -3.1e7\ntemp_seen = 27\nvdd_seen = 1.2\nvref_seen = 0.6\n",
    "temp_seen = 27\nvdd_seen = 1.2\nvref_seen = 0.6\n",
    "f_hz = 3.1e7\nvdd_seen = 1.2\nvref_seen = 0.6\n",
])
def test_point_with_a_bad_or_missing_figure_is_refused(text):
    with pytest.raises((spice_run.FigureError, BenchError)):
        trim_bench.read_point(text, vdd=1.2, temp=27, vref=0.6)


def test_drift_grid_leaves_out_the_trim_point():
    conditions = trim_bench.drift_conditions(1.2, 27.0)
    assert len(conditions) == 8
    assert (1.2, 27.0) not in conditions
    assert {(1.08, 0.0), (1.32, 85.0), (1.08, 85.0), (1.32, 0.0)} <= set(conditions)


def test_drift_and_error_signs():
    assert trim_bench.drift_pct(20.2e6, 20e6) == pytest.approx(1.0)
    assert trim_bench.drift_pct(19.8e6, 20e6) == pytest.approx(-1.0)
    assert trim_bench.error_pct(20.1e6) == pytest.approx(0.5)
    assert trim_bench.error_pct(19.9e6) == pytest.approx(-0.5)


def test_point_measures_rising_edges_five_to_ten(tmp_path, cases):
    # edges 4 to 9 would read 20.833 MHz and falling edges 19.608 MHz
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice")
    assert runner.frequency(0, 1.32, 85.0) == pytest.approx(20e6, rel=1e-6)
    assert (tmp_path / "point_code0_1p32v_85c.log").is_file()


def test_slow_point_is_run_again_for_longer(tmp_path, cases, capsys):
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "slow_top.spice")
    assert runner.frequency(3, 1.2, 27.0) == pytest.approx(1 / 70e-9, rel=1e-6)
    assert "no edge 10 in 0.6 us" in capsys.readouterr().out
    assert "tran 5e-11 1.2e-06" in (tmp_path / "point_code3_1p20v_27c.sp").read_text()


def canned_runs(monkeypatch, logs):
    """Replace ngspice by logs handed out in order; returns the decks it was given."""
    decks = []

    def fake(deck, log, check=True):
        decks.append(Path(deck).read_text())
        text = logs[min(len(decks), len(logs)) - 1]
        log.write_text(text)
        result = spice_run.RunResult(log=text, cpu_s=1.0, returncode=1 if "Error" in text else 0)
        if check:
            spice_run.check_run(result, str(log))
        return result

    monkeypatch.setattr(spice_run, "run_ngspice", fake)
    return decks


def test_point_without_operating_point_starts_from_another_code(tmp_path, cases, monkeypatch, capsys):
    failed = (cases / "point_no_operating_point.log").read_text()
    good = (cases / "point_ok.log").read_text()
    decks = canned_runs(monkeypatch, [failed, failed, good])
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice")
    assert runner.frequency(72, 1.2, 85.0) == 3.1219229547e7
    assert len(decks) == 3
    assert "vt6 t6_source 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})" in decks[0]
    assert "vt3 t3_source 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})" in decks[0]
    # from code 64, then from code 0, each measured 0.75 us after the code step
    assert "vt3 t3_source 0 pwl(0 0 1n 0 1.1n {vdd})" in decks[1]
    assert "rise=1 from=7.5e-07" in decks[1] and "rise=6 from=7.5e-07" in decks[1]
    assert "tran 5e-11 1.15e-06" in decks[1]
    assert "rise=5 from=0" in decks[0]
    assert "vt6 t6_source 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})" in decks[1]
    assert "vt6 t6_source 0 pwl(0 0 1n 0 1.1n {vdd})" in decks[2]
    assert runner.cpu_s == [3.0]
    assert "started from code 0, 3.0 s of CPU" in capsys.readouterr().out


def test_failed_operating_point_without_fallback_starts_from_another_code(tmp_path, cases, monkeypatch, capsys):
    failed = (cases / "point_op_failed_fast.log").read_text()
    assert "Transient op" not in failed
    good = (cases / "point_ok.log").read_text()
    decks = canned_runs(monkeypatch, [failed, good])
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice")
    assert runner.frequency(75, 1.2, 85.0) == 3.1219229547e7
    assert len(decks) == 2
    assert "started from code 64" in capsys.readouterr().out


def test_nearest_plain_start_is_tried_first(tmp_path, cases, monkeypatch):
    failed = (cases / "point_no_operating_point.log").read_text()
    good = (cases / "point_ok.log").read_text()
    decks = canned_runs(monkeypatch, [good, good, failed, good])
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice")
    runner.frequency(96, 1.2, 85.0)
    runner.frequency(70, 1.2, 85.0)
    runner.frequency(72, 1.2, 85.0)
    assert runner.start_codes(72, (1.2, 85.0)) == [70, 96, 64, 0, 127, trim_bench.ENABLE_START]
    # code 70 is 1000110: T1, T2 and T6 start high
    assert "vt1 t1_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in decks[3]
    assert "vt3 t3_source 0 pwl(0 0 1n 0 1.1n {vdd})" in decks[3]


def test_point_fails_when_every_start_fails(tmp_path, cases, monkeypatch):
    decks = canned_runs(monkeypatch, [(cases / "point_no_operating_point.log").read_text()])
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    runner = trim_bench.PointRunner(corner, TEMPLATE, cases / "edges_top.spice")
    with pytest.raises(spice_run.SpiceError):
        runner.frequency(64, 1.2, 85.0)
    assert len(decks) == 4
    assert "ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})" in decks[3]


def test_enable_start_measures_after_settling(tmp_path, cases):
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    deck = tmp_path / "enable.sp"
    deck.write_text(trim_bench.point_deck(TEMPLATE.read_text(), corner, cases / "slow_top.spice", 64, 1.2, 27.0,
                                          start=trim_bench.ENABLE_START))
    text = deck.read_text()
    assert ".ic v(xosc.vcap)" not in text
    assert "rise=1 from=3e-06" in text and "rise=6 from=3e-06" in text
    run = spice_run.run_ngspice(deck, tmp_path / "enable.log")
    assert trim_bench.read_point(run.log, vdd=1.2, temp=27.0, vref=0.6) == pytest.approx(1 / 70e-9, rel=1e-6)


def test_whole_bench_on_a_behavioural_oscillator(tmp_path, cases):
    corner = trim_bench.corner_from(environment(tmp_path, cases))
    lines = trim_bench.run(corner, TEMPLATE, cases / "behavioural_top.spice")
    figures = spice_run.parse_figures("\n".join(lines))
    assert spice_run.figure(figures, "code") == 63
    assert spice_run.figure(figures, "error_pct") == pytest.approx(0.04, abs=1e-4)

    # drift of the stand-in: 1e-4 a kelvin and 5 % a volt
    expected = [((1 + 1e-4 * (temp - 27)) * (1 + 0.05 * (vdd - 1.2)) - 1) * 100
                for vdd, temp in trim_bench.drift_conditions(1.2, 27.0)]
    drifts = [float(value) for value in figures["drift_pct"]]
    assert drifts == pytest.approx(expected, abs=2e-4)
    assert math.isfinite(spice_run.figure(figures, "point_cpu_s"))


def test_command_fails_without_a_corner(tmp_path):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run([sys.executable, str(trim_bench.PROJECT / "scripts" / "trim_bench.py")],
                             env=clean, capture_output=True, text=True, cwd=tmp_path)
    assert process.returncode != 0
    assert "FAILED" in process.stderr


def test_command_fails_when_a_point_fails(tmp_path, cases):
    # the top level lacks the ilorel subcircuit, so ngspice stops on the first point
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "benches" / "trim_point.sp").write_text(TEMPLATE.read_text())
    (root / "spice" / "ilorel.spice").write_text("* empty top level\n")
    process = subprocess.run([sys.executable, str(trim_bench.PROJECT / "scripts" / "trim_bench.py"), "--root", str(root)],
                             env={**os.environ, **environment(tmp_path, cases)}, capture_output=True, text=True)
    assert process.returncode != 0
    assert "error_pct" not in process.stdout
