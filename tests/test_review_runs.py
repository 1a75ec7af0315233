"""Design review run collection tests"""

import pytest

import review_runs
import spice_run
from review_runs import ReviewError, bench_may_fail, collect, point_figures

SCHMITT = ("td_dn_ns", "td_up_ns", "il2h_ua", "ih2l_ua")


def schmitt_run():
    return next(run for run in review_runs.RUNS if run.bench == "schmitt")


def test_known_figures(cases):
    figures = point_figures((cases / "review_schmitt_ok.log").read_text(), SCHMITT, "ok")
    assert figures == {"td_dn_ns": [3.012], "td_up_ns": [2.287], "il2h_ua": [29.71],
                       "ih2l_ua": [9.204]}


def test_edges_keep_their_names(cases):
    figures = point_figures((cases / "review_schmitt_ok.log").read_text(), SCHMITT, "ok")
    assert figures["td_dn_ns"][0] > figures["td_up_ns"][0]


def test_garbled_figure_fails(cases):
    with pytest.raises(ReviewError):
        point_figures((cases / "review_schmitt_garbled.log").read_text(), SCHMITT, "garbled")


def test_missing_figure_fails(cases):
    with pytest.raises(ReviewError):
        point_figures((cases / "review_schmitt_ok.log").read_text(), SCHMITT + ("pm_deg",), "ok")


def test_failed_simulation_fails(cases):
    with pytest.raises(spice_run.SpiceError):
        point_figures("Error: measure td_dn failed!\ntd_dn_ns = 1\n", ("td_dn_ns",), "failed")


def test_collect_records_each_point_and_failure(tmp_path, cases):
    run = schmitt_run()
    good = tmp_path / "spec" / "schmitt" / "typ_temp_0"
    bad = tmp_path / "spec" / "schmitt" / "typ_temp_85"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "run.log").write_text((cases / "review_schmitt_ok.log").read_text())
    points = dict(collect(tmp_path, run))
    assert points["typ_temp_0"]["td_up_ns"] == [2.287]
    assert points["typ_temp_85"].startswith("failed:")


def test_collect_without_runs_fails(tmp_path):
    points = collect(tmp_path, schmitt_run())
    assert len(points) == 1 and points[0][1].startswith("no run folder")


def test_table_shows_failures(tmp_path):
    run = schmitt_run()
    text = review_runs.table([(run, [("typ", "failed: no log"), ("slow", {"td_dn_ns": [1.5, 2.5]})])])
    assert "failed: no log" in text
    assert "td_dn_ns = 1.5, 2.5" in text


def test_transient_fallback_is_marked_not_failed(tmp_path, cases):
    run = schmitt_run()
    folder = tmp_path / "spec" / "schmitt" / "typ_temp_85"
    folder.mkdir(parents=True)
    text = "Note: Transient op started\n" + (cases / "review_schmitt_ok.log").read_text()
    (folder / "run.log").write_text(text)
    point, figures = collect(tmp_path, run)[0]
    assert point.endswith("(operating point by transient fallback)")
    assert figures["td_dn_ns"] == [3.012]


def test_failed_transient_op_still_fails(cases):
    text = "Error: Transient op failed, timestep too small\n" + \
        (cases / "review_schmitt_ok.log").read_text()
    with pytest.raises(spice_run.SpiceError):
        point_figures(text, SCHMITT, "failed op")


def test_every_printed_figure_is_kept_when_none_are_named(cases):
    figures = point_figures((cases / "review_schmitt_ok.log").read_text(), None, "ok")
    assert set(SCHMITT) <= set(figures)


def test_log_with_no_figure_fails_when_none_are_named():
    with pytest.raises(ReviewError):
        point_figures("shares: corner typ\n", None, "empty")


def test_command_log_is_read_where_no_run_log_is(tmp_path, cases):
    run = schmitt_run()
    folder = tmp_path / "spec" / "schmitt" / "typ"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((cases / "review_schmitt_ok.log").read_text())
    assert collect(tmp_path, run)[0][1]["il2h_ua"] == [29.71]


def test_failed_measure_named_in_may_fail_passes():
    text = ("Error: measure  tc  when(WHEN) : out of interval\n"
            " meas tran tc when mid=0 cross=3.34e+02 from=4.1e-07 failed!\n"
            "min_phase_ns = 21.5\n")
    figures = point_figures(text, ("min_phase_ns",), "clock", ("tc", "trun"))
    assert figures["min_phase_ns"] == [21.5]


def test_failed_measure_not_named_in_may_fail_fails():
    text = ("Error: measure  tx  when(WHEN) : out of interval\n"
            " meas tran tx when mid=0 cross=1 failed!\n"
            "min_phase_ns = 21.5\n")
    with pytest.raises(spice_run.SpiceError, match="tx"):
        point_figures(text, ("min_phase_ns",), "clock", ("tc",))
    with pytest.raises(spice_run.SpiceError):
        point_figures(text, ("min_phase_ns",), "clock")


def test_may_fail_does_not_hide_other_errors():
    text = ("Error: measure  tc  when(WHEN) : out of interval\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
            "min_phase_ns = 21.5\n")
    with pytest.raises(spice_run.SpiceError, match="imestep too small"):
        point_figures(text, ("min_phase_ns",), "clock", ("tc",))


def test_bench_may_fail_reads_the_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "clean_clock"\ndeck = "x.sp"\nmay_fail = ["tc", "tlr"]\n'
                      '[[bench]]\nname = "osc"\ndeck = "y.sp"\n')
    assert bench_may_fail(config, "clean_clock") == ("tc", "tlr")
    assert bench_may_fail(config, "osc") == ()
    with pytest.raises(ReviewError):
        bench_may_fail(config, "nothere")
    config.write_text("[[bench]\nname=")
    with pytest.raises(ReviewError):
        bench_may_fail(config, "osc")
