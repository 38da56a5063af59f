# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at the
corner named, run with `signoff sim` on one bench.

## Bias and DAC

**NMOS current sources far off their mirror ratio.** Short NMOS devices in SG13G2 have an early
voltage under 1 V at L = 1 um, so a few hundred millivolts of drain difference moved a mirror's
current by tens of percent. The current sources and mirrors were moved to L = 2 to 8 um, with
cascodes where the drain swings.

**Mirror ratios wrong by about 20 % between narrow and wide devices.** At L = 8 um the kit's models
give a current density that depends on width between W = 2.5 um and 10 um. Every mirror is now
built from fingers of one width, so a ratio is a count of equal fingers.

**DAC settling 3.1 LSB off at 300 ns (dac_settling, tt).** Turning on the b4 sub-units kicked the
shared mirror gate line VBN, which then recovered with the slow time constant of the bias. The
sub-units were sized so that the gate line sees a smaller charge step, and reservoir capacitors on
the cascode gate lines hold them. The error is now 0.002 to 0.004 LSB at tt, 0.004 at slow and
0.027 at fast.

**DAC settling 0.39 LSB off at 300 ns in the second range (dac_settling, slow, span 0.3, IREF
4.5 uA).** The turn-on of the sink array's half unit and b4 charges their cascode gate lines from
VCN, which fell 75 mV below its reservoir's level. The sink references' cascodes then starved their
mirrors, VBN rose 9 mV, and the one diode that held VCN, 1 uA at half IREF, restored it with a time
constant of some 400 ns. At 5 uA the error was 0.30 LSB at slow, 0.10 at tt and 0.05 to 0.07 at fast
(IREF 4.5 to 5.6 uA), against a budget of 0.25 LSB of the second range. Fix: four diodes in
parallel fed 8 uA (4 uA at half IREF) by a short source on BP. The worst error is now 0.095 LSB
(slow, 4.5 uA), 0.06 at tt and fast; the main range gives 0.025 (tt), 0.027 (slow) and 0.021
(fast), where it gave 0.027, 0.031 and 0.10 before.

**Bias lines slow to wake at half IREF (a scratch copy of dac_wakeup with both input buffers and
the comparator, slow, IREF 4.5 uA).** With the sink array's half unit and b4 on from the release,
VDAC came within 0.25 LSB of the second range 3.44 us after the release, against the first sign
latch at 4.0 us. The gate line BP carried 580 um2 of gate, all at l=8u, charged by the turnaround's
1 uA; the 2.4 pF reservoirs on VCN and VCP were charged by 1 uA each and settled after 4.9 and
4.3 us. At the b4 latch of the first conversion the sink array's level was still 0.13 LSB off.
Fix: the four 2.5 uA block biases and the source of VCN are short devices with the same squares
(0.5 to 1.6% under the long ratio), so BP carries 250 um2, and VCN and VCP are fed 4 and 2 times
their former current. VDAC now settles in 1.2 us (slow, 4.5 uA; 1.1 us at fast and 4.5 uA,
1.0 us at tt and 5 uA), and the b4 level is 0.006 LSB off at the first b4 latch. The bias draws
8 uA more in the main range (38.6 uA at tt) and 3.7 uA more at half IREF. In the whole channel
(slow, IREF 4.5 uA, level 3, more nodes saved) every bias line now lies within 0.3 mV of its final
value 2.3 us after the release, VCP last; VCN had still been 3.3 mV off at the first sign latch.

**Bias outputs up to 11.8% over their ratio to IREF (layout/bias_currents.sp on the schematic, tt,
slow and fast, IREF 10 and 5 uA).** The row bias_ratio allows 5%. The schematic gave 8.5% at tt,
4.5% at slow and 11.8% at fast, worst at 5 uA and nearly alike on all six outputs. The NMOS mirror
on NR set it. Its reference diode sits at 0.30 to 0.45 V while the turnaround XMT and the VBP sink
XMP drive BP and VBP at 0.7 to 0.8 V, and a 2/8 um finger at 0.5 uA (weak inversion) carried about
2.3% more per 100 mV of drain. Longer fingers (a 2/24 um pair still 4.6% apart between 0.3 and
0.7 V of drain at fast) and self-cascodes with short tops (4/0.5 um, 5.7%) were not enough, and a
stacked cascode diode put the IREF pin at 1.05 V at slow. Fix: every NR finger stands under an
8/1 um finger on the same gate, in the reference too, so the long fingers' drains sit 0.13 to
0.21 V up in every branch and the IREF pin stays one vgs high. The worst error is now 2.2% at tt,
2.1% at slow and 2.7% at fast, schematic and extracted alike. The accurate VBN and VBP uncover a
gain difference of some 1.2% between the DAC's source and sink arrays, which the former bias had
partly offset, so the static INL grew from 0.11 to 0.21 LSB at tt and from 0.38 to 0.47 LSB at
fast (dac_static, stretch row, limit 0.5 LSB).

