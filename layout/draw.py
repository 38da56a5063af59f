#!/usr/bin/env python3
"""Drawing steps that the block layouts share (layout/dac_core.py and the blocks beside it): the
kit's layers, rectangles on the 5 nm grid, contacted devices, finger rows and the Metal2 channels
between them, via stacks, tie stripes, port labels and the kit's PCells made one at a time by
KLayout.
"""

import math
import os
import subprocess
from pathlib import Path

import gdstk

GRID = 0.005

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
V4 = (66, 0)
M5 = (67, 0)
TV1 = (125, 0)
TM1 = (126, 0)
M3_PIN = (30, 2)
M3_TEXT = (30, 25)

def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """A gdstk cell with the few primitives the blocks share."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    # Metal1 stubs at the minimum 0.16 width; a Via1 (0.19) gets Metal1 0.01 across and 0.05
    # along the stub, and Metal2 0.005 across and 0.05 along the track
    def m1_v(self, x, y0, y1, w=0.16):
        self.rect(M1, x - w / 2, y0, x + w / 2, y1)

    def via1(self, x, y):
        self.rect(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def via2(self, x, y):
        self.rect(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        self.rect(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def stack12(self, x, y):
        """Metal1 to Metal3 at one place, Metal2 no smaller than its minimum area."""
        self.via1(x, y)
        self.via2(x, y)
        self.rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack35(self, x, y0, n):
        """n Via3 over n Via4 in a column from Metal3 to Metal5, on one Metal4 bar."""
        for i in range(n):
            y = y0 + 0.6 * i
            self.rect(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.rect(V4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.rect(M3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            self.rect(M5, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(M4, x - 0.2, y0 - 0.2, x + 0.2, y0 + 0.6 * (n - 1) + 0.2)

    def m2_h(self, y, x0, x1, w=0.2):
        self.rect(M2, x0, y - w / 2, x1, y + w / 2)

    def m3_v(self, x, y0, y1, w=0.4):
        self.rect(M3, x - w / 2, y0, x + w / 2, y1)

    def contacts_on(self, x0, y0, x1, y1):
        """Contacts (0.16, 0.18 apart) in a row or column over a contacted area."""
        nx = max(1, int((x1 - x0 - 0.16 + 0.18) / 0.34 + 1e-6))
        ny = max(1, int((y1 - y0 - 0.16 + 0.18) / 0.34 + 1e-6))
        sx = x0 + (x1 - x0 - (nx * 0.34 - 0.18)) / 2
        sy = y0 + (y1 - y0 - (ny * 0.34 - 0.18)) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * 0.34, sy + j * 0.34
                self.rect(CONT, cx, cy, cx + 0.16, cy + 0.16)

    def tap(self, x0, y0, x1, y1, p_type, skip=0.0):
        """A substrate (p) or well (n) tie stripe: Activ, contacts and Metal1 over them. skip
        leaves the stripe's ends free of contacts where it joins another stripe."""
        self.rect(ACTIV, x0, y0, x1, y1)
        if p_type:
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        if x1 - x0 > y1 - y0:
            self.contacts_on(x0 + 0.07 + skip, y0 + 0.07, x1 - 0.07 - skip, y1 - 0.07)
        else:
            self.contacts_on(x0 + 0.07, y0 + 0.07 + skip, x1 - 0.07, y1 - 0.07 - skip)
        self.rect(M1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)

    def label(self, text, x, y, w=0.4, h=0.4):
        self.rect(M3_PIN, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=M3_TEXT[0], texttype=M3_TEXT[1]))


