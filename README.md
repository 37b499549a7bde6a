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

np_cell and np_core (both muxes, the front end, the comparator and both trim arrays) are the leaf blocks. np_analog holds the array, the row drivers and the core. Every block is one SPICE subcircuit under `cells/`, with the reason for each size beside the device. `nanoprint/sizing.py` derives the sizes from the gm/ID and delay tables that `make tables` simulates in ngspice.

np_core is drawn by `layout/np_core.py` (`make layout`): Magic's generators draw each device and the script places and wires them as one block mirrored about the comparator's axis, with common-centroid input pairs and a ring of dummy MIM units around each trim array. It measures 119.4 x 148.5 um. Every row that involves np_core is judged on its extracted netlist.

![np_core layout](doc/np_core_layout.png)

## Results

All figures are from the schematic (no layout is drawn yet), from the `.ci/run` run of 2026-12-23 on a clean clone of commit ca33b1d on this machine. Rows marked unmet are on `signoff/pending` with their reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| response_tt | 0 bits | 0 bits | tt, 2 seeds | met |
| response | 0 bits | 2 bits | ss_cold seed 1 | unmet |
| startup_time | 8 us | 3.85 us | every corner | met |
| startup_response | 0 bits | 2 bits | ss_cold seed 1 | unmet |
| stable_response | 10 % | 16 % | ss_cold, -20 C, 1.62 V | unmet |
| offset_after_trim | 2 mV | 17.8 mV | ss_cold, 40 seeds | unmet |
| offset_before_trim (reported) | none | 16.8 mV | ss_cold, 40 seeds | reported |
| settling | 1 mV | 0.29 mV | ss_cold | met |
| power | 100 uA | 46.7 uA | tt | met |
| powerdown (stretch) | 100 nA | 129 nA | ff_hot, 85 C | unmet |
| trim_step (own) | 1.0 mV | 1.20 mV | ff_hot, 40 seeds | unmet |
| response_late (own) | 0 bits | 0 bits | tt, 2 seeds | met |
| startup_late (own) | 8 us | 3.80 us | tt, 2 seeds | met |

The model rows (uniformity, uniqueness, agreement) and the controller's bench, reset test and flow rows are not built yet and stand on the pending list. After trim the offset of a read reaches 7.3 mV at tt, because the input pair's kickback differs between two bitlines and is not seen when both muxes sit on bitline 0 during calibration (doc/failures.rst). At ss_cold the latch is often still undecided at the end of the phase near the flip point, so the offset bench's step and range readings there (step 0.42 to 1.02 mV, range 3.6 to 14.6 mV) are not reliable. At tt the step reads 0.96 to 1.10 mV and the range 12.9 to 16.4 mV.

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

With eval already high, ready rises on the 38th falling edge after the one that captures en (3.8 us at 10 MHz). A read gives one bit a cycle, starting two cycles after eval rises.

## Getting started

Two commands set up a fresh machine and run the work:

```
make response    # trim code and the 7-bit responses of the die with seed 1, tt, transistor macro bench
make check       # what CI runs: tables, controller, pytest, signoff run, pending list
```

Both install the Python packages of `requirements.txt` first. `.ci/run` also installs `make` and `patch` from Debian and then calls `make check`. The d_cosim runs need Icarus 13 from `/usr/local/bin` ahead of `/usr/bin` on PATH.

The project needs `signoff`, the group's sign-off tool, which judges every row of the specification from the benches under `benches/`. Its configuration is `signoff/nanoprint.toml`, which includes the locked limits. Only a run that ends in SIGNOFF PASS is signed off; at present the run ends in SIGNOFF OPEN, with every failing item on `signoff/pending`.

The whole `.ci/run` of that run took 1129 s (19 minutes) on the 8 cores of this machine. The longest single runs are those of the macro benches, 4 to 5 minutes each. The offset and stable benches run 156 times between them, at 24 to 47 s each.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block |
| benches/ | ngspice decks, the offset and stable command benches; `macro.sp` and `macro_late.sp` are written by `nanoprint/macro.py` |
| rtl/ | np_ctrl and its d_cosim wrapper |
| nanoprint/ | sizing, measurement, macro timeline and the trim-search driver |
| tables/ | gm/ID and delay table generator and reader |
| layout/ | the layout script of np_core and its picture |
| crossings/ | the configuration of `make crossings`, kept outside signoff/ |
| tests/ | pytest, its cases and the planted faults |
| doc/ | design review, design failures, crossings and the layout picture |
