* filter_two_markers.spice: an extracted qfilter with a second marker that no spiral owns
.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
R0 outn outp sky130_fd_pr__res_generic_m5 w=14 l=2
R3 outp nx sky130_fd_pr__res_generic_m5 w=14 l=2
C0 outp vss 1.0e-13
C1 outn vss 1.4e-13
R1 outp vss 1e9
R2 outn vss 1e9
.ends qfilter
