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
     - macro bench, row response_tt (met at tt). The controller bench around the model (row logic_bench)
       reads pairs 0 to 6 in both orders with adjacent differences of 50 to 70 mV that alternate in sign,
       and its case pair_slip passes only when a host one cycle late gives wrong bits.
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
     - macro_late bench, rows response_late and startup_late. The controller bench around the model (row
       logic_bench) has cases for en before eval, eval falling during the search, a late challenge, and
       offsets beyond full scale of both signs that must end with sat high.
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
     - The latch pair no longer sits at the bitline. It sees the front end's outputs near vdd (case 13),
       and the front end's nfet_01v8_lvt pair keeps the tail in saturation at a 0.7 V bitline. The step
       window is 0.6 to 1.0 mV (see case B below), with a range of at least 9 mV.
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
     - tests/test_sizing.py checks the factor against the kit's figures. Row offset_before_trim. The
       statistics bench draws each model instance's diode shifts with the same formula, from the sizes in
       np_cell (rows uniformity and uniqueness).
   * - 8
     - In a read the inputs sit on two bitlines whose kickback recovers at different rates, which
       calibration on one bitline cannot see.
     - medium
     - The offset bench feeds each input from its own np_column, and the trim step must stay at or
       below 1 mV (case B). The front end of case 13 removes the kickback itself.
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
     - powerdown stretch row, on signoff/pending with its best figure while unmet. The flow bench prints
       the controller's leakage from its power report, and the datasheet adds it as an estimate.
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
     - The step must stay at or below 1.0 mV at every corner. np_trim has a base of 27 units, derived in
       nanoprint/sizing.py with the drawn core's wiring on the node, and every switched unit has its own
       switch so the weights stay binary (doc/failures.rst).
     - Own rows trim_step, trim_step_smallest and trim_step_largest on the offset bench, 40 seeds at every
       corner, on the extracted core. Row offset_after_trim.

Review of the first cut and the front end
-----------------------------------------

