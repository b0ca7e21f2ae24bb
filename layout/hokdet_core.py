#!/usr/bin/env python3
"""hokdet_core layout: the OTA, the reset gate and the 3x3 cap_cmim array, drawn with gdstk.

Devices are the kit's own PCells (nmosHV, pmosHV, cmim of library SG13_dev), drawn one at a time by
the klayout module and copied into gdstk cells; this script places and wires them. Layers are the
kit's (sg13g2.lyp, sg13g2.map). Writes build/layout/hokdet_core.gds.

Floorplan: OTA rows stacked on the left, each device group inside its own guard ring (p+ ring to VSS
around NMOS, n+ ring in the well around PMOS), with M2 tracks along each row and an M3 spine per net
in the channel on the left; the reset gate and the cap array on the right, beside the input pair,
so SUM runs short from the input pair's gate bus to the reset gate and C2.
Run: $PYTHON_EXE layout/hokdet_core.py (KLAYOUT_PATH is not needed: the kit's PCell library is
imported from $PDK_ROOT directly).
"""
import os
import sys

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "hokdet_core.gds")

# ---- layers (sg13g2.map: number, datatype) ----
ACT, POLY, CONT, M1, PSD, V1, M2, V2, M3, NW, MIM, TGO, V3, M4, V4, M5, TV1, TM1 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (36, 0),
    (44, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0))
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}

lib = gdstk.Library("hokdet", unit=1e-6, precision=1e-9)
top = lib.new_cell("hokdet_core")
KLY = kdb.Layout()
KLY.dbu = 0.001
_cells = {}


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    (cell or top).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def pcell(kind, **params):
    """One kit PCell, drawn by KLayout, copied into a gdstk cell (shapes and texts as drawn)."""
    key = (kind, tuple(sorted(params.items())))
    if key in _cells:
        return _cells[key]
    kc = KLY.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert kc is not None, f"PCell {kind} not found"
    name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    gc = lib.new_cell(name)
    for li in KLY.layer_indexes():
        info = KLY.get_info(li)
        it = kc.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                gc.add(gdstk.Label(t.string, (t.x * KLY.dbu, t.y * KLY.dbu), layer=info.layer, texttype=info.datatype))
            elif s.is_box() or s.is_polygon() or s.is_path():
                p = s.polygon.transformed(it.trans())
                pts = [(q.x * KLY.dbu, q.y * KLY.dbu) for q in p.each_point_hull()]
                gc.add(gdstk.Polygon(pts, layer=info.layer, datatype=info.datatype))
            it.next()
    dev = {"cell": gc}
    if kind in ("nmosHV", "pmosHV"):
        def merged(layer):
            r = kdb.Region(kc.begin_shapes_rec(KLY.layer(*layer))).merged()
            return sorted([(b.left, b.bottom, b.right, b.top) for b in (p.bbox().to_dtype(KLY.dbu) for p in r.each())])
        dev["act"] = merged(ACT)[0]
        dev["cols"] = [(b[0], b[2]) for b in merged(M1)]           # S/D M1 columns
        dev["gates"] = [(b[0], b[2]) for b in merged(POLY)]        # gate fingers
    _cells[key] = dev
    return dev


