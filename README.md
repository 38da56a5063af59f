# delsar

delsar is a 6-bit, 160 kS/s successive-approximation ADC hard macro in IHP SG13G2 (sg13_lv devices)
for an implantable neural-recording chip. It converts one time-multiplexed input of 0.3 to 0.9 V
(one LSB is 9.375 mV) from a 2.56 MHz clock, 16 cycles a conversion, and powers down between
recording bursts. Its DAC is a power-gated bipolar current DAC: PMOS source and NMOS sink arrays of
half-LSB sub-units, switched off rather than steered, feed a transimpedance amplifier. The first
decision against mid-rail picks the sign, and the chosen array then searches five binary bits.

```
            10 kOhm                 +---------------+
  VIN ------/\/\/---------------->  | sample-and-   |  VH   +------------+
                                    | hold (boot-   |------>| comparator |--- CMP ---+
                                    | strapped NMOS)|   +-->| preamp x4, |           |
                                    +-------^-------+   |   | latch, SR  |           |
                                            | TRK       |   +-----^------+           v
  VMID -------------------+                 |           |         | LAT     +-----------------+
                          v                 |           | VDAC    +---------|  SAR controller |--> D[5:0]
                 +----------------+         |           |                   |  (sg13g2 cells) |--> DV
                 |  TIA, rppd R   |---------+-----------+                   +-----------------+
                 +-------^--------+         |                                  |   |   ^   ^
                        SUM                 +----------------------------------+   |   |   |
                 +-------+--------+                     PEN[5:0] NEN[5:0]          |   |  CLK
                 | DAC core: P    |<-----------------------------------------------+   |
                 | and N arrays   |                                                     PD
                 +-------^--------+
                         | mirror and cascode bias
  IREF --------> +----------------+
                 |  mirror bias   |  (PD opens the IREF pin)
                 +----------------+
```

## Results

Figures from one `signoff run signoff/delsar.toml` of the schematic (every analog block as
transistors, the controller as its synthesised netlist of kit cells), at the corners that each row
names: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). No block is drawn yet,
so no figure here comes from an extracted layout, and none from the model. In that run the whole
channel converted levels 1 to 6 at tt to codes 0, 15, 30, 34, 49 and 62 (ideal 1, 16, 30, 34, 49 and
62), twice each, with the input stepped to the far end of the range between the two samples.

| row | limit | tt | slow | fast | view |
|---|---|---|---|---|---|
| dnl (static, 64 levels) | at most 0.6 LSB | 0.017 | 0.013 | 0.028 | schematic (the row asks for the extracted DAC core, not drawn yet) |
| dnl_mismatch (40 seeds, share with DNL at most 0.8 LSB) | at least 0.95 | 1 (median 0.17, worst 0.38 LSB) | | | schematic |
| conversion, trimmed, six levels | at most 1 LSB | 1 | 0 | 1 | schematic |
| settling of b4 and the half unit at 300 ns | at most 0.5 LSB | 0.004 | 0.004 | 0.027 | schematic (the row asks for the extracted DAC core) |
| wakeup, first DV after release | at most 10 us | 7.91 | 7.91 | 7.91 | schematic |
| active_power, six levels | at most 300 uW | 106 to 130 | | | schematic |
| pd_current, AVDD plus IREF pin | at most 200 nA | | | 68.4 | schematic |
| function_typical, untrimmed, six levels | at most 1 LSB | 1 | | | schematic |
| tia_phase_margin | at least 60 deg | 77.2 | 79.9 | 74.5 | schematic |
| logic_bench, logic_reset | 0 | 0, 0 | | | Icarus, RTL |
| inl (stretch) | at most 0.5 LSB | 0.11 | 0.05 | 0.39 | schematic |
| model_agreement, model_codes, sndr, flow rows | | not built | | | |

Rows not yet met or not yet built stand in `signoff/pending`, which CI prints.

## Use

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | controller supply, at the same voltage |
| VIN | input | multiplexed input, 0.3 to 0.9 V |
| VMID | input | mid-rail reference, 0.6 V nominal, trimmed |
| IREF | input | reference current, 10 uA nominal, sunk by the macro, trimmed |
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
static transfer at codes 0, 31, 32 and 63. In the sign-off run above it set IREF to 9.99, 9.47 and
10.68 uA and VMID to 0.5997, 0.6003 and 0.5973 V at tt, slow and fast (schematic).

## Commands

    make main      # builds the controller and converts input level 3 twice at tt; prints the codes
    make test      # installs the Python packages and passes the tests

`make main LEVEL=n` converts level n (1 to 6). The project needs ngspice, Yosys (with `read_slang`),
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the sign-off tool on PATH. Only a run of `signoff` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. `.ci/run`
installs the packages, runs the tests, builds the controller and runs `signoff run` on every
configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `delsar.sp`, the top |
| `rtl/` | the SAR controller in SystemVerilog |
| `benches/` | ngspice decks, and the controller's Icarus benches in `benches/logic/` |
| `model/` | gm/ID sweeps, the DNL, INL and settling extractors, the trim and the converter model, with tests |
| `flow/` | synthesis of the controller onto sg13g2_stdcell and its SPICE netlist |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review, design failures, run times, gm/ID tables |
