* settle: bitline differences 150 ns after a challenge from discharged bitlines
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* HOST
* The challenge and eval rise together at 100 ns with 1 ns edges through 1 kohm.
Vpsel psel_src 0 pwl(0 0 100n 0 101n {vdd})
Rpsel psel_src psel0 1k
Vnsel nsel_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rnsel nsel_src nsel_n1 1k
Veval eval_src 0 pwl(0 0 100n 0 101n {vdd})
Reval eval_src eval 1k
Vclk clk 0 0

* DUT
* Pair 0 is selected, so the comparator loads BL0 and BL1.
Xdut psel0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd nsel_n1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ eval vdd vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss clk dout vdd vss np_analog

.control
set num_threads=1
save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) i(vdd)
tran 0.5n 2.1u

* DIFFERENCES AT 250 NS AND 2.1 US
let worst = 0
foreach a 0 1 2 3 4 5 6
  let b = $a + 1
  let diff = v(xdut.bl$a) - v(xdut.bl$&b)
  meas tran early find diff at=250n
  meas tran final find diff at=2.1u
  let err = abs(early - final) * 1000
  if err > worst
    let worst = err
  end
end
meas tran iddq avg i(vdd) from=1.9u to=2.1u
let bl_current_ua = -iddq * 1e6 / 8
echo "error_mv = $&worst"
echo "bl_current_ua = $&bl_current_ua"
.endc
.end
