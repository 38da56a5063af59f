#!/usr/bin/env python3
"""Layout of dac_core (circuits/dac_core.sp) in IHP SG13G2, drawn with gdstk.

Two 8 x 8 current-source arrays, N (sink) left and P (source) right, each with its eight mirror
reference sub-units in a centre row and a ring of tied-off dummy sub-units, inside a substrate
(N) or well (P) tie ring. The arrays' gate, bias and summing lines run as Metal2 tracks along
each row into Metal3 trunks between the arrays. Below them a strip holds the twelve gate-line
switches and the power-down devices, with their own Metal2 channel. The two cascode-gate
reservoirs (the kit's cap_cmim PCell, made by KLayout) sit on Metal5/TopMetal1 over the arrays.

    python3 layout/dac_core.py --out build/layout/dac_core.gds
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (ACTIV, CONT, GATPOLY, M1, M5, NWELL, PSD, TM1, TV1, Drawing,  # noqa: E402
                  kit_pcell, mos, snap, write_gds)

# Common-centroid assignment of both arrays, rows from top to bottom, columns left to right:
# 0..5 the sub-unit's gate line GN/GP of that bit (0 is the half unit), s the spare, r a mirror
# reference. Each quadrant is a 4 x 4 Latin square (two symbols for bit 5, one for bit 4, one
# shared by bits 3, 2 and the centre set) mirrored into the other three, so bits 2 to 5 are
# symmetric about both centre lines; bit 1 is a point-symmetric pair, and the half unit and the
# spare sit point-symmetric beside the centre. The references fill the centre row.
ARRAY_MAP = [
    "34555543",
    "43555534",
    "55244255",
    "55401455",
    "rrrrrrrr",
    "5541s455",
    "55244255",
    "43555534",
    "34555543",
]


class Unit:
    """A DAC sub-unit: mirror device (l long, gate VB contacted above) and cascode/power gate
    (0.3 long, gate G contacted below) on one Activ, sharing the contacted middle node X."""

    def __init__(self, w, l_mirror):
        self.w = w
        self.lm = l_mirror
        self.lc = 0.3
        # x of the features along the Activ: contacts 0.16, 0.11 from a gate (Cnt.f) and 0.07
        # inside the Activ; the two gates 0.38 apart around the middle contact
        self.s = 0.15
        self.gm0 = 0.34
        self.x = self.gm0 + self.lm + 0.11 + 0.08
        self.gc0 = self.x + 0.08 + 0.11
        self.g = self.gc0 + self.lc / 2
        self.dr = self.gc0 + self.lc + 0.11 + 0.08
        self.length = self.dr + 0.08 + 0.07
        self.vb = self.gm0 + self.lm / 2

    def draw(self, d, x, y):
        w = self.w
        d.rect(ACTIV, x, y, x + self.length, y + w)
        d.rect(GATPOLY, x + self.gm0, y - 0.18, x + self.gm0 + self.lm, y + w + 0.37)
        d.rect(CONT, x + self.vb - 0.08, y + w + 0.14, x + self.vb + 0.08, y + w + 0.30)
        d.rect(GATPOLY, x + self.gc0, y - 0.37, x + self.gc0 + self.lc, y + w + 0.18)
        d.rect(CONT, x + self.g - 0.08, y - 0.30, x + self.g + 0.08, y - 0.14)
        for cx in (self.s, self.x, self.dr):
            d.contacts_on(x + cx - 0.08, y + 0.07, x + cx + 0.08, y + w - 0.07)
        # the middle node: a Metal1 pad no smaller than the minimum area
        d.m1_v(x + self.x, y - 0.05, y + w + 0.05)
        d.m1_v(x + self.vb, y + w + 0.09, y + w + 0.35)
        d.m1_v(x + self.g, y - 0.35, y - 0.09)
        d.m1_v(x + self.s, y + 0.12, y + w - 0.12)
        d.m1_v(x + self.dr, y + 0.12, y + w - 0.12)


class Array:
    """One 8 x 8 array with its reference row, a ring of dummy sub-units and a tie ring, and
    the Metal2 tracks of its rows. Kind 'n': sink array on AVSS; kind 'p': source array on AVDD,
    in one NWell. Rows: six gate lines and the rail below each row of sub-units, SUM and the
    mirror gate line above it; the reference row has its cascode gate line and the rail below,
    its mirror gate line above, and a tie stripe through it."""

    PITCH = 0.42   # Metal2 track pitch

    def __init__(self, kind):
        self.kind = kind
        self.p = kind == "p"
        self.unit = Unit(1.0, 2.0) if self.p else Unit(0.5, 3.0)
        self.rail = "AVDD" if self.p else "AVSS"
        self.vb = "VBP" if self.p else "VBN"
        self.vc = "VCP" if self.p else "VCN"
        self.gate = "GP" if self.p else "GN"
        # column pitch: a drain's via pad 0.53 from the next source's, Activ 0.44 apart
        self.cw = self.unit.length + 0.44
        # row pitch: seven tracks below and two above the Activ at 0.42, and 0.26 between rows
        self.rh = self.unit.w + 4.9
        self.cols = 10                             # 8 and two dummy columns
        self.rows = 11                             # 9 (with the reference row) and two dummy rows
        self.ring = 0.36                           # tie ring Activ: a contact and 0.1 around
        self.margin = 0.6                          # content to the ring's inner edge
        u = self.unit
        # content box relative to the first sub-unit's Activ corner
        self.cx0, self.cx1 = -0.2, (self.cols - 1) * self.cw + u.length + 0.2
        self.cy0 = self.below(0, 6) - 0.2
        self.cy1 = (self.rows - 1) * self.rh + u.w + 0.8
        grow = self.margin + self.ring
        self.width = self.cx1 - self.cx0 + 2 * grow
        self.height = self.cy1 - self.cy0 + 2 * grow

    def below(self, row_y, k):
        return row_y - 0.75 - self.PITCH * k

    def above(self, row_y, k):
        return row_y + self.unit.w + 0.75 + self.PITCH * k

    def role(self, col, row):
        if col in (0, self.cols - 1) or row in (0, self.rows - 1):
            return "dummy"
        return ARRAY_MAP[self.rows - 2 - row][col - 1]

    def draw(self, d, x0, y0):
        """Draw with the tie ring's lower-left corner at (x0, y0). Returns the row tracks as
        (net, y) and keeps the ring's outline in self.box for the tracks' vias."""
        u = self.unit
        grow = self.margin + self.ring
        ax = x0 + grow - self.cx0
        ay = y0 + grow - self.cy0
        x1, y1 = x0 + self.width, y0 + self.height
        self.box = (x0, y0, x1, y1)
        r = self.ring
        tie_p = not self.p
        d.tap(x0, y0, x1, y0 + r, tie_p)
        d.tap(x0, y1 - r, x1, y1, tie_p)
        d.tap(x0, y0, x0 + r, y1, tie_p, skip=r + 0.2)
        d.tap(x1 - r, y0, x1, y1, tie_p, skip=r + 0.2)
        if self.p:
            d.rect(NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
        last_x = ax + (self.cols - 1) * self.cw + u.length
        tracks = []
        for row in range(self.rows):
            ry = ay + row * self.rh
            if self.p:
                d.rect(PSD, ax - 0.3, ry - 0.5, last_x + 0.3, ry + u.w + 0.5)
            below, above = {}, {}
            below[self.rail] = self.below(ry, 6)
            if row in (0, self.rows - 1):
                pass
            elif self.role(1, row) == "r":
                below[self.vc] = self.below(ry, 0)
                above[self.vb] = self.above(ry, 1)
                ty = self.below(ry, 3)
                d.tap(x0, ty - 0.18, x1, ty + 0.18, tie_p, skip=r + 0.2)
            else:
                for b in range(6):
                    below[f"{self.gate}{b}"] = self.below(ry, b)
                above["SUM"] = self.above(ry, 0)
                above[self.vb] = self.above(ry, 1)
            tracks += list(below.items()) + list(above.items())
            rail_y = below[self.rail]
            for col in range(self.cols):
                cx = ax + col * self.cw
                u.draw(d, cx, ry)
                role = self.role(col, row)
                # source to the rail
                d.m1_v(cx + u.s, rail_y, ry + 0.3)
                d.via1(cx + u.s, rail_y)
                if role == "dummy":
                    # gates and every node to the rail: a strap over the unit joins S, X, VB, D
                    sy = ry + u.w + 0.55
                    d.rect(M1, cx + u.s - 0.08, sy - 0.08, cx + u.dr + 0.08, sy + 0.08)
                    for fx, fy in ((u.s, ry + 0.3), (u.x, ry + u.w), (u.vb, ry + u.w + 0.3),
                                   (u.dr, ry + 0.3)):
                        d.m1_v(cx + fx, fy, sy + 0.08)
                    d.m1_v(cx + u.g, rail_y, ry - 0.2)
                    d.via1(cx + u.g, rail_y)
                    continue
                if role == "r":
                    gate_net, out_net = self.vc, self.vb
                elif role == "s":
                    gate_net, out_net = self.rail, "SUM"
                else:
                    gate_net, out_net = f"{self.gate}{role}", "SUM"
                d.m1_v(cx + u.g, below[gate_net], ry - 0.2)
                d.via1(cx + u.g, below[gate_net])
                d.m1_v(cx + u.vb, ry + u.w + 0.2, above[self.vb])
                d.via1(cx + u.vb, above[self.vb])
                d.m1_v(cx + u.dr, ry + 0.2, above[out_net])
                d.via1(cx + u.dr, above[out_net])
        return tracks


def make_cmim(build, klayout):
    """The kit's cap_cmim PCell at 40 x 40 um."""
    return kit_pcell(build, klayout, "cmim", {"w": "40u", "l": "40u"}, "cap_cmim_40x40")


