#!/usr/bin/env python3
"""Layout of the two input buffers (circuits/hold_buffer.sp) in IHP SG13G2 as one mirrored pair,
drawn with gdstk: the cell hold_buffer_pair holds the amplifier hold_buffer_amp twice, copy 1 as
drawn and copy 2 reflected about the horizontal axis y = 0, so that every device of one faces its
twin across the axis with its source and drain on the same side (current flows the same way in
both), and the two copies' offsets track.

hold_buffer_amp, bottom up from the axis, in four bands whose rows end at one right edge: the
l = 4 um bias sinks and the tail (dummies at both ends) on a substrate stripe centred on the axis,
which the mirrored copy shares; the mirror diode and the two sinks (ABBA, dummies) beside the pmos
input pair (ABBA, 2 um fingers, dummies) in its own NWell on tail_p; the bias diode, the output
sink, the cascodes and the class-ab nmos beside the class-ab pmos, each in a small well on its
own source; the replica pmos in a well of its own; the pmos on AVDD's well beside the nmos input
pair (ABBA, 1 um fingers, dummies). Every finger is one contacted transistor, source left and
drain right, and each band's nets run on Metal2 tracks above it. The inner signal nodes (folding,
cascode and class-ab nodes) take the lowest tracks and the nearest Metal3 trunks at the right, or
none where their devices share a band, since their wiring capacitance costs the unity-gain loop
its phase margin; the quiet nets' trunks stand in a column left of the rows. The Miller
capacitors (Metal5/TopMetal1) lie beside the output trunk, the nulling resistors (five straight
rppd strips in series each, between two dummy strips on AVSS) beyond them, their gate ends level
with the class-ab band. The two copies' AVDD, AVSS and PD trunks meet on the axis.

    python3 layout/hold_buffer.py --out build/layout/hold_buffer.gds
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (M1, M3, M4, M5, NWELL, PSD, TM1, TV1, V3, Drawing, kit_pcell, mos,  # noqa: E402
                  snap, write_gds)

GAP = 0.44        # Activ to Activ along a row
TIE = 0.36        # tie stripe: a contact and 0.1 around
# Metal2 tracks and Metal3 trunks wider apart than their minimum: the wiring between the
# amplifier's inner nodes (folding and cascode nodes, class-ab gates) stays a few fF, since 30 fF
# on one of them cost up to 8 degrees of the loop's phase margin (buffer_loop, schematic, tt)
TRACK = 1.26      # Metal2 track pitch
TRUNK = 1.6       # Metal3 trunk pitch

# the nulling resistors, 0.5 x 160 um each, drawn as five straight 32 um strips in series (the
# series strips add up to the schematic's length), so that the gate end and the far end lie at
# opposite ends
R_W, R_SEG, R_N = 0.5, 32.0, 5
R_PITCH = 1.6     # strip to strip
CAP = 11.5        # Miller capacitors, 11.5 x 11.5 um each


# the amplifier's inner signal nodes, most sensitive first: on the extracted pair, removing the
# wiring capacitance of one of them gained the loop 1 to 5 degrees of phase margin (buffer_loop, tt)
INNER = ["mirror_n", "mirror_p", "gate_p", "sink_1", "sink_2", "fold_2", "gate_n", "OUT", "FB",
         "fold_1", "IN"]


def dev(w, l, s, g, d):
    return {"w": w, "l": l, "S": s, "G": g, "D": d}


def dummy(w, l):
    return {"w": w, "l": l, "dummy": True}


def rows():
    """Bands bottom up; each band is a list of segments (kind, rail, devices, x). A segment's
    rail is the net of its tie stripe: a substrate stripe (n), or the well's own tie (p)."""
    # input pairs: XM1 (FB) and XM2 (IN) as two 1 um fingers each, XM3 (FB) and XM4 (IN) as two
    # 2 um fingers each, so each pair is common centroid (ABBA); w, l and the sum of fingers as in
    # the schematic
    nin = ([dummy(1.0, 0.5)]
           + [dev(1.0, 0.5, "tail_n", g, d) for g, d in
              (("FB", "fold_1"), ("IN", "fold_2"), ("IN", "fold_2"), ("FB", "fold_1"))]
           + [dummy(1.0, 0.5)])
    pin = ([dummy(2.0, 0.5)]
           + [dev(2.0, 0.5, "tail_p", g, d) for g, d in
              (("FB", "sink_1"), ("IN", "sink_2"), ("IN", "sink_2"), ("FB", "sink_1"))]
           + [dummy(2.0, 0.5)])
    # l = 4 um nmos on the gate line mirror, one 1 um finger a letter: B the diode XMB1 (5),
    # 1 and 2 the sinks XMN1 and XMN2 (ABBA); in every row the devices on the amplifier's signal
    # nodes sit at the right, nearest the trunks, and the bias devices at the left
    m4 = {"B": "mirror", "1": "sink_1", "2": "sink_2"}
    mir = ([dummy(1.0, 4.0)]
           + [dev(1.0, 4.0, "AVSS", "mirror", m4[c]) for c in "BBBBB1221"]
           + [dummy(1.0, 4.0)])
    # the three 0.5 um bias sinks and the tail XMTN (2 fingers)
    bias = ([dummy(1.0, 4.0),
             dev(0.5, 4.0, "AVSS", "mirror", "bias_p"),      # XMB2
             dev(0.5, 4.0, "AVSS", "mirror", "bias_c"),      # XMB4
             dev(0.5, 4.0, "AVSS", "mirror", "bias_ab"),     # XMB6
             dev(1.0, 4.0, "AVSS", "mirror", "tail_n"),
             dev(1.0, 4.0, "AVSS", "mirror", "tail_n"), dummy(1.0, 4.0)])
    # the bias diode, the cascodes of the sinks, the class-ab nmos and the output sink XMOL
    # (2 fingers), all on the nodes that the class-ab pmos above share
    short = ([dev(1.0, 1.0, "mirror", "IBIAS", "IBIAS") for _ in range(5)]   # XMB0, 5 fingers
             + [dev(0.5, 0.13, "AVSS", "PD", "IBIAS"),                       # XMP0
                dev(1.0, 4.0, "AVSS", "gate_n", "OUT"),                      # XMOL
                dev(1.0, 4.0, "AVSS", "gate_n", "OUT"),
                dev(0.3, 0.5, "sink_2", "IBIAS", "gate_n"),                  # XMNC2
                dev(0.5, 1.0, "gate_n", "IBIAS", "gate_p"),                  # XMAN
                dev(0.3, 0.5, "sink_1", "IBIAS", "mirror_n"),                # XMNC1
                dev(0.5, 1.0, "mirror_n", "IBIAS", "mirror_p")])             # XMAN1
    # the 4 um devices XMH and XMO as two 2 um fingers each, so the row is 2 um tall and its stubs
    # to the tracks short
    pmos = ([dev(2.0, 0.3, "AVDD", "PD", "switched") for _ in range(2)]     # XMH
            + [dev(1.0, 2.0, "switched", "bias_p", "tail_p") for _ in range(4)]  # XMTP
            + [dev(1.0, 2.0, "switched", "bias_p", "bias_p"),                # XMB3
               dev(0.5, 2.0, "switched", "bias_c", "bias_c"),                # XMB5
               dev(1.0, 0.5, "switched", "replica_p", "replica_p"),          # XMB7
               dev(2.0, 0.5, "switched", "mirror_p", "fold_1"),              # XMP1
               dev(2.0, 0.5, "switched", "mirror_p", "fold_2"),              # XMP2
               dev(2.0, 0.5, "fold_1", "bias_c", "mirror_p"),                # XMPC1
               dev(2.0, 0.5, "fold_2", "bias_c", "gate_p"),                  # XMPC2
               dev(2.0, 0.5, "switched", "gate_p", "OUT"),                   # XMO
               dev(2.0, 0.5, "switched", "gate_p", "OUT")])
    # pmos with the body on the source: the replica XMB8 and the class-ab pmos XMAP1 and XMAP
    # the class-ab pmos XMAP1 and XMAP, each in a well of its own on its source, right beside
    # their nmos twins XMAN1 and XMAN at the end of the short row, so that mirror_n stays within
    # the row; the replica XMB8 in a well of its own
    x_ab = seg_width(short) + 1.6
    class_ab = [("n", "AVSS", short, 0.0),
                ("p", "mirror_p", [dev(1.0, 0.5, "mirror_p", "bias_ab", "mirror_n")], x_ab),
                ("p", "gate_p", [dev(1.0, 0.5, "gate_p", "bias_ab", "gate_n")], x_ab + 5.4)]
    replica = [("p", "replica_p", [dev(1.0, 0.5, "replica_p", "bias_ab", "bias_ab")], 0.0)]
    # the sinks beside the pmos pair that they load, and the folding pmos beside the nmos pair
    # that they fold, each pair of segments on one set of tracks, so that the folding nodes stay
    # within their row
    sinks = [("n", "AVSS", mir, 0.0), ("p", "tail_p", pin, seg_width(mir) + 2.0)]
    folds = [("p", "AVDD", pmos, 0.0), ("n", "AVSS", nin, seg_width(pmos) + 2.0)]
    return [[("n", "AVSS", bias, 0.0)], sinks, class_ab, replica, folds]


