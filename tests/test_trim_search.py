"""Trim search rule tests"""

import math

import pytest

from trim_search import cycle_count, search

WINDOW_S = 64e-6


def from_counts(count):
    """A frequency whose 64 us count is count(code), half a cycle clear of either edge."""
    return lambda code: (count(code) + 0.5) / WINDOW_S


def linear_counts(offset, slope):
    return from_counts(lambda code: math.floor(offset + slope * code))


def strict_codes(frequency):
    """Codes probed in range, so a call outside 0 to 127 fails loudly."""
    def checked(code):
        assert 0 <= code <= 127, f"code {code} probed"
        return frequency(code)
    return checked


def test_count_is_floor_of_cycles_in_window():
    assert cycle_count(20.008e6, WINDOW_S) == 1280
    assert cycle_count(19.99999e6, WINDOW_S) == 1279
    assert cycle_count(20.02e6, 128e-6) == 2562


@pytest.mark.parametrize("bad", [0.0, -20e6, math.nan, math.inf, None, "20e6"])
def test_count_rejects_a_bad_frequency(bad):
    with pytest.raises(ValueError):
        cycle_count(bad, WINDOW_S)


def test_final_neighbour_step_moves_up():
    # counts 1128 + 3 x code: the bits settle on 50 (1278), and 51 (1281) is nearer;
    # a missed neighbour step gives 50, a doubled window 0, a flipped comparison 127
    result = search(strict_codes(linear_counts(1128.4, 3)))
    assert result.code == 51
    assert result.count == 1281
    assert result.visits == [(64, 1320), (32, 1224), (48, 1272), (56, 1296),
                             (52, 1284), (50, 1278), (51, 1281), (51, 1281)]


def test_doubled_window_gives_another_code():
    frequency = strict_codes(linear_counts(1128.4, 3))
    result = search(frequency, window_s=2 * WINDOW_S)
    assert result.code == 0
    assert result.visits[-2:] == [(0, 2257), (1, 2263)]


def test_target_parameter_is_used():
    result = search(strict_codes(linear_counts(1128.4, 3)), target=1250)
    assert result.code == 41
    assert result.count == 1251


def test_count_equal_to_target_keeps_the_bit():
    # 19 MHz + 16 kHz a code: code 63 counts exactly 1280 and is kept, so the
    # next trial is never 63 again; a strict comparison would recount 63 at the end
    result = search(strict_codes(lambda code: 19.0e6 + 16e3 * code))
    assert result.code == 63
    assert result.count == 1280
    assert [code for code, _ in result.visits] == [64, 32, 48, 56, 60, 62, 63, 64]


def test_lower_code_kept_when_nearer():
    counts = {code: 1279 + code - 41 for code in range(42)}
    counts.update({code: 1283 + code - 42 for code in range(42, 128)})
    result = search(strict_codes(from_counts(counts.__getitem__)))
    assert (result.code, result.count) == (41, 1279)
    assert result.visits[-1] == (42, 1283)


def test_upper_code_taken_when_nearer():
    counts = {code: 1277 + code - 41 for code in range(42)}
    counts.update({code: 1281 + code - 42 for code in range(42, 128)})
    result = search(strict_codes(from_counts(counts.__getitem__)))
    assert (result.code, result.count) == (42, 1281)


def test_tie_keeps_the_lower_code():
    counts = {code: 1239 + code for code in range(41)}
    counts.update({code: 1281 + 2 * (code - 41) for code in range(41, 128)})
    result = search(strict_codes(from_counts(counts.__getitem__)))
    assert counts[40] == 1279 and counts[41] == 1281
    assert result.code == 40


def test_top_code_has_no_neighbour():
    result = search(strict_codes(lambda code: 15e6))
    assert result.code == 127
    assert [code for code, _ in result.visits] == [64, 96, 112, 120, 124, 126, 127]


def test_code_zero_is_counted_when_no_bit_is_kept():
    result = search(strict_codes(lambda code: 25e6 + 1e3 * code))
    assert result.code == 0
    assert result.count == 1600
    assert result.visits[-2:] == [(0, 1600), (1, 1600)]


def test_search_is_repeatable():
    frequency = strict_codes(linear_counts(1128.4, 3))
    assert search(frequency) == search(frequency)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, None])
def test_a_bad_point_stops_the_search(bad):
    with pytest.raises(ValueError):
        search(lambda code: bad if code == 48 else 19.5e6 + 10e3 * code)
