"""Ilorel trim command bench"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
import trim_search  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]
TEMPLATE = Path("benches/trim_point.sp")
TOP_LEVEL = Path("spice/ilorel.spice")

TARGET_HZ = 20e6
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (0.0, 27.0, 85.0)

# four periods to settle, then six rising edges (five periods) measured
FIRST_EDGE = 5
LAST_EDGE = 10

# A point below about 16.7 MHz lacks its last edge in 0.6 us and is run again for longer.
STOP_S = 0.6e-6
LONG_STOP_S = 1.2e-6
SHORT_RUN = re.compile(r"measure\s+edge_last\s+when\(WHEN\)\s*:\s*out of interval", re.IGNORECASE)

# A point starts with EN high from the operating point of the running macro
# (benches/running_start.spice): the capacitor is preset above the upper threshold, so the
# trigger starts in its discharge phase, and the enable and run latches and the ready
# comparator are preset to the levels they hold while running, so the operating point has one
# solution. ngspice's transient fallback is turned off in the template, so an operating point
# that fails costs seconds and says so. Such a point is tried again from the operating point of
# another code, whose trim inputs step to its own code at 1 ns as the trim logic does; it is
# measured from 0.75 us after the step, as long as the codes bench waits after its largest jump.
START_CODES = (64, 0, 127)
CODE_STEP_WAIT_S = 0.75e-6
CODE_STEP_EDGES = 6

# Last resort: start with EN low, enable at 1 ns and measure from 3 us, where the
# frequency has settled to about 0.03 %. Such a point costs five times as much.
ENABLE_START = "enable"
ENABLE_MEASURE_FROM_S = 3.0e-6
ENABLE_STOP_S = 3.4e-6
OP_FAILED = re.compile(r"transient op started|operating point could not be simulated", re.IGNORECASE)

# preset of the running macro, shared with the deck benches that start with EN high
RUNNING_START = Path("benches/running_start.spice")

# Against a 5 ps step, the oscillator reads 0.2 % fast at 100 ps, 0.1 % at 50 ps and
# 0.02 % at 20 ps, where a point costs twice the CPU time of 50 ps.
STEP_S = 0.05e-9

PLACEHOLDER = re.compile(r"@([a-z0-9_]+)@")


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    vref: float
    folder: Path
    header: Path
    netlist: Path


def number_from(environment, key):
    raw = environment.get(key)
    if raw is None or raw.strip() == "":
        raise BenchError(f"{key} is not set")
    return spice_run.finite_number(raw, key, BenchError)


def corner_from(environment) -> Corner:
    """Read the corner that signoff hands to a command bench."""
    paths = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = environment.get(key, "")
        if not value:
            raise BenchError(f"{key} is not set")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise BenchError(f"{key} names no file: {paths[key]}")
    for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        if not environment.get(key):
            raise BenchError(f"{key} is not set")
    return Corner(name=environment["SIGNOFF_CORNER"],
                  process=environment["SIGNOFF_PROCESS"],
                  vdd=number_from(environment, "SIGNOFF_VDD"),
                  temp=number_from(environment, "SIGNOFF_TEMP"),
                  seed=environment.get("SIGNOFF_SEED", ""),
                  vref=number_from(environment, "SIGNOFF_VREF"),
                  folder=paths["SIGNOFF_DIR"],
                  header=paths["SIGNOFF_HEADER"],
                  netlist=paths["SIGNOFF_NETLIST"])


def code_levels(code: int, bits: int = trim_search.BITS) -> list:
    """Source values for T0 (LSB) up to the top bit."""
    if not 0 <= code < (1 << bits):
        raise ValueError(f"code {code} is outside 0 to {(1 << bits) - 1}")
    return ["{vdd}" if code >> bit & 1 else "0" for bit in range(bits)]


def render(template: str, fields: dict) -> str:
    """Fill @name@ fields; a field left over or missing is an error."""
    def substitute(match):
        name = match.group(1)
        if name not in fields:
            raise BenchError(f"template field @{name}@ has no value")
        return str(fields[name])
    return PLACEHOLDER.sub(substitute, template)


def point_deck(template: str, corner: Corner, top: Path, code: int, vdd: float, temp: float,
               stop_s: float = STOP_S, start=None, preset: Path = PROJECT / RUNNING_START) -> str:
    """Deck of one point; start is None, another code, or ENABLE_START.

    Every start but the enable start includes preset, the operating point of the running macro.
    """
    enable_start = start == ENABLE_START
    start_code = start if isinstance(start, int) else None
    measure_from, first_edge, last_edge = 0.0, FIRST_EDGE, LAST_EDGE
    if enable_start:
        measure_from, first_edge, last_edge = ENABLE_MEASURE_FROM_S, 1, 1 + LAST_EDGE - FIRST_EDGE
        stop_s = ENABLE_STOP_S
    elif start_code is not None:
        measure_from, first_edge, last_edge = CODE_STEP_WAIT_S, 1, CODE_STEP_EDGES
        stop_s = CODE_STEP_WAIT_S + stop_s * 2 / 3
    fields = {
        "header": corner.header.resolve(),
        "netlist": corner.netlist.resolve(),
        "top": top.resolve(),
        "temp": f"{temp:g}",
        "vdd": f"{vdd:g}",
        "threshold": f"{vdd / 2:g}",
        "step": f"{STEP_S:g}",
        "stop": f"{stop_s:g}",
        "enable_start": "0" if enable_start else "{vdd}",
        "measure_from": f"{measure_from:g}",
        "first_edge": first_edge,
        "last_edge": last_edge,
        "preset": "* none after an enable start" if enable_start else f".include {preset.resolve()}",
    }
    for bit, level in enumerate(code_levels(code)):
        fields[f"t{bit}"] = level
    for bit, level in enumerate(code_levels(code if start_code is None else start_code)):
        fields[f"s{bit}"] = level
    return render(template, fields)


def start_name(start) -> str:
    if start is None:
        return "plain start"
    if start == ENABLE_START:
        return "started from EN low"
    return f"started from code {start}"


def read_point(log: str, vdd: float, temp: float, vref: float) -> float:
    """Settled frequency of one point, after checking its operating point."""
    figures = spice_run.parse_figures(log)
    frequency = spice_run.figure(figures, "f_hz")
    temp_seen = spice_run.figure(figures, "temp_seen")
    vdd_seen = spice_run.figure(figures, "vdd_seen")
    vref_seen = spice_run.figure(figures, "vref_seen")
    if frequency <= 0:
        raise spice_run.FigureError(f"f_hz is not positive: {frequency}")
    if abs(temp_seen - temp) > 1e-3:
        raise BenchError(f"ran at {temp_seen} C instead of {temp} C")
    if abs(vdd_seen - vdd) > 1e-6:
        raise BenchError(f"ran at {vdd_seen} V instead of {vdd} V")
    if abs(vref_seen - vref) > 1e-6:
        raise BenchError(f"reference was {vref_seen} V instead of {vref} V")
    return frequency


def drift_conditions(trim_vdd: float, trim_temp: float) -> list:
    return [(vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES
            if not (math.isclose(vdd, trim_vdd) and math.isclose(temp, trim_temp))]


def drift_pct(frequency: float, trimmed: float) -> float:
    return (frequency / trimmed - 1) * 100


def error_pct(frequency: float, target: float = TARGET_HZ) -> float:
    return (frequency / target - 1) * 100


class PointRunner:
    """Simulates settled points one after another and remembers each result."""

    def __init__(self, corner: Corner, template: Path, top: Path, preset: Path = PROJECT / RUNNING_START):
        for path in (top, preset):
            if not path.is_file():
                raise BenchError(f"not found: {path}")
        self.corner = corner
        self.preset = preset
        self.template = template.read_text()
        self.top = top
        self.results = {}
        self.cpu_s = []
        self.plain_start = {}

    def start_codes(self, code: int, condition: tuple) -> list:
        """Codes to start from: those with a plain start here, nearest first, then the fixed ones."""
        known = sorted(self.plain_start.get(condition, []), key=lambda other: abs(other - code))
        codes = [other for other in dict.fromkeys(known[:2] + list(START_CODES)) if other != code]
        return codes + [ENABLE_START]

    def frequency(self, code: int, vdd: float, temp: float) -> float:
        key = (code, round(vdd, 6), round(temp, 6))
        if key in self.results:
            return self.results[key]
        stem = f"point_code{code}_{vdd:.2f}v_{temp:g}c".replace(".", "p")
        deck = self.corner.folder / f"{stem}.sp"
        log = self.corner.folder / f"{stem}.log"
        where = f"code {code} at {vdd:g} V and {temp:g} C"
        condition = (round(vdd, 6), round(temp, 6))
        starts = [None] + self.start_codes(code, condition)
        cpu_s = 0.0
        stop_s = STOP_S
        while True:
            deck.write_text(point_deck(self.template, self.corner, self.top, code, vdd, temp, stop_s, starts[0],
                                       self.preset))
            run = spice_run.run_ngspice(deck, log, check=False)
            cpu_s += run.cpu_s
            if OP_FAILED.search(run.log) and len(starts) > 1:
                starts.pop(0)
                print(f"trim: {where} found no operating point, {start_name(starts[0])}", flush=True)
            elif SHORT_RUN.search(run.log) and stop_s < LONG_STOP_S and starts[0] != ENABLE_START:
                print(f"trim: {where} has no edge {LAST_EDGE} in {stop_s * 1e6:g} us", flush=True)
                stop_s = LONG_STOP_S
            else:
                break
        spice_run.check_run(run, str(log))
        frequency = read_point(run.log, vdd, temp, self.corner.vref)
        self.cpu_s.append(cpu_s)
        self.results[key] = frequency
        if starts[0] is None:
            self.plain_start.setdefault(condition, []).append(code)
        print(f"trim: code {code} at {vdd:g} V and {temp:g} C gives {frequency / 1e6:.5f} MHz"
              f" ({start_name(starts[0])}, {cpu_s:.1f} s of CPU)", flush=True)
        return frequency


def run(corner: Corner, template: Path, top: Path, preset: Path = PROJECT / RUNNING_START) -> list:
    """Trim at the corner's supply and temperature, then drift; returns figure lines."""
    runner = PointRunner(corner, template, top, preset)
    print(f"trim: corner {corner.name}, process {corner.process}, seed {corner.seed or 'none'},"
          f" trimmed at {corner.vdd:g} V and {corner.temp:g} C", flush=True)

    # search at the trim condition
    result = trim_search.search(lambda code: runner.frequency(code, corner.vdd, corner.temp))
    for code, count in result.visits:
        print(f"trim: counted code {code}: {count} cycles", flush=True)
    trimmed = runner.frequency(result.code, corner.vdd, corner.temp)
    print(f"trim: code {result.code} chosen, {trimmed / 1e6:.5f} MHz", flush=True)

    # measure drift at every other supply and temperature
    drifts = []
    for vdd, temp in drift_conditions(corner.vdd, corner.temp):
        drifts.append(drift_pct(runner.frequency(result.code, vdd, temp), trimmed))

    lines = [f"code = {result.code}",
             spice_run.format_figure("f_trim_mhz", trimmed / 1e6),
             spice_run.format_figure("error_pct", error_pct(trimmed))]
    lines += [spice_run.format_figure("drift_pct", value) for value in drifts]
    lines.append(spice_run.format_figure("point_cpu_s", sum(runner.cpu_s) / len(runner.cpu_s)))
    return lines


def command(label: str, about: str, run_corner, errors: tuple, argv=None) -> int:
    """Run one corner's command bench from signoff's environment and print its figure lines."""
    parser = argparse.ArgumentParser(description=about)
    parser.add_argument("--root", type=Path, default=PROJECT, help="project root holding the template and top level")
    options = parser.parse_args(argv)
    try:
        corner = corner_from(os.environ)
        lines = run_corner(corner, options.root / TEMPLATE, options.root / TOP_LEVEL, options.root / RUNNING_START)
    except (BenchError, spice_run.SpiceError, spice_run.FigureError, ValueError, OSError) + errors as error:
        print(f"{label}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


def main(argv=None) -> int:
    return command("trim", "Trim search and drift at one signoff corner", run, (), argv)


if __name__ == "__main__":
    sys.exit(main())