## TIA

**The TIA unbiased in the first top netlist.** Its IBIAS pin was left unconnected, so the amplifier
ran on leakage and the static levels were nonsense. The pin is now wired to the bias block's IBT
output.

**Output stage in the triode region at the slow corner.** At 1.08 V the output PMOS could not source
the full array current with 0.9 V at the output. It was widened to W = 32 um (16 fingers) so it
holds 0.18 V across it at 72 uA.

**Phase margin 48 degrees with plain Miller compensation.** The right-half-plane zero of the Miller
capacitor sat near the crossover. A nulling rppd resistor in series with the capacitor moved it
out. tia_loop then read 74.6 (fast) to 79.3 (slow) degrees, figures of a loop formula whose current
ratio had the wrong sign (next entry).

**Phase margin 56.7 to 59.3 degrees (tia_loop, IREF 4.5 to 11.2 uA, every corner).** With the
current ratio of the double injection of the right sign, the TIA missed its 60 degree row, worst with
the source array on and IREF 4.5 uA. The array's 31.5 sub-units then flow out through the feedback
resistor, leave the class-A output pmos a fifth of its 40 uA, and its pole falls towards the
crossover. A larger feedback capacitor (0.45 to 0.9 pF) added at most 1.2 degrees. Fix: the nulling
resistor at about 13 kohm puts the zero below that pole, and the Miller capacitor at about 1.35 pF
lowers the crossover to 4.2 to 19 MHz: 71.7 (tt), 73.6 (slow) and 69.5 degrees (fast). The second
range's settling at slow and 4.5 uA went from 0.095 to 0.137 LSB, under its 0.25 LSB budget; a
19 kohm resistor alone gave 72.7 degrees at fast but crossovers up to 43 MHz, and was not kept.

## Whole channel and benches

**A false operating point in the static bench (dac_static, tt, mismatch seed 11, clean-clone CI run
of 6d9c292; not mended yet).** With the TIA extracted, static level 8 of seed 11 read 0.38824 V
between levels 7 (0.36503 V) and 9 (0.38444 V): DNL 1.41 LSB, so the seed printed 0 and
`dnl_mismatch` read 39 of 40 (the row asks 38). Rerun by hand from the run folder, the deck gave the
same figure; the `op` left the internal nodes of the feedback resistor's rppd model (r3_cmc, x3 of
tia_feedback) at 0.25 and 0.48 V, where a transient started from that point moved them to 0.38 and
0.60 V within 300 ns and VDAC to 0.37510 V, an even step, and stayed there; a transient from
power-up reached the same 0.37510 V. So the operating point was accepted before the resistor
model's internal nodes had converged. Seed 19's level 38 sat 3.7 mV off in the same way (DNL 0.45
LSB instead of 0.11). Tried: the deck at reltol 1e-5 solved seed 11 and seed 19 right, but put seed
14's level 22 5.3 mV off (DNL 0.55 LSB instead of 0.12), so the tolerance only moves the false points
(`signoff sim` of the 40 seeds at tt, not kept); without `noopiter`, or with source stepping, seed
11's level also solved right, not tried on the other seeds. The mend still to make: each static
level taken where a transient from its operating point settles, or the levels read from one
stepped transient. Until then the row counts such a level as a miss.

**A decision-margin conversion stopped at fast (conversion, main range, level 7, clean-clone CI run
of 14af122).** The whole-channel deck ran with `xtrtol=7`, ngspice's truncation tolerance without
XSPICE devices, which had cut a conversion's transient by a third; the run stopped with 'timestep
too small' at 8.11 us, at the latch of the last decision. Fix: the deck is back at the tolerance that
ngspice sets with the co-simulated controller in; every conversion level (1 to 8, both ranges) at
fast and slow then ran to its end with the codes of the CI run (`signoff sim`, commit 5aaf80b).

