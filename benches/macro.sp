* macro: calibration, four challenges and the first again with both margins, on the transistor macro with np_ctrl in d_cosim
* Written by nanoprint/macro.py (python3 -m nanoprint.macro decks); edit the generator, not this file.
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HOST
* Every host line passes 1000 ohm with 1 ns edges, 5 ns after its clock edge.
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1000
Vrst_n rst_n_src 0 pwl(0 0 155n 0 156n {vdd})
Rrst_n rst_n_src rst_n 1000
Ven en_src 0 pwl(0 0 455n 0 456n {vdd})
Ren en_src en 1000
Veval eval_src 0 pwl(0 0 205n 0 206n {vdd} 4405n {vdd} 4406n 0 4505n 0 4506n {vdd} 6105n {vdd} 6106n 0 6205n 0 6206n {vdd} 7805n {vdd} 7806n 0 7905n 0 7906n {vdd} 9505n {vdd} 9506n 0 9605n 0 9606n {vdd} 11205n {vdd} 11206n 0 11305n 0 11306n {vdd} 12905n {vdd} 12906n 0 13005n 0 13006n {vdd} 14605n {vdd} 14606n 0)
Reval eval_src eval 1000
Vnsel_n1 nsel_n1_src 0 pwl(0 {vdd} 205n {vdd} 206n 0 4405n 0 4406n {vdd} 4505n {vdd} 4506n 0 6105n 0 6106n {vdd} 11305n {vdd} 11306n 0 12905n 0 12906n {vdd} 13005n {vdd} 13006n 0 14605n 0 14606n {vdd})
Rnsel_n1 nsel_n1_src nsel_n1 1000
Vnsel_n4 nsel_n4_src 0 pwl(0 {vdd} 6205n {vdd} 6206n 0 7805n 0 7806n {vdd})
Rnsel_n4 nsel_n4_src nsel_n4 1000
Vnsel_n7 nsel_n7_src 0 pwl(0 {vdd} 7905n {vdd} 7906n 0 9505n 0 9506n {vdd})
Rnsel_n7 nsel_n7_src nsel_n7 1000
Vnsel_n10 nsel_n10_src 0 pwl(0 {vdd} 9605n {vdd} 9606n 0 11205n 0 11206n {vdd})
Rnsel_n10 nsel_n10_src nsel_n10 1000
Vpsel0 psel0_src 0 pwl(0 0 205n 0 206n {vdd} 4405n {vdd} 4406n 0 4505n 0 4506n {vdd} 6105n {vdd} 6106n 0 11305n 0 11306n {vdd} 12905n {vdd} 12906n 0 13005n 0 13006n {vdd} 14605n {vdd} 14606n 0)
Rpsel0 psel0_src psel0 1000
Vpsel1 psel1_src 0 pwl(0 0 6205n 0 6206n {vdd} 7805n {vdd} 7806n 0)
Rpsel1 psel1_src psel1 1000
Vpsel2 psel2_src 0 pwl(0 0 7905n 0 7906n {vdd} 9505n {vdd} 9506n 0)
Rpsel2 psel2_src psel2 1000
Vpsel3 psel3_src 0 pwl(0 0 9605n 0 9606n {vdd} 11205n {vdd} 11206n 0)
Rpsel3 psel3_src psel3 1000
Vpair0 pair0_src 0 pwl(0 {vdd} 4655n {vdd} 4656n 0 4855n 0 4856n {vdd} 5055n {vdd} 5056n 0 5255n 0 5256n {vdd} 5455n {vdd} 5456n 0 5655n 0 5656n {vdd} 5855n {vdd} 5856n 0 6055n 0 6056n {vdd} 6355n {vdd} 6356n 0 6555n 0 6556n {vdd} 6755n {vdd} 6756n 0 6955n 0 6956n {vdd} 7155n {vdd} 7156n 0 7355n 0 7356n {vdd} 7555n {vdd} 7556n 0 7755n 0 7756n {vdd} 8055n {vdd} 8056n 0 8255n 0 8256n {vdd} 8455n {vdd} 8456n 0 8655n 0 8656n {vdd} 8855n {vdd} 8856n 0 9055n 0 9056n {vdd} 9255n {vdd} 9256n 0 9455n 0 9456n {vdd} 9755n {vdd} 9756n 0 9955n 0 9956n {vdd} 10155n {vdd} 10156n 0 10355n 0 10356n {vdd} 10555n {vdd} 10556n 0 10755n 0 10756n {vdd} 10955n {vdd} 10956n 0 11155n 0 11156n {vdd} 11455n {vdd} 11456n 0 11655n 0 11656n {vdd} 11855n {vdd} 11856n 0 12055n 0 12056n {vdd} 12255n {vdd} 12256n 0 12455n 0 12456n {vdd} 12655n {vdd} 12656n 0 12855n 0 12856n {vdd} 13155n {vdd} 13156n 0 13355n 0 13356n {vdd} 13555n {vdd} 13556n 0 13755n 0 13756n {vdd} 13955n {vdd} 13956n 0 14155n 0 14156n {vdd} 14355n {vdd} 14356n 0 14555n 0 14556n {vdd})
Rpair0 pair0_src pair0 1000
Vpair1 pair1_src 0 pwl(0 {vdd} 4655n {vdd} 4656n 0 5055n 0 5056n {vdd} 5455n {vdd} 5456n 0 5855n 0 5856n {vdd} 6355n {vdd} 6356n 0 6755n 0 6756n {vdd} 7155n {vdd} 7156n 0 7555n 0 7556n {vdd} 8055n {vdd} 8056n 0 8455n 0 8456n {vdd} 8855n {vdd} 8856n 0 9255n 0 9256n {vdd} 9755n {vdd} 9756n 0 10155n 0 10156n {vdd} 10555n {vdd} 10556n 0 10955n 0 10956n {vdd} 11455n {vdd} 11456n 0 11855n 0 11856n {vdd} 12255n {vdd} 12256n 0 12655n 0 12656n {vdd} 13155n {vdd} 13156n 0 13555n 0 13556n {vdd} 13955n {vdd} 13956n 0 14355n 0 14356n {vdd})
Rpair1 pair1_src pair1 1000
Vpair2 pair2_src 0 pwl(0 {vdd} 4655n {vdd} 4656n 0 5455n 0 5456n {vdd} 6355n {vdd} 6356n 0 7155n 0 7156n {vdd} 8055n {vdd} 8056n 0 8855n 0 8856n {vdd} 9755n {vdd} 9756n 0 10555n 0 10556n {vdd} 11455n {vdd} 11456n 0 12255n 0 12256n {vdd} 13155n {vdd} 13156n 0 13955n 0 13956n {vdd})
Rpair2 pair2_src pair2 1000
Vmargin0 margin0_src 0 pwl(0 0 11455n 0 11456n {vdd} 12855n {vdd} 12856n 0)
Rmargin0 margin0_src margin0 1000
Vmargin1 margin1_src 0 pwl(0 0 13155n 0 13156n {vdd} 14555n {vdd} 14556n 0)
Rmargin1 margin1_src margin1 1000

