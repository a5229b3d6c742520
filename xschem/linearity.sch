v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* linearity.sch  --  testbench of compression and two-tone intercept
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {linearity bench: qcal in d_cosim calibrates the filter, then tones measure its compression} -900 -620 0 0 0.5 0.5 {}
C {qfilter.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -160 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -120 0 1 {name=l3 lab=rfin}
C {lab_pin.sym} 100 -40 0 0 {name=l4 lab=outp}
C {lab_pin.sym} 100 -20 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -100 -100 0 1 {name=l6 lab=en}
C {lab_pin.sym} -100 -80 0 1 {name=l7 lab=qc0}
C {lab_pin.sym} -100 -60 0 1 {name=l8 lab=qc1}
C {lab_pin.sym} -100 -40 0 1 {name=l9 lab=qc2}
C {lab_pin.sym} -100 -20 0 1 {name=l10 lab=qc3}
C {lab_pin.sym} -100 0 0 1 {name=l11 lab=fc0}
C {lab_pin.sym} -100 20 0 1 {name=l12 lab=fc1}
C {lab_pin.sym} -100 40 0 1 {name=l13 lab=fc2}
C {lab_pin.sym} -100 60 0 1 {name=l14 lab=fc3}
C {lab_pin.sym} -100 80 0 1 {name=l15 lab=vq}
C {lab_pin.sym} -100 100 0 1 {name=l16 lab=vt}
C {lab_pin.sym} 100 40 0 0 {name=l17 lab=det}
C {lab_pin.sym} -100 120 0 1 {name=l18 lab=gshort}
T {nets that only the controller block below reaches} 160 -120 0 0 0.25 0.25 {}
C {noconn.sym} 100 40 0 1 {name=l90}
C {noconn.sym} -100 120 0 0 {name=l91}
C {noconn.sym} -100 -80 0 0 {name=l92}
C {noconn.sym} -100 -60 0 0 {name=l93}
C {noconn.sym} -100 -40 0 0 {name=l94}
C {noconn.sym} -100 -20 0 0 {name=l95}
C {noconn.sym} -660 -450 0 0 {name=l96}
T {supply, enable, clock and the calibration setting; en and the clock are smooth, because a
pulse's breakpoints beside the noise source's samples stall ngspice's time step} -900 -540 0 0 0.25 0.25 {}
C {vsource.sym} -860 -420 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -860 -450 0 0 {name=l19 lab=vdd}
C {gnd.sym} -860 -390 0 0 {name=l20 lab=0}
C {bsource.sym} -760 -420 0 0 {name=Ben VAR=V FUNC="\{vdd\} * 0.5 * (1 + tanh((time - \{t_en\}) / 0.25n)) * (1 - 0.5 * (1 + tanh((time - \{t_en_off\}) / 0.25n)) + 0.5 * (1 + tanh((time - \{t_en_on\}) / 0.25n)))" m=1}
C {lab_pin.sym} -760 -450 0 0 {name=l21 lab=en}
C {gnd.sym} -760 -390 0 0 {name=l22 lab=0}
C {vsource.sym} -660 -420 0 0 {name=Vclk value="sin(\{vdd / 2\} \{vdd / 2\} \{f_clk\} 0 0 -90)"}
C {lab_pin.sym} -660 -450 0 0 {name=l23 lab=clk}
C {gnd.sym} -660 -390 0 0 {name=l24 lab=0}
C {vsource.sym} -560 -420 0 0 {name=Vvq value="dc \{vq_nom\}"}
C {lab_pin.sym} -560 -450 0 0 {name=l25 lab=vq}
C {gnd.sym} -560 -390 0 0 {name=l26 lab=0}
C {bsource.sym} -460 -420 0 0 {name=Bvt VAR=V FUNC="\{wake_vt\} + (\{re_vt\} - \{wake_vt\}) * 0.5 * (1 + tanh((time - \{t_switch\}) / 0.25n))" m=1}
C {lab_pin.sym} -460 -450 0 0 {name=l27 lab=vt}
C {gnd.sym} -460 -390 0 0 {name=l28 lab=0}
C {bsource.sym} -360 -420 0 0 {name=Bfc0 VAR=V FUNC="\{vdd\} * (\{wake_fc0\} + (\{re_fc0\} - \{wake_fc0\}) * 0.5 * (1 + tanh((time - \{t_switch\}) / 0.25n)))" m=1}
C {lab_pin.sym} -360 -450 0 0 {name=l29 lab=fc0}
C {gnd.sym} -360 -390 0 0 {name=l30 lab=0}
C {bsource.sym} -260 -420 0 0 {name=Bfc1 VAR=V FUNC="\{vdd\} * (\{wake_fc1\} + (\{re_fc1\} - \{wake_fc1\}) * 0.5 * (1 + tanh((time - \{t_switch\}) / 0.25n)))" m=1}
C {lab_pin.sym} -260 -450 0 0 {name=l31 lab=fc1}
C {gnd.sym} -260 -390 0 0 {name=l32 lab=0}
C {bsource.sym} -160 -420 0 0 {name=Bfc2 VAR=V FUNC="\{vdd\} * (\{wake_fc2\} + (\{re_fc2\} - \{wake_fc2\}) * 0.5 * (1 + tanh((time - \{t_switch\}) / 0.25n)))" m=1}
C {lab_pin.sym} -160 -450 0 0 {name=l33 lab=fc2}
C {gnd.sym} -160 -390 0 0 {name=l34 lab=0}
C {bsource.sym} -60 -420 0 0 {name=Bfc3 VAR=V FUNC="\{vdd\} * (\{wake_fc3\} + (\{re_fc3\} - \{wake_fc3\}) * 0.5 * (1 + tanh((time - \{t_switch\}) / 0.25n)))" m=1}
C {lab_pin.sym} -60 -450 0 0 {name=l35 lab=fc3}
C {gnd.sym} -60 -390 0 0 {name=l36 lab=0}
T {50 ohm source with a pair of tones and then a single tone stepped in time in the tones run, the next stage's load, and the tank's thermal noise in the calibration run} -900 300 0 0 0.25 0.25 {}
C {bsource.sym} -860 400 0 0 {name=Btone VAR=V FUNC="v(tamp) * sin(2 * pi * \{f_tone\} * time) + v(tamp2) * (sin(2 * pi * \{f_one\} * time) + sin(2 * pi * \{f_two\} * time))" m=1}
C {lab_pin.sym} -860 370 0 0 {name=l37 lab=src}
C {gnd.sym} -860 430 0 0 {name=l38 lab=0}
C {bsource.sym} -760 400 0 0 {name=Btamp VAR=V FUNC="\{tones\} * (time < \{t_steps\} ? 0 : \{step_v0\} * pow(\{step_ratio\}, min(floor((time - \{t_steps\}) / \{t_span\}), \{step_max - 1\})))" m=1}
C {lab_pin.sym} -760 370 0 0 {name=l39 lab=tamp}
C {gnd.sym} -760 430 0 0 {name=l40 lab=0}
C {bsource.sym} -760 520 0 0 {name=Btamp2 VAR=V FUNC="\{tones\} * (time < \{t_pair1\} ? \{pair_v1\} : (time < \{t_steps\} ? \{pair_v2\} : 0))" m=1}
C {lab_pin.sym} -760 490 0 0 {name=l53 lab=tamp2}
C {gnd.sym} -760 550 0 0 {name=l54 lab=0}
C {res.sym} -660 400 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -660 370 0 0 {name=l41 lab=src}
C {lab_pin.sym} -660 430 0 0 {name=l42 lab=rfin}
C {capa.sym} -560 400 0 0 {name=Clp value=50f m=1}
C {lab_pin.sym} -560 370 0 0 {name=l43 lab=outp}
C {gnd.sym} -560 430 0 0 {name=l44 lab=0}
C {capa.sym} -460 400 0 0 {name=Cln value=50f m=1}
C {lab_pin.sym} -460 370 0 0 {name=l45 lab=outn}
C {gnd.sym} -460 430 0 0 {name=l46 lab=0}
C {vsource.sym} -360 400 0 0 {name=Vnz value="dc 0 trrandom(2 \{noise_ts\} 0 1 0)"}
C {lab_pin.sym} -360 370 0 0 {name=l47 lab=nz}
C {gnd.sym} -360 430 0 0 {name=l48 lab=0}
C {bsource.sym} -160 400 0 0 {name=Bnoise VAR=I FUNC="(1 - \{tones\}) * \{noise_i\} * v(nz)" m=1}
C {lab_pin.sym} -160 370 0 0 {name=l51 lab=outn}
C {lab_pin.sym} -160 430 0 0 {name=l52 lab=outp}
T {the calibration run passes the controller's code and gate short on; the tones run holds the code that the calibration held, with the short open} 160 -420 0 0 0.25 0.25 {}
C {bsource.sym} 200 -340 0 0 {name=Bqc0 VAR=V FUNC="(1 - \{tones\}) * v(cq0) + \{tones * vdd * held_qc0\}" m=1}
C {lab_pin.sym} 200 -370 0 0 {name=l61 lab=qc0}
C {gnd.sym} 200 -310 0 0 {name=l62 lab=0}
C {bsource.sym} 300 -340 0 0 {name=Bqc1 VAR=V FUNC="(1 - \{tones\}) * v(cq1) + \{tones * vdd * held_qc1\}" m=1}
C {lab_pin.sym} 300 -370 0 0 {name=l63 lab=qc1}
C {gnd.sym} 300 -310 0 0 {name=l64 lab=0}
C {bsource.sym} 400 -340 0 0 {name=Bqc2 VAR=V FUNC="(1 - \{tones\}) * v(cq2) + \{tones * vdd * held_qc2\}" m=1}
C {lab_pin.sym} 400 -370 0 0 {name=l65 lab=qc2}
C {gnd.sym} 400 -310 0 0 {name=l66 lab=0}
C {bsource.sym} 500 -340 0 0 {name=Bqc3 VAR=V FUNC="(1 - \{tones\}) * v(cq3) + \{tones * vdd * held_qc3\}" m=1}
C {lab_pin.sym} 500 -370 0 0 {name=l67 lab=qc3}
C {gnd.sym} 500 -310 0 0 {name=l68 lab=0}
C {bsource.sym} 600 -340 0 0 {name=Bgshort VAR=V FUNC="(1 - \{tones\}) * v(cgshort)" m=1}
C {lab_pin.sym} 600 -370 0 0 {name=l69 lab=gshort}
C {gnd.sym} 600 -310 0 0 {name=l70 lab=0}
C {code.sym} 300 -560 0 0 {name=controller only_toplevel=false value="* qcal in d_cosim between the bridges; the command bench adds the
* .model line of qcal with the library built by make.  d_cosim takes the
* first node of a vector as its most significant bit, so qc3 comes first
aadc [clk en det] [d_clk d_en d_det] qcal_in
.model qcal_in adc_bridge in_low=\{0.5 * vdd\} in_high=\{0.5 * vdd\}
acal [d_clk d_en d_det] [d_qc3 d_qc2 d_qc1 d_qc0 d_ready d_fail d_gshort] qcal
adac [d_qc3 d_qc2 d_qc1 d_qc0 d_ready d_fail d_gshort]
+ [cq3 cq2 cq1 cq0 ready fail cgshort] qcal_out
.model qcal_out dac_bridge out_low=0 out_high=\{vdd\} t_rise=100p t_fall=100p
"}
C {code.sym} 300 -200 0 0 {name=control only_toplevel=false value="* Newton starts the tank at half the supply (see ac.sch)
.nodeset v(outp)=\{vdd/2\} v(outn)=\{vdd/2\}
* times and levels of the run, written by the linearity command bench
.csparam t_en = \{t_en\}
.csparam t_en_on = \{t_en_on\}
.csparam recentre = \{recentre\}
.csparam tones = \{tones\}
.csparam t_limit = \{t_limit\}
.csparam t_store = \{t_store\}
.csparam t_done = \{t_done\}
.csparam t_step_max = \{t_step_max\}
.csparam half = \{vdd/2\}
.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(det) v(ready) v(fail) v(qc0) v(qc1) v(qc2) v(qc3)

* The tones run holds the calibrated code with no controller in the loop
* and runs to its end in one transient: ngspice 45 has been seen to read
* past the end of its vectors when a transient stops with more than 2^17
* points stored, so no run here stops after that many.
if tones gt 0
  tran 10p $&t_done 0 $&t_step_max
  let lin_rows = length(time)
  let lin_t = time
  let lin_vd = v(outp) - v(outn)
  wrdata linearity_vd.txt lin_t lin_vd
  print lin_rows
  quit
end

* The calibration run: a re-centring run repeats the first calibration, en
* falls once the centre is counted, the sources above switch to the new
* setting while en is low, and en rises again.  Only the points from
* t_store on are kept, and det is watched from t_from.
let t_from = t_en
if recentre gt 0
  let t_from = t_en_on
end
stop when v(ready) > $&half when time > $&t_from
stop when v(fail) > $&half when time > $&t_from
stop when time > $&t_limit
tran 10p 20u $&t_store $&t_step_max
let n_cal = length(time)
let t_cal = time[n_cal - 1]
let ready_end = v(ready)[n_cal - 1]
let fail_end = v(fail)[n_cal - 1]
let code = 8 * (v(qc3)[n_cal - 1] gt half) + 4 * (v(qc2)[n_cal - 1] gt half)
let code = code + 2 * (v(qc1)[n_cal - 1] gt half) + (v(qc0)[n_cal - 1] gt half)
meas tran det_max max v(det) from=$&t_from to=$&t_cal
let det_rose = det_max gt half
if fail_end gt half
  echo linearity: fail rose at $&t_cal s at code $&code with det risen $&det_rose so no figure is printed
  quit
end
if ready_end lt half
  echo linearity: ready did not rise by $&t_cal s, so no figure is printed
  quit
end
if det_rose lt 1
  echo linearity: det never rose during the calibration, so no figure is printed
  quit
end
echo linearity: ready $&t_cal
print code t_cal
quit
.endc
"}
