"""Tests of the layout rule script: each draws its own small layouts at the limits of a rule"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

# Imported at the top on purpose: without the klayout module these tests fail, they never skip.
import klayout.db as db

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "scripts"))

import layout_rules  # noqa: E402

SCRIPT = PROJECT / "scripts" / "layout_rules.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# GDS layer and datatype from the Layer Table (section 2) of the SG13G2 Layout Rules, written out
# here on their own, so that a layer the script looks up or uses wrongly shows in the figures.
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

FIGURES = ["lu_b_violations"] + [
    f"metal{n}_{kind}_space_violations" for n in range(1, 6) for kind in ("wide", "very_wide")
] + ["topmetal2_wide_space_violations"]


def draw(folder, shapes, name="case", cell="top"):
    """Write one cell of boxes (layer, (x1, y1, x2, y2) in um) to a GDS file at 1 nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def measure(path, capsys, cell="top", kit=KIT):
    """Run the script in this interpreter: (exit status, figures, printed text)."""
    status = layout_rules.main([str(path), cell, "--kit", str(kit)])
    text = capsys.readouterr().out
    figures = {}
    for name, value in re.findall(r"^rules\.(\w+) = (\d+)$", text, re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = int(value)
    return status, figures, text


def violated(figures):
    assert sorted(figures) == sorted(FIGURES), "every rule prints exactly one figure"
    return {name for name, value in figures.items() if value}


def beside(layer, width, space, run, neighbour):
    """A line of width beside a narrow line at space, over a parallel run from y = 0."""
    length = run + 10
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour, run))]


def test_kit_layers_resolve_to_the_layer_table():
    layers = layout_rules.resolve_layers(KIT)
    assert layers["Activ"] == ACTIV
    assert layers["nSD"] == NSD
    assert layers["PWell"] == PWELL
    assert layers["nSD_block"] == NSD_BLOCK
    assert layers["pSD"] == PSD
    assert layers["NWell"] == NWELL
    assert layers["PWell_block"] == PWELL_BLOCK
    assert layers["IND"] == IND
    for n, number in METAL.items():
        assert layers[f"Metal{n}"] == number
    assert layers["TopMetal2"] == TOPMETAL2


def test_clean_cell_prints_every_figure_at_zero(tmp_path, capsys):
    gds = draw(tmp_path, [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.3, -0.3, 1.3, 1.3)),
                          (ACTIV, (5, 0, 6, 1))] + beside(METAL[1], 0.31, 0.22, 1.1, 0.2))
    status, figures, _ = measure(gds, capsys)
    assert status == 0
    assert violated(figures) == set()


# Metal1, M1.e: 0.22 um beside a line wider than 0.3 um over a run above 1 um.
@pytest.mark.parametrize("width,space,run,fails", [
    (0.31, 0.21, 1.1, True),
    (0.31, 0.22, 1.1, False),   # at the space
    (0.30, 0.21, 1.1, False),   # a 0.30 um line is not wide
    (0.31, 0.21, 1.0, False),   # a run of exactly 1 um is not above 1 um
    (0.31, 0.11, 1.1, True),
])
def test_metal1_wide_space(tmp_path, capsys, width, space, run, fails):
    gds = draw(tmp_path, beside(METAL[1], width, space, run, 0.2))
    status, figures, text = measure(gds, capsys)
    assert violated(figures) == ({"metal1_wide_space_violations"} if fails else set())
    assert status == (1 if fails else 0)
    if fails:
        assert figures["metal1_wide_space_violations"] == 1
        assert "M1.e (5.16 Metal1): Metal1 closer than 0.22 um" in text
        assert f"x 0.310 to {0.31 + space:.3f}, y 0.000 to" in text


def test_metal1_two_wide_lines_facing(tmp_path, capsys):
    gds = draw(tmp_path, [(METAL[1], (0, 0, 0.31, 5)), (METAL[1], (0.52, 0, 1.0, 5))])
    status, figures, _ = measure(gds, capsys)
    assert status == 1
    assert violated(figures) == {"metal1_wide_space_violations"}
    assert figures["metal1_wide_space_violations"] == 1


def test_metal1_run_counts_only_the_overlap(tmp_path, capsys):
    # the neighbour is 4 um long but overlaps the wide line over 1.0 um, then 1.1 um
    for start, fails in ((4.0, False), (3.9, True)):
        gds = draw(tmp_path, [(METAL[1], (0, 0, 0.31, 5)), (METAL[1], (0.52, start, 0.72, 8))])
        status, figures, _ = measure(gds, capsys)
        assert violated(figures) == ({"metal1_wide_space_violations"} if fails else set())