* CONTROLLER
* Both thresholds sit at vdd/2, 2 mV apart, because a wider band of unknown makes a
* falling-edge process fire twice on one clock edge.
.model to_digital adc_bridge in_low={vdd/2-0.001} in_high={vdd/2+0.001}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model np_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/np_ctrl_cosim.vvp"]
Ain [clk rst_n en eval pair2 pair1 pair0 dout margin1 margin0]
+ [d_clk d_rst_n d_en d_eval d_pair2 d_pair1 d_pair0 d_dout d_margin1 d_margin0] to_digital
Actrl [d_clk d_rst_n d_en d_eval d_pair2 d_pair1 d_pair0 d_dout d_margin1 d_margin0]
+ [d_ready d_sat d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0 d_sel_b7 d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0 d_trim_p3 d_trim_p2 d_trim_p1 d_trim_p0 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_clip] np_ctrl
Aout [d_ready d_sat d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0 d_sel_b7 d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0 d_trim_p3 d_trim_p2 d_trim_p1 d_trim_p0 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_clip]
+ [c_ready c_sat c_trim4 c_trim3 c_trim2 c_trim1 c_trim0 c_sel_a7 c_sel_a6 c_sel_a5 c_sel_a4 c_sel_a3 c_sel_a2 c_sel_a1 c_sel_a0 c_sel_b7 c_sel_b6 c_sel_b5 c_sel_b4 c_sel_b3 c_sel_b2 c_sel_b1 c_sel_b0 c_trim_p3 c_trim_p2 c_trim_p1 c_trim_p0 c_trim_n3 c_trim_n2 c_trim_n1 c_trim_n0 c_clip] to_analog

