qcal co-simulation: the controller library in d_cosim between the bridges
* hand-written case for tests/test_controller.py, which puts qcal.so beside it

* -----------------------------------------------------------------------------
* 40 MHz clock, en and det
* -----------------------------------------------------------------------------

.param vdd=1.8 tclk=25n ten=100n tdet=1275n tdetoff=1425n tenoff=2000n

vclk clk 0 pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/2-0.1n} {tclk})
ven  en  0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd} {tenoff} {vdd} {tenoff+0.1n} 0)
vdet det 0 pwl(0 0 {tdet} 0 {tdet+0.1n} {vdd} {tdetoff} {vdd} {tdetoff+0.1n} 0)

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------

aadc [clk en det] [d_clk d_en d_det] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* d_cosim takes the first node of the qc vector as its most significant bit
acal [d_clk d_en d_det] [d_qc3 d_qc2 d_qc1 d_qc0 d_ready d_fail d_gshort] qcal
.model qcal d_cosim simulation="./qcal.so"

adac [d_qc3 d_qc2 d_qc1 d_qc0 d_ready d_fail d_gshort]
+    [qc3 qc2 qc1 qc0 ready fail gshort] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

.control
tran 0.5n 2200n
linearize
wrdata qcal_cosim.txt v(qc3) v(qc2) v(qc1) v(qc0) v(ready) v(fail) v(gshort)
.endc
.end
