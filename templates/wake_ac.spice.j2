* wake bench's AC check at the held code {{ code }}, rendered by python -m qfilter bench filter wake
{% for path in includes -%}
.include "{{ path }}"
{% endfor -%}
{% for line in params -%}
{{ line }}
{% endfor -%}
Vdd vdd 0 dc {vdd}
Ven en 0 dc {vdd}
{% for k in range(4) -%}
Vq{{ k }} qc{{ k }} 0 dc {vdd * {{ bits[k] }}}
Vf{{ k }} fc{{ k }} 0 dc {vdd * wake_fc{{ k }}}
{% endfor -%}
Vvq vq 0 dc {vq_nom}
Vvt vt 0 dc {wake_vt}
Vgs gshort 0 dc 0
Rsrc rfin 0 50
Clp outp 0 50f
Cln outn 0 50f
Cdet det 0 10f
Iz outn outp dc 0 ac 1
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
xdut vdd 0 rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort qfilter
.control
set num_threads=1
* a coarse sweep finds the peak of the differential impedance, a fine one
* around it takes Q_eff from the -3 dB bandwidth, as the equation proofs do;
* the sweep's ends live in the constants plot, which destroy leaves
let f_lo_sweep = 0
let f_hi_sweep = 0
ac lin 1101 1.9e9 3.0e9
let zm = mag(v(outp) - v(outn))
let n_ac = length(zm)
let ix = vector(n_ac)
let i_peak = vecmax((zm ge vecmax(zm)) * ix)
let f_peak = real(frequency[i_peak])
let const.f_lo_sweep = 0.95 * f_peak
let const.f_hi_sweep = 1.05 * f_peak
destroy all
ac lin 4001 $&f_lo_sweep $&f_hi_sweep
let zm = mag(v(outp) - v(outn))
meas ac z_top max zm
let z3 = z_top / sqrt(2)
meas ac f_lo when zm=z3 rise=1
meas ac f_hi when zm=z3 fall=last
let f_ac = sqrt(f_lo * f_hi)
let q_ac = f_ac / (f_hi - f_lo)
print q_ac f_ac
quit
.endc
.end
