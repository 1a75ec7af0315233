"""Draw the analog core cells of Ilorel with the kit's PCells: the timing capacitor cell ilorel_tcap

    $PYTHON_EXE scripts/draw_core.py OUTDIR        (or: make layout)

Writes OUTDIR/ilorel_tcap.gds. Every transistor and capacitor is a PCell of the kit's SG13_dev
library, placed one at a time with string parameters; the script only adds gate contacts, wires,
vias, guard rings and labels around them. Sizes follow xschem/ilorel_tcap.sch.

Plan of the cell (um; y grows upwards):
    - one row of devices at y = 0, NMOS on the left in a ptap ring, PMOS on the right in an NWell
      with an ntap ring; every source, drain and gate leaves its device upwards on a Metal1 line;
    - above the rows a channel of horizontal Metal2 buses, one a net; each Metal1 line ends on its
      net's bus with one Via1, so lines never cross one another;
    - above the channel the 2 x 2 array of cap_cmim units (bottom plate Metal5 on VSS, top plate
      TopMetal1 on vcap).
The rings' top sides, which the Metal1 lines cross, are diffusion and implant without contacts;
their other three sides carry contacts and Metal1.

The helpers (place_device, gate_contact, guard_ring, via, via_stack, wire, label) take um and know
nothing of this cell, so the Schmitt trigger cell can be drawn with them in this script.
"""

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402  (the klayout module's pya, which the kit's PCells import)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# GDS numbers from the kit's layer table (sg13g2.lyp); pin purpose 2.
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
     "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
     "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# via size, via space, enclosure by the metal below and above (Via1/Vn: V1.a, V1.b, 0.05 end cap on
# every side; TopVia1: TV1.a, TV1.b, TV1.c, TV1.d)
VIA_RULE = {"Via1": (0.19, 0.22, 0.06, 0.06), "Via2": (0.19, 0.22, 0.06, 0.06),
            "Via3": (0.19, 0.22, 0.06, 0.06), "Via4": (0.19, 0.22, 0.06, 0.06),
            "TopVia1": (0.42, 0.42, 0.10, 0.42)}
BUS_W = 0.34      # Metal2 bus: encloses a Via1 by 0.075, narrower than the 0.39 of Mn.e
BUS_PITCH = 0.90  # 0.56 between buses (Mn.b 0.21), to halve their coupling
LINE_W = 0.16     # Metal1 line as wide as the PCells' source and drain strips (M1.a)


