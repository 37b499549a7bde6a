Design review
=============

The plan was read against the specification before design work, by readers who had no part in it, and each
fault was worked as a concrete case. A second reading of the plan later added two cases. The table keeps the
failing case, its severity, the fix now in the design, and the test or run that covers it. Where that test
is not built yet, the last column names the row of signoff/pending that holds it open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The host moved pair and en on the falling edge that clocks np_ctrl, so pair was taken one edge late
       and bit k compared pair k-1. About half the judged bits were wrong.
     - high
     - en and pair change on the rising edge, row lines and eval on the falling edge. Bench sources move
       5 ns after their edge.
     - macro bench, row response_tt (met at tt). tests/test_ctrl.py has a one-cycle slip case. The
       controller bench around the model is still missing (pending row logic_bench).
   * - 2
     - An adc_bridge with a wide unknown band passes a falling clock as 1, x, 0, and the falling-edge
       controller fires twice on one edge.
     - medium
     - Every adc_bridge has its thresholds at vdd/2, 2 mV apart. The d_cosim wrapper also keeps clk at its
       last known level while the bridge reports x, because an edge can still land a time point
       inside the band (doc/failures.rst).
     - The macro bench counts the falling edges from en to ready and prints no figure unless there are 39.
   * - 3
     - en raised before a challenge has settled leaves the input pair off, every decision agrees, and the
       search ends at full scale with ready high. An offset beyond the range does the same silently.
     - medium
     - np_ctrl waits for three falling edges of eval high with en high, starts again when eval falls, and
       raises sat when the code ends at full scale.
     - macro_late bench, rows response_late and startup_late (met at tt). tests/test_ctrl.py cases for
       waiting, restart and sat.
   * - 4
     - MIM plates of 1, 2, 4 and 8 um2 are not binary with the kit's width offset, so full scale falls to
       12 to 14 steps and moves with the cap corner.
     - medium
     - Every weight and the base are copies of one 1 x 1 um unit.
     - The offset bench prints lsb_mv and range_mv at every corner. Row offset_after_trim.
   * - 5
     - The trim step scales with I/gm of the pair, which changes by about 3 over the corners, and at
       ss_cold a pair near cut-off takes far longer than a clock phase to trip the latch.
     - high
     - The pair (nfet_01v8, W = 40 um, L = 0.5 um) is wider than the nBlock diode and stays in weak to
       moderate inversion. The step window is 0.6 to 1.0 mV (see case B below), with a range of at least
       9 mV.
     - The offset bench prints lsb_mv, range_mv and decision_ns at every corner. Rows startup_time,
       startup_response and offset_after_trim.
   * - 6
     - pfet trim switches on a node that starts at vdd turn off as the node falls at ss_cold, so step and
       range shrink by a third and depend on the code.
     - medium
     - Each unit's bottom plate is switched to vss by an nfet.
     - offset bench lsb_mv and range_mv at ss_cold.
   * - 7
     - Mismatch sized with the bare nfet_01v8 draw understates the kit's draw by 1.16 to 4.15.
     - medium
     - nanoprint/sizing.py applies the kit's geometry factor.
     - tests/test_sizing.py checks the factor against the kit's figures. Row offset_before_trim.
   * - 8
     - In a read the inputs sit on two bitlines whose kickback recovers at different rates, which
       calibration on one bitline cannot see.
     - medium
     - The offset bench feeds each input from its own real np_column, and the trim step must stay at or
       below 1 mV (case B).
     - offset bench (row offset_after_trim); macro bench at ss_cold (row response).
   * - 9
     - A one-sided search moves the residual by up to one step, and unequal inversion of the two diodes
       makes the mismatch share drift, which misses the 5 % stretch row at a 10 mV difference sigma.
     - medium
     - The nBlock diode length is the one that gives the nBlock the share nearest half (0.53 to 0.58
       over the corners, with a difference sigma of 22.6 to 22.8 mV, as estimated by nanoprint/sizing.py
       from the device tables).
     - stable bench, rows stable_response and stable_response_stretch.
   * - 10
     - At ss_cold the two diode thresholds nearly fill the supply, and a pBlock length chosen at tt can
       starve the bitline.
     - medium
     - The pBlock diode length is chosen at ss_cold first (L = 0.15 um, 0.50 to 0.52 uA of bitline current
       in the settle bench at ss_cold, schematic, CI run of 2026-12-23).
     - settle bench, row settling, which prints bl_current_ua.
   * - 11
     - Powered down at ff_hot, kit-cell leakage alone can pass 100 nA, and the controller's leakage is not
       simulated.
     - low
     - One inverter a row line, and the controller's output cells stay in the benches, outside np_analog.
     - powerdown stretch row, on signoff/pending with its best figure while unmet. The controller's
       leakage needs the flow (pending rows flow_routed and the slack rows).
   * - 12
     - The offset runs dominate CI time.
     - low
     - Each offset run is one ngspice process that keeps its circuit loaded and moves only sources.
     - CI run time, recorded in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The controller read eval on the falling edge on which the host may change it, so part of the state
       could restart while the vote count or code did not.
     - medium
     - eval is captured in one rising-edge flop inside np_ctrl, and only that copy is used.
     - tests/test_ctrl.py (waiting and restart cases); macro_late bench.
   * - B
     - A residual of up to one step of 1.5 mV plus 1 mV of kickback into two bitlines meets both budgets
       but breaks the 2 mV offset limit.
     - medium
     - The step must stay at or below 1.0 mV at every corner. np_trim has a base of 30 units, the smallest
       count for which the sizing estimate stays at 1.0 mV or below.
     - Own row trim_step on the offset bench's lsb_mv, 40 seeds at every corner. It is on signoff/pending
       while tt reads up to 1.10 mV and ff_hot up to 1.20 mV (schematic, CI run of 2026-12-23). Row offset_after_trim.
