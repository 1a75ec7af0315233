"""Ends command bench tests"""

from pathlib import Path

import pytest

import ends_bench
import spice_run
import trim_bench
from ends_bench import BenchError

TEMPLATE = ends_bench.PROJECT / ends_bench.TEMPLATE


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


def corner(tmp_path, cases, name):
    return trim_bench.corner_from(environment(tmp_path, cases, SIGNOFF_CORNER=name))


@pytest.mark.parametrize("name, ends", [
    ("fast", (True, False)),
    ("slow", (False, True)),
    ("typ", (True, True)),
])
def test_each_corner_measures_the_ends_that_it_judges(name, ends):
    assert ends_bench.ends_at(name, ["fast"], ["slow"]) == ends


def test_a_corner_named_for_both_ends_measures_both():
    assert ends_bench.ends_at("fast", ["fast"], ["fast"]) == (True, True)


def test_one_end_deck_starts_from_the_running_macro(tmp_path, cases):
    preset = ends_bench.PROJECT / ends_bench.RUNNING_START
    deck = ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "fast"), cases / "ends_top.spice",
                           low=True, high=False, preset=preset)
    assert "@" not in deck
    assert "vt6 t6s 0 pwl(0 {vdd*0})\n" in deck
    assert "ven ensrc 0 pwl(0 {vdd})\n" in deck
    assert f".include {preset.resolve()}\n" in deck
    assert "optran 1 1 1 0 10u 0\n" in deck
    assert "tran 0.1n 1.1e-06\n" in deck
    assert "rise=13 from=0\n" in deck and "rise=17 from=0\n" in deck


def test_both_ends_never_start_from_the_running_macro(tmp_path, cases):
    with pytest.raises(BenchError):
        ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "typ"), cases / "ends_top.spice",
                        low=True, high=True, preset=ends_bench.PROJECT / ends_bench.RUNNING_START)


def test_en_low_deck_reaches_code_127_from_code_0(tmp_path, cases):
    deck = ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "slow"), cases / "ends_top.spice",
                           low=False, high=True)
    assert "@" not in deck
    assert "vt6 t6s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})\n" in deck
    assert "tran 0.1n 3.2e-06\n" in deck
    assert "let low = 0\n" in deck and "let high = 1\n" in deck
    assert "rise=1 from=2.75e-06" in deck and "rise=5 from=2.75e-06" in deck
    assert "ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})\n" in deck
    assert "optran" not in deck.split(".control")[1]


def test_en_low_deck_for_code_0_stops_after_it(tmp_path, cases):
    deck = ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "fast"), cases / "ends_top.spice",
                           low=True, high=False)
    assert "vt6 t6s 0 pwl(0 {vdd*0})\n" in deck
    assert "tran 0.1n 1.9e-06\n" in deck
    assert "rise=1 from=1.55e-06" in deck and "rise=5 from=1.55e-06" in deck


@pytest.mark.parametrize("low, high, name, value", [(False, True, "f_high_mhz", 16.0), (True, False, "f_low_mhz", 20.0)])
def test_en_low_run_reads_its_own_code(tmp_path, cases, low, high, name, value):
    path = tmp_path / "ends.sp"
    here = corner(tmp_path, cases, "slow")
    path.write_text(ends_bench.deck(TEMPLATE.read_text(), here, cases / "ends_top.spice", low=low, high=high))
    result = spice_run.run_ngspice(path, tmp_path / "ends.log")
    lines = ends_bench.read_run(result.log, here, low, high)
    assert spice_run.figure(spice_run.parse_figures(lines[0]), name) == pytest.approx(value, rel=1e-4)


def test_both_ends_deck_steps_from_code_0_to_127(tmp_path, cases):
    deck = ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "typ"), cases / "ends_top.spice",
                           low=True, high=True)
    assert "vt0 t0s 0 pwl(0 {vdd*0} 2.0u {vdd*0} 2.0001u {vdd*1})\n" in deck
    assert "tran 0.1n 3.2e-06\n" in deck
    assert "rise=5 from=2.75e-06" in deck


def test_a_deck_without_an_end_is_refused(tmp_path, cases):
    with pytest.raises(BenchError):
        ends_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases, "typ"), cases / "ends_top.spice",
                        low=False, high=False)


# known answers: code 0 runs the stand-in at 20 MHz and code 127 at 16 MHz, so swapped ends or
# a factor in the period read wrong
def test_both_ends_read_their_own_codes(tmp_path, cases):
    lines = ends_bench.run(corner(tmp_path, cases, "typ"), TEMPLATE, cases / "ends_top.spice", ["fast"], ["slow"])
    figures = spice_run.parse_figures("\n".join(lines))
    assert spice_run.figure(figures, "f_low_mhz") == pytest.approx(20.0, rel=1e-4)
    assert spice_run.figure(figures, "f_high_mhz") == pytest.approx(16.0, rel=1e-4)


