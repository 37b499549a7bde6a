* np_analog: array, row drivers and core
.subckt np_analog psel0 psel1 psel2 psel3 psel4 psel5 psel6 psel7 psel8 psel9 psel10 psel11 psel12 psel13 psel14 psel15 nsel_n0 nsel_n1 nsel_n2 nsel_n3 nsel_n4 nsel_n5 nsel_n6 nsel_n7 nsel_n8 nsel_n9 nsel_n10 nsel_n11 nsel_n12 nsel_n13 nsel_n14 nsel_n15 eval sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 clk dout vdd vss

Xdrv psel0 psel1 psel2 psel3 psel4 psel5 psel6 psel7 psel8 psel9 psel10 psel11 psel12 psel13 psel14 psel15 nsel_n0 nsel_n1 nsel_n2 nsel_n3 nsel_n4 nsel_n5 nsel_n6 nsel_n7 nsel_n8 nsel_n9 nsel_n10 nsel_n11 nsel_n12 nsel_n13 nsel_n14 nsel_n15 eval pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_rowdrv
Xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss np_array
Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 eval clk dout vdd vss np_core

.ends np_analog
