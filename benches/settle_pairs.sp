* settle_pairs: the difference the latch compares after each pair change, against the same pair held
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* READ TIMING
* t0 is 2 ns after the falling edge F(9), where the controller first moves both muxes. A read holds its pair
* for two periods, and the second evaluation is the one read, at the last rising edge of the slot.
.param t0=902n slot=200n

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HOST
* The challenge and eval arrive 2 ns after the falling edge at 100 ns, with 1 ns edges through 1 kohm, and have
* 800 ns to settle while the muxes sit on bitline 0 as calibration leaves them.
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k
Vpsel psel_src 0 pwl(0 0 102n 0 103n {vdd})
Rpsel psel_src psel0 1k
Vnsel nsel_src 0 pwl(0 {vdd} 102n {vdd} 103n 0)
Rnsel nsel_src nsel_n1 1k
Veval eval_src 0 pwl(0 0 102n 0 103n {vdd})
Reval eval_src eval 1k

* MUX SELECTS
* From t0 the muxes step through pairs 0 to 6 and back to pair 0, one slot each, as np_ctrl sets them for a
* host stepping the pair; pair 7 then keeps the last one. Every select passes the kit buffer that stands for
* the controller's output cell.
Vsel_a0 sel_a0_src 0 pwl(0 {vdd} {t0+slot} {vdd} {t0+slot+1n} 0 {t0+7*slot} 0 {t0+7*slot+1n} {vdd})
Rsel_a0 sel_a0_src sel_a0_in 1k
Xbuf_a0 sel_a0_in vss vss vdd vdd sel_a0 sky130_fd_sc_hd__buf_1
Vsel_a1 sel_a1_src 0 pwl(0 0 {t0+slot} 0 {t0+slot+1n} {vdd} {t0+2*slot} {vdd} {t0+2*slot+1n} 0)
Rsel_a1 sel_a1_src sel_a1_in 1k
Xbuf_a1 sel_a1_in vss vss vdd vdd sel_a1 sky130_fd_sc_hd__buf_1
Vsel_a2 sel_a2_src 0 pwl(0 0 {t0+2*slot} 0 {t0+2*slot+1n} {vdd} {t0+3*slot} {vdd} {t0+3*slot+1n} 0)
Rsel_a2 sel_a2_src sel_a2_in 1k
Xbuf_a2 sel_a2_in vss vss vdd vdd sel_a2 sky130_fd_sc_hd__buf_1
Vsel_a3 sel_a3_src 0 pwl(0 0 {t0+3*slot} 0 {t0+3*slot+1n} {vdd} {t0+4*slot} {vdd} {t0+4*slot+1n} 0)
Rsel_a3 sel_a3_src sel_a3_in 1k
Xbuf_a3 sel_a3_in vss vss vdd vdd sel_a3 sky130_fd_sc_hd__buf_1
Vsel_a4 sel_a4_src 0 pwl(0 0 {t0+4*slot} 0 {t0+4*slot+1n} {vdd} {t0+5*slot} {vdd} {t0+5*slot+1n} 0)
Rsel_a4 sel_a4_src sel_a4_in 1k
Xbuf_a4 sel_a4_in vss vss vdd vdd sel_a4 sky130_fd_sc_hd__buf_1
Vsel_a5 sel_a5_src 0 pwl(0 0 {t0+5*slot} 0 {t0+5*slot+1n} {vdd} {t0+6*slot} {vdd} {t0+6*slot+1n} 0)
Rsel_a5 sel_a5_src sel_a5_in 1k
Xbuf_a5 sel_a5_in vss vss vdd vdd sel_a5 sky130_fd_sc_hd__buf_1
Vsel_a6 sel_a6_src 0 pwl(0 0 {t0+6*slot} 0 {t0+6*slot+1n} {vdd} {t0+7*slot} {vdd} {t0+7*slot+1n} 0)
Rsel_a6 sel_a6_src sel_a6_in 1k
Xbuf_a6 sel_a6_in vss vss vdd vdd sel_a6 sky130_fd_sc_hd__buf_1
Vsel_a7 sel_a7_src 0 0
Rsel_a7 sel_a7_src sel_a7_in 1k
Xbuf_a7 sel_a7_in vss vss vdd vdd sel_a7 sky130_fd_sc_hd__buf_1
Vsel_b0 sel_b0_src 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
Rsel_b0 sel_b0_src sel_b0_in 1k
Xbuf_b0 sel_b0_in vss vss vdd vdd sel_b0 sky130_fd_sc_hd__buf_1
Vsel_b1 sel_b1_src 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+slot} {vdd} {t0+slot+1n} 0 {t0+7*slot} 0 {t0+7*slot+1n} {vdd})
Rsel_b1 sel_b1_src sel_b1_in 1k
Xbuf_b1 sel_b1_in vss vss vdd vdd sel_b1 sky130_fd_sc_hd__buf_1
Vsel_b2 sel_b2_src 0 pwl(0 0 {t0+slot} 0 {t0+slot+1n} {vdd} {t0+2*slot} {vdd} {t0+2*slot+1n} 0)
Rsel_b2 sel_b2_src sel_b2_in 1k
Xbuf_b2 sel_b2_in vss vss vdd vdd sel_b2 sky130_fd_sc_hd__buf_1
Vsel_b3 sel_b3_src 0 pwl(0 0 {t0+2*slot} 0 {t0+2*slot+1n} {vdd} {t0+3*slot} {vdd} {t0+3*slot+1n} 0)
Rsel_b3 sel_b3_src sel_b3_in 1k
Xbuf_b3 sel_b3_in vss vss vdd vdd sel_b3 sky130_fd_sc_hd__buf_1
Vsel_b4 sel_b4_src 0 pwl(0 0 {t0+3*slot} 0 {t0+3*slot+1n} {vdd} {t0+4*slot} {vdd} {t0+4*slot+1n} 0)
Rsel_b4 sel_b4_src sel_b4_in 1k
Xbuf_b4 sel_b4_in vss vss vdd vdd sel_b4 sky130_fd_sc_hd__buf_1
Vsel_b5 sel_b5_src 0 pwl(0 0 {t0+4*slot} 0 {t0+4*slot+1n} {vdd} {t0+5*slot} {vdd} {t0+5*slot+1n} 0)
Rsel_b5 sel_b5_src sel_b5_in 1k
Xbuf_b5 sel_b5_in vss vss vdd vdd sel_b5 sky130_fd_sc_hd__buf_1
Vsel_b6 sel_b6_src 0 pwl(0 0 {t0+5*slot} 0 {t0+5*slot+1n} {vdd} {t0+6*slot} {vdd} {t0+6*slot+1n} 0)
Rsel_b6 sel_b6_src sel_b6_in 1k
Xbuf_b6 sel_b6_in vss vss vdd vdd sel_b6 sky130_fd_sc_hd__buf_1
Vsel_b7 sel_b7_src 0 pwl(0 0 {t0+6*slot} 0 {t0+6*slot+1n} {vdd} {t0+7*slot} {vdd} {t0+7*slot+1n} 0)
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
save v(xdut.xcore.ina) v(xdut.xcore.inb) v(xdut.xcore.fep) v(xdut.xcore.fen)
let t0 = 902n
let read_slot = 200n
let held_slot = 300n
let reads = 8

