"""Draw the analog core cells of Ilorel with the kit's PCells: the timing capacitor cell ilorel_tcap
and the Schmitt trigger ilorel_schmitt

    $PYTHON_EXE scripts/draw_core.py OUTDIR        (or: make layout)

Writes OUTDIR/ilorel_tcap.gds and OUTDIR/ilorel_schmitt.gds, each cell from a layout of its own.
Every transistor, resistor and capacitor is a PCell of the kit's SG13_dev library, placed one at a
time with string parameters; the script only adds gate contacts, wires, vias, guard rings and labels
around them. Sizes follow xschem/ilorel_tcap.sch and xschem/ilorel_schmitt.sch.

The primitives (place, device, gate_contact, guard_ring, via, via_stack, wire, label, Channel) take
um and know nothing of either cell; where the two cells draw a part differently (via pads, tap
rings of drawn Activ or of the kit's tap PCells) the difference is a parameter.
"""

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402  (the klayout module's pya, which the kit's PCells import)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("draw_core: the kit's SG13_dev PCell library did not load")

# GDS numbers from the kit's layer table (sg13g2.lyp); pin purpose 2.
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
     "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
     "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005  # manufacturing grid, um
# via size and space (V1.a, V1.b; TopVia1: TV1.a, TV1.b)
VIA_RULE = dict.fromkeys(VIAS[:4], (0.19, 0.22)) | {"TopVia1": (0.42, 0.42)}
# metal beyond each via layer's cuts, (below, above), as each cell draws it: in the timing
# capacitor cell 0.06 (above the 0.05 end cap on every side) and TopVia1's TV1.c and TV1.d; in the
# Schmitt trigger a single 0.29 um pad (0.05 around the cut) and a 1.64 um TopMetal1 pad
TCAP_ENCLOSURE = dict.fromkeys(VIAS[:4], (0.06, 0.06)) | {"TopVia1": (0.10, 0.42)}
SCHMITT_ENCLOSURE = dict.fromkeys(VIAS[:4], (0.05, 0.05)) | {"TopVia1": (0.10, 0.61)}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Cell:
    """A top cell being drawn, in um on the manufacturing grid.

    enclosure: (below, above) metal around each via layer's cuts; stack_pad: (w, h) of a pad on each
    metal between the ends of a via stack, or None."""

    def __init__(self, layout, name, enclosure, stack_pad=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.enclosure, self.stack_pad = enclosure, stack_pad

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*(L[layer] if layer in L else layer))).insert(
            pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def place(top, pcell, params, x, y, rot=0, flip=False, insert=True):
    """One SG13_dev PCell with string parameters such as '2u', placed at (x, y).

    flip mirrors it about the x axis at y (its Activ then lies below y), rot turns it by degrees
    after that; insert=False only makes the variant, to see where it would land.
    Returns (transform, variant)."""
    variant = top.layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"draw_core: the kit has no PCell {pcell} {params}")
    trans = pya.DCplxTrans(1.0, rot, flip, snap(x), snap(y))
    if insert:
        top.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
    return trans, variant


def boxes(variant, layer, trans=pya.DCplxTrans()):
    """The distinct boxes of one layer in a PCell variant, moved by trans, in um, sorted."""
    index = variant.layout().find_layer(*L[layer])
    if index is None:
        return []
    found = {(b.left, b.bottom, b.right, b.top)
             for b in (trans * s.dbbox() for s in variant.shapes(index).each() if not s.is_text())}
    return [pya.DBox(*b) for b in sorted(found)]


def device(top, pcell, params, x, y, flip=False, insert=True):
    """A MOS PCell placed as place() does, and where its parts land, in the top cell's um:
    strips: centre x of each source/drain Metal1 strip, left to right (they alternate S, D, S ...)
    gates: (x0, x1) of each gate finger; active: (x0, y0, x1, y1) of the device's Activ."""
    trans, variant = place(top, pcell, params, x, y, flip=flip, insert=insert)
    active = pya.DBox()
    for b in boxes(variant, "Activ", trans):
        active += b
    strips = sorted({round(b.center().x, 3) for b in boxes(variant, "Metal1", trans)
                     if b.height() > b.width()})
    gates = sorted({(round(b.left, 3), round(b.right, 3))
                    for b in boxes(variant, "GatPoly", trans)})
    return {"strips": strips, "gates": gates, "flip": flip,
            "active": (active.left, active.bottom, active.right, active.top)}


def gate_contact(top, dev):
    """Tie every gate finger of dev with a poly bar beside its Activ, contacted left of the Activ.

    The bar lies on the side that the strips leave by (above, or below a flipped device), 0.10
    from the Activ (Gat.d 0.07); the contact sits 0.34 left of the Activ and 0.17 beyond it
    (Cnt.e 0.14) with 0.07 of poly around it (Cnt.d). Returns the contact's centre, from which the
    gate's Metal1 line starts.
    """
    ax0, ay0, _, ay1 = dev["active"]
    edge, sign = (ay0, -1) if dev["flip"] else (ay1, 1)
    cx, cy = ax0 - 0.42, edge + sign * 0.25
    top.box("GatPoly", cx - 0.15, edge + sign * 0.10, dev["gates"][-1][1], edge + sign * 0.40)
    top.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    top.box("Metal1", cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13)
    return cx, cy


