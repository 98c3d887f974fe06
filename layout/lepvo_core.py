# Lepvo pump core layout: the three pump stages, the output stage, every capacitor and the final clock stages.
# Usage: $PYTHON_EXE layout/lepvo_core.py build/gds/lepvo_core.gds
#        $PYTHON_EXE layout/lepvo_core.py doc/layout.png lepvo_core
import functools
import os
import sys

import klayout.db as db

# Sizes -------------------------------------------------------------------
# Every device as in cells/*.spice: kind, W, L (um), fingers.
SIZES = {
    # lepvo_stage
    "MD": ("n", 10, 0.5, 2), "MS": ("n", 10, 0.5, 2), "MN": ("n", 30, 0.5, 6), "MU": ("n", 0.42, 8, 1),
    "MWa": ("n", 2, 0.5, 1), "MWb": ("n", 4, 0.5, 1), "MWc": ("n", 2, 0.5, 1), "MWd": ("n", 2, 0.5, 1),
    "MWe": ("n", 1, 0.5, 1),
    "MP": ("p", 1, 0.35, 1), "MQa": ("p", 1, 0.35, 1), "MQc": ("p", 4, 0.35, 1), "MQd": ("p", 1, 0.35, 1),
    # lepvo_output
    "MO": ("p", 88, 0.35, 8), "MWA": ("p", 4, 0.35, 1), "MWB": ("p", 1, 0.35, 1),
    "MWC": ("n", 4, 0.5, 1), "MWD": ("n", 1, 0.5, 1), "MD4": ("n", 0.42, 0.5, 1), "MB4": ("n", 0.42, 20, 1),
    "MN5": ("n", 10, 0.5, 2), "MN6": ("n", 2, 0.5, 1), "MDA": ("p", 8, 0.35, 2), "MDB": ("p", 16, 0.35, 4),
    # lepvo_fin2, and each half of lepvo_fin1 (40/20 um drawn as two of these, one under each clk1 stage)
    "FP": ("p", 20, 0.35, 4), "FN": ("n", 10, 0.35, 2),
    # lepvo_killfin
    "KN": ("n", 10, 0.5, 2), "KP": ("p", 12, 0.35, 2),
    # lepvo_drv4
    "AN": ("n", 10, 0.5, 2), "BN": ("n", 10, 0.5, 2), "BP": ("p", 12, 0.35, 2),
    "CN": ("n", 3, 0.35, 1), "CP": ("p", 3, 0.35, 1),
}
# MIM capacitors: unit side (um), columns, rows
CAPS = {"C": (27.4, 5, 4), "CU": (25, 1, 1), "C4": (22.35, 2, 1), "C5": (22.4, 1, 1), "C6": (22.4, 1, 1),
        "COUT": (27.4, 5, 4)}

# Wiring of each block: device, drain, gate, source
STAGE_N = [("MN", "g", "u", "prev"), ("MS", "prev", "g", "node"), ("MD", "prev", "prev", "node"),
           ("MWa", "pw", "node", "prev"), ("MWb", "pw", "prev", "node"), ("MWc", "pw", "g", "node"),
           ("MWd", "pw", "u", "prev"), ("MWe", "pw", "prev", "u"), ("MU", "u", "g", "prev")]
STAGE_P = [("MP", "g", "u", "next"), ("MQa", "nwp", "g", "next"), ("MQc", "nwp", "next", "g"),
           ("MQd", "nwp", "u", "next")]
OUT_NWO = [("MO", "out", "n4", "n3"), ("MWA", "nwo", "out", "n3"), ("MWB", "nwo", "n3", "out")]
OUT_PWO = [("MWC", "pwo", "n3", "n2"), ("MWD", "pwo", "n2", "n3"), ("MD4", "n3", "n3", "n4"),
           ("MB4", "n4", "n3", "n2")]
OUT_PWOUT = [("MN5", "n5", "n6", "out"), ("MN6", "n6", "n5", "out")]
OUT_DNW = [("MDA", "dnw", "out", "n2"), ("MDB", "dnw", "n2", "out")]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
SD = 0.29       # source/drain strip: licon 0.17 and 0.06 to each gate
GRID = 0.005
GAP = 0.6       # between devices in a row, beyond their bus extensions
EXT = 0.5       # drain bus extended left, source bus right, to its riser
RW = 0.4        # met3 riser and column width
PITCH = 1.0     # local met4 tracks: 0.6 wide
TW = 0.6
Y0 = 6.5        # diffusion bottom of each block's device row
# capm bottom of the capacitor row: above the tallest finger and nine upper tracks, with room for the top straps
Y_CAP = max(30.0, Y0 + max(SIZES[d[0]][1] / SIZES[d[0]][3] for d in STAGE_N + STAGE_P + OUT_NWO + OUT_PWO
                           + OUT_PWOUT + OUT_DNW) + 1.0 + 8 * PITCH + 4.5)
