"""Tests of the trim-code stimulus"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import code_steps  # noqa: E402


def test_one_lsb_step_moves_bit_zero_only():
    lines = code_steps.bit_sources([0, 1], [0, 3.8])
    assert lines[0] == "vt0 t0s 0 pwl(0 {vdd*0} 3.8u {vdd*0} 3.8001u {vdd*1})"
    for line in lines[1:]:
        assert line.endswith("pwl(0 {vdd*0})")


def test_carry_flips_every_bit_at_once():
    lines = code_steps.bit_sources([63, 64], [0, 2.0])
    for bit in range(6):
        assert f"2.0001u {{vdd*0}}" in lines[bit]
    assert "2.0001u {vdd*1}" in lines[6]


def test_bit_order_is_lsb_first():
    lines = code_steps.bit_sources([64], [0])
    assert lines[6] == "vt6 t6s 0 pwl(0 {vdd*1})"
    assert lines[0] == "vt0 t0s 0 pwl(0 {vdd*0})"


@pytest.mark.parametrize("codes,times", [
    ([0, 1], [0]),
    ([0, 1], [1, 2]),
    ([0, 1], [0, 0]),
    ([0, 128], [0, 1]),
    ([], []),
])
def test_bad_sequences_fail(codes, times):
    with pytest.raises(ValueError):
        code_steps.bit_sources(codes, times)


def test_command_line_needs_its_arguments(capsys):
    assert code_steps.main(["code_steps.py", "0,1"]) == 2