def mos(d, x, y, w, l, gate_up, dsd=0.25):
    """One transistor: Activ from (x, y), source contacts left, drain right, gate contact above
    (gate_up) or below the Activ on a 0.30 poly head. Returns each terminal's Metal1 (x, y), from
    where a stub continues. dsd, contact to gate, is 0.25 rather than the 0.11 minimum so that
    the gate's stub and via pad keep 0.18 from the source's and drain's, running side by side."""
    length = 0.07 + 0.16 + dsd + l + dsd + 0.16 + 0.07
    d.rect(ACTIV, x, y, x + length, y + w)
    gx0 = x + 0.23 + dsd
    gx = gx0 + l / 2
    head = max(l, 0.30)
    if gate_up:
        d.rect(GATPOLY, gx0, y - 0.18, gx0 + l, y + w + 0.07)
        d.rect(GATPOLY, gx - head / 2, y + w + 0.07, gx + head / 2, y + w + 0.37)
        d.rect(CONT, gx - 0.08, y + w + 0.14, gx + 0.08, y + w + 0.30)
        d.m1_v(gx, y + w + 0.09, y + w + 0.35)
        gate = (gx, y + w + 0.22)
    else:
        d.rect(GATPOLY, gx0, y - 0.07, gx0 + l, y + w + 0.18)
        d.rect(GATPOLY, gx - head / 2, y - 0.37, gx + head / 2, y - 0.07)
        d.rect(CONT, gx - 0.08, y - 0.30, gx + 0.08, y - 0.14)
        d.m1_v(gx, y - 0.35, y - 0.09)
        gate = (gx, y - 0.22)
    sx = x + 0.15
    dx = x + length - 0.15
    for cx in (sx, dx):
        d.contacts_on(cx - 0.08, y + 0.07, cx + 0.08, y + w - 0.07)
        d.m1_v(cx, y + 0.12, y + w - 0.12)
    return {"S": (sx, y + w / 2), "G": gate, "D": (dx, y + w / 2), "len": length}



def kit_pcell(build, klayout, pcell, params, name):
    """One of the kit's PCells (library SG13_dev), made alone by KLayout into its own GDS under
    build and read back as a gdstk cell called name. params are strings, such as {'w': '2u'}."""
    out = build / f"{name}.gds"
    script = build / f"{name}.py"
    script.write_text(
        "import pya\n"
        "ly = pya.Layout()\n"
        "ly.dbu = 0.001\n"
        "lib = pya.Library.library_by_name('SG13_dev')\n"
        f"decl = lib.layout().pcell_declaration({pcell!r})\n"
        "pv = {p.name: p.default for p in decl.get_parameters()}\n"
        f"pv.update({params!r})\n"
        f"pc = ly.create_cell({pcell!r}, 'SG13_dev', pv)\n"
        f"top = ly.create_cell({name!r})\n"
        "top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))\n"
        "top.flatten(True)\n"
        f"top.write({str(out)!r})\n")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
    # the kit's PCell library, as it loads, writes each module it preprocesses to
    # <temp dir>/<module>_pre.py, imports it and deletes it; KLayout runs started together (the
    # fault copies build at once) then delete each other's files and SG13_dev is not registered.
    # Each run gets a temp folder of its own.
    tmp = build / f"{name}_tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env["TMPDIR"] = str(tmp.resolve())
    if out.exists():
        out.unlink()
    subprocess.run([klayout, "-zz", "-n", "sg13g2", "-r", str(script)], check=True, env=env)
    if not out.exists():
        raise SystemExit(f"KLayout wrote no {out}")
    lib = gdstk.read_gds(str(out))
    cells = [c for c in lib.cells if c.name == name]
    if len(cells) != 1:
        raise SystemExit(f"{out}: no cell {name}")
    return cells[0]


def write_gds(out, *tops, name=None):
    """The top cells and all below them into out, the library named name (default: the first
    top's name), with a fixed date, so that the same script writes the same bytes."""
    import datetime
    lib = gdstk.Library(name or tops[0].name, unit=1e-6, precision=1e-9)
    cells = {}
    for c in (*tops, *(d for top in tops for d in top.dependencies(True))):
        cells.setdefault(c.name, c)
    lib.add(*cells.values())
    lib.write_gds(str(out), timestamp=datetime.datetime(2025, 1, 1))


