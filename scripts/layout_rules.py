"""Ilorel layout rules: the kit's latch-up tie distance and wide-metal spacings on a drawn cell

    $PYTHON_EXE scripts/layout_rules.py GDS CELL      (or: make rules GDS=... CELL=...)

Reads GDS, takes the cell CELL with everything below it as flat shapes, and measures two kinds of
rule of the SG13G2 Layout Rules (Rev. 0.4) that the project measures itself:

- LU.b, section 7.2.2 Additional Rules for Substrate and NWell Ties: max. space from any portion
  of N+Activ inside PWell to a pSD-PWell tie is 20.00 um.
- M1.e and M1.f (section 5.16 Metal1), Mn.e and Mn.f for Metal2 to Metal5 (section 5.17
  Metal(n=2-5)) and TM2.bR (section 5.25 TopMetal2, a recommended rule): min. space beside a line
  wider than a width over a parallel run of more than a length.

It prints one figure a rule as "rules.NAME = COUNT", one readable line for each violation with its
place in um, and exits with
    0  every rule measured and none violated
    1  at least one rule violated
    2  no such file, a file that is not a readable GDS, or no such cell
    3  a layer it needs can't be resolved from the kit's layer files (or PDK_ROOT is unset)
    4  the klayout Python module is missing
No figure is printed unless its rule was measured.

Layer numbers are not written here: they are looked up by name (Activ.drawing, pSD.drawing, ...)
in the kit's KLayout layer properties, which carry the Layer Table of section 2, and the metal
numbers must agree with the NET entries of the kit's stream layer map as well. Only drawing
purposes count, as in the kit's KLayout DRC deck: fill, pin and mask purposes are not checked.

What this script is and is not: it follows the kit's KLayout DRC deck (tables 5.16 Metal1,
5.17 Metaln, 5.25 TopMetal2 and 7.2 Latch-up) in what it measures but is written apart from it.
It was run on the small layouts that tests/test_layout_rules.py draws, and on no drawn cell of the
macro yet; it does not replace the kit's deck.
"""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PASS, VIOLATED, BAD_INPUT, BAD_LAYERS, NO_KLAYOUT = 0, 1, 2, 3, 4

KIT_TECH = Path("ihp-sg13g2", "libs.tech", "klayout", "tech")

# Layers by their names in the kit's layer properties, with the rule text's names for them.
LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "nSD_block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell": "PWell.drawing",
    "PWell_block": "PWell.block",
    "IND": "IND.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# LU.b, section 7.2.2 Additional Rules for Substrate and NWell Ties: 20.00 um.
LU_B_REACH = 20.0
# Sides of the polygon that stands for a circle of that radius: its corners lie on the circle,
# so its sides cut inside it by at most R (1 - cos(pi/N)), 6 nm at 20 um. A point just inside
# 20 um on a diagonal may so be flagged; a point beyond 20 um never passes.
CIRCLE_SIDES = 128

