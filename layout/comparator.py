#!/usr/bin/env python3
"""Layout of the comparator (circuits/comparator.sp) in IHP SG13G2, drawn with gdstk.

Six transistor lines, each over its own tie stripe with its own Metal2 channel above it, from the
bottom: the NMOS mirror on IBIAS (tail, folding sinks, bias), the NMOS input pair with the folding
cascodes, the followers with their sinks and the latch's NMOS with the gated set and reset, the
output latch and the NMOS latch timing, the latch's PMOS with the PMOS logic, the PMOS tails (the
latch's between the halves of the preamp's) with the bias, the power-down header and the PMOS
latch timing, and the PMOS input pair. Every pair that must match sits mirror-symmetric about the
vertical axis x = 0, its two halves' nets on mirrored Metal3 columns and on mirrored halves of
one track where the channel allows; the latch's nets take the top track of their channels, and
the short reaches the reset switch straight down the axis. Other nets rise on Metal3 columns
beside their devices, clear of the mirrored stretch. Both input pairs are ABBA with a dummy
finger at each end. The PMOS input pair and the latch's PMOS pair each have an NWell of their
own, tied to their common source. Above the lines lie the two preamp loads, each four rppd
segments in series, mirrored, and above them their MIM capacitors; the followers' capacitors lie
over the third line. Every bottom plate is on AVSS.

    python3 layout/comparator.py --out build/layout/comparator.gds
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (CLEAR, M1, M3, M5, NWELL, PITCH, PSD, RAILS, Drawing, Fet, Row,  # noqa: E402
                  island, kit_pcell, snap, write_gds)

GAP = 0.6          # Activ to Activ between devices of a line
SIDE = 1.2         # between a line's mirrored core and its side groups
WELL_SIDE = 3.2    # the same where the core has an NWell of its own: 1.8 um of PWell between
TIE = 0.36         # tie stripe
R_SEG = 27.0       # one of the four rppd segments of a preamp load, 0.5 um wide
R_PITCH = 1.5      # segment pitch, 1 um between bodies
R_INNER = 1.28     # segment's origin from the axis; its inner contact sits 1.0 um from it

# columns of the mirrored nets (x < 0 and x > 0) and of the nets on the axis; the latch's and the
# followers' stay inside the mirrored stretch of their lines, clear of the latch timing at the right;
# the gated set's and reset's outputs and the output latch's halves beside their devices, clear of
# IBIAS (11.95) and PD (15.13) at the right
MIRRORED = {"pre_n": -7.15, "pre_p": 7.15, "follow_n": -4.0, "follow_p": 4.0,
            "latch_p": -4.8, "latch_n": 4.8, "fold_n": -2.4, "fold_p": 2.4,
            "INP": -3.2, "INN": 3.2, "tail_n": 0.0, "short^": 0.0,
            "set_b": -12.8, "reset_b": 12.8, "OUTP": -14.2, "OUTN": 14.2}
# nets on a twin of columns, mirrored, so that they reach the latch alike from both sides
TWIN = {"latch_tail": 1.6, "switched": 0.8, "head": 5.6}
# columns that serve some channels only (0 to 5, bottom up; "side" is the net's own column at
# the edge): the short reaches the latch's reset switch straight down the axis, and the latch
# timing on its own column at the right, through the fifth channel
ONLY = {("short^", 0.0): {2, 4}, ("latch_tail", 1.6): {3, 4},
        ("latch_tail", -1.6): {3, 4}, ("head", 5.6): {3, 4}, ("head", -5.6): {3, 4}}
# the reset switch's gate (short^) is the short, joined to it in the fifth channel only, so that
# it reaches the latch down the axis and never runs beside it
ALIAS = {"short^": ("short", {4})}
# other columns stand near their nets' devices, clear of the mirrored stretch of the lines
X_KEEP = 11.6
# pairs whose two halves share one Metal2 track where their extents allow
PAIRS = [("pre_n", "pre_p"), ("fold_n", "fold_p"), ("follow_n", "follow_p"),
         ("latch_p", "latch_n"), ("INP", "INN"), ("set_b", "reset_b"), ("set_s", "reset_s"),
         ("outp_s", "outn_s"), ("OUTP", "OUTN")]
# pairs that take the highest tracks of their channel, the latch's on top: no other net's stub
# crosses them, and each half sees the mirror of the other's neighbours
TOP = [("follow_n", "follow_p"), ("latch_p", "latch_n")]
# the cross-coupled gates reach their net on a short track of their own (net~) across the middle,
# joined where a stub of the net crosses it, so that latch_p and latch_n can share one track
# mirrored, latch_p on the left and latch_n on the right
# nets with a column at each edge, so that their tracks span the lines alike on both sides
BOTH = ["AVDD", "LAT"]
PORTS = ["AVDD", "AVSS", "INP", "INN", "LAT", "OUTP", "OUTN", "IBIAS", "PD"]
# capacitors, mirrored: name, top plate, side (um), the x of the AVSS stack under the bottom
# plate; each centred on its top plate's column. The preamp loads' lie above the resistors; the
# followers' over the third line, their bottom plates on its tie stripe, so that their columns
# stay short
CAPS = [("XC1", "pre_n", 11.3, None), ("XC2", "pre_p", 11.3, None)]
NEAR_CAPS = [("XC4", "follow_n", 5.0, -5.5), ("XC3", "follow_p", 5.0, 5.5)]


def tap(d, x0, y0, x1, y1, p_type):
    """draw.Drawing.tap with its length trimmed by 5 nm where its contacts would fall off the
    grid."""
    x0, x1 = snap(x0), snap(x1)
    n = int((x1 - x0 - 0.14 - 0.16 + 0.18) / 0.34 + 1e-6)
    slack = (x1 - x0 - 0.14) - (n * 0.34 - 0.18)
    if round(slack / 0.005) % 2:
        x1 -= 0.005
    d.tap(x0, y0, x1, y1, p_type)


def cap_at(d, build_dir, klayout, name, net, side, cx, y0):
    """One kit cmim centred on cx from y0 up; its top plate up to an island on the column at
    cx, 2 um over the capacitor. Returns the island's y."""
    cap = kit_pcell(build_dir, klayout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"},
                    f"cmim_{name.lower()}")
    d.cell.add(gdstk.Reference(cap, (snap(cx - side / 2), snap(y0))))
    yi = y0 + side + 2.0
    island(d, cx, yi, cx, y0 + side)
    return yi


