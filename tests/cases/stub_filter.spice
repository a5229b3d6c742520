* stub_filter.spice: behavioural stand-in for the qfilter netlist, bench tests only
*
* Differential tank of ideal parts between outp and outn, centre-tapped to
* vss. Its loss Rp is the only noisy element; the input is a noiseless
* 50 ohm match and a transconductor. Parameters, each settable per test:
*
*   f0        centre at frequency code 0, vt 0 and Q code 0, bench load included
*   l_h       tank inductance
*   c_load    differential load of the bench (50 fF on each side)
*   q0        tank Q at f0 without enhancement, which sets Rp
*   x_code    gmn*Rp added per Q code step
*   x_vq      gmn*Rp added as vq falls from vdd to 0
*   x_fc      gmn*Rp added per frequency code step
*   c_q       capacitance added per Q code step
*   c_fc0-3   capacitance of each frequency code bit
*   c_vt      capacitance change from vt 0 to vt vdd, either sign
*   gm_in     transconductance from rfin to the tank
*   i_on      supply current when enabled, at codes 0
*   i_qstep   supply current per Q code step when enabled
*   i_fstep   supply current per frequency code step when enabled
*   i_off     supply current with en low
*   r_vq      load of the vq input
*   r_vt      load of the vt input

.subckt qfilter vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort
+ f0=2.52e9 l_h=2n c_load=25f q0=12 x_code=0.07 x_vq=0.06 x_fc=0 c_q=2f
+ c_fc0=15f c_fc1=30f c_fc2=60f c_fc3=120f c_vt=-30f gm_in=8m
+ i_on=3m i_qstep=50u i_fstep=0 i_off=0.2u r_vq=1e9 r_vt=1e9

.param c_base = {1/(4*3.141592653589793*3.141592653589793*f0*f0*l_h) - c_load}
.param r_p = {q0*2*3.141592653589793*f0*l_h}

* tank, its loss and the negative conductance
Lp outp vss {l_h/2}
Ln outn vss {l_h/2}
Rp outp outn {r_p}
Ct outp outn C = '{c_base} + ({c_fc0}*v(fc0,vss) + {c_fc1}*v(fc1,vss) + {c_fc2}*v(fc2,vss) + {c_fc3}*v(fc3,vss) + {c_vt}*v(vt,vss) + {c_q}*(v(qc0,vss) + 2*v(qc1,vss) + 4*v(qc2,vss) + 8*v(qc3,vss))) / v(vdd,vss)'
Bneg outp outn I = -v(en,vss)/v(vdd,vss) * ({x_code}*(v(qc0,vss) + 2*v(qc1,vss) + 4*v(qc2,vss) + 8*v(qc3,vss))/v(vdd,vss) + {x_vq}*(1 - v(vq,vss)/v(vdd,vss)) + {x_fc}*(v(fc0,vss) + 2*v(fc1,vss) + 4*v(fc2,vss) + 8*v(fc3,vss))/v(vdd,vss)) / {r_p} * v(outp,outn)

* input
Rin rfin vss 50 noisy=0
Gin outp outn rfin vss {gm_in}

* supply and control inputs
Bdd vdd vss I = v(en,vss)/v(vdd,vss) * ({i_on} + {i_qstep}*(v(qc0,vss) + 2*v(qc1,vss) + 4*v(qc2,vss) + 8*v(qc3,vss))/v(vdd,vss) + {i_fstep}*(v(fc0,vss) + 2*v(fc1,vss) + 4*v(fc2,vss) + 8*v(fc3,vss))/v(vdd,vss)) + (1 - v(en,vss)/v(vdd,vss)) * {i_off}
Rvq vq vss {r_vq} noisy=0
Rvt vt vss {r_vt} noisy=0
.ends qfilter
