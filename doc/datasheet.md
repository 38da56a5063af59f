# delsar datasheet

delsar is a 6-bit, 160 kS/s successive-approximation ADC hard macro in IHP SG13G2 (sg13_lv devices,
1.2 V) for an implantable neural-recording chip. It converts one single-ended, time-multiplexed
input of 0.3 to 0.9 V (one LSB is 9.375 mV) from a 2.56 MHz clock, 16 cycles a conversion, and
powers down between recording bursts with a defined wake-up. A second input range of 0.45 to 0.75 V
(VMID plus or minus 150 mV, one LSB 4.6875 mV) is selected by the reference current alone: IREF at
5 uA instead of 10 uA halves every sub-unit's current, and with it every bias of the macro.

Its DAC is a power-gated bipolar current DAC. A PMOS source array and an NMOS sink array of
half-LSB sub-units, biased by wide-swing cascode mirrors, are switched off rather than steered when a
bit is zero, and feed a transimpedance amplifier (TIA) with an rppd feedback resistor. The first
decision, against mid-rail with both arrays off, picks the sign; the chosen array then turns on a
half unit and searches five binary bits, so the 64 levels sit at VMID plus or minus (k + 0.5) LSB.
A bootstrapped NMOS sample-and-hold with a dummy switch holds the input on 0.5 pF; two alike
unity-gain buffers carry the held input and the DAC's output to a track-and-latch comparator (a
gain-of-4 preamp with complementary input pairs, source followers and a shorted cross-coupled
latch). A SystemVerilog controller on sg13g2_stdcell runs the conversion.

## Block diagram