def row(w, l, diffs, gates):
    return ("row", w, l, diffs, gates, 0.3 + len(gates) * (l + 0.38))


def fet(w, l, s, g, dnet):
    return ("fet", w, l, (s, g, dnet), None, 0.96 + l)


def lines():
    """Each line: (kind, rail, left group, mirrored core, right group), each group left to
    right; the core's middle sits on the axis."""
    n, p = "AVSS", "AVDD"
    a = ("n", n, [],
         [row(2.4, 2.0, [n, "fold_n"], ["IBIAS"]),                          # XM7
          row(1.6, 2.0, [n, "tail_n", n], ["IBIAS"] * 2),                   # XM3, 2 x 1.6 um
          row(2.4, 2.0, ["fold_p", n], ["IBIAS"])],                         # XM8
         [row(2.0, 2.0, [n, "IBIAS"], ["IBIAS"]),                           # XMB0
          row(1.0, 2.0, [n, "bias_p"], ["IBIAS"]),                          # XMB1
          fet(0.5, 0.13, n, "PD", "IBIAS"),                                 # XMP2
          fet(0.3, 0.13, n, "PD", "cascode"),                               # XMP3
          fet(0.3, 0.13, n, "PD", "pd_b")])                                 # XMP0
    # XM1 (INP) fingers 1 and 4, XM2 (INN) fingers 2 and 3, 3 um each; dummies on pre_n
    b = ("n", n, [],
         [row(2.0, 0.5, ["fold_n", "pre_n"], ["cascode"]),                 # XM9
          row(3.0, 0.9, ["pre_n", "pre_n", "tail_n", "pre_p", "tail_n", "pre_n", "pre_n"],
              ["pre_n", "INP", "INN", "INN", "INP", "pre_n"]),
          row(2.0, 0.5, ["pre_p", "fold_p"], ["cascode"])],                # XM10
         [fet(0.2, 6.0, n, "cascode", "cascode")])                          # XMB4
    # the gated set and the output latch's OUTP half left, the gated reset and its OUTN half
    # right, mirrored, so that set_b and reset_b stay on their own side of the latch; the latch
    # timing beyond the OUTN half
    c = ("n", n,
         [fet(0.5, 0.13, "outp_s", "OUTN", "OUTP"),                         # XM40
          fet(0.5, 0.13, n, "set_b", "outp_s"),                             # XM41
          fet(0.5, 0.13, "set_b", "LAT", "set_s"),                          # XM32
          fet(0.5, 0.13, "set_s", "latch_p", n)],                           # XM33
         [row(1.0, 2.0, [n, "follow_n"], ["IBIAS"]),                        # XM14
          row(0.6, 4.0, ["follow_n", "switched"], ["pre_n"]),               # XM12
          fet(0.4, 1.0, n, "latch_n~", "latch_p"),                          # XM18
          fet(0.5, 0.13, "latch_p", "short^", "latch_n"),                   # XM20
          fet(0.4, 1.0, "latch_n", "latch_p~", n),                          # XM19
          row(0.6, 4.0, ["switched", "follow_p"], ["pre_p"]),               # XM11
          row(1.0, 2.0, ["follow_p", n], ["IBIAS"])],                       # XM13
         [fet(0.5, 0.13, n, "latch_n", "reset_s"),                          # XM37
          fet(0.5, 0.13, "reset_s", "LAT", "reset_b"),                      # XM36
          fet(0.5, 0.13, "outn_s", "reset_b", "outn_t"),                    # XM45
          fet(0.5, 0.13, "OUTN", "OUTP", "outn_s"),                         # XM44
          fet(0.5, 0.13, "outn_t", "pd_b", n),                              # XM47
          fet(0.3, 0.13, n, "LAT", "lat_b"),                                # XM24
          fet(0.3, 0.13, n, "lat_b", "lat_d"),                              # XM26
          fet(0.3, 0.13, n, "lat_d", "short")])                             # XM28
    # the latch's pmos pair in its own NWell on latch_tail
    d = ("p", p,
         [fet(0.5, 0.3, p, "OUTN", "OUTP"),                                 # XM39
          fet(0.5, 0.3, "OUTP", "set_b", p),                                # XM38
          fet(0.5, 0.3, "set_b", "latch_p", p),                             # XM31
          fet(0.5, 0.3, "set_b", "LAT", p),                                 # XM30
          fet(0.2, 2.0, "head", "latch_n~", "latch_p")],                    # XM21
         [row(4.0, 0.6, ["latch_p", "latch_tail", "latch_n"], ["follow_n", "follow_p"])],
         [fet(0.2, 2.0, "latch_n", "latch_p~", "head"),                     # XM22
          fet(0.5, 0.3, p, "LAT", "reset_b"),                               # XM34
          fet(0.5, 0.3, p, "latch_n", "reset_b"),                           # XM35
          fet(0.5, 0.3, p, "reset_b", "OUTN"),                              # XM42
          fet(0.5, 0.3, "OUTN", "OUTP", p),                                 # XM43
          fet(0.5, 0.3, p, "pd_b", "OUTN")])                                # XM46
    # the latch's tail XM15 between the halves of the preamp's tail XM6, on the axis
    e = ("p", p, [],
         [row(1.6, 1.0, ["switched", "tail_p", "switched"], ["bias_p"] * 2),  # XM6, 2 x 1.6 um
          row(2.0, 1.0, ["switched", "latch_tail", "switched"], ["bias_p"] * 2),  # XM15, 2 x 2 um
          row(1.6, 1.0, ["switched", "tail_p", "switched"], ["bias_p"] * 2)],  # XM6, 2 x 1.6 um
         [row(2.0, 1.0, ["switched", "bias_p"], ["bias_p"]),                # XMB2
          row(1.0, 1.0, ["switched", "cascode"], ["bias_p"]),               # XMB3
          fet(0.5, 0.13, "switched", "pd_b", "bias_p"),                     # XMP4
          fet(6.0, 0.3, p, "PD", "switched"),                               # XMH
          fet(0.5, 0.3, p, "PD", "pd_b"),                                   # XMP1
          fet(0.5, 0.13, "switched", "short", "head"),                      # XM23
          fet(0.5, 0.3, p, "LAT", "lat_b"),                                 # XM25
          fet(0.5, 0.3, p, "lat_b", "lat_d"),                               # XM27
          fet(0.5, 0.3, p, "lat_d", "short")])                              # XM29
    # XM4 (INP) fingers 1 and 4, XM5 (INN) fingers 2 and 3, 6 um each; dummies on fold_n; an
    # NWell of its own on tail_p
    f = ("p", "tail_p", [],
         [row(6.0, 0.9, ["fold_n", "fold_n", "tail_p", "fold_p", "tail_p", "fold_n", "fold_n"],
              ["fold_n", "INP", "INN", "INN", "INP", "fold_n"])],
         [])
    return [a, b, c, d, e, f]


