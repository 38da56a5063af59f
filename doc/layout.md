# Layout

Five analog blocks are drawn, each by one short gdstk script in `layout/` through the shared
steps of `layout/draw.py`: the DAC core, the TIA (amplifier and feedback network), the mirror
bias, the comparator and the two input buffers as one mirrored pair. Each has its own
configuration of kind analog (`signoff/dac_core.toml`, `signoff/tia.toml`, `signoff/bias.toml`,
`signoff/comparator.toml`, `signoff/hold_buffer.toml`: DRC, LVS, extraction and one row on the
block alone, with a planted layout fault). `signoff/delsar.toml` simulates the extracted netlists of
all five in every bench that holds them. The sample-and-hold is a schematic still. `make layout`
writes every block's GDS under `build/layout/` (never committed), `make layout-png` the pictures.

## The converter's rows on the drawn blocks

The clean-clone `.ci/run` of commit 45b0023 simulated the DAC core, the TIA, the bias, the
comparator and the input buffer pair as their extracted netlists in every bench of
`signoff/delsar.toml`. signoff reports a row whose bench holds only drawn blocks as met (dnl,
dnl_mismatch, inl, narrow_dnl, tia_phase_margin, buffer_phase_margin), and a row whose bench also
holds the sample-and-hold or the kit's standard-cell inverters that drive the bench's logic inputs
(settling, the whole-channel and model rows) as met on the schematic (`signoff sim` of buffer_loop
and dac_settling at tt, working tree after 45b0023).

Rows and budgets that moved with the extracted comparator in the converter, against the
clean-clone run of 588fc8e, which simulated the comparator's schematic without its latch
capacitors:

| figure | corner | before | now | why |
|---|---|---|---|---|
| buffer_phase_margin (at least 60 deg) | tt, slow, fast | 73.3, 67.9, 67.4 deg | 72.1, 66.8, 66.0 deg | the drawn comparator's input wiring loads the buffers' outputs |
| decision-path noise, main range (budget 469 uV) | tt, slow, fast | 393, 489, 444 uV | 346, 406, 397 uV | the drawn latch wiring (16.7 / 16.8 fF) gives back the capacitance that the schematic lost with XC5/XC6; within the budget at every corner |
| decision-path noise, second range (budget 469 uV) | tt, slow, fast | 514, 571, 582 uV | 448, 459, 516 uV | the same; over the budget at fast (`signoff/pending`) |
| comparator_decision, comparator alone (at most 20 ns) | slow | 17.4 ns | 19.2 ns | LAT's nmos on top of the gated set and reset stacks, which took out the cell's memory (comparator section below) |

Every other row moved by less than a tenth of its margin, and the codes of every conversion and
decision-margin input are those of the run of 588fc8e.

Rows and budgets that moved with the drawn buffer pair and the comparator's schematic without its
latch capacitors, from the clean-clone run of 6d9c292 to that of 588fc8e:

| figure | corner | before | now | why |
|---|---|---|---|---|
| buffer_phase_margin (at least 60 deg) | tt, slow, fast | 73.9, 68.1, 69.4 deg | 73.3, 67.9, 67.4 deg | the drawn pair's inner wiring, against Miller capacitors of 200 fF for 150 fF (buffer section below) |
| decision-path noise, main range (budget 469 uV) | tt, slow, fast | 366, 415, 425 uV | 393, 489, 444 uV | the comparator's schematic lost its 14 fF latch capacitors to the drawn wiring, which the converter did not simulate then |
| decision-path noise, second range (budget 469 uV) | tt, slow, fast | 475, 474, 557 uV | 514, 571, 582 uV | the same |
| hold disturbance (budget 0.1 LSB) | fast, second range | 0.0074 LSB | 0.0090 LSB | the drawn buffer pair and the comparator's schematic; not taken apart |

Rows that moved by more than a tenth of their margin when the TIA and the bias were drawn, from the
figures of the clean-clone run of 14af122 (DAC core extracted, bias and TIA schematics):

| row | corner | before | now | why |
|---|---|---|---|---|
| tia_phase_margin (at least 60 deg) | tt, slow, fast | 71.7, 73.6, 69.5 deg | 69.2, 71.4, 66.9 deg | the drawn wiring on O1 and OUT of the amplifier (TIA section below); the design budget of 65 deg still holds |
| conversion, trimmed (at most 1 LSB) | fast, level 4 | 0 | 1 (35 for 34) | the circuit, not the drawing: the self-cascoded bias feeds VBN and VBP within 0.2% of each other, where the former fed VBP 0.55% more, so the source array's 1.2 to 1.4% shorter steps show as a bow (trimmed levels up to 0.24 LSB off, against 0.18); level 4 lies 0.2 LSB below its transition |
| inl (stretch, at most 0.5 LSB) | fast | 0.38 | 0.47 | the same bow (bias section below) |
| function_typical, untrimmed (at most 1 LSB) | tt, levels 5 and 6 | 0 | 1 (48 for 49, 61 for 62) | the circuit: XRF is 36.6 um instead of 35 to meet the TIA's own transimpedance row (9,380 ohm, was 8,970), and the DAC's sub-units deliver about 1.5% more than IREF / 20, so the untrimmed gain is 1.5% high; the trim takes it out (9.857 uA at tt) |
| dnl_mismatch (share at least 0.95) | tt | 1 (40 of 40) | 0.975 (39 of 40) | seed 11's level 8: ngspice's operating point put XRF's internal nodes at a false solution and VDAC 13 mV high; a transient from that point settles in 300 ns on 0.37510 V, an even step (`doc/failures.md`); seed 19's 0.45 LSB is one more such level (0.11 LSB where it solves right), and the other 38 seeds' worst is 0.31 LSB |

