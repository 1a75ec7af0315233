"""ngspice run and figure parsing tests"""

import pytest

import spice_run
from spice_run import FigureError, SpiceError, check_log, figure, parse_figures


def test_point_log_figures(cases):
    figures = parse_figures((cases / "point_ok.log").read_text())
    assert figure(figures, "f_hz") == 3.1219229547e7
    assert figure(figures, "temp_seen") == 85.0
    assert figure(figures, "vdd_seen") == 1.2
    assert figure(figures, "edge_first") == 1.412150e-07
    assert figure(figures, "edge_last") == 3.013727e-07


def test_point_log_passes_the_log_check(cases):
    check_log((cases / "point_ok.log").read_text())


@pytest.mark.parametrize("name", ["point_measure_failed.log", "point_timestep.log", "point_no_operating_point.log"])
def test_failed_runs_are_caught(cases, name):
    with pytest.raises(SpiceError):
        check_log((cases / name).read_text())


def test_garbled_figure_is_refused(cases):
    figures = parse_figures((cases / "point_garbled.log").read_text())
    with pytest.raises(FigureError, match="not a number"):
        figure(figures, "f_hz")


@pytest.mark.parametrize("line", ["f_hz = ", "f_hz = nan", "f_hz = inf", "f_hz = 2e7 Hz", "f_hz = $&f_point"])
def test_unusable_values_are_refused(line):
    with pytest.raises(FigureError):
        figure(parse_figures(line + "\n"), "f_hz")


def test_missing_figure_is_refused():
    with pytest.raises(FigureError, match="not printed"):
        figure(parse_figures("temp_seen = 27\n"), "f_hz")


def test_repeated_figure_is_refused():
    with pytest.raises(FigureError, match="2 times"):
        figure(parse_figures("f_hz = 2e7\nf_hz = 2.1e7\n"), "f_hz")


def test_transient_op_is_refused():
    with pytest.raises(SpiceError, match="Transient op"):
        check_log("Warning: source stepping failed\nNote: Transient op started\n"
                  "Note: Transient op finished successfully\nf_hz = 2e7\n")


def test_figure_names_are_not_errors():
    check_log("error_pct = 0.12\ndrift_pct = -1.5\n")


def pulse_deck(path, stop, measures):
    """A 25 MHz pulse into 1 kohm, simulated to stop, with the given control lines."""
    path.write_text("known pulse\n"
                    "v1 a 0 pulse(0 1 2n 1n 1n 10n 40n)\n"
                    "r1 a 0 1k\n"
                    ".control\n"
                    "set num_threads=1\n"
                    "set numdgt=10\n"
                    f"tran 0.1n {stop}\n"
                    + "".join(line + "\n" for line in measures)
                    + ".endc\n.end\n")
    return path


def test_known_pulse_frequency(tmp_path):
    deck = pulse_deck(tmp_path / "pulse.sp", "300n", [
        "meas tran rise_first when v(a)=0.5 rise=2",
        "meas tran rise_last when v(a)=0.5 rise=6",
        "let f_hz = 4 / (rise_last - rise_first)",
        "print f_hz"])
    run = spice_run.run_ngspice(deck, tmp_path / "pulse.log")
    assert figure(parse_figures(run.log), "f_hz") == pytest.approx(25e6, rel=1e-6)
    assert run.cpu_s >= 0


def test_preset_on_a_missing_node_raises(tmp_path):
    deck = tmp_path / "preset.sp"
    deck.write_text("preset on a missing node\nv1 a 0 1\nr1 a 0 1k\n.ic v(b)=1\n"
                    ".control\noptran 1 1 1 0 10u 0\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="IC on non-existent node"):
        spice_run.run_ngspice(deck, tmp_path / "preset.log")


def test_failed_measure_raises_although_ngspice_exits_zero(tmp_path):
    deck = pulse_deck(tmp_path / "short.sp", "100n", [
        "meas tran rise_last when v(a)=0.5 rise=6"])
    with pytest.raises(SpiceError):
        spice_run.run_ngspice(deck, tmp_path / "short.log")
    assert (tmp_path / "short.log").is_file()


def test_unknown_subcircuit_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a 0 no_such_cell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        spice_run.run_ngspice(deck, tmp_path / "broken.log")
    result = spice_run.run_ngspice(deck, tmp_path / "broken.log", check=False)
    assert result.returncode != 0 or "Error" in result.log