# Wide-metal spacing rules: (figure, kit rule, section, layer, wider than, run above, min. space).
# Values from the SG13G2 Layout Rules and the kit's DRC rule values (M1_e, M1_e_w, M1_e_cr, ...).
WIDE_RULES = [
    ("metal1_wide_space_violations", "M1.e", "5.16 Metal1", "Metal1", 0.30, 1.0, 0.22),
    ("metal1_very_wide_space_violations", "M1.f", "5.16 Metal1", "Metal1", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    WIDE_RULES += [
        (f"metal{_n}_wide_space_violations", f"M{_n}.e", "5.17 Metal(n=2-5)",
         f"Metal{_n}", 0.39, 1.0, 0.24),
        (f"metal{_n}_very_wide_space_violations", f"M{_n}.f", "5.17 Metal(n=2-5)",
         f"Metal{_n}", 10.0, 10.0, 0.60)]
# TM2.bR, Note 1: not checked within IND regions (the kit's deck takes IND out of the wide lines).
WIDE_RULES.append(("topmetal2_wide_space_violations", "TM2.bR", "5.25 TopMetal2", "TopMetal2",
                   5.0, 50.0, 5.0))


class RuleError(Exception):
    """A rule can't be measured; carries the exit status."""

    def __init__(self, status, message):
        super().__init__(message)
        self.status = status


def kit_tech_dir(kit=None):
    if kit:
        return Path(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError(BAD_LAYERS, "PDK_ROOT is not set, so the kit's layer files can't be found")
    return Path(root) / KIT_TECH


def read_layer_properties(path):
    """Name -> (layer, datatype) from a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(BAD_LAYERS, f"can't read the kit's layer properties {path}: {error}")
    found = {}
    for node in tree.iter():
        name, source = node.findtext("name"), node.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if not name or not match:
            continue
        number = (int(match.group(1)), int(match.group(2)))
        if found.get(name.strip(), number) != number:
            raise RuleError(BAD_LAYERS, f"{path} gives {name} two numbers")
        found[name.strip()] = number
    return found


def read_stream_map(path):
    """Metal name -> (layer, datatype) of its NET purpose in the kit's stream layer map."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(BAD_LAYERS, f"can't read the kit's stream layer map {path}: {error}")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#") and "NET" in fields[1].split(","):
            found[fields[0]] = (int(fields[2]), int(fields[3]))
    return found


def resolve_layers(kit=None):
    """(layer, datatype) of every layer in LAYERS, or RuleError(BAD_LAYERS)."""
    tech = kit_tech_dir(kit)
    properties = read_layer_properties(tech / "sg13g2.lyp")
    stream = read_stream_map(tech / "sg13g2.map")
    layers = {}
    for key, name in LAYERS.items():
        if name not in properties:
            raise RuleError(BAD_LAYERS, f"the kit's layer properties have no {name}")
        layers[key] = properties[name]
    for metal in METALS:
        if metal not in stream:
            raise RuleError(BAD_LAYERS, f"the kit's stream layer map has no {metal} NET entry")
        if stream[metal] != layers[metal]:
            raise RuleError(BAD_LAYERS, f"{metal} is {layers[metal]} in the layer properties "
                                        f"but {stream[metal]} in the stream layer map")
    return layers


def load_cell(db, gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise RuleError(BAD_INPUT, f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError for every reader failure
        raise RuleError(BAD_INPUT, f"can't read {gds} as a layout: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise RuleError(BAD_INPUT, f"{gds} has no cell {cell_name} (top cells: {tops})")
    return layout, cell


def flat_region(db, layout, cell, number):
    """Every shape of one layer in cell and below, flattened into one merged region."""
    index = layout.find_layer(db.LayerInfo(*number))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def area(box, dbu):
    """A box in um."""
    return (f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


def place(box, dbu):
    """The box of a spacing marker in um, less the 1 dbu its edge pairs were widened by."""
    return area(box.enlarged(-1, -1) if box.width() > 2 and box.height() > 2 else box, dbu)


def circle(db, radius):
    """Polygon with its corners on a circle of radius dbu, rounded inwards."""
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(db, regions, extent, dbu):
    """LU.b: the parts of N+Activ inside PWell farther than 20 um from every substrate tie.

    Derived layers as in section 4.2 Special Layer Configuration of the SG13G2 Layout Rules:
        PWell          = NOT (NWell OR PWell:block) OR PWell:drawing
        nSD            = NOT (pSD OR nSD:block) OR nSD:drawing
        N+Activ        = Activ AND nSD
        Substrate tie  = (Activ AND pSD) inside PWell
    The kit's deck grows the ties by 20 um in 0.5 um octagon steps and flags N+ areas that don't
    touch the grown ties at all; this script grows them by a circle of 20 um and flags every part
    of an N+ area beyond it, as the rule's text says ("any portion"). So an N+ strip that starts
    near a tie and runs out past 20 um fails here. The kit's deck also takes a 1 nm ring at the
    DigiSub edges out of PWell, and leaves PWell:drawing out of it; here no DigiSub is read and
    PWell:drawing counts, as section 4.2 has it.
    """
    chip = db.Region(extent)
    pwell = (chip - (regions["NWell"] + regions["PWell_block"])) + regions["PWell"]
    nsd = (chip - (regions["pSD"] + regions["nSD_block"])) + regions["nSD"]
    nplus = regions["Activ"] & nsd & pwell
    ties = regions["Activ"] & regions["pSD"] & pwell
    reach = ties.minkowski_sum(circle(db, math.floor(LU_B_REACH / dbu + 1e-9)))
    far = nplus - reach
    far.merge()
    return [f"LU.b (7.2.2): N+Activ in PWell farther than {LU_B_REACH:g} um from every "
            f"substrate tie at {area(part.bbox(), dbu)}" for part in far.each()]


def wide_space(db, regions, rule, dbu):
    """One wide-metal spacing rule, measured as the kit's deck does.

    The wide parts of a line are what survives shrinking it by half the width and growing it back:
    a line exactly as wide as the limit vanishes, so only lines wider than it count. Every edge of
    the layer closer than the space to an edge of a wide part, facing it, over a projection of at
    least the run plus 1 nm (more than the run on the 1 nm grid) is a violation; touching parts of
    one merged line are not.

    Unlike the kit's deck, shielding is off. With it on (the default of KLayout's separation
    check), the wide part of a line hides that line's own edge, so two wide lines facing each other
    are never measured: the kit's M1.e formula, run alone in KLayout 0.30.12, found no error between
    two lines 0.31 and 0.48 um wide at 0.21 um over 5 um, though it found the same gap between a
    0.31 um and a 0.2 um line. Without shielding, each pair of facing edges is measured at its own
    distance, whatever lies between them.
    """
    _, kit_rule, section, layer, width, run, space = rule
    metal = regions[layer]
    candidates = metal - regions["IND"] if kit_rule == "TM2.bR" else metal
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                   min_projection=round(run / dbu) + 1)
    # one violation a spot: the edge pairs of a place, from both sides, merge into one marker
    markers = pairs.polygons(1)
    markers.merge()
    return [f"{kit_rule} ({section}): {layer} closer than {space:g} um to a line wider than "
            f"{width:g} um over a run above {run:g} um at {place(part.bbox(), dbu)}"
            for part in markers.each()]


def measure(gds, cell_name, kit=None, out=None):
    """Measure every rule on one cell and print the figures; return the exit status."""
    out = out or sys.stdout
    try:
        import klayout.db as db
    except ImportError as error:
        raise RuleError(NO_KLAYOUT, f"the klayout Python module is missing: {error}")
    layers = resolve_layers(kit)
    layout, cell = load_cell(db, gds, cell_name)
    dbu = layout.dbu
    regions = {key: flat_region(db, layout, cell, number) for key, number in layers.items()}
    extent = cell.bbox().enlarged(1000, 1000)

    results = [("lu_b_violations", lu_b(db, regions, extent, dbu))]
    results += [(rule[0], wide_space(db, regions, rule, dbu)) for rule in WIDE_RULES]

    shapes = sum(regions[key].count() for key in LAYERS)
    print(f"rules: cell {cell_name} of {gds}, {shapes} merged shapes on the checked layers",
          file=out)
    for figure, violations in results:
        print(f"rules.{figure} = {len(violations)}", file=out)
        for line in violations:
            print(f"  {line}", file=out)
    failed = sum(1 for _, violations in results if violations)
    print(f"rules: {len(results)} rules measured, {failed} violated", file=out)
    return VIOLATED if failed else PASS


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacings of SG13G2 on one cell of a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to measure, with everything below it")
    parser.add_argument("--kit", help="the kit's KLayout tech folder "
                                      "(default $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech)")
    args = parser.parse_args(argv)
    try:
        return measure(args.gds, args.cell, args.kit)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return error.status


if __name__ == "__main__":
    sys.exit(main())