SW = 2.5        # clock strap to a pumping capacitor's bottom plate
BAND = ["n5", "n3", "n2", "n1", "vin", "out", "clk1", "clk2", "clk3", "clk5", "clk4"]
BAND_PITCH, BAND_W = 1.2, 0.8
BAND_H = 1.0 + (len(BAND) - 1) * BAND_PITCH + 1.0
INPUTS = ["pu1", "vss", "pd1", "pu2", "pd2", "ka1", "ka2", "early2"]   # vss between the long pu1 and pd1
STAGE_PITCH = CAPS["C"][1] * (CAPS["C"][0] + 1.2) - 1.2 + 0.4 + 1.5   # the pumping capacitor's met3, 1.5 to the next

ly = db.Layout()
ly.dbu = 0.001


# Primitives -----------------------------------------------------------------
def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    r = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    cell.shapes(ly.layer(*LAYERS[layer])).insert(r)
    return r


def cuts(cell, layer, r, size, space, ix=0.0, iy=0.0):
    """Fill box r with square cuts, at least ix and iy in from its edges; return their extent."""
    def axis(lo, hi, inset):
        lo, room, a, b = round(lo / GRID), round((hi - lo - 2 * inset - size) / GRID), round(size / GRID), round(space / GRID)
        n = max(1, room // (a + b) + 1)
        start = lo + round(inset / GRID) + (room - (n - 1) * (a + b)) // 2
        return [(start + i * (a + b)) * GRID for i in range(n)]
    xs, ys = axis(r.left, r.right, ix), axis(r.bottom, r.top, iy)
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return db.DBox(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def label(cell, layer, text, r):
    """Put a port name on a metal shape as text on the layer's label purpose (datatype 5)."""
    c = r.center()
    cell.shapes(ly.layer(LAYERS[layer][0], 5)).insert(db.DText(text, db.DTrans(c.x, c.y)))


def place(top, cell, x, y, flip=False):
    """Place cell at (x, y), mirrored in y when flip; return the transformation."""
    t = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return t


def via(cell, x, y, lo=1):
    """Stacked vias from met{lo} to met3 centred on (x, y), with 0.4 um pads."""
    x, y = snap(x), snap(y)   # a centre off the grid would make a cut 5 nm short
    if lo == 1:
        rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vline(cell, x, y0, y1, w=RW):
    """A met3 column, at least 0.8 um long for met3's minimum area."""
    lo, hi = min(y0, y1) - 0.2, max(y0, y1) + 0.2
    return rect(cell, "m3", x - w / 2, min(lo, hi - 0.8), x + w / 2, hi)


class Tracks:
    """Horizontal met4 tracks, one a net, spanning the columns that drop a via3 on them."""

    def __init__(self, y0, nets, step, w=TW):
        self.y = {n: y0 + i * step for i, n in enumerate(nets)}
        self.xs = {n: [] for n in nets}
        self.w = w

    def via(self, cell, net, x, w=RW):
        y = self.y[net]
        rect(cell, "m3", x - w / 2, y - self.w / 2, x + w / 2, y + self.w / 2)
        cuts(cell, "via3", db.DBox(x - w / 2, y - self.w / 2, x + w / 2, y + self.w / 2), 0.2, 0.2, 0.1, 0.1)
        self.xs[net] += [x - w / 2, x + w / 2]

    def riser(self, cell, net, x, y, lo=2):
        """A via at (x, y) and a met3 riser from it to the track."""
        via(cell, x, y, lo)
        vline(cell, x, y, self.y[net])
        self.via(cell, net, x)

    def draw(self, cell):
        out = {}
        for n, xs in self.xs.items():
            if xs:
                y = self.y[n]
                out[n] = rect(cell, "m4", min(xs) - 0.3, y - self.w / 2, max(xs) + 0.3, y + self.w / 2)
        return out


# Devices and wells ------------------------------------------------------------------------
@functools.lru_cache(None)
def mos(kind, w, l, nf):
    """One lvt MOS of nf fingers, gate bar below the diffusion (y < 0).

    Source and drain strips alternate, source first, each with li1 and met1.
    A met2 drain bus crosses the strips on the gate side, a source bus beyond
    it. Returns the cell and its ports: s and d on met2, g on met1.
    """
    name = f"{kind}fet_lvt_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    wf, p = snap(w / nf), l + SD
    assert abs(wf * nf - w) < 1e-6 and wf >= 0.42, "finger width must be on grid and 0.42 um or more"
    c = ly.create_cell(name)
    right = nf * p + SD
    xs = [j * p + SD / 2 for j in range(nf + 1)]
    rect(c, "diff", 0, 0, right, wf)
    rect(c, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, right + 0.125, wf + 0.125)
    rect(c, "lvtn", -0.18, -0.18, right + 0.18, wf + 0.18)
    # Gates with 0.13 end caps and a contacted poly bar below
    for i in range(nf):
        rect(c, "poly", SD + i * p, -0.25, SD + i * p + l, wf + 0.13)
    rect(c, "poly", SD, -0.58, right - SD, -0.25)
    row = db.DBox(SD, -0.50, right - SD, -0.33)
    lic = cuts(c, "licon", row, 0.17, 0.17, ix=0.08)
    rect(c, "npc", lic.left - 0.1, -0.60, lic.right + 0.1, -0.23)
    rect(c, "li", row.left, row.bottom, row.right, row.top)
    cuts(c, "mcon", row, 0.17, 0.19, ix=0.06)
    g = rect(c, "m1", SD, -0.56, right - SD, -0.27)
    # Each strip on li1 and met1, then the two met2 buses
    mc = []
    for x in xs:
        e = cuts(c, "licon", db.DBox(x - 0.085, 0, x + 0.085, wf), 0.17, 0.17, iy=0.06)
        mc.append(cuts(c, "mcon", rect(c, "li", x - 0.085, e.bottom - 0.08, x + 0.085, e.top + 0.08), 0.17, 0.19))
    lo, hi = mc[0].bottom - 0.06, mc[0].top + 0.06
    bw = min(2.0, max(0.5, ((hi - lo - 0.3) / 2 // GRID) * GRID))
    hi = max(hi, lo + 2 * bw + 0.3)
    d = rect(c, "m2", xs[0] - 0.13, lo, xs[-1] + 0.13, lo + bw)
    s = rect(c, "m2", xs[0] - 0.13, hi - bw, xs[-1] + 0.13, hi)
    for j, x in enumerate(xs):
        rect(c, "m1", x - 0.13, lo, x + 0.13, hi)
        bus = s if j % 2 == 0 else d
        cuts(c, "via1", db.DBox(x - 0.075, bus.bottom, x + 0.075, bus.top), 0.15, 0.17, iy=0.085)
    return c, {"s": s, "d": d, "g": g}


def tap(cell, kind, x0, y0, x1, y1):
    """A p+ (kind 'p') or n+ tap with li1 and met1 over it; returns the met1 box."""
    r = rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", r, 0.17, 0.17, 0.12, 0.12)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", r, 0.17, 0.19, 0.12, 0.12)
    return rect(cell, "m1", x0, y0, x1, y1)


def ring(cell, kind, box, w=0.5):
    """A tap ring of width w whose inner edge is box; returns its outer box."""
    x0, y0, x1, y1 = box.left - w, box.bottom - w, box.right + w, box.top + w
    tap(cell, kind, x0, y0, x1, box.bottom)
    tap(cell, kind, x0, box.top, x1, y1)
    tap(cell, kind, x0, box.bottom, box.left, box.top)
    tap(cell, kind, box.right, box.bottom, x1, box.top)
    return db.DBox(x0, y0, x1, y1)


def nwell_block(cell, box):
    """PMOS in their own n-well: an n-tap ring 0.6 um out from box, the n-well 0.3 beyond; returns both."""
    nt = ring(cell, "n", box.enlarged(0.6, 0.6))
    return nt, rect(cell, "nwell", nt.left - 0.3, nt.bottom - 0.3, nt.right + 0.3, nt.top + 0.3)


def iso_pwell(cell, box):
    """Isolate box in a p-well over deep n-well.

    Draws the p-well's tap ring 0.6 um out from box, the n-well ring (1.5 um,
    0.4 beyond the deep n-well and 1.1 inside it) with its n-tap ring, and the
    deep n-well. Returns the p-tap ring's, the n-tap ring's and the n-well's outer boxes.
    """
    pw = ring(cell, "p", box.enlarged(0.6, 0.6))
    inner = pw.enlarged(0.4, 0.4)
    nw = inner.enlarged(1.5, 1.5)
    for r in (db.DBox(nw.left, nw.bottom, nw.right, inner.bottom), db.DBox(nw.left, inner.top, nw.right, nw.top),
              db.DBox(nw.left, inner.bottom, inner.left, inner.top), db.DBox(inner.right, inner.bottom, nw.right, inner.top)):
        rect(cell, "nwell", r.left, r.bottom, r.right, r.top)
    dn = inner.enlarged(1.1, 1.1)
    rect(cell, "dnwell", dn.left, dn.bottom, dn.right, dn.top)
    nt = ring(cell, "n", inner.enlarged(0.5, 0.5))
    return pw, nt, nw


@functools.lru_cache(None)
def mim_unit(w, l):
    """One cap_mim_m3_1 of w x l um: capm with met3 0.2 beyond it, via3 0.2 inside it, met4 0.1 inside it."""
    c = ly.create_cell(f"mim_w{w:g}_l{l:g}".replace(".", "p"))
    rect(c, "capm", 0, 0, w, l)
    rect(c, "m3", -0.2, -0.2, w + 0.2, l + 0.2)
    cuts(c, "via3", db.DBox(0, 0, w, l), 0.2, 0.2, 0.2, 0.2)
    rect(c, "m4", 0.1, 0.1, w - 0.1, l - 0.1)
    return c


def mim(cell, name, x, y, space=1.2):
    """Capacitor name of CAPS as units 1.2 um apart, capm from (x, y); returns its top (met4) and bottom (met3) plates."""
    w, nx, ny = CAPS[name]
    unit = mim_unit(w, w)
    for i in range(nx):
        for j in range(ny):
            place(cell, unit, x + i * (w + space), y + j * (w + space))
    x1, y1 = x + nx * w + (nx - 1) * space, y + ny * w + (ny - 1) * space
    return rect(cell, "m4", x + 0.1, y + 0.1, x1 - 0.1, y1 - 0.1), rect(cell, "m3", x - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)


def top_strap(cell, x, top, y=Y_CAP - 3.0):
    """A capacitor's top plate down to the met3 column at x: via3 at y, met4 up into the plate."""
    cuts(cell, "via3", db.DBox(x - RW / 2, y - 0.2, x + RW / 2, y + 0.2), 0.2, 0.2, 0.1, 0.1)
    rect(cell, "m4", x - 0.3, y - 0.3, x + 0.3, top.bottom + 1.0)


# Blocks ---------------------------------------------------------------------------------
def row(cell, x, devices):
    """Place devices left to right from x, diffusion bottoms on Y0; return their placements and box."""
    out, box = {}, db.DBox()
    for name, d, g, s in devices:
        c, ports = mos(*SIZES[name])
        bb = c.dbbox()
        t = place(cell, c, x + EXT - bb.left, Y0)
        tb = (t * bb).enlarged(EXT, 0)
        out[name] = (t, ports, (d, g, s))
        box += tb
        x = tb.right + GAP
    return out, box


def wire(cell, devs, up, lo):
    """Drain and source buses up to their upper tracks, gates down to their lower tracks."""
    for t, ports, (d, g, s) in devs.values():
        db_, sb, gb = t * ports["d"], t * ports["s"], t * ports["g"]
        rect(cell, "m2", db_.left - EXT, db_.bottom, db_.left, db_.top)
        rect(cell, "m2", sb.right, sb.bottom, sb.right + EXT, sb.top)
        up.riser(cell, d, db_.left - EXT + 0.2, db_.center().y)
        up.riser(cell, s, sb.right + EXT - 0.2, sb.center().y)
        lo.riser(cell, g, gb.center().x, gb.center().y, lo=1)


def column(cell, x, nets, tracks, y0, y1):
    """A met3 column from y0 to y1 with a via3 on the tracks of nets."""
    vline(cell, x, y0, y1)
    for tr in tracks:
        for n in nets:
            if n in tr.y:
                tr.via(cell, n, x)


@functools.lru_cache(None)
def stage():
    """One pump stage: its capacitor over a strip of CU, the isolated p-well and MP's n-well.

    The strip's nets run on met4 tracks, upper ones for drains and sources,
    lower ones for gates; met3 columns join them and drop into the band below
    (y < 0). Returns the cell and the x of each column that the band takes.
    """
    c = ly.create_cell("lepvo_stage")
    # NMOS in the isolated p-well, PMOS in their own n-well 4.5 um beyond the deep n-well
    nd, nbox = row(c, 35.0, STAGE_N)
    pw, nt, nw = iso_pwell(c, nbox)
    pd, pbox = row(c, nw.right + 4.1 + 1.4, STAGE_P)
    pt, _ = nwell_block(c, pbox)
    up = Tracks((nbox + pbox).top + 0.8, ["pw", "nwp", "u", "g", "next", "prev", "node"], PITCH)
    lo = Tracks(Y0 - 1.3, ["prev", "g", "u", "node", "next"], -PITCH)
    # Pumping capacitor over the strip, fed by the clock strap at its left edge
    ctop, cbot = mim(c, "C", 0.2, Y_CAP)
    rect(c, "m3", 0.2, -BAND_H, 0.2 + SW, cbot.bottom + 1.0)
    # Kill capacitor CU: u on both u tracks, kclk down to the band
    utop, ubot = mim(c, "CU", 4.5, 1.0)
    for tr in (up, lo):
        tr.xs["u"].append(utop.center().x)
    kx = utop.center().x
    vline(c, kx, -BAND_H, ubot.bottom + 0.5, w=1.0)
    assert nbox.left > ubot.right + 5.0 and max(up.y.values()) < Y_CAP - 4.0, "the strip outgrew its room"
    wire(c, nd, up, lo)
    wire(c, pd, up, lo)
    # Body ties: p-well ring to pw, n-well ring to nwp, deep n-well ring down to the band
    up.riser(c, "pw", pw.left + 0.25, pw.top - 0.25, lo=1)
    up.riser(c, "nwp", pt.left + 0.25, pt.top - 0.25, lo=1)
    xd = nt.left + 0.25
    via(c, xd, nt.bottom + 0.25)
    vline(c, xd, -BAND_H, nt.bottom + 0.25)
    # Columns: g joins its tracks; prev, node and next also drop into the band
    x = pt.right + 1.5
    cols = {}
    for n in ("g", "prev", "next", "node"):
        column(c, x, [n], (up, lo), -BAND_H if n != "g" else lo.y[n], up.y[n] if n != "node" else Y_CAP - 3.0)
        cols[n] = x
        x += 1.0
    top_strap(c, cols["node"], ctop)
    assert x < STAGE_PITCH - 1.0, "the strip is wider than its capacitor"
    up.draw(c)
    lo.draw(c)
    return c, {"clk": 0.2 + SW / 2, "kclk": kx, "dnw": xd, "prev": cols["prev"], "node": cols["node"],
               "next": cols["next"]}


@functools.lru_cache(None)
def output():
    """The output stage: COUT over MO's n-well and the deep n-well dnwo, C4, C5 and C6 below the band.

    dnwo holds two p-wells, pwo (MWC, MWD, MD4, MB4) and one on out (MN5, MN6),
    and an n-well pocket for MDA and MDB, whose body is dnwo itself.
    Returns the cell and the band's columns, as net: x.
    """
    c = ly.create_cell("lepvo_output")
    ctop, cbot = mim(c, "COUT", 0.2, Y_CAP)
    rect(c, "m3", 0.2, -BAND_H, 0.2 + SW, cbot.bottom + 1.0)   # vss, on to the vss track below the drivers
    # MO, MWA, MWB in the n-well nwo
    od, obox = row(c, 5.0, OUT_NWO)
    ot, onw = nwell_block(c, obox)
    # Two p-wells over one deep n-well, their n-well rings overlapping by 1 um, alike in height
    x = onw.right + 4.5 + 0.4 + 3.0
    ad, abox = row(c, x, OUT_PWO)
    bd, bbox = row(c, abox.right + 6.0 - 1.0, OUT_PWOUT)
    ybox = abox + bbox
    apw, ant, anw = iso_pwell(c, db.DBox(abox.left, ybox.bottom, abox.right, ybox.top))
    bpw, bnt, bnw = iso_pwell(c, db.DBox(bbox.left, ybox.bottom, bbox.right, ybox.top))
    # The pocket: n-well on dnwo for MDA and MDB, over the same deep n-well
    dd, dbox = row(c, bnw.right + 0.5, OUT_DNW)
    pk = rect(c, "nwell", bnw.right - 1.0, bnw.bottom, dbox.right + 1.0, bnw.top)
    rect(c, "dnwell", pk.left, pk.bottom + 0.4, pk.right - 0.4, pk.top - 0.4)
    up = Tracks((obox + ybox + dbox).top + 0.8, ["nwo", "pwo", "dnw", "n6", "n5", "n4", "n2", "n3", "out"], PITCH)
    lo = Tracks(Y0 - 1.3, ["n4", "out", "n3", "n2", "n6", "n5"], -PITCH)
    assert max(up.y.values()) < Y_CAP - 4.0, "the strip outgrew its room"
    for devs in (od, ad, bd, dd):
        wire(c, devs, up, lo)
    # Body ties
    up.riser(c, "nwo", ot.left + 0.25, ot.top - 0.25, lo=1)
    up.riser(c, "pwo", apw.left + 0.25, apw.top - 0.25, lo=1)
    up.riser(c, "out", bpw.left + 0.25, bpw.top - 0.25, lo=1)
    up.riser(c, "dnw", ant.left + 0.25, ant.top - 0.25, lo=1)
    # Columns: n2, n3 and n5 to the band, out up to COUT; n4, n5 and n6 down to C4, C5 and C6
    level = {"n4": -BAND_H - 1.2, "n5": -BAND_H - 2.2, "n6": -BAND_H - 3.2}
    x = pk.right + 1.5
    cols = {}
    for n in ("n2", "n3", "out", "n4", "n5", "n6"):
        column(c, x, [n], (up, lo), level.get(n, -BAND_H), up.y[n] if n != "out" else Y_CAP - 3.0)
        cols[n] = x
        x += 1.0
    top_strap(c, cols["out"], ctop)
    # C4, C5, C6 in a row below the band: bottom plates up to the band, top plates on met4 to their
    # columns, each at its own level, the farthest highest so that no strap crosses another
    x = 4.5
    for name, topnet, botnet in (("C4", "n4", "clk4"), ("C5", "n5", "clk2"), ("C6", "n6", "clk1")):
        t, b = mim(c, name, x, -BAND_H - 5.0 - CAPS[name][0])
        rect(c, "m3", b.left, b.top - 1.0, b.left + 1.2, -1.0)
        cols[botnet] = b.left + 0.6
        xs, y, xc = t.right - 1.0, level[topnet], cols.pop(topnet) if topnet != "n5" else cols[topnet]
        rect(c, "m4", xs - 0.3, t.top - 1.0, xs + 0.3, y + 0.3)
        rect(c, "m4", min(xs, xc) - 0.3, y - 0.3, max(xs, xc) + 0.3, y + 0.3)
        cuts(c, "via3", db.DBox(xc - RW / 2, y - 0.2, xc + RW / 2, y + 0.2), 0.2, 0.2, 0.1, 0.1)
        x = b.right + 1.5
    up.draw(c)
    lo.draw(c)
    return c, cols


@functools.lru_cache(None)
def driver(name, nk, pk, split, tie_ns=True, join_d=True, tie_ps=True, txl=2.2, txr=2.2):
    """A final clock stage: NMOS (flipped) below PMOS, gate bars facing across a 2 um gap.

    split: separate gates, the PMOS's escaping left and the NMOS's right;
    otherwise one gate joined at the left. The drains meet in a met2 box o
    unless join_d is false; the sources go to the vss tap below and the vin
    tap above (unless tie_ns or tie_ps is false), which reach txl and txr
    beyond the devices for their columns. Returns the cell and its ports.
    """
    c = ly.create_cell(name)
    n, pn = mos(*SIZES[nk])
    p, pp = mos(*SIZES[pk])
    tn = place(c, n, 0, 0, flip=True)
    tp = place(c, p, snap((n.dbbox().width() - p.dbbox().width()) / 2), 2.0)
    nb, pb = tn * n.dbbox(), tp * p.dbbox()
    gn, gp, dn, dp, sn, sp = (t * ports[k] for t, ports, k in
                              ((tn, pn, "g"), (tp, pp, "g"), (tn, pn, "d"), (tp, pp, "d"), (tn, pn, "s"), (tp, pp, "s")))
    bb = nb + pb
    ports = {"dn": dn, "dp": dp, "sn": sn, "sp": sp}
    if join_d:
        ports["o"] = rect(c, "m2", dp.left, dn.bottom, dp.right, dp.top)
    # Gate escapes: a via stack to met3 at each escape point
    if split:
        xp, xn = bb.left - 0.4, bb.right + 0.4
        rect(c, "m1", xp - 0.2, gp.bottom, gp.left, gp.top)
        rect(c, "m1", gn.right, gn.bottom, xn + 0.2, gn.top)
        ports["gp"], ports["gn"] = (xp, gp.center().y), (xn, gn.center().y)
    else:
        xg = bb.left - 0.4
        rect(c, "m1", xg - 0.2, gn.bottom, xg + 0.2, gp.top)
        rect(c, "m1", xg, gp.bottom, gp.left, gp.top)
        rect(c, "m1", xg, gn.bottom, gn.left, gn.top)
        ports["g"] = (xg, 1.0)
    for k in ("gp", "gn", "g"):
        if k in ports:
            via(c, *ports[k])
    # Supply taps: vss below the NMOS, vin above the PMOS, each joined to its source bus
    vss = tap(c, "p", bb.left - txl, nb.bottom - 0.8, bb.right + txr, nb.bottom - 0.3)
    if tie_ns:
        rect(c, "m2", sn.left, vss.bottom, sn.right, sn.top)
        cuts(c, "via1", db.DBox(sn.left, vss.bottom, sn.right, vss.top), 0.15, 0.17, 0.085, 0.085)
    vin = tap(c, "n", bb.left - txl, pb.top + 0.3, bb.right + txr, pb.top + 0.8)
    if tie_ps:
        rect(c, "m2", sp.left, sp.bottom, sp.right, vin.top)
        cuts(c, "via1", db.DBox(sp.left, vin.bottom, sp.right, vin.top), 0.15, 0.17, 0.085, 0.085)
    rect(c, "nwell", vin.left - 0.3, pb.bottom - 0.3, vin.right + 0.3, vin.top + 0.3)
    ports["vin"], ports["vss"] = vin, vss
    return c, ports


@functools.lru_cache(None)
def nand():
    """lepvo_drv4's logic stage: column A (MAn, gate clk) and column B (MBp over MBn, gate early).

    out is A's drain, carried up on met2 to B's PMOS drain; x joins A's NMOS source to B's NMOS drain
    on a met3 jumper. Returns the cell and its ports: o, g (clk), ge (early), vin, vss.
    """
    c = ly.create_cell("lepvo_nand")
    n, pn = mos(*SIZES["AN"])
    ta = place(c, n, 0, 0, flip=True)
    nb = ta * n.dbbox()
    gn, dn, asn = (ta * pn[k] for k in ("g", "d", "s"))
    xg = nb.left - 0.4
    rect(c, "m1", xg - 0.2, gn.bottom, gn.left, gn.top)
    via(c, xg, gn.center().y)
    sa = tap(c, "p", nb.left - 2.2, nb.bottom - 0.8, nb.right + 0.3, nb.bottom - 0.3)
    b, pb = driver("lepvo_nand_b", "BN", "BP", False, join_d=False, txl=0.3)
    tb = place(c, b, nb.right + 0.3 + 3.0 - b.dbbox().left, 0)
    bdp, bdn = tb * pb["dp"], tb * pb["dn"]
    o = rect(c, "m2", dn.left, dn.bottom, dn.right, bdp.top)
    rect(c, "m2", o.right - 0.1, bdp.bottom, bdp.left, bdp.top)
    xj = (o.right + bdp.left) / 2
    rect(c, "m2", asn.right, asn.bottom, xj + 0.2, asn.top)
    rect(c, "m2", xj - 0.2, bdn.bottom, bdn.left, bdn.top)
    via(c, xj, asn.center().y, lo=2)
    via(c, xj, bdn.center().y, lo=2)
    vline(c, xj, asn.center().y, bdn.center().y)
    # vss joined on met1 across the two columns; vin is B's tap
    sb = tb * pb["vss"]
    vss = rect(c, "m1", sa.left, sa.bottom, sb.right, sa.top)
    ge = tb * db.DPoint(*pb["g"])
    return c, {"o": o, "g": (xg, gn.center().y), "ge": (ge.x, ge.y), "vin": tb * pb["vin"], "vss": vss}


@functools.lru_cache(None)
def pulldown():
    """lepvo_drv4's bootstrapped pull-down: MCp (gate pu) over MCn (gate pd), in series.

    y joins MCp's source to MCn's drain on a met3 jumper; MCp's drain bus runs right to o, above
    MCn's gate escape, where clk4 rises to the band. Returns the cell and its ports: o, gp (pu),
    gn (pd), vin, vss.
    """
    c, ports = driver("lepvo_clk4_pd", "CN", "CP", True, join_d=False, tie_ps=False)
    sp, dn, dp = ports["sp"], ports["dn"], ports["dp"]
    yj = (max(sp.left, dn.left) + min(sp.right, dn.right)) / 2
    via(c, yj, sp.center().y, lo=2)
    via(c, yj, dn.center().y, lo=2)
    vline(c, yj, sp.center().y, dn.center().y)
    xo = ports["gn"][0]
    rect(c, "m2", dp.right - 0.1, dp.bottom, xo + 0.2, dp.top)
    o = db.DBox(xo - 0.2, dp.center().y - 0.2, xo + 0.2, dp.center().y + 0.2)
    return c, {"o": o, "gp": ports["gp"], "gn": ports["gn"], "vin": ports["vin"], "vss": ports["vss"]}


# The core -------------------------------------------------------------------------------
def core():
    """Three stages and the output stage over the band of shared nets, the final clock stages below it."""
    top = ly.create_cell("lepvo_core")
    band = Tracks(-1.0, BAND, -BAND_PITCH, w=BAND_W)
    st, sp = stage()
    for k, (prev, node, nxt) in enumerate((("vin", "n1", "n2"), ("n1", "n2", "n3"), ("n2", "n3", "n5"))):
        x = k * STAGE_PITCH
        place(top, st, x, 0)
        nets = {"prev": prev, "node": node, "next": nxt, "dnw": "vin" if k == 0 else "out",
                "kclk": "clk5" if k == 1 else "clk3"}
        for role, net in nets.items():
            band.via(top, net, x + sp[role])
        band.via(top, "clk2" if k == 1 else "clk1", x + sp["clk"], w=SW)
    oc, op = output()
    xo = 3 * STAGE_PITCH
    place(top, oc, xo, 0)
    for net, x in op.items():
        band.via(top, net, xo + x)
    # Final clock stages in a row below the band, their inputs on tracks below them
    clk, cp = driver("lepvo_clkdrv", "FN", "FP", True)
    kill, kp = driver("lepvo_killdrv", "KN", "KP", False)
    nd, np_ = nand()
    pdn, pp = pulldown()
    ydrv = -BAND_H - 1.0 - max(d.dbbox().top for d in (clk, kill, nd, pdn))
    inp = Tracks(ydrv + min(d.dbbox().bottom for d in (clk, kill, nd, pdn)) - 1.0, INPUTS, -BAND_PITCH, w=BAND_W)
    rect(top, "m3", xo + 0.2, inp.y["vss"] - 0.5, xo + 0.2 + SW, -BAND_H)
    # clk1's final stage is drawn as two halves, under stages 1 and 3, and clk2's under stage 2,
    # so that each pumping capacitor has a driver of its own right below its strap
    placed = []
    for k, (pu, pd) in enumerate((("pu1", "pd1"), ("pu2", "pd2"), ("pu1", "pd1"))):
        x = k * STAGE_PITCH + sp["clk"] - cp["o"].center().x
        t = place(top, clk, x, ydrv)
        o = t * cp["o"]
        # The equal clock strap: driver drains to the stage's strap at the band's bottom edge
        xs = k * STAGE_PITCH + sp["clk"]
        cuts(top, "via2", db.DBox(xs - SW / 2, o.bottom, xs + SW / 2, o.top), 0.2, 0.2, 0.1, 0.1)
        rect(top, "m3", xs - SW / 2, o.bottom, xs + SW / 2, -BAND_H)
        placed.append((t, cp, {"gp": pu, "gn": pd}))
    # The kill stages and the NAND sit 45 um into a stage's width, clear of its band columns
    for k, (a, out) in enumerate((("ka1", "clk3"), ("ka2", "clk5"))):
        t = place(top, kill, k * STAGE_PITCH + 45.0, ydrv)
        placed.append((t, kp, {"g": a, "o": out}))
    t = place(top, nd, 2 * STAGE_PITCH + 45.0, ydrv)
    placed.append((t, np_, {"ge": "early2", "o": "clk4", "g": "clk1"}))
    # clk4's bootstrapped pull-down under stage 2, beside clk2's final stage, so that pd2 runs no further
    t = place(top, pdn, STAGE_PITCH + 45.0 + kill.dbbox().width() + 3.0 - pdn.dbbox().left, ydrv)
    placed.append((t, pp, {"gp": "pu1", "gn": "pd2", "o": "clk4"}))
    for t, ports, nets in placed:
        for k, net in nets.items():
            if k == "o":
                o = t * ports["o"]
                band.riser(top, net, o.center().x, o.center().y)
            else:
                p = t * db.DPoint(*ports[k])
                tr = band if net in band.y else inp
                vline(top, p.x, p.y, tr.y[net])
                tr.via(top, net, p.x)
        vin, vss = t * ports["vin"], t * ports["vss"]
        band.riser(top, "vin", vin.left + 0.3, vin.center().y, lo=1)
        inp.riser(top, "vss", vss.right - 0.3, vss.center().y, lo=1)
    inp.via(top, "vss", xo + 0.2 + SW / 2, w=SW)
    # Substrate tie: a p-tap ring round the core on vss, joined to the vss track below each driver
    sub = ring(top, "p", top.dbbox().enlarged(1.5, 1.5), w=1.0)
    for t, ports, _ in placed:
        x = (t * ports["vss"]).right - 0.3
        via(top, x, sub.bottom + 0.5)
        vline(top, x, sub.bottom + 0.5, inp.y["vss"])
    # Ports on met4
    tracks = band.draw(top)
    tracks.update(inp.draw(top))
    for name in ("pu1", "pd1", "pu2", "pd2", "early2", "ka1", "ka2", "out", "vin", "vss"):
        r = tracks[name]
        label(top, "m4", name, db.DBox(r.left, r.bottom, r.left + 1.0, r.top))
    return top


def png(gds, cell, path):
    """Render cell of gds to a small PNG with the kit's layer colours."""
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(gds, False)
    v.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    v.active_cellview().cell_name = cell
    v.max_hier()
    v.zoom_fit()
    b = ly.cell(cell).dbbox() if ly.cell(cell) else db.DBox(0, 0, 4, 3)
    v.save_image_with_options(path, 1200, min(900, round(1200 * b.height() / b.width()) + 40), 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    out = sys.argv[1]
    top = core()
    b = top.dbbox()
    print(f"lepvo_core: {b.width():.2f} x {b.height():.2f} um = {b.area():.0f} um2")
    gds = out if out.endswith(".gds") else os.path.join("build", "gds", "lepvo_core.gds")
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    ly.write(gds)
    if out.endswith(".png"):
        png(gds, sys.argv[2] if len(sys.argv) > 2 else "lepvo_core", out)