def island(d, x, y, plate_x, plate_top):
    """A capacitor's top plate reaches (x, y) on TopMetal1, up from below its upper edge and
    across; there a TopVia1 onto a Metal5 island and the stack down to Metal3."""
    d.rect(TM1, min(x, plate_x) - 1.2, y - 0.9, max(x, plate_x) + 1.2, y + 0.9)
    d.rect(TM1, plate_x - 1.2, plate_top - 1.0, plate_x + 1.2, y)
    d.rect(TV1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.rect(M5, x - 0.4, y - 0.6, x + 0.4, y + 0.6)
    d.stack35(x, y, 1)


# finger rows, single devices and Metal2 channels between rows, first drawn for the TIA
PITCH = 0.42        # Metal2 track pitch
CLEAR = 0.75        # Activ edge to the first track: gate head, then a via pad
RAILS = ("AVSS", "AVDD")


class Row:
    """Contacted fingers on one Activ: diffusions diffs[0..n] and gates gates[0..n-1], each
    diffusion 0.38 wide between gates (a contact 0.11 from each). Nets in RAILS leave towards
    their tie stripe (rail_dir), every other terminal towards the row's channel (ch_dir)."""

    def __init__(self, x, w, l, diffs, gates, ch_dir, rail_dir):
        assert len(diffs) == len(gates) + 1
        self.x, self.w, self.l = x, w, l
        self.diffs, self.gates = diffs, gates
        self.ch_dir, self.rail_dir = ch_dir, rail_dir
        step = l + 0.38
        self.dx = [x + 0.15 + i * step for i in range(len(diffs))]
        self.gx = [x + 0.34 + i * step + l / 2 for i in range(len(gates))]
        self.length = 0.3 + len(gates) * step
        self.end = x + self.length

    def direction(self, net):
        return self.rail_dir[net] if net in RAILS else self.ch_dir

    def terminals(self):
        """(net, x, direction) of every terminal."""
        return ([(n, x, self.direction(n)) for n, x in zip(self.diffs, self.dx)] +
                [(n, x, self.direction(n)) for n, x in zip(self.gates, self.gx)])

    def draw(self, d, y):
        """Draw with the Activ's lower edge at y; returns (net, x, y0, direction): where each
        terminal's Metal1 stub starts."""
        w, l = self.w, self.l
        self.y = y
        d.rect(ACTIV, self.x, y, self.end, y + w)
        out = []
        for net, x in zip(self.diffs, self.dx):
            d.contacts_on(x - 0.08, y + 0.07, x + 0.08, y + w - 0.07)
            d.m1_v(x, y + 0.12, y + w - 0.12)
            up = self.direction(net) > 0
            out.append((net, x, y + 0.12 if up else y + w - 0.12, self.direction(net)))
        head = max(l, 0.30)
        for net, x in zip(self.gates, self.gx):
            if self.direction(net) > 0:
                d.rect(GATPOLY, x - l / 2, y - 0.18, x + l / 2, y + w + 0.07)
                d.rect(GATPOLY, x - head / 2, y + w + 0.07, x + head / 2, y + w + 0.37)
                d.rect(CONT, x - 0.08, y + w + 0.14, x + 0.08, y + w + 0.30)
                d.m1_v(x, y + w + 0.09, y + w + 0.35)
                out.append((net, x, y + w + 0.09, +1))
            else:
                d.rect(GATPOLY, x - l / 2, y - 0.07, x + l / 2, y + w + 0.18)
                d.rect(GATPOLY, x - head / 2, y - 0.37, x + head / 2, y - 0.07)
                d.rect(CONT, x - 0.08, y - 0.30, x + 0.08, y - 0.14)
                d.m1_v(x, y - 0.35, y - 0.09)
                out.append((net, x, y - 0.09, -1))
        return out


class Single:
    """One short transistor drawn by draw.mos: source left, drain right, gate head above."""

    def __init__(self, x, w, l, s, g, dnet, rail_dir={"AVSS": -1, "AVDD": +1}):
        self.x, self.w, self.l = x, w, l
        self.nets = {"S": s, "G": g, "D": dnet}
        self.rail_dir = rail_dir
        self.end = x + 1.09

    def direction(self, net):
        return self.rail_dir[net] if net in RAILS else +1

    def terminals(self):
        xs = {"S": self.x + 0.15, "G": self.x + 0.23 + 0.25 + self.l / 2,
              "D": self.x + 1.09 - 0.15}
        return [(self.nets[t], xs[t], self.direction(self.nets[t])) for t in "SGD"]

    def draw(self, d, y):
        term = mos(d, self.x, y, self.w, self.l, gate_up=True)
        out = []
        for t in "SGD":
            net = self.nets[t]
            x, ty = term[t]
            if t == "G":
                out.append((net, x, ty - 0.13, self.direction(net)))
            else:
                up = self.direction(net) > 0
                out.append((net, x, y + 0.12 if up else y + self.w - 0.12, self.direction(net)))
        return out


class Channel:
    """Metal2 tracks between rows, one net a track (nets whose extents leave a gap may share a
    track), given by the left-edge rule."""

    def __init__(self):
        self.extent = {}

    def reach(self, net, x):
        lo, hi = self.extent.get(net, (x, x))
        self.extent[net] = (min(lo, x), max(hi, x))

    def assign(self, order=None, alone=()):
        """Tracks in order, upwards; a net in alone keeps its track to itself."""
        nets = order or sorted(self.extent, key=lambda n: self.extent[n][0])
        ends, self.track = [], {}
        for net in nets:
            lo, hi = self.extent[net]
            if net in alone:
                hi = math.inf
            for i, end in enumerate(ends):
                if net not in alone and end + 1.0 < lo:
                    ends[i] = hi
                    self.track[net] = i
                    break
            else:
                self.track[net] = len(ends)
                ends.append(hi)
        self.n = len(ends)
        return self.n

    def place(self, y0):
        """Tracks from y0 upwards; returns each net's y."""
        self.y = {net: y0 + PITCH * i for net, i in self.track.items()}
        return self.y

    def draw(self, d):
        for net, (lo, hi) in self.extent.items():
            d.m2_h(self.y[net], lo - 0.25, hi + 0.25)


def stub(d, net, x, y0, track_y=None, rail_y=None):
    """A terminal's Metal1 stub from y0 to its track (with a Via1) or into its tie stripe."""
    if track_y is not None:
        d.m1_v(x, min(y0, track_y), max(y0, track_y))
        d.via1(x, track_y)
    else:
        d.m1_v(x, min(y0, rail_y), max(y0, rail_y))


# comparator: one transistor of any length; a narrow one gets contact pads
class Fet:
    """One transistor, source left, drain right, gate head above, at any length (draw.Single
    serves l=0.13 only). Under 0.30 um wide the Activ widens to 0.30 at both contacts, 0.18
    from the gate. Rails leave downwards (rail_dir), every other terminal upwards."""

    def __init__(self, x, w, l, s, g, dnet, rail_dir={"AVSS": -1, "AVDD": -1}):
        self.x, self.w, self.l = x, w, l
        self.nets = {"S": s, "G": g, "D": dnet}
        self.rail_dir = rail_dir
        self.length = 0.96 + l
        self.end = x + self.length

    def direction(self, net):
        return self.rail_dir[net] if net in RAILS else +1

    def terminals(self):
        xs = {"S": self.x + 0.15, "G": self.x + 0.48 + self.l / 2, "D": self.end - 0.15}
        return [(self.nets[t], xs[t], self.direction(self.nets[t])) for t in "SGD"]

    def draw(self, d, y):
        x, w, l = self.x, self.w, self.l
        pad = max(w, 0.30)
        d.rect(ACTIV, x, y, self.end, y + w)
        if w < pad:
            d.rect(ACTIV, x, y, x + 0.30, y + pad)
            d.rect(ACTIV, self.end - 0.30, y, self.end, y + pad)
        gx0 = x + 0.48
        gx = gx0 + l / 2
        head = max(l, 0.30)
        d.rect(GATPOLY, gx0, y - 0.18, gx0 + l, y + w + 0.07)
        d.rect(GATPOLY, gx - head / 2, y + w + 0.07, gx + head / 2, y + w + 0.37)
        d.rect(CONT, gx - 0.08, y + w + 0.14, gx + 0.08, y + w + 0.30)
        d.m1_v(gx, y + w + 0.09, y + w + 0.35)
        out = []
        for t, cx in (("S", x + 0.15), ("D", self.end - 0.15)):
            d.contacts_on(cx - 0.08, y + 0.07, cx + 0.08, y + pad - 0.07)
            d.m1_v(cx, y + 0.02, y + pad - 0.02)
            net = self.nets[t]
            up = self.direction(net) > 0
            out.append((net, cx, y + 0.02 if up else y + pad - 0.02, self.direction(net)))
        out.append((self.nets["G"], gx, y + w + 0.09, +1))
        return out
