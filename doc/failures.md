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

## TIA

**The TIA unbiased in the first top netlist.** Its IBIAS pin was left unconnected, so the amplifier
ran on leakage and the static levels were nonsense. The pin is now wired to the bias block's IBT
output.

**Output stage in the triode region at the slow corner.** At 1.08 V the output PMOS could not source
the full array current with 0.9 V at the output. It was widened to W = 32 um (16 fingers) so it
holds 0.18 V across it at 72 uA.

**Phase margin 48 degrees with plain Miller compensation.** The right-half-plane zero of the Miller
capacitor sat near the crossover. A nulling rppd resistor in series with the capacitor moved it
out. tia_loop now gives 74.6 (fast) to 79.3 (slow) degrees.

## Whole channel and benches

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
to balanced, about 0.46 LSB for the first step of 16.5 LSB. The figure of the hold node's movement is
not printed by the benches yet, and the fix (an input buffer between the hold capacitor and the
comparator, so that no comparator charge reaches it) is still to be made.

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

## Model and tables

**fT four times too high in the gm/ID tables.** It was computed from cgg alone. The tables now use
cgg plus the gate overlap capacitances cgsol and cgdol.

**Test runs slowed by NumPy's threads.** OpenBLAS started a thread per core in every test process.
The tests now pin it to one thread.
