v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* tune.sch  --  testbench of the tuning range and bands
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {tune bench: centre per frequency code at both varactor ends, at Q code 0 and the top stable code} -900 -620 0 0 0.5 0.5 {}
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
C {vsource.sym} -660 -420 0 0 {name=Vvq value="dc \{vq_nom\}"}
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
T {50 ohm source, loads and bench-only sources} -900 300 0 0 0.25 0.25 {}
C {vsource.sym} -860 400 0 0 {name=Vsrc value="dc 0 ac 1"}
C {lab_pin.sym} -860 370 0 0 {name=l47 lab=src}
C {gnd.sym} -860 430 0 0 {name=l48 lab=0}
C {res.sym} -760 400 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -760 370 0 0 {name=l49 lab=src}
C {lab_pin.sym} -760 430 0 0 {name=l50 lab=rfin}
C {isource.sym} -660 400 0 0 {name=Itp value="dc 0 ac 0"}
C {gnd.sym} -660 370 0 0 {name=l51 lab=0}
C {lab_pin.sym} -660 430 0 0 {name=l52 lab=outp}
C {isource.sym} -560 400 0 0 {name=Itn value="dc 0 ac 0"}
C {lab_pin.sym} -560 370 0 0 {name=l53 lab=outn}
C {gnd.sym} -560 430 0 0 {name=l54 lab=0}
C {capa.sym} -460 400 0 0 {name=Clp value=50f m=1}
C {lab_pin.sym} -460 370 0 0 {name=l55 lab=outp}
C {gnd.sym} -460 430 0 0 {name=l56 lab=0}
C {capa.sym} -360 400 0 0 {name=Cln value=50f m=1}
C {lab_pin.sym} -360 370 0 0 {name=l57 lab=outn}
C {gnd.sym} -360 430 0 0 {name=l58 lab=0}
C {res.sym} -260 400 0 0 {name=Rdet value=1Meg m=1}
C {lab_pin.sym} -260 370 0 0 {name=l59 lab=det}
C {gnd.sym} -260 430 0 0 {name=l60 lab=0}
C {bsource.sym} -160 400 0 0 {name=Btemp VAR=V FUNC=temper m=1}
C {lab_pin.sym} -160 370 0 0 {name=l61 lab=tsense}
C {gnd.sym} -160 430 0 0 {name=l62 lab=0}
C {code.sym} 300 -560 0 0 {name=control only_toplevel=false value="* Newton starts the tank at half the supply: where its first iteration
* fails, ngspice's stepping drives the tank to voltages at which the
* charge expression of the SKY130 varactor (log of cosh) overflows
.nodeset v(outp)=\{vdd/2\} v(outn)=\{vdd/2\}
* held codes of the design point, four slots written by python -m qfilter deck
* filter (an unused slot has temperature -1000 and never matches)
.csparam held1_temp = \{held1_temp\}
.csparam held1_vdd = \{held1_vdd\}
.csparam held1_code = \{held1_code\}
.csparam held2_temp = \{held2_temp\}
.csparam held2_vdd = \{held2_vdd\}
.csparam held2_code = \{held2_code\}
.csparam held3_temp = \{held3_temp\}
.csparam held3_vdd = \{held3_vdd\}
.csparam held3_code = \{held3_code\}
.csparam held4_temp = \{held4_temp\}
.csparam held4_vdd = \{held4_vdd\}
.csparam held4_code = \{held4_code\}
.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(tsense) v(vdd)

* State lives in the constants plot. Each analysis plot is destroyed once
* read, and state is written as const.NAME, because a plain let while an
* analysis plot is current would make a copy in that plot.
let t_run = 0
let v_run = 0
let slot_t = vector(4)
let slot_v = vector(4)
let slot_c = vector(4)
let held = -1
let matches = 0
let slot = 0
let f_code0 = vector(32)
let f_top = vector(32)
let tops = vector(32)
let failed = 0
let fc = 0
let ve = 0
let setting = 0
let vt_set = 0
let code = 0
let top = -1
let guess = 0
let last_code0 = 0
let fx_code0 = 0
let fx_top = 0
let stepping = 0
let testing = 0
let level = 0
let stable = 0
let found = 0
let f_cross = 0
let re_cross = 0
let lo = 0
let hi = 0
let np = 0
let pass = 0
let q_set = 0
let centre = 0
let centring = 0
let wide_done = 0
let edge = 0
let f_peak = 0
let f_fit = 0
let shown0 = 0
let shown1 = 0

* corner of this run by temperature and supply, and its held code
op
let const.t_run = v(tsense)
let const.v_run = v(vdd)
destroy all
let slot_t[0] = held1_temp
let slot_v[0] = held1_vdd
let slot_c[0] = held1_code
let slot_t[1] = held2_temp
let slot_v[1] = held2_vdd
let slot_c[1] = held2_code
let slot_t[2] = held3_temp
let slot_v[2] = held3_vdd
let slot_c[2] = held3_code
let slot_t[3] = held4_temp
let slot_v[3] = held4_vdd
let slot_c[3] = held4_code
while slot lt 4
  if (abs(slot_t[slot] - t_run) lt 0.01) and (abs(slot_v[slot] - v_run) lt 0.001)
    let held = slot_c[slot]
    let matches = matches + 1
  end
  let slot = slot + 1
end

* settings: frequency code, then varactor end
while fc lt 16
  let const.ve = 0
  while ve lt 2
    let const.setting = 2*fc + ve
    let const.vt_set = ve * v_run
    alter vfcode dc = $&fc
    alter vvt dc = $&vt_set

    * Stability test (L2). A differential test current drives the tank and
    * Z = v(outp,outn)/i. Re Z where Im Z falls through zero near the peak
    * is positive on a stable setting and negative on one that oscillates,
    * and a setting with no such crossing counts as unstable. The Q code
    * steps up from 0 until the test fails. Each test looks 20 MHz either
    * side of the previous crossing at 1 MHz; where it finds none, a wide
    * sweep (1.6 to 3.6 GHz at 10 MHz) locates the crossing and a fine one
    * reads it.
    alter @vsrc[acmag] = 0
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    let const.code = 0
    let const.top = -1
    let const.guess = last_code0
    let const.fx_code0 = 0
    let const.fx_top = 0
    let const.stepping = 1
    while stepping gt 0
      alter vqcode dc = $&code
      let const.level = 1
      if guess eq 0
        let const.level = 0
      end
      let const.stable = 0
      let const.testing = 1
      while testing gt 0
        if level eq 0
          ac lin 201 1.6e9 3.6e9
        else
          let const.lo = guess - 20e6
          let const.hi = guess + 20e6
          ac lin 41 $&lo $&hi
        end
        let zim = imag(v(outp) - v(outn))
        let ff = real(frequency)
        let nf = length(ff)
        let near = guess
        if level eq 0
          let zm = mag(v(outp) - v(outn))
          let near = ff[vecmax((zm ge vecmax(zm)) * vector(nf))]
        end
        let dist = abs(ff[0,nf-2] - near) + ((zim[0,nf-2] le 0) | (zim[1,nf-1] gt 0)) * 1e12
        let const.found = vecmin(dist) lt 1e11
        if found gt 0
          let ic = vecmin((dist gt vecmin(dist)) * 1e9 + vector(nf-1))
          let tx = zim[ic] / (zim[ic] - zim[ic+1])
          let const.f_cross = ff[ic] + tx * (ff[ic+1] - ff[ic])
          let zre = real(v(outp) - v(outn))
          let const.re_cross = zre[ic] + tx * (zre[ic+1] - zre[ic])
        end
        destroy all
        if found eq 0
          if level eq 1
            let const.level = 0
          else
            echo tune: fc $&fc vt $&vt_set code $&code has no zero crossing of Im Z near the peak and counts as unstable
            let const.testing = 0
          end
        else
          if level eq 0
            let const.guess = f_cross
            let const.level = 2
          else
            let const.stable = re_cross gt 0
            let const.testing = 0
          end
        end
      end
      if stable gt 0
        let const.top = code
        let const.guess = f_cross
        let const.fx_top = f_cross
        if code eq 0
          let const.fx_code0 = f_cross
          let const.last_code0 = f_cross
        end
        let const.code = code + 1
        if code gt 15
          let const.stepping = 0
        end
      else
        let const.stepping = 0
      end
    end
    let const.tops[setting] = top

    * Centre at code 0 and at the top stable code: the peak of
    * |v(outp,outn)| for the drive on rfin, 20 MHz either side of the
    * crossing at 0.25 MHz with a parabola through the top three points,
    * after a wide sweep where the peak lies at an edge.
    alter @vsrc[acmag] = 1
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    let const.pass = 0
    while pass lt 2
      let const.centre = 0
      let const.q_set = 0
      let const.guess = fx_code0
      if pass eq 1
        let const.q_set = top
        let const.guess = fx_top
      end
      if q_set ge 0
        alter vqcode dc = $&q_set
        let const.level = 1
        let const.wide_done = 0
        if guess eq 0
          let const.level = 0
        end
        let const.centring = 1
        while centring gt 0
          if level eq 0
            ac lin 201 1.6e9 3.6e9
            let const.wide_done = 1
          else
            let const.lo = guess - 20e6
            let const.hi = guess + 20e6
            ac lin 161 $&lo $&hi
          end
          let hm = mag(v(outp) - v(outn))
          let ff = real(frequency)
          let nf = length(ff)
          let pk = vecmax((hm ge vecmax(hm)) * vector(nf))
          let const.edge = (pk eq 0) | (pk eq nf-1)
          let const.f_peak = ff[pk]
          if edge eq 0
            let const.f_fit = ff[pk] + 0.5 * (hm[pk-1] - hm[pk+1]) / (hm[pk-1] - 2*hm[pk] + hm[pk+1]) * (ff[1] - ff[0])
          end
          destroy all
          if level eq 0
            if edge gt 0
              echo tune: fc $&fc vt $&vt_set code $&q_set has its peak outside 1.6 to 3.6 GHz
              let const.failed = failed + 1
              let const.centring = 0
            else
              let const.guess = f_peak
              let const.level = 1
            end
          else
            if edge eq 0
              let const.centre = f_fit
              let const.centring = 0
            else
              if wide_done gt 0
                echo tune: fc $&fc vt $&vt_set code $&q_set has no peak inside the fine sweep
                let const.failed = failed + 1
                let const.centring = 0
              else
                let const.level = 0
              end
            end
          end
        end
      end
      if pass eq 0
        let const.f_code0[setting] = centre
      else
        let const.f_top[setting] = centre
      end
      let const.pass = pass + 1
    end
    let const.shown0 = f_code0[setting]
    let const.shown1 = f_top[setting]
    echo tune: fc $&fc vt $&vt_set top code $&top centre $&shown0 Hz at code 0 and $&shown1 Hz at the top code
    let const.ve = ve + 1
  end
  let const.fc = fc + 1
end

* figures
let top_code = vecmin(tops)
print top_code
let usable = 0
if matches ne 1
  echo tune: no corner of the design point has temperature $&t_run C and supply $&v_run V so f_low_ghz f_high_ghz and overlap_mhz are not printed
else
  if top_code lt held
    echo tune: the top stable code $&top_code is under the held code $&held of this corner so f_low_ghz f_high_ghz and overlap_mhz are not printed
  else
    if failed gt 0
      echo tune: $&failed centre frequencies were not found so f_low_ghz f_high_ghz and overlap_mhz are not printed
    else
      let usable = 1
    end
  end
end
if usable gt 0
  * f_low at the all-in frequency code, f_high at code 0, each at the Q
  * code that is worse for it
  let f_low_ghz = min(max(f_code0[30], f_top[30]), max(f_code0[31], f_top[31])) / 1e9
  let f_high_ghz = max(min(f_code0[0], f_top[0]), min(f_code0[1], f_top[1])) / 1e9

  * overlap of adjacent bands whose overlap or gap meets 2.40 to 2.48 GHz
  let worst = 1e12
  let touching = 0
  let band = f_code0
  let cq = 0
  while cq lt 2
    if cq eq 1
      let band = f_top
    end
    let k = 0
    while k lt 15
      let edge_lo = max(min(band[2*k], band[2*k+1]), min(band[2*k+2], band[2*k+3]))
      let edge_hi = min(max(band[2*k], band[2*k+1]), max(band[2*k+2], band[2*k+3]))
      if (min(edge_lo, edge_hi) le 2.48e9) and (max(edge_lo, edge_hi) ge 2.40e9)
        let touching = touching + 1
        let worst = min(worst, edge_hi - edge_lo)
      end
      let k = k + 1
    end
    let cq = cq + 1
  end
  print f_low_ghz
  print f_high_ghz
  if touching gt 0
    let overlap_mhz = worst / 1e6
    print overlap_mhz
  else
    echo tune: no pair of adjacent bands meets 2.40 to 2.48 GHz so overlap_mhz is not printed
  end
end
quit
.endc
"}
