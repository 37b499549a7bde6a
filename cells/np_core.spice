* np_core: both muxes, front end, comparator and trim arrays
.subckt np_core bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 eval clk dout vdd vss

* MUXES
Xmuxa ina bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 vdd vss np_mux8
Xmuxb inb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 vdd vss np_mux8

* FRONT END
Xpre ina inb fep fen eval vdd vss np_preamp

* COMPARATOR
Xcomp fep fen intp intn clk dout vdd vss np_comparator

* TRIM
Xtrimp intp trim_p0 trim_p1 trim_p2 trim_p3 vss np_trim
Xtrimn intn trim_n0 trim_n1 trim_n2 trim_n3 vss np_trim

.ends np_core
