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
     - ``logic_reset`` (stopped clock in power-down, PD raised in each of the 16 cycles) and
       ``logic_bench``. Every whole-channel run starts from power-down.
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
     - *open*: ``dac_settling`` and ``tia_loop`` at half IREF, part of the crossings run outside
       CI.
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
     - *open*: the crossings run (slow and hot).
   * - m4
     - An untrimmed model at the slow corner loses codes 0 and 63.
     - minor
     - The model applies the conversion bench's trim.
     - *open*: the ``model`` bench (``model_codes``).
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