**Decision-path noise 560 uV (0.12 LSB of the second range) at tt (decision, in the model bench,
span 0.3).** At half IREF the buffers' and the preamp's gm halve and their noise density rises,
while the preamp's 55 kohm and 200 fF set the same band. The buffers' larger Miller capacitors,
mended for their loop, narrowed their band: 475 uV at tt, 474 uV at slow, 557 uV at fast. Preamp
loads of 400 fF instead of 200 fF, tried with the earlier buffers, gave 479 uV at tt and were not
kept. The budget of 0.1 LSB (469 uV) is still missed and stands in `signoff/pending`.

**Whole-channel runs stopped with 'timestep too small' at clock edges (channel and conversion,
every corner).** The stop came at a clock edge, and the node that ngspice named was often elsewhere
(the reference pin, the reference source). The controller alone showed it, so the cause was the
bench's kit inverters for CLK and PD, which were driven straight from ideal pulse sources. Any change
to the deck moved the instant of the stop, and no simulator option removed it. The bench now drives
both inverters through 5 kOhm and 100 fF, a real source impedance. All six levels of the channel
bench at tt then ran to their end, and so did the powerdown bench at fast, which before had ended
with no message. A 49 ns delay of the input's return after R9, tried first, only moved the stop and
was removed.

**The whole-channel decks lacked the standard cells.** The channel and powerdown decks instantiate
the synthesised controller, whose netlist did not define the kit's cells, so every run stopped on
an unknown subcircuit (sg13g2_and2_1). An include of the kit's standard-cell SPICE in each deck was
not enough, because signoff drops a deck's own include of kit cells and adds only the cells that
the deck instantiates itself. The controller's SPICE netlist, which signoff includes as it is, now
includes the kit's standard-cell SPICE, and the decks keep their own include for runs by hand.

**The trim spent most of a conversion run on static levels.** Four full 64-level static runs took
about 4 CPU-minutes of every conversion run. The trim needs only the two end levels and the two
levels beside mid-rail, so the static runs now visit those four.

**Levels 1 and 2 one code low at tt (channel, untrimmed).** Both sit a quarter LSB above a
transition and came out one code below the ideal in both conversions (codes 0 and 15 for 1 and 16),
within the 1 LSB of the row. The held input moves while the DAC steps: the comparator's input pairs
draw their gate charge from the hold capacitor as they go from fully unbalanced at the sign decision
to balanced, about 0.46 LSB for the first step of 16.5 LSB (hold_disturbance_lsb 0.55 at level 2, tt). Fixed by
a unity-gain buffer between the hold capacitor and the comparator's INP, and one alike between VDAC
and INN (circuits/hold_buffer.sp): levels 1 and 2 at tt then converted to 1 and 16 in both frames,
with hold_disturbance_lsb 0.0010 and 0.00065 (channel, tt, extracted DAC core).

**Codes read with an invalid expression.** `>` in an ngspice `let` line is taken as output
redirection, so the bench computed no code. The comparison is now written `gt`.

**A good logic low rejected as a failed measurement.** The bench used -1 as the sentinel for a failed
`.meas` and rejected any value below zero, but a data bit at logic low reads a few microvolts below
zero. The sentinel is now -10, tested for equality.

**A failed measurement could read as a pass.** A failed `.meas` keeps its old value, so an error
figure left at 0 passed. Every figure now starts from a value that no real measurement gives, and
the bench stops with an error when it is still there.

**The settling bench's inverters were wired with the wrong port order.** The kit's `sg13g2_inv_1`
has ports `Y A VDD VSS`, and the bench's first inverters did not follow that order, so the bits
never switched. They now follow the kit's cell netlist.

**The decision bench stopped with 'timestep too small' in the second range (model, fast, span
0.3).** The stop came 7 ns after a trial latch at the high held level, 0.75 V, with 1.25 mV across
the inputs, and named the bench's bias mirror. Its devices were 2u/2u, unlike the bias block's
output devices; 2 pF on the mirror's gate line left the stop at the same instant. Each device of
the bench's mirror is now the bias block's output device (five 2 um fingers at l=8u), and the model
bench ran to its end at tt, slow and fast in both ranges.

## Model and tables

**fT four times too high in the gm/ID tables.** It was computed from cgg alone. The tables now use
cgg plus the gate overlap capacitances cgsol and cgdol.

**Test runs slowed by NumPy's threads.** OpenBLAS started a thread per core in every test process.
The tests now pin it to one thread.

## Hold buffer

