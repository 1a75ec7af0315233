"""Ilorel trim search rule"""

import math
from dataclasses import dataclass, field
from typing import Callable

WINDOW_S = 64e-6
TARGET_COUNT = 1280
BITS = 7


@dataclass
class SearchResult:
    code: int
    count: int
    visits: list = field(default_factory=list)


def cycle_count(frequency_hz: float, window_s: float) -> int:
    """Cycles of a settled clock that a counter sees in one window."""
    if not (isinstance(frequency_hz, (int, float)) and math.isfinite(frequency_hz)) or frequency_hz <= 0:
        raise ValueError(f"frequency must be a positive finite number, got {frequency_hz!r}")
    return math.floor(frequency_hz * window_s)


def search(frequency: Callable[[int], float], window_s: float = WINDOW_S,
           target: int = TARGET_COUNT, bits: int = BITS) -> SearchResult:
    """Run the successive-approximation search and the final neighbour step.

    A bit is kept when its count is at most the target. The count of the
    code held at the end is the one taken when its last bit was kept, as
    the logic holds it; code 0 has none and is counted. The neighbour
    code + 1 is always counted again, because the logic counts it anew.
    """
    top = (1 << bits) - 1
    visits = []

    def count_at(code):
        count = cycle_count(frequency(code), window_s)
        visits.append((code, count))
        return count

    # set bits from the top down
    code = 0
    held = None
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        count = count_at(trial)
        if count <= target:
            code = trial
            held = count

    # compare with the next code up
    if held is None:
        held = count_at(code)
    if code < top:
        upper = count_at(code + 1)
        if abs(upper - target) < abs(held - target):
            code += 1
            held = upper

    return SearchResult(code=code, count=held, visits=visits)