Other rows moved less: narrow settling at slow 0.093 to 0.130 LSB (limit 0.5), power-down current
74.1 to 66.7 nA, the second range's active power 72.9 to 69.0 uW, DNL by at most 0.003 LSB.

## dac_core layout

`layout/dac_core.py` draws the DAC core of `circuits/dac_core.sp` with gdstk on the kit's layers;
only the two cascode-gate reservoirs are the kit's `cmim` PCell, which the script has KLayout make
alone (40 x 40 um) into `build/layout/cmim_40x40.gds`. It writes `build/layout/dac_core.gds`, which
is never committed; `layout/png.py` renders that GDS into `doc/dac_core.png`.

    python3 layout/dac_core.py --out build/layout/dac_core.gds
    $PYTHON_EXE layout/png.py build/layout/dac_core.gds doc/dac_core.png

![dac_core layout](dac_core.png)

The picture is the drawn GDS (not an extraction), from the script as committed.

### Floorplan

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

### Common-centroid assignment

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

### Results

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

### Planted fault

`tests/faults/b4_unit_on_b3_line.patch` changes one digit of the map: one sub-unit of bit 4 gets
bit 3's gate line, in both arrays, as a slip in typing the map would. LVS refuses it (checked with
`signoff run --only lvs` on a copy of `signoff/dac_core.toml` pointing at the patched GDS: the
nets gn4, gn5, gp4 and gp5 carry 17 and 31 gates in place of 16 and 32); in the converter's
configuration the dnl row catches it (the faults of the CI run above: 3 of 3 caught). Checked by hand: the patch applies
(`patch --dry-run -p1`), and dac_static at tt on the patched, rebuilt and extracted core printed
dnl_lsb = 1 (the step into bit 4 is zero: 32 sub-units on either side of it) and inl_lsb = 0.61.

### Development failures of the drawing

The first DRC run of the script found 7 kinds of error: contacts of the tie ring's corners and of
the reference-row tie stripe where it meets the ring overlapped (Cnt.b, CntB.*, M1.c1), and the
Metal2 and Metal4 pads of the via stacks were under their minimum area (M2.d, M4.d). The tie
stripes now leave their ends free of contacts where they join another, and the stacks' Metal2 and
Metal4 are 0.4 um wide. The first LVS run could not start while the schematic still held its
estimated wire loads, which are ideal capacitors; they were removed with this layout.

## TIA layout

`layout/tia.py` draws the TIA of `circuits/tia.sp` with gdstk as two leaf cells in one GDS,
`build/layout/tia.gds`: `tia_amp` (the amplifier) and `tia_feedback` (the feedback network), the two
cells that `benches/tia_loop.sp` opens the loop between. The rppd resistors and the cap_cmim
capacitors are the kit's PCells, each made alone by KLayout; every transistor is drawn by the
script. signoff takes each listed cell by its name out of the one GDS (`signoff extract
signoff/tia.toml` matched both). The wrapper `tia`, which joins the two cells, is no listed cell:
it lives in `circuits/tia_top.sp`, which the benches and `circuits/delsar.sp` include.

    python3 layout/tia.py --out build/layout/tia.gds --sheet build/layout/tia_sheet.gds
    $PYTHON_EXE layout/png.py build/layout/tia_sheet.gds doc/tia.png

![tia layout](tia.png)

The picture is the drawn GDS of both cells side by side (`--sheet`, a GDS for the picture only),
from the script as committed: `tia_amp` left, `tia_feedback` right.

### Floorplan of tia_amp

The amplifier is 68.4 x 34.4 um (2,352 um2 as `signoff` measures it, the Miller capacitor included).

- **Mirror rows** (bottom). Two NMOS rows at l = 4 um and one 1 um finger a gate face each other
  across one Metal2 channel: the lower row holds 8 fingers of m6, 2 of mt and mb, the upper one 8
  of m6 and 2 of mt, so m6 (16 fingers), mt (4) and mb (1) are the schematic's finger counts. Each
  pair of fingers shares its drain; sources go to substrate-tie stripes under the lower row and
  over the upper one (AVSS). The two rows carry the same net at the same place, so their drain and
  gate stubs run straight across the channel into one track each (OUT, TAIL, IBIAS, with TAIL
  between OUT and IBIAS).
