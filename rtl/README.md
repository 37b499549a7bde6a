# np_ctrl

np_ctrl trims the offset of the StrongARM comparator at start-up and then steers the two 8:1 bitline muxes for reads. The trim is a sign and a 4-bit magnitude found by a successive-approximation search, with a majority of 7 comparator decisions behind every step. For a margin read it moves the trim code by M steps, which moves the flip point by about M steps, so the host can tell how far a bit lies from it. The block is plain SystemVerilog (`rtl/np_ctrl.sv`) and is simulated inside ngspice through d_cosim and Icarus Verilog.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz, the comparator evaluates while clk is high |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | starts and holds calibration, changed by the host after a rising edge |
| eval | in | 1 | high while a challenge is applied, changed by the host after a falling edge |
| pair | in | 3 | column pair k (0 to 6) for a read, 7 keeps the last selection |
| dout | in | 1 | comparator decision, 1 when BL[k] is above BL[k+1] after the offset |
| margin | in | 2 | changed by the host after a rising edge, with pair (00 plain, 01 code moved M steps up, 10 moved M steps down, 11 as 00) |
| ready | out | 1 | calibration done |
| sat | out | 1 | search ended at magnitude 15, the offset may be beyond the trim range |
| trim | out | 5 | {sign, magnitude[3:0]} |
| sel_a | out | 8 | one-hot select of mux A (bitline k) |
| sel_b | out | 8 | one-hot select of mux B (bitline k+1) |
| trim_p | out | 4 | magnitude on the input A side, zero unless sign is 1 |
| trim_n | out | 4 | magnitude on the input B side, zero unless sign is 0 |
| clip | out | 1 | the moved code would leave -15 to 15 and is held at full scale |

| Parameter | Default | Function |
|---|---|---|
| M | 10 | margin move in trim steps, 1 to 15; the margin budget in nanoprint/margin.py sets it |

M is set in one place, the default in `rtl/np_ctrl.sv`. The d_cosim wrapper and the logic bench do not override it (the bench reads it from the instance), and the unit tests read the default from the source. A value outside 1 to 15 stops elaboration in Icarus and in Yosys.

## Clocking

Every register is clocked on the falling edge of clk, where dout is valid and held. The one exception is eval, which is sampled by a single rising-edge flop (eval_q). The host moves eval a few ns after the falling edge, so a falling-edge sample could race and different flops could disagree. Nothing else reads the raw eval input.

A trim code written at falling edge F(n) is evaluated by the comparator from R(n+1) and its decision is taken at F(n+1). The seven votes for a code are therefore the seven falling edges after the one that wrote it, and the edge that writes a new code still counts the last vote of the old one.

## Calibration

