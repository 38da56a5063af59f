#!/usr/bin/env python3
"""Layout of the TIA (circuits/tia.sp) in IHP SG13G2, drawn with gdstk: the amplifier tia_amp and
its feedback network tia_feedback, two cells in one GDS.

tia_amp: two NMOS mirror rows (the output sink m6, the tail mt and the bias diode mb, all at
l = 4 um) face each other across one Metal2 channel; above them one row holds the input pair
(ABBA), the NMOS power-down devices, the PMOS power-down devices, the load mirror (ABBA) and the
output source m5, all contacted up into a second channel; dummies close every finger row at both
ends. Metal3 trunks on the right join the channels and carry the ports. The nulling resistor lies
straight along the top; the Miller capacitor sits on Metal5/TopMetal1 over the right half.

tia_feedback: the feedback resistor as one straight rppd body between two dummy strips tied to
AVSS, and the lead capacitor beside it.

    python3 layout/tia.py --out build/layout/tia.gds
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (CLEAR, M1, M3, NWELL, PITCH, PSD, RAILS, Channel,  # noqa: E402
                  Drawing, Row, Single, island, kit_pcell, snap, stub, write_gds)

def build_amp(build, klayout):
    d = Drawing("tia_amp")
    # nmos mirror rows, l = 4 um, one finger 1 um: 16 m6, 4 mt and mb, each row closed by dummies
    m6 = ["AVSS", "OUT"] * 4
    row_a = Row(0.0, 1.0, 4.0,
                ["AVSS"] + m6 + ["AVSS", "TAIL", "AVSS", "IBIAS", "IBIAS"],
                ["AVSS"] + ["IBIAS"] * 12, +1, {"AVSS": -1})
    row_b = Row(0.0, 1.0, 4.0,
                ["AVSS"] + m6 + ["AVSS", "TAIL", "AVSS", "AVSS"],
                ["AVSS"] + ["IBIAS"] * 10 + ["AVSS"], -1, {"AVSS": +1})
    # upper row: input pair ABBA (2 fingers of 5 um each), power-down, load ABBA, output source
    up = {"AVSS": -1, "AVDD": +1}
    pair = Row(0.0, 5.0, 2.0, ["ML", "ML", "TAIL", "O1", "TAIL", "ML", "ML"],
               ["ML", "INM", "INP", "INP", "INM", "ML"], +1, up)
    x = pair.end + 0.6
    pd_n = [Single(x, 0.5, 0.13, "AVSS", "PD", "PDB"),            # XMPI
            Single(x + 1.6, 0.5, 0.13, "AVSS", "PD", "IBIAS")]    # XMPB
    x_p = pd_n[-1].end + 1.5
    pd_p = [Single(x_p, 0.75, 0.13, "AVDD", "PD", "PDB"),         # XPPI
            Single(x_p + 1.6, 0.5, 0.13, "AVDD", "PDB", "ML"),    # XPPL
            Single(x_p + 3.2, 0.5, 0.13, "AVDD", "PDB", "O1")]    # XPPO
    load = Row(pd_p[-1].end + 0.7, 2.0, 1.0, ["ML", "ML", "AVDD", "O1", "AVDD", "ML", "ML"],
               ["ML"] * 6, +1, up)
    m5 = Row(load.end + 0.6, 2.0, 1.0, ["AVDD"] + ["AVDD", "OUT"] * 8 + ["AVDD", "AVDD"],
             ["AVDD"] + ["O1"] * 16 + ["AVDD"], +1, up)
    upper = [pair] + pd_n + pd_p + [load, m5]
    pmos = pd_p + [load, m5]
    right = max(row_a.end, m5.end)

    # trunks on the right; O1 goes up from over the input pair's drain to the nulling resistor
    trunk_nets = ["TAIL", "IBIAS", "INP", "INM", "PD", "AVSS", "OUT", "AVDD"]
    trunk_x = {net: right + 1.2 + 0.8 * i for i, net in enumerate(trunk_nets)}
    trunk_x["O1"] = pair.dx[3]
    x_end = trunk_x["AVDD"] + 0.8

    ch_ab, ch_cd = Channel(), Channel()
    for r, ch in ((row_a, ch_ab), (row_b, ch_ab)):
        for net, tx, _ in r.terminals():
            if net not in RAILS:
                ch.reach(net, tx)
    for r in upper:
        for net, tx, _ in r.terminals():
            if net not in RAILS:
                ch_cd.reach(net, tx)
    for ch in (ch_ab, ch_cd):
        for net in list(ch.extent):
            if net in trunk_x:
                ch.reach(net, trunk_x[net])
    # OUT and IBIAS apart, TAIL between; O1 next to the row, so that the output source's gate
    # stubs are short, ML (which leaves the output source's stretch empty) between O1 and OUT,
    # and the static PD between OUT and TAIL
    ch_ab.assign(["OUT", "TAIL", "IBIAS"])
    ch_cd.assign(["O1", "ML", "OUT", "PD", "TAIL", "INM", "INP", "PDB", "IBIAS"],
                 alone=("O1", "ML"))

    # heights, bottom up
    t0 = (0.0, 0.36)
    ya = t0[1] + 1.0
    yab = ya + row_a.w + CLEAR
    y_ab = ch_ab.place(yab)
    yb = yab + PITCH * (ch_ab.n - 1) + CLEAR
    t1 = (yb + row_b.w + 0.9, yb + row_b.w + 1.26)
    yc = t1[1] + 1.2
    ycd = yc + pair.w + CLEAR
    y_cd = ch_cd.place(ycd)
    t2 = (ycd + PITCH * (ch_cd.n - 1) + CLEAR, ycd + PITCH * (ch_cd.n - 1) + CLEAR + 0.36)
    rail_y = {"AVSS": None, "AVDD": (t2[0] + t2[1]) / 2}

    # the pmos hang from the input pair's upper edge, next to the channel
    y_top = yc + pair.w
    # ties: substrate stripes under and between the mirror rows, well stripe over the pmos
    x_lo = -1.6
    d.tap(x_lo, t0[0], x_end, t0[1], True)
    d.tap(x_lo, t1[0], x_end, t1[1], True)
    xp_lo = pd_p[0].x - 0.5
    d.tap(xp_lo, t2[0], x_end, t2[1], False)
    d.rect(NWELL, xp_lo - 0.6, y_top - 2.0 - 0.6, x_end + 0.4, t2[1] + 0.5)
    d.rect(PSD, pd_p[0].x - 0.3, y_top - 2.0 - 0.5, m5.end + 0.3, y_top + 0.5)

    for r, y, ch_y, rail in ((row_a, ya, y_ab, (t0[0] + t0[1]) / 2),
                             (row_b, yb, y_ab, (t1[0] + t1[1]) / 2)):
        for net, tx, y0, _ in r.draw(d, y):
            if net in RAILS:
                stub(d, net, tx, y0, rail_y=rail)
            else:
                stub(d, net, tx, y0, track_y=ch_y[net])
    for r in upper:
        for net, tx, y0, _ in r.draw(d, y_top - r.w if r in pmos else yc):
            if net == "AVSS":
                stub(d, net, tx, y0, rail_y=(t1[0] + t1[1]) / 2)
            elif net == "AVDD":
                stub(d, net, tx, y0, rail_y=rail_y["AVDD"])
            else:
                stub(d, net, tx, y0, track_y=y_cd[net])
    ch_ab.draw(d)
    ch_cd.draw(d)

    # nulling resistor XRZ (O1 to CZ) lying along the top, the kit's rppd turned a quarter
    top_rows = t2[1] + 0.5
    rz = kit_pcell(build, klayout, "rppd", {"w": "1u", "l": "50u", "b": "0"}, "rppd_rz")
    yr = top_rows + 1.2
    ox = trunk_x["O1"] + 50.28
    d.cell.add(gdstk.Reference(rz, (snap(ox), snap(yr)), rotation=math.pi / 2))
    o1_end = (trunk_x["O1"], yr + 0.5)
    cz_end = (snap(ox + 0.28), yr + 0.5)
    d.stack12(*o1_end)
    d.stack12(*cz_end)
    d.rect(M3, cz_end[0] - 0.2, cz_end[1] - 0.2, cz_end[0] + 0.2, cz_end[1] + 0.2)
    top = yr + 2.0

    # trunks
    low = {}
    for ch in (ch_ab, ch_cd):
        for net, y in ch.y.items():
            if net in trunk_x:
                d.via2(trunk_x[net], y)
                low[net] = min(low.get(net, y), y)
    d.stack12(trunk_x["AVSS"], (t0[0] + t0[1]) / 2)
    d.stack12(trunk_x["AVSS"], (t1[0] + t1[1]) / 2)
    low["AVSS"] = (t0[0] + t0[1]) / 2
    d.stack12(trunk_x["AVDD"], rail_y["AVDD"])
    low["AVDD"] = rail_y["AVDD"]
    # Miller capacitor XCC (top plate CZ, bottom plate OUT) over the right half, its top edge
    # under the resistor
    side = 30.0
    cc = kit_pcell(build, klayout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, "cmim_cc")
    cap_x = x_end - side - 0.6
    cap_y = top_rows - 0.6 - side
    d.cell.add(gdstk.Reference(cc, (snap(cap_x), snap(cap_y))))
    y_out = max(cap_y + 1.0, y_ab["OUT"])
    d.stack35(trunk_x["OUT"], y_out, 3)
    low["OUT"] = min(low["OUT"], y_out)
    for net, tx in trunk_x.items():
        if net == "O1":
            d.m3_v(tx, y_cd["O1"] - 0.2, o1_end[1] + 0.2)
        else:
            d.m3_v(tx, low[net] - 0.2, top)
    island(d, cz_end[0], cz_end[1], cap_x + side / 2, cap_y + side)
    for net in ("AVDD", "AVSS", "INM", "INP", "OUT", "IBIAS", "PD"):
        d.label(net, trunk_x[net], top - 0.3)
    return d.cell


def build_feedback(build, klayout):
    d = Drawing("tia_feedback")
    # XRF (VDAC to SUM) between two dummy strips of the same rppd, 1 um apart, tied to AVSS
    l_rf = 36.6
    rf = kit_pcell(build, klayout, "rppd", {"w": "1u", "l": f"{l_rf}u", "b": "0"}, "rppd_rf")
    gap = 2.0
    for i in (-1, 0, 1):
        d.cell.add(gdstk.Reference(rf, (snap(i * gap), 0.0)))
    y_lo, y_hi = -0.28, l_rf + 0.28
    # substrate stripes below and above, joined on Metal1 at the left; each dummy's ends run
    # to them on Metal1
    tb = (-2.0, -1.64)
    tt = (y_hi + 1.62, y_hi + 1.98)
    x_lo, x_hi = -gap - 1.4, 17.0
    d.tap(x_lo, tb[0], x_hi, tb[1], True)
    d.tap(x_lo, tt[0], x_hi, tt[1], True)
    d.rect(M1, x_lo + 0.05, tb[0] + 0.05, x_lo + 0.45, tt[1] - 0.05)
    for i in (-1, 1):
        x = i * gap + 0.5
        d.m1_v(x, tb[0] + 0.1, y_lo, w=0.6)
        d.m1_v(x, y_hi, tt[1] - 0.1, w=0.6)
    # lead capacitor XCF (top plate VDAC, bottom plate SUM) beside the resistor's middle
    cf = kit_pcell(build, klayout, "cmim", {"w": "12u", "l": "12u"}, "cmim_cf")
    cap_x, cap_y = 4.0, 11.5
    d.cell.add(gdstk.Reference(cf, (cap_x, cap_y)))
    # SUM: the lower end on Metal3 to the bottom plate
    d.stack12(0.5, y_lo)
    d.rect(M3, 0.3, y_lo - 0.2, 8.2, y_lo + 0.2)
    d.m3_v(8.0, y_lo - 0.2, cap_y + 2.0)
    d.stack35(8.0, cap_y + 1.0, 2)
    # VDAC: the upper end on Metal3 to an island on the top plate's strip
    d.stack12(0.5, y_hi)
    d.rect(M3, 0.3, y_hi - 0.2, 10.2, y_hi + 0.2)
    d.m3_v(10.0, 27.0, y_hi + 0.2)
    island(d, 10.0, 27.0, cap_x + 6.0, cap_y + 12.0)
    # AVSS: a Metal3 pad on the lower stripe
    x_av = 14.0
    d.stack12(x_av, (tb[0] + tb[1]) / 2)
    d.rect(M3, x_av - 0.3, tb[0] - 0.1, x_av + 0.3, tb[1] + 0.1)
    d.label("AVSS", x_av, (tb[0] + tb[1]) / 2)
    d.label("SUM", 4.0, y_lo)
    d.label("VDAC", 10.0, 31.0)
    return d.cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout/tia.gds", help="GDS to write")
    ap.add_argument("--sheet", help="also a GDS with both cells side by side, for the picture")
    ap.add_argument("--klayout", default="klayout")
    args = ap.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    amp = build_amp(out.parent, args.klayout)
    fb = build_feedback(out.parent, args.klayout)
    write_gds(out, amp, fb, name="tia")
    print(f"wrote {out}")
    if args.sheet:
        (ax0, ay0), (ax1, _) = amp.bounding_box()
        (fx0, fy0), _ = fb.bounding_box()
        sheet = gdstk.Cell("tia_sheet")
        sheet.add(gdstk.Reference(amp))
        sheet.add(gdstk.Reference(fb, (snap(ax1 + 4.0 - fx0), snap(ay0 - fy0))))
        write_gds(Path(args.sheet), sheet)
        print(f"wrote {args.sheet}")


if __name__ == "__main__":
    sys.exit(main())
