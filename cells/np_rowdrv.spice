* np_rowdrv: one kit inverter per row line and one for the footers
.subckt np_rowdrv psel0 psel1 psel2 psel3 psel4 psel5 psel6 psel7 psel8 psel9 psel10 psel11 psel12 psel13 psel14 psel15 nsel_n0 nsel_n1 nsel_n2 nsel_n3 nsel_n4 nsel_n5 nsel_n6 nsel_n7 nsel_n8 nsel_n9 nsel_n10 nsel_n11 nsel_n12 nsel_n13 nsel_n14 nsel_n15 eval pwl0 pwl1 pwl2 pwl3 pwl4 pwl5 pwl6 pwl7 pwl8 pwl9 pwl10 pwl11 pwl12 pwl13 pwl14 pwl15 nwl0 nwl1 nwl2 nwl3 nwl4 nwl5 nwl6 nwl7 nwl8 nwl9 nwl10 nwl11 nwl12 nwl13 nwl14 nwl15 foot vdd vss

* PBLOCK ROWS
Xp0 psel0 vss vss vdd vdd pwl0 sky130_fd_sc_hd__inv_1   $ 8 pfet switch gates and the wire, about 31 fF
Xp1 psel1 vss vss vdd vdd pwl1 sky130_fd_sc_hd__inv_1
Xp2 psel2 vss vss vdd vdd pwl2 sky130_fd_sc_hd__inv_1
Xp3 psel3 vss vss vdd vdd pwl3 sky130_fd_sc_hd__inv_1
Xp4 psel4 vss vss vdd vdd pwl4 sky130_fd_sc_hd__inv_1
Xp5 psel5 vss vss vdd vdd pwl5 sky130_fd_sc_hd__inv_1
Xp6 psel6 vss vss vdd vdd pwl6 sky130_fd_sc_hd__inv_1
Xp7 psel7 vss vss vdd vdd pwl7 sky130_fd_sc_hd__inv_1
Xp8 psel8 vss vss vdd vdd pwl8 sky130_fd_sc_hd__inv_1
Xp9 psel9 vss vss vdd vdd pwl9 sky130_fd_sc_hd__inv_1
Xp10 psel10 vss vss vdd vdd pwl10 sky130_fd_sc_hd__inv_1
Xp11 psel11 vss vss vdd vdd pwl11 sky130_fd_sc_hd__inv_1
Xp12 psel12 vss vss vdd vdd pwl12 sky130_fd_sc_hd__inv_1
Xp13 psel13 vss vss vdd vdd pwl13 sky130_fd_sc_hd__inv_1
Xp14 psel14 vss vss vdd vdd pwl14 sky130_fd_sc_hd__inv_1
Xp15 psel15 vss vss vdd vdd pwl15 sky130_fd_sc_hd__inv_1

* NBLOCK ROWS
Xn0 nsel_n0 vss vss vdd vdd nwl0 sky130_fd_sc_hd__inv_1   $ 8 nfet switch gates and the wire, about 19 fF
Xn1 nsel_n1 vss vss vdd vdd nwl1 sky130_fd_sc_hd__inv_1
Xn2 nsel_n2 vss vss vdd vdd nwl2 sky130_fd_sc_hd__inv_1
Xn3 nsel_n3 vss vss vdd vdd nwl3 sky130_fd_sc_hd__inv_1
Xn4 nsel_n4 vss vss vdd vdd nwl4 sky130_fd_sc_hd__inv_1
Xn5 nsel_n5 vss vss vdd vdd nwl5 sky130_fd_sc_hd__inv_1
Xn6 nsel_n6 vss vss vdd vdd nwl6 sky130_fd_sc_hd__inv_1
Xn7 nsel_n7 vss vss vdd vdd nwl7 sky130_fd_sc_hd__inv_1
Xn8 nsel_n8 vss vss vdd vdd nwl8 sky130_fd_sc_hd__inv_1
Xn9 nsel_n9 vss vss vdd vdd nwl9 sky130_fd_sc_hd__inv_1
Xn10 nsel_n10 vss vss vdd vdd nwl10 sky130_fd_sc_hd__inv_1
Xn11 nsel_n11 vss vss vdd vdd nwl11 sky130_fd_sc_hd__inv_1
Xn12 nsel_n12 vss vss vdd vdd nwl12 sky130_fd_sc_hd__inv_1
Xn13 nsel_n13 vss vss vdd vdd nwl13 sky130_fd_sc_hd__inv_1
Xn14 nsel_n14 vss vss vdd vdd nwl14 sky130_fd_sc_hd__inv_1
Xn15 nsel_n15 vss vss vdd vdd nwl15 sky130_fd_sc_hd__inv_1

* FOOTERS
Xfoot eval vss vss vdd vdd foot sky130_fd_sc_hd__inv_1

* ROW WIRES
Cpwl0 pwl0 vss 8f
Cpwl1 pwl1 vss 8f
Cpwl2 pwl2 vss 8f
Cpwl3 pwl3 vss 8f
Cpwl4 pwl4 vss 8f
Cpwl5 pwl5 vss 8f
Cpwl6 pwl6 vss 8f
Cpwl7 pwl7 vss 8f
Cpwl8 pwl8 vss 8f
Cpwl9 pwl9 vss 8f
Cpwl10 pwl10 vss 8f
Cpwl11 pwl11 vss 8f
Cpwl12 pwl12 vss 8f
Cpwl13 pwl13 vss 8f
Cpwl14 pwl14 vss 8f
Cpwl15 pwl15 vss 8f
Cnwl0 nwl0 vss 8f
Cnwl1 nwl1 vss 8f
Cnwl2 nwl2 vss 8f
Cnwl3 nwl3 vss 8f
Cnwl4 nwl4 vss 8f
Cnwl5 nwl5 vss 8f
Cnwl6 nwl6 vss 8f
Cnwl7 nwl7 vss 8f
Cnwl8 nwl8 vss 8f
Cnwl9 nwl9 vss 8f
Cnwl10 nwl10 vss 8f
Cnwl11 nwl11 vss 8f
Cnwl12 nwl12 vss 8f
Cnwl13 nwl13 vss 8f
Cnwl14 nwl14 vss 8f
Cnwl15 nwl15 vss 8f
Cfoot foot vss 8f

.ends np_rowdrv
