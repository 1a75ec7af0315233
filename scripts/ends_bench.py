"""Ilorel trim range ends command bench

Runs the ends deck (benches/ends.sp) once for the corner and sample that signoff hands over. A
corner named by --low-at only runs code 0 and prints f_low_mhz, one named by --high-at only runs
code 127 and prints f_high_mhz; each starts from the operating point of the running macro with
its code applied, and from EN low where that operating point fails. Any other corner runs code 0
and then code 127 in one transient from EN low and prints both. From EN low, code 127 is always
reached from code 0, as in the codes bench.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import code_steps  # noqa: E402
import spice_run  # noqa: E402
import trim_bench  # noqa: E402
from trim_bench import BenchError, Corner  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
TEMPLATE = Path("benches/ends.sp")
TOP_LEVEL = Path("spice/ilorel.spice")

LOW_CODE = 0
HIGH_CODE = (1 << 7) - 1

# One end, from the running macro's operating point: that code from the start, rising edges 13
# to 17, where the bias and DAC lines have settled to their running average; a clock down to
# about 15.5 MHz shows edge 17 by 1.1 us.
RUNNING_EDGES = (13, 17)
RUNNING_STOP_S = 1.1e-6
# From EN low, as the codes bench runs: code 0 measured over rising edges 1 to 5 from 1.55 us
# (edge 5 by 1.9 us down to about 15.6 MHz); code 127 from 2.0 us, measured from 2.75 us, the
# wait of the codes bench after its largest jump. Code 127 applied from the start is not used
# from EN low: 1.55 us after EN it still read 0.3 % above its settled value at slow.
ENABLE_FROM_S = 1.55e-6
ENABLE_EDGES = (1, 5)
LOW_STOP_S = 1.9e-6
STEP_US = 2.0
HIGH_FROM_S = 2.75e-6
HIGH_STOP_S = 3.2e-6

RUNNING_START = Path("benches/running_start.spice")
ENABLE_FROM_LOW = "pwl(0 0 10n 0 10.2n {vdd})"
ENABLE_HIGH = "pwl(0 {vdd})"
# ngspice's transient fallback off, so an operating point that fails says so at once
NO_FALLBACK = "optran 1 1 1 0 10u 0"


def ends_at(corner_name: str, low_at, high_at) -> tuple:
    """(low, high): which ends this corner measures."""
    low = corner_name in low_at
    high = corner_name in high_at
    if low == high:
        return True, True
    return low, high


def deck(template: str, corner: Corner, top: Path, low: bool, high: bool, preset=None) -> str:
    """The deck of one run; low and high say which ends it measures.

    preset, the running macro's operating point, starts a one-end run with EN high and its code
    from the start. Without it the run starts from EN low at code 0 and, where code 127 is
    measured, steps to code 127 at 2.0 us.
    """
    if not (low or high):
        raise BenchError("a run measures at least one end")
    if preset is not None:
        if low and high:
            raise BenchError("a run of both ends starts from EN low")
        bits = code_steps.bit_sources([LOW_CODE if low else HIGH_CODE], [0])
        stop_s, low_from_s, high_from_s, edges = RUNNING_STOP_S, 0.0, 0.0, RUNNING_EDGES
    elif high:
        bits = code_steps.bit_sources([LOW_CODE, HIGH_CODE], [0, STEP_US])
        stop_s, low_from_s, high_from_s, edges = HIGH_STOP_S, ENABLE_FROM_S, HIGH_FROM_S, ENABLE_EDGES
    else:
        bits = code_steps.bit_sources([LOW_CODE], [0])
        stop_s, low_from_s, high_from_s, edges = LOW_STOP_S, ENABLE_FROM_S, HIGH_FROM_S, ENABLE_EDGES
    fields = {
        "header": corner.header.resolve(),
        "netlist": corner.netlist.resolve(),
        "top": top.resolve(),
        "enable": ENABLE_FROM_LOW if preset is None else ENABLE_HIGH,
        "preset": "* none: EN low" if preset is None else f".include {Path(preset).resolve()}",
        "optran": "* ngspice's own operating point settings" if preset is None else NO_FALLBACK,
        "bits": "\n".join(bits),
        "stop": f"{stop_s:g}",
        "threshold": f"{corner.vdd / 2:g}",
        "low": int(low),
        "high": int(high),
        "first_edge": edges[0],
        "last_edge": edges[1],
        "low_from": f"{low_from_s:g}",
        "high_from": f"{high_from_s:g}",
    }
    return trim_bench.render(template, fields)


def read_run(log: str, corner: Corner, low: bool, high: bool) -> list:
    """Figure lines of one run, after checking its temperature, supply and reference."""
    figures = spice_run.parse_figures(log)
    for name, wanted in (("temp_seen", corner.temp), ("vdd_seen", corner.vdd), ("vref_seen", corner.vref)):
        seen = spice_run.figure(figures, name)
        if abs(seen - wanted) > 1e-3:
            raise BenchError(f"{name} is {seen:g}, not {wanted:g}")
    lines = []
    for name, wanted in (("f_low_mhz", low), ("f_high_mhz", high)):
        if wanted:
            value = spice_run.figure(figures, name)
            if value <= 0:
                raise spice_run.FigureError(f"{name} is not positive: {value}")
            lines.append(spice_run.format_figure(name, value))
        elif name in figures:
            raise BenchError(f"{name} was printed by a run that does not measure it")
    return lines


def run_from_running_macro(corner: Corner, running_deck: str, enable_deck, stem: str, label: str):
    """Run running_deck; where its operating point fails, run enable_deck() from EN low.

    Returns the run that counts. Any other failure of the first run stops the bench.
    """
    path = corner.folder / f"{stem}_running.sp"
    path.write_text(running_deck)
    result = spice_run.run_ngspice(path, path.with_suffix(".log"), check=False)
    if not trim_bench.OP_FAILED.search(result.log):
        spice_run.check_run(result, str(path.with_suffix(".log")))
        print(f"{label}: started from the running macro, {result.cpu_s:.1f} s of CPU", flush=True)
        return result
    print(f"{label}: no operating point of the running macro, started from EN low", flush=True)
    path = corner.folder / f"{stem}.sp"
    path.write_text(enable_deck())
    result = spice_run.run_ngspice(path, path.with_suffix(".log"))
    print(f"{label}: started from EN low, {result.cpu_s:.1f} s of CPU", flush=True)
    return result


def run(corner: Corner, template: Path, top: Path, low_at=(), high_at=(),
        preset: Path = PROJECT / RUNNING_START) -> list:
    for path in (template, top, preset):
        if not path.is_file():
            raise BenchError(f"not found: {path}")
    low, high = ends_at(corner.name, low_at, high_at)
    which = " and ".join(name for name, wanted in (("code 0", low), ("code 127", high)) if wanted)
    print(f"ends: corner {corner.name}, seed {corner.seed or 'none'}, {which}", flush=True)
    text = template.read_text()
    if low and high:
        path = corner.folder / "ends.sp"
        path.write_text(deck(text, corner, top, low, high))
        result = spice_run.run_ngspice(path, corner.folder / "ends.log")
        print(f"ends: started from EN low, {result.cpu_s:.1f} s of CPU", flush=True)
    else:
        result = run_from_running_macro(corner, deck(text, corner, top, low, high, preset),
                                        lambda: deck(text, corner, top, low, high), "ends", "ends")
    return read_run(result.log, corner, low, high)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Trim range ends at one signoff corner and sample")
    parser.add_argument("--root", type=Path, default=PROJECT, help="project root holding the template and top level")
    parser.add_argument("--low-at", action="append", default=[], metavar="CORNER",
                        help="a corner where only code 0 is judged")
    parser.add_argument("--high-at", action="append", default=[], metavar="CORNER",
                        help="a corner where only code 127 is judged")
    options = parser.parse_args(argv)
    try:
        corner = trim_bench.corner_from(os.environ)
        lines = run(corner, options.root / TEMPLATE, options.root / TOP_LEVEL, options.low_at, options.high_at)
    except (BenchError, spice_run.SpiceError, spice_run.FigureError, ValueError, OSError) as error:
        print(f"ends: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
