* np_comparator: StrongARM latch with clock buffer and SR output latch
.subckt np_comparator inp inn intp intn clk dout vdd vss

* CLOCK BUFFER
Xbn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbn2 clki clkb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ drives tail and four reset gates, about 25 fF
Xbp2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=4.02 ps=4.02

* INPUT PAIR AND TAIL
Xin1 intp inp tail vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pair sigma 1.1 mV, a third of the front end's offset after its gain
Xin2 intn inn tail vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtail tail clki vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long narrow device limits the pair current

* LATCH
Xln1 outp outn intp vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pair share of the raw offset 0.63 mV at ss_cold, 2.2 mV at 1 x 0.15; fastest size within 2 mV in all
Xln2 outn outp intn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ turns on after the decision, so its offset weight stays under 0.01
Xlp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
Xrp1 intp clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ restores about 200 fF with full trim within the low phase
Xrp2 intn clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrp3 outp clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ latch outputs carry only a few fF
Xrp4 outn clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* Both latch outputs see one inverter each, so their load does not depend on the held decision.
Xon1 setp outp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum load on the latch
Xop1 setp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xon2 setn outn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xop2 setn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR LATCH
* setp rises when inp wins and sets dout. Both low in reset hold the last decision.
Xqn1 dout setn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqn2 dout doutb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqp1 qmid setn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ stacked pfets doubled to match the nfet pull-down
Xqp2 dout doutb qmid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbn1b doutb setp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbn2b doutb dout vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbp1b bmid setp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbp2b doutb dout bmid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends np_comparator