- **Upper row**, all contacted upwards into a second channel: the input pair, the two NMOS
  power-down devices, then in one NWell the three PMOS power-down devices, the load mirror and the
  output source m5 in 16 fingers of 2 um (the schematic's w = 32 um, ng = 16). The PMOS devices
  hang from the input pair's upper edge, so their gate and drain stubs into the channel are short;
  their sources cross the channel to a well-tie stripe (AVDD) above it. The channel's lowest track
  is O1 (m5's gates), the next ML, which leaves m5's stretch empty, then OUT, so O1 and OUT do not
  run side by side.
- **Trunks.** Metal3 trunks on the right (TAIL, IBIAS, INP, INM, PD, AVSS, OUT, AVDD) join the two
  channels and the tie stripes and carry the ports, labelled at the top edge; OUT sits between the
  two supplies.
- **Miller network.** The nulling resistor XRZ (rppd 1 x 50 um) lies as one straight body along
  the top, its O1 end on a Metal3 trunk straight up from the input pair's O1 drain. The Miller
  capacitor XCC (30 x 30 um) sits on Metal5 and TopMetal1 over the right half; its bottom plate
  is OUT, on the OUT trunk through a via stack, and its top plate reaches the resistor's CZ end on
  TopMetal1 and a Metal5 island.

### Floorplan of tia_feedback

The feedback network is 20.6 x 41.1 um (846 um2). The feedback resistor XRF (rppd 1 x 36.6 um) is
one straight body between two dummy strips, the same rppd PCell 1 um away on each side, whose both
ends run on Metal1 to substrate-tie stripes above and below (AVSS), joined on Metal1 at the left.
The lead capacitor XCF (12 x 12 um, top plate VDAC, bottom plate SUM) sits beside the resistor's
middle; the resistor's ends reach it on Metal3. LVS drops the two dummies as shorted devices.

### Matching

- The input pair is ABBA, two fingers of 5 um a device (w = 10 um), with a dummy finger at each
  end whose gate and both diffusions are on ML; m1 and m2 share the centroid, and O1 has the one
  middle drain, so less diffusion than ML.
- The load mirror is ABBA alike (two fingers of 2 um a device), dummies at both ends on ML.
- m6, mt and mb are all 1 um fingers at l = 4 um in two rows of the same pitch, closed by dummy
  fingers on AVSS (and, beside mb, on IBIAS); mb sits at the end of the lower row, so the mirror
  ratios of mt and m6 to mb keep a gradient's share over half a row.
- m5 has a dummy finger on AVDD at each end.
- The feedback resistor's dummies make its edges see the same neighbours on both sides.

### Results

`signoff run signoff/tia.toml -j 2` (DRC, LVS, extraction with capacitance only, the row on the
TIA alone at tt, the planted fault) ends in `SIGNOFF PASS`:

- DRC: zero errors in the kit's KLayout deck in both cells (density and antenna rules not run).
- LVS: both cells match uniquely. In tia_amp 60 transistors are drawn (33 NMOS, 27 PMOS); the 10
  dummy fingers drop out as shorted devices, the fingers merge into the schematic's devices, and
  XRZ and XCC match. In tia_feedback XRF and XCF match and the two dummy strips drop out.
- Extraction: 180 fF of wiring in tia_amp (`tia_amp.wiring_fF`), O1 22 fF and OUT 43 fF of it,
  4.1 fF between them; 28 fF in tia_feedback (SUM 5.5 fF, VDAC 4.8 fF).
- Row `tia_transimpedance` (bench `layout/tia_static.sp`: the extracted amplifier and feedback
  network alone, IBIAS fed 2.5 uA by a PMOS mirror of 10 uA, VMID held at 0.6 V, the slope of VDAC
  over test currents of 4 uA either way drawn out of SUM): 9,380 ohm at tt, extracted (limit
  9,375 ohm within 3%, tt only: at slow and fast IREF's trim takes the rppd spread).

The converter's rows with the TIA extracted: `signoff/delsar.toml` gives tia_amp and tia_feedback
their layout. Each figure below is from `signoff sim signoff/delsar.toml BENCH` on commit 5012ac7's
circuits and layout, one corner a run, with the DAC core and the TIA extracted and the bias still
its schematic (so signoff reports them as met on the schematic); the schematic figures are the
README's, with the DAC core extracted and XRF still 35 um long.

| row (bench, parameters) | corner | extracted TIA | schematic TIA | limit |
|---|---|---|---|---|
| tia_phase_margin (tia_loop, IREF 4.5 to 11.2 uA) | tt | 68.8 deg | 71.7 deg | at least 60 deg |
| tia_phase_margin (tia_loop) | slow | 70.6 deg | 73.6 deg | at least 60 deg |
| tia_phase_margin (tia_loop) | fast | 66.7 deg | 69.5 deg | at least 60 deg |
| narrow_dnl (dac_static, span 0.3, `--samples 0`) | tt | 0.023 LSB | 0.024 LSB | 0.6 LSB |
| inl, stretch (dac_static, span 0.3) | tt | 0.213 LSB | | 0.5 LSB |
| narrow_settling (dac_settling, span 0.3, both arrays) | slow | 0.099, 0.100 LSB | 0.093 LSB | 0.5 LSB |
| dnl (dac_static, `--samples 0`) | slow, fast | 0.014, 0.028 LSB | 0.014, 0.028 LSB | 0.6 LSB |
| inl, stretch (dac_static) | slow, fast | 0.054, 0.375 LSB | 0.06, 0.38 LSB | 0.5 LSB |
| narrow_dnl (dac_static, span 0.3) | slow, fast | 0.021, 0.029 LSB | 0.022, 0.030 LSB | 0.6 LSB |

The worst phase margin is at IREF 4.5 uA with the source array full on, where m5 keeps a fifth of
its current, at every corner; the crossover runs from 4.0 to 17 MHz. With XRF at 36.6 um and the
TIA as its schematic the same fast run gave 69.4 deg, so the drawn cells cost about 2.7 deg there;
the figure stays above the design budget of 65 deg. The longer feedback resistor leaves the static
levels at slow (1.08 V, wcs rppd, IREF untrimmed), where the output source has the least headroom,
as they were.

### Planted faults

- `tests/faults/short_feedback_resistor.patch` (signoff/tia.toml) draws XRF a tenth short, 32.94
  um. Checked by hand: the patch applies (`patch -p1 --dry-run`), and tia_static at tt on the
  patched, rebuilt and extracted cells printed 8,440 ohm, under the row; the faults check of the
  run above caught it. LVS refuses it too (`signoff run --only lvs` on a patched copy: XRF is
  L = 36.6 in the schematic and 32.94 in the layout), since the drawn length of a straight rppd
  is compared.
- `tests/faults/small_miller_cap.patch` (signoff/delsar.toml) now draws XCC at 12 um in the
  layout as well as the schematic, and rebuilds the GDS: tia_loop at tt on a patched copy gave
  30.0 deg.
- `tests/faults/narrow_tia_source.patch` (signoff/delsar.toml) draws m5 in 4 fingers (8 um) in
  both, and rebuilds the GDS; the patched cells match in LVS (`signoff extract`); its row, the
  model bench's model_agreement, was not run by hand.

## bias layout

`layout/bias.py` draws the mirror bias of `circuits/bias.sp` with gdstk, through the steps of
`layout/draw.py`, and writes `build/layout/bias.gds` (never committed); `layout/png.py` renders it
into `doc/bias.png`. `make layout` builds every drawn block's GDS and `make layout-png` their pictures.

    python3 layout/bias.py --out build/layout/bias.gds
    $PYTHON_EXE layout/png.py build/layout/bias.gds doc/bias.png

![bias layout](bias.png)

The picture is the drawn GDS (not an extraction), from the script as committed.

### Floorplan

The bias is 199.3 x 32.7 um (6,526 um2 as `signoff` measures it). It holds four rows, one gate
line each, from the bottom:

| row | devices (fingers) | well and tie | switches at the row's right end |
|---|---|---|---|
| VCN | XMCN (4 x 0.5/8 um) | substrate-tie stripe (AVSS) | XMPC, XMPR, XMPI, XMS |
| NR | XMR/XMRK (5), XMT/XMTK (1), XMP/XMPK (2), XMCP/XMCK (2), each a 2/8 um finger under an 8/1 um cascode | substrate-tie stripe (AVSS) | none |
| BP | XPT (4) and XPN (8) at 2/8 um, XPBT, XPBC, XPBH, XPBD (2 each) at 2/3.2 um, XPCN (4) at 2/2 um | NWell, well-tie stripe (AVDD) | XPPB, XPPI |
| VCP | XPCP (2 x 2/8 um) | NWell, well-tie stripe (AVDD) | XPPC |

Every finger is one contacted transistor, source left and drain right, so the current runs the same
way in every finger of a row. The self-cascoded NR fingers are one Activ each, narrow (2 um) under
the long gate and wide (8 um) under the short one, with the middle node contacted between the two
gates. Each row has a tied-off dummy finger at both ends, the size of the row's long fingers, with
its source, gates and drain on the rail. Sources on the rail drop to the tie stripe below the row
in Metal1, and every other terminal rises to a Metal2 track above the row. The tracks of nets that
leave the row run to the right into 15 Metal3 trunks (AVSS, NR, VCN, IREF, PD, PDB, VBP, VCP, BP,
VBN, IBT, IBC, IBH, IBD, AVDD), where the ports are labelled at the top edge. The middle nodes of the
self-cascoded devices (NRX, BPX, VBPX, VCPX) each join their own fingers on a track within the NR
row. Each tie stripe reaches its rail trunk in Metal1 and a via stack.

### Matching

The fingers of each gate line are interdigitated in one row, and each row's map reads the same from
both ends, so a linear gradient along the row moves every device of the row alike:

    NR:  P R C R T R R C R P
    BP:  N t T k c N N h k T d N N d T k h N N c k T t N

In the NR row, R is the reference XMR, T the turnaround XMT, P the DAC's VBP sink XMP and C the
source of VCP, XMCP. The reference's five fingers are spread over the row; P and C are symmetric
pairs, and the single turnaround finger sits beside the centre, 0.6 of a finger pitch (6.7 um) from the
reference's centroid. In the BP row, T is the reference XPT, N the DAC's VBN source XPN, t c h d
the block biases and k the source of VCN; every device has an even count and its centroid on the
row's centre. The ratios of the long devices are counts of equal fingers (VBN 8 to 4 on BP, VBP 2
to 5 on NR). The block biases are short (l=3.2u), so their ratio to XPT is one of gate squares and
not a count of fingers.

The schematic keeps `ng=` for the fingered devices. LVS merges the drawn fingers of a device in
parallel and compares its total width and its length, so XMR (w=10u, ng=5) matches five 2 um
fingers, and the extracted netlist, which the rows simulate, holds each finger as its own device.

### Results

`signoff run signoff/bias.toml -j 2` (DRC, LVS, extraction with capacitance only, the row on the
block alone at tt, slow and fast) ends in `SIGNOFF PASS`:

- DRC: zero errors in the kit's KLayout deck (density rules not run, antenna rules not run).
- LVS: the netlists match uniquely (Magic and netgen), 24 devices after parallel fingers merge and
  19 nets; the dummies drop out as shorted devices.
- Extraction: 689 fF of wiring capacitance over the bias (`bias.wiring_fF`). NR carries 144 fF and
  BP 108 fF (39 fF of it to VBN), against the 40 fF that the estimated loads cw_nr and cw_bp gave
  each; both are small beside the lines' gate capacitance. The estimates are gone from the schematic.
- Row `bias_ratio` (bench `layout/bias_currents.sp`: the extracted bias alone, IREF from a pmos
  mirror, VBN and VBP into the DAC core's eight reference sub-units with their cascodes, IBT, IBC,
  IBH and IBD into the TIA's, comparator's and buffers' bias diodes), worst |I/IREF / ratio - 1| of
  the six outputs at IREF 10 and 5 uA, extracted:

| corner | IREF 10 uA | IREF 5 uA | worst (row, max 5%) |
|---|---|---|---|
| tt | 1.30% (VBN) | 2.24% (VBN) | 2.24% |
| slow | 2.05% (IBH, IBD) | 1.21% (VBN) | 2.05% |
| fast | 1.92% (VBN) | 2.74% (VBN) | 2.74% |

The schematic gives the same figures to the second decimal. Before the NMOS mirror was
self-cascoded, the schematic gave 8.5% at tt, 4.5% at slow and 11.8% at fast, all at 5 uA (see
`doc/failures.md`).

The converter's benches on the extracted bias: `signoff/delsar.toml` gives bias its layout, so
dac_static and dac_settling below ran on the extracted bias and DAC core with the TIA, buffer and
comparator as schematics. The other two columns ran on scratch copies of the project at commit
3b5be28 (the bias drawn nowhere): the former bias schematic, and the self-cascoded bias schematic.

| row (bench, run) | corner | former schematic | new schematic | extracted | limit |
|---|---|---|---|---|---|
| dnl (dac_static) | tt | 0.0172 LSB | 0.0202 LSB | 0.0202 LSB | 0.6 LSB |
| inl, stretch (dac_static) | tt | 0.111 LSB | 0.213 LSB | 0.213 LSB | 0.5 LSB |
| dnl (dac_static) | fast | 0.0278 LSB | | 0.0304 LSB | 0.6 LSB |
| inl, stretch (dac_static) | fast | 0.377 LSB | | 0.474 LSB | 0.5 LSB |
| narrow_dnl (dac_static, span 0.3) | tt | 0.0236 LSB | 0.0273 LSB | 0.0273 LSB | 0.6 LSB |
| narrow_dnl (dac_static, span 0.3) | fast | 0.0301 LSB | | 0.0331 LSB | 0.6 LSB |
| dnl_mismatch (dac_static, 40 seeds) | tt | | | 40 of 40 within 0.8 LSB; median 0.132, p95 0.269, worst 0.308 LSB | 95% within 0.8 LSB |
| narrow_settling (dac_settling, span 0.3) | slow | 0.093 LSB | 0.093 to 0.102 LSB | 0.104 to 0.123 LSB | 0.5 LSB |

The dac_static runs at tt are `signoff sim signoff/delsar.toml dac_static --corner tt` (the
extracted column, which also ran the 40 mismatch seeds) and the same with `--samples 0` (the
schematic columns); the fast ones `--corner fast --samples 0`. The settling runs are
`signoff sim signoff/delsar.toml dac_settling --corner slow --at span=0.3`; its two figures are
the two arrays.

The 40 mismatch seeds draw the mismatch of the extracted bias's fingers as well as the core's;
the clean-clone run of 673583c, on the bias schematic, gave a median of 0.17, a 95th percentile of
0.41 and a worst of 0.46 LSB. Their INL ranged from 0.08 to 1.00 LSB (no row on it).

The INL grew with the circuit, not with the drawing: the self-cascoded and the extracted bias give
the same figures. It is the bow of a gain difference between the source and the sink array. At tt
the step of the source half is 1.36% smaller than the sink half's, against 0.63% with the former
bias. The former bias fed VBP 0.55% more than VBN (4.6 and 4.1% over their ratio); the new one feeds
both within 0.2% of each other, which uncovers the arrays' own difference of some 1.2%.

A hand-run of the wake-up deck `benches/dac_wakeup.sp` at slow, span 0.3 and IREF 4.5 uA (its
deck assembled from the settling runs' cells, not a signoff row) put VDAC within 0.25 LSB of its
level 0.77 us after the release on the extracted bias, and 0.81 us on the former schematic. The
self-cascodes add 80 um2 of gate to NR, which IREF charges, and none to BP.

### Development failures of the drawing

The first DRC run found one error: the Metal2 track of the turnaround's middle node, which joins a
single finger, was under Metal2's minimum area (M2.d). A row's lone middle-node track is now 0.8 um
long. LVS matched at its first run.

## comparator layout

`layout/comparator.py` draws the comparator of `circuits/comparator.sp` with gdstk into
`build/layout/comparator.gds`. The rppd segments and the cap_cmim capacitors are the kit's PCells,
each made alone by KLayout; every transistor is drawn by the script (`draw.Row` for finger rows,
`draw.Fet` for one transistor at any length).

    python3 layout/comparator.py --out build/layout/comparator.gds
    $PYTHON_EXE layout/png.py build/layout/comparator.gds doc/comparator.png

![comparator layout](comparator.png)

### Floorplan

Six transistor lines, each over its own tie stripe with its own Metal2 channel above it, from the
bottom:

1. the NMOS mirror on IBIAS: XM7, XM3 (2 x 1.6 um), XM8, with the bias devices and power-down
   switches to the right;
2. the NMOS input pair: XM9, XM1/XM2 in ABBA (3 um fingers, a dummy on pre_n at each end), XM10,
   with XMB4 to the right;
3. the followers, their sinks and the latch's NMOS: XM14 XM12 XM18 XM20 XM19 XM11 XM13, the gated
   set and the OUTP half of the output latch to the left, the gated reset, the OUTN half and the
   NMOS timing to the right;
4. the latch's PMOS pair XM16/XM17 in an NWell of its own tied to latch_tail, XM21, the set logic
   and the OUTP half's PMOS to the left, XM22, the reset logic and the OUTN half's PMOS to the
   right, each in AVDD wells 1.8 um away;
5. the PMOS tails and bias: XM6 in halves either side of XM15 (2 x 2 um, on the axis), then XMB2,
   XMB3, XMP4, the header XMH, XMP1, XM23 and the PMOS timing;
6. the PMOS input pair XM4/XM5 in ABBA (6 um fingers, dummies on fold_n) in an NWell of its own
   tied to tail_p.

Each preamp load (XR1 left, XR2 right) is four 0.5 x 27 um rppd segments in series, mirrored, with
the switched ends at the axis (4 x 14.01 = 56.05 kohm against 55.63 kohm for one 108 um body;
LVS adds the series segments up to 108 um). XC1/XC2 lie above the loads with their bottom plates
joined on Metal5 to AVSS; XC3/XC4 lie over line 3, their bottom plates stacked down to its AVSS
tie.

### Matching

Every pair that must match sits mirror-symmetric about the vertical axis x = 0: both input pairs
(ABBA, common centroid along the line, dummies at both ends), the folding sinks and cascodes, the
loads and their capacitors, the followers with their sinks and capacitors, and the latch pair. The
pre, fold, follow and latch nets, INP/INN and tail_n rise on Metal3 columns mirrored about the
axis; the follow and latch pairs take the top tracks of their channels, each pair on one track
split in mirrored halves; the cross-coupled gates have short tracks of their own, each with an
empty track above and below; the short reaches XM20's gate straight down the axis and meets its
driver only in line 5's channel; latch_tail, switched and head each use a mirrored pair of
columns. The two halves of the output SR latch, each beside the gated stack that drives it, are
mirrored too, on mirrored set_b / reset_b and OUTP / OUTN columns, so the set and the reset see the
same wiring. Tracks are given in pairs: the two halves of a mirrored net pair take the lowest track
free for both, LAT the lowest track of its channels, the short the track next to the latch pair's.
Other nets rise on columns beside their devices, outside the mirrored stretch.

### Results

`signoff run signoff/comparator.toml` on the comparator of commit 503d3c9 ended SIGNOFF PASS:

- DRC: zero errors in the kit's KLayout deck (density and antenna rules not run).
- LVS: 64 devices and 9 ports match after parallel fingers and series segments merge; the four
  dummy fingers drop out. Area 4,693.8 um2 (59.5 x 78.9 um).
- Extraction: 336.1 fF of wiring (latch_p / latch_n 16.7 / 16.8 fF, follow_p / follow_n 10.2 /
  10.3 fF, pre_n / pre_p 16.2 / 15.6 fF, latch_tail 13.0 fF, short 22.3 fF, LAT 39.6 fF).
- The row `comparator_decision` (`layout/comparator_decide.sp`, extracted comparator alone, 1.25 uA
  into IBIAS, the second range's bias; worst of +-0.5 mV after a 10 mV preset of the other sign
  at 0.3, 0.6 and 0.9 V; at most 20 ns): 14.04 ns at tt, 19.23 ns at slow, 11.61 ns at fast.
  The slow figure leaves 0.77 ns: LAT's nmos on top of each gated stack (below) cost 1.6 ns there,
  against 17.43 ns with the former stacks. A 1 um latch-driven nmos in each stack, on a scratch
  copy (`signoff run signoff/comparator.toml --only drc,lvs,pex,spec`), gave 13.56 / 18.58 /
  11.20 ns with DRC and LVS clean; not kept, since its offset and memory were not measured and the
  decision-offset and CI runs were made with 0.5 um.
- Systematic offset of the extracted comparator alone (the comparator bench's input stepped by
  bisection at 0.3 V, the second range's bias, run by hand on the working tree of 503d3c9): +0.03 mV
  at tt, +0.09 mV at slow, +0.10 mV at slow after a high decision in place of a low one; not a
  row.

XC5/XC6, the 14 fF capacitors on the latch nodes, are gone from the schematic: the drawn latch
wiring gives that capacitance, and with both the decision at 0.5 mV took over 20 ns at tt. The
extracted latch noise is 154 uV against 163 uV of the former schematic (comparator bench, tt).

The comparator bench at tt on the extracted cell as committed (`signoff sim signoff/delsar.toml
comparator --corner tt`, working tree after 45b0023), against the former schematic with XC5/XC6
and wire loads (the other blocks extracted): decision for 1 mV 10.66 against 7.61 ns; offset at
0.3 / 0.6 / 0.9 V 0.065 / 0.065 / 0.116 mV against 0.016 mV at most; noise 232 against 241 uV;
supply 20.39 against 20.58 uA; power-down 0.63 against 0.48 nA; preamp gain 4.25 against 4.32.
Its kickback onto a bare 0.5 pF capacitor through 10 kohm is 1.40 mV against 0.17 mV: INP and INN
rise on columns beside the fold and follow columns. No row or budget covers the bare figure; in
the converter the input buffers drive the comparator, and the hold disturbance through them is
0.0005 LSB in this bench (0.00074 LSB on the former schematic).

### Planted fault

`tests/faults/uncrossed_latch_gates.patch` (signoff/comparator.toml) draws the gates of the
latch's cross-coupled devices (XM18, XM19, XM21, XM22) straight onto the latch_n and latch_p
tracks, in place of their own short crossing tracks. The circuit is the same, so LVS matches it;
but the two latch nets then take tracks one above the other, not one mirrored track, and the
latch favours one side. The row caught it at every corner: three +0.5 mV decisions wrong at tt
and at fast (figure 1000), 21.64 ns at slow. A load resistor drawn short, the first choice, is
refused by LVS (XR1 L = 96 in the layout against 108 in the schematic).

### Development failures of the drawing

- Every decision went one way on the first extracted run: head's track ran beside latch_n (5.5 fF
  against 0.3 fF to latch_p) and lat_b added 1.6 fF to latch_n alone; both switch at LAT's edge.
  The latch nets moved to one mirrored top track, the timing nets out of the latch's stretch.
- Offsets of -0.9 to +0.3 mV remained from couplings of 0.1 to 0.3 fF of the crossing tracks, the
  short and latch_tail onto the two latch nodes (taking the latch-to-short couplings alone out of
  the netlist moved the offset by 2.3 mV). Crossing tracks between empty ones, the short down the
  axis, XM15 on the axis with twin latch_tail columns and twin head columns leave +0.10 mV
  (bisection at 0.6 V, extracted, tt).
- The decision took 17 to 22 ns at tt against 10.3 ns on the schematic: 17 to 18 fF of latch
  wiring on top of XC5/XC6, and logic nets on full-width tracks (LAT 70 fF, 21 fF of it to OUTN;
  short 32 fF). Logic columns beside their devices, latch_tail's columns away from the short's, and
  XC5/XC6 removed.
- In the converter the extracted comparator missed narrow_decision_margin at slow: it kept a
  memory of its last decision (cause and fix in `doc/failures.md`, Comparator layout).
- DRC and LVS while drawing: contacts of 3.2 um Row fingers 0.04 um from the Metal1 end (M1.c1),
  so XM6 has 1.6 um fingers; tap contacts off the 5 nm grid read as contact bars (CntB); Metal3
  pads under the near capacitors under their minimum area (M3.d); one MIM bottom plate off the
  AVSS strip (LVS).

## input buffer pair layout

`layout/hold_buffer.py` draws the two input buffers as one cell, `hold_buffer_pair` of
`circuits/hold_buffer.sp`: the amplifier `hold_buffer_amp` drawn once and placed twice, copy 2
reflected about the horizontal axis y = 0. `circuits/delsar.sp` instantiates the pair (XBUF, the
held input's buffer as copy 1, the DAC side's as copy 2) and joins each feedback input to its
output outside the cell, so that `benches/buffer_loop.sp` can open copy 1's loop on the drawn
cell.

    python3 layout/hold_buffer.py --out build/layout/hold_buffer.gds
    $PYTHON_EXE layout/png.py build/layout/hold_buffer.gds doc/hold_buffer.png

![input buffer pair layout](hold_buffer.png)

### Floorplan and matching

Every device faces its twin across the axis with its source and drain on the same side, so current
flows the same way in both copies and their offsets track. Inside each copy, bottom up from the
axis, in bands whose rows end at one right edge:

1. the l = 4 um bias sinks and the tail, with dummies, on a substrate stripe centred on the axis and
   shared with the mirrored copy;
2. the mirror diode and the sinks XMN1/XMN2 (ABBA, dummies), beside the PMOS input pair XM3/XM4
   (ABBA, 2 um fingers, dummies) in an NWell of its own on tail_p;
3. the bias diode, output sink, cascodes and class-AB NMOS, beside the class-AB PMOS XMAP1/XMAP,
   each in a small well on its own source;
4. the replica PMOS in a well of its own;
5. the AVDD-well PMOS beside the NMOS input pair XM1/XM2 (ABBA, 1 um fingers, dummies).

Each finger is one contacted transistor; ng-split devices are drawn as separate fingers. The
nulling resistors XRP and XRN are each five straight 0.5 x 32 um rppd strips in series between two
dummy strips on AVSS; the Miller capacitors (cap_cmim, 11.5 x 11.5 um) lie beside the output
trunk. The inner nodes (folding, cascode and class-AB nodes) take the lowest Metal2 tracks and the
nearest Metal3 trunks, or none where their devices share a band; the quiet nets (IBIAS, bias_p,
switched, mirror, PD) use a trunk column left of the rows. The two copies' AVDD, AVSS and PD
trunks meet on the axis.

### Results

`signoff run signoff/hold_buffer.toml -j 3` on the pair as committed ended SIGNOFF PASS:

- DRC: zero errors (density and antenna rules not run).
- LVS: a unique match, 81 devices and 47 nets; area 16,230 um2.
- The row `buffer_pair_offset_difference` (`layout/hold_buffer_pair.sp`, extracted pair alone;
  at most 0.46875 mV, a tenth of the second range's LSB) is met by symmetry, the two copies
  extracting alike: 5.5e-7 / 1.6e-7 / 5.6e-7 mV at tt / slow / fast (9.7e-8 / 1.7e-7 / 5.8e-7 mV
  with the 150 fF Miller capacitors of the first drawing).

The unity-gain loop on the extracted pair (`signoff sim signoff/delsar.toml buffer_loop`, the
worst each time at IREF 4.5 uA and 0.3 V):

| Miller capacitors | tt | slow | fast |
|---|---|---|---|
| 10 x 10 um (about 150 fF), schematic | 74.2 deg | 68.5 deg | 69.7 deg |
| 10 x 10 um, extracted pair | 65.6 deg (3.8 to 17.1 MHz) | 61.1 deg (1.9 to 11.4 MHz) | 59.2 deg (5.4 to 18.1 MHz) |
| 11.5 x 11.5 um (about 200 fF), extracted pair, as committed | 73.3 deg (2.9 to 13.7 MHz) | 67.9 deg (1.5 to 9.0 MHz) | 67.4 deg (4.2 to 14.6 MHz) |

### Planted fault

`tests/faults/wide_tail_finger.patch` (signoff/hold_buffer.toml) draws copy 2's tail XMTN as one
2 um finger in place of two 1 um fingers. LVS merges parallel fingers, so it matches; but one
2 um finger carries 7% more current than two 1 um fingers at tt and 16% more at slow (the kit's
models, by hand), and in the run above the row read 8.46 mV at tt, 14.18 mV at slow and 0.462 mV
at fast, caught at tt and slow (with the 150 fF capacitors: 0.352, 14.56 and 0.068 mV). A nulling resistor drawn short, the first choice, is refused by LVS (XRP L = 40 against
160), and so is a dummy finger with its gate on gate_n. `tests/faults/no_nulling_resistor.patch`
(signoff/delsar.toml) now patches the layout script too, with a build key; the patched layout
matches the patched schematic in LVS.

### Development failures of the drawing

The first drawn pair (one trunk column, tracks at minimum pitch) gave buffer_loop 20.9 deg at tt,
against 74.2 deg on the schematic: 50 to 85 fF of wiring on the inner nodes, where the schematic
had 1 fF. On the schematic at tt, 30 fF on one node cost up to 8.3 deg (fold_2), 7.8 (mirror_n),
5 (mirror_p), 4.8 (sink_1) and 3.8 deg (gate_p). Right-aligned rows, inner nets on the lowest
tracks and nearest trunks, devices grouped by node, the class-AB PMOS beside their NMOS twins and
the resistors beside the inner trunks brought it to 65.6 / 61.1 / 59.2 deg; each inner node still
carries 5 to 13 fF, and the wells of XMAP/XMAP1 sit on gate_p and mirror_p. The Miller capacitors
went from 150 to 200 fF (table above).
