Design review
=============

The plan of delsar was reviewed before any circuit was designed, and a second reading of the plan
and the specification followed. Each finding below gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Rows marked *open* name the later part
that will cover them; until then they stand in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trial bit turned on at the latch edge races the latch. With VH 0.1 LSB above the b4 level,
       b3's turn-on kicks SUM while the comparator still decides, and b4 comes out 0.
     - serious
     - The DAC changes only at capture edges while the comparator tracks. Latch edges alternate
       between rising and falling edges, one decision every 1.5 periods.
     - ``logic_bench``: the controller's bench fails on any PEN or NEN change while LAT is high
       and on a latch less than one period after a DAC change. ``function_typical`` and
       ``conversion``: levels 2 and 5 lie a quarter LSB above each array's b4 transition.
   * - R2
     - A wake-up bench near mid-scale passes with the arrays at 20% of their current.
     - serious
     - The wake-up figure comes from the trimmed conversion at all six levels, ends included, and
       a first code more than 1 LSB off gives no value.
     - ``wakeup`` (``conversion.first_valid_us``, six levels, every corner).
   * - R3
     - PD reached the controller only through its synchroniser, so a stopped clock left it
       converting and DV could rise after power-down.
     - serious
     - PD clears every flop asynchronously and forces every output off. Release goes through two
       flops, and DV follows only a frame that took its own sample.
     - ``logic_bench``: PD raised in each of the 16 cycles, in both halves, with the clock running,
       stopped high and stopped low; every output must fall within 1 ns and stay low, and the next
       release must start a clean frame. ``logic_reset``: no output unknown after reset and after
       power-down. Every whole-channel run starts from power-down.
   * - R4
     - The reference current flowed through the IREF pin in power-down, 55 times the row.
     - serious
     - A series switch in the bias block opens the pin in power-down.
     - ``pd_current``: the powerdown bench leaves a transistor reference on and counts AVDD plus
       the IREF-pin current.
   * - R5
     - Settling measured against the trace's own end passes a dead bit or a slow tail.
     - serious
     - The final value is the static level with the same bits on, from the same run.
     - ``dac_settling``, and the extractor's tests in ``model/tests/test_extract.py`` (a flat trace
       and a slow tail must fail).
   * - R6
     - The whole-channel runs were estimated to overrun CI.
     - serious
     - One input level a run, each from power-down release to its first or second DV, so the runs
       spread over the cores. Planted faults aim at short benches.
     - One whole-channel run at tt timed in ``doc/runtime.md``. ``.ci/run`` prints its wall time.
   * - R7
     - The second input range halves IREF, so every bias taken from it halves too.
     - serious
     - Every bias meets its budget for IREF from 4.5 to 11.2 uA.
     - The second range's rows of ``signoff/delsar.toml`` (``narrow_settling``,
       ``narrow_conversion``, ``narrow_wakeup``, ``narrow_decision_margin`` and the others) at
       every corner; ``tia_phase_margin`` and ``buffer_phase_margin`` over IREF 4.5 to 11.2 uA.
   * - m1
     - The power budget's parts did not add up to its total.
     - minor
     - The budget is 120 uA (144 uW).
     - ``active_power``.
   * - m2
     - The mismatch claim was loose.
     - minor
     - With a 5% sub-unit sigma the b4 carry step has a sigma of about 0.2 LSB.
     - ``dnl_mismatch`` (40 seeds at tt).
   * - m3
     - At ss and 70 C gm falls by up to a fifth and the settling margin vanishes.
     - minor
     - The TIA's budget is set at ss 0 C and at ss 70 C.
     - ``make crossings`` (``doc/crossings.md``): every row met at ss cold, ff hot at 1.08 V and the
       passives crossed against the transistors, and the slow corner of the sign-off run (ss,
       0 C). ss at 70 C itself was not run.
   * - m4
     - An untrimmed model at the slow corner loses codes 0 and 63.
     - minor
     - The model applies the conversion bench's trim, from its own levels 0, 31, 32 and 63.
     - ``model_codes`` (the ``model`` bench at every corner, with that trim).
   * - m5
     - The plan cited a CI-time row that does not exist.
     - minor
     - CI aims at 30 minutes.
     - ``.ci/run`` prints its wall time.
   * - m6
     - A shorted latch sits at mid-rail during track, and the SR latch behind it must not see it.
     - minor
     - The SR latch's set and reset are gated by LAT, which falls three gate delays before the
       short acts.
     - ``benches/comparator.sp`` (decisions held through track), run by hand with ``signoff sim``
       at tt; it has no row, so ``signoff run`` skips it. Every whole-channel run also depends on it.
   * - m7
     - The common-mode range of the comparator and the TIA input pair at 0.6 V at ss, 1.08 V,
       0 C was not checked by reading.
     - minor
     - None needed unless a slow-corner run fails.
     - ``conversion`` and ``tia_phase_margin`` at the slow corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every whole-channel bench held its input still, so a sample-and-hold that never opens, or
       leaks, passed every row. A 0.85 V channel followed by a 0.35 V one would give code 32 for 59.
     - serious
     - The channel bench steps VIN to the far end of the range at R0 after each hold, with a 20 ns
       edge, and returns it to the level at R9 for the second sample. The conversion bench runs
       the same deck for one frame.
     - ``function_typical`` (six levels, two conversions each) and ``conversion``.
   * - S2
     - Nothing aligns the external multiplexer with the frame, which restarts at every wake-up. A
       multiplexer counter that runs on through power-down can put every hold of a burst on the
       input's edge.
     - serious
     - The user's rule, stated in the datasheet: after each wake-up the first channel stays
       selected until 7 cycles after the first DV rises, then the channel changes every 16
       cycles.
     - ``logic_bench``: the controller's bench steps its eight-channel multiplexer by this rule
       and checks that each code belongs to its channel.

