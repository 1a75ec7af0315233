"""Draw the Ilorel Schmitt trigger (ilorel_schmitt) on IHP SG13G2 with the kit's KLayout PCells.

    $PYTHON_EXE scripts/draw_schmitt.py [OUT.gds]     (make layout)

Writes build/gds/ilorel_schmitt.gds by default. The devices and their sizes are those of
xschem/ilorel_schmitt.sch; this script types out their placement and wiring, nothing else.

Floor plan, bottom to top:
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
Every device is one kit PCell of the SG13_dev library; the script adds the bars, contacts and
wires that join them. It stops if two wires of one layer would touch; it is no router.
"""

import os
import sys

import klayout.db as db

UM = 0.001                      # database unit, um
GRID = 0.005                    # manufacturing grid, um

# kit layers (layer, datatype), from the kit's KLayout layer properties
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0),
}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2)}
VIA = {"V1": ("M1", "M2"), "V2": ("M2", "M3"), "V3": ("M3", "M4"), "V4": ("M4", "M5")}

TRACK_PITCH = 0.7               # Metal3 tracks 0.3 wide, 0.4 apart
VERT_W = 0.2                    # Metal2 and Metal4 verticals
PAD = 0.29                      # via pad: 0.19 cut with 0.05 of metal around it
MIN_PIN_DX = 0.55               # closest two verticals on one layer may come


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def box(top, layer, x0, y0, x1, y1):
    """One rectangle in um on a kit layer."""
    li = top.layout().layer(*L[layer]) if layer in L else top.layout().layer(*layer)
    top.shapes(li).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                  snap(max(x0, x1)), snap(max(y0, y1))))


# ---------------------------------------------------------------------------------------------
# primitives


def load_kit():
    """Register the kit's SG13_dev PCell library in this Python (KLayout module, no GUI)."""
    kp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kp, os.path.join(kp, "pycell4klayout-api", "source", "python")]
    import io
    import contextlib
    with contextlib.redirect_stdout(io.StringIO()):
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("draw_schmitt: the kit's SG13_dev PCell library did not load")


def place_pcell(top, name, params, x, y, rot=0, mirror=False):
    """Place one kit PCell with string parameters such as '2u'; returns (transform, cell)."""
    cell = top.layout().create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"draw_schmitt: PCell {name} {params} not made")
    t = db.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return t, cell


def cell_boxes(cell, layer):
    """Distinct boxes of one layer in a placed PCell, in its own um."""
    li = cell.layout().find_layer(*L[layer])
    if li is None:
        return []
    seen = sorted({(b.left, b.bottom, b.right, b.top) for b in
                   (s.dbbox() for s in cell.shapes(li).each() if not s.is_text())})
    return [db.DBox(*b) for b in seen]


