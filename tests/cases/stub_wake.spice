* =============================================================================
* stub_wake.spice  --  behavioural qfilter for the wake bench tests
* =============================================================================
*
* The parameters below are the defaults, which the tests rewrite per case:
*
*   f0         tank centre with the bench load, at every Q code, with no
*              capacitance added by vt and the frequency code
*   c_vt       capacitance added per volt of vt
*   c_fc       capacitance added per step of the frequency code
*   l_h        differential tank inductance
*   c_load     differential load of the bench (50 fF on each side)
*   q0         tank Q without enhancement, which sets Rp
*   x_code     gmn*Rp added per Q code step
*   gm_in      transconductance from rfin to the tank, off while gshort is high
*   a3         its cubic term: the current is gm_in*(v - a3*v^3) of v(rfin)
*   k_osc      lowest code at which det rises (16: never, 0: from en)
*   det_latch  1 keeps det high once it has risen, until en falls
*   t_det      RC time constant of det
*   a_leak     differential peak of the leak sinusoid on outp and outn
*   f_leak     frequency of the leak sinusoid
*   t_leak     leak on this long after gshort falls with en high
*   t_leak_end leak off this long after gshort falls

.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
+ f0=2.44e9 l_h=2n c_load=25f q0=20 x_code=0.05 gm_in=8m a3=0
+ k_osc=6 det_latch=0 t_det=1n c_vt=0 c_fc=0
+ a_leak=0.5m f_leak=200meg t_leak=250n t_leak_end=740n

.param c_tank = {1/(4*3.141592653589793*3.141592653589793*f0*f0*l_h) - c_load}
.param r_p = {q0*2*3.141592653589793*f0*l_h}

* tank, its loss and the negative conductance
Lp tp vss {l_h/2}
Ln tn vss {l_h/2}
Ct tp tn {c_tank}
Rp tp tn {r_p}
Bneg tp tn I = -v(en,vss)/v(vdd,vss) * {x_code}*(v(qc0,vss) + 2*v(qc1,vss) + 4*v(qc2,vss) + 8*v(qc3,vss))/v(vdd,vss) / {r_p} * v(tp,tn)

* tuning: a copy of the tank voltage drives a 1 pF unit capacitor, and its
* current, scaled by the setting, flows across the tank, so that the added
* capacitance holds in the AC check as well as in the transient
Ecopy tcopy vss tp tn 1
Vunit tcopy tunit 0
Cunit tunit vss 1p
Btune tp tn I = ({c_vt}*v(vt,vss) + {c_fc}*(v(fc0,vss) + 2*v(fc1,vss) + 4*v(fc2,vss) + 8*v(fc3,vss))/v(vdd,vss)) / 1p * i(Vunit)

* input
Rin rfin vss 50
Bin tp tn I = {gm_in} * (v(rfin,vss) - {a3}*v(rfin,vss)*v(rfin,vss)*v(rfin,vss)) * (1 - v(gshort,vss)/v(vdd,vss))

* leak sinusoid in series with each output
* The leak spans the oscillation window alone: the ramp counts microseconds
* in volts from the fall of gshort, and 2 ns tanh edges turn the leak on at
* t_leak and off at t_leak_end, so that the gain settling and the ring-down
* that follow the window see the tank alone.
Bramp vss ramp I = 1u * v(en,vss)/v(vdd,vss) * (1 - v(gshort,vss)/v(vdd,vss))
Cramp ramp vss 1p
Rramp ramp vss 1e9
Bgate gate vss V = 0.25 * (1 + tanh((v(ramp,vss) - {t_leak}*1e6) / 2e-3)) * (1 - tanh((v(ramp,vss) - {t_leak_end}*1e6) / 2e-3))
Bleakp outp tp V = 0.5 * {a_leak} * v(gate,vss) * sin(2*3.141592653589793*{f_leak}*time)
Bleakn tn outn V = 0.5 * {a_leak} * v(gate,vss) * sin(2*3.141592653589793*{f_leak}*time)

* detector stand-in
Bhigh high vss V = v(en,vss)/v(vdd,vss) * 0.5 * (1 + tanh(((v(qc0,vss) + 2*v(qc1,vss) + 4*v(qc2,vss) + 8*v(qc3,vss))/v(vdd,vss) - {k_osc} + 0.5) / 0.05))
Bseen vss seen I = 1m * (v(high,vss) * (1 - v(seen,vss)) - (1 - v(en,vss)/v(vdd,vss)) * v(seen,vss))
Cseen seen vss 1p
Rseen seen vss 1e9
Bdrive drive vss V = v(vdd,vss) * (v(high,vss) + {det_latch}*v(seen,vss)*v(en,vss)/v(vdd,vss) - v(high,vss)*{det_latch}*v(seen,vss)*v(en,vss)/v(vdd,vss))
Rdet drive det {t_det/1p}
Cdet det vss 1p

* spiral marker away from the tank, for the bench's model placement
Rmarker sa sb sky130_fd_pr__res_generic_m5 W=14 L=2
Rsa sa vss 1e9
Rsb sb vss 1e9
.ends qfilter
