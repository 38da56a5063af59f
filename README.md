# delsar

delsar is a 6-bit, 160 kS/s successive-approximation ADC hard macro in IHP SG13G2 (sg13_lv devices)
for an implantable neural-recording chip. It converts one time-multiplexed input of 0.3 to 0.9 V
(one LSB is 9.375 mV) from a 2.56 MHz clock, 16 cycles a conversion, and powers down between
recording bursts. With IREF at 5 uA instead of 10 uA it converts a second range, 0.45 to 0.75 V
(one LSB is 4.6875 mV), with no pin or register added. Its DAC is a power-gated bipolar current DAC: PMOS source and NMOS sink arrays of
half-LSB sub-units, switched off rather than steered, feed a transimpedance amplifier. The first
decision against mid-rail picks the sign, and the chosen array then searches five binary bits.
Two alike unity-gain buffers stand at the comparator's inputs, one on the held input and one on the
DAC's output, so that the hold capacitor never supplies the comparator's gate charge.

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
                 | and N arrays   |  (drawn: DAC core, TIA, bias, buffer pair, comparator)        PD
                 +-------^--------+
                         | mirror and cascode bias
  IREF --------> +----------------+
                 |  mirror bias   |  (PD opens the IREF pin)
                 +----------------+
```

## Results

Figures from `signoff run signoff/delsar.toml` in the `.ci/run` of commit 45b0023 on a clean clone
with an empty HOME, 8 cores: every row met, faults 5 of 5 caught, SIGNOFF PASS; the configurations
of the drawn blocks (`signoff/dac_core.toml`, `signoff/tia.toml`, `signoff/bias.toml`,
`signoff/comparator.toml`, `signoff/hold_buffer.toml`) ended SIGNOFF PASS in the same run, with
zero DRC errors and an LVS match on each. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs
passives) and fast (ff, 1.32 V, 70 C, bcs passives). Every analog block is transistors. The DAC
core, the TIA, the mirror bias, the comparator and the input buffer pair are drawn and simulated as
the netlists that Magic extracts (capacitance only). The sample-and-hold is not drawn. "extracted"
in the table is a row whose bench simulates only drawn blocks, which signoff reports as met;
"extracted, with schematics" is a row whose bench also simulates the sample-and-hold's schematic
or the kit's standard-cell netlist of the inverters that drive its logic inputs, which signoff
reports as met on the schematic. In the whole-channel benches the controller acts as its
synthesised gate-level netlist on the kit's cell models, in Icarus through d_cosim; the macro
bench simulates `delsar` itself with the controller's transistors. "model" is the Python model
with block parameters that the model bench simulates at the same corner. The full table, with
each run, is in the [datasheet](doc/datasheet.md).

The second input range, 0.45 to 0.75 V (one LSB 4.6875 mV), is selected by IREF alone (5 uA
nominal). Its rows are the project's own (`signoff/delsar.toml`), each the specification's row in
that range; `narrow_dnl_mismatch` runs outside CI (`make narrow-dnl-mismatch`, `doc/mismatch.md`),
since its 40 static runs would lengthen CI further.

| row | limit | main range: tt | slow | fast | second range: tt | slow | fast | view |
|---|---|---|---|---|---|---|---|---|
| dnl (static, 64 levels) | at most 0.6 LSB | 0.020 | 0.017 | 0.030 | 0.027 | 0.024 | 0.033 | extracted |
| dnl_mismatch (40 seeds, share within 0.8 LSB) | at least 0.95 | 0.975 (39 of 40; median 0.13, p95 0.31 LSB) | | | 1 (40 of 40; p95 0.53 LSB), make target at 14af122, before the bias and TIA were drawn | | | extracted |
| conversion, trimmed, six levels | at most 1 LSB | 0 | 0 | 1 (level 4) | 1 (level 4) | 1 (level 4) | 1 (level 4) | extracted, with schematics |
| decision_margin, b4 level +- 0.25 LSB, first frame | 0 LSB | 0 | 0 | 0 | 0 | 0 | 0 | extracted, with schematics |
| settling of b4 and the half unit, 300 ns to the next latch | at most 0.5 LSB | 0.030 | 0.033 | 0.026 | 0.096 | 0.130 | 0.089 | extracted, with schematics |
| wakeup, first DV after release | at most 10 us | 7.91 | 7.91 | 7.91 | 7.91 | 7.91 | 7.91 | extracted, with schematics |
| active_power (six levels; second range level 3) | at most 300 uW | 131 to 153 | | | 68.9 | | | extracted, with schematics |
| pd_current, AVDD plus IREF pin | at most 200 nA | | | 66.9 | | | | extracted, with schematics |
| function_typical, untrimmed, six levels, two frames | at most 1 LSB | 1 (levels 5, 6) | | | | | | extracted, with schematics |
| macro_typical, `delsar` with the controller's transistors, two frames | 0 LSB | 0 | | | | | | extracted, with schematics |
| tia_phase_margin, IREF 4.5 to 11.2 uA | at least 60 deg | 69.1 | 71.3 | 66.7 | (same run) | | | extracted |
| buffer_phase_margin, 0.3 to 0.9 V, IREF 4.5 to 11.2 uA | at least 60 deg | 72.1 | 66.8 | 66.0 | (same run) | | | extracted |
| model_agreement (DNL, model against static levels) | at most 0.15 LSB | 0.017 | 0.016 | 0.019 | 0.021 | 0.021 | 0.023 | model, extracted, with schematics |
| model_codes (slow ramp, trimmed) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | model |
| logic_bench, logic_reset | 0 | 0, 0 | | | | | | Icarus |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0 violations; 0.507 ns slow, 0.093 ns fast | | | | | | routed controller |
| inl (stretch) | at most 0.5 LSB | 0.21 | 0.11 | 0.47 | | | | extracted |
| sndr (stretch) | at least 35 dB | 36.5 | 36.6 | 36.1 | 36.2 | 36.3 | 35.8 | model |
| TIA alone: transimpedance (`signoff/tia.toml`) | 9.375 kOhm within 3%, tt | 9.38 kOhm | | | | | | extracted |
| bias alone: outputs against their ratio to IREF, 10 and 5 uA (`signoff/bias.toml`) | at most 5% | 2.24% | 2.05% | 2.74% | (same run) | | | extracted |
| DAC core alone: DNL (`signoff/dac_core.toml`) | at most 0.6 LSB | 0.038 | 0.016 | 0.055 | | | | extracted |
| comparator alone: decision for 0.5 mV at 1.25 uA (`signoff/comparator.toml`) | at most 20 ns | 14.0 | 19.2 | 11.6 | (the second range's bias) | | | extracted |
| buffer pair alone: systematic offset difference (`signoff/hold_buffer.toml`) | at most 0.469 mV | 4.3e-7 mV | 7.9e-8 mV | 5.2e-7 mV | (the second range's bias) | | | extracted |

Trimmed codes (ideal 1, 16, 30, 34, 49, 62, and 15 and 48 for levels 7 and 8): exact at every
corner in the main range but level 4 at fast, which gives 35 for 34; in the second range level 4
gives 35 for 34 at every corner. Level 4 lies 2.3 LSB above mid-rail, 0.2 LSB below the 34 to 35
transition, and the trimmed levels sit up to 0.24 LSB off their places (`trimmed_level_error_lsb`,
the source array's steps 1.2 to 1.4% shorter than the sink array's, now that the bias feeds both
arrays' references alike). Untrimmed at tt, levels 5 and 6 give 48 for 49 and 61 for 62: the
feedback resistor now meets its own 9.375 kOhm row, and the DAC's sub-units deliver about 1.5% more
than IREF / 20, so the untrimmed gain is high (the trim at tt is 9.86 uA). Every decision-margin
input converts exactly in both ranges. One of the 40 mismatch seeds of `dnl_mismatch` (seed 11) is
counted as a miss for one static level whose operating point ngspice solved falsely
(`doc/failures.md`); a transient from that point settles on an even step. The decision path's offset
over 40 mismatch seeds (both input buffers and the comparator, extracted; `make decision-offset`,
`doc/decision_offset.md`) gives the model's converter, trimmed as a part from its own transitions,
DNL p95 0.012 and 0.008 LSB and INL p95 0.344 and 0.209 LSB in the main and second range (budgets
0.8 and 0.5 LSB), with every one of the 40 seeds run to its end in each range (runs at commit
388ad83, tt). The model's full
linearity, long spectra and trims are in `doc/records.md`, the crossings in `doc/crossings.md`, the
layouts in `doc/layout.md`.

![DAC core](doc/dac_core.png)

![TIA](doc/tia.png)

![bias](doc/bias.png)

![comparator](doc/comparator.png)

![input buffer pair](doc/hold_buffer.png)

## Use

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | controller supply, at the same voltage |
| VIN | input | multiplexed input, 0.3 to 0.9 V (0.45 to 0.75 V with IREF at 5 uA) |
| VMID | input | mid-rail reference, 0.6 V nominal, trimmed |
| IREF | input | reference current, 10 uA nominal (5 uA for the second range), sunk by the macro, trimmed |
| CLK | input | 2.56 MHz clock, 50% duty |
| PD | input | power-down, high to power down |
| D[5:0] | output | code, loaded with DV |
| DV | output | data valid, high for one cycle |

A frame is 16 cycles (R0 to F15). TRK falls at R14 (hold), the sign is latched at R15 and the five
bits and a last centre decision follow, one every 1.5 cycles. The code is loaded and DV rises at R9,
11 cycles after the hold. The input may change at R0 of each frame.

PD clears the controller at once, even with the clock stopped, turns every bias off and opens the
IREF pin. After PD is released the first frame starts tracking and gives its first DV 20 cycles
later (7.8 to 8.2 us, with the release's phase).

**Multiplexer rule.** The frame restarts at every release of PD, so the external multiplexer must
follow it: after each wake-up keep the first channel selected until 7 cycles after the first DV
rises, then change channel every 16 cycles. Each channel change then falls at R0, and the first two
codes of a burst both belong to the first channel.

**Trim.** At each corner IREF is set so that the 64 static DAC levels step by one LSB, and VMID so
that they sit on their ideal places (0.3 V + (c + 0.5) LSB). The conversion bench trims from the
static transfer at codes 0, 31, 32 and 63. The trims of the runs above are in the second table.

## Commands

    make main      # builds the controller and converts input level 3 twice at tt; prints the codes
    make test      # installs the Python packages and passes the tests

`make main LEVEL=n` converts level n (1 to 8), and `make main SPAN=0.3` converts in the second
range: every bench takes the range as its parameter `span` (0.6 or 0.3 V), from which the LSB and
the nominal IREF follow. Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, in both ranges (`doc/crossings.md`), `make
narrow-dnl-mismatch` the second range's DNL over 40 mismatch seeds (`doc/mismatch.md`), `make
comparator-offset` the comparator's offset over 40 mismatch seeds (`doc/comparator_offset.md`),
`make decision-offset` the decision path's offset (both input buffers and the comparator, extracted)
over 40 mismatch seeds in both ranges and the converter's DNL and INL over them in the model
(`doc/decision_offset.md`; `CORES=n` runs n simulations at a time), `make layout` draws the DAC core,
the TIA, the bias, the comparator and the input buffer pair into `build/layout/` and `make layout-png`
writes their pictures in `doc/`, `make flow` takes the controller through the kit's stock OpenROAD flow
and `make flow-png` writes `doc/sar_ctrl.png`, and `make records` runs the model's full linearity,
long spectra and trims at each corner with the datasheet's plots (`doc/records.md`). The project
needs ngspice (with its Icarus link for d_cosim), Yosys (with `read_slang`), Icarus Verilog,
KLayout, Magic, Netgen, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest, gdstk and matplotlib, and
`signoff`, the sign-off tool on PATH. Only a run of `signoff` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. `.ci/run`
installs the packages, runs the tests, builds the controller and the drawn blocks' GDS and runs
`signoff run` on every configuration in `signoff/` (`delsar`, and `dac_core`, `tia`, `bias`,
`comparator` and `hold_buffer` for each drawn block's DRC, LVS, extraction, row and planted fault).

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `delsar.sp`, the top |
| `rtl/` | the SAR controller in SystemVerilog |
| `benches/` | ngspice decks, and the controller's Icarus benches in `benches/logic/` |
| `model/` | gm/ID sweeps, the DNL, INL and settling extractors, the trim, the converter model and its bench, with tests |
| `layout/` | one gdstk layout script a drawn block, the drawing steps they share (`draw.py`), the picture writer and each block's own bench |
| `crossings/` | the configurations of the crossing corners and of the decision path's offset over mismatch, outside CI |
| `flow/` | synthesis of the controller onto sg13g2_stdcell, its SPICE netlist and its co-simulated netlist, its OpenROAD flow and corner timing, the crossings, offset and records runs, run minutes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet, design review, design failures, run times, records, crossings, comparator and decision-path offset, layout, gm/ID tables |