def guard_ring(top, kind, x0, y0, x1, y1, width=1.0):
    """Tap ring (ptap1 or ntap1 PCells, 1 um wide) whose outer edge is the box given.

    Full-length bottom and top pieces, and sides between them 0.4 um off, so that the pieces'
    contacts and implants keep their spacings; Metal1 bridges the gaps."""
    fmt = lambda v: f"{round(v, 2):.2f}u"   # lengths in whole 10 nm, as the PCells need
    x0, y0, x1, y1 = (round(v, 2) for v in (x0, y0, x1, y1))
    gap = 0.4
    place_pcell(top, kind, {"w": fmt(x1 - x0), "l": fmt(width)}, x0, y0)
    place_pcell(top, kind, {"w": fmt(x1 - x0), "l": fmt(width)}, x0, y1 - width)
    side = {"w": fmt(width), "l": fmt(y1 - y0 - 2 * width - 2 * gap)}
    place_pcell(top, kind, side, x0, y0 + width + gap)
    place_pcell(top, kind, side, x1 - width, y0 + width + gap)
    for xa in (x0, x1 - width):
        box(top, "M1", xa + 0.08, y0 + 0.5, xa + width - 0.08, y1 - 0.5)
    if kind == "ntap1":
        box(top, "NWell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)


def via(top, cut, x, y):
    """One via cut of 0.19 um (0.42 um for TopVia1) with its pads on both metals."""
    if cut == "TV1":
        box(top, "TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(top, "M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box(top, "TM1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        return
    box(top, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in VIA[cut]:
        box(top, m, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via_stack(top, x, y, lo, hi):
    """Vias from metal lo to metal hi (1..5) at one place; a metal between the two gets a
    0.29 x 0.5 um pad, which meets the minimum metal area (0.144 um2)."""
    for n in range(lo, hi):
        via(top, f"V{n}", x, y)
    for n in range(lo + 1, hi):
        box(top, f"M{n}", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def wire(top, layer, x0, y0, x1, y1, width):
    """A straight wire from point to point, its ends reaching half a width past them."""
    h = width / 2
    if abs(y1 - y0) < 1e-6:
        box(top, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    elif abs(x1 - x0) < 1e-6:
        box(top, layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    else:
        raise ValueError("wire: only straight wires")


def label(top, layer, text, x, y):
    """A port: a pin box and its text on the pin purpose of a metal, in the top cell."""
    li = top.layout().layer(*PIN[layer])
    top.shapes(li).insert(db.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
    top.shapes(li).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# ---------------------------------------------------------------------------------------------
# devices


class Pins:
    """Pins that reach the channel: from below on Metal2, from above on Metal4."""

    def __init__(self):
        self.up = []            # (net, x, y, metal it starts on): below the channel
        self.down = []          # (net, x, y, metal it starts on): above the channel


def mos(top, pins, kind, w, l, ng, x, y, s, d, g, rail=None, flip=False, dummy=False,
        xs=None, xd=None, xg=None, gate_line=None):
    """One sg13_lv MOS (PCell nmos or pmos) with its bars, and its pins toward the channel.

    In the device's own frame: the source strips (even) join a Metal1 bar below the active area,
    the drain strips (odd) a bar above it, and the gate fingers run on to a poly bar with one
    contact a finger above the drain bar. flip mirrors the device in y (the PMOS row), so its
    drain and gate face down. rail (a y) ties the source bar to a ring by Metal1 straps; else the
    source has a pin too. A dummy ties its drain and its gate to the source bar. Pins default
    to: source left of the active area, drain on the middle drain strip, gate right of the
    active area, each 0.9 um or more from the next, since parallel pin wires of one device
    couple its nodes.
    gate_line (a y) puts the gate bar's outer edge there instead of the active area at y, so a
    row's pins all start next to the channel."""
    if gate_line is not None:
        wf = float(w.rstrip("u")) / ng
        y = gate_line - wf - 1.01 if not flip else gate_line + wf + 1.01
    t, cell = place_pcell(top, kind, {"w": w, "l": l, "ng": str(ng)}, x, y, mirror=flip)
    act = max(cell_boxes(cell, "Activ"), key=lambda b: b.area())
    wf, wa = act.top, act.right
    strips = [b for b in cell_boxes(cell, "M1") if b.height() > 0.5 * wf]
    fingers = cell_boxes(cell, "GatPoly")
    src, drn = strips[0::2], strips[1::2]
    xs = -0.9 if xs is None else xs
    xd = drn[len(drn) // 2].center().x if xd is None else xd
    xg = wa + 0.9 if xg is None else xg

    def lbox(layer, x0, y0, x1, y1):
        b = t * db.DBox(x0, y0, x1, y1)
        box(top, layer, b.left, b.bottom, b.right, b.top)

    def gpt(px, py):
        p = t * db.DPoint(px, py)
        return p.x, p.y

    # source bar
    sx0 = min(b.left for b in src)
    sx1 = max(b.right for b in src)
    if s is not None and rail is None:
        sx0 = min(sx0, xs - 0.15)
    if dummy:                          # a dummy's gate tie on its outer side ("left", "right")
        tie = -0.45 if dummy == "left" else wa + 0.45
        sx0, sx1 = min(sx0, tie - 0.13), max(sx1, max(b.right for b in drn), tie + 0.13)
    lbox("M1", sx0, -0.51, sx1, -0.25)
    for b in src:
        lbox("M1", b.left, -0.51, b.right, 0.05)
    if rail is not None:
        ry = (rail - y) if not flip else (y - rail)
        for b in src:
            lbox("M1", b.left, ry, b.right, -0.25)
    # drain bar, or a dummy's drain tied down to the source bar
    if dummy:
        for b in drn:
            lbox("M1", b.left, -0.51, b.right, 0.05)
    else:
        dx0 = min(min(b.left for b in drn), xd - 0.15)
        dx1 = max(max(b.right for b in drn), xd + 0.15)
        lbox("M1", dx0, wf + 0.25, dx1, wf + 0.51)
        for b in drn:
            lbox("M1", b.left, wf - 0.05, b.right, wf + 0.51)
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
        lbox("M1", tie - 0.13, -0.51, tie + 0.13, wf + 0.99)
    lbox("M1", gx0, wf + 0.73, gx1, wf + 0.99)

    side = pins.down if flip else pins.up
    for net, px, py in ((s if rail is None else None, xs, -0.38),
                        (None if dummy else d, xd, wf + 0.38), (g, xg, wf + 0.86)):
        if net is not None:
            side.append((net,) + gpt(px, py) + (1,))
    gtop = gpt(0, wf + 1.01)[1]
    return {"t": t, "wa": wa, "wf": wf, "gate_y": gpt(0, wf + 0.86)[1], "top": gtop,
            "left": x + min(sx0, gx0, 0), "right": x + max(sx1, gx1, wa)}


def resistor(top, pins, kind, w, l, x, y, a, b):
    """One rppd or rhigh PCell laid horizontal (turned by 270 degrees), 'bar 0'; returns its
    two Metal1 end pads (left, right) in um. a, b: nets of the left and right ends, pinned up
    on Metal2 when not None."""
    t, cell = place_pcell(top, kind, {"w": w, "l": l, "b": "0"}, x, y, rot=270)
    pads = sorted((t * bx for bx in cell_boxes(cell, "M1")), key=lambda bx: bx.left)
    for net, p in ((a, pads[0]), (b, pads[-1])):
        if net is not None:
            pins.up.append((net, p.center().x, p.center().y, 1))
    return pads[0], pads[-1]


# ---------------------------------------------------------------------------------------------
# the cell


def draw_schmitt(layout):
    """Draw ilorel_schmitt into layout and return its top cell."""
    top = layout.create_cell("ilorel_schmitt")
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
        guard_ring(top, "ntap1", x0, pr_y0, x1, pr_y1)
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
    label(top, "M1", "VDD", ax0 + 0.5, pr_y1 - 0.5)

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
    box(top, "M1", unit_x[1], gy - 0.13, unit_x[-2] + 2.68, gy + 0.13)
    pins.down.append(("pb", unit_x[2] + 0.83, gy, 1))
    cx1 = x + 1.0
    pmos_ring(cx0, cx1)
    # VDD joins the two VDD rings on Metal1 above them, over the i0_add ring
    box(top, "M1", ax0 + 0.5, pr_y1 + 0.3, cx1 - 0.5, pr_y1 + 0.6)
    for xa in (ax0 + 0.5, cx1 - 0.5):
        box(top, "M1", xa - 0.15, pr_y1 - 0.5, xa + 0.15, pr_y1 + 0.6)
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
        guard_ring(top, "ptap1", x0, ring_y0, x1, ring_y1)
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
    label(top, "M1", "VSS", ax0 + 0.5, ring_y0 + 0.5)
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
    box(top, "M1", lx1 - 0.5, ring_y0 + 0.2, nx0 + 0.5, ring_y0 + 0.8)

    # ---- MIM on vb right of the analog NMOS ring, clear of the channel: its top plate
    # (TopMetal1) to vb through a tab on the right, its bottom plate (Metal5) to VSS through a
    # tab on the left, down to the ring's Metal1
    cx, cy = nx1 + 2.0, 1.2
    place_pcell(top, "cmim", {"w": "15u", "l": "15u"}, cx, cy)
    tx, ty = cx + 17.5, cy + 13.0
    box(top, "TM1", cx + 14.0, ty - 1.0, tx + 1.0, ty + 1.0)
    via(top, "TV1", tx, ty)
    via_stack(top, tx, ty, 2, 5)
    pins.up.append(("vb", tx, ty, 2))
    bx, by = cx - 1.0, ring_y0 + 1.5
    box(top, "M5", bx - 0.3, by - 0.3, cx, by + 0.3)
    via_stack(top, bx, by, 1, 5)
    box(top, "M1", nx1 - 0.5, by - 0.15, bx, by + 0.15)

    # ---- resistors below the NMOS rings, all horizontal and in one orientation, so their
    # sheet gradients agree. R2 (transimpedance load) with its a end under the logic and its
    # cmp end under the array's centre.
    resistor(top, pins, "rppd", "0.5u", "77.4u", r2x, 1.0, "a", "cmp")
    # Rin: R1 (rppd, vcap to xr) then R3 (rhigh, xr to x), joined end to end on Metal1, with
    # vcap at the left end and the x end in the gap between the NMOS rings
    r1l, r1r = resistor(top, pins, "rppd", "1u", "53.9u", 2.78, 4.0, "vcap", None)
    r3l, r3r = resistor(top, pins, "rhigh", "3u", "2.12u", r1r.right + 1.23, 5.0, None, "x")
    box(top, "M1", r1r.left, r1r.bottom, r3l.right, r1r.top)

    # ---- channel
    track = {n: ch_y0 + 0.3 + i * TRACK_PITCH for n, i in TRACKS.items()}
    span = route(top, pins, track)
    # nb has no device in this cell (the schematic's port is unused); a short track carries it
    span["nb"] = (nx1 - 3.0, nx1 - 1.0)
    wire(top, "M3", nx1 - 3.0, track["nb"], nx1 - 1.0, track["nb"], 0.3)
    for net in ("EN", "pb", "nb", "vcap", "i0_add", "up", "dn"):
        label(top, "M3", net, span[net][0], track[net])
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
    segs = {"M2": [], "M4": []}
    for layer, lst, cut in (("M2", pins.up, "V2"), ("M4", pins.down, "V3")):
        for net, x, y, lo in lst:
            if net not in track:
                raise SystemExit(f"draw_schmitt: no track for net {net}")
            ty = track[net]
            via_stack(top, x, y, lo, 2 if layer == "M2" else 4)
            wire(top, layer, x, y, x, ty, VERT_W)
            via(top, cut, x, ty)
            segs[layer].append((net, x, min(y, ty), max(y, ty)))
            s0, s1 = span.get(net, (x, x))
            span[net] = (min(s0, x), max(s1, x))
    for layer, lst in segs.items():
        for i, (na, xa, a0, a1) in enumerate(lst):
            for nb_, xb, b0, b1 in lst[i + 1:]:
                if na != nb_ and abs(xa - xb) < MIN_PIN_DX and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                    raise SystemExit(f"draw_schmitt: {layer} verticals of {na} at x={xa:.2f} "
                                     f"and {nb_} at x={xb:.2f} meet")
    for net, (x0, x1) in span.items():
        span[net] = (x0, max(x1, x0 + 1.0))   # a track with one pin still meets the minimum area
    for na, (a0, a1) in span.items():
        for nb_, (b0, b1) in span.items():
            if na < nb_ and abs(track[na] - track[nb_]) < 0.01 and a0 < b1 + 0.8 and b0 < a1 + 0.8:
                raise SystemExit(f"draw_schmitt: tracks of {na} and {nb_} meet")
    for net, (x0, x1) in span.items():
        wire(top, "M3", x0, track[net], x1, track[net], 0.3)
    return span


def main():
    load_kit()
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilorel_schmitt.gds"
    layout = db.Layout()
    layout.dbu = UM
    draw_schmitt(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"draw_schmitt: wrote {out}")


if __name__ == "__main__":
    main()