# Metal2 to Metal5, Mn.e: 0.24 um beside a line wider than 0.39 um over a run above 1 um.
@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("width,space,run,fails", [
    (0.40, 0.23, 1.1, True),
    (0.40, 0.24, 1.1, False),
    (0.39, 0.23, 1.1, False),
    (0.40, 0.23, 1.0, False),
])
def test_metaln_wide_space(tmp_path, capsys, n, width, space, run, fails):
    gds = draw(tmp_path, beside(METAL[n], width, space, run, 0.2))
    status, figures, text = measure(gds, capsys)
    assert violated(figures) == ({f"metal{n}_wide_space_violations"} if fails else set())
    assert status == (1 if fails else 0)
    if fails:
        assert f"M{n}.e (5.17 Metal(n=2-5)): Metal{n} closer than 0.24 um" in text


# M1.f and Mn.f: 0.6 um beside a line wider than 10 um over a run above 10 um.
@pytest.mark.parametrize("n", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width,space,run,fails", [
    (10.01, 0.59, 10.1, True),
    (10.01, 0.60, 10.1, False),
    (10.00, 0.59, 10.1, False),
    (10.01, 0.59, 10.0, False),
    (10.01, 0.30, 10.1, True),
])
def test_very_wide_space(tmp_path, capsys, n, width, space, run, fails):
    status, figures, _ = measure(draw(tmp_path, beside(METAL[n], width, space, run, 0.2)), capsys)
    assert violated(figures) == ({f"metal{n}_very_wide_space_violations"} if fails else set())
    assert status == (1 if fails else 0)


# TopMetal2, TM2.bR: 5 um beside a line wider than 5 um over a run above 50 um, not within IND.
@pytest.mark.parametrize("width,space,run,fails", [
    (5.01, 4.99, 50.1, True),
    (5.01, 5.00, 50.1, False),
    (5.00, 4.99, 50.1, False),
    (5.01, 4.99, 50.0, False),
    (5.01, 2.50, 50.1, True),
])
def test_topmetal2_wide_space(tmp_path, capsys, width, space, run, fails):
    status, figures, _ = measure(draw(tmp_path, beside(TOPMETAL2, width, space, run, 2.0)), capsys)
    assert violated(figures) == ({"topmetal2_wide_space_violations"} if fails else set())
    assert status == (1 if fails else 0)


def test_topmetal2_not_checked_within_ind(tmp_path, capsys):
    shapes = beside(TOPMETAL2, 5.01, 4.99, 50.1, 2.0) + [(IND, (-1, -1, 6, 61))]
    status, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert status == 0
    assert violated(figures) == set()


# LU.b: every part of N+Activ in PWell within 20 um of a substrate tie, (Activ AND pSD) in PWell.
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.3, -0.3, 1.3, 1.3))]


@pytest.mark.parametrize("nplus,fails", [
    ((10, 0, 20.9, 1), False),    # its far end 19.9 um from the tie
    ((10, 0, 21.5, 1), True),     # its far end 20.5 um from the tie
    ((14, 14, 15, 15), False),    # far corner 14 * sqrt(2) = 19.8 um away
    ((15, 15, 16, 16), True),     # far corner 15 * sqrt(2) = 21.2 um away
    ((40, 0, 41, 1), True),
])
def test_lu_b_distance(tmp_path, capsys, nplus, fails):
    status, figures, text = measure(draw(tmp_path, TIE + [(ACTIV, nplus)]), capsys)
    assert violated(figures) == ({"lu_b_violations"} if fails else set())
    assert status == (1 if fails else 0)
    if nplus == (10, 0, 21.5, 1):
        assert "LU.b (7.2.2): N+Activ in PWell farther than 20 um" in text
        assert "x 21.000 to 21.500, y 0.000 to 1.000 um" in text


def test_lu_b_nplus_inside_nwell_needs_no_tie(tmp_path, capsys):
    shapes = TIE + [(ACTIV, (100, 0, 101, 1)), (NWELL, (99, -1, 102, 2))]
    status, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert status == 0
    assert violated(figures) == set()


def test_lu_b_nplus_without_any_tie(tmp_path, capsys):
    status, figures, _ = measure(draw(tmp_path, [(ACTIV, (0, 0, 1, 1))]), capsys)
    assert status == 1
    assert violated(figures) == {"lu_b_violations"}


def test_lu_b_pplus_inside_nwell_is_no_tie(tmp_path, capsys):
    shapes = TIE + [(NWELL, (-2, -2, 3, 3)), (ACTIV, (10, 0, 11, 1))]
    status, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert status == 1
    assert violated(figures) == {"lu_b_violations"}