class Strip:
    """The switch strip: NMOS row on a substrate-tie rail (AVSS), PMOS row in an NWell under a
    well-tie rail (AVDD), and between them a Metal2 channel whose tracks are given to nets by
    their extent (left edge first). NMOS and PMOS devices take turns along x, so their stubs
    into the channel never meet."""

    DEV_PITCH = 1.6

    def __init__(self):
        self.devices = []   # (kind, x, w, l, {S, G, D nets})
        self.extent = {}    # net -> [x0, x1] that its track must cover
        self.exits = {}     # net -> x of a Metal3 exit to the strip's lower edge
        self.x = 0.0

    def add(self, kind, w, l, s, g, dnet):
        self.devices.append((kind, self.x, w, l, {"S": s, "G": g, "D": dnet}))
        self.x += self.DEV_PITCH

    def gap(self, dx):
        self.x += dx

    def reach(self, net, x):
        lo, hi = self.extent.get(net, [x, x])
        self.extent[net] = [min(lo, x), max(hi, x)]


def gate_switch(strip, p_side, k):
    """gate_switch_n / gate_switch_p of circuits/dac_core.sp for bit k."""
    en = f"{'PEN' if p_side else 'NEN'}{k}"
    enb = f"{en}_ENB"
    g = f"{'GP' if p_side else 'GN'}{k}"
    vc = "VCP" if p_side else "VCN"
    start = strip.x
    strip.add("n", 0.5, 0.13, "AVSS", en, enb)          # XMI
    strip.add("n", 1.0, 0.13, vc, en, g)                # XMT
    if not p_side:
        strip.add("n", 1.0, 0.13, "AVSS", enb, g)       # XMO
    strip.add("p", 0.75, 0.13, "AVDD", en, enb)         # XPI
    strip.add("p", 1.0, 0.13, vc, enb, g)               # XPT
    if p_side:
        strip.add("p", 1.0, 0.13, "AVDD", en, g)        # XPO
    # the enable leaves through Metal3 at the inverter's gate
    strip.exits[en] = start + 0.23 + 0.25 + 0.065
    strip.gap(0.6)


