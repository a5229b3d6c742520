v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* ac.sch  --  testbench of noise figure and gain at Q_eff 25
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {ac bench: Q_eff 25 at 2.44 GHz, stability, noise figure and gain} -900 -620 0 0 0.5 0.5 {}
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
C {vsource.sym} -660 -420 0 0 {name=Vvq value="dc \{vdd\}"}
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
* the design point's vq_nom, written by python -m qfilter deck filter
.csparam vq_scan = \{vq_nom\}
.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(tsense) v(vdd) inoise_spectrum

* State lives in the constants plot, written as const.NAME (see tune.sch).
let t_run = 0
let v_run = 0
let f_target = 2.44e9
let q_target = 25
let phase = 1
let search = 1
let slot = 0
let fc_set = 0
let vt_set = 0
let code = 0
let vq_set = 0
let scan_code = 0
let scan_vq = 0
let f_scan = vector(32)
let best = 0
let margin = 0
let best_margin = -1
let va = 0
let vb = 0
let fa = 0
let fb = 0
let qa = 0
let qb = 0
let sb = 0
let steps = 0
let best_err = 0
let best_vt = 0
let pending = 0
let reached = 1
let failed = 0
let need_stab = 0
let m_f = 0
let m_q = 0
let m_stable = 0
let level = 0
let guess = 0
let testing = 0
let found = 0
let f_cross = 0
let re_cross = 0
let lo = 0
let hi = 0
let dtemp_src = 0
let nf_db = 0
let q_eff = 0
let gain_db = 0
let f0_ghz = 0
let q_code = 0
let vq = 0

* corner temperature and supply
op
let const.t_run = v(tsense)
let const.v_run = v(vdd)
destroy all
let scan_vq = vq_scan

