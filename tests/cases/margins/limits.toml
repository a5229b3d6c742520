# Test input of the margins report: three binding rows, one stretch row
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "t_ready"
figure = "wake.t_ready_us"
max    = 5
unit   = "us"

[[spec]]
name   = "q_cal"
figure = "wake.q_eff"
min    = 25

[[spec]]
name   = "nf_q"
figure = "ac.nf_q"
min    = 24
max    = 26

[[spec]]
name    = "gain"
figure  = "ac.gain_db"
min     = 15
stretch = true

[[spec]]
name   = "band_overlap"
figure = "tune.overlap_mhz"
min    = 0
unit   = "MHz"
