* {{ cell }} spiral bench: series L, Q and shunt C at {{ '%g' % (f_hz / 1e9) }} GHz after extraction
* rendered by python -m qfilter from templates/bench_spiral_ac.spice.j2; the two ports are driven in turn
{% if header %}
.include "{{ header }}"
.include "{{ model }}"
.include "{{ netlist }}"
{% endif %}
Xdut la lb {{ extra_ports }}{{ cell }}
Vla la 0 dc 0 ac 1
Vlb lb 0 dc 0 ac 0

.control
set num_threads=1
set noaskquit

* drive la, lb held at ground
ac lin 1 {{ f_hz }} {{ f_hz }}

* drive lb, la held at ground
alter @vla[acmag] = 0
alter @vlb[acmag] = 1
ac lin 1 {{ f_hz }} {{ f_hz }}

* series branch from the first run, shunt branches from both
let w = 2 * pi * {{ f_hz }}
let zs = 1 / ac1.vlb#branch
let ya = -(ac1.vla#branch + ac1.vlb#branch)
let yb = -(ac2.vla#branch + ac2.vlb#branch)
let l_nh = imag(zs) / w * 1e9
let q = imag(zs) / real(zs)
let c_ff = imag(ya + yb) / w * 1e15
print l_nh q c_ff
quit
.endc

.end
