"""Ilorel major-carry steps command bench

Runs the carries deck (benches/carries.sp) once for the corner and sample that signoff hands
over: codes 15 16 31 32 63 64, each measured over four periods, and prints the largest step
across bits 4, 5 and 6 as step_max_pct. The run starts from the operating point of the running
macro at code 15, and from EN low where that operating point fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import code_steps  # noqa: E402
import ends_bench  # noqa: E402
import spice_run  # noqa: E402
import trim_bench  # noqa: E402
from trim_bench import BenchError, Corner  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
TEMPLATE = Path("benches/carries.sp")
TOP_LEVEL = Path("spice/ilorel.spice")
RUNNING_START = ends_bench.RUNNING_START

CODES = (15, 16, 31, 32, 63, 64)
# Each later code is measured 0.35 us after an adjacent step and 0.75 us after a jump, as in
# the codes bench; a segment lasts 0.8 us after an adjacent step and 1.2 us after a jump.
#   from EN low: code 15 settles for 1.5 us and is measured from 1.55 us (rising edges 1 to 5)
#   from the running macro: code 15 over rising edges 13 to 17 from the start, by 1.1 us down
#   to about 15.5 MHz, then the same segments from 1.15 us
ENABLE_STEPS_US = (0, 2.0, 2.8, 4.0, 4.8, 6.0)
ENABLE_STARTS_US = (1.55, 2.35, 3.55, 4.35, 5.55, 6.35)
ENABLE_EDGES = (1, 1, 1, 1, 1, 1)
ENABLE_STOP_S = 6.8e-6
RUNNING_STEPS_US = (0, 1.15, 1.95, 3.15, 3.95, 5.15)
RUNNING_STARTS_US = (0, 1.5, 2.7, 3.5, 4.7, 5.5)
RUNNING_EDGES = (13, 1, 1, 1, 1, 1)
RUNNING_STOP_S = 5.95e-6


def deck(template: str, corner: Corner, top: Path, preset=None) -> str:
    """The deck of one run, from the running macro's operating point preset, or from EN low."""
    if preset is None:
        steps, starts, edges, stop_s = ENABLE_STEPS_US, ENABLE_STARTS_US, ENABLE_EDGES, ENABLE_STOP_S
    else:
        steps, starts, edges, stop_s = RUNNING_STEPS_US, RUNNING_STARTS_US, RUNNING_EDGES, RUNNING_STOP_S
    fields = {
        "header": corner.header.resolve(),
        "netlist": corner.netlist.resolve(),
        "top": top.resolve(),
        "enable": ends_bench.ENABLE_FROM_LOW if preset is None else ends_bench.ENABLE_HIGH,
        "preset": "* none: EN low" if preset is None else f".include {Path(preset).resolve()}",
        "optran": "* ngspice's own operating point settings" if preset is None else ends_bench.NO_FALLBACK,
        "bits": "\n".join(code_steps.bit_sources(list(CODES), list(steps))),
        "stop": f"{stop_s:g}",
        "threshold": f"{corner.vdd / 2:g}",
        "starts": " ".join(f"{value:g}" for value in starts),
        "edges": " ".join(str(value) for value in edges),
    }
    return trim_bench.render(template, fields)


def read_run(log: str, corner: Corner) -> list:
    """Figure line of one run, after checking its temperature, supply and reference."""
    figures = spice_run.parse_figures(log)
    for name, wanted in (("temp_seen", corner.temp), ("vdd_seen", corner.vdd), ("vref_seen", corner.vref)):
        seen = spice_run.figure(figures, name)
        if abs(seen - wanted) > 1e-3:
            raise BenchError(f"{name} is {seen:g}, not {wanted:g}")
    value = spice_run.figure(figures, "step_max_pct")
    if value < 0:
        raise spice_run.FigureError(f"step_max_pct is negative: {value}")
    return [spice_run.format_figure("step_max_pct", value)]


def run(corner: Corner, template: Path, top: Path, preset: Path = PROJECT / RUNNING_START) -> list:
    for path in (template, top, preset):
        if not path.is_file():
            raise BenchError(f"not found: {path}")
    print(f"carries: corner {corner.name}, seed {corner.seed or 'none'}", flush=True)
    text = template.read_text()
    result = ends_bench.run_from_running_macro(corner, deck(text, corner, top, preset),
                                               lambda: deck(text, corner, top), "carries", "carries")
    return read_run(result.log, corner)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Steps at the major carries at one signoff corner and sample")
    parser.add_argument("--root", type=Path, default=PROJECT, help="project root holding the template and top level")
    options = parser.parse_args(argv)
    try:
        corner = trim_bench.corner_from(os.environ)
        lines = run(corner, options.root / TEMPLATE, options.root / TOP_LEVEL, options.root / RUNNING_START)
    except (BenchError, spice_run.SpiceError, spice_run.FigureError, ValueError, OSError) as error:
        print(f"carries: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