def make(spec, x, rail):
    kind, w, l, a1, a2, length = spec
    if kind == "row":
        return Row(x, w, l, a1, a2, +1, {rail: -1} if rail in RAILS else {})
    return Fet(x, w, l, *a1)


def place(line, side):
    """Devices of a line at their x: the core centred on the axis, the side groups beyond."""
    kind, rail, left, core, right = line
    span = sum(s[5] for s in core) + GAP * (len(core) - 1)
    x = -span / 2
    devs, groups = [], {}
    for name, group, x0 in (("core", core, x),
                            ("right", right, span / 2 + side),
                            ("left", left, -span / 2 - side
                             - sum(s[5] for s in left) - GAP * max(len(left) - 1, 0))):
        placed = []
        for s in group:
            placed.append(make(s, x0, rail))
            x0 += s[5] + GAP
        groups[name] = placed
        devs += placed
    return devs, groups


def build(build_dir, klayout):
    d = Drawing("comparator")
    specs = lines()
    placed = [place(ln, WELL_SIDE if i == 3 else SIDE) for i, ln in enumerate(specs)]
    x_lo = min(dv.x for devs, _ in placed for dv in devs) - 1.0
    x_hi = max(dv.end for devs, _ in placed for dv in devs) + 1.0

    # which nets reach which channel
    reach = {}
    for i, (devs, _) in enumerate(placed):
        for dv in devs:
            for net, tx, _ in dv.terminals():
                if net not in RAILS:
                    reach.setdefault(net, set()).add(i)
    needs = {net for net, chs in reach.items() if len(chs) > 1 and not net.endswith("~")}
    needs |= {"pre_n", "pre_p", "follow_n", "follow_p", "switched", "short^"}
    needs |= set(PORTS)
    needs.discard("AVSS")
    col = {"AVSS": [x_lo - 1.5], "AVDD": [x_lo - 2.3, x_hi + 1.5],
           "LAT": [x_lo - 3.1, x_hi + 2.3]}
    span = {}      # (net, x): channels the column serves, 6 the resistors, 7 the capacitors
    for net, cs in col.items():
        for cx in cs:
            span[(net, cx)] = (0, 7)
    fixed = {**MIRRORED, **TWIN}
    for net in needs:
        if net not in fixed:
            continue
        xs = [fixed[net]] if net in MIRRORED else [-TWIN[net], TWIN[net]]
        col[net] = xs
        for cx in xs:
            chs = ONLY.get((net, cx), reach.get(net, {2}))
            top = 7 if net in ("pre_n", "pre_p") else 6 if net == "switched" else max(chs)
            span[(net, cx)] = (min(chs), top)
    for cx in (-5.5, 5.5):                   # the near capacitors' AVSS stacks, on tie c
        span[("AVSS", cx)] = (1.5, 1.5)

    def free(x, lo, hi):
        return all(abs(x - cx) > 0.8 - 1e-6 or b < lo or a > hi
                   for (n, cx), (a, b) in span.items())

    for net in sorted(needs - set(col)):
        xs = sorted(tx for devs, _ in placed for dv in devs
                    for n, tx, _ in dv.terminals() if n == net)
        target = xs[len(xs) // 2]
        lo, hi = min(reach[net]), max(reach[net])
        for k in range(400):
            x = snap(target + (k + 1) // 2 * 0.4 * (1 if k % 2 else -1))
            if abs(x) >= X_KEEP and free(x, lo, hi):
                break
        col[net] = [x]
        span[(net, x)] = (lo, hi)

    def cols(net, i):
        """The columns of net that serve channel i."""
        out = []
        for cx in col.get(net, []):
            key = (net, cx) if (net, cx) in ONLY else (net, "side")
            if i in ONLY.get(key, {i}):
                out.append(cx)
        return out

    x_left = min(min(v) for v in col.values()) - 1.0
    x_right = max(max(v) for v in col.values()) + 1.0
    lo_y, hi_y = {}, {}

    def touch(net, x, y):
        key = (net, x)
        lo_y[key] = min(lo_y.get(key, y), y)
        hi_y[key] = max(hi_y.get(key, y), y)

    y = 0.0
    well_top = -10.0       # top of the last AVDD NWell
    for i, ((kind, rail, left, core, right), (devs, groups)) in enumerate(zip(specs, placed)):
        p = kind == "p"
        wmax = max(dv.w for dv in devs)
        if rail == "tail_p":
            y = max(y, well_top + 1.8 + 0.4 + 0.1)
        tie = (y, y + TIE)
        tie_y = y + TIE / 2
        ya = tie[1] + (0.9 if p else 0.6)
        # the channel
        ch = {}
        for dv in devs:
            for net, tx, _ in dv.terminals():
                if net not in RAILS:
                    lo, hi = ch.get(net, (tx, tx))
                    ch[net] = (min(lo, tx), max(hi, tx))
        for net in ch:
            for cx in cols(net, i):
                lo, hi = ch[net]
                ch[net] = (min(lo, cx), max(hi, cx))
        for a, (base, chs) in ALIAS.items():
            if i in chs and base in ch:
                for cx in cols(a, i):
                    lo, hi = ch[base]
                    ch[base] = (min(lo, cx), max(hi, cx))
        own = {}
        for dv in devs:
            for net, tx, _ in dv.terminals():
                own.setdefault(net, []).append(tx)
        cross = [n for n in ch if n.endswith("~")]
        for net in cross:
            # on to the nearest terminal of its net
            lo, hi = ch[net]
            near = min(own[net[:-1]], key=lambda x: min(abs(x - lo), abs(x - hi)))
            ch[net] = (min(lo, near), max(hi, near))
        top_nets = [n for pair in TOP for n in pair] + cross
        # LAT, which spans the channel, on its lowest track: the pairs above it see it alike.
        # Each track takes nets 1 um apart; the two halves of a pair take the lowest track that
        # holds both, so that each sees the mirror of the other's neighbours
        used, track = [], {}

        def put(nets):
            for k in range(len(used) + 1):
                if k == len(used):
                    used.append([])
                if all(h + 1.0 < ch[n][0] or ch[n][1] + 1.0 < lo
                       for n in nets for lo, h in used[k]):
                    for n in nets:
                        used[k].append(ch[n])
                        track[n] = k
                    return

        if "LAT" in ch:
            put(["LAT"])
        # the reset switch's gate on the next track, its stub short and far below the crossing
        # tracks: three tracks under latch_n~ it gave latch_n 0.03 fF more of the short than
        # latch_p, 0.4 mV of offset at tt
        if "short^" in ch:
            put(["short^"])
        for a, b in PAIRS:
            halves = [n for n in (a, b) if n in ch and n not in top_nets]
            if len(halves) == 2 and ch[a][1] + 1.0 < ch[b][0]:
                put(halves)
            else:
                for n in halves:
                    put([n])
        for n in sorted((n for n in ch if n not in track and n not in top_nets),
                        key=lambda n: ch[n][0]):
            put([n])
        ends = [max(h for _, h in t) for t in used]
        # the cross-coupled gates' tracks between two empty ones on each side, so that they
        # see only each other; latch_n~ lower in channel 2 (the nmos latch's) and latch_p~ lower
        # in channel 3 (the pmos latch's), so that the short's column meets the two halves alike
        if cross:
            ends += [math.inf] * 2
            for net in sorted(cross, reverse=i == 3):
                track[net] = len(ends)
                ends.append(math.inf)
            ends += [math.inf] * 2
        for a, b in TOP:
            if a in ch and b in ch:
                track[a] = len(ends)
                ends.append(ch[a][1])
                if ch[a][1] + 0.75 < ch[b][0]:
                    track[b] = track[a]
                else:
                    track[b] = len(ends)
                    ends.append(ch[b][1])
        y0 = ya + wmax + CLEAR
        ty = {net: y0 + PITCH * k for net, k in track.items()}
        for net, (lo, hi) in ch.items():
            grow = max(0.25, (0.8 - (hi - lo)) / 2)
            d.m2_h(ty[net], lo - grow, hi + grow)
            for cx in cols(net, i):
                d.via2(cx, ty[net])
                touch(net, cx, ty[net])
            for a, (base, chs) in ALIAS.items():
                if net == base and i in chs:
                    for cx in cols(a, i):
                        d.via2(cx, ty[net])
                        touch(a, cx, ty[net])
        top = y0 + PITCH * (len(ends) - 1)
        # devices and stubs
        joins = {net: 0 for net in cross}
        for dv in devs:
            for net, tx, ys, dr in dv.draw(d, ya):
                if net in RAILS:
                    d.m1_v(tx, tie_y, ys)
                    continue
                d.m1_v(tx, min(ys, ty[net]), max(ys, ty[net]))
                d.via1(tx, ty[net])
                if net + "~" in joins:
                    lo, hi = ch[net + "~"]
                    if lo <= tx <= hi and ys < ty[net + "~"] < ty[net]:
                        d.via1(tx, ty[net + "~"])
                        joins[net + "~"] += 1
        assert all(joins.values()), joins
        # ties, wells and implants
        core_x0 = min(dv.x for dv in groups["core"])
        core_x1 = max(dv.end for dv in groups["core"])
        if i == 2:
            tie_c = tie_y
        if rail == "AVSS":
            tap(d, x_left, tie[0], x_right, tie[1], True)
            for cx in col["AVSS"]:
                d.stack12(cx, tie_y)
                touch("AVSS", cx, tie_y)
        elif rail == "tail_p" or i == 3:
            # the core in an NWell of its own, tied to its common source
            own = "tail_p" if rail == "tail_p" else "latch_tail"
            tap(d, core_x0, tie[0], core_x1, tie[1], False)
            for dv in groups["core"]:
                for net, tx in zip(dv.diffs, dv.dx):
                    if net == own:
                        d.m1_v(tx, tie_y, ya + 0.12)
            d.rect(NWELL, core_x0 - 0.5, tie[0] - 0.4, core_x1 + 0.5, ya + wmax + 0.4)
            d.rect(PSD, core_x0 - 0.3, ya - 0.3, core_x1 + 0.3, ya + wmax + 0.3)
            if i == 3:
                # AVDD wells of the side groups, 1.8 um of PWell from the core's well
                for name, x0, x1 in (("left", x_left, core_x0 - 0.5 - 1.9 - 0.5),
                                     ("right", core_x1 + 0.5 + 1.9 + 0.5, x_right)):
                    g = groups[name]
                    assert min(dv.x for dv in g) > x0 and max(dv.end for dv in g) < x1
                    tap(d, x0, tie[0], x1, tie[1], False)
                    d.rect(NWELL, x0 - 0.5, tie[0] - 0.4, x1 + 0.5, ya + wmax + 0.4)
                    d.rect(PSD, min(dv.x for dv in g) - 0.3, ya - 0.3,
                           max(dv.end for dv in g) + 0.3, ya + wmax + 0.3)
                    for cx in col["AVDD"]:
                        if x0 < cx < x1:
                            d.stack12(cx, tie_y)
                            touch("AVDD", cx, tie_y)
                well_top = ya + wmax + 0.4
        else:
            tap(d, x_left, tie[0], x_right, tie[1], False)
            d.rect(NWELL, x_left - 0.5, tie[0] - 0.4, x_right + 0.5, ya + wmax + 0.4)
            d.rect(PSD, min(dv.x for dv in devs) - 0.3, ya - 0.3,
                   max(dv.end for dv in devs) + 0.3, ya + wmax + 0.3)
            for cx in col["AVDD"]:
                d.stack12(cx, tie_y)
                touch("AVDD", cx, tie_y)
            well_top = ya + wmax + 0.4
        if i == 3:
            # the well of line e must clear the latch pair's own well by 1.8 um
            top = max(top, ya + wmax + 0.4 + 1.8 + 0.4 - CLEAR)
        y = top + CLEAR

    # preamp loads: XR1 (switched to pre_n) left, XR2 (switched to pre_p) right, each four
    # segments in series, joined at alternate ends, the switched ends next to the axis
    yr = y + 1.0
    # each side's four segments of one length, made once by KLayout
    for side, net, length in ((-1, "pre_n", R_SEG), (1, "pre_p", R_SEG)):
        seg = kit_pcell(build_dir, klayout, "rppd", {"w": "0.5u", "l": f"{length:g}u", "b": "0"},
                        f"rppd_{net}")
        inner, outer = R_INNER - 0.28, R_INNER + length + 0.28
        for k in range(4):
            yc = yr + R_PITCH * k
            if side < 0:
                ref = gdstk.Reference(seg, (snap(-R_INNER), snap(yc - 0.25)), rotation=math.pi / 2)
            else:
                ref = gdstk.Reference(seg, (snap(R_INNER), snap(yc + 0.25)), rotation=-math.pi / 2)
            d.cell.add(ref)
        for k, x_end in ((0, outer), (1, inner), (2, outer)):
            x = side * x_end
            d.rect(M1, x - 0.15, yr + R_PITCH * k, x + 0.15, yr + R_PITCH * (k + 1))
        # the last segment's inner end on Metal2 to its column
        y3 = yr + 3 * R_PITCH
        cx = col[net][0]
        d.via1(side * inner, y3)
        d.m2_h(y3, min(side * inner, cx) - 0.15, max(side * inner, cx) + 0.15)
        d.via2(cx, y3)
        touch(net, cx, y3)
    d.rect(M1, -TWIN["switched"] - 0.2, yr - 0.15, TWIN["switched"] + 0.2, yr + 0.15)
    for cx in col["switched"]:
        d.stack12(cx, yr)
        touch("switched", cx, yr)

    # the preamp loads' capacitors above the resistors, bottom plates joined on Metal5 along
    # their lower edge to the AVSS column
    yc0 = yr + 3 * R_PITCH + 3.0
    xa = col["AVSS"][0]
    for name, net, side, _ in CAPS:
        cx = col[net][0]
        touch(net, cx, cap_at(d, build_dir, klayout, name, net, side, cx, yc0))
    d.rect(M5, xa - 0.4, yc0 - 0.6, col["pre_p"][0] + 11.3 / 2 + 0.6, yc0 + 1.2)
    d.stack35(xa, yc0 + 0.3, 1)
    touch("AVSS", xa, yc0 + 0.3)
    # the followers' capacitors over the third line, each bottom plate down to the line's AVSS
    # tie stripe
    for name, net, side, xs in NEAR_CAPS:
        cx = col[net][0]
        touch(net, cx, cap_at(d, build_dir, klayout, name, net, side, cx, tie_c - 0.3))
        d.stack12(xs, tie_c)
        d.stack35(xs, tie_c, 1)
        d.rect(M3, xs - 0.2, tie_c - 0.2, xs + 0.2, tie_c + 0.2)
    # Metal3 columns and port labels
    for (net, cx), lo in lo_y.items():
        hi = hi_y[(net, cx)]
        d.m3_v(cx, lo - 0.2, hi + 0.2 if hi > lo else lo + 0.6)
    labelled = set()
    for (net, cx), hi in sorted(hi_y.items()):
        if net in PORTS and net not in labelled:
            d.label(net, cx, hi)
            labelled.add(net)
    return d.cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/comparator.gds", help="GDS to write")
    ap.add_argument("--klayout", default="klayout")
    args = ap.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(out, build(out.parent, args.klayout))
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
