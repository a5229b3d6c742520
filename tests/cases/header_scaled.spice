* header_scaled.spice: stand-in for the signoff header, scaled spiral at 27 C
.model sky130_fd_pr__res_generic_m5 r rsh=0.0285
.temp 27
.param spiral_rscale=1.15
.param spiral_cscale=1.10
