* macro_late: en before eval, a challenge removed during the search and applied again late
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
Veval eval_src 0 pwl(0 0 1205n 0 1206n {vdd} 2505n {vdd} 2506n 0 2705n 0 2706n {vdd} 7005n {vdd} 7006n 0 7105n 0 7106n {vdd} 8705n {vdd} 8706n 0 8805n 0 8806n {vdd} 10405n {vdd} 10406n 0 10505n 0 10506n {vdd} 12105n {vdd} 12106n 0 12205n 0 12206n {vdd} 13805n {vdd} 13806n 0)
Reval eval_src eval 1000
Vnsel_n0 nsel_n0_src 0 pwl(0 {vdd} 1205n {vdd} 1206n 0 2505n 0 2506n {vdd})
Rnsel_n0 nsel_n0_src nsel_n0 1000
Vnsel_n1 nsel_n1_src 0 pwl(0 {vdd} 2705n {vdd} 2706n 0 7005n 0 7006n {vdd} 7105n {vdd} 7106n 0 8705n 0 8706n {vdd})
Rnsel_n1 nsel_n1_src nsel_n1 1000
Vnsel_n4 nsel_n4_src 0 pwl(0 {vdd} 8805n {vdd} 8806n 0 10405n 0 10406n {vdd})
Rnsel_n4 nsel_n4_src nsel_n4 1000
Vnsel_n7 nsel_n7_src 0 pwl(0 {vdd} 10505n {vdd} 10506n 0 12105n 0 12106n {vdd})
Rnsel_n7 nsel_n7_src nsel_n7 1000
Vnsel_n10 nsel_n10_src 0 pwl(0 {vdd} 12205n {vdd} 12206n 0 13805n 0 13806n {vdd})
Rnsel_n10 nsel_n10_src nsel_n10 1000
Vpsel0 psel0_src 0 pwl(0 0 2705n 0 2706n {vdd} 7005n {vdd} 7006n 0 7105n 0 7106n {vdd} 8705n {vdd} 8706n 0)
Rpsel0 psel0_src psel0 1000
Vpsel1 psel1_src 0 pwl(0 0 8805n 0 8806n {vdd} 10405n {vdd} 10406n 0)
Rpsel1 psel1_src psel1 1000
Vpsel2 psel2_src 0 pwl(0 0 10505n 0 10506n {vdd} 12105n {vdd} 12106n 0)
Rpsel2 psel2_src psel2 1000
Vpsel3 psel3_src 0 pwl(0 0 12205n 0 12206n {vdd} 13805n {vdd} 13806n 0)
Rpsel3 psel3_src psel3 1000
Vpsel5 psel5_src 0 pwl(0 0 1205n 0 1206n {vdd} 2505n {vdd} 2506n 0)
Rpsel5 psel5_src psel5 1000
Vpair0 pair0_src 0 pwl(0 {vdd} 7255n {vdd} 7256n 0 7455n 0 7456n {vdd} 7655n {vdd} 7656n 0 7855n 0 7856n {vdd} 8055n {vdd} 8056n 0 8255n 0 8256n {vdd} 8455n {vdd} 8456n 0 8655n 0 8656n {vdd} 8955n {vdd} 8956n 0 9155n 0 9156n {vdd} 9355n {vdd} 9356n 0 9555n 0 9556n {vdd} 9755n {vdd} 9756n 0 9955n 0 9956n {vdd} 10155n {vdd} 10156n 0 10355n 0 10356n {vdd} 10655n {vdd} 10656n 0 10855n 0 10856n {vdd} 11055n {vdd} 11056n 0 11255n 0 11256n {vdd} 11455n {vdd} 11456n 0 11655n 0 11656n {vdd} 11855n {vdd} 11856n 0 12055n 0 12056n {vdd} 12355n {vdd} 12356n 0 12555n 0 12556n {vdd} 12755n {vdd} 12756n 0 12955n 0 12956n {vdd} 13155n {vdd} 13156n 0 13355n 0 13356n {vdd} 13555n {vdd} 13556n 0 13755n 0 13756n {vdd})
Rpair0 pair0_src pair0 1000
Vpair1 pair1_src 0 pwl(0 {vdd} 7255n {vdd} 7256n 0 7655n 0 7656n {vdd} 8055n {vdd} 8056n 0 8455n 0 8456n {vdd} 8955n {vdd} 8956n 0 9355n 0 9356n {vdd} 9755n {vdd} 9756n 0 10155n 0 10156n {vdd} 10655n {vdd} 10656n 0 11055n 0 11056n {vdd} 11455n {vdd} 11456n 0 11855n 0 11856n {vdd} 12355n {vdd} 12356n 0 12755n 0 12756n {vdd} 13155n {vdd} 13156n 0 13555n 0 13556n {vdd})
Rpair1 pair1_src pair1 1000
Vpair2 pair2_src 0 pwl(0 {vdd} 7255n {vdd} 7256n 0 8055n 0 8056n {vdd} 8955n {vdd} 8956n 0 9755n 0 9756n {vdd} 10655n {vdd} 10656n 0 11455n 0 11456n {vdd} 12355n {vdd} 12356n 0 13155n 0 13156n {vdd})
Rpair2 pair2_src pair2 1000

* CONTROLLER
* Both thresholds sit at vdd/2, 2 mV apart, because a wider band of unknown makes a
* falling-edge process fire twice on one clock edge.
.model to_digital adc_bridge in_low={vdd/2-0.001} in_high={vdd/2+0.001}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model np_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/np_ctrl_cosim.vvp"]
Ain [clk rst_n en eval pair2 pair1 pair0 dout vss vss]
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
Xdut psel0 psel1 psel2 psel3 vss psel5 vss vss vss vss vss vss vss vss vss vss
+ nsel_n0 nsel_n1 vdd vdd nsel_n4 vdd vdd nsel_n7 vdd vdd nsel_n10 vdd vdd vdd vdd vdd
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
tran 2n 13850n
set wr_vecnames
wrdata macro.dat v(clk) v(en) v(eval) v(dout) v(c_ready) v(c_sat) v(c_clip) v(c_trim0) v(c_trim1) v(c_trim2) v(c_trim3) v(c_trim4) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.endc
.end