def build_strip(d, strip, y0, trunk_x):
    """Draw the strip from y0 up; trunk_x gives each trunk's x. Returns the strip's top y and
    the channel track of each net."""
    nets = {}
    for kind, x, w, l, t in strip.devices:
        gx = x + 0.23 + 0.25 + l / 2
        for term, tx in (("S", x + 0.15), ("G", gx), ("D", x + 1.09 - 0.15)):
            net = t[term]
            if net in ("AVSS", "AVDD"):
                continue
            strip.reach(net, tx)
    for net in list(strip.extent):
        if net in trunk_x:
            strip.reach(net, trunk_x[net])
        if net in strip.exits:
            strip.reach(net, strip.exits[net])
    # left-edge track assignment
    order = sorted(strip.extent, key=lambda n: strip.extent[n][0])
    ends = []
    track = {}
    for net in order:
        lo, hi = strip.extent[net]
        for i, end in enumerate(ends):
            if end + 0.6 < lo:
                ends[i] = hi
                track[net] = i
                break
        else:
            track[net] = len(ends)
            ends.append(hi)
    n_tracks = len(ends)
    y_rail_n = y0 + 0.3
    y_nmos = y0 + 1.5
    y_ch = y0 + 3.4
    ty = {net: y_ch + 0.42 * i for net, i in track.items()}
    y_pmos = y_ch + 0.42 * (n_tracks - 1) + 1.0
    y_rail_p = y_pmos + 1.0 + 0.9
    top = y_rail_p + 0.36 + 0.5
    x_end = max(x for _, x, _, _, _ in strip.devices) + 1.09
    x_lo = min(min(trunk_x.values()), 0.0) - 0.6
    x_hi = max(max(trunk_x.values()), x_end) + 0.6
    d.tap(x_lo, y_rail_n, x_hi, y_rail_n + 0.36, True)
    d.tap(x_lo, y_rail_p, x_hi, y_rail_p + 0.36, False)
    d.rect(NWELL, x_lo - 0.4, y_pmos - 0.8, x_hi + 0.4, top)
    d.rect(PSD, x_lo, y_pmos - 0.5, x_hi, y_pmos + 1.0 + 0.3)
    for net, (lo, hi) in strip.extent.items():
        d.m2_h(ty[net], lo - 0.25, hi + 0.25)
    for kind, x, w, l, t in strip.devices:
        if kind == "n":
            term = mos(d, x, y_nmos, w, l, gate_up=True)
        else:
            term = mos(d, x, y_pmos, w, l, gate_up=False)
        for name in ("S", "G", "D"):
            net = t[name]
            tx, tyy = term[name]
            if net == "AVSS":
                d.m1_v(tx, y_rail_n + 0.18, tyy)
            elif net == "AVDD":
                d.m1_v(tx, tyy, y_rail_p + 0.18)
            else:
                d.m1_v(tx, tyy, ty[net])
                d.via1(tx, ty[net])
    for net, x in strip.exits.items():
        d.via2(x, ty[net])
        d.m3_v(x, y0 - 0.0, ty[net] + 0.145, w=0.2)
        d.label(net, x, y0 + 0.2, w=0.2, h=0.4)
    return top, ty, (y_rail_n + 0.18, y_rail_p + 0.18)


