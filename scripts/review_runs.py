"""Design review runs"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402

CONFIG = "signoff/ilorel.toml"
CROSSINGS = "review/crossings.toml"


@dataclass
class Run:
    case: str
    bench: str
    corners: str
    at: str
    figures: tuple
    about: str
    config: str = CONFIG

    @property
    def name(self) -> str:
        point = self.at.replace("=", "_").replace(",", "_") if self.at else "corners"
        return f"{self.case.lower()}_{self.bench}_{point}"


TRIGGER = ("sum_td_ns", "dsum_td_max_ns", "td_dn_ns", "td_up_ns", "il2h_ua", "ih2l_ua")
INPUT = ("rin_pct", "pm_deg")
BIAS = ("iu_ua", "startup_ua", "off_na", "settle_ns", "rdy_ns")
DAC = ("en_err_max_pct", "step_err_max_pct", "off_na")
HEADROOM = ("ic_drop_pct", "margin_mv")
CLOCK = ("min_phase_ns", "off_level_mv", "partial_pulses")
CROSSING_CORNERS = "slow_cold_high,fast_hot_low,ss_bcs,ff_wcs"

RUNS = [
    Run("R1", "dac_dc", "typ,slow,fast", "", ("step_lsb_max", "dnl_lsb_max", "compliance_pct"),
        "DAC output over all 128 codes: largest step and DNL in LSB, and compliance (Ic, Id, I0 outputs)"),
    Run("T1", "input_loop", "typ,slow,fast", "temp=0,27,85", INPUT,
        "trigger input resistance over 0 to 40 uA as a share of Rin, and the input loop margin"),
    Run("T2", "schmitt", "typ,slow,fast", "", TRIGGER,
        "trigger delay sum from vcap at the oscillator's slope, its largest change over 1.08 to 1.32 V "
        "and 0 to 85 C, each edge and the thresholds"),
    Run("R5", "bias_dc", "typ,slow,fast", "", BIAS,
        "bias current, start-up injection, off current, settling and ready time after EN"),
    Run("R6", "dac_settle", "typ,slow,fast", "", DAC,
        "DAC output error 1 us after EN and 0.35 us after a code step, and its current with EN low"),
    Run("R6", "dac_line_loop", "typ,slow,fast", "", ("ugf_khz", "pm_deg"),
        "DAC gate line loop crossover and phase margin"),
    Run("R6", "dac_reg_loop", "typ,slow,fast", "", ("ugf_khz", "pm_deg"),
        "DAC id_add regulator crossover and phase margin"),
    Run("R8", "headroom", "slow,typ,fast", "", HEADROOM,
        "charge source at code 0: Ic drop from 0.35 to 0.75 V and margin to a 5 % drop"),
    Run("T5", "clean_clock", "typ,slow,fast", "", CLOCK,
        "shortest CLK phase with EN toggled while running, a supply ramp and a sag, and CLK while off"),
    Run("X1", "bias_dc", CROSSING_CORNERS, "", BIAS, "bias at the crossings", CROSSINGS),
    Run("X2", "dac_settle", CROSSING_CORNERS, "", DAC, "DAC settling at the crossings", CROSSINGS),
    Run("X3", "input_loop", CROSSING_CORNERS, "", INPUT, "trigger input loop at the crossings", CROSSINGS),
    Run("X4", "schmitt", CROSSING_CORNERS, "", TRIGGER, "trigger delay and thresholds at the crossings", CROSSINGS),
    Run("X5", "headroom", CROSSING_CORNERS, "", HEADROOM, "charge source headroom at the crossings", CROSSINGS),
    Run("X6", "clean_clock", CROSSING_CORNERS, "", CLOCK, "clean clock at the crossings", CROSSINGS),
]


SHARES = [
    Run("D1", "shares", "typ,slow,fast", "", None,
        "drift at the two worst points after one trim, and each group's share of it: its devices "
        "heated alone (temp) or its block alone on the point's supply (supply)", CROSSINGS),
]

SETS = {"review": (RUNS, "doc/review_runs.rst", "Design review runs"),
        "shares": (SHARES, "doc/drift_shares.rst", "Drift shares")}


class ReviewError(RuntimeError):
    pass


def bench_may_fail(config: Path, bench: str) -> tuple:
    """The measures that a bench of a configuration lists as allowed to fail."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"{config}: {error}") from error
    entries = [entry for entry in data.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise ReviewError(f"{config}: {len(entries)} benches named {bench}")
    return tuple(entries[0].get("may_fail", ()))


def point_figures(log_text: str, wanted, source: str, may_fail=()) -> dict:
    """Every wanted figure of one run (all printed ones for None), as lists of floats; a missing
    or garbled one raises, and so does a failed measure that may_fail does not name."""
    spice_run.check_log(log_text, source, allow_transient_op=True, may_fail=may_fail)
    printed = spice_run.parse_figures(log_text)
    if wanted is None:
        wanted = tuple(printed)
        if not wanted:
            raise ReviewError(f"{source}: no figure was printed")
    figures = {}
    for name in wanted:
        raws = printed.get(name)
        if not raws:
            raise ReviewError(f"{source}: figure {name} was not printed")
        figures[name] = [spice_run.finite_number(raw, f"{source}: figure {name}", ReviewError)
                         for raw in raws]
    return figures


def collect(out: Path, run: Run) -> list:
    """(point, figures or error text) for each run folder that signoff left."""
    folders = sorted((out / "spec" / run.bench).glob("*/"))
    if not folders:
        return [("(none)", f"no run folder under {out / 'spec' / run.bench}")]
    points = []
    try:
        may_fail = bench_may_fail(Path(run.config), run.bench)
    except ReviewError as error:
        return [("(none)", f"failed: {error}")]
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file() and (folder / "command.log").is_file():
            log = folder / "command.log"
        try:
            if not log.is_file():
                raise ReviewError(f"{log}: missing")
            text = log.read_text(errors="replace")
            point = folder.name
            if spice_run.used_transient_op(text):
                point += " (operating point by transient fallback)"
            points.append((point, point_figures(text, run.figures, str(log), may_fail)))
        except (ReviewError, spice_run.SpiceError, spice_run.FigureError) as error:
            points.append((folder.name, f"failed: {error}"))
    return points


def format_values(values: list) -> str:
    return ", ".join(f"{value:.4g}" for value in values)


def table(results: list) -> str:
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 6 14 26 54", "",
             "   * - Case", "     - Bench", "     - Point", "     - Figures"]
    for run, points in results:
        for point, figures in points:
            if isinstance(figures, str):
                text = figures
            else:
                text = "; ".join(f"{name} = {format_values(values)}"
                                 for name, values in figures.items())
            lines += [f"   * - {run.case}", f"     - {run.bench}", f"     - {point}",
                      f"     - {text}"]
    return "\n".join(lines) + "\n"


