* spiral_ideal.spice: stand-in for an extracted spiral_tank, ideal parts only
* The marker joins the halves as Magic extracts it; 100 fF and 140 fF load
* the two ends, as the winding capacitance would.
.subckt spiral_tank la lb
R0 lb la sky130_fd_pr__res_generic_m5 w=14 l=2
Cw0 la 0 100f
Cw1 lb 0 140f
.ends spiral_tank
