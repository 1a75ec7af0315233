"""Draw the analog core cells of Ilorel with the kit's PCells: the timing capacitor cell ilorel_tcap

    $PYTHON_EXE scripts/draw_core.py OUTDIR        (or: make layout)

Writes OUTDIR/ilorel_tcap.gds. Every transistor and capacitor is a PCell of the kit's SG13_dev
library, placed one at a time with string parameters; the script only adds gate contacts, wires,
vias, guard rings and labels around them. Sizes follow xschem/ilorel_tcap.sch.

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

The helpers (device_geometry, place_device, gate_contact, guard_ring, via, via_stack, wire, label,
Channel) take um and know nothing of this cell, so the Schmitt trigger cell can be drawn with them
in this script.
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


def device_geometry(top, pcell, params, x, y, flip=False):
    """The PCell variant of pcell with params, and where its parts land when placed at (x, y).

    flip mirrors the device about the x axis at y, so its Activ lies below y and its strips leave
    it downwards. Returns (variant, geometry) with geometry in the top cell's um:
    strips: centre x of each source/drain Metal1 strip, left to right (they alternate S, D, S ...)
    gates: (x0, x1) of each gate finger; active: (x0, y0, x1, y1) of the device's Activ.
    """
    variant = top.layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"draw_core: the kit has no PCell {pcell}")
    trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))

    def boxes(layer):
        index = top.layout.find_layer(*L[layer])
        if index is None:
            return []
        return [s.dbox.transformed(trans) for s in variant.each_shape(index) if s.is_box()]

    active = pya.DBox()
    for b in boxes("Activ"):
        active += b
    strips = sorted({round(b.center().x, 3) for b in boxes("Metal1")
                     if b.height() > b.width()})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes("GatPoly")})
    return variant, {"strips": strips, "gates": gates, "flip": flip, "trans": trans,
                     "active": (active.left, active.bottom, active.right, active.top)}


def place_device(top, pcell, params, x, y, flip=False):
    """Place one SG13_dev PCell at (x, y), mirrored about y with flip; return its geometry."""
    variant, geometry = device_geometry(top, pcell, params, x, y, flip)
    top.cell.insert(pya.DCellInstArray(variant.cell_index(), geometry["trans"]))
    return geometry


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


def guard_ring(top, x0, y0, x1, y1, kind, crossings=(), crossed="top", width=0.62):
    """A substrate (kind 'ptap') or NWell (kind 'ntap') tie ring around the box x0..x1, y0..y1.

    Activ 0.62 wide with one row of contacts at 0.36 pitch (Cnt.b 0.18 apart) under 0.50 of Metal1
    on three sides. The fourth side ("top" or "bottom", as crossed says) is crossed by the devices'
    Metal1 lines, whose (x0, x1) are given in crossings: there it gets a contact under a small
    Metal1 island (0.26 by 0.40, above M1.d's 0.09 um2) wherever one fits 0.2 from every line, so
    no part of its Activ is farther than LU.d's 6 um from a contact. A ptap ring gets pSD 0.03
    around its Activ (pSD.c1); an ntap ring gets an NWell 0.50 beyond its Activ (NW.e 0.24),
    which the PMOS inside share. Returns the ring's outer box.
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


def draw_tcap(layout):
    """ilorel_tcap: four cap_cmim units, the Ic source and Id sink with their steering, EN reset."""
    top = Cell(layout, "ilorel_tcap")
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
            if place:
                dev = place_device(top, pcell, dict(params), x, y_dev, flip)
            else:
                dev = device_geometry(top, pcell, dict(params), x, y_dev, flip)[1]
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
        guard_ring(top, ring[0] + 0.62, ring[1] + 0.62, ring[2] - 0.62, ring[3] - 0.62, kind,
                   [(a, b) for a, b, y0, y1 in channel.lines if y0 < side < y1], crossed)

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
            place_device(top, "cmim", {"w": "18.9u", "l": "18.9u"}, cx0 + i * pitch, cy0 + j * pitch)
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
