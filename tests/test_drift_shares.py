"""Drift share tests"""

import pytest

import drift_shares
from drift_shares import ShareError

TOP = """* top
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
xbias VDD VSS VREF EN pb nb ilorel_bias
xschmitt VDD VSS EN pb nb vcap i0_add up dn ilorel_schmitt
cw_vcap vcap VSS 10f
.ends
"""


@pytest.fixture
def cells(cases):
    return (cases / "shares_cells.spice").read_text()


def heated_lines(text):
    return [line.split()[0] + " " + line.split()[-1] for line in text.splitlines() if "trise=" in line]


def test_groups_follow_the_bias_lines_and_the_resistors(cells):
    assert drift_shares.groups(cells) == ["mirrors", "resistors", "schmitt", "tcap"]


def test_only_the_group_is_heated(cells):
    assert heated_lines(drift_shares.heat(cells, "schmitt", 58)) == ["XM2 trise=58"]
    assert heated_lines(drift_shares.heat(cells, "resistors", 58)) == ["XR1 trise=58", "XR1 trise=58", "XR2 trise=58"]
    # the bias cell and every device on pb or nb, in every cell
    assert heated_lines(drift_shares.heat(cells, "mirrors", -27)) == ["XM1 trise=-27", "XM1 trise=-27", "XM1 trise=-27"]


def test_devices_outside_the_macro_are_left_alone(cells):
    heated = drift_shares.heat(cells, "tcap", 58)
    assert "XM9 out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n" in heated
    assert "XM9 X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n" in heated
    with pytest.raises(ShareError):
        drift_shares.heat(cells, "sg13g2_buf_8", 58)


def test_missing_group_is_refused(cells):
    with pytest.raises(ShareError, match="no device in group outbuf"):
        drift_shares.heat(cells, "outbuf", 58)


def test_device_heated_twice_is_refused(cells):
    with pytest.raises(ShareError, match="already"):
        drift_shares.heat(drift_shares.heat(cells, "tcap", 58), "tcap", 58)


def test_one_block_gets_its_own_supply():
    split = drift_shares.split_supply(TOP, "xschmitt")
    assert "xschmitt VDD_GROUP VSS EN pb_group nb vcap i0_add up dn ilorel_schmitt" in split
    assert "xbias VDD VSS VREF EN pb nb ilorel_bias" in split
    assert split.index("vgroup VDD_GROUP VSS {vdd_group}") < split.index(".ends")
    # pb follows the block's own supply, for the bias as for any other block
    assert split.index("vshift pb_group pb {vdd_group - vdd}") < split.index(".ends")
    assert "xbias VDD_GROUP VSS VREF EN pb_group nb ilorel_bias" in drift_shares.split_supply(TOP, "xbias")
    assert drift_shares.blocks(TOP) == ["xbias", "xschmitt"]


@pytest.mark.parametrize("top", [TOP.replace("xschmitt VDD", "xschmitt VDDA"), TOP.replace("xschmitt", "xtrig"),
                                 TOP.replace("xbias", "xschmitt")])
def test_supply_split_refuses_a_missing_or_doubled_block(top):
    with pytest.raises(ShareError):
        drift_shares.split_supply(top, "xschmitt")


def test_share_sign():
    assert drift_shares.share_pct(19.6e6, 20e6) == pytest.approx(-2.0)
    assert drift_shares.share_pct(20.4e6, 20e6) == pytest.approx(2.0)


def test_command_fails_without_a_corner(tmp_path):
    import os
    import subprocess
    import sys
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    process = subprocess.run([sys.executable, str(drift_shares.PROJECT / "scripts" / "drift_shares.py")],
                             env=clean, capture_output=True, text=True, cwd=tmp_path)
    assert process.returncode != 0
    assert "shares: FAILED" in process.stderr