# ---- vias and wires ----
def via(x, y, lo, hi, pad=0.4):
    """Via stack at (x, y) from metal index lo to hi (0 = Metal1 ... 4 = Metal5), pads on each."""
    for i in range(lo, hi + 1):
        rect(METALS[i], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for i in range(lo, hi):
        rect(VIAS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hwire(layer, x0, x1, y, w=0.3):
    rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vwire(layer, x, y0, y1, w=0.3):
    rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def label(layer, text, x, y, w=0.4):
    rect(PIN[layer], x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    top.add(gdstk.Label(text, (g(x), g(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


# ---- rows of devices inside guard rings ----
TRACK = 0.65        # M2 track pitch (0.3 wide)
RING_W = 0.5        # ring Activ width
SPINES = {}         # net -> list of (y) points where a track or ring meets the spine channel


def ring(x0, y0, x1, y1, kind):
    """Tie ring: Activ frame of width RING_W whose inside is (x0, y0, x1, y1), contacts, Metal1.
    kind 'p': p+ substrate ties (pSD); 'n': n+ well ties (the caller draws the NWell)."""
    w = RING_W
    o = (x0 - w, y0 - w, x1 + w, y1 + w)
    rect(M1, o[0] + 0.05, o[1] + 0.05, o[2] - 0.05, y0 - 0.05)
    rect(M1, o[0] + 0.05, y1 + 0.05, o[2] - 0.05, o[3] - 0.05)
    rect(M1, o[0] + 0.05, o[1] + 0.05, x0 - 0.05, o[3] - 0.05)
    rect(M1, x1 + 0.05, o[1] + 0.05, o[2] - 0.05, o[3] - 0.05)
    for (a, b, c, d) in ((o[0], o[1], o[2], y0), (o[0], y1, o[2], o[3]), (o[0], y0, x0, y1), (x1, y0, o[2], y1)):
        rect(ACT, a, b, c, d)
        if kind == "p":
            rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        # contacts along the side, 0.16 at 0.4 pitch; the sides leave the corners to top and bottom
        horiz = d == y0 or b == y1
        n0, n1 = (a, c) if horiz else (y0 + 0.1, y1 - 0.1)
        mid = (b + d) / 2 if horiz else (a + c) / 2
        k = int((n1 - n0 - 0.3) / 0.4) + 1
        for i in range(k):
            t = (n0 + n1) / 2 + (i - (k - 1) / 2) * 0.4
            if horiz:
                rect(CONT, t - 0.08, mid - 0.08, t + 0.08, mid + 0.08)
            else:
                rect(CONT, mid - 0.08, t - 0.08, mid + 0.08, t + 0.08)
    return o


class Row:
    """Devices in a line, Activ bottoms at local y = 0, gate straps above, S/D stubs down to M2
    tracks below, gate stubs up to M2 tracks above; groups each in their own ring.
    flip mirrors the row about its origin's x axis (gates below, S/D tracks above)."""

    def __init__(self, ox, oy, flip=False):
        self.ox, self.oy, self.flip = ox, oy, flip

    def X(self, x):
        return self.ox + x

    def Y(self, y):
        return self.oy - y if self.flip else self.oy + y

    def r(self, layer, x0, y0, x1, y1):
        rect(layer, self.X(x0), self.Y(y0), self.X(x1), self.Y(y1))

    def build(self, groups, bot, topt, sides, gap=0.6, group_gap=3.0, lean=()):
        """groups: list of dict(kind 'n'|'p', ring net, devs [(dev, [col nets], gate net)]).
        bot / topt: track nets below / above. sides: net -> 'L' (to the spine), 'R' (right end), None.
        lean: nets (SUM) kept almost off Metal1: a via right at the column's end or on one gate
        contact, then Metal2 to the track, which must be the innermost on its side."""
        ybot = {n: -1.0 - TRACK * i for i, n in enumerate(bot)}
        x = 0.0
        placed = []
        for grp in groups:
            gx0 = x
            x += RING_W + 1.3
            for dev, cols, gate in grp["devs"]:
                a = dev["act"]
                dx = x - a[0]
                placed.append((grp, dev, cols, gate, dx))
                x = dx + a[2] + gap
            grp["x0"], grp["x1"] = gx0 + RING_W, x - gap + 1.3
            x = grp["x1"] + RING_W + group_gap
        hmax = max(p[1]["act"][3] for p in placed)
        ytop = {n: hmax + 1.3 + TRACK * i for i, n in enumerate(topt)}
        yb_in = (min(ybot.values()) - 0.55) if bot else -1.0
        yt_in = (max(ytop.values()) + 0.55) if topt else hmax + 1.0
        self.ytrack = {**{("b", n): y for n, y in ybot.items()}, **{("t", n): y for n, y in ytop.items()}}
        ends = {}

        def use(key, xx):
            lo, hi = ends.get(key, (xx, xx))
            ends[key] = (min(lo, xx), max(hi, xx))

        lean_gates = []
        for grp, dev, cols, gate, dx in placed:
            a = dev["act"]
            top.add(gdstk.Reference(dev["cell"], (self.X(dx), self.Y(0)), x_reflection=self.flip))
            for (c0, c1), net in zip(dev["cols"], cols):
                cx = dx + (c0 + c1) / 2
                if net == grp["net"]:                    # straight down into the ring
                    self.r(M1, dx + c0, yb_in - 0.2, dx + c1, a[1])
                elif net in lean:
                    assert net == bot[0]
                    self.r(M1, cx - 0.155, a[1], cx + 0.155, a[1] + 0.31)
                    self.r(V1, cx - 0.095, a[1] + 0.06, cx + 0.095, a[1] + 0.25)
                    self.r(M2, cx - 0.15, ybot[net], cx + 0.15, a[1] + 0.31)
                    use(("b", net), cx)
                else:
                    y = ybot[net]
                    self.r(M1, dx + c0, y, dx + c1, a[1])
                    self.r(M1, cx - 0.15, y - 0.15, cx + 0.15, y + 0.15)
                    self.r(V1, cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
                    use(("b", net), cx)
            # gate strap: poly across the fingers above the Activ, contacts, Metal1 bar
            gx0, gx1 = dx + dev["gates"][0][0], dx + dev["gates"][-1][1]
            t = a[3]
            self.r(POLY, gx0, t + 0.15, gx1, t + 0.55)
            cx = (gx0 + gx1) / 2
            if gate in lean:                             # contact drawn below, shared by neighbours
                assert gate == topt[0]
                lean_gates.append([gate, gx0, gx1, t])
                continue
            k = max(1, int((gx1 - gx0 - 0.14) / 0.4))
            for i in range(k):
                cx = (gx0 + gx1) / 2 + (i - (k - 1) / 2) * 0.4
                self.r(CONT, cx - 0.08, t + 0.27, cx + 0.08, t + 0.43)
            self.r(M1, gx0 + 0.02, t + 0.22, gx1 - 0.02, t + 0.48)
            cx = (gx0 + gx1) / 2
            if gate == grp["net"]:
                self.r(M1, cx - 0.08, t + 0.3, cx + 0.08, yt_in + 0.2)
            else:
                y = ytop[gate]
                self.r(M1, cx - 0.08, t + 0.3, cx + 0.08, y)
                self.r(M1, cx - 0.15, y - 0.15, cx + 0.15, y + 0.15)
                self.r(V1, cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
                use(("t", gate), cx)
        # lean gates: neighbouring straps of the same net joined in poly, one contact, a via on it
        # and Metal2 up to the track, so the net carries as little Metal1 as can be
        merged = []
        for lg in lean_gates:
            if merged and merged[-1][0] == lg[0] and merged[-1][3] == lg[3] and lg[1] - merged[-1][2] < 1.5:
                self.r(POLY, merged[-1][2] - 0.01, lg[3] + 0.15, lg[1] + 0.01, lg[3] + 0.55)
                merged[-1][2] = lg[2]
            else:
                merged.append(list(lg))
        for gate, gx0, gx1, t in merged:
            cx = (gx0 + gx1) / 2
            self.r(CONT, cx - 0.08, t + 0.27, cx + 0.08, t + 0.43)
            self.r(M1, cx - 0.155, t + 0.195, cx + 0.155, t + 0.505)
            self.r(V1, cx - 0.095, t + 0.255, cx + 0.095, t + 0.445)
            self.r(M2, cx - 0.15, t + 0.2, cx + 0.15, ytop[gate])
            use(("t", gate), cx)
        # one pSD over each PMOS group's devices (the PCells' own pSD would leave slivers between)
        for grp in groups:
            if grp["kind"] == "n":
                ds = [(dx, dev) for gp, dev, _, _, dx in placed if gp is grp]
                self.r(PSD, ds[0][0] + ds[0][1]["act"][0] - 0.4, -0.4, ds[-1][0] + ds[-1][1]["act"][2] + 0.4,
                       max(dev["act"][3] for _, dev in ds) + 0.4)
        # rings, wells, thick oxide
        self.rings = []
        for grp in groups:
            o = ring(self.X(grp["x0"]), min(self.Y(yb_in), self.Y(yt_in)), self.X(grp["x1"]),
                     max(self.Y(yb_in), self.Y(yt_in)), grp["kind"])
            e = 0.8 if grp["kind"] == "n" else 0.4
            rect(TGO, o[0] - 0.4, o[1] - 0.4, o[2] + 0.4, o[3] + 0.4)
            if grp["kind"] == "n":
                rect(NW, o[0] - e, o[1] - e, o[2] + e, o[3] + e)
            grp["outer"] = o
            self.rings.append((grp["net"], o))
        self.bbox = (min(gp["outer"][0] for gp in groups) - 0.8, min(gp["outer"][1] for gp in groups) - 0.8,
                     max(gp["outer"][2] for gp in groups) + 0.8, max(gp["outer"][3] for gp in groups) + 0.8)
        # M2 tracks
        self.ends = {}
        for (side, net), (lo, hi) in ends.items():
            y = self.Y(self.ytrack[(side, net)])
            s = sides.get(net)
            lo, hi = self.X(lo) - 0.3, self.X(hi) + 0.3
            if s == "L":
                lo = SPINE_X[net]
                SPINES.setdefault(net, []).append(y)
                via(SPINE_X[net], y, 1, 2)
            elif s == "R":
                hi = self.bbox[2]
            hwire(M2, lo, hi, y)
            self.ends[net] = (hi, y)
        return self

    def ring_to_spine(self, i=0):
        """The ring's left side to its net's spine, by an M2 strap at the ring's bottom side."""
        net, o = self.rings[i]
        y = o[1] + RING_W / 2
        via(o[0] + RING_W / 2, y, 0, 1)
        hwire(M2, SPINE_X[net], o[0] + RING_W / 2, y, 0.4)
        via(SPINE_X[net], y, 1, 2)
        SPINES.setdefault(net, []).append(y)


# ---- the OTA's devices (spice/hokdet_ota.spice; sizes as there) ----
def nmos(w, l, ng):
    return pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


def pmos(w, l, ng):
    return pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=ng)


SPINE_NETS = ["VDD", "IB", "TAIL", "D1", "VBP2", "VBN2", "VBN1", "F1", "F2", "AMP", "VSS"]
SPINE_W = {"VDD": 1.0, "VSS": 1.0}
SPINE_X = {}
_x = -1.5
for n in reversed(SPINE_NETS):
    w = SPINE_W.get(n, 0.4)
    SPINE_X[n] = _x - w / 2
    _x -= w + 0.5
L_SIDE = {n: "L" for n in SPINE_NETS}

ROW_GAP = 2.5
y = 0.0


def place(devsets, bot, topt, sides=L_SIDE, lean=()):
    """Place a row above the current y, left-aligned on the spine channel."""
    global y
    # height: tracks below reach -(1.0 + 0.65 n) - 0.55 - ring; rows are placed by their bottoms
    nb = len(bot)
    below = 1.0 + TRACK * (nb - 1) + 0.55 + RING_W + 0.8 if nb else 1.0 + RING_W + 0.8
    r = Row(0.0, y + below).build(devsets, bot, topt, sides, lean=lean)
    y = r.bbox[3] + ROW_GAP
    return r


# R5, R4: folding sinks XMN3 (F1) and XMN4 (F2), 32/15 in 8 fingers: 4 units of 8/15 ng=2 each,
# drain in the middle; common centroid, B A A B under A B B A.
sink = nmos(8, 15, 2)


def sinks(pat):
    return [{"kind": "p", "net": "VSS", "devs": [(sink, ["VSS", "F1" if c == "A" else "F2", "VSS"], "VBN1")
                                                 for c in pat]}]


r5 = place(sinks("BAAB"), ["F1", "F2"], ["VBN1"])
r4 = place(sinks("ABBA"), ["F1", "F2"], ["VBN1"])

# R3: NMOS bias diodes and cascodes. MNB2 (0.6/12), MNB1 (4/15), MNB3 (2/15), then the cascodes
# XMN5 (D1) and XMN6 (OUT) side by side, 10/1 in 2 fingers each, source columns outside.
r3 = place([{"kind": "p", "net": "VSS", "devs": [
    (nmos(0.6, 12, 1), ["VSS", "VBN2"], "VBN2"),
    (nmos(4, 15, 1), ["VSS", "VBN1"], "VBN1"),
    (nmos(2, 15, 1), ["VSS", "VBP2"], "VBN1"),
    (nmos(10, 1, 2), ["F1", "D1", "F1"], "VBN2"),
    (nmos(10, 1, 2), ["F2", "AMP", "F2"], "VBN2")]}],
    ["D1", "F1", "VBN1", "VBN2", "VBP2", "F2", "AMP"], ["VBN2", "VBN1"])

# R2: the input pair in its own well (bulk = TAIL): XM1 (A, gate VREF, drain F1) and XM2 (B, gate
# SUM, drain F2), 200/2 in 20 fingers each: 10 units of 20/2 ng=2 each (drain in the middle),
# A B B A A B B A ... common centroid, and a shorted dummy unit at each end (all terminals TAIL).
unit = pmos(20, 2, 2)
pat = "ABBA" * 5
devs = [(unit, ["TAIL", "TAIL", "TAIL"], "TAIL")]
devs += [(unit, ["TAIL", "F1" if c == "A" else "F2", "TAIL"], "VREF" if c == "A" else "SUM") for c in pat]
devs += [(unit, ["TAIL", "TAIL", "TAIL"], "TAIL")]
r2 = place([{"kind": "n", "net": "TAIL", "devs": devs}], ["F1", "F2"], ["SUM", "VREF"],
           sides={"F1": "L", "F2": "L", "VREF": "R", "SUM": "R"}, lean={"SUM"})

# R1: PMOS mirrors in the VDD well. The IB unit (5/4) and its copies: MPB2 (2.5/4), MPB1 (5/4),
# MPIB (5/4, the diode), MPT (40/4 in 8 fingers, tail); MPB3 (0.5/14); then the top mirror pairs side
# by side, symmetric: XMP9 (10/1 ng2), XMP7 (4/4), XMP8 (4/4), XMP10 (10/1 ng2).
r1 = place([{"kind": "n", "net": "VDD", "devs": [
    (pmos(2.5, 4, 1), ["VDD", "VBN2"], "IB"),
    (pmos(5, 4, 1), ["VDD", "VBN1"], "IB"),
    (pmos(5, 4, 1), ["VDD", "IB"], "IB"),
    (pmos(40, 4, 8), ["VDD", "TAIL"] * 4 + ["VDD"], "IB"),
    (pmos(0.5, 14, 1), ["VDD", "VBP2"], "VBP2"),
    (pmos(10, 1, 2), ["S7", "D1", "S7"], "VBP2"),
    (pmos(4, 4, 1), ["VDD", "S7"], "D1"),
    (pmos(4, 4, 1), ["VDD", "S8"], "D1"),
    (pmos(10, 1, 2), ["S8", "AMP", "S8"], "VBP2")]}],
    ["AMP", "S8", "VBN1", "VBN2", "IB", "TAIL", "VBP2", "S7", "D1"], ["IB", "VBP2", "D1"],
    sides={**L_SIDE, "S7": None, "S8": None})

for r in (r5, r4, r3, r2, r1):
    r.ring_to_spine()

# ---- spines: one M3 line per net in the channel on the left ----
for n, ys in SPINES.items():
    vwire(M3, SPINE_X[n], min(ys) - 0.3, max(ys) + 0.3, SPINE_W.get(n, 0.4))
for n in ("VDD", "VSS", "IB", "AMP"):
    ys = SPINES[n]
    label(M3, n, SPINE_X[n], max(ys) + 0.1)


# ---- reset gate: beside the input pair's right end, its SUM track level with the input pair's ----
# Flipped row: gate tracks below the devices, S/D tracks above: A (SUM) innermost, reached in Metal2
# (Magic gives a device whose source is its drain, the SUM dummy, all of SUM's Metal1 as source
# junction, so SUM keeps off Metal1), then a VREF track as a shield, then B (FB). The main NMOS, the finisher and the SUM dummy side
# by side in one p+ ring (VSS); the PMOS half in its own well at VREF (n+ ring on VREF).
y_sum = r2.ends["SUM"][1]
y_vref = r2.ends["VREF"][1]
rx = max(r.bbox[2] for r in (r1, r2, r3, r4, r5)) + 1.0
rs = Row(rx, y_sum - 1.0, flip=True).build(
    [{"kind": "p", "net": "VSS", "devs": [
        (nmos(0.375, 0.5, 1), ["A", "A"], "RSTB"),    # XMD, NMOS dummy
        (nmos(0.595, 0.45, 1), ["A", "B"], "RSTF"),   # XMF, finisher
        (nmos(1, 1, 1), ["A", "B"], "RST")]},         # XMN, main gate
     {"kind": "n", "net": "VREF", "devs": [
        (pmos(0.3, 0.4, 1), ["A", "B"], "RSTB"),      # XMP, PMOS half
        (pmos(0.3, 0.4, 1), ["A", "A"], "RSTF")]}],   # XMDP, PMOS dummy, beside the PMOS half
    ["A", "VREF", "B"], ["VSS", "RSTF", "s1", "RST", "s2", "RSTB"], {"RST": "R", "RSTF": "R", "RSTB": "R"}, gap=1.0,
    lean={"A"})
assert abs(rs.Y(rs.ytrack[("b", "A")]) - y_sum) < 1e-6 and abs(rs.Y(rs.ytrack[("b", "VREF")]) - y_vref) < 1e-6
y_b = rs.Y(rs.ytrack[("b", "B")])
# a VSS track shields the gate tracks from SUM's Metal2 above the devices (Magic's fringe halo
# gave the innermost gate track about 0.2 fF to SUM, and the pedestal moves about 0.3 mV per 10 aF
# of RSTF or RSTB on SUM); it ties to the p+ ring where it crosses the ring's sides
y_sh = rs.Y(rs.ytrack[("t", "VSS")])
so = rs.rings[0][1]
hwire(M2, so[0] + 0.05, rs.rings[1][1][2] - 0.05, y_sh)
for xx in (so[0] + RING_W / 2, so[2] - RING_W / 2):
    via(xx, y_sh, 0, 1)
# the VREF shield track ties the PMOS half's well ring where it crosses its sides
vo = rs.rings[1][1]
for xx in (vo[0] + RING_W / 2, vo[2] - RING_W / 2):
    via(xx, y_vref, 0, 1)
# the reset gate's p+ ring to R3's ring (VSS): M3 down beside R2, M2 in the gap between R2 and R3
go = rs.rings[0][1]
y_gap = (r3.bbox[3] + r2.bbox[1]) / 2
x3 = r3.rings[0][1][2] - RING_W / 2
y3 = r3.rings[0][1][3] - RING_W / 2
via(go[0] + RING_W / 2, go[1] + RING_W / 2, 0, 2)
vwire(M3, go[0] + RING_W / 2, y_gap, go[1] + RING_W / 2, 0.4)
via(go[0] + RING_W / 2, y_gap, 1, 2)
hwire(M2, x3, go[0] + RING_W / 2, y_gap, 0.4)
vwire(M2, x3, y3, y_gap, 0.4)
via(x3, y3, 0, 1)

# ---- 3x3 cap_cmim array: C2 in the centre, eight dummies with both plates on VREF ----
P = 8.11 + 4.5                          # MIM pitch: 4.5 um gaps leave TopMetal1 room for SUM
cap = pcell("cmim", w="8.11u", l="8.11u")
ax = rs.bbox[2] + 6.0
ay = y_sum - (2 * 8.11 + 4.5 + 2.25)    # channel between rows 1 and 2 level with the SUM track
x_s, x_fb, x_v = ax - 2.0, ax - 1.1, ax - 5.0
for c in range(3):
    for r in range(3):
        top.add(gdstk.Reference(cap["cell"], (ax + c * P, ay + r * P)))


def cc(c, r):
    return ax + c * P + 4.055, ay + r * P + 4.055


ring8 = [(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1)]
for (c0, r0), (c1, r1_) in zip(ring8, ring8[1:] + ring8[:1]):
    (xa, ya), (xb, yb) = cc(c0, r0), cc(c1, r1_)
    if ya == yb:
        rect(M5, xa, ya - 0.5, xb, ya + 0.5)
        rect(TM1, xa + 3.7, ya - 0.82, xb - 3.7, ya + 0.82)
    else:
        rect(M5, xa - 0.5, min(ya, yb), xa + 0.5, max(ya, yb))
        if not (c0 == 0 and {r0, r1_} == {1, 2}):     # SUM's TopMetal1 runs out between these two
            rect(TM1, xa - 0.82, min(ya, yb) + 3.7, xa + 0.82, max(ya, yb) - 3.7)
# dummies' top plates to their bottom plates: TopVia1 where both bridges cross the gap
xt, yt = ax + 8.11 + 2.25, cc(0, 0)[1]
rect(TV1, xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
# C2's top plate (SUM): TopMetal1 up into the gap above it and out to the left, down to Metal2
xc, yc = cc(1, 1)
rect(TM1, xc - 0.82, yc, xc + 0.82, y_sum + 0.82)
rect(TM1, x_s - 0.85, y_sum - 0.82, xc + 0.82, y_sum + 0.82)
rect(M5, x_s - 1.5, y_sum - 0.5, x_s + 0.5, y_sum + 0.5)
rect(TV1, x_s - 0.21, y_sum - 0.21, x_s + 0.21, y_sum + 0.21)
via(x_s - 1.0, y_sum, 1, 4)
hwire(M2, r2.ends["SUM"][0] - 0.3, x_s - 1.0, y_sum)
label(M2, "SUM", x_s - 1.0, y_sum)
# C2's bottom plate (FB): Metal5 tab into the gap below, Metal4 out to the left, Metal3 up to B
y_f = ay + 8.11 + 2.25
rect(M5, xc - 0.5, y_f - 0.3, xc + 0.5, ay + P)
via(xc, y_f, 3, 4)
hwire(M4, x_fb, xc, y_f, 0.5)
via(x_fb, y_f, 2, 3)
vwire(M3, x_fb, y_f, y_b, 0.4)
via(x_fb, y_b, 1, 2)
hwire(M2, rs.ends["B"][0] - 0.3, x_fb, y_b)
label(M3, "FB", x_fb, (y_f + y_b) / 2)
# VREF: the input pair's VREF track through the reset gate (shield and well tie) to the dummies
hwire(M2, r2.ends["VREF"][0] - 0.3, x_v, y_vref)
via(x_v, y_vref, 1, 2)
yr2 = cc(0, 2)[1]
vwire(M3, x_v, y_vref, yr2, 0.4)
via(x_v, yr2, 2, 4)
rect(M5, x_v - 0.5, yr2 - 0.5, ax, yr2 + 0.5)
label(M3, "VREF", x_v, (y_vref + yr2) / 2)
# reset lines: pins at the gate tracks' right ends, kept short and apart (RST between RSTF and RSTB,
# whose edges are simultaneous and opposite)
for n in ("RST", "RSTF", "RSTB"):
    label(M2, n, rs.ends[n][0] - 0.5, rs.ends[n][1], 0.3)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
lib.write_gds(OUT)