Review of the first whole-channel landing
-----------------------------------------

Found by a sign-off run of the first landing (31 minutes, six of sixteen rows met) and by single
whole-channel decks at tt with the conversion bench's trims.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The held input moved with the DAC's steps: the comparator's input pairs took their gate
       charge from the hold capacitor as they went from fully unbalanced at the sign decision to
       balanced. Level 2 at tt: VH fell 0.43 LSB at the first DAC step, and levels 1 and 2 came out
       one code low. A trim from the static transfer cannot remove it, since it depends on the
       input and the DAC's path.
     - serious
     - Unity-gain buffers (``circuits/hold_buffer.sp``) between VH and the comparator's INP and,
       alike, between VDAC and INN, as the comparator input of "A Three-Dimensional Neural
       Recording Microsystem With Implantable Data Compression Circuitry" (Section IV-B) has one.
       The hold capacitor now sees only the buffer's input pair, which stays balanced.
     - ``channel`` and ``conversion`` print ``hold_disturbance_lsb``, the largest change of VH from
       the sign latch to any later latch (at most 0.0032, 0.0026 and 0.0055 LSB over six levels at tt, slow and fast, against 0.55 LSB at level 2, tt, before the buffers). The ``hold_buffer`` bench and the
       comparator bench hold a 0.5 pF capacitor through the buffer while INN steps by the DAC's
       steps.
   * - F2
     - Whole-channel transients stopped with 'timestep too small' at clock edges; every fast-corner
       conversion stopped, and no simulator option removed it.
     - serious
     - The benches drive the CLK and PD inverters through 5 kOhm and 100 fF, a real source
       impedance, and keep ``method=gear reltol=1e-4``.
     - Every whole-channel run of a sign-off run must end without a simulator stop. Two more
       stops came with the buffers and were mended in the benches, not by options alone: the
       power-down operating point that starts each run failed at slow (every gmin and source
       stepping) until each node got 1 Tohm to ground (``rshunt``), and a fast conversion stopped
       at the IREF pin, a drain-only node, until the pin got its wire's 200 fF. The
       sample-and-hold bench's inverters, driven straight from ideal sources, stopped its
       operating point at ss MOS with bcs passives (a crossing) and are now driven through
       5 kOhm and 100 fF as well.
   * - F3
     - ``channel.sp`` and ``powerdown.sp`` did not include the kit's standard-cell SPICE, so every
       run stopped on an unknown ``sg13g2_and2_1``.
     - serious
     - Fixed: signoff drops a deck's own include of kit cells, so ``flow/synth_spice.py`` writes
       the include into the controller's netlist itself.
     - Fixed with the whole-channel landing: its clean-clone CI run (commit 53d34e9) ran all six
       channel levels, 18 conversions and the power-down run to their ends.
   * - F4
     - The channel bench computed no code: ``>`` in a ``.control`` ``let`` line redirects output,
       so the code stayed 0; and its failed-measure test, ``dbit < 0``, stopped a run whose D0 was
       a valid low of -1.9 uV.
     - serious
     - Fixed: the comparison is written ``gt``, and each measure starts from an impossible value
       that is tested exactly.
     - Fixed with the whole-channel landing: ``function_typical`` in its clean-clone CI run printed
       codes 0, 15, 30, 34, 49 and 62 for the six levels.
   * - F5
     - Settling was read at one instant, so a trace that rang through its final value 300 ns after
       the turn-on passed.
     - serious
     - The extractor takes the largest |error| from 300 ns after the turn-on to the next latch,
       1.5 clock periods after it (b4 and the half unit turn on at F15 and are latched at R1).
     - ``settling``; ``model/tests/test_extract.py``: a trace ringing through its final value at
       300 ns with 2 LSB must fail, one ringing with 0.2 LSB must pass, and the window must end at
       the latch.
   * - F6
     - CI took 53 minutes; each conversion ran four 64-level static runs for its trim, the
       power-down bench ran 20 us of clocked controller, and every whole-channel run simulated
       1 us of power-down before its release.
     - serious
     - The trim visits four static levels; the power-down bench holds its clock still (the same
       68.4 nA at fast in 42 s instead of 16 minutes); each whole-channel run is released at the
       first clock edge; the whole-channel decks use KLU (14% quicker); the static bench skips the
       plain Newton attempt that never converges (13% quicker) and drops the comparator, a DC load
       of nothing. That left 49.7 minutes; with the controller co-simulated in the whole-channel
       benches (M3) the clean-clone CI run of commit 2aa82ed took 24.1 minutes.
     - ``.ci/run`` prints its wall time and the benches' CPU minutes; ``doc/runtime.md`` records
       the split.
   * - F7
     - The one planted fault, a late latch window in the RTL, is a logic slip; no circuit or layout
       fault was planted.
     - minor
     - Four ``[[fault]]`` entries: the late b4 latch window (``logic_bench``), the Miller
       capacitor drawn at the feedback capacitor's size (``tia_phase_margin``), one b4
       sub-unit of each array drawn on the b3 gate line in the layout (``dnl``), and the TIA's
       output source drawn for its rest current alone (``model_agreement``, a figure of the model).
     - The faults of ``signoff run``; each must turn its met row into a miss.

