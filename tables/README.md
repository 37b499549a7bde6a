# Device tables

We size the analog parts of nanoprint-id from gm/ID and delay tables that are simulated in ngspice for SKY130 (sky130A). The tables are generated into `build/tables/` and are never committed.

```
make -f mk/tables.mk tables
```

A full run takes about half a minute with three ngspice processes. The recipe reruns only when a file in `tables/` or the fragment changes, and `make tables-clean` removes the output.

## Corners

| Corner | FET models | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_cold | ss | 1.62 | -20 |
| ff_hot | ff | 1.98 | 85 |

Models come from the combined library (`libs.tech/combined/sky130.lib.spice`). Its tt, ss and ff sections use nominal resistor and capacitor parameters, and the high/low sets are only paired with tt FETs (sections hh and ll). The tables contain no resistor or capacitor device, so the res/cap column of a corner does not change them.

## gm/ID tables

Every device is simulated at W = 1 um and L = 0.15, 0.5, 1 and 2 um, with the body tied to the source and junction areas ad = as = 0.29 W, pd = ps = 2 (W + 0.29). ID scales with W, so `id_per_w` is the quantity to size with, but narrow-width effects are not captured away from 1 um. The kit minimum length is 0.15 um for all three devices, nfet_01v8_lvt included (its model bins and layout generator both start at 0.15 um, the 0.35 um limit applies to pfet_01v8_lvt).

Each deck runs one nested DC sweep of VGS and VDS on a 10 mV grid and reads the channel current and cgg from the inner BSIM4 instance. Two slices are written:

- `sat`: VGS from 0 to VDD at VDS = VDD/2
- `diode`: VDS = VGS from 10 mV to VDD, as seen by a diode-connected device

gm and gds are central differences of the channel current on the grid, taken with respect to the terminal voltages, so they include the diffusion series resistance of the model. gm/ID is the difference of ln(ID), which stays exact in weak inversion. For a diode-connected device the small-signal conductance is gm + gds. Junction leakage is not part of `id`.

| Column | Unit | Meaning |
|---|---|---|
| l_um | um | drawn length |
| mode | | `sat` or `diode` |
| vgs, vds | V | terminal voltages |
| id | A | channel current |
| gm, gds | S | transconductance and output conductance |
| gm_id | 1/V | gm/ID |
| id_per_w | A/um | current density |
| cgg | F | total gate capacitance |

PMOS values are magnitudes (VSG, VSD, current out of the drain), so both polarities read the same way.

`vth.csv` gives the constant-current threshold, the VGS at which ID = 100 nA W/L in the `sat` slice. We use it instead of a gm/ID-based definition because gm/ID still rises towards VGS = 0 at every corner. Note that pfet_01v8 at L = 0.15 um has a much lower threshold and a softer subthreshold slope than at 0.5 um, so short PMOS devices should not be used where leakage matters.

## Delay tables

sky130_fd_sc_hd inv_1, inv_2, inv_4, buf_1 and buf_2 drive ideal loads of 20, 50, 100, 200 and 400 fF. The input ramp has a 10 to 90 % time of 0.5 ns, the same definition as the output slew, so a table entry can feed the next stage. Delay is measured from 50 % of the input to 50 % of the output, and `edge` names the output transition. All cells and loads of a corner share one input source and one transient run.

The cell netlists carry no drain and source areas, so the junction capacitance of the cell itself is missing and the delays are slightly optimistic. For the same reason inv_2 at 2C equals inv_1 at C.

## Reader

`tables/reader.py` loads the CSV files from `build/tables/` and interpolates them.

| Function | Returns |
|---|---|
| `lookup(device, corner, l_um, quantity, at, by="vgs", mode="sat")` | one quantity at `by` = `at` |
| `curve(device, corner, l_um, mode="sat")` | all rows of one slice |
| `lengths(device, corner)` | table lengths in um |
| `threshold(device, corner, l_um)` | constant-current threshold in V |
| `delay(cell, corner, load_ff, edge)` | (delay_ns, slew_ns) |

For example, `lookup("nfet_01v8", "tt", 0.5, "id_per_w", at=15, by="gm_id")` gives the current density at gm/ID = 15. When `by` is `gm_id`, the crossing at the highest VGS is used. Lengths between table entries are interpolated, and values outside the table raise `ValueError`. Every function accepts `directory` to read another output folder.
