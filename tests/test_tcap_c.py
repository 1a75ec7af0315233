"""Tests of the tcap_c bench's measure: the capacitance it reads from a current ramp

Each test runs the bench deck in ngspice on a stand-in cell (tests/cases/tcap_stand_in.spice)
whose capacitance is known, with the parameters that signoff would give at the typical corner.
"""

import re
import shutil
import subprocess

import pytest

from conftest import PROJECT

DECK = PROJECT / "benches" / "tcap_c.sp"
FIGURE = re.compile(r"^ctot_pf = (\S*)\s*$", re.MULTILINE)


def run_bench(tmp_path, cases, cval, rleak="1e12"):
    """Run the bench on the stand-in; return ngspice's exit status and output."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    body = DECK.read_text().splitlines()[1:]  # the title line is the deck's own
    deck = tmp_path / "tcap_c.sp"
    deck.write_text("\n".join(
        ["* tcap_c on a stand-in cell",
         ".param vdd=1.2 vref=0.6",
         f".param cval={cval} rleak={rleak}",
         f".include {cases / 'tcap_stand_in.spice'}"] + body) + "\n")
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                          timeout=120, cwd=tmp_path)
    return done.returncode, done.stdout + done.stderr


def figure(text):
    values = FIGURE.findall(text)
    assert len(values) == 1, f"ctot_pf printed {len(values)} times:\n{text}"
    return float(values[0])


@pytest.mark.parametrize("cval, expected", [("2p", 2.0), ("1p", 1.0)])
def test_known_capacitance(tmp_path, cases, cval, expected):
    status, text = run_bench(tmp_path, cases, cval)
    assert status == 0, text
    assert figure(text) == pytest.approx(expected, rel=0.01)


def test_no_ramp_gives_no_figure(tmp_path, cases):
    # a 1 kohm shunt holds vcap at 20 mV, so the ramp never crosses its levels: the measure must
    # not print a number that signoff could judge
    status, text = run_bench(tmp_path, cases, "2p", rleak="1k")
    values = FIGURE.findall(text)
    assert not any(re.fullmatch(r"[-+0-9.eE]+", v) for v in values), text
