* settle: bitline differences at the rising edges while the comparator reads pair 0, against the settled values
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HOST
* The bitlines start discharged. The challenge and eval arrive 2 ns after the falling edge at 100 ns, with 1 ns
* edges through 1 kohm, so R(2) at 250 ns is the first rising edge judged.
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpsel psel_src 0 pwl(0 0 102n 0 103n {vdd})
Rpsel psel_src psel0 1k
Vnsel nsel_src 0 pwl(0 {vdd} 102n {vdd} 103n 0)
Rnsel nsel_src nsel_n1 1k
Veval eval_src 0 pwl(0 0 102n 0 103n {vdd})
Reval eval_src eval 1k

* MUX SELECTS
* Pair 0 throughout: mux A on BL0 and mux B on BL1. Every select passes the kit buffer that stands for the
* controller's output cell.
Vsel_on sel_on 0 {vdd}
Vsel_off sel_off 0 0
Xbuf_a0 sel_on vss vss vdd vdd sel_a0 sky130_fd_sc_hd__buf_1
Xbuf_a1 sel_off vss vss vdd vdd sel_a1 sky130_fd_sc_hd__buf_1
Xbuf_a2 sel_off vss vss vdd vdd sel_a2 sky130_fd_sc_hd__buf_1
Xbuf_a3 sel_off vss vss vdd vdd sel_a3 sky130_fd_sc_hd__buf_1
Xbuf_a4 sel_off vss vss vdd vdd sel_a4 sky130_fd_sc_hd__buf_1
Xbuf_a5 sel_off vss vss vdd vdd sel_a5 sky130_fd_sc_hd__buf_1
Xbuf_a6 sel_off vss vss vdd vdd sel_a6 sky130_fd_sc_hd__buf_1
Xbuf_a7 sel_off vss vss vdd vdd sel_a7 sky130_fd_sc_hd__buf_1
Xbuf_b0 sel_off vss vss vdd vdd sel_b0 sky130_fd_sc_hd__buf_1
Xbuf_b1 sel_on vss vss vdd vdd sel_b1 sky130_fd_sc_hd__buf_1
Xbuf_b2 sel_off vss vss vdd vdd sel_b2 sky130_fd_sc_hd__buf_1
Xbuf_b3 sel_off vss vss vdd vdd sel_b3 sky130_fd_sc_hd__buf_1
Xbuf_b4 sel_off vss vss vdd vdd sel_b4 sky130_fd_sc_hd__buf_1
Xbuf_b5 sel_off vss vss vdd vdd sel_b5 sky130_fd_sc_hd__buf_1
Xbuf_b6 sel_off vss vss vdd vdd sel_b6 sky130_fd_sc_hd__buf_1
Xbuf_b7 sel_off vss vss vdd vdd sel_b7 sky130_fd_sc_hd__buf_1

* DUT
Xdut psel0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd nsel_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ eval sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7
+ vss vss vss vss vss vss vss vss clk dout vdd vss np_analog
Cdout dout vss 5f   $ one controller input

.control
set num_threads=1
save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
save v(xdut.xcore.ina) v(xdut.xcore.inb)
save @m.xdut.xarr.xcol0.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarr.xcol1.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xarr.xcol2.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarr.xcol3.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xarr.xcol4.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarr.xcol5.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xarr.xcol6.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id] @m.xdut.xarr.xcol7.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id]

* CLOCK RUNNING
* Values at the middle of every rising edge from R(2) at 250 ns to R(20) at 2.05 us, read from a uniform grid
let edges = 19
tran 0.5n 2.06u
linearize v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.xcore.ina) v(xdut.xcore.inb)
let grid = time[1] - time[0]
let diff_fe = v(xdut.xcore.ina) - v(xdut.xcore.inb)
foreach a 0 1 2 3 4 5 6
  let b = $a + 1
  let diff_$a = v(xdut.bl$a) - v(xdut.bl$&b)
end
foreach a 0 1 2 3 4 5 6 fe
  let diff = diff_$a
  let picked = vector(edges)
  let k = 0
  while k < edges
    let index = floor((250.5n + k * 100n) / grid + 0.5)
    let picked[k] = diff[index]
    let k = k + 1
  end
  let clocked_$a = picked
end

* CLOCK STOPPED
* The same sample with clk held low and run as long gives the settled values. Plot tran2 holds the grid.
alter @vclk[pulse] = [ 0 0 50n 1n 1n 49n 100n ]
tran 0.5n 2.06u
let last = length(time) - 1
let worst = 0
foreach a 0 1 2 3 4 5 6
  let b = $a + 1
  let settled = v(xdut.bl$a)[last] - v(xdut.bl$&b)[last]
  let error = vecmax(abs(tran2.clocked_$a - settled)) * 1000
  if error > worst
    let worst = error
  end
end
let settled = v(xdut.xcore.ina)[last] - v(xdut.xcore.inb)[last]
let fe_error = vecmax(abs(tran2.clocked_fe - settled)) * 1000
let fe_r2 = (tran2.clocked_fe[0] - settled) * 1000
if fe_error > worst
  let worst = fe_error
end

* BITLINE CURRENT
* mean of the eight pBlock diodes of row 0 at the end of the stopped run
let total = abs(@m.xdut.xarr.xcol0.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol1.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol2.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol3.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol4.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol5.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol6.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let total = total + abs(@m.xdut.xarr.xcol7.xcell0.xpdio.msky130_fd_pr__pfet_01v8[id][last])
let bl_current_ua = total * 1e6 / 8

echo "error_mv = $&worst"
echo "fe_error_mv = $&fe_error"
echo "fe_r2_mv = $&fe_r2"
echo "bl_current_ua = $&bl_current_ua"
.endc
.end
