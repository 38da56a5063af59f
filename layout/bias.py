#!/usr/bin/env python3
"""Layout of bias (circuits/bias.sp) in IHP SG13G2, drawn with gdstk.

Four rows, one a gate line: the cascode-gate diodes on VCN and the reference mirror on NR (NMOS,
each over a substrate-tie stripe), then the turnaround mirror on BP and the cascode-gate diodes on
VCP (PMOS, in one NWell each over a well-tie stripe). Every finger is one contacted transistor,
source left and drain right; a row's fingers are interdigitated and mirror-symmetric about the
row's centre, with a tied-off dummy at both ends, and the power-down switches follow at the right
of the row whose nets they pull. Each row's nets run as Metal2 tracks above it into Metal3 trunks
at the right, where the ports are labelled.

    python3 layout/bias.py --out build/layout/bias.gds
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ACTIV, CONT, GATPOLY, M1, NWELL, PSD, Drawing, mos, write_gds  # noqa: E402

PITCH = 0.42      # Metal2 track pitch
GAP = 0.44        # Activ to Activ along a row
TIE = 0.36        # tie stripe: a contact and 0.1 around

# fingers of each gate line, left to right, one letter a finger; each pattern is its own mirror
# image, so every device's centroid is the row's centre
# NR row, 2/8 um under 8/1 um: R reference XMR/XMRK (5), T turnaround XMT/XMTK, P dac reference
# XMP/XMPK, C XMCP/XMCK
NR_ROW = "PRCRTRRCRP"
# BP row, 2 um: T reference XPT (4) and N dac reference XPN (8) at l=8u, the block biases t c h d
# (XPBT XPBC XPBH XPBD) at l=3.2u, k cascode-gate source XPCN at l=2u
BP_HALF = "NtTkcNNhkTdN"
BP_ROW = BP_HALF + BP_HALF[::-1]

NR_DEV = {"R": "NR", "T": "BP", "P": "VBP", "C": "VCP"}
STACK = (2.0, 8.0, 8.0, 1.0)     # long finger w, l under its cascode w, l
BP_DEV = {"T": ("BP", 8.0), "N": ("VBN", 8.0), "t": ("IBT", 3.2), "c": ("IBC", 3.2),
          "h": ("IBH", 3.2), "d": ("IBD", 3.2), "k": ("VCN", 2.0)}


def dev(w, l, s, g, dr):
    return {"w": w, "l": l, "S": s, "G": g, "D": dr}


def dummy(w, l):
    return {"w": w, "l": l, "dummy": True}


def stack(s, g, x, dr):
    wb, lb, wt, lt = STACK
    return {"w": wt, "stack": STACK, "S": s, "G": g, "X": x, "D": dr}


def stack_pair(d, x, y, wb, lb, wt, lt):
    """A long finger (wb/lb) and its cascode (wt/lt) in series on one Activ, the narrow part
    first: source, long gate, contacted middle node, short gate, drain. Both gates are
    contacted above. Returns each terminal's Metal1 (x, y), the gates as G and G2."""
    dsd = 0.25
    gb = x + 0.23 + dsd
    xm = gb + lb + dsd + 0.08
    # the Activ widens beyond the middle contacts, 0.33 before the short gate
    step = xm + 0.15
    gt = xm + 0.08 + 0.4
    xd = gt + lt + dsd + 0.08
    end = xd + 0.15
    d.rect(ACTIV, x, y, step, y + wb)
    d.rect(ACTIV, step, y, end, y + wt)
    heads = []
    for g0, l, w in ((gb, lb, wb), (gt, lt, wt)):
        gx = g0 + l / 2
        head = max(l, 0.30)
        d.rect(GATPOLY, g0, y - 0.18, g0 + l, y + w + 0.07)
        d.rect(GATPOLY, gx - head / 2, y + w + 0.07, gx + head / 2, y + w + 0.37)
        d.rect(CONT, gx - 0.08, y + w + 0.14, gx + 0.08, y + w + 0.30)
        d.m1_v(gx, y + w + 0.09, y + w + 0.35)
        heads.append((gx, y + w + 0.22))
    sx = x + 0.15
    for cx, w in ((sx, wb), (xm, wb), (xd, wt)):
        d.contacts_on(cx - 0.08, y + 0.07, cx + 0.08, y + w - 0.07)
        d.m1_v(cx, y + 0.12, y + w - 0.12)
    return {"S": (sx, y + wb / 2), "G": heads[0], "G2": heads[1], "X": (xm, y + wb / 2),
            "D": (xd, y + wt / 2), "len": end - x}


def rows():
    """Each row: (kind, rail, devices, gap before the switches' index)."""
    vcn = ([dummy(0.5, 8.0)]
           + [dev(0.5, 8.0, "AVSS", "VCN", "VCN") for _ in range(4)]          # XMCN, four diodes
           + [dummy(0.5, 8.0)],
           [dev(0.5, 0.13, "AVSS", "PD", "VCN"),                               # XMPC
            dev(0.5, 0.13, "AVSS", "PD", "NR"),                                # XMPR
            dev(0.5, 0.13, "AVSS", "PD", "PDB"),                               # XMPI
            dev(2.0, 0.3, "NR", "PDB", "IREF")])                               # XMS, series switch
    nr = ([dict(stack("AVSS", "AVSS", "AVSS", "AVSS"), dummy=True)]
          + [stack("AVSS", "NR", NR_DEV[c] + "X", NR_DEV[c]) for c in NR_ROW]
          + [dict(stack("AVSS", "AVSS", "AVSS", "AVSS"), dummy=True)], [])
    bp = ([dummy(2.0, 8.0)]
          + [dev(2.0, BP_DEV[c][1], "AVDD", "BP", BP_DEV[c][0]) for c in BP_ROW]
          + [dummy(2.0, 8.0)],
          [dev(0.5, 0.13, "AVDD", "PDB", "BP"),                                # XPPB
           dev(0.75, 0.13, "AVDD", "PD", "PDB")])                              # XPPI
    vcp = ([dummy(2.0, 8.0)]
           + [dev(2.0, 8.0, "AVDD", "VCP", "VCP") for _ in range(2)]          # XPCP, two diodes
           + [dummy(2.0, 8.0)],
           [dev(0.5, 0.13, "AVDD", "PDB", "VCP")])                             # XPPC
    return [("n", "AVSS", *vcn), ("n", "AVSS", *nr), ("p", "AVDD", *bp), ("p", "AVDD", *vcp)]


