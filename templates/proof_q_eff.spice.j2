* ideal tank with a negative conductance: Q_eff from the -3 dB bandwidth
* rendered by python -m qfilter proof from templates/proof_q_eff.spice.j2

Iin 0 tank dc 0 ac 1
Rp tank 0 {{ '%.9e' % rp }}
Lt tank 0 {{ '%.9e' % l_h }}
Ct tank 0 {{ '%.9e' % c_f }}
* current into the tank of gmn times its voltage
Gneg 0 tank tank 0 {{ '%.9e' % gmn }}

.control
set num_threads=1
ac lin {{ points }} {{ '%.6e' % f_start }} {{ '%.6e' % f_stop }}
meas ac zpk max vm(tank)
let z3 = zpk / sqrt(2)
meas ac f_lo when vm(tank)=z3 rise=1
meas ac f_hi when vm(tank)=z3 fall=1
let f0 = sqrt(f_lo * f_hi)
let q_eff = f0 / (f_hi - f_lo)
print q_eff f0
quit
.endc

.end
