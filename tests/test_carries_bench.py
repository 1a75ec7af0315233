"""Carries command bench tests"""

from pathlib import Path

import pytest

import carries_bench
import spice_run
import trim_bench
from trim_bench import BenchError

TEMPLATE = carries_bench.PROJECT / carries_bench.TEMPLATE
PRESET = carries_bench.PROJECT / carries_bench.RUNNING_START


def environment(folder, cases, **changes):
    values = {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(cases / "stand_in_header.spice"),
        "SIGNOFF_NETLIST": str(cases / "stand_in_cells.spice"),
        "SIGNOFF_CORNER": "typ",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "3",
        "SIGNOFF_VREF": "0.6",
    }
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def corner(tmp_path, cases):
    return trim_bench.corner_from(environment(tmp_path, cases))


def test_running_deck_fills_every_field(tmp_path, cases):
    deck = carries_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases), cases / "carries_top_last.spice", PRESET)
    assert "@" not in deck
    assert "ven ensrc 0 pwl(0 {vdd})\n" in deck
    assert f".include {PRESET.resolve()}\n" in deck
    assert "optran 1 1 1 0 10u 0\n" in deck
    assert "tran 0.1n 5.95e-06\n" in deck
    assert "compose starts values 0 1.5 2.7 3.5 4.7 5.5\n" in deck
    assert "compose edges values 13 1 1 1 1 1\n" in deck
    # code 15 to 16 at 1.15 us flips T0 to T4
    assert "vt4 t4s 0 pwl(0 {vdd*0} 1.15u {vdd*0} 1.1501u {vdd*1}" in deck


def test_en_low_deck_keeps_the_waits_after_enable(tmp_path, cases):
    deck = carries_bench.deck(TEMPLATE.read_text(), corner(tmp_path, cases), cases / "carries_top_last.spice")
    assert "ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})\n" in deck
    assert "optran" not in deck.split(".control")[1]
    assert "tran 0.1n 6.8e-06\n" in deck
    assert "compose starts values 1.55 2.35 3.55 4.35 5.55 6.35\n" in deck
    assert "compose edges values 1 1 1 1 1 1\n" in deck


# known answers in both orders: the largest step is at the last pair in one stand-in and at the
# first in the other, so a bench that reads one pair only, or halves or doubles a step, fails
@pytest.mark.parametrize("top", ["carries_top_last.spice", "carries_top_first.spice"])
def test_largest_step_is_read_from_the_running_start(tmp_path, cases, top):
    lines = carries_bench.run(corner(tmp_path, cases), TEMPLATE, cases / top, PRESET)
    figures = spice_run.parse_figures("\n".join(lines))
    assert spice_run.figure(figures, "step_max_pct") == pytest.approx(100 * (50 / 49 - 1), rel=1e-3)
    assert (tmp_path / "carries_running.log").is_file()
    assert not (tmp_path / "carries.log").exists()


@pytest.mark.parametrize("top", ["carries_top_last.spice", "carries_top_first.spice"])
def test_largest_step_is_read_from_en_low(tmp_path, cases, top):
    here = corner(tmp_path, cases)
    path = tmp_path / "carries.sp"
    path.write_text(carries_bench.deck(TEMPLATE.read_text(), here, cases / top))
    result = spice_run.run_ngspice(path, tmp_path / "carries.log")
    lines = carries_bench.read_run(result.log, here)
    assert spice_run.figure(spice_run.parse_figures(lines[0]), "step_max_pct") == pytest.approx(
        100 * (50 / 49 - 1), rel=1e-3)


GOOD = "temp_seen = 27\nvdd_seen = 1.2\nvref_seen = 0.6\nstep_max_pct = 0.31\n"


def test_run_log_is_read(tmp_path, cases):
    assert carries_bench.read_run(GOOD, corner(tmp_path, cases)) == ["step_max_pct = 0.31"]


@pytest.mark.parametrize("text", [
    GOOD.replace("step_max_pct = 0.31", "step_max_pct = nan"),
    GOOD.replace("step_max_pct = 0.31", "step_max_pct = "),
    GOOD.replace("step_max_pct = 0.31", "step_max_pct = -0.31"),
    GOOD.replace("step_max_pct = 0.31\n", ""),
    GOOD + "step_max_pct = 0.32\n",
    GOOD.replace("temp_seen = 27", "temp_seen = 0"),
    GOOD.replace("vdd_seen = 1.2\n", ""),
])
def test_bad_or_missing_figure_is_refused(tmp_path, cases, text):
    with pytest.raises((BenchError, spice_run.FigureError)):
        carries_bench.read_run(text, corner(tmp_path, cases))


def canned_runs(monkeypatch, logs):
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
    assert carries_bench.run(corner(tmp_path, cases), TEMPLATE, cases / "carries_top_last.spice", PRESET) == [
        "step_max_pct = 0.31"]
    assert len(decks) == 2
    assert "compose edges values 13 1 1 1 1 1\n" in decks[0]
    assert "compose starts values 1.55 2.35 3.55 4.35 5.55 6.35\n" in decks[1]
    assert "started from EN low" in capsys.readouterr().out


def test_missing_template_is_refused(tmp_path, cases):
    with pytest.raises(BenchError, match="not found"):
        carries_bench.run(corner(tmp_path, cases), tmp_path / "no_template.sp", cases / "carries_top_last.spice")


def test_command_fails_without_its_environment(tmp_path, cases, monkeypatch, capsys):
    for key, value in environment(tmp_path, cases).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_VREF")
    assert carries_bench.main([]) == 1
    assert "carries: FAILED: SIGNOFF_VREF is not set" in capsys.readouterr().err
