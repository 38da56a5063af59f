# dac_core layout

`layout/dac_core.py` draws the DAC core of `circuits/dac_core.sp` with gdstk on the kit's layers;
only the two cascode-gate reservoirs are the kit's `cmim` PCell, which the script has KLayout make
alone (40 x 40 um) into `build/layout/cmim_40x40.gds`. It writes `build/layout/dac_core.gds`, which
is never committed; `layout/png.py` renders that GDS into `doc/dac_core.png`.

    python3 layout/dac_core.py --out build/layout/dac_core.gds
    $PYTHON_EXE layout/png.py build/layout/dac_core.gds doc/dac_core.png

![dac_core layout](dac_core.png)

The picture is the drawn GDS (not an extraction), from the script as committed.

## Floorplan

The core is 129.7 x 80.1 um (10,382 um2 as `signoff` measures it).

- **N array** (left, 49.9 x 60.7 um) and **P array** (right, 39.9 x 66.2 um). Each is 10 x 11
  sub-units: the 8 x 8 current sub-units, a centre row of the eight mirror reference sub-units
  (XMRN*/XCRN*, XMRP*/XCRP*), and a ring of dummy sub-units on every side. One sub-unit is one
  Activ with the mirror device (N: 0.5/3 um, P: 1/2 um) and the cascode/power gate (0.5/0.3 um,
  1/0.3 um) in series, sharing the contacted middle node, exactly the sizes of `dac_unit_n` and
  `dac_unit_p`. Column pitch 4.8 um (N) and 3.8 um (P); row pitch 5.4 um and 5.9 um.
- **Row tracks.** Under each row run six Metal2 gate lines (GN0..GN5 or GP0..GP5) and the rail;
  above it SUM and the mirror gate line (VBN or VBP). Every row carries the same tracks, so every
  sub-unit sees the same wiring whatever its bit. The reference row carries the cascode gate line
  (VCN, VCP) and the rail below, the mirror gate line above (each reference's drain goes to it,
  which makes the diode), and a tie stripe between them.
- **Trunks.** Between the arrays, 19 vertical Metal3 trunks (AVSS VBN VCN GN5..GN0 SUM GP0..GP5
  VCP VBP AVDD) collect the row tracks and run down to the switch strip. The ports AVDD AVSS SUM
  VBN VBP VCN VCP are labelled on their trunks at the top edge.
- **Switch strip** (bottom): the six gate_switch_n under the N array, the six gate_switch_p and
  the four power-down devices under the P array, NMOS on a substrate-tie rail (AVSS), PMOS in an
  NWell under a well-tie rail (AVDD), with a Metal2 channel between the two rows. NEN0..5, PEN0..5
  and PD leave on Metal3 and are labelled at the bottom edge.
- **Reservoirs.** XCVN (top plate VCN, bottom plate AVSS) sits over the N array and XCVP (top plate
  AVDD, bottom plate VCP) over the P array, on Metal5 and TopMetal1, above all the arrays' wiring
  (Metal1 to Metal3). Each plate reaches its trunk through Metal5 or TopMetal1 and a via stack.
- **Ties.** A substrate-tie ring (N array) or well-tie ring in one NWell (P array) surrounds each
  array, and a tie stripe crosses each array through the reference row, so no Activ lies more
  than about 12 um from a tie. The rail track of every row lands on the ring at both ends.
- **Dummies.** Every node of a dummy sub-unit (source, middle node, drain and both gates) is tied
  to the array's rail: AVSS for the N array, AVDD for the P array, which keeps the dummies off.
  LVS drops them as shorted devices. The spare sub-unit of each array is drawn as the schematic
  has it, its cascode gate on the rail.

## Common-centroid assignment

The same map places both arrays (rows top to bottom; `r` reference, `s` spare, a digit the bit of
the sub-unit's gate line, 0 being the half unit):

    3 4 5 5 5 5 4 3
    4 3 5 5 5 5 3 4
    5 5 2 4 4 2 5 5
    5 5 4 0 1 4 5 5
    r r r r r r r r
    5 5 4 1 s 4 5 5
    5 5 2 4 4 2 5 5
    4 3 5 5 5 5 3 4
    3 4 5 5 5 5 4 3

The array's centre is the middle of the reference row. Each 4 x 4 quadrant is a Latin square of
four symbols (two for bit 5, one for bit 4, and one shared by bit 3, bit 2 and the centre set),
mirrored about both centre lines into the other three quadrants. So:

- bits 2 to 5 (4, 8, 16, 32 sub-units) are symmetric about both centre lines, and their centroids
  are exactly the array's centre; each takes the same number of places in every quadrant row and
  column, which also spreads them over the array;
- bit 1 (2 sub-units) is a point-symmetric pair beside the centre, centroid on the centre;
- the half unit (1 sub-unit) cannot have its centroid on the centre, since no sub-unit place is
  there: it sits beside the centre, point-symmetric to the spare, half a column and one row from it.
  A linear gradient moves it by its own gradient over that distance, a fraction of a half LSB;
- the eight references fill the centre row, centroid on the centre.

The script prints no check of the map: LVS is what holds the number of sub-units on each gate line
to the schematic.

## Results

`signoff run signoff/dac_core.toml` (DRC, LVS, extraction with capacitance only, the row on the
block alone at tt, slow and fast) ends in `SIGNOFF PASS`:

- DRC: zero errors in the kit's KLayout deck (density rules not run: they apply to a finished
  tile; antenna rules not run).