def report(results: list, revision: str, day: str, title: str = "Design review runs",
           target: str = "review") -> str:
    runs = [run for run, _ in results]
    head = [
        title,
        "=" * len(title),
        "",
        f"This file is generated by ``make {target}`` (scripts/review_runs.py); do not edit it by hand.",
        f"It was made on {day} from commit {revision}, with the schematics and estimated wire loads,",
        "by ``signoff sim`` with no mismatch samples. A point names its corner and, where set, its",
        "temperature and supply. A run that failed is recorded as failed, with its reason. Where",
        "ngspice found the operating point only by its transient fallback, the point says so, since",
        "a node may then float or be unsettled.",
        "",
    ]
    for run in runs:
        head.append(f"- {run.case}, {run.bench} ({run.at or 'each corner'}): {run.about}.")
    return "\n".join(head) + "\n\n" + table(results)


def signoff_sim(run: Run, out: Path, cores: int) -> None:
    command = ["signoff", "sim", run.config, run.bench, "--corner", run.corners, "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    if run.at:
        command += ["--at", run.at]
    print("review: " + " ".join(command), flush=True)
    subprocess.run(command, check=False)


def revision(report: str) -> str:
    """HEAD, and whether anything but the report itself differs from it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{report}"],
                           capture_output=True, text=True)
    name = result.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", choices=sorted(SETS), default="review")
    parser.add_argument("--out", default="build/review")
    parser.add_argument("--report", help="default: the set's own document")
    parser.add_argument("-j", "--cores", type=int, default=3)
    parser.add_argument("--collect", action="store_true",
                        help="only collect the runs already in --out")
    args = parser.parse_args(argv)

    runs, report_path, title = SETS[args.set]
    report_path = args.report or report_path
    results = []
    for run in runs:
        out = Path(args.out) / run.name
        if not args.collect:
            signoff_sim(run, out, args.cores)
        points = collect(out, run)
        for point, figures in points:
            state = figures if isinstance(figures, str) else "ok"
            print(f"review: {run.case} {run.bench} {point}: {state}", flush=True)
        results.append((run, points))

    Path(report_path).write_text(report(results, revision(report_path), datetime.date.today().isoformat(),
                                        title, "shares" if args.set == "shares" else "review"))
    failed = sum(isinstance(figures, str) for _, points in results for _, figures in points)
    print(f"review: {failed} failed points, written to {report_path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