Review of the model and flow landing
------------------------------------

Found while the model bench, the controller's flow and the co-simulated controller were built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The comparator's noise was judged without its input buffers. Through the buffers and the
       comparator together the decision saw 0.53 mV rms at tt, over the budget of 0.05 LSB
       (0.47 mV), since the preamp's 100 fF loads passed most of the buffers' band.
     - minor
     - The preamp's loads are 200 fF: 0.44 mV at tt; the decision takes 9.2 ns at slow against
       20 ns.
     - ``benches/decision.sp``, which the ``model`` bench runs at every corner; the model prints
       ``input_noise_uv`` and carries the noise into ``sndr``. The comparator bench (decision
       time), run by hand at slow.
   * - M2
     - A TIA transresistance taken from the slope across the full range turned negative for a TIA
       that cannot reach one end, and so hid the fault from the model's agreement.
     - minor
     - The model takes the small-signal slope over 4 LSB either way; what the TIA cannot reach
       shows in the static levels, against the model's even steps.
     - ``model_agreement``, and the planted fault ``tests/faults/narrow_tia_source.patch``
       (agreement 0.25 LSB at tt and 0.55 at slow with it, 0.017 without).
   * - M3
     - The controller's 1,626 transistors set the cost of every whole-channel run (16 minutes for
       two frames), and CI could not reach 30 minutes.
     - serious
     - The whole-channel benches run the controller as its synthesised gate-level netlist on the
       kit's cell models in Icarus, coupled by d_cosim, with the input loads of its cells and
       outputs driven through 2 kOhm with 150 ps and 50 ps edges; the macro's netlist
       (``circuits/delsar.sp``) keeps the cells. The codes, trims, first DV, power and power-down
       current came out as with the transistors (``doc/runtime.md``). The cell models carry no
       delay, so the controller's own timing at slow and fast is no longer in these runs.
     - The controller's timing: ``flow_slack_slow`` and ``flow_slack_fast`` (the routed block,
       5% derate). Its function: ``logic_bench`` and ``logic_reset`` on the RTL, and the same
       benches on the netlist in ``make ctrl``.