* PAIRS STEPPED
* Each read's evaluation and the one right after the mux move, which the host discards
tran 0.5n 2.51u
linearize v(xdut.xcore.ina) v(xdut.xcore.inb) v(xdut.xcore.fep) v(xdut.xcore.fen)
let grid = time[1] - time[0]
let input = v(xdut.xcore.ina) - v(xdut.xcore.inb)
let output = v(xdut.xcore.fep) - v(xdut.xcore.fen)
let step_in = vector(reads)
let step_out = vector(reads)
let first_in = vector(reads)
let first_out = vector(reads)
let k = 0
while k < reads
  let index = floor((t0 + (k + 1) * read_slot - 52n + 0.5n) / grid + 0.5)
  let step_in[k] = input[index]
  let step_out[k] = output[index]
  let index = floor((t0 + k * read_slot + 48n + 0.5n) / grid + 0.5)
  let first_in[k] = input[index]
  let first_out[k] = output[index]
  let k = k + 1
end

* PAIRS HELD
* The same sample with each pair held for three periods. Its last rising edge gives the settled value with the
* clock running, so what calibration removes drops out. linearize made plot tran2, which keeps the reads above.
alterparam slot=300n
reset
tran 0.5n 3.01u
linearize v(xdut.xcore.ina) v(xdut.xcore.inb) v(xdut.xcore.fep) v(xdut.xcore.fen)
let grid = time[1] - time[0]
let input = v(xdut.xcore.ina) - v(xdut.xcore.inb)
let output = v(xdut.xcore.fep) - v(xdut.xcore.fen)
let held_in = vector(7)
let held_out = vector(7)
let k = 0
while k < 7
  let index = floor((t0 + (k + 1) * held_slot - 52n + 0.5n) / grid + 0.5)
  let held_in[k] = input[index]
  let held_out[k] = output[index]
  let held_mv = held_in[k] * 1000
  echo "held pair $&k input_mv $&held_mv"
  let k = k + 1
end

* GAIN
* least-squares slope of the held outputs over the held inputs
let mean_in = mean(held_in)
let mean_out = mean(held_out)
let gain = mean((held_in - mean_in) * (held_out - mean_out)) / mean((held_in - mean_in) * (held_in - mean_in))

* ERRORS
* outputs referred to the input through the gain; read 7 is pair 0 again, after pair 6
let held_in_reads = vector(reads)
let held_out_reads = vector(reads)
let k = 0
while k < reads
  let pair = k - 7 * floor(k / 7)
  let held_in_reads[k] = held_in[pair]
  let held_out_reads[k] = held_out[pair]
  let k = k + 1
end
let errors_in = abs(tran2.step_in - held_in_reads) * 1000
let errors_out = abs(tran2.step_out - held_out_reads) * 1000 / gain
let errors_first = abs(tran2.first_out - held_out_reads) * 1000 / gain
let k = 0
while k < reads
  let pair = k - 7 * floor(k / 7)
  let error_in = errors_in[k]
  let error_out = errors_out[k]
  let error_first = errors_first[k]
  echo "read $&k pair $&pair input_error_mv $&error_in error_mv $&error_out first_evaluation_error_mv $&error_first"
  let k = k + 1
end
let worst_in = vecmax(errors_in)
let worst_out = vecmax(errors_out)
let worst_first = vecmax(errors_first)

echo "gain = $&gain"
echo "first_evaluation_error_mv = $&worst_first"
echo "input_error_mv = $&worst_in"
echo "error_mv = $&worst_out"
.endc
.end
