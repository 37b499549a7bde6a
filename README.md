# nanoprint-id

nanoprint-id is a physically unclonable identity macro for a battery power-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). A challenge turns on one pBlock row and one nBlock row of a 16 x 8 array of diode-connected cells, and each of the eight bitlines settles at its own divider voltage. Two 8:1 transmission-gate muxes bring bitlines k and k+1 to a static front end and a StrongARM latch, so the seven adjacent pairs give a 7-bit response. The front end keeps the latch's kickback off the bitlines, so calibration and a read see the same circuit. At start-up the controller trims the latch's offset with a sign bit and four binary weights of MIM units on its integrating nodes, with both muxes on one bitline.

```
 psel[15:0] ---> np_rowdrv ---> PWL[15:0] --+
 nsel_n[15:0] -> np_rowdrv ---> NWL[15:0] --+--> np_array (8 x np_column of 16 np_cell)
 eval ---------> np_rowdrv ---> footers ----+        | BL[7:0]
                                       +-------------+-------------+
                                       | np_mux8 A (BL[k])          | np_mux8 B (BL[k+1])
                                       v                            v
 eval -------------------------------> np_preamp (front end, on while eval is high)
                                       | fep                        | fen
                                       v                            v
                  trim_p[3:0] -> np_trim -> np_comparator <- np_trim <- trim_n[3:0]
                           clk ------------------^   | dout
                                                     v
                 np_ctrl (rtl/np_ctrl.sv): trim search, mux steering, ready, sat
```

np_cell and np_core (both muxes, the front end, the comparator and both trim arrays) are the leaf blocks. np_analog holds the array, the row drivers and the core. Every block is one SPICE subcircuit under `cells/`, with the reason for each size beside the device. `nanoprint/sizing.py` derives the sizes from the gm/ID and delay tables and the cell's weight table that `make tables` simulates in ngspice, and np_cell's diodes from the committed cell drift table that `make drift` simulates with the kit's mismatch on (pBlock 1.68 x 0.2 um, nBlock 0.42 x 0.5 um, for a drift of a difference of about 0.5 mV over supply and temperature at a difference sigma of 12 mV).

np_core is drawn by `layout/np_core.py` (`make layout`): Magic's generators draw each device and the script places and wires them as one block mirrored about the comparator's axis, with common-centroid input pairs and a ring of dummy MIM units around each trim array. It measures 119.4 x 148.5 um. Every row that involves np_core is judged on its extracted netlist.

![np_core layout](doc/np_core_layout.png)

## Results

