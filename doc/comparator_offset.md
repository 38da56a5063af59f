# Comparator offset over mismatch

The comparator's input-referred offset from device mismatch is measured at tt on the schematic of
the comparator alone (`circuits/comparator.sp`), biased as in its own testbench: a 2.5 uA
reference through a PMOS mirror into IBIAS, LAT and PD through kit inverters (each driven through 5 kOhm and 100 fF), each output loaded by
one kit inverter, INP through 10 kOhm onto the 0.5 pF hold capacitor and INN through 1 kOhm. The
figure is printed, not judged: no row of the specification covers it.

## Method

`benches/comparator_offset.sp` bisects the differential input INP - INN at common modes of 0.3,
0.6 and 0.9 V. Each trial is one transient with a preset latch at -50 mV and the trial latch one
latch period (586 ns) later, and the decision is read on OUTP 150 ns into the trial latch. Eleven
halvings of +-40 mV leave a 39 uV bracket, and the offset is its centre. A failed measure, a preset
that does not decide low, or a bracket still touching +-40 mV counts as a search miss, and
`flow/comparator_offset.py` then fails. Devices are silent in a transient, so the figure is the
decision threshold without noise.

Mismatch comes from the kit's mismatch models (`mos_tt_mismatch`, `res_typ_mismatch`,
`cap_typ_mismatch`), one seed a sample, through `signoff sim` with `--samples 40`, which serves
this bench although it has no row. Samples 1 to 40 run with seeds 1 to 40. The testbench's own
mirror and inverters draw mismatch too, and the figures include it.

The offset is positive when INP must exceed INN for OUTP to go high. In the converter INP is the
held input VH and INN the DAC output VDAC, so CMP goes high once VH - VDAC passes the offset.

## Results

Run: `python3 flow/comparator_offset.py --out build/offset13 --samples 40 --cores 6`, that is
`signoff sim crossings/crossings.toml comparator_offset --corner tt --samples 40 -j 6`, schematic,
tt, 1.2 V, 27 C, with the comparator as committed; 40 of the 40 samples ran to the end.

The mean and sigma are of the signed offset, the worst is the signed offset of largest magnitude,
and the 95th percentile is of its magnitude.

| common mode | mean mV | sigma mV | worst mV | 95th pct of abs mV | mean LSB | sigma LSB | worst LSB | 95th pct of abs LSB |
|---|---|---|---|---|---|---|---|---|
| 0.3 V | -0.131 | 2.358 | 5.801 | 3.850 | -0.014 | 0.252 | 0.619 | 0.411 |
| 0.6 V | -0.103 | 2.267 | 5.801 | 4.023 | -0.011 | 0.242 | 0.619 | 0.429 |
| 0.9 V | -0.116 | 3.753 | 10.801 | 7.678 | -0.012 | 0.400 | 1.152 | 0.819 |
| worst of the three, per sample | -0.124 | 3.760 | 10.801 | 7.678 | -0.013 | 0.401 | 1.152 | 0.819 |

Largest spread of one sample's offset over the three common modes: 5.000 mV (0.533 LSB).

The offset is largest at 0.9 V, where only the NMOS input pair works: a sigma of 3.8 mV (0.40 LSB)
and a worst of 10.8 mV (1.15 LSB) over 40 seeds. At 0.3 and 0.6 V the sigma is 2.4 and 2.3 mV
(0.25 and 0.24 LSB).

## Attempts

Each row is a whole run of 40 seeds at tt with the same bench; the sigma is of the worst of the
three common modes per sample.

| comparator | sigma at 0.3 / 0.6 / 0.9 V, mV | worst, mV | seeds that ran |
|---|---|---|---|
| input pairs 2u/0.3u (NMOS) and 4u/0.3u (PMOS), followers 0.3u/2u, latch pair 2u/0.3u, folding sinks 2.4u/2u | 4.2 / 4.4 / 7.7 | 20.7 | 38 (2 stopped at the bench's mirror node) |
| input pairs at nine times their area (6u/0.9u and 12u/0.9u), folding sinks at four times (4.8u/4u) | 2.7 / 2.6 / 4.4 | 12.8 | 40 |
| also the followers and the latch pair at four times their area (0.6u/4u, 4u/0.6u), with the followers' sinks at 2u/4u; a 200 fF capacitor on the bench's mirror node | 2.1 / 2.0 / 3.4 | 8.5 | 40 (39 without the capacitor) |
| as committed: the folding sinks and the followers' sinks back at the length of their diode (2.4u/2u, 1u/2u) | 2.4 / 2.3 / 3.8 | 10.8 | 40 |

The sinks at four times the length of their diode drew 3.3 uA more from the supply at tt (23.0
against 19.7 uA, operating point of the comparator alone), since a mirror at another length no longer
keeps its ratio; the committed comparator draws 19.9 uA. It decides 1 mV in 9.3 ns at slow
(comparator bench), against 20 ns.

## Effect on the converter

Every transition of the converter is the input at which VH equals a DAC level plus the offset, so
each transition moves by the offset at its own common mode. The trim of IREF and VMID is taken
from the static DAC transfer, which does not pass through the comparator, so it leaves this shift
in place. A uniform shift does not change DNL, but it moves codes against the ideal transfer that
the conversion row judges: an input within the shift of a transition converts one code off, and a
shift beyond 0.5 LSB adds to the error of every conversion near a transition, on top of the DAC,
TIA, sample-and-hold and hold-disturbance errors. The architecture budgets only the systematic
offset (under 0.1 LSB) and has no budget for this part.

With the figures above, one part in twenty has its transitions near mid-rail moved by about
0.43 LSB and those near 0.9 V by about 0.82 LSB, so such a part converts inputs that close to a
transition one code from ideal before any other error. A trim from the converter's own transitions
(the datasheet's procedure for a part) would take out the shift at mid-rail and leave its change
over the range, at most 0.53 LSB in one sample of the 40. The locked rows simulate the converter
without mismatch, so no row sees this shift.