**Falling steps overshot by 0.2 V and settled late (loop and step runs by hand, tt).** The first cut
had a class-A output, a pmos driven by the folded cascode and a 1 uA nmos sink. On a falling step the
first stage drove the pmos off, so the sink alone slewed the load and the Miller capacitor, and the
output undershot by 0.2 V when the pmos came back. The output now has class-AB control (a floating
pmos and nmos pair between the two output gates, biased by replicas), so the nmos sink is driven too.

**Loop gain flat near 10 dB from 25 to 100 MHz (loop run by hand, tt).** The compensation capacitor
went to the source of the nmos cascode, which carries only 0.5 uA, so its impedance was too high for
the capacitor to act as a Miller capacitor there. Two Miller capacitors, one on each output gate, each
with a series rppd resistor, replaced it.

**Offset of 0.4 to 1 mV after the class-AB control was added (operating points by hand, all three
corners).** The two nmos cascodes had their drains at different voltages (the mirror's gate near
0.8 V, the nmos output gate near 0.3 V), and their drain-induced barrier lowering moved the sinks'
drains apart by 20 to 30 mV, which the long sinks turned into a current error. The class-AB pair is
now repeated in the mirror's branch, so both branches sit at the same voltages, and the offset fell
to under 0.1 mV in the middle of the range at tt.

**The 300 mV step is 0.44 mV (tt), 2.95 mV (slow) and 1.04 mV (fast) from its final value 100 ns
after it (hold_buffer).** The 150 mV step settles to 26, 46 and 72 uV. Open: a large step slews the two
Miller capacitors with the 1 uA tails, and the loop crosses over at 25 to 30 MHz at tt with about 50
degrees of margin at the fast corner.

**Output noise of 680 uV rms (tt), 615 (slow) and 764 (fast) from 1 kHz to 1 GHz (hold_buffer,
.noise estimate).** The folded cascode's thermal noise at these currents is spread over the loop's
bandwidth of about 30 MHz. Referred through the comparator (benches/decision.sp: both buffers and
the comparator, .noise at the latch inputs over the gain from the DAC side), the decision path
had 0.53 mV rms at tt against the comparator's budget of 0.47 mV: the preamp's 100 fF loads let
most of the buffers' band through. Fix: 200 fF loads halve the preamp's band; the path has 0.44 mV
at tt, and the decision takes 9.2 ns at slow against 20 ns (comparator bench).

**Phase margin 43 (tt), 39 (slow) and 40 degrees (fast) in the input buffers' loop (buffer_loop,
IREF 4.5 to 11.2 uA, held levels 0.3 to 0.9 V, LAT low and high).** The run by hand had given 49 to
57 degrees at fast. The bench's first cut took tia_loop's formula and read 63 to 86 degrees, but its
current ratio had the wrong sign: i(vx) flows from the feedback side into the amplifier output, so
the feedback side takes -i(vx). With the sign mended the bench agrees with the closed-loop response
(41 against 42 degrees at fast, 4.5 uA, 0.6 V), and tia_loop, which had the same sign, reads 56.7 to
59.3 degrees, worst at 4.5 uA with the source array on. With 75 fF Miller capacitors the buffer
crossed over at 22 to 29 MHz, close to the folded cascode's inner poles (46 to 51 degrees even
without the comparator as load), and longer nulling resistors alone left the worst corner under 47
degrees. Fix: 150 fF Miller capacitors and 85 kohm nulling resistors give 74.5 (tt), 68.7 (slow) and
71.0 degrees (fast), worst at 4.5 uA, with crossovers of 2.1 to 21 MHz; longer resistors flattened
the loop gain near 0 dB at ff with wcs resistors. The rising 300 mV steps now slew at half the
former rate, so the 300 mV step is 26.7 mV (tt), 63.2 mV (slow) and 3.0 mV (fast) from its final
value 100 ns after it (was 0.75, 2.05 and 1.45 mV), and the 150 mV step 0.93, 2.0 and 0.48 mV (was
0.21, 0.26 and 0.63). The output noise fell to 592, 456 and 650 uV and the decision path's to 0.37
mV at tt (decision.sp, .noise); offset, supply current and hold disturbance did not move
(hold_buffer). The channel still converts both frames exactly at levels 2 and 5 (tt).

## DAC core layout

**Contacts overlapped where the tie ring's corners met the tie stripe (signoff/dac_core.toml, drc:
Cnt.b, CntB rules, M1.c1).** The ring and the stripe each placed their own contacts at the joint. The
contacts now stop short of the stripe's ends.