The figures come from the `.ci/run` run of 2026-12-25 on a clean clone of commit 963b514 on this machine, with an empty HOME, unless a row says otherwise. It ended SIGNOFF PASS on the macro's configuration, with every planted fault caught, and SIGNOFF OPEN on the core's, whose two failing rows stand on `signoff/pending`. The rows of the screened reads and the controller's rows come from the clean-clone run on commit b9801b1, which added them: SIGNOFF OPEN on the macro's configuration, open only on kept_share, and on the core's as before, with the other figures unchanged, in 50 minutes 40 seconds (391 minutes of CPU). It took 45 minutes 53 seconds on 8 cores and 332 minutes of CPU, over the 30 minutes aimed at; half of the CPU time is the offset bench's 120 runs (design failures notes, CI time: a looser tolerance for the trim decks). In the rows of np_core's configuration (marked extracted core) the whole core is its extracted layout. In the other rows (marked macro) np_core is extracted and the array, the row drivers and the controller's output cells are schematic. Rows marked unmet are on `signoff/pending` with their reason.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| response_tt | 0 bits | 0 bits | tt, 2 seeds | macro | met |
| response | 0 bits | 0 bits | every corner, 2 seeds | macro | met |
| startup_time | 8 us | 3.85 us | every corner | macro | met |
| startup_response | 0 bits | 0 bits | every corner, 2 seeds | macro | met |
| stable_response | 10 % | 2.5 % | ss_cold, -20 C, 1.98 V | macro | met |
| stable_response_stretch | 5 % | 2.5 % | ss_cold, -20 C, 1.98 V | macro | met |
| cell_drift (own) | 0.7 mV | 0.568 mV | ss_cold, -20 C, 1.62 V, 3 seeds | macro | met |
| kept_flips (own) | 0 bits | 0 bits | every corner and condition, 3 seeds | macro | met |
| kept_share (own) | at least 80 % | 54.5 % | ss_cold, 3 seeds | macro | unmet |
| margin_reads (own) | 0 bits | 0 bits | every corner, 2 seeds | macro | met |
| settling | 1 mV | 0.21 mV | ss_cold, 2 seeds | macro | met |
| pair_settling (own) | 0.1 mV | 0.0105 mV | ss_cold, 2 seeds | macro | met |
| power | 100 uA | 52.1 uA | tt | macro | met |
| powerdown (stretch) | 100 nA | 136 nA | ff_hot, 85 C | macro | unmet |
| offset_after_trim | 2 mV | 0.79 mV | ss_cold, 40 seeds | extracted core | met |
| offset_before_trim (reported) | none | 5.11 mV | ss_cold, 40 seeds | extracted core | reported |
| trim_range_margin (own) | at least 0 mV | 2.64 mV | ff_hot, 40 seeds | extracted core | met |
| trim_step (own) | at most 1.0 mV | 0.90 mV | ss_cold, 40 seeds | extracted core | met |
| trim_step_smallest (own) | at least 0.6 mV | 0.558 mV | ff_hot, 40 seeds | extracted core | unmet |
| trim_step_largest (own) | at most 1.0 mV | 1.0025 mV | ss_cold, 40 seeds | extracted core | unmet |
| decision_time (own) | 25 ns | 14.4 ns | ss_cold, 40 seeds | extracted core | met |
| undecided_reads (own) | 0 reads | 0 reads | every corner, 40 seeds | extracted core | met |
| decision_memory (own) | 0.1 mV | 0.09 mV | ss_cold, 40 seeds | extracted core | met |
| pair_change (own) | 0.1 mV | 0.05 mV | ss_cold, 40 seeds | extracted core | met |
| response_late (own) | 0 bits | 0 bits | every corner, 2 seeds | macro | met |
| startup_late (own) | 8 us | 3.80 us | every corner, 2 seeds | macro | met |
| uniformity | 45 to 55 % | 49.96 % | every corner, 64 instances | model | met |
| uniqueness | 45 to 55 % | 49.84 % | every corner, 64 instances | model | met |
| agreement | 1.5 mV | 0.37 mV | ss_cold, 1.62 V, -20 C, 2 seeds | model view against macro | met |
| logic_bench | 0 checks | 0 | 34 cases | np_ctrl around the model | met |
| logic_reset | 0 bits | 0 | reset test | np_ctrl, Icarus | met |
| flow_routed | 0 markers | 0 | after detailed routing | np_ctrl, OpenROAD flow | met |
| flow_slack_slow | at least 0 ns | 0.828 ns | slow Liberty, 5 % derate | np_ctrl, OpenROAD flow | met |
| flow_slack_fast | at least 0 ns | 0.212 ns | fast Liberty, 5 % derate | np_ctrl, OpenROAD flow | met |

Every locked row is met at every corner, and so is the stable stretch row. Three own rows and one stretch row are not:

- The smallest single trim step is 0.558 mV at ff_hot, against at least 0.6 mV; 22 of the 40 ff_hot seeds and one tt seed (0.594 mV) read under 0.6 mV, against 15 and one before np_cell was resized, which moved the bitlines that feed the front end. The largest is 1.0025 mV, the first step of a sign at ss_cold on seed 33, against at most 1.0 mV; the other 119 runs read at most 1.0 mV. The mean step at ss_cold is about 1.25 times the one at ff_hot, because the front end's gain follows the supply and the MIM units follow the cap corner, and the first step of a sign is about 1.2 times its last (design failures notes, Trim step window at the two ends of the corners). The steps are read to 0.005 mV.
- The powered-down current reaches 136 nA at ff_hot and 85 C, drawn by the array and the row drivers.
- The enrolment keeps 54.5 to 68 % of the bits, against at least 80 %: the margin budget of 5.18 mV (M = 10 steps) is large against the cell's difference sigma of 12.2 mV. No kept bit differs from its enrolment at any corner or condition (design failures notes, Screened reads: the share kept).