def via(top, name, x, y, nx=1, ny=1):
    """An nx by ny array of one via layer centred at (x, y), with the cell's pads on both metals."""
    (size, space), (below, above) = VIA_RULE[name], top.enclosure[name]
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
    """Vias from metal bottom up to metal upper at one place, each level an nx by ny array; the
    cell's stack_pad, if any, on each metal between the two (a single via's pads fall short of the
    minimum metal area, 0.144 um2)."""
    lo, hi = METALS.index(bottom), METALS.index(upper)
    for k in range(lo, hi):
        via(top, VIAS[k], x, y, nx, ny)
    for k in range(lo + 1, hi) if top.stack_pad else ():
        w, h = top.stack_pad
        top.box(METALS[k], x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def wire(top, layer, points, width):
    """A Manhattan path of boxes through points (x, y), width um wide, square ends."""
    h = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire: {points} is not Manhattan")
        top.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def guard_ring(top, kind, ox0, oy0, ox1, oy1, width, pcell=False, crossings=(), crossed="top"):
    """A substrate (kind 'ptap') or NWell (kind 'ntap') tie ring, width wide, inside the box
    ox0..ox1, oy0..oy1.

    pcell=True builds it of the kit's ptap1 or ntap1 PCells: full-length bottom and top pieces, and
    sides between them 0.4 um off, so that the pieces' contacts and implants keep their spacings;
    Metal1 bridges the gaps; an ntap ring gets an NWell 0.24 beyond it (NW.e).
    Else it is drawn: Activ with one row of contacts at 0.36 pitch (Cnt.b 0.18 apart) under 0.50 of
    Metal1 on three sides. The fourth side ("top" or "bottom", as crossed says) is crossed by the
    devices' Metal1 lines, whose (x0, x1) are given in crossings: there it gets a contact under a
    small Metal1 island (0.26 by 0.40, above M1.d's 0.09 um2) wherever one fits 0.2 from every
    line, so no part of its Activ is farther than LU.d's 6 um from a contact. A ptap ring gets pSD
    0.03 around its Activ (pSD.c1); an ntap ring gets an NWell 0.50 beyond its Activ (NW.e 0.24),
    which the PMOS inside share.
    """
    if pcell:
        fmt = lambda v: f"{round(v, 2):.2f}u"   # lengths in whole 10 nm, as the PCells need
        ox0, oy0, ox1, oy1 = (round(v, 2) for v in (ox0, oy0, ox1, oy1))
        for y in (oy0, oy1 - width):
            place(top, kind + "1", {"w": fmt(ox1 - ox0), "l": fmt(width)}, ox0, y)
        for x in (ox0, ox1 - width):
            place(top, kind + "1", {"w": fmt(width), "l": fmt(oy1 - oy0 - 2 * width - 0.8)},
                  x, oy0 + width + 0.4)
            top.box("Metal1", x + 0.08, oy0 + 0.5, x + width - 0.08, oy1 - 0.5)
        if kind == "ntap":
            top.box("NWell", ox0 - 0.24, oy0 - 0.24, ox1 + 0.24, oy1 + 0.24)
        return
    x0, y0, x1, y1 = ox0 + width, oy0 + width, ox1 - width, oy1 - width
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

    # left and right sides over the full height and the closed side between them: one Metal1 U
    closed_y = (oy0 + y0) / 2 if crossed == "top" else (y1 + oy1) / 2
    open_y = (y1 + oy1) / 2 if crossed == "top" else (oy0 + y0) / 2
    top.box("Metal1", ox0 + m, oy0 + m, x0 - m, oy1 - m)
    top.box("Metal1", x1 + m, oy0 + m, ox1 - m, oy1 - m)
    top.box("Metal1", ox0 + m, closed_y - 0.25, ox1 - m, closed_y + 0.25)
    for centre, lo, hi, vertical in (((ox0 + x0) / 2, oy0, oy1, True),
                                     ((x1 + ox1) / 2, oy0, oy1, True),
                                     (closed_y, x0, x1, False)):
        n = int((hi - lo - 0.5) // 0.36)
        start = (lo + hi) / 2 - (n - 1) * 0.36 / 2
        for i in range(n):
            c = start + i * 0.36
            contact(centre, c) if vertical else contact(c, centre)
    # crossed side: contacts between the crossing lines
    blocked = sorted(crossings)
    cx = x0 + 0.30
    while cx <= x1 - 0.30:
        if all(cx + 0.13 + 0.2 <= a or cx - 0.13 - 0.2 >= b for a, b in blocked):
            contact(cx, open_y)
            top.box("Metal1", cx - 0.13, open_y - 0.20, cx + 0.13, open_y + 0.20)
            cx += 0.26 + 0.22
        else:
            cx += 0.02


def label(top, layer, text, x, y):
    """A port: text on the metal's pin purpose, over a small pin box, in the top cell."""
    number = (L[layer][0], 2)
    top.box(number, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.cell.shapes(top.layout.layer(*number)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


BUS_W = 0.34      # Metal2 bus: encloses a Via1 by 0.075, narrower than the 0.39 of Mn.e
BUS_PITCH = 0.90  # 0.56 between buses (Mn.b 0.21), to halve their coupling
LINE_W = 0.16     # Metal1 line as wide as the PCells' source and drain strips (M1.a)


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
        self.lines = []  # (x0, x1, y0, y1) of every Metal1 line dropped onto a bus, with its pad

    def drop(self, net, x, y_from, width=LINE_W):
        """A Metal1 line from (x, y_from) to net's bus, joined to it by one Via1.

        Lines come from the devices below and above the channel; one that would come within
        M1.b (0.18) of another is refused, so lines never short."""
        y = self.y[net]
        half = max(width, 0.31) / 2
        line = (x - half, x + half, min(y_from, y - 0.155), max(y_from, y + 0.155))
        for other in self.lines:
            if (line[0] < other[1] + 0.18 and other[0] < line[1] + 0.18
                    and line[2] < other[3] + 0.18 and other[2] < line[3] + 0.18):
                raise ValueError(f"line of {net} at x {x:.3f} meets another at "
                                 f"x {other[0]:.3f} to {other[1]:.3f}")
        self.top.box("Metal1", x - width / 2, y_from, x + width / 2, y)
        self.lines.append(line)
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
        y_from = dev["active"][3] - 0.1 if dev["flip"] else dev["active"][1] + 0.1
        for x, net in zip(dev["strips"], strip_nets):
            self.drop(net, x, y_from)
        gx, gy = gate_contact(self.top, dev)
        self.drop(gate_net, gx, gy)


# ---------------------------------------------------------------------------------------------
# the timing capacitor


def draw_tcap(layout):
    """ilorel_tcap: four cap_cmim units, the Ic source and Id sink with their steering, EN reset.

    Plan of the cell (um; y grows upwards):
    - row A at y = 0: the NMOS in a ptap ring on the left, the small PMOS in an NWell with an ntap
      ring on the right; every source, drain and gate leaves its device upwards on a Metal1 line;
    - above row A a channel of horizontal Metal2 buses, one a net; each Metal1 line ends on its
      net's bus with one Via1, and the channel refuses a line that would meet another;
    - row B above the channel: the charge source M1 with its dummies, mirrored so that its lines
      come down to the channel, in its own NWell and ntap ring;
    - above row B the 2 x 2 array of cap_cmim units (bottom plate Metal5 on VSS, top plate
      TopMetal1 on vcap), brought down to the vcap bus on Metal3 and to the ptap ring on Metal5.
    The rings' sides that the Metal1 lines cross carry contacts only between the lines; their other
    three sides carry a full row of contacts and Metal1.
    """
    top = Cell(layout, "ilorel_tcap", TCAP_ENCLOSURE)
    gap = 1.3  # Activ to the next device's Activ: its gate contact (0.57 wide) and 0.2+ each side

    # NMOS row, left to right. Sources and drains alternate along each device's strips.
    # M11 and M9 (the EN inverter's pull-down and the reset switch) at the left, where the port
    # buses end; M4, the charge path's dump diode, next. M6 and M7 side by side with their sources
    # (id_add) facing, the same size and orientation, so the steered Id meets the same switch on
    # either path. M5 (three 2u fingers) between two dummy devices of the same gate length with
    # every terminal on VSS, on their own Activ 1.3 um away (the gate contact sits between): its
    # outer fingers then have gates of the same length on both sides, though farther than the
    # 0.38 um between its own fingers.
    nmos = [("M11", {"w": "0.5u", "l": "0.13u", "ng": "1"}, ["enb", "VSS"], "EN"),
            ("M9", {"w": "1u", "l": "0.13u", "ng": "1"}, ["vcap", "VSS"], "enb"),
            ("M4", {"w": "4u", "l": "1u", "ng": "1"}, ["icd", "VSS"], "icd"),
            ("M6", {"w": "2u", "l": "0.13u", "ng": "1"}, ["vcap", "id_add"], "dn"),
            ("M7", {"w": "2u", "l": "0.13u", "ng": "1"}, ["id_add", "idd"], "up"),
            ("DN1", {"w": "2u", "l": "2u", "ng": "1"}, ["VSS", "VSS"], "VSS"),
            ("M5", {"w": "6u", "l": "2u", "ng": "3"}, ["VSS", "id_add", "VSS", "id_add"], "nb"),
            ("DN2", {"w": "2u", "l": "2u", "ng": "1"}, ["VSS", "VSS"], "VSS")]
    # Small PMOS, in their own NWell at the right of the same row: M2 and M3, the steering pair,
    # are two fingers each with the shared source (ic_add) in the middle, side by side in the same
    # orientation; M8 (the Id dump diode) and M10 (the EN inverter's pull-up) beside them.
    pmos = [("M10", {"w": "1u", "l": "0.13u", "ng": "1"}, ["enb", "VDD"], "EN"),
            ("M8", {"w": "1u", "l": "1u", "ng": "1"}, ["idd", "VDD"], "idd"),
            ("M3", {"w": "8u", "l": "0.13u", "ng": "2"}, ["icd", "ic_add", "icd"], "up"),
            ("M2", {"w": "8u", "l": "0.13u", "ng": "2"}, ["vcap", "ic_add", "vcap"], "dn")]
    # M1, the charge source, alone in a second row above the channel, mirrored so that its strips
    # come down to the channel: twenty 4u fingers, sources at both ends and drains between, with a
    # dummy device of the same finger at each end, every terminal on VDD, placed as M5's dummies.
    m1_nets = ["VDD" if i % 2 == 0 else "ic_add" for i in range(21)]
    source = [("DP1", {"w": "4u", "l": "2u", "ng": "1"}, ["VDD", "VDD"], "VDD"),
              ("M1", {"w": "80u", "l": "2u", "ng": "20"}, m1_nets, "pb"),
              ("DP2", {"w": "4u", "l": "2u", "ng": "1"}, ["VDD", "VDD"], "VDD")]

    def row(group, pcell, x, y, flip=False, place=True):
        """Devices left to right from x, with room for a gate contact before each; with flip, y is
        their Activ's lower edge. Returns the devices (placed only with place) and the row's end."""
        devices = []
        for name, params, nets, gate in group:
            x += 0.57  # room for the gate contact left of the Activ
            finger = float(params["w"][:-1]) / int(params["ng"])  # the Activ's height
            y_dev = y + finger if flip else y
            dev = device(top, pcell, dict(params), x, y_dev, flip, insert=place)
            devices.append((dev, nets, gate))
            x = dev["active"][2] + gap - 0.57
        return devices, x + 0.57 - gap

    # Row A: NMOS in a ptap ring, then 0.8 + ring 0.62 + 1.8 of PWell (NW.b1) + 0.5 of NWell over
    # the ntap ring + ring 0.62 + 0.8, then the small PMOS.
    row_n, x_n = row(nmos, "nmos", 0.0, 0.0)
    x_p0 = x_n + 0.8 + 0.62 + 1.8 + 0.5 + 0.62 + 0.8
    row_p, x_p = row(pmos, "pmos", x_p0, 0.0)
    # rings close 0.8 around the devices and their poly bars (0.40 beyond the Activ)
    height = max(dev["active"][3] for dev, _, _ in row_n + row_p) + 0.40 + 0.8
    ring_n = (-0.8 - 0.62, -0.18 - 0.8 - 0.62, x_n + 0.8 + 0.62, height + 0.62)
    ring_p = (x_p0 - 0.8 - 0.62, -0.18 - 0.8 - 0.62, x_p + 0.8 + 0.62, height + 0.62)

    # The channel between row A and row B. Row B's nets (VDD, ic_add, pb) are the top buses, so
    # that only row A's lines to VDD and ic_add reach as high as row B's lines; vcap comes down
    # from the capacitor on Metal3 and may sit anywhere. VSS is next to the ptap ring.
    nets = ["VSS", "id_add", "nb", "dn", "up", "EN", "enb", "icd", "idd", "vcap", "VDD", "ic_add",
            "pb"]
    channel = Channel(top, nets, ring_n[3] + 1.0)
    for dev, strip_nets, gate in row_n + row_p:
        channel.connect(dev, strip_nets, gate)
    channel.drop("VSS", ring_n[0] + 0.31, ring_n[3] - 0.62, width=0.5)
    channel.drop("VDD", ring_p[0] + 0.31, ring_p[3] - 0.62, width=0.5)

    # Row B: its ring's bottom 1.0 above the channel; its lines come down to the top buses. It is
    # slid along x to the first place where none of them meets a line of row A (checked again,
    # line by line, as they are dropped).
    ring_b_y0 = channel.top_y + 1.0
    y_b = ring_b_y0 + 0.62 + 0.8 + 0.40  # the Activ's lower edge, under the poly bar
    reach = [(a, b) for a, b, _, y1 in channel.lines if y1 > channel.y["VDD"] - 0.5]
    for step in range(60):
        x_b = ring_n[0] + 0.62 + 0.8 + 0.62 + step * 0.1
        trial, _ = row(source, "pmos", x_b, y_b, flip=True, place=False)
        xs = [x for dev, _, _ in trial for x in dev["strips"] + [dev["active"][0] - 0.42]]
        if all(x + 0.5 < a or x - 0.5 > b for x in xs for a, b in reach):
            break
    else:
        raise ValueError("row B finds no place clear of row A's lines")
    row_b, x_b1 = row(source, "pmos", x_b, y_b, flip=True)
    for dev, strip_nets, gate in row_b:
        channel.connect(dev, strip_nets, gate)
    top_b = max(dev["active"][3] for dev, _, _ in row_b) + 0.18 + 0.8
    ring_b = (x_b - 0.8 - 0.62, ring_b_y0, x_b1 + 0.8 + 0.62, top_b + 0.62)
    channel.drop("VDD", ring_b[0] + 0.31, ring_b[1] + 0.62, width=0.5)

    for ring, kind, crossed in ((ring_n, "ptap", "top"), (ring_p, "ntap", "top"),
                                (ring_b, "ntap", "bottom")):
        side = ring[3] - 0.31 if crossed == "top" else ring[1] + 0.31
        guard_ring(top, kind, *ring, 0.62,
                   crossings=[(a, b) for a, b, y0, y1 in channel.lines if y0 < side < y1],
                   crossed=crossed)

    # Capacitor array above row B: four equal 18.9u units (2.14 pF in all) at 20.1 um pitch, so
    # the Metal5 bottom plates (0.6 beyond each MIM, MIM.c) merge into one VSS sheet and the MIMs
    # stay 1.2 um apart (MIM.b 0.6). One TopMetal1 sheet over all four ties the top plates with
    # the same path to each unit; it leaves the array by a tab at the middle of its lower side,
    # down to a Metal5 island, a via stack to Metal3 and a Metal3 line over row B onto the vcap
    # bus, so the left and right pairs see the same route.
    unit, pitch = 18.9, 20.1
    left = min(ring_n[0], ring_b[0])
    cx0 = left + 0.6
    cy0 = ring_b[3] + 0.5 + 4.0
    for i in range(2):
        for j in range(2):
            place(top, "cmim", {"w": "18.9u", "l": "18.9u"}, cx0 + i * pitch, cy0 + j * pitch)
    array_x1 = cx0 + pitch + unit
    top.box("TopMetal1", cx0, cy0, array_x1, cy0 + pitch + unit)
    mid = (cx0 + array_x1) / 2
    island_y = cy0 - 0.6 - 2.3
    top.box("TopMetal1", mid - 1.2, island_y - 0.9, mid + 1.2, cy0 + 0.1)
    via(top, "TopVia1", mid, island_y, 2, 1)
    via_stack(top, "Metal3", "Metal5", mid, island_y)
    wire(top, "Metal3", [(mid, island_y), (mid, channel.y["vcap"])], 0.4)
    via(top, "Via2", mid, channel.y["vcap"], 1, 1)
    channel.xs["vcap"].append(mid)
    # VSS: a Metal5 strip from the sheet's lower left corner down to the ptap ring's left side,
    # with a via stack onto the ring's Metal1 there
    top.box("Metal5", ring_n[0], 1.0, ring_n[0] + 1.6, cy0)
    via_stack(top, "Metal1", "Metal5", ring_n[0] + 0.31, 2.0, 1, 2)

    channel.finish(["VDD", "VSS", "EN", "pb", "nb", "ic_add", "id_add", "up", "dn", "vcap"],
                   left + 0.5)
    return top


# ---------------------------------------------------------------------------------------------
# the Schmitt trigger

TRACK_PITCH = 0.7               # Metal3 tracks 0.3 wide, 0.4 apart
VERT_W = 0.2                    # Metal2 and Metal4 verticals
MIN_PIN_DX = 0.55               # closest two verticals on one layer may come


class Pins:
    """Pins that reach the channel: from below on Metal2, from above on Metal4."""

    def __init__(self):
        self.up = []            # (net, x, y, metal it starts on): below the channel
        self.down = []          # (net, x, y, metal it starts on): above the channel


def mos(top, pins, kind, w, l, ng, x, y, s, d, g, rail=None, flip=False, dummy=False,
        gate_line=None):
    """One sg13_lv MOS (PCell nmos or pmos) with its bars, and its pins toward the channel.

    In the device's own frame: the source strips (even) join a Metal1 bar below the active area,
    the drain strips (odd) a bar above it, and the gate fingers run on to a poly bar with one
    contact a finger above the drain bar. flip mirrors the device in y (the PMOS row), so its
    drain and gate face down. rail (a y) ties the source bar to a ring by Metal1 straps; else the
    source has a pin too. A dummy ties its drain and its gate to the source bar. Pins: source
    left of the active area, drain on the middle drain strip, gate right of the active area,
    each 0.9 um or more from the next, since parallel pin wires of one device couple its nodes.
    gate_line (a y) puts the gate bar's outer edge there instead of the active area at y, so a
    row's pins all start next to the channel."""
    if gate_line is not None:
        wf = float(w.rstrip("u")) / ng
        y = gate_line - wf - 1.01 if not flip else gate_line + wf + 1.01
    t, cell = place(top, kind, {"w": w, "l": l, "ng": str(ng)}, x, y, flip=flip)
    act = max(boxes(cell, "Activ"), key=lambda b: b.area())
    wf, wa = act.top, act.right
    strips = [b for b in boxes(cell, "Metal1") if b.height() > 0.5 * wf]
    fingers = boxes(cell, "GatPoly")
    src, drn = strips[0::2], strips[1::2]
    xs, xd, xg = -0.9, drn[len(drn) // 2].center().x, wa + 0.9

    def lbox(layer, x0, y0, x1, y1):
        b = t * pya.DBox(x0, y0, x1, y1)
        top.box(layer, b.left, b.bottom, b.right, b.top)

    def gpt(px, py):
        p = t * pya.DPoint(px, py)
        return p.x, p.y

    # source bar
    sx0 = min(b.left for b in src)
    sx1 = max(b.right for b in src)
    if s is not None and rail is None:
        sx0 = min(sx0, xs - 0.15)
    if dummy:                          # a dummy's gate tie on its outer side ("left", "right")
        tie = -0.45 if dummy == "left" else wa + 0.45
        sx0, sx1 = min(sx0, tie - 0.13), max(sx1, max(b.right for b in drn), tie + 0.13)
    lbox("Metal1", sx0, -0.51, sx1, -0.25)
    for b in src:
        lbox("Metal1", b.left, -0.51, b.right, 0.05)
    if rail is not None:
        ry = (rail - y) if not flip else (y - rail)
        for b in src:
            lbox("Metal1", b.left, ry, b.right, -0.25)
    # drain bar, or a dummy's drain tied down to the source bar
    if dummy:
        for b in drn:
            lbox("Metal1", b.left, -0.51, b.right, 0.05)
    else:
        dx0 = min(min(b.left for b in drn), xd - 0.15)
        dx1 = max(max(b.right for b in drn), xd + 0.15)
        lbox("Metal1", dx0, wf + 0.25, dx1, wf + 0.51)
        for b in drn:
            lbox("Metal1", b.left, wf - 0.05, b.right, wf + 0.51)
    # gate: fingers on to a poly bar, one contact a finger, a Metal1 bar over the contacts
    for f in fingers:
        lbox("GatPoly", f.left, wf + 0.1, f.right, wf + 1.01)
        cx = f.center().x
        lbox("Cont", cx - 0.08, wf + 0.78, cx + 0.08, wf + 0.94)
    lbox("GatPoly", fingers[0].left - 0.1, wf + 0.71, fingers[-1].right + 0.1, wf + 1.01)
    gx0 = fingers[0].center().x - 0.13
    gx1 = fingers[-1].center().x + 0.13
    if g is not None:
        gx0, gx1 = min(gx0, xg - 0.15), max(gx1, xg + 0.15)
    if dummy:
        gx0, gx1 = min(gx0, tie - 0.13), max(gx1, tie + 0.13)
        lbox("Metal1", tie - 0.13, -0.51, tie + 0.13, wf + 0.99)
    lbox("Metal1", gx0, wf + 0.73, gx1, wf + 0.99)

    side = pins.down if flip else pins.up
    for net, px, py in ((s if rail is None else None, xs, -0.38),
                        (None if dummy else d, xd, wf + 0.38), (g, xg, wf + 0.86)):
        if net is not None:
            side.append((net,) + gpt(px, py) + (1,))
    return {"gate_y": gpt(0, wf + 0.86)[1], "right": x + max(sx1, gx1, wa)}


def resistor(top, pins, kind, w, l, x, y, a, b):
    """One rppd or rhigh PCell laid horizontal (turned by 270 degrees), 'bar 0'; returns its
    two Metal1 end pads (left, right) in um. a, b: nets of the left and right ends, pinned up
    on Metal2 when not None."""
    t, cell = place(top, kind, {"w": w, "l": l, "b": "0"}, x, y, rot=270)
    pads = sorted((t * bx for bx in boxes(cell, "Metal1")), key=lambda bx: bx.left)
    for net, p in ((a, pads[0]), (b, pads[-1])):
        if net is not None:
            pins.up.append((net, p.center().x, p.center().y, 1))
    return pads[0], pads[-1]


def draw_schmitt(layout):
    """ilorel_schmitt, the devices of xschem/ilorel_schmitt.sch. Floor plan, bottom to top:
    - the three resistors, horizontal and in one orientation: the transimpedance rppd (R2) at the
      bottom, Rin's rppd (R1) and rhigh (R3) in series above it; their ends reach up on Metal2
      beside the NMOS rings, never through them;
    - the NMOS in two ptap rings (VSS): the logic on the left, the analog devices under the pb
      array's centre, the MIM decoupling vb to their right;
    - one wiring channel of Metal3 tracks, reached from below on Metal2 and from above on Metal4,
      so that a pin from below never meets a pin from above; a net of the logic and one of the
      analog part share a track where their spans do not meet;
    - the PMOS, mirrored so their pins face the channel, in NWells with ntap rings: the logic
      (VDD), the I0 switches (their own well on i0_add), and the pb current-source array of
      4u/2u units, common-centroid, with a dummy at each end (VDD).
    The tap rings are the kit's PCells. route() stops if two wires of one layer would touch; it is
    no router.
    """
    top = Cell(layout, "ilorel_schmitt", SCHMITT_ENCLOSURE, stack_pad=(0.29, 0.5))
    pins = Pins()

    # ---- PMOS row (top), mirrored so that its pins face the channel below it. Left to right:
    # the logic, the I0 switches, the pb current-source array. Every gate bar's lower edge is
    # on one line (pline), so all pins start next to the channel.
    # The rows sit as close to the channel as their rings allow, since the pin wires that
    # cross from a row to its track load the logic nodes most.
    ring_y0 = 7.0                          # NMOS rings' lower edge
    nline = ring_y0 + 2.2 + 5.0 + 1.01     # NMOS gate bars' top: 5 um fingers 1.2 um off the ring
    ring_y1 = nline + 0.3 + 1.0            # NMOS rings' upper edge
    ch_y0 = ring_y1 + 0.5                  # channel
    ch_y1 = ch_y0 + 0.6 + max(TRACKS.values()) * TRACK_PITCH
    pr_y0 = ch_y1 + 0.5                    # PMOS rings' lower edge
    pline = pr_y0 + 1.5                    # 1 um ring, 0.5 um to the gate bars
    py = pline + 1.01 + 4.0                # active top of the 4 um units
    pr_y1 = py + 0.51 + 1.0 + 1.0
    prail = pr_y1 - 0.5

    def pmos_ring(x0, x1, net=None, pin_x=None):
        guard_ring(top, "ntap", x0, pr_y0, x1, pr_y1, 1.0, pcell=True)
        if net is not None:
            pins.down.append((net, pin_x, pr_y0 + 0.5, 1))

    # logic PMOS in a VDD ring, in the order of the signal (a, b, then c), so that each of
    # these nets is short; a starts at the left, where R2's a end comes up. The ring starts
    # 4 um in, leaving room for the resistors' left ends to reach up beside it.
    ax0 = 4.0
    x = ax0 + 1.6
    for w, l, ng, d, g in (
        ("0.5u", "0.13u", 1, "a", "EN"),       # M15 holds a high while EN is low
        ("1u", "0.13u", 1, "a", "cmp"),        # M16 first inverter
        ("2u", "0.13u", 1, "b", "a"),          # M18 second inverter
        ("4u", "0.13u", 2, "dn", "b"),         # M22 dn driver
        ("4u", "0.13u", 2, "c", "b"),          # M32 third inverter
        ("4u", "0.13u", 2, "up", "c"),         # M20 up driver
    ):
        info = mos(top, pins, "pmos", w, l, ng, x + 1.05, 0, "VDD", d, g, rail=prail, flip=True,
                   gate_line=pline)
        x = info["right"] + 0.6
    ax1 = x + 0.6
    pmos_ring(ax0, ax1, "VDD", ax1 - 0.5)      # for M35's gate only
    label(top, "Metal1", "VDD", ax0 + 0.5, pr_y1 - 0.5)

    # I0 switches in their own NWell on i0_add (body on source, as in the schematic)
    bx0 = ax1 + 2.6
    x = bx0 + 1.6
    for d, g in (("i0d", "b"), ("cmp", "c")):         # M12 dump, M11 to the comparison node
        info = mos(top, pins, "pmos", "2u", "0.13u", 1, x + 1.05, 0, "i0_add", d, g,
                   rail=prail, flip=True, gate_line=pline)
        x = info["right"] + 0.6
    bx1 = x + 0.6
    pmos_ring(bx0, bx1, "i0_add", bx0 + 0.5)

    # pb current-source array: 21 units of 4u/2u in one row, each source mirrored about the
    # centre unit, so every source's centroid sits at the array's centre: the comparison
    # sources (M8, M9: cmp) and the follower bias (M1: y) next to the centre, which keeps the
    # input loop's and the comparison node's wires short, I0 (M10) at the centre and the ends,
    # and the two bias copies (M4: vb, M26: vbc) at mirrored places. A dummy at each end, its
    # gate, drain and source on VDD, gives the end units the same surroundings as the others.
    half = ["i0_add", "i0_add", "i0_add", "vb", "cmp", "cmp", "cmp", "cmp", "y", "y"]
    order = (["dummy"] + half + ["i0_add"]
             + [("vbc" if n == "vb" else n) for n in reversed(half)] + ["dummy"])
    cx0 = bx1 + 2.6
    x = cx0 + 2.2
    unit_x = []
    for net in order:
        dummy = False if net != "dummy" else ("left" if not unit_x else "right")
        info = mos(top, pins, "pmos", "4u", "2u", 1, x, py, "VDD", None if dummy else net,
                   None, rail=prail, flip=True, dummy=dummy)
        unit_x.append(x)
        x += 3.4                          # pSD of neighbouring units 0.36 um apart (pSD.b)
    gy = info["gate_y"]
    # one pb gate line over the 21 units (not the dummies), its pin between units 1 and 2
    top.box("Metal1", unit_x[1], gy - 0.13, unit_x[-2] + 2.68, gy + 0.13)
    pins.down.append(("pb", unit_x[2] + 0.83, gy, 1))
    cx1 = x + 1.0
    pmos_ring(cx0, cx1)
    # VDD joins the two VDD rings on Metal1 above them, over the i0_add ring
    top.box("Metal1", ax0 + 0.5, pr_y1 + 0.3, cx1 - 0.5, pr_y1 + 0.6)
    for xa in (ax0 + 0.5, cx1 - 0.5):
        top.box("Metal1", xa - 0.15, pr_y1 - 0.5, xa + 0.15, pr_y1 + 0.6)
    centre = unit_x[11] + 1.34

    # ---- NMOS rows (below the channel) in ptap rings, gate bars' upper edges on one line
    rail = ring_y0 + 0.5

    def nmos_row(x0, devices):
        x = x0 + 1.0
        for w, l, ng, s, d, g, tied in devices:
            info = mos(top, pins, "nmos", w, l, ng, x + 1.05, 0, s, d, g,
                       rail=rail if tied else None, gate_line=nline)
            x = info["right"] + 0.6
        x1 = x + 1.0
        guard_ring(top, "ptap", x0, ring_y0, x1, ring_y1, 1.0, pcell=True)
        return x1

    # logic NMOS under the logic PMOS in the same signal order; M13 (i0d) last, under the
    # dump switch
    lx1 = nmos_row(ax0, [
        # w, l, ng, source, drain, gate, source tied to the ring
        ("2u", "0.13u", 1, "VSS", "af", "EN", True),        # M34 EN footer
        ("1u", "0.13u", 1, "af", "a", "cmp", False),         # M17 first inverter
        ("2u", "0.13u", 1, "bf", "b", "a", False),           # M19 second inverter
        ("4u", "0.13u", 1, "VSS", "bf", "VDD", True),       # M35 footer copy
        ("2u", "0.13u", 1, "VSS", "dn", "b", True),         # M23 dn driver
        ("2u", "0.13u", 1, "VSS", "c", "b", True),          # M33 third inverter
        ("2u", "0.13u", 1, "VSS", "up", "c", True),         # M21 up driver
        ("2u", "0.5u", 1, "VSS", "i0d", "i0d", True),       # M13 dump diode
    ])
    label(top, "Metal1", "VSS", ax0 + 0.5, ring_y0 + 0.5)
    # analog NMOS under the array's centre, where the y and cmp units are, right of R2's cmp
    # end; the shunt M3 and its copy M6 side by side in one orientation
    analog = [
        ("0.5u", "4u", 1, "VSS", "vbc", "vbc", True),       # M27 diode, same size as M5
        ("0.5u", "4u", 1, "VSS", "vb", "vb", True),         # M5 diode
        ("8u", "0.5u", 2, "x", "y", "vb", False),            # M2 follower
        ("10u", "1u", 2, "VSS", "x", "y", True),            # M3 shunt
        ("10u", "1u", 2, "VSS", "cc", "y", True),           # M6 copy, beside the shunt
        ("20u", "0.5u", 4, "cc", "cmp", "vbc", False),       # M7 cascode
    ]
    r2x = 0.78                             # R2's a end at x = 0.5, left of the logic
    nx0 = max(lx1 + 2.0, r2x + 77.4 + 1.4)
    nx1 = nmos_row(nx0, analog)
    # VSS joins the two ptap rings on Metal1 along their bottom pieces
    top.box("Metal1", lx1 - 0.5, ring_y0 + 0.2, nx0 + 0.5, ring_y0 + 0.8)

    # ---- MIM on vb right of the analog NMOS ring, clear of the channel: its top plate
    # (TopMetal1) to vb through a tab on the right, its bottom plate (Metal5) to VSS through a
    # tab on the left, down to the ring's Metal1
    cx, cy = nx1 + 2.0, 1.2
    place(top, "cmim", {"w": "15u", "l": "15u"}, cx, cy)
    tx, ty = cx + 17.5, cy + 13.0
    top.box("TopMetal1", cx + 14.0, ty - 1.0, tx + 1.0, ty + 1.0)
    via(top, "TopVia1", tx, ty)
    via_stack(top, "Metal2", "Metal5", tx, ty, 1, 1)
    pins.up.append(("vb", tx, ty, 2))
    bx, by = cx - 1.0, ring_y0 + 1.5
    top.box("Metal5", bx - 0.3, by - 0.3, cx, by + 0.3)
    via_stack(top, "Metal1", "Metal5", bx, by, 1, 1)
    top.box("Metal1", nx1 - 0.5, by - 0.15, bx, by + 0.15)

    # ---- resistors below the NMOS rings, all horizontal and in one orientation, so their
    # sheet gradients agree. R2 (transimpedance load) with its a end under the logic and its
    # cmp end under the array's centre.
    resistor(top, pins, "rppd", "0.5u", "77.4u", r2x, 1.0, "a", "cmp")
    # Rin: R1 (rppd, vcap to xr) then R3 (rhigh, xr to x), joined end to end on Metal1, with
    # vcap at the left end and the x end in the gap between the NMOS rings
    r1l, r1r = resistor(top, pins, "rppd", "1u", "53.9u", 2.78, 4.0, "vcap", None)
    r3l, r3r = resistor(top, pins, "rhigh", "3u", "2.12u", r1r.right + 1.23, 5.0, None, "x")
    top.box("Metal1", r1r.left, r1r.bottom, r3l.right, r1r.top)

    # ---- channel
    track = {n: ch_y0 + 0.3 + i * TRACK_PITCH for n, i in TRACKS.items()}
    span = route(top, pins, track)
    # nb has no device in this cell (the schematic's port is unused); a short track carries it
    span["nb"] = (nx1 - 3.0, nx1 - 1.0)
    wire(top, "Metal3", [(nx1 - 3.0, track["nb"]), (nx1 - 1.0, track["nb"])], 0.3)
    for net in ("EN", "pb", "nb", "vcap", "i0_add", "up", "dn"):
        label(top, "Metal3", net, span[net][0], track[net])
    return top


# Metal3 track of each net, from the channel's bottom. Nets of the logic (left) and of the
# analog part (right) share a track where their spans do not meet; route() checks that. b runs
# beside cmp on purpose: b moves with cmp, and their coupling speeds the decision (a layout in
# which quiet tracks kept a, b and c apart was 0.44 ns slower at slow).
TRACKS = {
    "EN": 0, "x": 0, "af": 1, "cc": 1, "bf": 2, "vb": 2, "up": 3, "vbc": 3, "dn": 4, "y": 4,
    "a": 5, "nb": 5, "cmp": 6, "b": 7, "pb": 7, "c": 8, "vcap": 8, "i0d": 9, "VDD": 10,
    "i0_add": 11,
}


def route(top, pins, track):
    """Join every pin to its net's track: Metal2 up from below, Metal4 down from above.

    Stops with an error if two verticals of one layer would touch (it routes nothing else)."""
    span = {}
    segs = {"Metal2": [], "Metal4": []}
    for layer, lst, cut in (("Metal2", pins.up, "Via2"), ("Metal4", pins.down, "Via3")):
        for net, x, y, lo in lst:
            if net not in track:
                raise SystemExit(f"draw_core: no track for net {net}")
            ty = track[net]
            via_stack(top, METALS[lo - 1], layer, x, y, 1, 1)
            wire(top, layer, [(x, y), (x, ty)], VERT_W)
            via(top, cut, x, ty)
            segs[layer].append((net, x, min(y, ty), max(y, ty)))
            s0, s1 = span.get(net, (x, x))
            span[net] = (min(s0, x), max(s1, x))
    for layer, lst in segs.items():
        for i, (na, xa, a0, a1) in enumerate(lst):
            for nb_, xb, b0, b1 in lst[i + 1:]:
                if na != nb_ and abs(xa - xb) < MIN_PIN_DX and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                    raise SystemExit(f"draw_core: {layer} verticals of {na} at x={xa:.2f} "
                                     f"and {nb_} at x={xb:.2f} meet")
    for net, (x0, x1) in span.items():
        span[net] = (x0, max(x1, x0 + 1.0))   # a track with one pin still meets the minimum area
    for na, (a0, a1) in span.items():
        for nb_, (b0, b1) in span.items():
            if na < nb_ and abs(track[na] - track[nb_]) < 0.01 and a0 < b1 + 0.8 and b0 < a1 + 0.8:
                raise SystemExit(f"draw_core: tracks of {na} and {nb_} meet")
    for net, (x0, x1) in span.items():
        wire(top, "Metal3", [(x0, track[net]), (x1, track[net])], 0.3)
    return span


def main(argv):
    if len(argv) != 2:
        print("usage: draw_core.py OUTDIR", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for draw in (draw_tcap, draw_schmitt):
        layout = pya.Layout()
        layout.dbu = 0.001
        top = draw(layout)
        # one top cell in the file: the PCell variants are its children
        for cell in list(layout.top_cells()):
            if cell.cell_index() != top.cell.cell_index():
                cell.delete()
        path = os.path.join(argv[1], top.cell.name + ".gds")
        layout.write(path)
        print(f"draw_core: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
