* header_typical.spice: stand-in for the signoff header, typical spiral
.model sky130_fd_pr__res_generic_m5 r rsh=0.0285
.temp 27
.param spiral_rscale=1.0
.param spiral_cscale=1.0