def draw_band(d, segments, y, tie_x1=None):
    """Segments side by side from y up, each with its tie stripe; the band's nets on Metal2 tracks
    above. A lone device beside others is a small well of its own, its tie a short stripe at its
    left that reaches the rail's track (so the well stays small); any other segment's tie is a
    stripe under it, which the caller joins at the right. Returns tracks {net: y}, spans
    {net: (x0, x1)}, the stripes [(rail, y, x_end)] and the band's top."""
    ya = {}
    order = []
    last = max(x0 for _, _, _, x0 in segments)
    for kind, rail, devs, x0 in segments:
        ya[x0] = y + TIE + (0.9 if kind == "p" else 0.6)
        if x0 != last and rail not in order:
            order.append(rail)
        for v in devs:
            if v.get("dummy"):
                continue
            for t in ("G", "D", "S"):
                if v[t] != rail and v[t] not in order:
                    order.append(v[t])
    # the inner signal nodes take the lowest tracks, so their stubs are the shortest
    order.sort(key=lambda net: INNER.index(net) if net in INNER else len(INNER))
    wmax = max(v["w"] for _, _, devs, _ in segments for v in devs)
    y_dev = max(ya.values())
    # the inner nodes' tracks TRACK apart, the quiet nets' closer
    pitch = [TRACK if net in INNER else 0.5 for net in order]
    tracks = {net: y_dev + wmax + 0.75 + sum(pitch[:i]) for i, net in enumerate(order)}
    span, ties = {}, []

    def reach(net, x):
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))

    for kind, rail, devs, x0 in segments:
        p = kind == "p"
        rail_track = len(segments) > 1 and len(devs) == 1
        yd = ya[x0]
        x = x0 + (TIE + 0.9 if rail_track else 0.4)
        placed = []
        for v in devs:
            term = mos(d, x, yd, v["w"], v["l"], gate_up=True)
            if v["w"] < 0.4:
                # a narrow finger's one contact needs its Metal1 over it, 0.05 beyond each end
                for cx in (term["S"][0], term["D"][0]):
                    d.rect(M1, cx - 0.08, yd + 0.02, cx + 0.08, yd + v["w"] - 0.02)
            placed.append((v, term))
            x += term["len"] + GAP
        x_end = x - GAP
        if rail_track:
            wseg = max(v["w"] for v in devs)
            tie_y = yd + wseg / 2
            d.tap(x0, yd, x0 + TIE, yd + wseg, not p)
            d.m1_v(x0 + TIE / 2, tie_y, tracks[rail])
            d.via1(x0 + TIE / 2, tracks[rail])
            reach(rail, x0 + TIE / 2)
            if p:
                d.rect(PSD, x0 + TIE + 0.6, yd - 0.3, x_end + 0.3, yd + wseg + 0.3)
                d.rect(NWELL, x0 - 0.3, yd - 0.35, x_end + 0.35, yd + wseg + 0.35)
        else:
            tie_y = y + TIE / 2
            d.tap(x0, y, tie_x1 if tie_x1 else x_end + 0.4, y + TIE, not p)
            if p:
                d.rect(PSD, x0 + 0.1, yd - 0.3, x_end + 0.3, yd + wmax + 0.3)
                d.rect(NWELL, x0 - 0.3, y - 0.3, x_end + 0.7, yd + wmax + 0.35)
            if x0 == last:
                ties.append((rail, tie_y, x_end))
            else:
                # a stripe with a segment to its right reaches its rail's track at its left end
                d.m1_v(x0 + 0.12, tie_y, tracks[rail])
                d.via1(x0 + 0.12, tracks[rail])
                reach(rail, x0 + 0.12)
        for v, term in placed:
            ends = [(t, term[t]) for t in ("S", "G", "D")]
            if v.get("dummy"):
                # every node on a strap above the device, and the source down to the tie
                st = yd + v["w"] + 0.55
                sx, dx = term["S"][0], term["D"][0]
                d.rect(M1, sx - 0.08, st - 0.08, dx + 0.08, st + 0.08)
                d.m1_v(sx, tie_y, st + 0.08)
                for _, (tx, ty) in ends[1:]:
                    d.m1_v(tx, ty, st + 0.08)
                continue
            for t, (tx, ty) in ends:
                net = v[t]
                if net == rail and rail_track:
                    d.rect(M1, x0 + 0.1, tie_y - 0.08, tx + 0.08, tie_y + 0.08)
                elif net == rail:
                    d.m1_v(tx, tie_y, ty)
                else:
                    d.m1_v(tx, ty, tracks[net])
                    d.via1(tx, tracks[net])
                    reach(net, tx)
    top = y_dev + wmax + 0.75 + sum(pitch[:-1])
    return tracks, span, ties, top