def test_lu_b_pplus_is_not_nplus(tmp_path, capsys):
    # a P+ area far from the tie, in PWell, is itself a tie and needs none
    shapes = TIE + [(ACTIV, (50, 0, 51, 1)), (PSD, (49.7, -0.3, 51.3, 1.3))]
    status, figures, _ = measure(draw(tmp_path, shapes), capsys)
    assert status == 0
    assert violated(figures) == set()


def test_hierarchy_is_flattened_and_only_the_named_cell_counts(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 0.2, 1.1))
    top = layout.create_cell("top")
    top.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 0.4, 5))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0.63, 0))))
    other = layout.create_cell("other")
    other.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 0.4, 5))
    other.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0.64, 0))))
    gds = tmp_path / "hierarchy.gds"
    layout.write(str(gds))
    status, figures, _ = measure(gds, capsys, cell="top")
    assert status == 1 and violated(figures) == {"metal2_wide_space_violations"}
    status, figures, _ = measure(gds, capsys, cell="other")
    assert status == 0 and violated(figures) == set()
    status, figures, _ = measure(gds, capsys, cell="line")
    assert status == 0 and violated(figures) == set()


# Inputs that can't be measured: a status of their own, and no figure at all.
def garbled(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    if name == "text":
        path.write_text("Ilorel layout\n")
    elif name == "empty":
        path.write_bytes(b"")
    elif name == "truncated":
        whole = draw(tmp_path, beside(METAL[1], 0.31, 0.21, 1.1, 0.2), name="whole").read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("name", ["missing", "text", "empty", "truncated"])
def test_missing_or_garbled_input_fails(tmp_path, capsys, name):
    status, figures, _ = measure(garbled(tmp_path, name), capsys)
    assert status == layout_rules.BAD_INPUT == 2
    assert figures == {}


def test_no_such_cell_fails(tmp_path, capsys):
    status, figures, _ = measure(draw(tmp_path, TIE), capsys, cell="ilorel")
    assert status == 2
    assert figures == {}


def test_kit_without_layer_files_fails(tmp_path, capsys):
    status, figures, _ = measure(draw(tmp_path, TIE), capsys, kit=tmp_path / "nokit")
    assert status == layout_rules.BAD_LAYERS == 3
    assert figures == {}


@pytest.mark.parametrize("file,old,new", [
    ("sg13g2.lyp", "<name>pSD.drawing</name>", "<name>pSD.other</name>"),
    ("sg13g2.lyp", "<name>TopMetal2.drawing</name>", "<name>TopMetal2.other</name>"),
    ("sg13g2.map", "Metal3           NET,SPNET,PIN,LEFPIN,VIA     30",
                   "Metal3           NET,SPNET,PIN,LEFPIN,VIA     31"),
])
def test_layer_entry_that_cannot_be_resolved_fails(tmp_path, capsys, file, old, new):
    kit = tmp_path / "kit"
    kit.mkdir()
    for name in ("sg13g2.lyp", "sg13g2.map"):
        text = (KIT / name).read_text()
        if name == file:
            assert old in text
            text = text.replace(old, new)
        (kit / name).write_text(text)
    gds = draw(tmp_path, TIE)
    assert measure(gds, capsys, kit=kit)[0] == 3
    (kit / file).write_text((KIT / file).read_text())
    assert measure(gds, capsys, kit=kit)[0] == 0


def run_script(args, env):
    return subprocess.run([sys.executable, str(SCRIPT)] + args, capture_output=True, text=True,
                          env=env, cwd=PROJECT, timeout=120)


def test_command_line(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    bad = draw(tmp_path, beside(METAL[1], 0.31, 0.21, 1.1, 0.2), name="bad")
    good = draw(tmp_path, beside(METAL[1], 0.31, 0.22, 1.1, 0.2), name="good")
    result = run_script([str(bad), "top"], env)
    assert result.returncode == 1
    assert "rules.metal1_wide_space_violations = 1" in result.stdout
    result = run_script([str(good), "top"], env)
    assert result.returncode == 0
    assert "rules.metal1_wide_space_violations = 0" in result.stdout
    assert run_script([str(good)], env).returncode == 2
    env.pop("PDK_ROOT")
    result = run_script([str(good), "top"], env)
    assert result.returncode == 3 and "rules." not in result.stdout


def test_missing_klayout_module_fails(tmp_path):
    # a klayout package that can't be imported, ahead of the real one on the path
    (tmp_path / "klayout").mkdir()
    (tmp_path / "klayout" / "__init__.py").write_text("raise ImportError('no klayout here')\n")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PYTHONPATH=str(tmp_path))
    good = draw(tmp_path, TIE, name="good")
    result = run_script([str(good), "top"], env)
    assert result.returncode == layout_rules.NO_KLAYOUT == 4
    assert "rules." not in result.stdout