- LVS: the netlists match uniquely (Magic and netgen): 144 mirror and 144 cascode devices (64
  sub-units and 8 references in each array), the 64 transistors of the switches and power-down,
  and the 2 cap_cmim; the 38 dummy sub-units of each array (76 transistors) drop out as shorted
  devices.
- Extraction: 2,162 fF of wiring capacitance over the core (`dac_core.wiring_fF`). The extracted
  transistors are the kit's `sg13_lv_nmos`/`sg13_lv_pmos` subcircuits, one line each (no m=), so
  they keep the kit's mismatch parameters.
- Row `core_dnl` (bench `layout/dac_core_static.sp`: the core alone, its references fed 4 uA by
  transistor mirrors, SUM held at mid-rail by a source that reads the current): largest |DNL| of
  the 64 static currents 0.016 to 0.055 LSB over tt, slow and fast (limit 0.6), extracted.

The converter's rows on the extracted core: `signoff/delsar.toml` gives dac_core its layout, and
the estimated wire loads of `circuits/dac_core.sp` are gone. Each figure below is from the
clean-clone `.ci/run` of commit 673583c (`signoff run signoff/delsar.toml`), in which the DAC core
is the netlist that Magic extracted from the GDS (capacitance only) and the bias, TIA, input
buffers and comparator are schematics. Before the layout, the schematic gave dnl 0.013 to 0.028
LSB, settling 0.003 to 0.027 LSB (then read at one instant) and inl up to 0.39 LSB over the three
corners.

| row (bench) | corner | extracted core | limit |
|---|---|---|---|
| dnl (dac_static) | tt, slow, fast | 0.016, 0.013, 0.028 LSB | 0.6 LSB |
| inl, stretch (dac_static) | tt, slow, fast | 0.106, 0.054, 0.374 LSB | 0.5 LSB |
| settling (dac_settling) | tt | 0.022 to 0.027 LSB | 0.5 LSB |
| settling (dac_settling) | slow | 0.028 to 0.031 LSB | 0.5 LSB |
| settling (dac_settling) | fast | 0.021 to 0.102 LSB | 0.5 LSB |
| tia_phase_margin (tia_loop) | tt, slow, fast | 88.3, 89.8, 86.5 deg | at least 60 deg |

The two settling figures are the two arrays; the fast corner's worse one grew from 0.027 to 0.102
LSB with the drawn wiring (SUM carries 261 fF of wiring, 100 fF of it to VBN and 78 fF to VBP, and
VBN and VBP 287 and 239 fF, against the 150 and 60 fF estimated before), still a fifth of the limit.

Mismatch: the extracted transistors draw the kit's mismatch. Three samples of dac_static at tt
(`--samples 3`, seeds 1 to 3) gave a largest |DNL| of 0.123 to 0.145 LSB and INL of 0.21 to 0.52
LSB, against 0.017 and 0.109 LSB without mismatch. In the CI run above the row dnl_mismatch
(40 seeds at tt) passed 40 of 40, with a median of 0.17, a 95th percentile of 0.41 and a worst of
0.46 LSB.

The whole-channel benches (channel, conversion, powerdown) ran on the extracted core in the same
CI run; their figures are in the README.

## Planted fault

`tests/faults/b4_unit_on_b3_line.patch` changes one digit of the map: one sub-unit of bit 4 gets
bit 3's gate line, in both arrays, as a slip in typing the map would. LVS refuses it (checked with
`signoff run --only lvs` on a copy of `signoff/dac_core.toml` pointing at the patched GDS: the
nets gn4, gn5, gp4 and gp5 carry 17 and 31 gates in place of 16 and 32); in the converter's
configuration the dnl row catches it (the faults of the CI run above: 3 of 3 caught). Checked by hand: the patch applies
(`patch --dry-run -p1`), and dac_static at tt on the patched, rebuilt and extracted core printed
dnl_lsb = 1 (the step into bit 4 is zero: 32 sub-units on either side of it) and inl_lsb = 0.61.

## Development failures of the drawing

The first DRC run of the script found 7 kinds of error: contacts of the tie ring's corners and of
the reference-row tie stripe where it meets the ring overlapped (Cnt.b, CntB.*, M1.c1), and the
Metal2 and Metal4 pads of the via stacks were under their minimum area (M2.d, M4.d). The tie
stripes now leave their ends free of contacts where they join another, and the stacks' Metal2 and
Metal4 are 0.4 um wide. The first LVS run could not start while the schematic still held its
estimated wire loads, which are ideal capacitors; they were removed with this layout.