def build_core(build, klayout):
    d = Drawing("dac_core")
    arr_n, arr_p = Array("n"), Array("p")
    # switch strip contents: N switches 5..0 under the N array, P switches 0..5 and the
    # power-down devices under the P array
    strip = Strip()
    strip.gap(1.0)
    for k in range(5, -1, -1):
        gate_switch(strip, False, k)
    n_end = strip.x
    trunk_nets = ["AVSS", "VBN", "VCN", "GN5", "GN4", "GN3", "GN2", "GN1", "GN0", "SUM",
                  "GP0", "GP1", "GP2", "GP3", "GP4", "GP5", "VCP", "VBP", "AVDD"]
    trunk_pitch = 0.8
    x_n = max(n_end, arr_n.width) + 1.0
    trunk_x = {net: x_n + 0.4 + i * trunk_pitch for i, net in enumerate(trunk_nets)}
    x_p = trunk_x["AVDD"] + 0.4 + 1.0
    strip.x = x_p + 0.4
    for k in range(6):
        gate_switch(strip, True, k)
    # power-down: PD inverted to PDB; VBN to AVSS while PD, VBP to AVDD while PD
    pd_start = strip.x
    strip.add("n", 0.5, 0.13, "AVSS", "PD", "PDB")       # XMPI
    strip.add("n", 1.0, 0.13, "AVSS", "PD", "VBN")       # XMPD
    strip.add("p", 0.75, 0.13, "AVDD", "PD", "PDB")      # XPPI
    strip.add("p", 1.0, 0.13, "AVDD", "PDB", "VBP")      # XPPD
    strip.exits["PD"] = pd_start + 0.23 + 0.25 + 0.065
    strip_top, ty, rails = build_strip(d, strip, 0.0, trunk_x)

    # arrays above the strip
    y_arr = strip_top + 1.5
    tracks_n = arr_n.draw(d, 0.0, y_arr)
    tracks_p = arr_p.draw(d, x_p, y_arr)
    top = y_arr + max(arr_n.height, arr_p.height) + 1.0
    # row tracks into the trunks; rail tracks also land on both sides of the tie ring
    for arr, tracks, side in ((arr_n, tracks_n, +1), (arr_p, tracks_p, -1)):
        x0, _, x1, _ = arr.box
        for net, y in tracks:
            tx = trunk_x[net]
            if side > 0:
                d.m2_h(y, x0 + 0.1, tx + 0.2)
            else:
                d.m2_h(y, tx - 0.2, x1 - 0.1)
            d.via2(tx, y)
            if net == arr.rail:
                d.via1(x0 + 0.18, y)
                d.via1(x1 - 0.18, y)
    # trunks: from the top edge down to their lowest connection
    low = {}
    for net, y in tracks_n + tracks_p:
        low[net] = min(low.get(net, y), y)
    for net, y in ty.items():
        if net in trunk_x:
            low[net] = min(low.get(net, y), y)
            d.via2(trunk_x[net], y)
    # the rails of the strip
    for net, y in (("AVSS", rails[0]), ("AVDD", rails[1])):
        x = trunk_x[net]
        d.stack12(x, y)
        low[net] = min(low[net], y)
    for net, x in trunk_x.items():
        d.m3_v(x, low[net] - 0.2, top)
    for net in ("AVDD", "AVSS", "SUM", "VBN", "VBP", "VCN", "VCP"):
        d.label(net, trunk_x[net], top - 0.3)

    # cascode-gate reservoirs over the arrays: XCVN (top VCN, bottom AVSS), XCVP (top AVDD,
    # bottom VCP)
    cap = make_cmim(build, klayout)
    for arr, top_net, bottom_net, side in ((arr_n, "VCN", "AVSS", +1), (arr_p, "AVDD", "VCP", -1)):
        x0, y0, x1, y1 = arr.box
        cx = (x0 + x1) / 2 - 20.0
        cy = (y0 + y1) / 2 - 20.0
        d.cell.add(gdstk.Reference(cap, (snap(cx), snap(cy))))
        # bottom plate (Metal5) out along its lower part to its trunk
        bx = trunk_x[bottom_net]
        yb = cy + 2.0
        if side > 0:
            d.rect(M5, cx + 40.0, yb, bx + 0.6, yb + 3.0)
        else:
            d.rect(M5, bx - 0.6, yb, cx, yb + 3.0)
        d.stack35(bx, yb + 0.5, 4)
        # top plate (TopMetal1) out along its upper part to an island of Metal5 on its trunk
        tx = trunk_x[top_net]
        yt = cy + 40.0 - 6.0
        if side > 0:
            d.rect(TM1, cx + 39.0, yt, tx + 1.2, yt + 3.0)
        else:
            d.rect(TM1, tx - 1.2, yt, cx + 1.0, yt + 3.0)
        d.rect(TV1, tx - 0.21, yt + 1.29, tx + 0.21, yt + 1.71)
        d.rect(M5, tx - 0.4, yt + 0.6, tx + 0.4, yt + 2.4)
        d.stack35(tx, yt + 0.9, 3)
    return d.cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/dac_core.gds", help="GDS to write")
    ap.add_argument("--klayout", default="klayout")
    args = ap.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    top = build_core(out.parent, args.klayout)
    write_gds(out, top)
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