```
            10 kOhm                 +---------------+       +----+
  VIN ------/\/\/---------------->  | sample-and-   |  VH   | x1 | VHB  +------------+
                                    | hold (boot-   |------>|buf |----->| comparator |-- CMP --+
                                    | strapped NMOS)|       +----+  +-->| preamp x4, |         |
                                    +-------^-------+       +----+  |   | latch, SR  |         |
                                            | TRK     +---->| x1 |--+   +-----^------+         v
  VMID -------------------+                 |         |     |buf | VDB       | LAT   +-----------------+
                          v                 |         |     +----+           +-------|  SAR controller |--> D[5:0]
                 +----------------+         |         | VDAC                         |  (sg13g2 cells) |--> DV
                 |  TIA, rppd R   |---------+---------+                              +-----------------+
                 +-------^--------+         |                                           |   |   ^   ^
                        SUM                 +-------------------------------------------+   |   |   |
                 +-------+--------+                     PEN[5:0] NEN[5:0]                    |   |  CLK
                 | DAC core: P    |<---------------------------------------------------------+   |
                 | and N arrays   |  (DAC core, TIA and bias drawn)                               PD
                 +-------^--------+
                         | mirror and cascode bias
  IREF --------> +----------------+
                 |  mirror bias   |  (PD opens the IREF pin)
                 +----------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | controller supply, at the same voltage as AVDD |
| VIN | input | multiplexed input, 0.3 to 0.9 V (0.45 to 0.75 V in the second range), from a source of up to 10 kOhm |
| VMID | input | mid-rail reference, 0.6 V nominal, trimmed at each corner; no DC current |
| IREF | input | reference current, 10 uA nominal (5 uA in the second range), sunk by the macro, trimmed; opened in power-down |
| CLK | input | 2.56 MHz clock, 50% duty |
| PD | input | power-down, high to power down; asynchronous |
| D[5:0] | output | code, offset binary (0 at the bottom of the range, 63 at its top); loaded at R9 |
| DV | output | data valid, high for one cycle from R9 |

## Operating conditions

| quantity | main range | second range |
|---|---|---|
| supply AVDD = DVDD | 1.08 to 1.32 V (1.2 V typical) | the same |
| temperature | 0 to 70 C | the same |
| input range | 0.3 to 0.9 V; inputs beyond it give code 0 or 63 | 0.45 to 0.75 V |
| LSB | 9.375 mV | 4.6875 mV |
| input source | 10 kOhm, edges of 20 ns or slower | the same |
| clock | 2.56 MHz (16 cycles a conversion, 160 kS/s) | the same |
| IREF | 10 uA nominal, trimmed at each corner (9 to 11.2 uA) | 5 uA nominal, trimmed at each corner (4.5 to 5.6 uA) |
| VMID | 0.6 V nominal, trimmed at each corner | the same |

The range is a setting of the reference current alone; no pin, register or switch selects it, and
the timing, the code and the controller are the same in both. The trims of the sign-off run are in
the results below.

The corners of the sign-off runs are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs resistors,
capacitors and HBTs) and fast (ff, 1.32 V, 70 C, bcs passives).

## Timing

A frame is 16 cycles; Rn and Fn are the rising and falling edges of cycle n. A decision is latched
at one edge and captured half a period later; the DAC changes only at a capture edge, while the
comparator tracks, and the next latch comes one full period after the change.

```
edge  R0  R1  R2  R3  R4  R5  R6  R7  R8  R9  R10 R11 R12 R13 R14 R15
CLK   --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
TRK   ____________________________________--------------------________
LAT   ____--____--____--____--____--____--________________________--__
DAC         |     |     |     |     |     |                         |
DV    ____________________________________----________________________
```

| edge | action |
|---|---|
| R14 | TRK falls: the input is held (7/8 into the frame) |
| R15 / F15 | latch the sign against VMID / capture it; the half unit and b4 of the chosen array turn on |
| R1 / F1 | latch b4 (1.5 periods after its turn-on) / capture; b4 off if 0, b3 on |
| F2 / R3 | latch b3 / capture; b3 off if 0, b2 on |
| R4 / F4 | latch b2 / capture; b2 off if 0, b1 on |
| F5 / R6 | latch b1 / capture; b1 off if 0, b0 on |
| R7 / F7 | latch b0 / capture; b0 off if 0, the DAC at m + 0.5 |
| F8 / R9 | latch the last decision r / capture; D loads 32 + s(m + r), DV high for a cycle, arrays off, TRK high |

The code of the sample held at R14 comes at R9 of the next frame, 11 cycles later. The input may
change at R0 of each frame.

**Power-down.** PD clears the controller at once, even with the clock stopped, forces PEN, NEN,
TRK, LAT, D and DV low, turns every bias off and opens the IREF pin, so a reference left on draws
nothing. A conversion under way when PD rises gives no DV. After PD falls, the release passes two
synchroniser flops; the first frame starts in track, holds 9 cycles after the release and gives its
first DV 20 cycles after it (7.8 to 8.2 us, with the release's phase).

**Multiplexer rule.** The frame restarts at every release of PD, so the external multiplexer must
follow it: after each wake-up keep the first channel selected until 7 cycles after the first DV
rises, then change channel every 16 cycles. Each change then falls at R0, and the first two codes of
a burst both belong to the first channel.

## Trim

Offset and gain are trimmed by two settings, IREF for gain and VMID for offset; DNL and INL are
untrimmed figures. The benches and the model trim at each corner from the static DAC transfer:

1. Drive the DAC to levels 0 and 63 (each array at magnitude 31 with its half unit on) and read
   VDAC; scale IREF by LSB / ((V63 - V0) / 63), which makes the mean step one LSB, since the
   arrays' currents follow IREF. Repeat once: the TIA's bias follows IREF too.
2. Move VMID by the mean of the errors of levels 0, 31, 32 and 63 from their ideal places,
   VMID + (c - 31.5) LSB, read in the second gain step; the levels follow VMID one for one, and
   their mean moves by microvolts with the last, small gain step, since they lie symmetric about
   mid-rail.

The LSB is that of the range (span / 64). The conversion bench (`model/conversion.py`) runs these
steps on the transistors, reads the trimmed levels once more, with each array's b4 level (15 and
48) for the decision rows, and the model (`model/converter.py`, `Converter.trimmed`) runs them on
its own levels. The macro has no test mode that drives
the DAC from outside, so on a part the same two settings are found from the converter's own
transitions: IREF sets the distance between the 0 to 1 and the 62 to 63 transitions to 62 LSB, and
VMID centres them on VMID - span/2 + 0.5 LSB and VMID - span/2 + 62.5 LSB (0.3 V + 0.5 LSB and
0.3 V + 62.5 LSB in the main range). The model runs this procedure on its own transitions for the
decision path's offset over mismatch (`make decision-offset`, `doc/decision_offset.md`); no
transistor run of the whole converter has.

## Results

Each row's figure at each corner, its view, and the run that made it. The DAC core, the TIA, the
mirror bias, the comparator and the input buffer pair are drawn and simulated as the netlists that
Magic extracts (capacitance only); the sample-and-hold is not drawn. All are transistors.
"extracted" is a figure whose bench simulates drawn blocks alone (signoff reports the row as met);
"extracted, with schematics" one whose bench also simulates the sample-and-hold's schematic or
the kit's standard-cell netlist of the inverters that drive the bench's logic inputs (signoff
reports the row as met on the schematic).
In the whole-channel rows the controller acts as its synthesised gate-level netlist in Icarus
(d_cosim); the macro row simulates `delsar` with the controller's transistors. "model" is
`model/converter.py` with the block parameters that the model bench simulates at the same corner.
Rows marked CI come from `signoff run signoff/delsar.toml` in the `.ci/run` of commit 45b0023 on a
clean clone (every row met, five faults caught, SIGNOFF PASS; the drawn blocks' own configurations
SIGNOFF PASS). Rows marked records come from `make records` at commit f42ff80 (`doc/records.md`),
before the bias, buffer and TIA changes of the second range and the drawing of the blocks; rows
marked offset from `make decision-offset` at commit 388ad83 (`doc/decision_offset.md`); the second range's mismatch
from `make narrow-dnl-mismatch` at commit 14af122 (`doc/mismatch.md`), before the TIA and the bias
were drawn.

### Main range (0.3 to 0.9 V, IREF 10 uA nominal)

| figure | limit | tt | slow | fast | view | run |
|---|---|---|---|---|---|---|
| DNL, 64 static levels | at most 0.6 LSB | 0.020 | 0.017 | 0.030 | extracted | CI |
| DNL over 40 mismatch seeds, share at most 0.8 LSB | at least 0.95 | 0.975 (39 of 40; median 0.13, p95 0.31 LSB; seed 11 a false operating point, `doc/failures.md`) | | | extracted | CI |
| INL, 64 static levels (stretch) | at most 0.5 LSB | 0.21 | 0.11 | 0.47 | extracted | CI |
| trimmed conversion, six levels, worst error | at most 1 LSB | 0 | 0 | 1 (level 4: 35 for 34) | extracted, with schematics | CI |
| decision margin, inputs 0.25 LSB either side of each b4 level | 0 LSB | 0 | 0 | 0 | extracted, with schematics | CI |
| untrimmed conversion, six levels, two frames | at most 1 LSB | 1 (levels 5 and 6: 48 for 49, 61 for 62) | | | extracted, with schematics | CI |
| the macro, `delsar` with the controller's transistors, code 42, two frames | 0 LSB | 0 (42, 42) | | | extracted, with schematics | CI |
| settling of b4 and the half unit, 300 ns to the next latch | at most 0.5 LSB | 0.030 | 0.033 | 0.026 | extracted, with schematics | CI |
| first DV after power-down release | at most 10 us | 7.91 | 7.91 | 7.91 | extracted, with schematics | CI |
| wake-up of the DAC and TIA to 0.25 LSB (model bench) | (3 us budget) | 0.79 us | 0.76 us | 0.83 us | extracted, with schematics | CI |
| active power, analog supply, six levels | at most 300 uW | 131 to 153 | | | extracted, with schematics | CI |
| power-down current, AVDD plus IREF pin | at most 200 nA | | | 66.9 | extracted, with schematics | CI |
| TIA phase margin, IREF 4.5 to 11.2 uA | at least 60 deg | 69.1 | 71.3 | 66.7 | extracted | CI |
| input buffer phase margin, 0.3 to 0.9 V, IREF 4.5 to 11.2 uA | at least 60 deg | 72.1 | 66.8 | 66.0 | extracted | CI |
| hold disturbance, eight levels | (0.1 LSB budget) | 0.0042 LSB | 0.0037 LSB | 0.0059 LSB | extracted, with schematics | CI |
| decision-path noise (.noise estimate) | (0.05 LSB budget, 469 uV) | 346 uV | 406 uV | 397 uV | extracted, with schematics | CI |
| model DNL against the static levels | at most 0.15 LSB | 0.017 | 0.016 | 0.019 | model, extracted, with schematics | CI |
| missing and non-monotonic codes, slow ramp, trimmed | 0 | 0 | 0 | 0 | model | CI |
| SNDR, 1 kHz at -1 dBFS, 8192 points (stretch) | at least 35 dB | 36.5 | 36.6 | 36.1 | model | CI |
| SNDR, 65,536 points / ENOB | | 36.6 dB / 5.78 | 36.5 dB / 5.77 | 36.3 dB / 5.73 | model | records |
| IREF and VMID trims | | 9.857 uA, 0.5992 V | 9.129 uA, 0.5997 V | 10.72 uA, 0.5969 V | extracted, with schematics | CI |
| decision path's offset over 40 mismatch seeds (40 ran), sigma at 0.3 / 0.6 / 0.9 V | (none) | 5.7 / 5.8 / 9.1 mV | | | extracted buffer pair and comparator | offset |
| converter DNL / INL over those seeds after the trim of a part, p95 | 0.8 / 0.5 LSB (budget) | 0.012 / 0.344 LSB | | | model | offset |
| controller self-checking bench and reset test | 0 | 0, 0 | | | Icarus, RTL | CI |
| controller routed: violations; worst slack with 5% derate | 0; at least 0 ns | 0; 0.507 ns slow library, 0.093 ns fast library | | | routed block | CI |

### Second range (0.45 to 0.75 V, IREF 5 uA nominal)

| figure | limit | tt | slow | fast | view | run |
|---|---|---|---|---|---|---|
| DNL, 64 static levels | at most 0.6 LSB | 0.027 | 0.024 | 0.033 | extracted | CI |
| DNL over 40 mismatch seeds, share at most 0.8 LSB | at least 0.95 | 1 (40 of 40; median 0.21, p95 0.53, worst 0.56 LSB) | | | DAC core extracted, former bias and TIA schematics | mismatch |
| trimmed conversion, six levels, worst error | at most 1 LSB | 1 (level 4: 35 for 34) | 1 (level 4) | 1 (level 4) | extracted, with schematics | CI |
| decision margin, inputs 0.25 LSB either side of each b4 level | 0 LSB | 0 | 0 | 0 | extracted, with schematics | CI |
| settling of b4 and the half unit, 300 ns to the next latch | at most 0.5 LSB | 0.096 | 0.130 | 0.089 | extracted, with schematics | CI |
| first DV after power-down release | at most 10 us | 7.91 | 7.91 | 7.91 | extracted, with schematics | CI |
| wake-up of the DAC and TIA to 0.25 LSB (model bench) | (3 us budget) | 1.10 us | 1.34 us | 1.19 us | extracted, with schematics | CI |
| active power, analog supply, level 3 | at most 300 uW | 68.9 | | | extracted, with schematics | CI |
| hold disturbance, eight levels | (0.1 LSB budget) | 0.0066 LSB | 0.0058 LSB | 0.0088 LSB | extracted, with schematics | CI |
| decision-path noise (.noise estimate) | (0.1 LSB budget, 469 uV) | 448 uV (0.096 LSB) | 459 uV (0.098 LSB) | 516 uV (0.110 LSB, over the budget, `signoff/pending`) | extracted, with schematics | CI |
| decision path's offset over 40 mismatch seeds (40 ran), sigma at 0.45 / 0.6 / 0.75 V | (none) | 7.4 / 7.3 / 7.4 mV | | | extracted buffer pair and comparator | offset |
| converter DNL / INL over those seeds after the trim of a part, p95 | 0.8 / 0.5 LSB (budget) | 0.008 / 0.209 LSB | | | model | offset |
| model DNL against the static levels | at most 0.15 LSB | 0.021 | 0.021 | 0.023 | model, extracted, with schematics | CI |
| missing and non-monotonic codes; SNDR (model) | | 0; 36.2 dB | 0; 36.3 dB | 0; 35.8 dB | model | CI |
| IREF and VMID trims | | 4.887 uA, 0.5993 V | 4.515 uA, 0.5996 V | 5.353 uA, 0.5981 V | extracted, with schematics | CI |

### Drawn blocks alone

| figure | limit | tt | slow | fast | view | run |
|---|---|---|---|---|---|---|
| DAC core: DNL of the 64 static currents | at most 0.6 LSB | 0.038 | 0.016 | 0.055 | extracted | CI (`signoff/dac_core.toml`) |
| TIA: transimpedance, amplifier and feedback network alone | 9.375 kOhm within 3%, tt | 9,380 ohm | | | extracted | CI (`signoff/tia.toml`) |
| bias: worst output against its ratio to IREF, at 10 and 5 uA | at most 5% | 2.24% | 2.05% | 2.74% | extracted | CI (`signoff/bias.toml`) |
| comparator: decision for +-0.5 mV after a 10 mV preset, 0.3 / 0.6 / 0.9 V, 1.25 uA | at most 20 ns | 14.0 ns | 19.2 ns | 11.6 ns | extracted | CI (`signoff/comparator.toml`) |
| input buffer pair: systematic offset difference under DAC-like steps, 1.25 uA each | at most 0.469 mV | 4.3e-7 mV | 7.9e-8 mV | 5.2e-7 mV | extracted | CI (`signoff/hold_buffer.toml`) |

The TIA's and the buffers' phase margins hold both ranges, since their benches sweep IREF from 4.5
to 11.2 uA. Level 4 lies 2.3 LSB above mid-rail, 0.2 LSB below the 34 to 35 transition, and the
trimmed levels sit 0.11 to 0.24 LSB off their places there (`trimmed_level_error_lsb`), so it
converts one code high in the second range at every corner and in the main range at fast, within
the row: the source array's steps are 1.2 to 1.4% shorter than the sink array's, which the former
bias partly hid by feeding VBP 0.55% more than VBN (`doc/layout.md`). Untrimmed at tt the gain is
about 1.5% high, since the feedback resistor now meets its own row, so levels 5 and 6 convert one
code low, within the row. The decision-path noise of the second range sits under its budget at tt
and slow and over it at fast; it stands in `signoff/pending`.

Planted faults, each caught in the CI run of 45b0023: a late b4 latch window in the RTL (logic
bench), the TIA's Miller capacitor drawn at the feedback capacitor's size (tia_loop), the input
buffers' nulling resistors left out, in schematic and layout (buffer_loop), one b4 sub-unit of each
array on the b3 gate line in the layout (DNL), the TIA's output source drawn for its rest current
(model agreement; 0.61 LSB at slow), in `signoff/tia.toml` the feedback
resistor drawn a tenth short (transimpedance), in `signoff/comparator.toml` the latch's
cross-coupled gates drawn straight onto their nets' tracks (decision time), and in
`signoff/hold_buffer.toml` one copy's tail drawn as one wide finger (offset difference).

## Curves

Each plot is written by `make records` (`flow/records.py`) from the runs that `doc/records.md`
names, with the commit and the date; the layouts by `make layout-png` and `make flow-png`. The
records are those of commit f42ff80, the main range before the bias, input buffers and TIA were
mended for the second range; `make records` was not run again since, and covers the main range
alone.

**Static DNL and INL** of the 64 levels at each corner: the extracted DAC core with the TIA (solid)
and the model from per-bit currents (dashed), untrimmed.

![static DNL and INL](plots/static_linearity.png)

**Settling** of the half unit and b4 turning on, each array at each corner, extracted DAC core, in
LSB from the static level with the same bits on; the row reads the largest error from 300 ns to the
next latch.

![b4 settling](plots/settling.png)

**Wake-up**: VDAC after the release of power-down, with the half unit and b4 of the sink array on,
each corner (bias, extracted DAC core, TIA, buffer and comparator on transistors).

![wake-up](plots/wakeup.png)

**Power-down current**, AVDD plus the IREF pin with the reference left on, each corner.

![power-down current](plots/pd_current.png)

**Spectrum** of a coherent 1 kHz sine at -1 dBFS, 65,536 points, from the model at tt with its
block parameters, trim and noise estimates.

![spectrum](plots/spectrum.png)

**Layout** of the DAC core, the TIA (amplifier left, feedback network right), the mirror bias, the
comparator and the input buffer pair (the drawn GDS of `layout/dac_core.py`, `layout/tia.py`,
`layout/bias.py`, `layout/comparator.py` and `layout/hold_buffer.py`; `doc/layout.md`), and of the
routed controller (the kit's stock OpenROAD flow, `flow/run_flow.sh`).

![DAC core](dac_core.png)

![TIA](tia.png)

![bias](bias.png)

![comparator](comparator.png)

![input buffer pair](hold_buffer.png)

![controller](sar_ctrl.png)

## Open items

What is not met stands in `signoff/pending`, which CI prints: CI's time of 30 minutes (`ci_time`,
`doc/runtime.md`), the decision path's noise budget in the second range at fast
(`narrow_decision_noise`), the sample-and-hold's pedestal in the second range at the slow and fast
crossings (`narrow_pedestal`), and one item of the sign-off tool (`lvs_resistor_bodies`). The DAC
core, the TIA, the bias, the comparator and the input buffer pair are drawn and extracted in every
bench; the sample-and-hold is not drawn yet, so every row whose bench simulates it is met on the
schematic.