**Via-stack pads under minimum area (drc: M2.d, M4.d).** The Metal2 and Metal4 landing pads of the
stacked vias were drawn at the via enclosure only. They are now 0.4 um wide.

**LVS could not start while circuits/dac_core.sp held its wire-load capacitors.** LVS refuses ideal
elements; the drawn core now carries its own wiring, extracted, and the estimates are gone.

## TIA layout

**Transimpedance 8,970 ohm at tt, under the 9,094 ohm of its row (signoff/tia.toml,
tia_static, schematic and extracted alike).** The feedback resistor at w = 1 um, l = 35 um is
9.06 kohm at tt in the kit's rppd model, not the 9.375 kohm that its comment gave, and the loop's
finite gain takes about 1% more. Fix: XRF at 36.6 um, 9.47 kohm, which gives 9,380 ohm on the
extracted cells.

**Miller capacitor's top plate open (lvs: CZ split in two).** The TopMetal1 strip to the nulling
resistor started 29.67 um up the 30 um capacitor, but the PCell insets its top plate by 0.51 um, so
the strip missed it. The strip now starts 1 um inside the capacitor's edge.

**Metal3 under minimum area and a pin outside its metal (drc: M3.d, Pin.f_M3).** The via stack at
the nulling resistor's CZ end and the AVSS pad of the feedback network had only their vias' Metal3,
and the AVSS label's pin lay beyond it. Both now have a 0.4 um Metal3 pad under them.

**Feedback network's dummies tied to AVSS only through the substrate (lvs).** The upper tie
stripe, where the dummies' upper ends land, reached the AVSS port through the substrate alone.
Metal1 at the left now joins the two stripes.

**Phase margin 65.3 degrees at fast on the first drawing, against 69.4 with the TIA's schematic
(tia_loop, fast, IREF 4.5 uA, source array on).** The drawn wiring put 36 fF on O1 and 57 fF on OUT,
10 fF of it between them and 17 fF from OUT to IBIAS: m5's gate and drain stubs ran 4 um side by
side from its 2 um row up to a channel set above the 5 um input pair, O1 and OUT had neighbouring
tracks, and OUT ran beside IBIAS the whole length of the mirror channel. Removing the wiring on O1
alone gave 66.6 degrees, on OUT alone 66.5 (the extracted netlist by hand). Fix: the PMOS devices
hang from the input pair's upper edge, O1 takes the channel's first track with ML between it and
OUT, TAIL lies between OUT and IBIAS, and the OUT trunk sits between the supplies and ends at the
mirror channel: O1 22 fF, OUT 43 fF, 66.7 degrees at fast.

## Bias layout

**A lone middle-node track under Metal2's minimum area (signoff/bias.toml, drc: M2.d).** The
turnaround's self-cascode has one finger, so the track that joins its middle nodes was only a via
pad long. Such a track is now 0.8 um long.

## Run time

**The power-down bench simulated 20 us of a clocked controller (16 minutes).** The clock reaches
AVDD only through outputs that the controller holds in reset while PD is high, so the bench now
holds the clock still; the same 68.4 nA at fast came out in 42 s.

**A coarser time step stopped a whole-channel run.** Raising the bench's print step, and with it the
largest time step, from 5 ns to 20 ns let a tt conversion stop with 'timestep too small' at 8.3 us,
at node rs. The step stays 5 ns.

## Comparator offset over mismatch

**Offset sigma of 7.7 mV (0.82 LSB) at 0.9 V over 40 seeds at tt, worst 20.7 mV (make
comparator-offset).** The NMOS input pair at 2u/0.3u alone gave 7.1 mV, and the followers and the
latch pair, referred through the preamp's gain of 4, most of the rest. Fix: the input pairs at nine
times their area at the same w/l, the followers and the latch pair at four times: 3.8 mV at 0.9 V,
worst 10.8 mV. Sinks drawn at four times their diode's length lost their mirror ratio and drew 3.3 uA
more; they stay at the diode's length. Two seeds had stopped with 'timestep too small' at the
bench's mirror node, a diode fed by an ideal source and kicked through a drain capacitance at the
latch edge; 200 fF on it (its wiring and decoupling) let every seed run.
The larger input pairs load each input buffer more: at fast its 150 mV step is 632 uV from its end
100 ns after the step, against 72 uV before (hold_buffer bench), and the 300 mV step 1.45 mV. That
is 0.07 and 0.15 LSB at 100 ns, with 290 ns left before the next latch; it stays so.


