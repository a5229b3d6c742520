* filter_schematic.spice: qfilter as its schematic holds the tank spiral, a marker and no C element
.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
Rtank outp outn sky130_fd_pr__res_generic_m5 W=14 L=2
Rbp outp vss 1e9
Rbn outn vss 1e9
.ends qfilter
