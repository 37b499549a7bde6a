# np_ctrl

np_ctrl trims the offset of the StrongARM comparator at start-up and then steers the two 8:1 bitline muxes for reads. The trim is a sign and a 4-bit magnitude found by a successive-approximation search, with a majority of 7 comparator decisions behind every step. The block is plain SystemVerilog (`rtl/np_ctrl.sv`) and is simulated inside ngspice through d_cosim and Icarus Verilog.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz, the comparator evaluates while clk is high |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | starts and holds calibration, changed by the host after a rising edge |
| eval | in | 1 | high while a challenge is applied, changed by the host after a falling edge |
| pair | in | 3 | column pair k (0 to 6) for a read, 7 keeps the last selection |
| dout | in | 1 | comparator decision, 1 when BL[k] is above BL[k+1] after the offset |
| ready | out | 1 | calibration done |
| sat | out | 1 | search ended at magnitude 15, the offset may be beyond the trim range |
| trim | out | 5 | {sign, magnitude[3:0]} |
| sel_a | out | 8 | one-hot select of mux A (bitline k) |
| sel_b | out | 8 | one-hot select of mux B (bitline k+1) |
| trim_p | out | 4 | magnitude on the input A side, zero unless sign is 1 |
| trim_n | out | 4 | magnitude on the input B side, zero unless sign is 0 |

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
| trim_p, trim_n | falling | trim capacitor controls |

## Cosimulation

`rtl/np_ctrl_cosim.sv` wraps np_ctrl with one input vector and one output vector for the XSPICE d_cosim model. d_cosim maps the first node of an instance vector to the MSB of the port, so the nodes are listed on the A line in the order below.

| Node | in_bus bit | Signal |
|---|---|---|
| 1 | 7 | clk |
| 2 | 6 | rst_n |
| 3 | 5 | en |
| 4 | 4 | eval |
| 5 to 7 | 3 to 1 | pair[2] to pair[0] |
| 8 | 0 | dout |

| Node | out_bus bit | Signal |
|---|---|---|
| 1 | 30 | ready |
| 2 | 29 | sat |
| 3 to 7 | 28 to 24 | trim[4] to trim[0] |
| 8 to 15 | 23 to 16 | sel_a[7] to sel_a[0] |
| 16 to 23 | 15 to 8 | sel_b[7] to sel_b[0] |
| 24 to 27 | 7 to 4 | trim_p[3] to trim_p[0] |
| 28 to 31 | 3 to 0 | trim_n[3] to trim_n[0] |

The model and instance lines, with ngspice started from the project root:

```spice
.model np_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/np_ctrl_cosim.vvp"]

actrl [clk rst_n en eval pair2 pair1 pair0 dout]
+ [ready sat trim4 trim3 trim2 trim1 trim0
+  sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0
+  sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0
+  trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0] np_ctrl
```

Note that the adc_bridge in front of the inputs should have in_low and in_high a few mV apart around vdd/2. A wider band gives an unknown level on the clock edge, and the falling-edge process then runs twice. Even a 2 mV band can catch one time point of an edge, so the wrapper keeps clk at its last known level while the bridge reports x. The other inputs pass unchanged, so an undecided dout still reaches np_ctrl as x. This filter is part of the simulation harness only; synthesis reads `rtl/np_ctrl.sv` alone.

## Build and test

`make -f mk/rtl.mk rtl` compiles the wrapper with `iverilog -g2012` into `build/rtl/np_ctrl_cosim.vvp`. The file must come from the same Icarus release as the `libvvp.so` that ngspice loads (13.0 in `/usr/local/lib/ngspice`). A file from another release is refused at load time, so check which iverilog comes first on PATH. RTL_BUILD moves the output folder.

`pytest tests/test_ctrl.py` runs the testbench `tests/cases/ctrl_tb.sv` scenario by scenario, a Yosys read_slang synthesis with a latch check, and the ngspice smoke deck `tests/cases/ctrl_cosim_smoke.sp`. The testbench comparator forms its decision at the rising edge from the code and selects present then, and holds it through the low phase. Two fault modes show that the checks have teeth:

- `+stress` inverts votes 2 to 4 of every 7-vote window, counted from 1,, so a controller that takes one vote from the neighbouring code loses the majority. At an offset of 5.5 steps the decisions alternate from step to step, and `+late_vote` (the controller sees the previous cycle's decision) then ends on the wrong code.
- `+invert_last` inverts votes 5 to 7 of every window, counted from 1, so only a controller that takes the majority of all seven still ends on the right code. A patched copy that takes the last vote alone fails these cases, and the logic bench (`benches/ctrl_tb.sv`) has the same stress cases, which its planted fault `tests/faults/vote_last_only.patch` must fail.
- `+slip` presents every pair one cycle late. The bitlines alternate high and low by 40 steps, so each read of a burst returns the opposite decision.

`pytest tests/test_sar.py` feeds the same sequences of comparator decisions to np_ctrl in Icarus (`tests/cases/sar_sequence_tb.sv`) and to `nanoprint/sar.py`, the copy of the search that the transistor benches run, and checks that both end on the same code, sat and ready edge.
