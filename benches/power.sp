* power: mean supply current over one challenge and seven comparisons
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HOST
* Footers release and the challenge arrives at 100 ns. Pair k is selected from 200 + 100 k ns and judged on the
* rising edge 50 ns later. Every host line passes 1 kohm, and the selects pass the kit buffers that stand for
* the controller's output cells.
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpsel psel_src 0 pwl(0 0 100n 0 101n {vdd})
Rpsel psel_src psel0 1k
Vnsel nsel_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rnsel nsel_src nsel_n1 1k
Veval eval_src 0 pwl(0 0 100n 0 101n {vdd})
Reval eval_src eval 1k

* MUX SELECTS
Vsel_a0 sel_a0_src 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
Rsel_a0 sel_a0_src sel_a0_in 1k
Xbuf_a0 sel_a0_in vss vss vdd vdd sel_a0 sky130_fd_sc_hd__buf_1
Vsel_a1 sel_a1_src 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Rsel_a1 sel_a1_src sel_a1_in 1k
Xbuf_a1 sel_a1_in vss vss vdd vdd sel_a1 sky130_fd_sc_hd__buf_1
Vsel_a2 sel_a2_src 0 pwl(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
Rsel_a2 sel_a2_src sel_a2_in 1k
Xbuf_a2 sel_a2_in vss vss vdd vdd sel_a2 sky130_fd_sc_hd__buf_1
Vsel_a3 sel_a3_src 0 pwl(0 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Rsel_a3 sel_a3_src sel_a3_in 1k
Xbuf_a3 sel_a3_in vss vss vdd vdd sel_a3 sky130_fd_sc_hd__buf_1
Vsel_a4 sel_a4_src 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0)
Rsel_a4 sel_a4_src sel_a4_in 1k
Xbuf_a4 sel_a4_in vss vss vdd vdd sel_a4 sky130_fd_sc_hd__buf_1
Vsel_a5 sel_a5_src 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
Rsel_a5 sel_a5_src sel_a5_in 1k
Xbuf_a5 sel_a5_in vss vss vdd vdd sel_a5 sky130_fd_sc_hd__buf_1
Vsel_a6 sel_a6_src 0 pwl(0 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
Rsel_a6 sel_a6_src sel_a6_in 1k
Xbuf_a6 sel_a6_in vss vss vdd vdd sel_a6 sky130_fd_sc_hd__buf_1
Vsel_a7 sel_a7_src 0 0
Rsel_a7 sel_a7_src sel_a7_in 1k
Xbuf_a7 sel_a7_in vss vss vdd vdd sel_a7 sky130_fd_sc_hd__buf_1
Vsel_b0 sel_b0_src 0 0
Rsel_b0 sel_b0_src sel_b0_in 1k
Xbuf_b0 sel_b0_in vss vss vdd vdd sel_b0 sky130_fd_sc_hd__buf_1
Vsel_b1 sel_b1_src 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
Rsel_b1 sel_b1_src sel_b1_in 1k
Xbuf_b1 sel_b1_in vss vss vdd vdd sel_b1 sky130_fd_sc_hd__buf_1
Vsel_b2 sel_b2_src 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
Rsel_b2 sel_b2_src sel_b2_in 1k
Xbuf_b2 sel_b2_in vss vss vdd vdd sel_b2 sky130_fd_sc_hd__buf_1
Vsel_b3 sel_b3_src 0 pwl(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
Rsel_b3 sel_b3_src sel_b3_in 1k
Xbuf_b3 sel_b3_in vss vss vdd vdd sel_b3 sky130_fd_sc_hd__buf_1
Vsel_b4 sel_b4_src 0 pwl(0 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Rsel_b4 sel_b4_src sel_b4_in 1k
Xbuf_b4 sel_b4_in vss vss vdd vdd sel_b4 sky130_fd_sc_hd__buf_1
Vsel_b5 sel_b5_src 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0)
Rsel_b5 sel_b5_src sel_b5_in 1k
Xbuf_b5 sel_b5_in vss vss vdd vdd sel_b5 sky130_fd_sc_hd__buf_1
Vsel_b6 sel_b6_src 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
Rsel_b6 sel_b6_src sel_b6_in 1k
Xbuf_b6 sel_b6_in vss vss vdd vdd sel_b6 sky130_fd_sc_hd__buf_1
Vsel_b7 sel_b7_src 0 pwl(0 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
Rsel_b7 sel_b7_src sel_b7_in 1k
Xbuf_b7 sel_b7_in vss vss vdd vdd sel_b7 sky130_fd_sc_hd__buf_1

* DUT
Xdut psel0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd nsel_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ eval sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ vss vss vss vss vss vss vss vss clk dout vdd vss np_analog
Cdout dout vss 5f   $ one controller input

.control
set num_threads=1
save i(vdd) v(dout)
tran 0.5n 900n
meas tran iavg avg i(vdd) from=100n to=900n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
