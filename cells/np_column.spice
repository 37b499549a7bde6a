* np_column: 16 cells on one read bitline with its footer
.subckt np_column bl pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss

* CELLS
Xcell0 bl pwl0 nwl0 vdd vss np_cell
Xcell1 bl pwl1 nwl1 vdd vss np_cell
Xcell2 bl pwl2 nwl2 vdd vss np_cell
Xcell3 bl pwl3 nwl3 vdd vss np_cell
Xcell4 bl pwl4 nwl4 vdd vss np_cell
Xcell5 bl pwl5 nwl5 vdd vss np_cell
Xcell6 bl pwl6 nwl6 vdd vss np_cell
Xcell7 bl pwl7 nwl7 vdd vss np_cell
Xcell8 bl pwl8 nwl8 vdd vss np_cell
Xcell9 bl pwl9 nwl9 vdd vss np_cell
Xcell10 bl pwl10 nwl10 vdd vss np_cell
Xcell11 bl pwl11 nwl11 vdd vss np_cell
Xcell12 bl pwl12 nwl12 vdd vss np_cell
Xcell13 bl pwl13 nwl13 vdd vss np_cell
Xcell14 bl pwl14 nwl14 vdd vss np_cell
Xcell15 bl pwl15 nwl15 vdd vss np_cell

* FOOTER AND WIRE
Xfoot bl foot vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ discharges 60 fF below 10 mV in a few ns
Cwire bl vss 10f   $ estimated bitline wire load, 16 cells of metal 1

.ends np_column
