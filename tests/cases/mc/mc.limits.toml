# Mismatch rows of the wake bench, for tests/test_montecarlo.py
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "q_cal"
figure = "wake.q_eff"
min    = 25
about  = "Q_eff once the calibration holds"

[[spec]]
name    = "q_cal_mc"
figure  = "wake.q_eff"
min     = 25
samples = 20
about   = "q_cal under mismatch"

[[spec]]
name    = "no_osc_mc"
figure  = "wake.osc_mv"
max     = 1
unit    = "mV"
samples = 20
about   = "no_osc under mismatch"

[[spec]]
name    = "t_ready_mc"
figure  = "wake.t_ready_us"
max     = 5
unit    = "us"
samples = 20
about   = "t_ready under mismatch"

[[spec]]
name   = "nf"
figure = "ac.nf_db"
max    = 12
unit   = "dB"
about  = "noise figure at 2.44 GHz"
