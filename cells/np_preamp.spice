* np_preamp: static front end between the muxes and the latch, on while eval is high
.subckt np_preamp inp inn outp outn eval vdd vss

* ENABLE
Xen_n evalb eval vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xen_p evalb eval vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS
Xsw rtop evalb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L=0.5 leaks little powered down at 85 C; drop under 30 mV at 4 uA
XRb rtop bias vss sky130_fd_pr__res_high_po_0p35 l=305   $ 284 kohm, 4 uA at tt
Xdio bias bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ moderate inversion, low saturation voltage for the tail
Xoff bias evalb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the tail off while eval is low

* PAIR AND TAIL
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirrors the bias 1:1
Xin1 dn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 20 um2, sigma 1.22 mV; lvt keeps the tail in saturation at a 0.7 V bitline
Xin2 dp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODES
* The latch swings the outputs by about 1 V at every edge. Without the cascodes the pair's gate-drain
* capacitance carried that back to the bitlines, 0.5 mV of input difference during the decision at ss_cold.
Xc1 outn vdd dn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gate on vdd, 0.5 V of headroom for the pair at ss_cold
Xc2 outp vdd dp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOADS
* Poly loads track the bias resistor, so the gain I R / (n kT/q) moves little across corners.
XRl1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=56   $ 53 kohm, gain 2.1 at tt
XRl2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=56

.ends np_preamp
