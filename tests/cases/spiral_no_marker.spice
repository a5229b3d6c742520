* spiral_no_marker.spice: a spiral_tank whose marker was lost, so la and lb are one net
.subckt spiral_tank la lb
Cw0 la 0 100f
Cw1 lb 0 140f
.ends spiral_tank