Review of the revised plan
--------------------------

The plan was revised once the specification was built (the input buffers and the co-simulated
controller as built, the second input range, every analog block drawn) and read again against the
specification alone. The built converter was reviewed at the same time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - No row showed the input buffers' stability. A run by hand gave 49 to 57 degrees at fast,
       and the complementary input pair's gm changes by up to 2x over the input range.
     - serious
     - The locked row ``buffer_phase_margin``. With the double injection's current ratio of the
       right sign the buffer gave 39 to 43 degrees, and the TIA, read with the same formula, 57
       to 59: the buffers' Miller capacitors are about 150 fF with 85 kohm nulling resistors, the
       TIA's about 1.35 pF with 13 kohm (``doc/failures.md``).
     - ``buffer_phase_margin`` (``benches/buffer_loop.sp``: the held level's buffer loaded by the
       comparator, LAT low and high, worst over 0.3, 0.6 and 0.9 V and IREF 4.5, 10 and
       11.2 uA) and ``tia_phase_margin`` (the same IREF sweep); the planted fault
       ``tests/faults/no_nulling_resistor.patch`` on ``buffer_phase_margin``.
   * - B2
     - No row could see a wrong b4 decision: an input at VMID + 16.75 LSB whose b4 comes out 0
       converts to 48 for 49 and passes the 1 LSB conversion row.
     - serious
     - The trimmed conversion bench reads each array's b4 level from its trimmed static transfer
       and converts inputs a quarter LSB above (levels 2 and 5) and below it (levels 7 and 8),
       each in the first frame after release; the exact code is asked for.
     - ``decision_margin`` and ``narrow_decision_margin``, every corner.
   * - B3
     - At half IREF the bias wakes in weak inversion about twice as slowly, past the first sign
       latch at slow and 4.5 uA (3.44 us to 0.25 LSB, measured).
     - serious
     - The bias block's 2.5 uA outputs are short devices of the same squares, so its gate line BP
       carries 250 um2 of gate instead of 580, and the cascode-gate diodes run at four and two
       times their former current: 1.2 us at slow and 4.5 uA. The first hold stays 9 cycles after
       release.
     - ``narrow_wakeup``, ``narrow_conversion`` and ``narrow_decision_margin`` (the first frame
       after release, every corner).
   * - B4
     - The decision path's random offset is neither trimmed nor budgeted; a comparator sigma of
       2.3 mV is 0.49 LSB of the second range.
     - serious
     - The decision path (both input buffers and the comparator) is drawn with common-centroid
       pairs and a mirrored buffer pair; its offset over 40 seeds at three held levels in each
       range, extracted, is carried through the model to the converter's DNL and INL after a VMID
       trim from the transitions: DNL p95 0.012 / 0.008 LSB, INL p95 0.344 / 0.209 LSB against
       0.8 / 0.5 LSB (commit 388ad83, tt, 40 of 40 seeds in each range).
     - ``make decision-offset`` (``doc/decision_offset.md``), outside CI.
   * - b5
     - 0.43 mV rms of decision-path noise is 0.092 LSB of the second range, and the buffers'
       noise rises as their current halves.
     - minor
     - Budget 0.1 LSB rms in the second range. The buffers' larger Miller capacitors (B1) narrow
       their noise band.
     - ``benches/decision.sp`` in the ``model`` bench with span 0.3 (.noise estimate); figures in
       the datasheet.
   * - b6
     - Settling at half IREF could be 0.19 to 0.38 LSB of the second range against a 0.25 LSB
       budget.
     - minor
     - Measured worst at slow, not fast: 0.39 LSB at 4.5 uA, from VCN's recovery after a turn-on.
       Four cascode-gate diodes at 8 uA (B3) give 0.137 LSB with the TIA of B1.
     - ``narrow_settling``, every corner.
   * - N1
     - Every whole-channel bench used ``delsar_analog`` with the controller co-simulated, so the
       delivered top, ``delsar`` with the controller's netlist of kit cells, was never simulated.
     - serious
     - ``benches/macro.sp`` instantiates ``delsar`` at tt and converts the centre of code 42 for
       two frames from power-down release (16 minutes on one thread).
     - ``macro_typical`` (exact code, tt).