class Cell:
    """A top cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*L[layer])).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place_device(top, pcell, params, x, y):
    """Place one SG13_dev PCell at (x, y); return what the wiring needs, in the top cell's um.

    strips: centre x of each source/drain Metal1 strip, left to right (they alternate S, D, S ...)
    gates: (x0, x1) of each gate finger; active: (x0, y0, x1, y1) of the device's Activ.
    """
    variant = top.layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"draw_core: the kit has no PCell {pcell}")
    top.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
    ly = top.layout

    def boxes(layer):
        index = ly.find_layer(*L[layer])
        if index is None:
            return []
        return [s.dbox.moved(x, y) for s in variant.each_shape(index) if s.is_box()]

    active = pya.DBox()
    for b in boxes("Activ"):
        active += b
    strips = sorted({round(b.center().x, 3) for b in boxes("Metal1")
                     if b.height() > b.width()})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes("GatPoly")})
    return {"strips": strips, "gates": gates,
            "active": (active.left, active.bottom, active.right, active.top)}


def gate_contact(top, dev):
    """Tie every gate finger of dev with a poly bar above its Activ, contacted left of the Activ.

    The bar starts 0.10 above the Activ (Gat.d 0.07), the contact sits 0.34 left of the Activ and
    0.17 above it (Cnt.e 0.14) with 0.07 of poly around it (Cnt.d). Returns the contact's centre,
    from which the gate's Metal1 line starts.
    """
    ax0, _, _, ay1 = dev["active"]
    cx, cy = ax0 - 0.42, ay1 + 0.25
    top.box("GatPoly", cx - 0.15, ay1 + 0.10, dev["gates"][-1][1], ay1 + 0.40)
    top.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    top.box("Metal1", cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13)
    return cx, cy


def via(top, name, x, y, nx=1, ny=1):
    """An nx by ny array of one via layer centred at (x, y), with its pads below and above."""
    size, space, below, above = VIA_RULE[name]
    pitch = size + space
    wx, wy = (nx - 1) * pitch + size, (ny - 1) * pitch + size
    for i in range(nx):
        for j in range(ny):
            vx, vy = x - wx / 2 + i * pitch, y - wy / 2 + j * pitch
            top.box(name, vx, vy, vx + size, vy + size)
    k = VIAS.index(name)
    top.box(METALS[k], x - wx / 2 - below, y - wy / 2 - below, x + wx / 2 + below, y + wy / 2 + below)
    top.box(METALS[k + 1], x - wx / 2 - above, y - wy / 2 - above,
            x + wx / 2 + above, y + wy / 2 + above)


def via_stack(top, bottom, upper, x, y, nx=2, ny=2):
    """Vias from metal bottom up to metal upper at one place, each level an nx by ny array."""
    for k in range(METALS.index(bottom), METALS.index(upper)):
        via(top, VIAS[k], x, y, nx, ny)


def wire(top, layer, points, width):
    """A Manhattan path of boxes through points (x, y), width um wide, square ends."""
    h = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire: {points} is not Manhattan")
        top.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def guard_ring(top, x0, y0, x1, y1, kind, crossings=(), width=0.62):
    """A substrate (kind 'ptap') or NWell (kind 'ntap') tie ring around the box x0..x1, y0..y1.

    Activ 0.62 wide with one row of contacts at 0.36 pitch (Cnt.b 0.18 apart) under 0.50 of Metal1
    on the left, bottom and right sides. The top side is crossed by the devices' Metal1 lines, whose
    (x0, x1) are given in crossings: there it gets a contact under a small Metal1 island (0.26 by
    0.40, above M1.d's 0.09 um2) wherever one fits 0.2 from every line, so no part of its Activ is
    farther than LU.d's 6 um from a contact. A ptap ring gets pSD 0.03 around its Activ (pSD.c1);
    an ntap ring gets an NWell 0.50 beyond its Activ (NW.e 0.24), which the PMOS inside share.
    """
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1), (x0, oy0, x1, y0), (x0, y1, x1, oy1)]
    for b in sides:
        top.box("Activ", *b)
        if kind == "ptap":
            top.box("pSD", b[0] - 0.03, b[1] - 0.03, b[2] + 0.03, b[3] + 0.03)
    if kind == "ntap":
        top.box("NWell", ox0 - 0.5, oy0 - 0.5, ox1 + 0.5, oy1 + 0.5)
    m = (width - 0.50) / 2

    def contact(cx, cy):
        top.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    # left and right sides over the full height, the bottom between them, one Metal1 U
    top.box("Metal1", ox0 + m, oy0 + m, x0 - m, oy1 - m)
    top.box("Metal1", x1 + m, oy0 + m, ox1 - m, oy1 - m)
    top.box("Metal1", ox0 + m, oy0 + m, ox1 - m, y0 - m)
    for centre, lo, hi, vertical in (((ox0 + x0) / 2, oy0, oy1, True),
                                     ((x1 + ox1) / 2, oy0, oy1, True),
                                     ((oy0 + y0) / 2, x0, x1, False)):
        n = int((hi - lo - 0.5) // 0.36)
        start = (lo + hi) / 2 - (n - 1) * 0.36 / 2
        for i in range(n):
            c = start + i * 0.36
            contact(centre, c) if vertical else contact(c, centre)
    # top side: contacts between the crossing lines
    cy = (y1 + oy1) / 2
    blocked = sorted(crossings)
    cx = x0 + 0.30
    while cx <= x1 - 0.30:
        if all(cx + 0.13 + 0.2 <= a or cx - 0.13 - 0.2 >= b for a, b in blocked):
            contact(cx, cy)
            top.box("Metal1", cx - 0.13, cy - 0.20, cx + 0.13, cy + 0.20)
            cx += 0.26 + 0.22
        else:
            cx += 0.02
    return ox0, oy0, ox1, oy1


def label(top, layer, text, x, y):
    """A port: text on the metal's pin purpose, over a small pin box, in the top cell."""
    number = (L[layer][0], 2)
    shapes = top.cell.shapes(top.layout.layer(*number))
    shapes.insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    shapes.insert(pya.DText(text, pya.DTrans(x, y)))


class Channel:
    """Horizontal Metal2 buses, one a net, the first at y0; Metal1 lines end on them.

    A bus runs only over the lines that it joins (and to x_port for a port, where its label goes),
    so the buses overlap, and couple to one another, no more than their nets need; finish() draws
    them once every line is dropped.
    """

    def __init__(self, top, nets, y0):
        self.top = top
        self.y = {net: y0 + i * BUS_PITCH + BUS_W / 2 for i, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.top_y = y0 + (len(nets) - 1) * BUS_PITCH + BUS_W
        self.lines = []  # (x0, x1) of every Metal1 line dropped onto a bus

    def drop(self, net, x, y_from, width=LINE_W):
        """A Metal1 line from (x, y_from) up to net's bus, joined to it by one Via1."""
        y = self.y[net]
        self.top.box("Metal1", x - width / 2, y_from, x + width / 2, y)
        self.lines.append((x - width / 2, x + width / 2))
        self.xs[net].append(x)
        via(self.top, "Via1", x, y)

    def finish(self, ports, x_port):
        """Draw every bus; a port's bus reaches x_port, where its label sits."""
        for net, xs in self.xs.items():
            if not xs:
                raise ValueError(f"bus {net} joins nothing")
            x0 = min(xs + [x_port]) if net in ports else min(xs)
            y = self.y[net]
            self.top.box("Metal2", x0 - 0.3, y - BUS_W / 2, max(xs) + 0.3, y + BUS_W / 2)
            if net in ports:
                label(self.top, "Metal2", net, x_port, y)

    def connect(self, dev, strip_nets, gate_net):
        """Every strip of dev to its net (a list, left to right) and its gates to gate_net."""
        if len(strip_nets) != len(dev["strips"]):
            raise ValueError(f"{len(dev['strips'])} strips, {len(strip_nets)} nets given")
        y_from = dev["active"][1] + 0.1
        for x, net in zip(dev["strips"], strip_nets):
            self.drop(net, x, y_from)
        gx, gy = gate_contact(self.top, dev)
        self.drop(gate_net, gx, gy)


def draw_tcap(layout):
    """ilorel_tcap: four cap_cmim units, the Ic source and Id sink with their steering, EN reset."""
    top = Cell(layout, "ilorel_tcap")
    gap = 1.3  # Activ to the next device's Activ: its gate contact (0.57 wide) and 0.2+ each side

    # NMOS row, left to right. Sources and drains alternate along each device's strips.
    # M11, M9: the EN inverter's pull-down and the reset switch, near the EN and enb buses' ends.
    # M4 beside M6/M7: the dump diode of the charge path. M6 and M7 side by side with their
    # sources (id_add) facing, the same size and orientation, so the steered Id sees one switch.
    # M5 (three 2u fingers) between two dummy fingers of the same length with every terminal on
    # VSS, so its outer fingers see the same poly around them as its inner one.
    nmos = [("M11", {"w": "0.5u", "l": "0.13u", "ng": "1"}, ["enb", "VSS"], "EN"),
            ("M9", {"w": "1u", "l": "0.13u", "ng": "1"}, ["vcap", "VSS"], "enb"),
            ("M4", {"w": "4u", "l": "1u", "ng": "1"}, ["icd", "VSS"], "icd"),
            ("M6", {"w": "2u", "l": "0.13u", "ng": "1"}, ["vcap", "id_add"], "dn"),
            ("M7", {"w": "2u", "l": "0.13u", "ng": "1"}, ["id_add", "idd"], "up"),
            ("DN1", {"w": "2u", "l": "2u", "ng": "1"}, ["VSS", "VSS"], "VSS"),
            ("M5", {"w": "6u", "l": "2u", "ng": "3"}, ["VSS", "id_add", "VSS", "id_add"], "nb"),
            ("DN2", {"w": "2u", "l": "2u", "ng": "1"}, ["VSS", "VSS"], "VSS")]
    # PMOS row. M1 is twenty 4u fingers (sources at both ends, drains between) with a dummy
    # finger of the same length at each end, every terminal on VDD. M2 and M3, the steering pair,
    # are two fingers each with the shared source (ic_add) in the middle, side by side in the same
    # orientation. M8 (the Id dump diode) and M10 (EN inverter pull-up) close the row.
    m1_nets = ["VDD" if i % 2 == 0 else "ic_add" for i in range(21)]
    pmos = [("M10", {"w": "1u", "l": "0.13u", "ng": "1"}, ["enb", "VDD"], "EN"),
            ("M8", {"w": "1u", "l": "1u", "ng": "1"}, ["idd", "VDD"], "idd"),
            ("M3", {"w": "8u", "l": "0.13u", "ng": "2"}, ["icd", "ic_add", "icd"], "up"),
            ("M2", {"w": "8u", "l": "0.13u", "ng": "2"}, ["vcap", "ic_add", "vcap"], "dn"),
            ("DP1", {"w": "4u", "l": "2u", "ng": "1"}, ["VDD", "VDD"], "VDD"),
            ("M1", {"w": "80u", "l": "2u", "ng": "20"}, m1_nets, "pb"),
            ("DP2", {"w": "4u", "l": "2u", "ng": "1"}, ["VDD", "VDD"], "VDD")]

    placed = []
    x = 0.0
    for group, pcell in ((nmos, "nmos"), (pmos, "pmos")):
        if pcell == "pmos":
            # NMOS ring (0.62) + 1.8 of PWell to the NWell (NW.b1 spirit, above NW.d 0.31)
            # + 0.5 NWell over the ntap ring + 0.62 ring + 0.8 inside it
            x += 0.8 + 0.62 + 1.8 + 0.5 + 0.62 + 0.8
        first = x
        for name, params, nets, gate in group:
            x += 0.57  # room for the gate contact left of the Activ
            dev = place_device(top, pcell, dict(params), x, 0.0)
            placed.append((pcell, name, dev, nets, gate))
            x = dev["active"][2] + gap - 0.57
        x += 0.57 - gap
        if pcell == "nmos":
            n_box = (first - 0.8, -0.18 - 0.8, x + 0.8, None)
        else:
            p_box = (first - 0.8, -0.18 - 0.8, x + 0.8, None)

    # rings close 0.8 above the highest poly bar of their row; the channel starts 1.0 above them
    height = max(dev["active"][3] for _, _, dev, _, _ in placed) + 0.40 + 0.8
    ring_n = (n_box[0] - 0.62, n_box[1] - 0.62, n_box[2] + 0.62, height + 0.62)
    ring_p = (p_box[0] - 0.62, p_box[1] - 0.62, p_box[2] + 0.62, height + 0.62)

    # The channel: the supplies next to the rows, then the device nets, vcap last, next to the
    # capacitor array. Port buses run over the whole width and start at the cell's left edge.
    nets = ["VSS", "VDD", "id_add", "ic_add", "nb", "pb", "dn", "up", "EN", "enb", "icd", "idd",
            "vcap"]
    left, right = ring_n[0], ring_p[2]
    channel = Channel(top, nets, ring_n[3] + 1.0)
    for pcell, name, dev, strip_nets, gate in placed:
        channel.connect(dev, strip_nets, gate)
    # ring Metal1 up to the supply buses at the rings' top left corners
    channel.drop("VSS", ring_n[0] + 0.31, ring_n[3] - 0.62, width=0.5)
    channel.drop("VDD", ring_p[0] + 0.31, ring_p[3] - 0.62, width=0.5)
    for ring, kind in ((ring_n, "ptap"), (ring_p, "ntap")):
        guard_ring(top, ring[0] + 0.62, ring[1] + 0.62, ring[2] - 0.62, ring[3] - 0.62, kind,
                   [(a, b) for a, b in channel.lines if ring[0] < a < ring[2]])

    # Capacitor array: four equal 18.9u units (2.14 pF in all) at 20.1 um pitch, so the Metal5
    # bottom plates (0.6 beyond each MIM, MIM.c) merge into one VSS sheet and the MIMs stay 1.2 um
    # apart (MIM.b 0.6). One TopMetal1 sheet over all four ties the top plates with the same
    # path to each unit; it leaves the array by a tab at the middle of its lower side, down to a
    # Metal5 island and a via stack onto the vcap bus, so the left and right pairs see the same
    # route.
    unit, pitch = 18.9, 20.1
    cx0 = left + 0.6
    cy0 = channel.top_y + 6.0
    for i in range(2):
        for j in range(2):
            place_device(top, "cmim", {"w": "18.9u", "l": "18.9u"}, cx0 + i * pitch, cy0 + j * pitch)
    array_x1 = cx0 + pitch + unit
    top.box("TopMetal1", cx0, cy0, array_x1, cy0 + pitch + unit)
    mid = (cx0 + array_x1) / 2
    island_y = cy0 - 0.6 - 2.5
    top.box("TopMetal1", mid - 1.2, island_y - 0.9, mid + 1.2, cy0 + 0.1)
    via(top, "TopVia1", mid, island_y, 2, 1)
    via_stack(top, "Metal2", "Metal5", mid, island_y)
    wire(top, "Metal2", [(mid, island_y), (mid, channel.y["vcap"])], BUS_W)
    channel.xs["vcap"].append(mid)
    # VSS: a Metal5 strip from the sheet's lower left corner down to the ptap ring's left side,
    # with a via stack onto the ring's Metal1 there
    ring_x = ring_n[0] + 0.31
    top.box("Metal5", ring_n[0], 1.0, ring_n[0] + 1.6, cy0)
    via_stack(top, "Metal1", "Metal5", ring_x, 2.0, 1, 2)

    channel.finish(["VDD", "VSS", "EN", "pb", "nb", "ic_add", "id_add", "up", "dn", "vcap"],
                   left + 0.5)
    return top


def main(argv):
    if len(argv) != 2:
        print("usage: draw_core.py OUTDIR", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = draw_tcap(layout)
    # one top cell in the file: the PCell variants are its children
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell.cell_index():
            cell.delete()
    path = os.path.join(argv[1], "ilorel_tcap.gds")
    layout.write(path)
    print(f"draw_core: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
