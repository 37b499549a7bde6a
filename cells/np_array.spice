* np_array: eight bitline columns sharing row lines
.subckt np_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss

Xcol0 bl0 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol1 bl1 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol2 bl2 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol3 bl3 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol4 bl4 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol5 bl5 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol6 bl6 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column
Xcol7 bl7 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_column

.ends np_array
