Second review of the plan
=========================

The cases below came from a second reading of the plan and the specification. Each held for the plan as written. The state of each is given with the test, run or pending row that carries it, and the rule that the unbuilt parts must follow is part of the block description (``docs/qfilter.md``).

1. Live tone during calibration
-------------------------------

The detector cannot tell a received tone from oscillation. A -30 dBm in-band tone (10 mV peak) reaches 100 mV on the tank at Q_eff 45, so det rises with no oscillation, and after the back-off the filter holds about Q_eff 24. The wake rows keep rfin silent, so none of them shows it.

State: not built yet. The input pair's gates are to be shorted together, at their DC bias, from en until the code is held, and the -30 dBm case is to run in CI. Pending row ``qfilter:crossings:live_tone``.

2. Ready on a failed calibration
--------------------------------

ready was defined as "code held", so it also rises after a calibration that raised fail. The wake rows read only Q_eff, oscillation and t_ready, and a saturated or dead detector can pass all three.

State: not built yet. ready stays low while fail is high, and the wake and linearity benches print no figures unless ready is high, fail is low and det rose. Pending row ``qfilter:controller:ready_on_fail``.

3. Centre detuned by the Q code
-------------------------------

Each Q code switches PMOS copies across the tank, so the centre moves with the code that calibration picks. A 40 fF step on a 1.4 pF tank moves it by 34 MHz, 5.9 dB down at 2.44 GHz for Q_eff 60, so p1db reads about 6 dB high and the ring-down Q_eff is taken off 2.44 GHz.

State: not built yet. The benches measure the centre after ready and retune and recalibrate until it lies within a tenth of the bandwidth of 2.44 GHz, or print nothing. Pending rows ``qfilter:benches:sky130:centre`` and ``qfilter:benches:sg13g2:centre``.

4. Retune after calibration
---------------------------

With winding loss dominant Rp rises with the square of frequency, 6.8 % from 2.40 to 2.48 GHz. A code held at gmn*Rp 0.95 at 2.40 GHz oscillates at 2.48 GHz, and a Q_eff of 26 at 2.48 GHz falls to about 23 at 2.40 GHz.

State: not built yet. fc, vt and vq may change only while en is low, which the port table of the block description now states. The controller description and the datasheets are not written yet. Pending row ``qfilter:controller:retune``.

5. No wiring resistance in the filter sign-off
----------------------------------------------

Cells holding spirals are extracted with capacitance only, and qfilter holds every spiral, so the resistance of leads, bank wiring, vias and supply routing never reaches a bench. One ohm beside a 3.8 ohm winding cuts Rp by 20 %, enough to turn a gmn*Rp of 1.10 in sign-off into 0.88 on silicon.

State: not built yet. Everything except the spiral windings goes into a child cell extracted with resistance and capacitance. Pending rows ``qfilter:pex:sky130:wiring_r`` and ``qfilter:pex:sg13g2:wiring_r``.

6. Capacitance corner lost after layout
---------------------------------------

After layout the spiral model held only L and R, and the winding capacitance came from extraction as fixed capacitors, so spiral_cscale acted on nothing in the binding rows.

State: fixed. The post-layout model adds (spiral_cscale - 1) times half of its own winding capacitance at each end, on both kits. The lone spirals show it in the rows spiral_c_tt, spiral_c_ss_hot and spiral_c_ff_cold of both configurations: the shunt capacitance reads 240.1, 266.5 and 213.6 fF on SKY130 and 44.2, 51.3 and 37.1 fF on SG13G2 at tt, ss_hot and ff_cold (sign-off runs of 2026-12-21), where a lost corner would read the typical figure at all three. The tests ``test_forms_in_ngspice`` and ``test_scaled_figures`` hold the same shift in ngspice. The filter's centre frequency is checked against the corner once the tune bench runs on the extracted filter.
