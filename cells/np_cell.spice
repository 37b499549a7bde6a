* np_cell: one pBlock and one nBlock on a read bitline
.subckt np_cell bl pwl nwl vdd vss

* PBLOCK
Xpsw pmid pwl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L=0.5 for |Vt| near 0.9 V, so 128 off switches leak little at 85 C
Xpdio bl bl pmid vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ pfet 0.5 x 0.15: least drift per sigma of the diode table

* NBLOCK
Xnsw nmid nwl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ switch, triode drop under 10 mV at 8 uA
Xndio bl bl nmid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ nfet 0.42 x 1: inversion level nearest the pfet's

.ends np_cell