The first transistor cut was then read as netlists and waveforms. One transient of np_core on three columns
was plotted at tt and ss_cold, with the 40 um latch pair, with a pair ten times smaller, and with a rough front
end ahead of it. The plan then gained a static front end, lvt mux switches and a settle bench with the clock
running, and one more reader with no part in it worked cases on the revised plan by hand. Cases 13 to 16 come
from the waveforms and cases 17 to 21 from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The 40 x 0.5 um latch pair sat on the mux outputs and threw them up by 450 mV at every reset (330 mV
       at ss_cold). At ss_cold the bitlines never recovered within the phase, so the comparator carried its
       last decision into the next one and a read differed from the calibration on one bitline by up to
       17.8 mV.
     - high
     - np_preamp, a static front end of gain 1.9 to 2.2 (sizing estimate from the tables), sits between
       the muxes and the latch. The latch kicks into the front end's outputs, which are the same two nodes
       in calibration and in a read.
     - offset bench, own row decision_memory on memory_mv (shift of the flip point with the previous
       decision on the same pair, at most 0.1 mV, met at every corner over 40 seeds); memory_pair_change_mv
       is printed at ss_cold for a pair change right after a decision of the other sign; row
       offset_after_trim; row response at every corner, where the macro bench reads the seven pairs in
       sequence.
   * - 14
     - The settle bench held the clock low and could not see the clocked comparator disturb the bitlines.
     - high
     - The settle bench runs the 10 MHz clock with the comparator reading pair 0, and judges all seven
       differences and the front end's input difference at every rising edge from 150 ns on against the
       same sample settled with the clock stopped.
     - row settling (settle.error_mv); settle.fe_r2_mv is printed beside it.
   * - 15
     - The latch tail discharged about 120 fF of trim and base, so a 9 mV input took 27 ns at ss_cold and
       the latch was left undecided near the flip point.
     - medium
     - The latch pair sees the front end's outputs near vdd and decides within a few ns. The undecided
       reads of the first cut came mostly from the bench's 1 ns time step (doc/failures.rst).
     - offset bench, own rows on decision_ns (at most 25 ns) and undecided (zero), at every corner.
   * - 16
     - The mux passed a 0.73 V bitline at ss_cold through nfet_01v8 switches near cut-off.
     - medium
     - nfet_01v8_lvt switches, W = 1 um, sized in nanoprint/sizing.py at the ss_cold bitline level (3.3
       kohm, a tenth of the bitline's own 42.8 kohm).
     - sizing output and tests/test_sizing.py; row settling.
   * - 17
     - A front end of gain 3 or more with a 4 mV input sigma, and a small latch pair behind it, would put
       the worst of 40 seeds beyond the trim range.
     - high
     - Front end pair of 20 um2 each (sigma 1.73 mV for the pair), latch pair of 20 um2 sized so its
       offset through the front end's smallest gain is a third of the front end's.
     - row offset_before_trim; the offset bench prints range_mv and sat; row offset_after_trim.
   * - 18
     - A high front end gain shrinks the node needed for a given step below the full code, so the steps
       fall toward full scale.
     - medium
     - The gain stays at 1.9 to 2.2 at every corner (sizing estimate), and the base is the smallest count
       that holds the node, with the drawn wiring, at three times the 15-unit full code.
     - offset bench lsb_min_mv and lsb_max_mv at every corner; own row trim_step.
   * - 19
     - A front end that needs most of the 150 ns to start draws its channel charge from BL0 and BL1 just
       before the first decision.
     - medium
     - The front end's bias is a poly resistor into a diode, with no start-up loop, and is on within a few
       ns of eval rising.
     - settle bench, settle.fe_r2_mv at the first decision; row settling.
   * - 20
     - Included limit files add up, so the offset rows could not leave the models configuration, and
       running the offset bench in both would add about an hour of CPU time.
     - medium
     - The offset rows sit in their own locked file, included by signoff/np_core.toml, where the offset
       bench runs once on the extracted core.
     - signoff lock; CI time in the README.
   * - 21
     - The stable bench compared each corner with the same process at 1.8 V and 27 C, while the
       specification counts bits that differ from their value at typical.
     - medium
     - The reference is the same mismatch sample at tt, 1.8 V and 27 C, simulated inside each run with
       the kit's typical models. The same-process figure is printed beside it.
     - stable bench, rows stable_response and stable_response_stretch.

Review of the built macro
-------------------------

With every row of the specification built, the macro was read again as netlists, benches and waveforms by
two readers with no part in it, one on the analog circuits and their benches, one on the model, the logic,
the flow and the records. Cases 26, 27 and 30 belong to the model and the flip figure, which came with the
cell of the next stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A read came one evaluation after both muxes moved. At ss_cold on the extracted core, with the muxes
       stepped through pairs 0 to 6 and the clock running, the difference the latch compares was up to
       2.5 mV from the same pair held, referred to the front end's input (1.5 mV at the input itself), while
       the settling row, with the muxes held, read 0.17 mV. No row judged it.
     - high
     - A read holds its pair for two cycles and takes dout at the second falling edge, so the bitlines and
       the front end's output have 148 ns after the mux move. The error at the read is then under 0.01 mV.
       A faster bitline would need the cell's current, and a smaller front-end pair would raise the raw
       offset that the range must cover, so the read's timing was changed instead. The cost, one bit every
       200 ns, is in the datasheet.
     - settle_pairs bench, own row pair_settling (0.1 mV, every corner); offset bench, own row
       pair_change (0.1 mV, every corner); macro bench reads with the two-cycle timing. Clean-clone CI run
       of 2026-12-25 on commit 6b304d3: 0.0068 and 0.03 mV at worst, both at ss_cold.
   * - 23
     - The three-column deck lumped each column's 14 idle cells into one np_cell with m=14, which ngspice
       drops on an own subcircuit in the kit's compatibility mode. Each bitline of the offset and stable
       decks and of the model's trim table was about 12 fF light.
     - high
     - The three-column deck instantiates whole np_column cells, every idle cell its own instance.
     - tests/test_decks.py fails on m= on an own subcircuit in any deck the project writes or keeps; the
       offset and stable figures taken again (README results, CI run of 2026-12-25 on commit 6b304d3).
   * - 24
     - The benches' trim search decided each bit on one evaluation, the one a just-switched unit disturbs,
       while np_ctrl takes the majority of 7. Near a boundary the bench could end on another code.
     - medium
     - nanoprint/sar.py is np_ctrl's search step for step, 7 votes a decision with no evaluation left out,
       and the offset and stable benches run it.
     - tests/test_sar.py runs np_ctrl in Icarus and sar.py on the same 107 decision sequences and compares
       code, sat and ready edge; rows offset_after_trim and stable_response.
   * - 25
     - The worst raw offset of 40 seeds was 9.82 mV at ss_cold against a range of 11 to 13.4 mV. The latch's
       cross-coupled devices were in no offset budget.
     - medium
     - Every front-end and latch device is in the offset budget of nanoprint/sizing.py, with weights
       measured on the schematic core. The cross-coupled nfets went from 1 x 0.15 to 2 x 0.5 um, and the
       worst raw offset of 40 seeds fell to about 5 mV at every corner.
     - offset bench, own row trim_range_margin (range less 1.5 times the raw offset, at least 0 mV, 40
       seeds, every corner; 2.75 mV at worst in the CI run of 2026-12-25 on commit 6b304d3). The share of dies that end at full scale comes from the model in the next
       stage.
   * - 26
     - The agreement figure is fitted on the data it judges. Fed the sample's own delvto, the model misses
       the transistors by 4.6 to 8.5 mV with 3 to 10 of 200 differences of the wrong sign.
     - high
     - The model takes the kit's draws. The kit's models that signoff loads draw one delvto a transistor, so
       each block carries its diode's and its switch's draw, and a map fitted on one nominal cell at each
       condition (the draws of its four transistors moved over a grid of 4 sigma) turns them into the
       block's threshold, current-factor and series shifts. These maps and curves are the corner's model
       view, made once by the fit bench and committed, as a model is delivered. The agreement bench reads the
       sample's draws and judges the view at the corner's own condition, at the ends 1.62 V -20 C and 1.98 V
       85 C and at 1.8 V 27 C.
     - row agreement: 0.37 mV at tt and ss_cold, 0.24 mV at ff_hot, worst of the conditions, with 0 or 1 of
       200 differences of the wrong sign (clean-clone CI run of 2026-12-25 on commit 963b514, schematic
       array); the planted faults nblock_rows_swapped and nblock_gate_tied fail it (20.1 to 32.3 mV and
       50.3 to 55.4 mV over the corners, the same run); tests/test_views.py fails on a view older than the
       cell's or the core's device lines.
   * - 27
     - The model's comparator draws its offset from the input pair alone, with one trim table for every
       condition, so its flips leave out the comparator's drift.
     - medium
     - The model's comparator draws every front-end and latch device from the kit's formula, weighted by its
       move of the flip point measured on the extracted core at the corner (model view), with the trim table
       and systematic offset of that corner. On a sample the same weights take the core's own draws, and the
       offset bench prints the model's offset before trim beside the measured one on each of its 40 seeds.
       The view's trim table and weights are those of the corner's own condition, so the model's residual
       does not move with supply and temperature as the transistors' does.
     - offset bench (model_before_error_mv: 0.055 to 0.083 mV rms and 0.25 mV at worst over 40 seeds at
       each corner, against a raw sigma of 2.0 mV, CI run on commit 963b514); stats bench
       (comparator_sigma_mv); stable bench (model_flip_pct on its own seeds)
   * - 28
     - Nothing tested the majority vote. With the vote replaced by the last decision alone, the controller
       bench read 0 failures.
     - medium
     - Stress cases invert the last 1 or 3 votes of every decision; benches/ctrl.py fails when fewer cases
       ran than the testbench declares.
     - row logic_bench with the planted fault tests/faults/vote_last_only.patch (10 failures on the patched
       copy, signoff sim of 2026-12-24); tests/test_ctrl.py +invert_last.
   * - 29
     - On a machine whose python3 is the system's, pip refuses to install into it, so .ci/run and the
       README's set-up stopped there.
     - medium
     - The Python packages go into an environment of the project's own in build/venv, and every bench runs
       its Python.
     - make setup, make test and make response with only the system directories on PATH and an empty HOME,
       and .ci/run up to its test command (runs of 2026-12-24).
   * - 30
     - No flip figure holds noise. At about 0.5 mV rms with the bitlines against a 23 mV difference sigma,
       about 1 % of bits differ between two reads under the same conditions.
     - medium
     - The stable bench runs .noise on its core deck at the condition, at the same process at 1.8 V 27 C and
       at typical, and prints as an estimate the mean probability that a read at the condition differs from
       the reference read, p = Pe (1 - Pc) + (1 - Pe) Pc with P = Phi(margin / noise). The noiseless figure
       stays the row's.
     - stable bench, noisy_flip_pct and noisy_flip_same_process_pct; the reliability bench (make reliability)
       gives the model's bit error rates with the same noise
   * - 31
     - Records that the files contradicted: the base unit count, the powerdown deck's comment on the
       selects, the pending powerdown reason, the row-line load, the noise figures, step ratio and gains
       across the documents, and a clipped run label on a plot.
     - low
     - Each record made true against its file and run. The powerdown deck drives sel_a0 and sel_b0 high as
       np_ctrl does with en low, the row-line load is taken from the switches' measured gate charge (about
       31 fF on a PWL line, 19 fF on an NWL line), and the plot label wraps.
     - reading