def draw_row(d, kind, rail, mirror, switches, y):
    """One row with its tie stripe from y up. Returns the row's tracks {net: y}, the tie's
    middle y, the row's right end and its top."""
    p = kind == "p"
    devices = mirror + [None] + switches       # None: a gap before the switches
    wmax = max(v["w"] for v in mirror + switches)
    ya = y + TIE + (0.9 if p else 0.6)
    # tracks above the row, in order of first use
    order = []
    for v in mirror + switches:
        if v.get("dummy"):
            continue
        for t in ("G", "X", "D", "S"):
            if t in v and v[t] != rail and v[t] not in order:
                order.append(v[t])
    tracks = {net: ya + wmax + 0.75 + PITCH * i for i, net in enumerate(order)}
    x = 0.4
    span = {}
    placed = []
    for v in devices:
        if v is None:
            x += 1.0
            continue
        if "stack" in v:
            term = stack_pair(d, x, ya, *v["stack"])
        else:
            term = mos(d, x, ya, v["w"], v["l"], gate_up=True)
        placed.append((x, v, term))
        x += term["len"] + GAP
    x_end = x - GAP
    tie_y = y + TIE / 2
    d.tap(0.0, y, x_end + 0.4, y + TIE, not p)
    if p:
        d.rect(PSD, 0.1, ya - 0.3, x_end + 0.3, ya + wmax + 0.3)
        d.rect(NWELL, -0.4, y - 0.4, x_end + 0.8, ya + wmax + 0.6)
    for x0, v, term in placed:
        sx, sy = term["S"]
        gx, gy = term["G"]
        dx, dy = term["D"]
        w = v["w"]
        ends = [("S", term["S"]), ("G", term["G"]), ("D", term["D"])]
        if "stack" in v:
            ends += [("G", term["G2"]), ("X", term["X"])]
        if v.get("dummy"):
            # every node on a strap above the device, and the source down to the rail's tie
            st = ya + w + 0.55
            d.rect(M1, sx - 0.08, st - 0.08, dx + 0.08, st + 0.08)
            d.m1_v(sx, tie_y, st + 0.08)
            for t, (tx, ty) in ends[1:]:
                d.m1_v(tx, ty, st + 0.08)
            continue
        for t, (tx, ty) in ends:
            net = v[t]
            if net == rail:
                d.m1_v(tx, tie_y, ty)
            else:
                d.m1_v(tx, ty, tracks[net])
                d.via1(tx, tracks[net])
                lo, hi = span.get(net, (tx, tx))
                span[net] = (min(lo, tx), max(hi, tx))
    top = ya + wmax + 0.75 + PITCH * (len(order) - 1)
    return tracks, span, tie_y, x_end, top


TRUNKS = ["AVSS", "NR", "VCN", "IREF", "PD", "PDB", "VBP", "VCP", "BP", "VBN",
          "IBT", "IBC", "IBH", "IBD", "AVDD"]
PORTS = ["AVDD", "AVSS", "IREF", "PD", "VBN", "VBP", "VCN", "VCP", "IBT", "IBC", "IBH", "IBD"]


def build_bias():
    d = Drawing("bias")
    y = 0.0
    drawn = []
    for kind, rail, mirror, switches in rows():
        tracks, span, tie_y, x_end, top = draw_row(d, kind, rail, mirror, switches, y)
        drawn.append((rail, tracks, span, tie_y, x_end))
        y = top + 0.6
    x_trunk = max(r[4] for r in drawn) + 1.5
    trunk_x = {net: x_trunk + 0.8 * i for i, net in enumerate(TRUNKS)}
    low, high = {}, {}

    def reach(net, yy):
        low[net] = min(low.get(net, yy), yy)
        high[net] = max(high.get(net, yy), yy)

    for rail, tracks, span, tie_y, x_end in drawn:
        for net, ty in tracks.items():
            lo, hi = span[net]
            if net not in trunk_x:
                # a stack's middle node stays in its row; a lone one keeps Metal2's minimum area
                d.m2_h(ty, lo - 0.4, max(hi, lo + 0.1) + 0.4)
                continue
            tx = trunk_x[net]
            d.m2_h(ty, lo - 0.25, tx + 0.2)
            d.via2(tx, ty)
            reach(net, ty)
        # the tie stripe's Metal1 on to its rail trunk
        tx = trunk_x[rail]
        d.rect(M1, x_end, tie_y - 0.13, tx + 0.2, tie_y + 0.13)
        d.stack12(tx, tie_y)
        reach(rail, tie_y)
    top = y + 0.4
    for net, x in trunk_x.items():
        y1 = top if net in PORTS else high[net] + 0.2
        d.m3_v(x, low[net] - 0.2, y1)
    for net in PORTS:
        d.label(net, trunk_x[net], top - 0.3)
    return d.cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/bias.gds", help="GDS to write")
    args = ap.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(out, build_bias())
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