def test_fast_corner_reads_code_0_only(tmp_path, cases):
    lines = ends_bench.run(corner(tmp_path, cases, "fast"), TEMPLATE, cases / "ends_top.spice", ["fast"], ["slow"])
    assert len(lines) == 1
    figures = spice_run.parse_figures(lines[0])
    assert spice_run.figure(figures, "f_low_mhz") == pytest.approx(20.0, rel=1e-4)


def test_slow_corner_reads_code_127_only(tmp_path, cases):
    lines = ends_bench.run(corner(tmp_path, cases, "slow"), TEMPLATE, cases / "ends_top.spice", ["fast"], ["slow"])
    assert len(lines) == 1
    figures = spice_run.parse_figures(lines[0])
    assert spice_run.figure(figures, "f_high_mhz") == pytest.approx(16.0, rel=1e-4)
    assert (tmp_path / "ends_running.log").is_file()
    assert not (tmp_path / "ends.log").exists()


GOOD = "temp_seen = 27\nvdd_seen = 1.2\nvref_seen = 0.6\nf_low_mhz = 19.5\n"


def test_run_log_is_read(tmp_path, cases):
    assert ends_bench.read_run(GOOD, corner(tmp_path, cases, "fast"), True, False) == ["f_low_mhz = 19.5"]


@pytest.mark.parametrize("text", [
    GOOD.replace("f_low_mhz = 19.5", "f_low_mhz = nan"),
    GOOD.replace("f_low_mhz = 19.5", "f_low_mhz = "),
    GOOD.replace("f_low_mhz = 19.5", "f_low_mhz = -19.5"),
    GOOD.replace("f_low_mhz = 19.5\n", ""),
    GOOD + "f_low_mhz = 19.6\n",
    GOOD + "f_high_mhz = 19.6\n",
    GOOD.replace("temp_seen = 27", "temp_seen = 85"),
    GOOD.replace("vdd_seen = 1.2", "vdd_seen = 1.08"),
    GOOD.replace("vref_seen = 0.6\n", ""),
])
def test_bad_missing_or_extra_figure_is_refused(tmp_path, cases, text):
    with pytest.raises((BenchError, spice_run.FigureError)):
        ends_bench.read_run(text, corner(tmp_path, cases, "fast"), True, False)


def test_missing_top_level_is_refused(tmp_path, cases):
    with pytest.raises(BenchError, match="not found"):
        ends_bench.run(corner(tmp_path, cases, "typ"), TEMPLATE, tmp_path / "no_top.spice")


def test_command_fails_without_its_environment(tmp_path, cases, monkeypatch, capsys):
    for key, value in environment(tmp_path, cases, SIGNOFF_HEADER=None).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert ends_bench.main(["--low-at", "fast"]) == 1
    assert "ends: FAILED: SIGNOFF_HEADER is not set" in capsys.readouterr().err


def canned_runs(monkeypatch, logs):
    """Replace ngspice by logs handed out in order; returns the decks it was given."""
    decks = []

    def fake(deck, log, check=True):
        decks.append(Path(deck).read_text())
        text = logs[len(decks) - 1]
        log.write_text(text)
        result = spice_run.RunResult(log=text, cpu_s=1.0, returncode=0)
        if check:
            spice_run.check_run(result, str(log))
        return result

    monkeypatch.setattr(spice_run, "run_ngspice", fake)
    return decks


def test_failed_running_operating_point_starts_again_from_en_low(tmp_path, cases, monkeypatch, capsys):
    failed = (cases / "point_no_operating_point.log").read_text()
    decks = canned_runs(monkeypatch, [failed, GOOD])
    lines = ends_bench.run(corner(tmp_path, cases, "fast"), TEMPLATE, cases / "ends_top.spice", ["fast"], ["slow"])
    assert lines == ["f_low_mhz = 19.5"]
    assert len(decks) == 2
    assert "rise=17 from=0\n" in decks[0]
    assert "ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})\n" in decks[1] and "rise=5 from=1.55e-06" in decks[1]
    assert "started from EN low" in capsys.readouterr().out


def test_running_start_that_fails_otherwise_is_not_run_again(tmp_path, cases, monkeypatch):
    stopped = (cases / "point_timestep.log").read_text()
    decks = canned_runs(monkeypatch, [stopped, GOOD])
    with pytest.raises(spice_run.SpiceError, match="Timestep too small"):
        ends_bench.run(corner(tmp_path, cases, "fast"), TEMPLATE, cases / "ends_top.spice", ["fast"], ["slow"])
    assert len(decks) == 1