Review of the plan beyond the specification
-------------------------------------------

The plan's later stages (cell drift, a model on the kit's draws, noise in the flip figure, screened reads,
the drawn array with a header switch) were read by one reviewer with no part in them, with no simulation.
Cases 32 to 35 and 37 are built, as their rows say; case 36 waits for its stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 32
     - The drift estimate took the nBlock diode's sigma as 10.5 mV where the kit's law gives 22.0 mV. With
       the measured weights the drift sigma is 1.4 mV at tt and 2.6 mV at ss, and holding the weights costs
       difference sigma or current.
     - high
     - A sizing table of the two diodes before the cell changes: the weight table (tables/diodes.py, mismatch
       off) screens the pairs, and `make drift` takes the drift from 100 cells a pair with the kit's
       mismatch on, against the same process and against tt, into the committed cell drift table. np_cell
       now holds pfet 1.68 x 0.2 um and nfet 0.42 x 0.5 um: drift 0.47 mV and 0.67 mV against tt at a
       difference sigma of 12.2 mV. No pair holds the plan's 20 mV with 0.7 mV and 0.35 uA at ss_cold.
     - own row cell_drift (0.7 mV, every corner and end); the difference sigma stands on signoff/pending;
       design failures notes, Cell drift: the resize
   * - 33
     - A margin read is the first evaluation after a code move, where a unit just switched off still weighs
       about 0.16 of a unit, so a move of 3 codes shifts the flip point by 1.7 to 2.0 steps.
     - high
     - The moved code is held for one discarded evaluation before the margin read, and the returned code for
       one before the next plain read.
     - np_ctrl moves the code with the pair, so every read keeps its two-cycle shape and the evaluation after
       each move is discarded; the logic bench checks the code in each evaluation, with the planted fault
       margin_move_late; the macro bench reads challenge 0 with both margins on the transistors (own row
       margin_reads), and the stable bench enrols with the first evaluation after each move discarded
   * - 34
     - A margin of 3 steps does not cover its own budget of residual move, drift and noise, and a step count
       is no fixed margin while steps run 0.59 to 1.01 mV.
     - high
     - The budget in millivolts, M from the smallest step and the masked share at the largest.
     - nanoprint/margin.py: 5.18 mV, M = 10, about 59 % masked at a 1.0 mV step and the cell's 12.2 mV;
       np_ctrl's parameter follows it (tests/test_ctrl.py); own rows kept_flips and kept_share
   * - 35
     - Masking every bit whose margin read clipped masks a whole die once the code plus the margin passes
       full scale.
     - medium
     - Only the read that tests a bit masks it when it clipped, and the range holds the worst code plus M.
     - nanoprint/margin.py keeps a bit unless the read that tests it clipped; the logic bench's clip cases at
       both ends; the offset bench counts each die whose code plus M passes full scale (margin_clips) and
       the reliability bench the share of 10,000 searches
   * - 36
     - A header switch cannot bring the powered-down current with the controller under 100 nA, since the
       controller leaks 182 nA, and with the footers' driver behind the header the footers would float.
     - medium
     - The stretch row stays the analog part, the controller's leakage a separate estimate or behind the
       header with clamped outputs, and the footers' driver on the always-on supply.
     - not built yet, stage 7
   * - 37
     - The noise share was quoted as one noisy read against the noiseless sign, 0.7 %, where two noisy reads
       differ about 1.0 % of the time.
     - low
     - 1.0 % quoted.
     - stable bench noise estimate (the formula above)