* Phases: 1 scan every band at the scan setting, 2 bisect vt in the band
* that holds 2.44 GHz deepest, 3 step the Q code with vq at 0, 4 bisect vq
* within that code, 5 end of a search. The first scan of the bands is
* taken at code 0 with vq at vq_nom, the setting at which calibration
* starts, whose peak is sharp enough to centre on at every corner; the
* weakest setting (vq at vdd) loads the tank so far that its peak can be
* lost. Each search then steps upward from code 0 with vq at 0 and
* bisects vq downward from vdd (phases 3 and 4), so no setting past the
* first crossing of 25 is taken. At the end of the first search the bands
* are scanned once more at the setting found, and the search is repeated
* at the new centre. The measurement that ends the second search is the
* final check.
while phase lt 6
  if phase eq 1
    let const.fc_set = floor(slot/2)
    let const.vt_set = (slot - 2*fc_set) * v_run
    let const.code = scan_code
    let const.vq_set = scan_vq
  end
  if phase eq 2
    let const.vt_set = (va + vb) / 2
  end
  let const.need_stab = phase ge 3
  alter vfcode dc = $&fc_set
  alter vvt dc = $&vt_set
  alter vqcode dc = $&code
  alter vvq dc = $&vq_set

  * centre and Q_eff for the drive on rfin, 1.9 to 3.0 GHz at 2.5 MHz,
  * with a parabola through the peak and the -3 dB points interpolated
  alter @vsrc[acmag] = 1
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  ac lin 441 1.9e9 3.0e9
  let hm = mag(v(outp) - v(outn))
  let ff = real(frequency)
  let nf = length(ff)
  let ix = vector(nf)
  let pk = vecmax((hm ge vecmax(hm)) * ix)
  let const.m_f = 0
  let const.m_q = 0
  if (pk gt 0) and (pk lt nf-1)
    let const.m_f = ff[pk] + 0.5 * (hm[pk-1] - hm[pk+1]) / (hm[pk-1] - 2*hm[pk] + hm[pk+1]) * (ff[1] - ff[0])
    let lvl = hm[pk] / sqrt(2)
    let below = hm lt lvl
    if (vecmax(below * (ix lt pk)) gt 0) and (vecmax(below * (ix gt pk)) gt 0)
      let il = vecmax(below * (ix lt pk) * ix)
      let ir = vecmin(ix + (1 - below * (ix gt pk)) * 1e9)
      let f_l = ff[il] + (lvl - hm[il]) / (hm[il+1] - hm[il]) * (ff[1] - ff[0])
      let f_r = ff[ir-1] + (lvl - hm[ir-1]) / (hm[ir] - hm[ir-1]) * (ff[1] - ff[0])
      let const.m_q = m_f / (f_r - f_l)
    end
  end
  destroy all

  * Stability test (L2), as in tune.sch: Re Z of the differential test
  * current where Im Z falls through zero nearest the centre, 50 MHz either
  * side at 1 MHz, else over 1.6 to 3.6 GHz and then 20 MHz either side
  let const.m_stable = 1
  if need_stab gt 0
    alter @vsrc[acmag] = 0
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    let const.m_stable = 0
    let const.guess = m_f
    let const.level = 1
    if guess eq 0
      let const.level = 0
    end
    let const.testing = 1
    while testing gt 0
      if level eq 0
        ac lin 201 1.6e9 3.6e9
      end
      if level eq 1
        let const.lo = guess - 50e6
        let const.hi = guess + 50e6
        ac lin 101 $&lo $&hi
      end
      if level eq 2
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
          echo ac: code $&code vq $&vq_set has no zero crossing of Im Z near the peak and counts as unstable
          let const.testing = 0
        end
      else
        if level eq 0
          let const.guess = f_cross
          let const.level = 2
        else
          let const.m_stable = re_cross gt 0
          let const.testing = 0
        end
      end
    end
  end

  * phase 1: band scan, then the band with 2.44 GHz deepest inside
  if phase eq 1
    let const.f_scan[slot] = m_f
    let const.slot = slot + 1
    if slot eq 32
      let const.best_margin = -1
      let const.slot = 0
      while slot lt 16
        let const.fa = f_scan[2*slot]
        let const.fb = f_scan[2*slot+1]
        if (fa gt 0) and (fb gt 0)
          let const.margin = min(f_target - min(fa, fb), max(fa, fb) - f_target)
          if margin gt best_margin
            let const.best_margin = margin
            let const.best = slot
          end
        end
        let const.slot = slot + 1
      end
      let const.slot = 0
      if best_margin lt 0
        echo ac: 2.44 GHz lies in no band at code $&scan_code vq $&scan_vq
        let const.failed = 1
        let const.phase = 6
      else
        let const.fc_set = best
        let const.va = 0
        let const.vb = v_run
        let const.fa = f_scan[2*best]
        let const.fb = f_scan[2*best+1]
        let const.best_err = abs(fa - f_target)
        let const.best_vt = 0
        if abs(fb - f_target) lt best_err
          let const.best_err = abs(fb - f_target)
          let const.best_vt = v_run
        end
        let const.steps = 0
        let const.phase = 2
      end
    end
  else

  * phase 2: bisect vt on either sense, to 0.1 MHz or 12 steps
  if phase eq 2
    if abs(m_f - f_target) lt best_err
      let const.best_err = abs(m_f - f_target)
      let const.best_vt = vt_set
    end
    if (m_f - f_target) * (fa - f_target) gt 0
      let const.va = vt_set
      let const.fa = m_f
    else
      let const.vb = vt_set
      let const.fb = m_f
    end
    let const.steps = steps + 1
    if (steps ge 12) or (best_err lt 0.1e6)
      let const.vt_set = best_vt
      echo ac: search $&search centred at fc $&fc_set vt $&vt_set within $&best_err Hz
      let const.code = 0
      let const.vq_set = 0
      let const.phase = 3
    end
  else

  * phase 3: step the code up with vq at 0 until Q_eff reaches 25; an
  * unstable setting lies past the crossing and counts as reached
  if phase eq 3
    if (m_stable eq 0) or (m_q ge q_target)
      let const.qb = m_q
      let const.sb = m_stable
      let const.vq_set = v_run
      let const.pending = 1
      let const.phase = 4
    else
      if code ge 15
        echo ac: Q_eff $&m_q at the strongest setting stays under 25
        let const.reached = 0
        let const.phase = 5
      else
        let const.code = code + 1
      end
    end
  else

  * phase 4: the code at vq = vdd first; if it is past the crossing already,
  * that is the first setting past it, otherwise bisect vq 10 times and
  * keep the stable end nearer 25
  if phase eq 4
    if pending gt 0
      let const.pending = 0
      if (m_stable eq 0) or (m_q ge q_target)
        let const.phase = 5
      else
        let const.va = v_run
        let const.qa = m_q
        let const.vb = 0
        let const.steps = 0
        let const.vq_set = v_run / 2
      end
    else
      if (m_stable eq 0) or (m_q ge q_target)
        let const.vb = vq_set
        let const.qb = m_q
        let const.sb = m_stable
      else
        let const.va = vq_set
        let const.qa = m_q
      end
      let const.steps = steps + 1
      let const.vq_set = (va + vb) / 2
      if steps ge 10
        let const.vq_set = va
        if (sb gt 0) and (qb - q_target lt q_target - qa)
          let const.vq_set = vb
        end
        let const.phase = 5
      end
    end
  else

  * phase 5: the measurement above was taken at the search's setting
  if phase eq 5
    if search eq 1
      echo ac: first search ends at code $&code vq $&vq_set with Q_eff $&m_q and centre $&m_f Hz
      let const.search = 2
      let const.scan_code = code
      let const.scan_vq = vq_set
      let const.reached = 1
      let const.phase = 1
    else
      let const.phase = 6
    end
  end
  end
  end
  end
  end
end

* figures at the final setting
let usable = 0
if failed gt 0
  echo ac: no setting was found so nothing is printed
else
  if m_stable eq 0
    echo ac: code $&code vq $&vq_set is unstable so nf_db q_eff and gain_db are not printed
  else
    if (m_q eq 0) or (m_f eq 0)
      echo ac: code $&code vq $&vq_set has no measurable centre or bandwidth so nothing is printed
    else
      let usable = 1
    end
  end
end
if usable gt 0
  if reached eq 0
    echo ac: figures taken at the strongest setting because Q_eff 25 was not reached
  end

  * Noise figure with the source resistor held at 290 K through its dtemp
  * at every corner (I5), F = inoise^2 / (4 k 290 K Rs)
  let dtemp_src = 290 - 273.15 - t_run
  alter rsrc dtemp = $&dtemp_src
  alter @vsrc[acmag] = 1
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9
  let const.nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
  destroy all

  * gain from the matched input, half the source EMF
  ac lin 1 2.44e9 2.44e9
  let hd = mag(v(outp) - v(outn))
  let const.gain_db = 20 * log10(2 * hd)
  destroy all

  let q_eff = m_q
  let f0_ghz = m_f / 1e9
  let q_code = code
  let vq = vq_set
  print nf_db
  print q_eff
  print gain_db
  print f0_ghz
  print q_code
  print vq
end
quit
.endc
"}
