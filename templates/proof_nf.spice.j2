* common-source {{ device }} at {{ '%g' % (f_hz / 1e9) }} GHz from a {{ '%g' % rs }} ohm source
* rendered by python -m qfilter proof from templates/proof_nf.spice.j2
{{ lib }}
.temp {{ '%g' % temp_c }}

* source: EMF, gate bias, Rs
Vsrc in 0 dc 0 ac 1
Vb gb in dc {{ '%g' % vgs }}
Rs gb g {{ '%g' % rs }}

Xm1 d g 0 0 {{ device }} {{ size }}

* drain held at AC ground; its current is the output
Vdd d 0 dc {{ '%g' % vdd }}
Hout out 0 Vdd 1

* tank loss, carrying no DC current
Rp d dp {{ '%g' % rp }}
Vp dp 0 dc {{ '%g' % vdd }}

.control
set num_threads=1
op
noise v(out) vsrc lin 1 {{ f_hz }} {{ f_hz }}

* gate driven directly for the low-frequency transconductance
alter rs = 1m
ac lin 1 1e6 1e6
let gm_ms = mag(v(out) / v(g)) * 1e3
let id_ma = -op1.vdd#branch * 1e3
let f_sim = noise1.inoise_spectrum^2 / (4 * {{ k_b }} * {{ temp_k }} * {{ rs }})
print id_ma f_sim gm_ms
quit
.endc

.end