np_cell was resized for the bit-flip rate at the ends of the supply and temperature ranges. Its pBlock diode is 1.68 x 0.2 um and its nBlock diode 0.42 x 0.5 um, chosen on the cell drift table (`make drift`) for the least drift against tt per difference sigma. The stable bench reads a drift of the 200 adjacent differences of at most 0.568 mV (own row cell_drift, 0.7 mV), and the stable response at most 2.5 % against typical, where the earlier cell read 4.5 %. The difference sigma fell from about 20 mV to 12.2 mV, under the plan's 20 mV, and the bitlines alone still flip up to 2.0 % against the same process, over the plan's 1 %; both stand on the pending list (design failures notes, Cell drift: the resize). With the .noise estimate of np_core at both ends (0.42 to 0.59 mV rms), the stable bench puts the share of reads that differ from the reference read at 1.3 to 3.0 %, an estimate beside the noiseless figure.

A read holds its pair for two cycles. At the first rising edge after a pair change the difference the latch compares is still up to 2.7 mV from its settled value at ss_cold (referred to the front end's input), and at the second at most 0.011 mV (settle_pairs bench). The offset bench's read after a pair change from an earlier pair at its bitlines' real levels moves the flip point by at most 0.05 mV, read in bisection steps of 0.02 mV. The worst raw offset of 40 seeds is 4.9 to 5.1 mV at the three corners, after the latch's cross-coupled nfets went from 1 x 0.15 to 2 x 0.5 um on an offset budget that counts every front-end and latch device (`make sizing`). The resized latch was looked at in its waveforms at ss_cold on seed 2 of the offset deck (extracted core, driven by hand on 2026-12-25) through the controller's search, reads at 0.1 mV either side of the trimmed flip point and a pair change from bitline 2 and back, with the clock running: the latch decides and its outputs return to vdd in every period, the integrating nodes reset within the low phase, and the front end's output is back at its level before the next rising edge after the kick of each falling edge and of each select's edge.

The comparator's input noise, an estimate from .noise, is 0.37 to 0.41 mV for the core and 0.46 to 0.52 mV with the two bitlines over the three corners (noise bench, extracted core, `signoff sim` by `make datasheet` in the clean clone of commit a4e7eda), above the plan's budget of 0.3 mV. It is on the pending list too. With it the model gives a bit error rate of a plain read of 1.15 % at 1.8 V, 27 C and up to 1.59 % at the ends of the ranges, and 0.6 to 1.3 % for a majority of 5 reads, over 64 instances and every challenge at each corner; no search of 10,000 ends at full scale (`make reliability` on commit a4e7eda, model figures with an estimated noise). doc/datasheet.rst has the figures with their plots, the cell's drift and weights, the controller's current from the flow's power report, and the model's flip share against the transistors'.

The model is judged as delivered: its committed view of each corner against the transistors. The agreement figure is 0.22 to 0.37 mV over the corners and their conditions, with 0 or 1 of 200 differences of the wrong sign, and the two planted circuit faults take it to 50 to 55 mV (nBlock gate tied) and 20 to 32 mV (row lines swapped). On the offset bench's 40 seeds at each corner the model's offset before trim, from each sample's own draws of the extracted core, meets the measured one to 0.055 to 0.083 mV rms and 0.25 mV at worst, against a sigma of 2.0 mV. On the stable bench's own seeds the model's bitlines change sign on the same share of bits as the transistors' in 29 of 36 runs and within 0.5 % in the rest.

Screened reads use the calibrated comparator to measure a bit's margin. np_ctrl's margin[1:0] moves the trim code M = 10 steps up or down for one read, with clip raised where it would leave the range. A die enrols once at 1.8 V and 27 C, keeps each bit whose read toward the other sign agrees, and the host stores 7 mask bits a challenge as helper data. The macro bench reads challenge 0 with both margins on the transistors (own row margin_reads), and the stable bench enrols each die and counts its kept bits at every condition (own rows kept_flips and kept_share). The budget's margin of 5.18 mV masks about half the bits against the cell's 12.2 mV difference sigma, so the share kept misses its 80 % and stands on the pending list; the model puts the error rate of a kept bit far under 1e-6 (doc/datasheet.rst, Screened reads).

The crossings of the ranges were run once outside CI, before the changes above, and are recorded in doc/crossings.rst. No block stopped working there.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, one domain |
| clk | in | 10 MHz; the comparator evaluates while clk is high |
| rst_n | in | controller reset, active low |
| en | in | changes on a rising edge; high starts and holds calibration |
| eval | in | changes on a falling edge; high while a challenge is applied, low discharges the bitlines |
| psel[15:0], nsel_n[15:0] | in | pBlock row (active high) and nBlock row (active low), one-hot, change on a falling edge |
| pair[2:0] | in | changes on a rising edge; pair k for a read, 7 keeps the last selection |
| dout | out | 1 when BL[k] is above BL[k+1] after the trimmed offset, held while clk is low |
| ready, sat | out | calibration done; the search ended at full scale |
| trim[4:0] | out | sign and magnitude of the trim code |
| margin[1:0] | in | changes on a rising edge with pair; 01 reads with the code moved M steps up, 10 down, 00 and 11 plain |
| clip | out | the moved code would have left -15 to 15 and was held at full scale |

With eval already high, ready rises on the 38th falling edge after the one that captures en (3.8 us at 10 MHz). A read holds each pair for two cycles and takes dout at the second falling edge, because after a pair change the bitlines and the front end need more than the 48 ns before the next evaluation at ss_cold. A response of seven bits takes 14 cycles, starting two cycles after eval rises.

## Getting started

Two commands set up a fresh machine and run the work:

```
make response    # trim code and the 7-bit responses of the die with seed 1, tt, transistor macro bench
make check       # what CI runs: tables, controller, pytest, signoff run, pending list
```

Both first make the project's own Python environment in `build/venv` with `python3 -m venv` and install the packages of `requirements.txt` into it, because Debian's python3 refuses pip installs. The Makefile, pytest and the benches that signoff starts all run that environment's Python, because the Makefile puts its folder first on PATH for signoff. `make PYTHON=...` names another Python instead. `.ci/run` also installs `make`, `patch` and `python3-venv` from Debian, then calls `make setup` and `make check`. The d_cosim runs need Icarus 13 from `/usr/local/bin` ahead of `/usr/bin` on PATH.

The project needs `signoff`, the group's sign-off tool, which judges every row of the specification from the benches under `benches/`. Its configurations are `signoff/nanoprint.toml` (the whole macro) and `signoff/np_core.toml` (the drawn core, with the residual offset rows, DRC, LVS and the planted layout fault), each of which includes its locked limits. `make check` runs both. Only a run that ends in SIGNOFF PASS is signed off. At present the macro's run ends in SIGNOFF PASS and the core's in SIGNOFF OPEN, with every failing item on `signoff/pending`.

`make sizing` prints the sizes with the cell's weight table. `make drift` runs 100 cells of each diode pair that the weight table leaves, with the kit's mismatch on, at the three processes (outside CI, about 3 minutes on 5 cores), and writes the committed cell drift table `tables/cell_drift.csv`, from which the sizing chooses np_cell's diodes. `make layout` draws np_core, `make layout-png` renews its picture, and `make crossings` runs the crossings of the ranges (about 25 minutes on 8 cores). `make datasheet RUN="..."` runs the fit and noise benches, which judge no row, at every corner with `signoff sim`, and renews the datasheet's plots from them and from the signoff run in `build/signoff`, with RUN naming that run on each plot.

The model (`model/np_model.sv`) runs in Icarus. Each block carries the kit's delvto draws of its diode and its switch, and a map fitted at each supply and temperature on one np_cell with the mismatch off turns them into the block's threshold, current-factor and series shifts. These maps, the block curves, the core's trim table and the offset weight of each front-end and latch device pair, measured on the extracted core, make the model's view of a corner: `make model-views` runs the fit bench at every corner (outside CI, about 4 minutes on 3 cores) and writes the generated files `tables/model/<corner>.json`, and a test fails when np_cell's or np_core's device lines have changed since. `benches/agree.py` reads each array transistor's draw from its sample and judges the corner's view against the transistors at the corner's own condition, at 1.62 V -20 C, 1.98 V 85 C and 1.8 V 27 C. The offset bench prints the model's offset before trim beside the measured one on each seed, from the core's own draws, and the stable bench runs the model on its own sample beside the transistors. `benches/stats.py` draws 64 instances for the statistics rows, each with its array and its comparator drawn from the kit's formulas, and `make reliability` runs `benches/reliability.py` at every corner (outside CI, about 12 minutes on 3 cores) for the model's bit error rates with the .noise estimate and the share of searches that end at full scale over 10,000 comparators. Two planted circuit faults guard the model: one ties the nBlock diode's gate to its source, and one swaps the nBlock row lines of two cells in np_column, which the transistors do not notice; the agreement figure catches both. `benches/ctrl.py` runs the controller's bench around the model and its reset test, and `flow/run.sh` takes np_ctrl through the stock OpenROAD flow for sky130hd into the run folder.

`.ci/run` took 50 minutes 40 seconds on the 8 cores of this machine (391 minutes of CPU) on a clean clone of commit b9801b1, with the margin reads in the macro bench and the enrolment in the stable bench, and 45 minutes 53 seconds (332 minutes of CPU) on commit 963b514. The model's fits and the statistics bench's trim table left CI for the committed model views there, which by the logs of the run on commit b8c988e saves about 30 minutes of CPU; the rest of the drop was not traced, and other jobs shared the machine during some of the earlier runs. It took 67 minutes 12 seconds (517 minutes of CPU) on commit a4e7eda and 77 minutes 6 seconds (593 minutes of CPU) on commit b8c988e, with the stable bench's three .noise runs, the agreement bench's three conditions and a fifth planted fault, and before that 47 minutes 46 seconds (365 minutes of CPU) on a clean clone of commit 6b304d3 and 45 minutes 16 seconds (351 minutes of CPU) on commit 84a409e, against 54 minutes 6 seconds (418 minutes of CPU) on commit 427ad0e, 69 minutes (439 minutes of CPU, with another job on 4 of the cores for a while) on commit 3a0da2c, and 27 minutes 27 seconds (195 minutes of CPU) on commit cf23295, before the reads as in use. That is still over the plan's 30 minutes. The reads as in use cost it: the three-column deck's whole columns make each evaluation of the offset and stable benches 1.8 times as long (their 45 idle cells carry half of the deck's transistors), each trim search takes 35 evaluations, the offset bench reads two pair changes, and the macro benches read two cycles a bit. Two savings bought part of it back: a 4 ns largest step in the trim benches, and first strides sized to each guess so that an offset run takes 115 to 124 evaluations in place of 127 to 130 while its steps are read four times as finely. Looser solver tolerances (trtol 20 or reltol 3e-5) would save another quarter of the time but move the flip points twice as far from a fine reference, and reltol 1e-4 would save a third but moved the pair-change and memory figures by 0.04 mV; neither was taken while the largest trim step stands at its limit (design failures notes, CI time with the reads as in use, and CI time: a looser tolerance for the trim decks). `make check` runs the two configurations side by side; an offset run takes 1.2 to 1.5 minutes alone, and the benches' limit of 30 minutes leaves room for the cores being shared.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block |
| benches/ | ngspice decks, the command benches and the controller's SystemVerilog benches; `macro.sp` and `macro_late.sp` are written by `nanoprint/macro.py` |
| rtl/ | np_ctrl and its d_cosim wrapper |
| model/ | the real-number model and its batch runner |
| flow/ | the OpenROAD flow's configuration, constraints and script for np_ctrl |
| nanoprint/ | sizing, measurement, macro timeline, the trim-search driver, the model's fit and its views |
| tables/ | gm/ID and delay table generator and reader, the cell drift table and the model views (generated, committed) |
| layout/ | the layout script of np_core and its picture |
| crossings/ | the configuration of `make crossings`, kept outside signoff/ |
| tests/ | pytest, its cases and the planted faults |
| doc/ | datasheet and its plot script, design review, design failures, crossings and the layout picture |
