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

Run: `signoff sim crossings/crossings.toml comparator_offset --corner tt --samples 40 -j 1
--out build/offset/run`, schematic, tt, 1.2 V, 27 C. 38 of the 40 samples ran to the end. Samples
1 and 10 stopped with "timestep too small" at the testbench's bias node `mirror`, 994 to 996 ns
into a trial transient (the trial latch edge), so `make comparator-offset` fails and the figures
below are from the other 38 seeds. An earlier run of the same search with LAT's inverter driven
straight from the pulse source stopped once in 40 (sample 38, same node and instant) and gave the
same spread (sigma 4.1, 4.4 and 7.7 mV over 39 seeds).

The mean and sigma are of the signed offset, the worst is the signed offset of largest magnitude,
and the 95th percentile is of its magnitude.

| common mode | mean mV | sigma mV | worst mV | 95th pct of abs mV | mean LSB | sigma LSB | worst LSB | 95th pct of abs LSB |
|---|---|---|---|---|---|---|---|---|
| 0.3 V | -0.106 | 4.172 | 8.535 | 8.000 | -0.011 | 0.445 | 0.910 | 0.853 |
| 0.6 V | 0.119 | 4.416 | -10.215 | 9.213 | 0.013 | 0.471 | -1.090 | 0.983 |
| 0.9 V | 0.424 | 7.682 | 20.684 | 16.270 | 0.045 | 0.819 | 2.206 | 1.735 |
| worst of the three, per sample | 0.098 | 7.807 | 20.684 | 16.270 | 0.010 | 0.833 | 2.206 | 1.735 |

Largest spread of one sample's offset over the three common modes: 12.578 mV (1.342 LSB).

The offset is largest at 0.9 V, with a sigma of 7.7 mV (0.82 LSB) and a worst of 20.7 mV
(2.2 LSB) over 38 seeds. The kit's threshold mismatch alone gives the NMOS input pair (2 um by
0.3 um) a sigma of 7.1 mV, which suggests that this pair sets the offset there. At 0.3 and 0.6 V
the sigma is 4.2 and 4.4 mV (0.45 and 0.47 LSB).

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
1 LSB and those near 0.9 V by about 1.7 LSB, so such a part converts inputs near a transition up
to two codes from ideal before any other error. The locked rows simulate the converter without
mismatch, so no row sees this shift.
