* Test input written for this project: a cut-down np_core in the flat form of the extracted netlist, one finger
* or segment per line, with the nets that the offset model classifies by. Not a circuit to simulate.
.subckt np_core ina inb fep fen intp intn vdd vss
X1 xpre_dn ina xpre_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X2 xpre_tail ina xpre_dn vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X3 xpre_dp inb xpre_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 xpre_tail inb xpre_dp vss sky130_fd_pr__nfet_01v8_lvt
+ ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X5 fen vdd xpre_dn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X6 xpre_dp vdd fep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X7 xcomp_tail fep intp vss sky130_fd_pr__nfet_01v8 w=20 l=1
X8 intn fen xcomp_tail vss sky130_fd_pr__nfet_01v8 w=20 l=1
X9 xcomp_outp xcomp_outn intp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X10 intn xcomp_outp xcomp_outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X11 xcomp_outp xcomp_outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X12 vdd xcomp_outp xcomp_outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 intp xcomp_clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X14 vdd xcomp_clki intn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X15 xcomp_outp xcomp_clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X16 vdd xcomp_clki xcomp_outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 xcomp_setp xcomp_outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 xcomp_setn xcomp_outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 xcomp_setp xcomp_outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X20 vdd xcomp_outn xcomp_setn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 vdd net_a vss sky130_fd_pr__res_high_po_0p35 l=28
X22 net_a fen vss sky130_fd_pr__res_high_po_0p35 l=28
X23 fep net_b vss sky130_fd_pr__res_high_po_0p35 l=28
X24 net_b vdd vss sky130_fd_pr__res_high_po_0p35 l=28
X25 xpre_rtop xpre_bias vss sky130_fd_pr__res_high_po_0p35 l=305
X26 intp vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends np_core
