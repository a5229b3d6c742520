* filter_no_marker.spice: an extracted qfilter whose tank marker was lost
.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
C0 outp vss 1.0e-13
C1 outn vss 1.4e-13
R1 outp vss 1e9
R2 outn vss 1e9
.ends qfilter