* CONTROLLER OUTPUT CELLS
Xbuf_sel_a0 c_sel_a0 vss vss vdd vdd sel_a0 sky130_fd_sc_hd__buf_1
Xbuf_sel_a1 c_sel_a1 vss vss vdd vdd sel_a1 sky130_fd_sc_hd__buf_1
Xbuf_sel_a2 c_sel_a2 vss vss vdd vdd sel_a2 sky130_fd_sc_hd__buf_1
Xbuf_sel_a3 c_sel_a3 vss vss vdd vdd sel_a3 sky130_fd_sc_hd__buf_1
Xbuf_sel_a4 c_sel_a4 vss vss vdd vdd sel_a4 sky130_fd_sc_hd__buf_1
Xbuf_sel_a5 c_sel_a5 vss vss vdd vdd sel_a5 sky130_fd_sc_hd__buf_1
Xbuf_sel_a6 c_sel_a6 vss vss vdd vdd sel_a6 sky130_fd_sc_hd__buf_1
Xbuf_sel_a7 c_sel_a7 vss vss vdd vdd sel_a7 sky130_fd_sc_hd__buf_1
Xbuf_sel_b0 c_sel_b0 vss vss vdd vdd sel_b0 sky130_fd_sc_hd__buf_1
Xbuf_sel_b1 c_sel_b1 vss vss vdd vdd sel_b1 sky130_fd_sc_hd__buf_1
Xbuf_sel_b2 c_sel_b2 vss vss vdd vdd sel_b2 sky130_fd_sc_hd__buf_1
Xbuf_sel_b3 c_sel_b3 vss vss vdd vdd sel_b3 sky130_fd_sc_hd__buf_1
Xbuf_sel_b4 c_sel_b4 vss vss vdd vdd sel_b4 sky130_fd_sc_hd__buf_1
Xbuf_sel_b5 c_sel_b5 vss vss vdd vdd sel_b5 sky130_fd_sc_hd__buf_1
Xbuf_sel_b6 c_sel_b6 vss vss vdd vdd sel_b6 sky130_fd_sc_hd__buf_1
Xbuf_sel_b7 c_sel_b7 vss vss vdd vdd sel_b7 sky130_fd_sc_hd__buf_1
Xbuf_trim_p0 c_trim_p0 vss vss vdd vdd trim_p0 sky130_fd_sc_hd__buf_1
Xbuf_trim_p1 c_trim_p1 vss vss vdd vdd trim_p1 sky130_fd_sc_hd__buf_1
Xbuf_trim_p2 c_trim_p2 vss vss vdd vdd trim_p2 sky130_fd_sc_hd__buf_1
Xbuf_trim_p3 c_trim_p3 vss vss vdd vdd trim_p3 sky130_fd_sc_hd__buf_1
Xbuf_trim_n0 c_trim_n0 vss vss vdd vdd trim_n0 sky130_fd_sc_hd__buf_1
Xbuf_trim_n1 c_trim_n1 vss vss vdd vdd trim_n1 sky130_fd_sc_hd__buf_1
Xbuf_trim_n2 c_trim_n2 vss vss vdd vdd trim_n2 sky130_fd_sc_hd__buf_1
Xbuf_trim_n3 c_trim_n3 vss vss vdd vdd trim_n3 sky130_fd_sc_hd__buf_1

* DUT
Xdut psel0 psel1 psel2 psel3 vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd nsel_n1 vdd vdd nsel_n4 vdd vdd nsel_n7 vdd vdd nsel_n10 vdd vdd vdd vdd vdd
+ eval sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 clk dout vdd vss np_analog
Cdout dout vss 5f   $ controller input and wire

* The output latch starts from a decision, as it does after any earlier use.
.ic v(dout)=0

* Bypass skips a device's model where its terminal voltages have not moved. Seed 1 at tt gave the same bits,
* code and calibration time with it, and took a fifth less time.
.option bypass=1

.control
set num_threads=1
save v(clk) v(en) v(eval) v(dout) v(c_ready) v(c_sat) v(c_clip) v(c_trim0) v(c_trim1) v(c_trim2) v(c_trim3) v(c_trim4) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
tran 2n 14650n
set wr_vecnames
wrdata macro.dat v(clk) v(en) v(eval) v(dout) v(c_ready) v(c_sat) v(c_clip) v(c_trim0) v(c_trim1) v(c_trim2) v(c_trim3) v(c_trim4) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.endc
.end
