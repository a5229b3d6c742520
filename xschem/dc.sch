v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* dc.sch  --  testbench of the supply current
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {dc bench: supply current enabled over every code, and powered down} -900 -620 0 0 0.5 0.5 {}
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
C {gnd.sym} -100 120 0 0 {name=l18 lab=0}
T {supply, enable and control voltages} -900 -520 0 0 0.25 0.25 {}
C {vsource.sym} -860 -420 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -860 -450 0 0 {name=l19 lab=vdd}
C {gnd.sym} -860 -390 0 0 {name=l20 lab=0}
C {vsource.sym} -760 -420 0 0 {name=Ven value="dc \{vdd\}"}
C {lab_pin.sym} -760 -450 0 0 {name=l21 lab=en}
C {gnd.sym} -760 -390 0 0 {name=l22 lab=0}
C {vsource.sym} -660 -420 0 0 {name=Vvq value="dc 0"}
C {lab_pin.sym} -660 -450 0 0 {name=l23 lab=vq}
C {gnd.sym} -660 -390 0 0 {name=l24 lab=0}
C {vsource.sym} -560 -420 0 0 {name=Vvt value="dc 0"}
C {lab_pin.sym} -560 -450 0 0 {name=l25 lab=vt}
C {gnd.sym} -560 -390 0 0 {name=l26 lab=0}
C {vsource.sym} -460 -420 0 0 {name=Vqcode value="dc 0"}
C {lab_pin.sym} -460 -450 0 0 {name=l27 lab=qcode}
C {gnd.sym} -460 -390 0 0 {name=l28 lab=0}
C {vsource.sym} -360 -420 0 0 {name=Vfcode value="dc 0"}
C {lab_pin.sym} -360 -450 0 0 {name=l29 lab=fcode}
C {gnd.sym} -360 -390 0 0 {name=l30 lab=0}
T {code bits, high at vdd, from the code voltages qcode and fcode} -900 -300 0 0 0.25 0.25 {}
C {bsource.sym} -860 -220 0 0 {name=Bqc0 VAR=V FUNC="\{vdd\}*(floor(floor(v(qcode)+0.5)/1)-2*floor(floor(v(qcode)+0.5)/2))" m=1}
C {lab_pin.sym} -860 -250 0 0 {name=l31 lab=qc0}
C {gnd.sym} -860 -190 0 0 {name=l32 lab=0}
C {bsource.sym} -460 -220 0 0 {name=Bfc0 VAR=V FUNC="\{vdd\}*(floor(floor(v(fcode)+0.5)/1)-2*floor(floor(v(fcode)+0.5)/2))" m=1}
C {lab_pin.sym} -460 -250 0 0 {name=l33 lab=fc0}
C {gnd.sym} -460 -190 0 0 {name=l34 lab=0}
C {bsource.sym} -760 -220 0 0 {name=Bqc1 VAR=V FUNC="\{vdd\}*(floor(floor(v(qcode)+0.5)/2)-2*floor(floor(v(qcode)+0.5)/4))" m=1}
C {lab_pin.sym} -760 -250 0 0 {name=l35 lab=qc1}
C {gnd.sym} -760 -190 0 0 {name=l36 lab=0}
C {bsource.sym} -360 -220 0 0 {name=Bfc1 VAR=V FUNC="\{vdd\}*(floor(floor(v(fcode)+0.5)/2)-2*floor(floor(v(fcode)+0.5)/4))" m=1}
C {lab_pin.sym} -360 -250 0 0 {name=l37 lab=fc1}
C {gnd.sym} -360 -190 0 0 {name=l38 lab=0}
C {bsource.sym} -660 -220 0 0 {name=Bqc2 VAR=V FUNC="\{vdd\}*(floor(floor(v(qcode)+0.5)/4)-2*floor(floor(v(qcode)+0.5)/8))" m=1}
C {lab_pin.sym} -660 -250 0 0 {name=l39 lab=qc2}
C {gnd.sym} -660 -190 0 0 {name=l40 lab=0}
C {bsource.sym} -260 -220 0 0 {name=Bfc2 VAR=V FUNC="\{vdd\}*(floor(floor(v(fcode)+0.5)/4)-2*floor(floor(v(fcode)+0.5)/8))" m=1}
C {lab_pin.sym} -260 -250 0 0 {name=l41 lab=fc2}
C {gnd.sym} -260 -190 0 0 {name=l42 lab=0}
C {bsource.sym} -560 -220 0 0 {name=Bqc3 VAR=V FUNC="\{vdd\}*(floor(floor(v(qcode)+0.5)/8)-2*floor(floor(v(qcode)+0.5)/16))" m=1}
C {lab_pin.sym} -560 -250 0 0 {name=l43 lab=qc3}
C {gnd.sym} -560 -190 0 0 {name=l44 lab=0}
C {bsource.sym} -160 -220 0 0 {name=Bfc3 VAR=V FUNC="\{vdd\}*(floor(floor(v(fcode)+0.5)/8)-2*floor(floor(v(fcode)+0.5)/16))" m=1}
C {lab_pin.sym} -160 -250 0 0 {name=l45 lab=fc3}
C {gnd.sym} -160 -190 0 0 {name=l46 lab=0}
T {50 ohm source and loads} -900 300 0 0 0.25 0.25 {}
C {vsource.sym} -860 400 0 0 {name=Vsrc value="dc 0"}
C {lab_pin.sym} -860 370 0 0 {name=l47 lab=src}
C {gnd.sym} -860 430 0 0 {name=l48 lab=0}
C {res.sym} -760 400 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -760 370 0 0 {name=l49 lab=src}
C {lab_pin.sym} -760 430 0 0 {name=l50 lab=rfin}
C {capa.sym} -660 400 0 0 {name=Clp value=50f m=1}
C {lab_pin.sym} -660 370 0 0 {name=l51 lab=outp}
C {gnd.sym} -660 430 0 0 {name=l52 lab=0}
C {capa.sym} -560 400 0 0 {name=Cln value=50f m=1}
C {lab_pin.sym} -560 370 0 0 {name=l53 lab=outn}
C {gnd.sym} -560 430 0 0 {name=l54 lab=0}
C {res.sym} -460 400 0 0 {name=Rdet value=1Meg m=1}
C {lab_pin.sym} -460 370 0 0 {name=l55 lab=det}
C {gnd.sym} -460 430 0 0 {name=l56 lab=0}
C {code.sym} 300 -560 0 0 {name=control only_toplevel=false value="* Newton starts the tank at half the supply: where its first iteration
* fails, ngspice's stepping drives the tank to voltages at which the
* charge expression of the SKY130 varactor (log of cosh) overflows
.nodeset v(outp)=\{vdd/2\} v(outn)=\{vdd/2\}
.control
set num_threads=1
set noaskquit
save vdd#branch vvq#branch vvt#branch v(vdd)

* State lives in the constants plot, written as const.NAME (see tune.sch).
let v_run = 0
let ends = vector(2)
let vq_set = 0
let vt_set = 0
let on_max = 0
let off_max = 0
let points = 0
let idd_on_ma = 0
let idd_off_ua = 0
let combo = 0

op
let const.v_run = v(vdd)
destroy all
let ends[1] = v_run

* Supply current: the current from vdd plus the currents that vq and vt
* draw, each taken as a magnitude. en high: every Q and frequency code at
* both ends of vq and vt. en low: Q code 0, which the controller holds
* while en is low, every frequency code and both ends of vq and vt.
while combo lt 4
  let const.vq_set = ends[floor(combo/2)]
  let const.vt_set = ends[combo - 2*floor(combo/2)]
  alter vvq dc = $&vq_set
  alter vvt dc = $&vt_set

  alter ven dc = $&v_run
  dc vqcode 0 15 1 vfcode 0 15 1
  let idd = abs(vdd#branch) + abs(vvq#branch) + abs(vvt#branch)
  let const.on_max = max(on_max, vecmax(idd))
  let const.points = points + length(idd)
  destroy all

  alter ven dc = 0
  alter vqcode dc = 0
  dc vfcode 0 15 1
  let idd = abs(vdd#branch) + abs(vvq#branch) + abs(vvt#branch)
  let const.off_max = max(off_max, vecmax(idd))
  let const.points = points + length(idd)
  destroy all
  let const.combo = combo + 1
end

* every point of every sweep must have been solved
if points eq 4 * (256 + 16)
  let idd_on_ma = on_max * 1e3
  let idd_off_ua = off_max * 1e6
  print idd_on_ma
  print idd_off_ua
else
  echo dc: $&points of 1088 operating points were solved so nothing is printed
end
quit
.endc
"}