We keep both muxes on bitline 0 while calibrating, so the comparator only sees its own offset. With rst_n high, en low holds the block idle (code 0, ready and sat low, both selects at 8'b00000001). The falling edge that first sees en high is the capture edge C, and the schedule below counts falling edges after it.

| Edges after C | Step |
|---|---|
| 1 to 3 | settle, eval_q must be high on all three |
| 4 to 10 | sign = majority of 7 decisions at code 0 |
| 11 to 17 | bit 3 under test |
| 18 to 24 | bit 2 under test |
| 25 to 31 | bit 1 under test |
| 32 to 38 | bit 0 under test, ready and sat rise at edge 38 |

- A bit is set when its window opens and is cleared at the end of the window if the majority of its 7 decisions differs from the sign. The search keeps the largest magnitude that does not flip the decision.
- With sign = 1 (input A wins at equal inputs) the magnitude goes to trim_p to slow A. With sign = 0 it goes to trim_n.
- sat is set with ready when the final magnitude is 15.
- eval_q low during the settle count restarts the count. eval_q low during the search returns to settling with the code cleared, so ready rises 38 edges after the last edge that saw eval_q low.

## Read

After ready, a pair k presented after rising edge R(n) is registered at F(n), which sets sel_a = 1 << k and sel_b = 1 << (k+1). The comparator evaluates from R(n+1), but the host keeps the pair for a second cycle and takes dout at F(n+2). At ss_cold the first evaluation after a pair change still sees up to 2.5 mV of the step at the front end's output, referred to its input, and the second one under 0.01 mV (settle_pairs bench, extracted core). The controller does not count the wait, since only the host knows when it reads. Pair 7 leaves both selects as they are, and the first read after ready starts with both muxes still on bitline 0. ready, sat and trim hold while en stays high, whatever eval does, and en low returns the block to idle at the next falling edge.

## Margin read

The signed code t is +magnitude with sign 1 (on trim_p) and -magnitude with sign 0 (on trim_n), -15 to 15. Margin 01 puts t + M on trim_p and trim_n, and 10 puts t - M, crossing to the other side where the sum passes zero. trim keeps t. A sum beyond 15 or -15 is held there and clip is raised with it. A 1 is tested by the read moved up and a 0 by the read moved down, and the host masks a bit whose testing read clipped.

margin is registered at the same falling edges as pair. A trim unit just switched off still weighs about 0.16 of a unit in the next evaluation, so a margin read keeps the two-cycle shape of a plain read, and the evaluation after every move of the code is discarded. The table follows a margin read of pair k presented at R(n) and a plain read presented at R(n+2).

| Edge | Host | trim_p and trim_n | clip | dout |
|---|---|---|---|---|
| R(n) | presents pair k and margin 01 or 10 | t | low | |
| F(n) | | moved to t + M or t - M, with the selects | set if the move clipped | |
| R(n+1) to F(n+1) | holds pair and margin | moved code evaluated | held | discarded at F(n+1) |
| R(n+2) | presents the next pair with margin 00 | moved code evaluated (the margin read) | held | |
| F(n+2) | takes dout and clip | returned to t | low | margin read valid |
| R(n+3) to F(n+3) | holds pair and margin | returned code evaluated | low | discarded at F(n+3) |
| R(n+4) to F(n+4) | takes dout at F(n+4) | t evaluated | low | plain read valid |

- The code moves and returns only at falling edges, so it is steady through every evaluation.
- clip is valid from F(n) to F(n+2) and is taken with dout at F(n+2), before the edge moves it.
- The controller counts no cycles. The code follows the margin registered at each falling edge after ready, so the hold and the discarded evaluations come from the host keeping each read for two cycles. Consecutive margin reads in one direction keep the code moved, and a change from 01 to 10 moves it by 2M at one edge, after which the first evaluation is discarded as usual.
- Before ready, margin is ignored as pair is. A request held through the search acts at the first falling edge after ready (edge 39 after C), together with the pair. en low or rst_n low returns code 0 and clip low, and a request still held after the next search acts again after its ready.

## Registers

| Register | Clock | Function |
|---|---|---|
| eval_q | rising | sampled eval |
| state | falling | idle, settle, sign, search, done |
| count | falling | edges in the current step |
| ones | falling | decisions of 1 in the current step |
| probe | falling | one-hot magnitude bit under test |
| sign, magnitude | falling | trim code |
| ready, sat | falling | status |
| sel_a, sel_b | falling | mux selects |
| trim_p, trim_n | falling | trim capacitor controls, the moved code in a margin read |
| clip | falling | margin move held at full scale |

## Cosimulation

`rtl/np_ctrl_cosim.sv` wraps np_ctrl with one input vector and one output vector for the XSPICE d_cosim model. d_cosim maps the first node of an instance vector to the MSB of the port, so the nodes are listed on the A line in the order below.

| Node | in_bus bit | Signal |
|---|---|---|
| 1 | 9 | clk |
| 2 | 8 | rst_n |
| 3 | 7 | en |
| 4 | 6 | eval |
| 5 to 7 | 5 to 3 | pair[2] to pair[0] |
| 8 | 2 | dout |
| 9 to 10 | 1 to 0 | margin[1] to margin[0] |

| Node | out_bus bit | Signal |
|---|---|---|
| 1 | 31 | ready |
| 2 | 30 | sat |
| 3 to 7 | 29 to 25 | trim[4] to trim[0] |
| 8 to 15 | 24 to 17 | sel_a[7] to sel_a[0] |
| 16 to 23 | 16 to 9 | sel_b[7] to sel_b[0] |
| 24 to 27 | 8 to 5 | trim_p[3] to trim_p[0] |
| 28 to 31 | 4 to 1 | trim_n[3] to trim_n[0] |
| 32 | 0 | clip |

The model and instance lines, with ngspice started from the project root:

```spice
.model np_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/np_ctrl_cosim.vvp"]

actrl [clk rst_n en eval pair2 pair1 pair0 dout margin1 margin0]
+ [ready sat trim4 trim3 trim2 trim1 trim0
+  sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0
+  sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0
+  trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 clip] np_ctrl
```

The transistor macro benches make plain reads only, so they tie margin to 00 through the input bridge and leave clip on its digital node.

Note that the adc_bridge in front of the inputs should have in_low and in_high a few mV apart around vdd/2. A wider band gives an unknown level on the clock edge, and the falling-edge process then runs twice. Even a 2 mV band can catch one time point of an edge, so the wrapper keeps clk at its last known level while the bridge reports x. The other inputs pass unchanged, so an undecided dout still reaches np_ctrl as x. This filter is part of the simulation harness only; synthesis reads `rtl/np_ctrl.sv` alone.

## Build and test

`make -f mk/rtl.mk rtl` compiles the wrapper with `iverilog -g2012` into `build/rtl/np_ctrl_cosim.vvp`. The file must come from the same Icarus release as the `libvvp.so` that ngspice loads (13.0 in `/usr/local/lib/ngspice`). A file from another release is refused at load time, so check which iverilog comes first on PATH. RTL_BUILD moves the output folder.

`pytest tests/test_ctrl.py` runs the testbench `tests/cases/ctrl_tb.sv` scenario by scenario, a Yosys read_slang synthesis with a latch check, and the ngspice smoke deck `tests/cases/ctrl_cosim_smoke.sp`. The testbench comparator forms its decision at the rising edge from the code and selects present then, and holds it through the low phase. Two fault modes show that the checks have teeth:

- `+stress` inverts votes 2 to 4 of every 7-vote window, counted from 1,, so a controller that takes one vote from the neighbouring code loses the majority. At an offset of 5.5 steps the decisions alternate from step to step, and `+late_vote` (the controller sees the previous cycle's decision) then ends on the wrong code.
- `+invert_last` inverts votes 5 to 7 of every window, counted from 1, so only a controller that takes the majority of all seven still ends on the right code. A patched copy that takes the last vote alone fails these cases, and the logic bench (`benches/ctrl_tb.sv`) has the same stress cases, which its planted fault `tests/faults/vote_last_only.patch` must fail.
- `+slip` presents every pair one cycle late. The bitlines alternate high and low by 40 steps, so each read of a burst returns the opposite decision.

The margin scenarios check the code of each margin request at both evaluations of a read, clip and the decision against a move computed in Python, a request held through the search, and copies of np_ctrl with M at 1 and 15. Copies with M at 0 and 16 must be refused. The smoke deck moves code 13 up and down after ready.

## Margin cases of the logic bench

The logic bench (`benches/ctrl_tb.sv`) reads in two-cycle slots in its margin cases and checks the code on trim_p and trim_n at every evaluation, the discarded ones included, clip at each edge, and the decision taken at the second edge. The model settles at once, so in these cases an evaluation whose selects or code changed at the falling edge before it gives dout x, and a read that takes it fails. Every output is also checked to stay still while clk is high. The cases calibrate half a step from a flip point, so a read with both muxes still on bitline 0 gives the sign when plain, 0 moved up and 1 moved down, at any M. Reads of a bitline pair differ by 40 to 80 mV in the model and check the selection and timing.

| Case | What it covers |
|---|---|
| margin_plain | margin 00 and 11 in two-cycle slots, then one-cycle reads with 11 |
| margin_up, margin_down | moves from codes 3 and -3, and from -(M+1)/2 and (M+1)/2 across zero |
| margin_clip_top, margin_clip_bottom | a code near full scale (13 at M of 3 and more) and full scale, each sign, clipped one way and not the other |
| margin_full_scale_boundary | moves that land on full scale and one step past it |
| margin_during_calibration | margin changed at every rising edge of the search, a request and a pair held through ready |
| margin_eval_restart | eval falls at edge 20 of the search with a request held |
| margin_en_restart | en falls during a margin read and rises with the request held |
| margin_reset | rst_n falls while a clipped margin read is evaluated |

The planted fault `tests/faults/margin_move_late.patch` moves the code one falling edge after the request is registered. Every margin case that moves the code must then fail, and the other cases pass.

`pytest tests/test_sar.py` feeds the same sequences of comparator decisions to np_ctrl in Icarus (`tests/cases/sar_sequence_tb.sv`) and to `nanoprint/sar.py`, the copy of the search that the transistor benches run, and checks that both end on the same code, sat and ready edge.
