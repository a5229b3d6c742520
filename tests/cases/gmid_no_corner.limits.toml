# Limits copy with no [[corner]], for tests/test_gmid.py
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "nf"
figure = "ac.nf_db"
max    = 12
unit   = "dB"
