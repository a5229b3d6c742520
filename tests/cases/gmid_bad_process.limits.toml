# Limits copy whose corner names no process of the kit, for tests/test_gmid.py
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "typical"
vdd     = 1.8
temp    = 27
