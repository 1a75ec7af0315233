"""ngspice runs and figure parsing"""

import math
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

# ngspice exits 0 after most of these, so the log is the only witness. A transient op
# is what ngspice falls back to when no DC operating point is found, and is refused.
FAILURE_PATTERNS = [
    re.compile(r"^\s*(error|fatal)\b(?!\s*=)", re.IGNORECASE | re.MULTILINE),
    re.compile(r"\bfailed!"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"interrupted due to error", re.IGNORECASE),
    re.compile(r"no such (vector|command)", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"^\s*undefined parameter", re.IGNORECASE | re.MULTILINE),
    re.compile(r"unable to (open input file|find definition of model)", re.IGNORECASE),
    re.compile(r"could not find include file", re.IGNORECASE),
    re.compile(r"too (few|many) parameters for subcircuit", re.IGNORECASE),
    # a preset on a node that is not there is only a warning, and the point starts unpreset
    re.compile(r"IC on non-existent node", re.IGNORECASE),
]


class SpiceError(RuntimeError):
    pass


class FigureError(ValueError):
    pass


@dataclass
class RunResult:
    log: str
    cpu_s: float
    returncode: int = 0


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)


def used_transient_op(text: str) -> bool:
    return bool(TRANSIENT_OP.search(text))


# the two lines with which ngspice reports a failed measure, naming it
FAILED_MEASURE = [
    re.compile(r"^\s*error:\s*measure\s+(\w+)\s", re.IGNORECASE),
    re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*\bfailed!\s*$", re.IGNORECASE),
]


def failed_measure(line: str):
    """The measure that a failure line names, or None for any other line."""
    for pattern in FAILED_MEASURE:
        match = pattern.search(line)
        if match:
            return match.group(1).lower()
    return None


def check_log(text: str, source: str = "ngspice log", allow_transient_op: bool = False,
              may_fail=()) -> None:
    """Raise SpiceError when the log shows a failed run.

    A transient op is refused unless allowed: it can leave a node floating or unsettled.
    A failed measure is allowed only when may_fail names it, as a bench's may_fail does.
    """
    allowed = {name.lower() for name in may_fail}
    patterns = FAILURE_PATTERNS if allow_transient_op else FAILURE_PATTERNS + [TRANSIENT_OP]
    for pattern in patterns:
        for match in pattern.finditer(text):
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            line = text[start:end if end >= 0 else len(text)].strip()
            if allowed and failed_measure(line) in allowed:
                continue
            raise SpiceError(f"{source}: {line}")


def run_ngspice(deck: Path, log: Path, check: bool = True, ngspice: str = "ngspice") -> RunResult:
    """Run one deck in batch mode beside itself, keep its log and CPU time.

    With check false the exit code and log are returned unread, for a caller
    that retries on some failures and must then call check_run itself.
    """
    deck = Path(deck)
    log = Path(log)
    before = children_cpu_s()
    with open(log, "w") as handle:
        process = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent,
                                 stdin=subprocess.DEVNULL, stdout=handle,
                                 stderr=subprocess.STDOUT)
    cpu_s = children_cpu_s() - before
    result = RunResult(log=log.read_text(errors="replace"), cpu_s=cpu_s, returncode=process.returncode)
    if check:
        check_run(result, str(log))
    return result


def check_run(result: RunResult, source: str) -> None:
    """Raise SpiceError for a non-zero exit or a log that shows a failed run."""
    check_log(result.log, source)
    if result.returncode != 0:
        raise SpiceError(f"{source}: ngspice exited with {result.returncode}")


def parse_figures(text: str) -> dict:
    """Collect every 'name = value' line as name -> list of raw value strings."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def figure(figures: dict, name: str) -> float:
    """One finite number printed exactly once under name."""
    values = figures.get(name)
    if not values:
        raise FigureError(f"figure {name} was not printed")
    if len(values) > 1:
        raise FigureError(f"figure {name} was printed {len(values)} times")
    return finite_number(values[0], f"figure {name}", FigureError)


def finite_number(raw: str, label: str, error=FigureError) -> float:
    """raw as a finite float, or error naming label."""
    try:
        value = float(raw)
    except ValueError:
        raise error(f"{label} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise error(f"{label} is not finite: {raw!r}")
    return value


def format_figure(name: str, value: float) -> str:
    return f"{name} = {value:.6g}"
