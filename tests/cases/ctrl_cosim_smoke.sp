np_ctrl d_cosim smoke test

* CONTROLLER
.model np_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/np_ctrl_cosim.vvp"]

actrl [clk rst_n en eval pair2 pair1 pair0 dout margin1 margin0]
+ [ready sat trim4 trim3 trim2 trim1 trim0
+  sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0
+  sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0
+  trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 clip] np_ctrl

* STIMULUS
* Rising edges cross 0.9 V at 100n*k + 0.5n and falling edges at 100n*k + 50.5n.
vclk vclk 0 pulse(0 1.8 0 1n 1n 49n 100n)
vrst vrst 0 pwl(0 0 120n 0 121n 1.8)
veval veval 0 pwl(0 0 155n 0 156n 1.8)
ven ven 0 pwl(0 0 205n 0 206n 1.8)
vpair2 vpair2 0 pwl(0 1.8 4110n 1.8 4111n 0)
vpair1 vpair1 0 1.8
vpair0 vpair0 0 pwl(0 1.8 4110n 1.8 4111n 0)

* Margin up with pair 2, then margin down, then a plain read.
vmargin1 vmargin1 0 pwl(0 0 4510n 0 4511n 1.8 4710n 1.8 4711n 0)
vmargin0 vmargin0 0 pwl(0 0 4310n 0 4311n 1.8 4510n 1.8 4511n 0)

* Decisions for sign 1, then keep bits 3 and 2, drop bit 1, keep bit 0 (trim 11101).
vdout vdout 0 pwl(0 1.8 2710n 1.8 2711n 0 3410n 0 3411n 1.8)

* The threshold band is kept narrow because an unknown level between in_low
* and in_high would make the falling-edge process run twice.
abridge_in [vclk vrst ven veval vpair2 vpair1 vpair0 vdout vmargin1 vmargin0]
+ [clk rst_n en eval pair2 pair1 pair0 dout margin1 margin0] to_digital
.model to_digital adc_bridge in_low=0.899 in_high=0.901

* PROBES
abridge_out [ready sat trim4 trim3 trim2 trim1 trim0 sel_a2 sel_b3
+  trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2 trim_n1 trim_n0 clip]
+ [vready vsat vtrim4 vtrim3 vtrim2 vtrim1 vtrim0 vsel_a2 vsel_b3
+  vtrim_p3 vtrim_p2 vtrim_p1 vtrim_p0 vtrim_n3 vtrim_n2 vtrim_n1 vtrim_n0 vclip] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 4900n
meas tran t_ready when v(vready)=0.9 rise=1
meas tran sat_end find v(vsat) at=4300n
meas tran trim4_end find v(vtrim4) at=4300n
meas tran trim3_end find v(vtrim3) at=4300n
meas tran trim2_end find v(vtrim2) at=4300n
meas tran trim1_end find v(vtrim1) at=4300n
meas tran trim0_end find v(vtrim0) at=4300n
meas tran sel_a2_end find v(vsel_a2) at=4300n
meas tran sel_b3_end find v(vsel_b3) at=4300n
meas tran trim_p3_end find v(vtrim_p3) at=4300n
meas tran trim_p2_end find v(vtrim_p2) at=4300n
meas tran trim_p1_end find v(vtrim_p1) at=4300n
meas tran trim_p0_end find v(vtrim_p0) at=4300n
meas tran trim_n3_end find v(vtrim_n3) at=4300n
meas tran trim_n2_end find v(vtrim_n2) at=4300n
meas tran trim_n1_end find v(vtrim_n1) at=4300n
meas tran trim_n0_end find v(vtrim_n0) at=4300n
meas tran clip_end find v(vclip) at=4300n
meas tran trim_p3_up find v(vtrim_p3) at=4500n
meas tran trim_p2_up find v(vtrim_p2) at=4500n
meas tran trim_p1_up find v(vtrim_p1) at=4500n
meas tran trim_p0_up find v(vtrim_p0) at=4500n
meas tran trim_n3_up find v(vtrim_n3) at=4500n
meas tran trim_n2_up find v(vtrim_n2) at=4500n
meas tran trim_n1_up find v(vtrim_n1) at=4500n
meas tran trim_n0_up find v(vtrim_n0) at=4500n
meas tran clip_up find v(vclip) at=4500n
meas tran trim_p3_down find v(vtrim_p3) at=4700n
meas tran trim_p2_down find v(vtrim_p2) at=4700n
meas tran trim_p1_down find v(vtrim_p1) at=4700n
meas tran trim_p0_down find v(vtrim_p0) at=4700n
meas tran trim_n3_down find v(vtrim_n3) at=4700n
meas tran trim_n2_down find v(vtrim_n2) at=4700n
meas tran trim_n1_down find v(vtrim_n1) at=4700n
meas tran trim_n0_down find v(vtrim_n0) at=4700n
meas tran clip_down find v(vclip) at=4700n
meas tran trim_p3_back find v(vtrim_p3) at=4890n
meas tran trim_p2_back find v(vtrim_p2) at=4890n
meas tran trim_p1_back find v(vtrim_p1) at=4890n
meas tran trim_p0_back find v(vtrim_p0) at=4890n
meas tran trim_n3_back find v(vtrim_n3) at=4890n
meas tran trim_n2_back find v(vtrim_n2) at=4890n
meas tran trim_n1_back find v(vtrim_n1) at=4890n
meas tran trim_n0_back find v(vtrim_n0) at=4890n
meas tran clip_back find v(vclip) at=4890n
echo "ready rises at $&t_ready s"
.endc

.end
