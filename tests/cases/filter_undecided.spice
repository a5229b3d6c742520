* filter_undecided.spice: qfilter holds no C element but its child does, so schematic and extracted cannot be told apart
.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
Rtank outp outn sky130_fd_pr__res_generic_m5 W=14 L=2
Xload outp outn vss load
.ends qfilter
.subckt load a b sub
C0 a sub 1.0e-13
C1 b sub 1.4e-13
R1 a sub 1e9
R2 b sub 1e9
.ends load