## Comparator layout

**Every decision went one way on the first extracted comparator (OUTP never rose, even at 10 mV).**
head's track ran beside latch_n (5.5 fF against 0.3 fF to latch_p) and lat_b added 1.6 fF to
latch_n alone; both switch at LAT's edge and kicked one latch node. Fix: the latch nets on one
mirrored top track, the timing nets out of the latch's stretch.

**The extracted decision took 17 to 22 ns at tt (schematic 10.3 ns).** 17 to 18 fF of latch wiring
came on top of the 14 fF capacitors XC5/XC6, and logic nets ran on full-width tracks (LAT 70 fF).
Fix: logic columns beside their devices, and XC5/XC6 removed, since the wiring now gives that
capacitance: 14.1 / 17.4 / 11.6 ns for 0.5 mV at tt / slow / fast (comparator_decision).

**With the extracted comparator in the converter, narrow_decision_margin missed at slow (level 7:
code 16 for 15; signoff sim of the conversion bench at slow, span 0.3, levels 2, 5, 7 and 8).**
The held input sat 0.9 mV (0.19 LSB of the second range) above its source from the
sample-and-hold's pedestal, so 0.27 mV of the 0.25 LSB margin was left at the b4 latch, and the
extracted path's systematic offset at slow is -0.21 to -0.25 mV (benches/decision_offset.sp
without mismatch, against -0.02 to +0.10 mV with the comparator's schematic); the comparator
decided high with the buffers' outputs 0.335 mV apart the other way. The same level with the
comparator's schematic and the drawn buffers converted 15. Three causes, found on the extracted
comparator alone (offset by bisection at 0.3 V with the second range's bias): the gated set and
reset stacks had the latch-driven nmos on top, so their inner node kept the last decision (0.14 or
0.40 V at slow) and LAT's next edge kicked it into the latch (-0.74 mV after a low decision,
+0.37 mV after a high one); the OUTP half of the SR latch sat on the far side of the cell from the
OUTN half, so set and reset wiring differed; and the short track coupled to the two latch nets
unequally. Fix: LAT's nmos on top in each stack, the SR latch halves mirrored about the cell's axis,
and the latch and short tracks assigned in pairs (short to latch_p / latch_n 0.372 / 0.370 fF).
Extracted offset +0.09 mV at slow, +0.03 mV at tt, the same after either decision;
comparator_decision 14.0 / 19.2 / 11.6 ns (the swapped stacks cost 1.6 ns at slow);
signoff/delsar.toml now simulates the extracted comparator, and the conversion bench at slow and
fast (span 0.3, levels 2, 5, 7 and 8) gave decision_error_lsb 0 at every level.

**A load resistor drawn short was meant as the planted fault; LVS refused it** (XR1 L = 96 against
108 um): signoff adds up the lengths of series straight rppd segments. The fault became the
latch's gates drawn straight onto their nets' tracks.

## Input buffer pair layout

**The first drawn pair gave buffer_loop 20.9 deg at tt (schematic 74.2 deg).** 50 to 85 fF of
wiring on the inner nodes, where the schematic had 1 fF; 30 fF on one node cost up to 8.3 deg.
Fix: right-aligned rows, inner nets on the lowest tracks and nearest trunks, devices grouped by
node: 65.6 / 61.1 / 59.2 deg at tt / slow / fast, under the locked 60 deg at fast. Then the Miller
capacitors went from 150 to 200 fF: 73.3 / 67.9 / 67.4 deg on the extracted pair.

**A nulling resistor drawn short was meant as the planted fault; LVS refused it** (XRP L = 40
against 160 um). The fault became copy 2's tail drawn as one 2 um finger for two 1 um fingers.

## Layout build

**A fault copy's TIA build failed at random in CI** (`AttributeError: 'NoneType' object has no
attribute 'layout'` in the KLayout script of `kit_pcell`). The kit's PCell library, as it loads,
writes each module it preprocesses to `<temp dir>/<module>_pre.py`, imports it and deletes it; KLayout
runs started at once (the fault copies build together) deleted each other's files, and SG13_dev was
not registered. 7 of 60 such runs, 12 at a time, failed here. Fix: each KLayout run of
`layout/draw.py` gets its own TMPDIR under build; 0 of 60 failed, and every block's GDS is
byte-identical.
