* np_trim: binary trim of one integrating node from copies of one MIM unit
.subckt np_trim node trim0 trim1 trim2 trim3 vss

* BASE
* The base and the drawn wiring hold the node above three times the full code, so steps stay even.
XB00 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB01 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB02 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB03 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB04 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB05 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB06 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB07 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB08 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB09 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB10 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB11 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB12 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB13 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB14 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB15 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB16 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB17 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB18 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB19 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB20 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB21 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB22 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB23 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB24 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB25 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XB26 node vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* WEIGHT 1
* Every unit has its own switch beside it, so each floating bottom plate carries the same parasitic
* and the weights stay binary.
XU0_0 node bot0_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS0_0 bot0_0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch, its source stays at 0 V

* WEIGHT 2
XU1_0 node bot1_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS1_0 bot1_0 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1_1 node bot1_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS1_1 bot1_1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WEIGHT 4
XU2_0 node bot2_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS2_0 bot2_0 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_1 node bot2_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS2_1 bot2_1 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_2 node bot2_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS2_2 bot2_2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_3 node bot2_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS2_3 bot2_3 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WEIGHT 8
XU3_0 node bot3_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_0 bot3_0 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_1 node bot3_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_1 bot3_1 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_2 node bot3_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_2 bot3_2 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_3 node bot3_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_3 bot3_3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_4 node bot3_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_4 bot3_4 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_5 node bot3_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_5 bot3_5 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_6 node bot3_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_6 bot3_6 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_7 node bot3_7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XS3_7 bot3_7 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends np_trim