# Metal3 trunks, left to right: the inner signal nodes nearest the rows, so that their tracks are
# short, then the wells' rails (their Metal1 runs must not cross the resistors), two bias lines
# and the output; AVSS beyond the capacitors and resistors; the quiet nets whose devices stand at
# the rows' left ends (LEFT) in a column of their own left of the rows
TRUNKS = ["mirror_p", "gate_p", "sink_1", "fold_2", "sink_2", "gate_n", "fold_1", "FB",
          "IN", "tail_n", "tail_p", "AVDD", "replica_p", "bias_ab", "bias_c", "OUT", "switched",
          "bias_p", "mirror", "IBIAS", "PD", "AVSS"]
SHARED = ("AVSS", "AVDD", "PD")
LEFT = ["IBIAS", "bias_p", "switched", "mirror", "PD"]
PORTS = ("AVSS", "AVDD", "PD", "IBIAS", "IN", "FB", "OUT")


def via3(d, x, y):
    d.rect(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    d.rect(M3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    d.rect(M4, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def island(d, x, y, plate_x):
    """A capacitor's top plate reaches (x, y) on a TopMetal1 strip, on either side of the plate;
    there a TopVia1 onto a Metal5 island and the stack down to Metal3."""
    d.rect(TM1, min(plate_x, x - 1.2), y - 0.9, max(plate_x, x + 1.2), y + 0.9)
    d.rect(TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.rect(M5, x - 0.4, y - 0.6, x + 0.4, y + 0.6)
    d.stack35(x, y, 1)


def nulling_resistors(d, build, klayout, name, x_res, r_y, l_seg, trunk_x, at):
    """XRP (gate_p to comp_p) as strips 1..5 and XRN (gate_n to comp_n) as strips 6..10 from x_res
    rightwards, from r_y up, joined at alternate ends; strips 0 and 11 are dummies on AVSS. The
    gate ends are the first strips' upper heads, next to the class-ab rows; each end goes on
    Metal3 to a Metal4 run to its trunk."""
    seg = kit_pcell(build, klayout, "rppd", {"w": f"{R_W:g}u", "l": f"{l_seg:g}u", "b": "0"},
                    f"rppd_{name}")
    lo_h, hi_h = r_y - 0.28, r_y + l_seg + 0.28      # head centres
    xs = [x_res + R_PITCH * k for k in range(2 * R_N + 2)]
    for xk in xs:
        d.cell.add(gdstk.Reference(seg, (snap(xk), r_y)))
    for first in (1, 1 + R_N):
        for j in range(R_N - 1):
            a, b = xs[first + j], xs[first + j + 1]
            hy = lo_h if j % 2 == 0 else hi_h
            d.rect(M1, a + 0.02, hy - 0.15, b + R_W - 0.02, hy + 0.15)
    # dummies: the lower head down to the substrate stripe, the upper one round the outside
    for xk, side in ((xs[0], -1), (xs[-1], +1)):
        xc = xk + R_W / 2
        xo = xc + side * 1.0
        d.m1_v(xc, 0.0, lo_h)
        d.rect(M1, min(xc, xo) - 0.1, hi_h - 0.15, max(xc, xo) + 0.1, hi_h + 0.15)
        d.m1_v(xo, 0.0, hi_h + 0.15, w=0.2)
    ends = [("gate_p", xs[1], hi_h, hi_h + 1.0), ("gate_n", xs[R_N + 1], hi_h, hi_h + 3.4),
            ("comp_p", xs[R_N], lo_h, lo_h - 1.0), ("comp_n", xs[2 * R_N], lo_h, lo_h - 1.6)]
    for net, xk, yh, yk in ends:
        xc = xk + R_W / 2
        d.stack12(xc, yh)
        d.m3_v(xc, min(yh, yk) - 0.2, max(yh, yk) + 0.2, w=0.3)
        via3(d, xc, yk)
        d.rect(M4, trunk_x[net] - 0.15, yk - 0.15, xc + 0.15, yk + 0.15)
        via3(d, trunk_x[net], yk)
        at(net, yk)


def build_amp(build, klayout, name, bands, l_seg=R_SEG):
    d = Drawing(name)
    # every band ends at the same right edge, next to the trunks, so its tracks are short
    width = [max(x0 + 0.4 + sum(mos_len(v) + GAP for v in devs) for _, _, devs, x0 in b)
             for b in bands]
    right = max(width)
    # a node whose devices all stand in one band, and which nothing else joins, needs no trunk
    seen = {}
    for i, b in enumerate(bands):
        for _, rail, devs, _ in b:
            seen.setdefault(rail, set()).add(None)
            for v in devs:
                for t in ("S", "G", "D"):
                    if not v.get("dummy"):
                        seen.setdefault(v[t], set()).add(i)
    outside = set(PORTS) | {"gate_p", "gate_n"}
    trunks = [n for n in TRUNKS if len(seen[n]) > 1 or n in outside]
    # the trunks up to the output's, then the Miller capacitors, their top plates' trunks and the
    # nulling resistors, so that the resistors' gate ends are near the gate trunks; the quiet
    # trunks beyond the resistors, whose tracks cross them
    near = trunks[:trunks.index("OUT") + 1]
    trunk_x = {net: right + 1.5 + TRUNK * i for i, net in enumerate(near)}
    cap_x = trunk_x["OUT"] - 0.5
    trunk_x["comp_p"] = cap_x + CAP + 1.5
    trunk_x["comp_n"] = trunk_x["comp_p"] + TRUNK
    x_res = trunk_x["comp_n"] + 2.5            # first (dummy) resistor strip
    x_res_end = x_res + R_PITCH * (2 * R_N + 1) + R_W
    # the quiet nets' trunks on the left of the rows, where their devices stand
    for i, net in enumerate(trunks[len(near):]):
        if net in LEFT:
            trunk_x[net] = -1.5 - TRUNK * LEFT.index(net)
        else:
            trunk_x[net] = x_res_end + 1.5 + TRUNK * i
    crossing = []                              # y of the wires that cross the resistors
    reach = {}

    def at(net, yy):
        lo, hi = reach.get(net, (yy, yy))
        reach[net] = (min(lo, yy), max(hi, yy))

    # the first stripe is centred on the axis, so the mirrored copy's stripe falls on it
    y = -TIE / 2
    prev = None
    for i, band in enumerate(bands):
        kinds = {s[0] for s in band}
        if prev is not None:
            y += 2.4 if (prev == {"p"} and kinds == {"p"}) else 1.0
        # the first band's substrate stripe runs on under the resistors, whose dummies it ties
        band = [(k, r, v, x0 + right - width[i]) for k, r, v, x0 in band]
        tracks, span, ties, top = draw_band(d, band, y,
                                            tie_x1=trunk_x["AVSS"] + 0.5 if i == 0 else None)
        for net, ty in tracks.items():
            lo, hi = span[net]
            if net not in trunk_x:
                d.m2_h(ty, lo - 0.25, hi + 0.25)        # a node within one row
                continue
            tx = trunk_x[net]
            if tx < 0:
                d.m2_h(ty, tx - 0.2, hi + 0.25)
            else:
                d.m2_h(ty, lo - 0.25, tx + 0.2)
            d.via2(tx, ty)
            at(net, ty)
            if tx > x_res:
                crossing.append(ty)
        for rail, tie_y, x_end in ties:
            tx = trunk_x[rail]
            if tx > x_res:
                crossing.append(tie_y)
            if i > 0:
                d.rect(M1, x_end, tie_y - 0.13, tx + 0.2, tie_y + 0.13)
            d.stack12(tx, tie_y)
            at(rail, tie_y)
        if len(band) > 1:
            y_wells = top
        y = top
        prev = kinds
    y_rows = y

    # the resistors' upper (gate) ends level with the class-ab pmos, whose wells are gate_p's
    # and mirror_p's, so the gate trunks reach no higher than their rows
    # where no wire that crosses the resistors meets a head
    r_y = y_wells - R_SEG
    while any(abs(c - h) < 0.55 for c in crossing for h in (r_y - 0.28, r_y + l_seg + 0.28)):
        r_y += 0.05
    nulling_resistors(d, build, klayout, name, x_res, r_y, l_seg, trunk_x, at)

    # Miller capacitors beside the output trunk, bottom plates on OUT, top plates out to the right
    cmim = kit_pcell(build, klayout, "cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"},
                     f"cmim_{name}")
    # both under the class-ab band's top, between the output's rows
    for net, cy in (("comp_p", y_wells - 2 * CAP - 6.0), ("comp_n", y_wells - CAP - 3.0)):
        d.cell.add(gdstk.Reference(cmim, (snap(cap_x), cy)))
        d.stack35(trunk_x["OUT"], cy + CAP / 2 - 0.6, 3)
        at("OUT", cy + CAP / 2 - 0.6)
        island(d, trunk_x[net], cy + CAP / 2, cap_x + CAP / 2)
        at(net, cy + CAP / 2)

    top = y_rows + 1.0
    for net, x in trunk_x.items():
        if net not in reach:
            continue                            # a trunk that nothing reaches is not drawn
        lo, hi = reach[net]
        if net in SHARED:
            lo = 0.0
        if net in PORTS:
            hi = top
        d.m3_v(x, lo - 0.2, hi + 0.2)
    return d.cell, trunk_x, top


def seg_width(devs):
    return 0.4 + sum(mos_len(v) + GAP for v in devs)


def mos_len(v):
    return 0.07 + 0.16 + 0.25 + v["l"] + 0.25 + 0.16 + 0.07


def build_pair(build, klayout):
    amp, trunk_x, top = build_amp(build, klayout, "hold_buffer_amp", rows())
    pair = gdstk.Cell("hold_buffer_pair")
    pair.add(gdstk.Reference(amp))
    pair.add(gdstk.Reference(amp, x_reflection=True))
    d = Drawing("labels")
    d.cell = pair
    yl = top - 0.3
    for net in ("AVDD", "AVSS", "PD"):
        d.label(net, trunk_x[net], yl)
    for net in ("IN", "FB", "OUT", "IBIAS"):
        d.label(net + "1", trunk_x[net], yl)
        d.label(net + "2", trunk_x[net], -yl)
    return pair


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/hold_buffer.gds", help="GDS to write")
    ap.add_argument("--klayout", default="klayout")
    args = ap.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(out, build_pair(out.parent, args.klayout))
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
