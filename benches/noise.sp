* noise: input-referred noise of the front end on two live bitlines, latch in reset
.include cells/np_array.spice
.include cells/np_column.spice

* KLU leaves .noise without results in ngspice 45, so the solver is named here.
.option sparse

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* ARRAY
* The real columns under challenge 0 with the footer off, rather than a computed source resistance, so the
* bitlines bring their own impedance, capacitance and noise at every corner.
Xarr col0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ pwl0 poff poff poff poff poff poff poff poff poff poff poff poff poff poff poff
+ nwl0 noff noff noff noff noff noff noff noff noff noff noff noff noff noff noff
+ vss vdd vss np_array

* ROW LINES
Vpwl0 pwl0 0 0
Vnwl0 nwl0 0 {vdd}
Vpoff poff 0 {vdd}
Vnoff noff 0 0

* TEST SOURCE
Vin bl0 col0 dc 0 ac 1

* CORE ON PAIR 0, TRIM 0, LATCH IN RESET
Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ vdd vss vss vss vss vss vss vss
+ vss vdd vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss
+ vdd vss dout vdd vss np_core

.control
set num_threads=1

* GAIN
ac dec 20 1k 10g
let gd = mag(v(xcore.fep) - v(xcore.fen))
let gain = gd[0]
let edge = gain / sqrt(2)
meas ac bw_hz when gd=$&edge fall=1
set gain_lf = $&gain

* NOISE
* The latch integrates for a few ns, 1/(2 T) near 100 MHz, wider than the front end's band, so the output
* noise is integrated over that whole band, 1 kHz to 10 GHz, and divided by the gain; slower noise acts as
* offset drift. The latch's own pair is off in reset and adds nothing here.
noise v(xcore.fep, xcore.fen) vin dec 20 1k 10g 1
let input_noise_uv = onoise_total / $gain_lf * 1e6

* BITLINE SHARE
* Only the active cells of the two selected columns; the idle cells and footers add under 1 uV. Thermal is
* their channel noise without flicker.
let bl_sq = 0
foreach n onoise_total.m.xarr.xcol0.xcell0.xpsw.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xarr.xcol0.xcell0.xpdio.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xarr.xcol0.xcell0.xnsw.msky130_fd_pr__nfet_01v8
+ onoise_total.m.xarr.xcol0.xcell0.xndio.msky130_fd_pr__nfet_01v8
+ onoise_total.m.xarr.xcol1.xcell0.xpsw.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xarr.xcol1.xcell0.xpdio.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xarr.xcol1.xcell0.xnsw.msky130_fd_pr__nfet_01v8
+ onoise_total.m.xarr.xcol1.xcell0.xndio.msky130_fd_pr__nfet_01v8
  let bl_sq = bl_sq + $n ^ 2
end
let bl_th_sq = 0
foreach n onoise_total.m.xarr.xcol0.xcell0.xpsw.msky130_fd_pr__pfet_01v8.id
+ onoise_total.m.xarr.xcol0.xcell0.xpdio.msky130_fd_pr__pfet_01v8.id
+ onoise_total.m.xarr.xcol0.xcell0.xnsw.msky130_fd_pr__nfet_01v8.id
+ onoise_total.m.xarr.xcol0.xcell0.xndio.msky130_fd_pr__nfet_01v8.id
+ onoise_total.m.xarr.xcol1.xcell0.xpsw.msky130_fd_pr__pfet_01v8.id
+ onoise_total.m.xarr.xcol1.xcell0.xpdio.msky130_fd_pr__pfet_01v8.id
+ onoise_total.m.xarr.xcol1.xcell0.xnsw.msky130_fd_pr__nfet_01v8.id
+ onoise_total.m.xarr.xcol1.xcell0.xndio.msky130_fd_pr__nfet_01v8.id
  let bl_th_sq = bl_th_sq + $n ^ 2
end
let bitline_noise_uv = sqrt(bl_sq) / $gain_lf * 1e6
let bitline_thermal_uv = sqrt(bl_th_sq) / $gain_lf * 1e6
let core_noise_uv = sqrt(onoise_total ^ 2 - bl_sq) / $gain_lf * 1e6

* FIGURES
echo "gain = $gain_lf"
echo "input_noise_uv = $&input_noise_uv"
echo "bitline_noise_uv = $&bitline_noise_uv"
echo "bitline_thermal_uv = $&bitline_thermal_uv"
echo "core_noise_uv = $&core_noise_uv"
.endc
.end
