* powerdown: supply current with en low and the clock stopped
.include cells/np_analog.spice
.include cells/np_rowdrv.spice
.include cells/np_array.spice
.include cells/np_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* DUT
* en, eval and psel low, nsel_n high, clk stopped low. With en low the controller holds both muxes on
* bitline 0 (sel_a0 and sel_b0 high, the other selects low) and the trim at zero.
Xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss
+ vdd vss vss vss vss vss vss vss
+ vdd vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss dout vdd vss np_analog
Cdout dout vss 5f   $ one controller input

* The output latch keeps its last decision. Without a start value the operating point leaves it
* balanced, drawing tens of uA that no powered-down macro draws.
.ic v(dout)=0

* A failed operating point turns silently into a transient one, so the current is read from a transient.
.control
set num_threads=1
save i(vdd)
tran 5n 2u
meas tran iavg avg i(vdd) from=1u to=2u
let idd_na = -iavg * 1e9
echo "idd_na = $&idd_na"
.endc
.end
