* spiral_two_markers.spice: a spiral_tank with a second marker that no spiral owns
.subckt spiral_tank la lb
R0 lb la sky130_fd_pr__res_generic_m5 w=14 l=2
R1 la nx sky130_fd_pr__res_generic_m5 w=14 l=2
Cw0 la 0 100f
Cw1 lb 0 140f
.ends spiral_tank
