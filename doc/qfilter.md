# qfilter block description

## 1 Design

qfilter is one pole of a Q-enhanced LC resonator at 2.4 GHz, following section III of *A Fully Integrated Q-enhanced LC Filter with 6 dB Noise Figure at 2.5 GHz in SOI*. A single-ended 50 ohm input drives a lumped L-C balun, which feeds a grounded-tail NMOS input pair with NMOS cascodes and a differential LC tank. A cross-coupled PMOS pair on the tank shares the input pair's current and supplies the negative conductance. A switched bank of cross-coupled copies sets the coarse Q code and triode devices set the fine Q. A switched MIM bank and a MOS varactor tune the centre frequency. A peak detector flags oscillation, and the controller qcal steps the Q code up from code 0 until the flag rises, backs off and holds.

The netlist (templates/qfilter.spice.j2) draws every part from the kit's own devices. The PTAT bias core has a switch at the foot of its resistor and a long-L trickle device for start-up; with en low the mirror gate is pulled to vdd, the reference to ground, the core's resistor is cut and two small PMOS devices hold the tank at vdd, so that no node floats while the block is off. The coarse Q bank steers each bit's current between a cross-coupled and a diode-connected pair, so that the operating point does not move with the code. Each coarse frequency bit switches its two capacitors to ground with one NMOS a side and holds them at vdd through a small PMOS while the bit is low. The varactor is an inversion-mode MOS device with its gate on the tank and drain and source at vt (sg13_lv_pmos on SG13G2, sky130_fd_pr__nfet_01v8 on SKY130): the SKY130 kit's sky130_fd_pr__cap_var_lvt was tried first, but its charge expression (the log of a cosh of its voltage) overflows while ngspice sets up some decks, and signoff voids any run that prints an error.

The rules below bind the parts that are still to be built. Each is kept as a row of `signoff/pending` until the part exists and shows it.

## 2 Ports

The block's ports are listed below.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V on SG13G2, 1.8 V on SKY130 |
| vss | supply | ground and substrate |
| rfin | input | single-ended RF input, 50 ohm source |
| outp, outn | output | differential tank voltage |
| en | input | high powers the block up and starts a calibration |
| qc0 to qc3 | input | coarse Q code from the controller |
| fc0 to fc3 | input | coarse frequency code |
| vq | input | fine Q control voltage: the gate of the triode devices in the cross-coupled pair's sources, strongest at 0 V and weakest at vdd; the sizer states vq_nom, the voltage at which calibration runs |
| vt | input | varactor tuning voltage |
| det | output | peak detector flag, high while the tank oscillates |
| gshort | input | high shorts the input pair's gates together at their DC bias and ties rfin to vss, from the controller's gate-short output |

The next stage loads each output with 50 fF, which every bench and the sizer put on outp and outn. det is a full-swing logic output and gshort a logic input, both referred to vdd.

The netlist (design/KIT/qfilter.spice, rendered from design/KIT/sizes.json) puts the ports in the order of the table: vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort. On SKY130 each spiral is a met5 marker resistor (sky130_fd_pr__res_generic_m5) beside which the benches put the spiral model; on SG13G2 it is the kit's inductor2 device.

The calibration holds only for the channel at which it ran, because the tank's parallel loss resistance rises with the square of frequency when the winding loss dominates. A step from 2.40 to 2.48 GHz raises gmn*Rp by 6.8 %, which takes a held 0.95 into oscillation. fc0 to fc3, vt and vq may therefore change only while en is low, so that every retune is followed by a new calibration.

## 3 Calibration

ready is asserted when the code is held and fail is low. It stays low whenever fail is high, so that a calibration that ended at the top code without oscillation, or that found code 0 oscillating, is never reported as ready.

The input pair's two gates are shorted together, keeping their DC bias, and rfin is tied to vss in front of the input block, from the rising edge of en until the code is held. An in-band tone at the input is then reflected at the port and kept off the tank during the search, so the detector sees only the tank's own oscillation. With a -30 dBm tone at 2.44 GHz from en, taken with the 8 ps step, the calibration holds the same codes as without it: SG13G2 holds codes 5, 9 and 3, Q_eff 54.30, 79.98 and 58.81, and SKY130 codes 5, 10 and 2, Q_eff 46.47, 87.10 and 37.19, at tt, ss_hot and ff_cold (runs 42 and 43). Without the switches, a -30 dBm tone gives 100 mV on the tank at Q_eff 45, which raises det with no oscillation and leaves Q_eff near 24 after the back-off; with the gate short alone the tone still reached the detector's threshold two codes under the first unstable code on SG13G2 at tt.

The peak detector is a pair of NMOS rectifiers whose gates are coupled to outp and outn through small MIM capacitors and biased at vdet through poly resistors. Their drains share a PMOS mirror, whose output is held against a reference NMOS at vdet that carries 1.25 times the rectifiers' quiescent current. With no signal on the tank the reference wins and the comparison node sits low; once the rectified current of the pair exceeds the reference, the node rises and two inverters give det. A filter capacitor on the mirror's gate removes the ripple at twice the tank's frequency. With en low the comparison node is grounded, so det is low. The threshold, stated by the sizer for each corner as the peak differential tank voltage at which det rises, follows from the rectifiers' weak-inversion exponential and so rises with temperature. It must lie under the amplitude at which the tank's oscillation settles one code above the first unstable one, because the cross-coupled devices compress within a few thermal voltages and an oscillation that settles under the threshold is never seen: with a reference of twice the quiescent current, the SKY130 filter at ss_hot held code 11, which oscillated at 94 mV (run 6), so the reference carries 1.25 times the quiescent current of rectifiers biased deeper in weak inversion; design/KIT/sizing.md gives it with the bias settling time that sets settle_cycles.

The gate short is one NMOS between the input pair's gates gp and gn, sized by the sizer's triode rule for 30 ohm at tt. Both gates sit at vb through the balun (gp through its bias resistor, gn through the shunt spiral), so the short keeps their DC bias, and the sizer counts the switch's junctions in the gates' capacitance when it sizes the balun. Its source sits at vb, and the rule leaves the body effect out, so on the schematic it reads 47.2 ohm on SG13G2 and 62.6 ohm on SKY130 (tests/test_input_shunt.py, two listed misses against the rule's band of 15 %).

The input shunt is one NMOS from rfin to vss in front of the input block Cin, on the same gshort. Its source is at vss, so it sees the whole supply as gate drive, and the sizer sizes it for 1 ohm at tt (648 um in 130 fingers on SG13G2, 790.5 um in 198 on SKY130); on the schematic it reads 0.960 and 0.964 ohm. Against the 50 ohm source it reflects an in-band tone at the port, ahead of the balun's step-up, where the gate short acts after it: by the divider of 0.96 ohm against 50 ohm, rfin carries 1/53 of the source's open voltage, against 1/2 at a matched port, 28.5 dB less. An AC analysis at tt (tests/test_input_shunt.py, Q code 0, frequency code 8) gives 0.0374 of the open voltage on rfin with gshort high on both kits, and the differential tone on the gates at 2.44 GHz 42.9 dB (SG13G2) and 39.9 dB (SKY130) under its figure with gshort low; the test holds that drop to at least 30 dB. With gshort low it adds its drain junction to rfin, which the sizer's check runs of the noise figure and of the tank include, but which the balun's sizing does not fold in.

qcal runs from the design point's clock_mhz (50 MHz), at which its counts are sized. The counts are whole cycles, so a slower clock lengthens t_ready in proportion, and the controller builder accepts 20 to 50 MHz only as the key's range. The parameters of the controller qcal (rtl/qcal.v) come from the calibration object of the design point, as listed below. The object also holds clock_mhz and held_code, which are not parameters of the RTL.

| parameter | design point key | function |
|---|---|---|
| START | start_code | code at which the search starts |
| SETTLE | settle_cycles | clock cycles of bias settling before the search |
| DWELL | dwell_cycles | clock cycles spent at each code |
| SAMPLES | samples | consecutive equal det samples that count as a level |
| BACKOFF | backoff | codes stepped down once det is seen |

Elaboration stops with a message when BACKOFF or SAMPLES is below 1, DWELL is not above SAMPLES, START lies outside 0 to 15 or SETTLE is negative.

After en rises, qc is held at START for SETTLE cycles, and then each code is held for DWELL cycles while det is sampled on every cycle. det is seen when it is high on SAMPLES consecutive samples within the dwell of one code. At code 0 this raises fail. At a higher code k the code steps down to the larger of k - BACKOFF and 0, and ready rises once det has been low on SAMPLES consecutive samples; when DWELL cycles pass without that, fail rises instead. A dwell that ends without det steps the code up, or raises fail at code 15. A held code and fail stay until en falls, and en low clears every output at once. gshort is en and not (ready or fail), so it rises with en before any clock edge.

en and det each pass through a two-flop synchroniser. The edges below are rising clk edges counted from the rise of en, the first edge after it being edge 1, and the outputs change just after the edge given. L is the number of whole clock cycles from a change of qc to the change of det that follows it, so that a code applied at edge A moves det between edges A + L and A + L + 1.

| event | edge |
|---|---|
| qc takes START | 3 |
| dwell of code START + j begins | 3 + SETTLE + j*DWELL |
| a det level sampled at edge n is acted on | n + 2 |
| det seen at code k, for k above START | 3 + SETTLE + (k - START)*DWELL + SAMPLES + L + 2 |
| ready after det seen at code k | 3 + SETTLE + (k - START)*DWELL + 2*(SAMPLES + L + 2) |
| fail, det high from the rise of en and START 0 | 3 + SETTLE + SAMPLES |
| fail, no det up to code 15 | 3 + SETTLE + (16 - START)*DWELL |
| fail, det high through the wait after the back-off | edge at which det was seen + DWELL |

With L = 0, ready rises at edge SETTLE + (k - START)*DWELL + 2*SAMPLES + 7. The first two samples of each dwell still show det from before the code changed. DWELL must therefore be at least SAMPLES + L + 2, because with a shorter dwell det is seen one code late and the wait after the back-off ends in fail.

## 4 Benches

The wake bench (xschem/wake.sch, run by `python -m qfilter bench filter wake` on both kits) runs qcal in ngspice's d_cosim between an adc_bridge and a dac_bridge. The filter is set to the calibration setting that the sizer states for the corner (the frequency code and vt whose centre at the code that calibration holds lies nearest 2.44 GHz in the sizer's AC check, section 4.1), vq sits at vq_nom and rfin is terminated in the 50 ohm source. The tank starts from its own thermal noise: a current source across outp and outn whose density at 2.44 GHz is 4kTG, G being the tank's differential loss conductance at the corner from the design point, sampled from trrandom at the run's seed. The bench prints the level as a note (about 40 uV rms of sqrt(kT/C) on SG13G2). The run has four phases, each ended by ngspice's stop condition:

1. Calibration, from the rise of en at 20 ns until ready or fail rises (or 8 us pass).
2. At ready the noise source stops and rfin carries no tone. osc_mv is the largest differential voltage over a window of 150 ns that starts 0.5 us after ready.
3. A -55 dBm tone at 2.44 GHz is applied for 300 ns, and the gain settling is taken from its start.
4. The tone stops and the tank rings down for 100 ns.

The largest time step is 25 ps, 16 points a period. The trapezoidal rule keeps the boundary of stability where it is, so the calibration finds the same codes at any step, and it reads a ring-down Q_eff about 2.4 % high and the ring 1.2 % low at this step; the ideal tank of the equation proofs rung down at the bench's step stays within the 5 % of its test.

The tone comes after the oscillation window, not at ready, because at a held Q_eff of several hundred (the code just under the first unstable one) its ring-down is still about a millivolt 0.5 us later, which the window would read as oscillation. The gain settling is a property of the held state, so t_ready adds the settling time measured after the window to the time from en to ready.

The figures are listed below.

| figure | unit | taken as |
|---|---|---|
| t_ready_us | us | from the rise of en to ready, plus the time from the tone's start after which every period's peak stays within 1 dB of the final amplitude |
| q_eff | | ring-down Q_eff: periods are delimited by rising zero crossings of the signed differential voltage, and the slope of the logarithm of each period's positive peak against the period count is -pi/Q_eff |
| osc_mv | mV | largest differential voltage in the oscillation window (listed under as_printed) |
| code | | held Q code |
| f_ring_ghz | GHz | ring-down frequency |
| q_ac, q_ratio | | Q_eff from the -3 dB bandwidth of an AC analysis at the held code and setting (a second simulation in the same run), and q_eff over q_ac |

The wake and linearity benches print their figures only when ready is high, fail is low and det rose during the calibration. The same calibration runs once with a -30 dBm in-band tone from en (the bench wake_tone), with a largest step of 8 ps. The trapezoidal rule pulls the simulated tank down by (w h)^2 / 12, 30 MHz at the wake bench's 25 ps, which would leave the tone on the tank's skirt and under the detector's threshold one code too long, and 3.1 MHz at 8 ps. The run takes about three times as long as a wake run.

### 4.1 Re-centring

After ready both benches take the centre of the held filter from an AC analysis at the held code and setting, the same analysis that gives q_ac. It stands for the receiver's count of 256 tank cycles (105 ns) once the code is held, and the transient cannot give it, because the trapezoidal rule reads the tank about 1 % low at the bench's step. Where the centre lies more than 9.76 MHz (a tenth of the bandwidth at Q_eff 25) from 2.44 GHz, a new setting is found by further AC analyses at the held code: on one frequency code vt is found between 0 and vdd by false position in its Illinois form, which halves the weight of an end kept twice (the SG13G2 centre at ff_cold is not monotonic in vt: it rises by 9 MHz up to about 0.7 V and then falls, and plain false position stalled at the 0 V end), and where 2.44 GHz lies outside that code's range the code moves by one, up for a lower centre, at most three times. The deck then runs once more with the same seed. The first calibration repeats, en falls 105 ns after the first ready, the fc and vt sources switch to the new setting 150 ns later while en is low, and en rises 200 ns after it fell, which starts the second calibration. t_ready still counts from the first rise of en, and det is watched from the second. A filter whose centre still lies off after the second calibration, or for which no setting reaches 2.44 GHz, prints no figure. The benches print f_ac_ghz and recentred (0 or 1).

The sizer takes the same step once, at design time, so that a filter at a named corner needs no second calibration. For each corner it starts from the model's setting nearest 2.44 GHz at code 0, takes the code that calibration holds there from its ngspice scan of the codes (first unstable code less the back-off), and runs the benches' own AC check (templates/wake_ac.spice.j2) at that code. Where the centre lies more than a fifth of the tolerance (1.95 MHz) from 2.44 GHz it moves the setting by the same retuning, aiming within that fifth, scans the codes again at the new setting, and repeats while the held code moves, at most three times. It aims closer than the benches because the code that a transient calibration holds may lie one above the scan's, which moves the centre about 1.7 MHz down: in run 12 the SG13G2 benches held one code above the sizer's at all three corners, and SKY130 at ff_cold. The setting, the held code and the centre at it go into design/KIT/sizes.json and sizing.md. Before this the setting was chosen at code 0, and the held code (5 to 10 codes higher) moved the centre by up to 31 MHz: the SKY130 filter at ss_hot sat 31.43 MHz high and re-centred, which put t_ready at 7.877 us in CI run 11 (the failed run of 8a7030e). In runs 12 and 13 (the wake bench at the three named corners of each kit, after this change) no filter re-centred; the centres are listed in section 4.4.

ngspice 45 was seen to read past the end of its vectors, and to crash, when a transient stopped with more than 2^17 points stored (a deck of the behavioural stub crashed when it stopped at 131,000 points and ran when it stopped at 129,000). A re-centring run therefore keeps its points only from 1 ns before the second rise of en, and the linearity bench's tones run ends at its stop time with no stop condition. A wake run at 25 ps stops with fewer points, since it stores about 25,000 a microsecond for at most about 4.5 us. A wake_tone run at 8 ps stores about 80,000 a microsecond and stops with some 170,000 to 260,000 points, over that count. It ran to its figures at the three named corners on both kits in runs 42 and 43, but the hazard is not excluded, and the bench does not count the points.

### 4.2 Linearity bench

The linearity bench (xschem/linearity.sch, run by `python -m qfilter bench filter linearity`) calibrates as the wake bench does, with the same re-centring, and prints code, f_ac_ghz and recentred. The deck then runs a second time with the held code and setting applied by sources and the controller out of the loop, as the receiver holds them once ready is high. en is high from the operating point, so that the bias starts settled, the gate short is open, and rfin is driven from the 50 ohm source:

1. Two tones of equal power at 2.43 and 2.45 GHz, 16 dB under the sizer's p1db estimate for 150 ns, then 12 dB under it for 60 ns. Each level is followed by a window of 100 ns, a whole period of the tones' common divisor of 10 MHz.
2. A single tone at 2.44 GHz, starting 15 dB under the estimate (on a multiple of 3 dB) and rising by 3 dB up to -10 dBm. Each step settles for 40 ns and is followed by a window of 20 periods (8.2 ns).

Every amplitude is a Fourier integral over its window, with the waveform taken as straight lines between ngspice's time points, so that the integral is exact for that form and the uneven step leaks little of the tones into other bins.

The largest step of the tones runs is 15 ps. At a step h the trapezoidal rule answers at a frequency f as the circuit does at tan(pi f h) / (pi h), so the simulated tank rings (w h)^2 / 12 under its own centre, 0.44 % or 10.7 MHz at 15 ps, about half the half-bandwidth at the held Q_eff. A tone driven at 2.44 GHz would then sit on the tank's upper skirt, read the small-signal gain low and the amplitude-dependent shift of the resonance as a gain expansion, and so read p1db high, by 0.4 to 5.6 dB at the named corners (runs 34 and 32 against runs 37 and 38). The bench therefore drives every tone at atan(pi f h) / (pi h), the frequency that the rule maps onto f: 2.44 GHz is driven at 2.4293 GHz, and the pair and its products by the same factor of 0.99563, which moves them within 0.1 MHz of their own mapping. Each window holds whole periods of the driven tones, 20 periods of 2.4293 GHz for a step and a period of 9.956 MHz for the pair. The noise source samples once in the tones runs, so that its breakpoints do not cut the step. The mapping is exact only where the step is at its largest, and the step control still shortens it where the tank compresses, so two other simulations hold the bench in `tests/test_linearity_step.py`, on SG13G2 at ff_cold and SKY130 at tt: its small-signal gain must meet an AC analysis of the held code and setting at 2.44 GHz within 0.2 dB, and its p1db the same run at half the step within 0.3 dB. In run 39 they agree within 0.11 dB and 0.01 dB.

The figures are listed below.

| figure | unit | taken as |
|---|---|---|
| gain_db | dB | fundamental at the first step over half the source EMF |
| p1db_dbm | dBm | available input power at which the gain has fallen 1 dB under that of the first step. The shortfall 1 - g/g0 is interpolated straight in input power between the two steps that bracket it, as a third-order term makes it |
| iip3_dbm | dBm | at the lower level of the pair, P + (tone - product)/2, each third-order product (2.41 and 2.47 GHz) against the tone next to it, the lesser of the two |

A figure is left out, with the reason in the log, where the first two steps differ by more than 0.2 dB (no small-signal gain), where a step up to the crossing differs by more than 0.2 dB from the window before it (not settled), where no step reaches 1 dB of compression, where a product rises by less than 2.4 or more than 3.6 dB a dB between the pair's levels, where a product lies within 20 dB of the largest of the empty bins at 2.42, 2.44 and 2.46 GHz (the numerical floor), or where the tone at 2.43 GHz moves by more than 0.2 dB between the halves of its window.

### 4.3 Hand checks of the linearity figures

The bench's measures are held to a hand calculation on the behavioural stub of the wake tests, whose input stage draws gm_in(v - a3 v^3) from the matched rfin and whose tank is linear (`tests/test_linearity_bench.py`). With a3 = 14497 V^-2 the fundamental falls by 1 dB where 3/4 a3 A^2 = 1 - 10^(-1/20), which is -40.00 dBm, and the products meet the tones at A^2 = 4/(3 a3), -30.36 dBm. Each product is read against the tone next to it, so the tank's response at the product and at that tone enters the figure, which makes the hand intercepts -29.75 dBm from the lower product and -29.76 dBm from the upper. The bench reads p1db -39.70 dBm, and intercepts of -29.53 and -29.64 dBm (a run of that test on 2026-12-24). A power off by a factor of 2 would move either figure by 3 dB, which the test's limits of 0.5 dB on p1db and 0.3 dB on each intercept catch. A product taken against the other tone would move its intercept by only 0.3 dB on this stub, because the tank barely tells tones 20 MHz apart, so the stub does not catch that swap; `tests/test_linearity.py::test_intercept_reads_each_product_against_its_tone` does, with tones 6 dB apart.

The input pair's own transfer curve gives the hand estimate for the filter. From the gm/ID table of each kit at tt, at the input device's current and drain voltage of the design point, the third-order coefficient g3 = (1/6) d^3 I/dV^3 and g1 give a gate amplitude at the intercept of sqrt(4/3 |g1/g3|), which the balun's step-up refers to rfin. The figures are listed below, beside the sizer's estimate, which takes the compression of the cross-coupled PMOS devices alone, and the bench's figures at tt (run 9), all on the design points of that run.

| figure at tt | SKY130 | SG13G2 |
|---|---|---|
| input device bias, gm/ID (sizing) | 16.7, VGS 0.729 V | 10.4, VGS 0.616 V |
| g3 of one input device | +874 mA/V^3 | +1.6 mA/V^3 |
| input pair alone: IIP3, P1dB at rfin | -1.6, -11.2 dBm | +17.5, +7.8 dBm |
| sizer's p1db estimate (cross-coupled PMOS) | -50.8 dBm | -44.6 dBm |
| bench: p1db, iip3 | -37.8, -29.4 dBm | -31.8, -20.7 dBm |

Both input pairs are expansive (g3 > 0) at their bias, and the SG13G2 device sits close to the zero of g3, so its own intercept is large and uncertain. Either way the input pair alone would compress 26 dB (SKY130) and 40 dB (SG13G2) above the filter. The filter's compression is therefore set by the tank and the cross-coupled pair, whose amplitude at the held Q_eff is about 32 dB above rfin, and the sizer's estimate of that mechanism lay 13 dB under the bench on both kits in run 9. The bench figures of run 9 were read with the tones at 2.44 GHz, before the bench drove them where the trapezoidal rule maps them (section 4.2); on the present design points the estimate lies 13.7 dB (SKY130) and 11.3 dB (SG13G2) under the bench at tt (run 42). The hand estimate from the input pair does not predict the filter's figures, and it is stated here as the bound that it is.

### 4.4 Centre of the held filter at the named corners

The sizer's AC check at its predicted held code against the benches' centre at the code that the transient calibration held, on the design points of run 13 (`signoff sim signoff/qfilter_KIT.toml wake linearity --samples 0`), before the tables were swept at the drawn finger width; the present design points are judged by the same benches in the sign-off runs of section 6. Both use the same AC deck, so this compares the held code and the setting, not two methods. The bench's figure is f_ac_ghz of the wake run; the linearity run read the same centres.

| kit, corner | setting (fc, vt) | sizer's held code, centre (GHz) | bench's held code, centre (GHz) | bench off 2.44 GHz (MHz) |
|---|---|---|---|---|
| SKY130 tt | 8, 1.8 V | 5, 2.4384 | 5, 2.4384 | -1.6 |
| SKY130 ss_hot | 2, 0.2987 V | 10, 2.4404 | 10, 2.4404 | +0.4 |
| SKY130 ff_cold | 13, 0.5194 V | 1, 2.4411 | 2, 2.4379 | -2.1 |
| SG13G2 tt | 8, 0.7912 V | 5, 2.4388 | 6, 2.4372 | -2.8 |
| SG13G2 ss_hot | 3, 0.6107 V | 9, 2.4404 | 10, 2.4385 | -1.5 |
| SG13G2 ff_cold | 14, 0.9691 V | 2, 2.4406 | 3, 2.4393 | -0.7 |

Where the held codes agree the centres agree to the printed digits; one code higher moves the centre 1.3 to 3.2 MHz down. The tolerance is 9.76 MHz, so every filter keeps about 7 MHz or more for mismatch and the crossings, where the nominal SG13G2 filter kept 0.8 MHz before this change (it held its centre 9.0 MHz high at tt, section 1 of the long runs).

### 4.5 Margins

`make margins` writes doc/margins.md with `python -m qfilter margins` from the sign-off runs in build/signoff: per binding row and kit, the worst schematic figure over the corners and the 20 mismatch samples, its limit and its margin, as a share of the limit (of half the window for nf_q). The committed report comes from run 42 of the design review's table, the CI run of the present design points. Rows under 10 %:

- f_low and f_high, on both kits: the tuning range reaches 2.375 and 2.515 GHz on SKY130 and 2.390 and 2.512 GHz on SG13G2 at the worst corner and Q code, 10 to 35 MHz past the band edges, 0.4 to 1.4 % of the limit. A share of the 2.4 GHz limit is the wrong scale for these rows: 10 % of it would ask for 240 MHz past each edge, three times the 80 MHz band. The sizer measures them in parts of the band and aims, as for every row, at 20 % (16 MHz); by that measure SKY130 keeps 31 % and 43 % and SG13G2 13 % and 40 % of the band. SG13G2's low edge at ff_cold lies under the aim: the sizer's model puts it at 2.3842 GHz, 5.5 MHz lower than the bench, whose first-round centre error is a few per cent (section 8.2) and whose trims hold the centre at frequency code 8 only. The sizer could widen it with a larger bank or varactor ratio, at the cost of the Q of the added capacitance and the switches' parasitics, which raise idd_on (22 % margin on SG13G2) and nf (26 %). In the sizer's own model both rows stand at its 20 % aim on both kits (design/KIT/sizing.md), with nf (11 % on SKY130) and q_cal (8 % on SKY130) under it, so the search had no margin to give them that another row would not lose.
- p1db is missed at every corner of SG13G2 and at tt and ss_hot on SKY130 (section 4.2 and signoff/pending). SKY130 reads -34.64, -44.25 and -27.61 dBm at tt, ss_hot and ff_cold, SG13G2 -34.47, -40.42 and -33.91 dBm (run 42).

nf on SKY130 keeps 11.0 % (10.68 dB at ss_hot, where the sizer's model gives 10.62 dB), and t_ready_mc on SG13G2 keeps 2.324 us (46.5 %) in run 42: no sample re-centres since the sizer centres the setting at the held code (section 4.1).

## 5 Extraction

The spiral windings are extracted with capacitance only, because the spiral model's series R holds their loss. Everything else of the filter (the spiral leads, the capacitor and Q banks, their wiring and the supply routing) is placed in a child cell that is extracted with resistance and capacitance, and the filter benches use that netlist. The post-layout spiral model adds (spiral_cscale - 1) times its own winding capacitance, half at each end, so that the capacitance corner acts on the extracted filter.

## 6 Budget

The figures below are wall times measured on the present 8-core machine on 2026-12-21 and 2026-12-22; the runs named are those of the design review's run table. The filter benches tune, ac and dc each run once per corner, and the wake bench once per corner and once per mismatch sample (20 at tt); wake_tone runs once at tt. The [[fault]] entries cross_half and msb_cap rerun ac and tune at every corner, and backoff_sense reruns the wake bench at every corner.

| step | runs a kit | SKY130 | SG13G2 |
|---|---|---|---|
| gm/ID tables (4 ngspice runs at once, both kits side by side, 2026-12-23) | 6 tables | 28 to 47 s of ngspice a table, 67 s wall | 15 to 22 s a table, 38 s wall |
| sizer (`make`, both kits side by side, 3 and 6 search processes, run 30) | 1 | 3 min 22 s for both | |
| tune bench, one core (run 8) | 3 | 11, 25 and 281 s at tt, ss_hot, ff_cold | 18, 33 and 55 s |
| ac bench, one core (run 8) | 3 | 8, 9 and 191 s | 8, 8 and 22 s |
| dc bench, one core (run 8) | 3 | 15, 14 and about 800 s | 15, 13 and 32 s |
| wake bench, one core (run 8, 20 ps largest step) | 3 corners | 206, 249 and 136 s | 365, 432 and 325 s |
| wake bench at tt under mismatch (run 8) | 20 samples | 157 to 190 s, 175 s on average | 305 to 392 s, 349 s on average |
| wake_tone at tt (run 8) | 1 | 189 s | about 360 s |
| spec check of signoff, whole (run 8) | | 45 min on 3 cores | 32 min on 5 cores |
| faults, whole (run 8) | 3 | 8.6 min on 3 cores | 16 min on 5 cores |

A SG13G2 wake run costs about twice a SKY130 one: the PSP models of the kit take about twice the time per step, and each run takes some 25,000 steps a microsecond at the largest step of 20 ps. In run 8 the SKY130 sign-off was set by its ff_cold runs instead. At -40 C Newton's first iteration never settled on the weak-inversion bias core or on the switch node of any frequency bit that is on, so every operating point fell back to gmin and source stepping and then to ngspice's transient operating point, which stops after 10 us before the bias has settled. Those states also gave run 8's idd_on of 7.456 mA, reached at Q code 6 and frequency code 7 with vq and vt at vdd, where a converged operating point draws 5.181 mA. At corners under 0 C the SKY130 filter benches now start Newton from a `.nodeset` on those nets (the core at its ff_cold solution, each switch node at ground), which qfilter/filterbench.py adds to the run deck. Every operating point of tune and ac at ff_cold then converges directly, and dc leaves only its 64 powered-down points to dynamic gmin stepping. The warmer corners run the decks unchanged. Run alone with `signoff sim` on one core each, beside other ngspice runs on the machine, tune, ac and dc took 9, 9 and 33 s at ff_cold, and idd_on read 5.271 mA, the same at every code.

The linearity bench runs once per corner. Its calibration costs what the wake bench's does; the steps and the pair run at 15 ps for about 1.5 us after it. A re-centring run calibrates twice, which the SKY130 filter needed at ss_hot in run 9, before the sizer centred the setting at the held code, so that corner's wake and linearity runs took about twice their time; no named corner re-centres now. The table below gives run 9's linearity times on a machine loaded with about eleven other ngspice runs, which stretch every figure.

| linearity run (run 9, loaded) | SKY130 | SG13G2 |
|---|---|---|
| calibration, at tt, ss_hot, ff_cold | 175, 701 and 133 s | 276, 403 and 194 s |
| steps and pair | 176, 141 and 168 s | 295, 398 and 384 s |
| whole run | 351, 842 and 301 s | 571, 801 and 578 s |

### 6.1 CI run 14

The clean-clone `.ci/run` of commit 6bdd680 (run 14 of the design review's table, 2026-12-22, 8 cores, empty HOME) took 2935 s, 48 min 55 s, and ended with exit status 0. `make all` (venv, layouts, gm/ID tables, both sizers, benches and controller libraries) took about 9 min 20 s. `make -j 2 check` then ran pytest (480 tests, 372 s) beside both sign-offs, SG13G2 with 6 jobs and SKY130 with 3:

| sign-off (run 14) | jobs | spec | faults | whole run |
|---|---|---|---|---|
| SKY130 | 3 | 1888 s | 340 s | about 37 min, SIGNOFF OPEN |
| SG13G2 | 6 | 1988 s | 420 s | about 40 min, SIGNOFF OPEN |

The wall time of each run, from its folder's first file to its last, on the loaded machine (nine sign-off jobs and pytest on eight cores):

| run (run 14) | SKY130 | SG13G2 |
|---|---|---|
| tune at tt, ss_hot, ff_cold | 12, 22 and 17 s | 20, 34 and 49 s |
| ac | 10, 13 and 10 s | 9, 10 and 23 s |
| dc | 10, 16 and 21 s | 15, 14 and 21 s |
| wake at tt, ss_hot, ff_cold | 248, 303 and 200 s | 442, 515 and 399 s |
| wake, 20 samples at tt | 163 to 213 s, 185 s on average | 329 to 433 s, 364 s on average |
| wake_tone at tt | 165 s | 369 s |
| linearity at tt, ss_hot, ff_cold | 224, 270 and 227 s | 568, 541 and 429 s |

No run re-centred. Summed, a SKY130 spec check holds about 91 core-minutes and a SG13G2 one about 179, and the faults add the wake bench at each corner once more (backoff_sense) with tune and ac twice over.

On 2 cores `make` gives SG13G2 two jobs and SKY130 one. At the loaded speeds above and one and a half jobs a core, the SKY130 sign-off would take about 2 h 40 min and the SG13G2 one about 2 h 35 min, after some 30 minutes of tables and sizers: about 3 h 10 min for CI, over the 60 minutes that CI may take, so CI needs the 8-core machine. No row, corner or sample count is cut.


### 6.2 Runs 19 and 20

The sign-offs of runs 19 and 20 (2026-12-23, 8 cores) ran one after the other rather than side by side, SKY130 with 4 jobs and SG13G2 with 7, without pytest beside them, so their times are not those of CI. The table below gives them.

| sign-off | jobs | spec | faults | whole run |
|---|---|---|---|---|
| SKY130 (run 19) | 4 | 672 s | 243 s | about 15 min, SIGNOFF OPEN |
| SG13G2 (run 20) | 7 | 894 s | 562 s | about 25 min, SIGNOFF FAIL on xpair_offset (run 21 then met it) |

The cross-coupled pair cell adds little to either run. Its drc, lvs and pex take 4 to 7 s a group for both cells of a kit, its 20 offset samples took 68 s of wall time on SKY130 (276 extracted devices a run) and 9 s on SG13G2 among the other runs, and the guard_ring fault is a copy of the project, a short GDS edit and one run of the rule.

### 6.3 CI run 22

The clean-clone `.ci/run` of commit c39b348 (run 22, 2026-12-23, 8 cores, empty HOME) took 2507 s, 41 min 47 s, and ended with exit status 0. `make all` took about 6 min 40 s, and pytest (614 tests) took 291 s beside the sign-offs. SKY130 ran spec in 1385 s and faults in 293 s on 3 jobs, SG13G2 spec in 1530 s and faults in 578 s on 6 jobs; both ended SIGNOFF OPEN. It was 7 minutes shorter than run 14, with the cross-coupled pair cell's checks added, because machines of this kind differ by nearly a factor of 2 in speed; the 60 minutes hold only with that margin.

### 6.4 Runs 31, 32 and 34

The sign-offs of the present design points ran side by side (runs 31 and 32, 2026-12-23, 8 cores, SKY130 with 3 jobs and SG13G2 with 5, without pytest but with one SG13G2 wake_tone run beside them), as CI runs them but for pytest. SKY130 took 1155 s of spec and 281 s of faults, SG13G2 1370 s and 558 s, and the whole command 32 min 59 s. SG13G2 ended SIGNOFF OPEN; SKY130 ended SIGNOFF FAIL on the xpair cell's drc, whose generator placed mcon cuts outside the li1 strip at the new finger width. Run 34, SKY130 alone with 6 jobs after the generator's fix, took 546 s of spec and 263 s of faults, 13 min 30 s in all, and ended SIGNOFF OPEN with the same spec figures as run 31.

## 7 Cross-coupled pair cell

The cross-coupled PMOS pair M3a and M3b is the first transistor cell of the filter with a layout of its own, `xpair`, on both kits. Its schematic (`python -m qfilter cell xpair`) holds the two devices exactly as the filter's schematic writes them, from the same template macro, and one dummy finger at each end of each row with every terminal on vdd. Its ports are outp, outn, sa, sb and vdd; the gates are crossed inside the cell.

### 7.1 Finger plan

Each side is drawn as nf fingers of w/nf, split over two rows (qfilter/centroid.py). The second row is the first reversed, so every finger of a side has its point image about the cell's centre on the same side, and the two centroids coincide for any count per row. Within a row the fingers of one side share diffusion in runs of one or two, and both sides get the same runs: A1 B2 A2 ... B2 A2 B1 for an odd count per row, A1 B1 A2 B2 ... A2 B2 A1 B1 for an even one. Both tank nodes therefore carry the same number of drain diffusions. A single row would have to be a palindrome, which gives one side an extra drain (six against five on the SG13G2 pair). The sizer gives the pair an even finger count of at least two, and cross_half rounds its halved count to an even one.

The drawn cells are listed below, from run 42 of the design review's table.

| figure | SKY130 | SG13G2 |
|---|---|---|
| device, each side | pfet_01v8, 28 fingers of 4.135 um by 0.15 um | sg13_lv_pmos, 14 fingers of 5.095 um by 0.13 um |
| rows | DABBAABB...AABD and DBAABBAA...BBAD, 14 fingers a side a row | DABBAABB...AABD and DBAABBAA...BBAD, 7 fingers a side a row |
| cell outline | 24.0 by 12.4 um, 297 um2 | 17.5 by 19.4 um, 339 um2 |
| extracted devices (fingers and dummies) | 60 | 32 |
| wiring capacitance of outp and outn (Magic, signoff's pex) | 53.65 and 53.63 fF | 18.76 and 18.75 fF |
| sa and sb | 56.84 and 56.69 fF | 24.20 and 24.19 fF |

The sizer puts every finger of a matched device on the 5 nm grid, so the drawn width equals the design point's (115.78 um a side on SKY130 and 71.33 um on SG13G2); on the design point of commit c39b348 the SKY130 generator rounded 268.54 um over 136 fingers to 268.6 um. On SKY130 each run is its own diffusion island at the 0.43 um gate pitch of a contacted finger, with 0.27 um between islands; A's gates are contacted above each row and B's below, four met2 buses run over each row and met3 straps join the rows in pairs. On SG13G2 both rows follow one rule (A's gates below the row, B's above), so the lower row is the upper one mirrored with A and B exchanged and outp and outn see mirrored wiring. Each cell is enclosed by one n-well and a closed n+ tap ring with a closed metal1 ring on vdd, the well net. Neither kit needs a substrate ring around a PMOS-only cell; the filter's top level draws the tap ring around the active area.

### 7.2 Guard-ring rule

`layout/guard_rule.py` reads the GDS with KLayout, traces the kit's conductor stack from the port labels and checks three things of each matched pair (by default the gates on outn against those on outp):

1. A closed n+ tap ring in the n-well, on the well net (vdd), encloses every gate of the pair and its dummies. A gap of one 5 nm grid step opens it.
2. The outermost gate at each end of every row is a dummy, a gate on the well net.
3. Both sides have the same gate count and area, and their area-weighted centroids lie within 2 nm of each other. A clean cell measures 0.00 nm; one finger swapped with its neighbour parts them by 2 d / nf, where d is the distance of the two gates, 14 nm on the SKY130 pair drawn in one row.

It exits 0 on a pass, 1 with each violation and its place in um, and 2 when it cannot decide: an unreadable GDS, a missing cell, layer or label, or a short between named nets. `make` runs it on both built cells (build/KIT/xpair.guard), and the fault guard_ring of both configurations deletes the tap ring from signoff's copy of the built layout and runs it again, which must print "no closed guard ring".

### 7.3 Offset of the pair

The pair's input-referred offset is stated from the kit's whole mismatch model (qfilter/matching.py). Each device carries a threshold step of A_VT / sqrt(W L), a current-factor step of A_beta / sqrt(W L) and absolute steps of its width and length. They reach the gate through 1, ID/gm, dVGS/dW and dVGS/dL at equal drain current, which the sizer reads off a nominal ngspice operating point of four diode-connected copies at tt, and the pair's sigma is sqrt(2) times their root sum of squares. The coefficients are the kit's own. SKY130's pfet_01v8 takes only its threshold step (5.856 mV um); its nfet_01v8 scales the threshold step by a geometry factor, 1.37 on the input pair. SG13G2 adds 0.33 % um (PMOS) and 0.5 % um (NMOS) of current factor and 4 nm of width and 2 nm of length to every instance. The kit applies the width and length steps per instance, so on a device drawn in nf fingers, which the extraction writes as nf instances, the length term falls by sqrt(nf), while a schematic device with ng fingers takes it whole.

The figures of the committed design points are listed below (design/KIT/sizes.json, matching section).

| pair | SKY130 | SG13G2 |
|---|---|---|
| cross-coupled, as drawn | 1.987 mV (threshold term alone 1.987 mV) | 1.381 mV (threshold term alone 1.022 mV) |
| input, as the schematic simulates it | 1.977 mV | 3.245 mV |
| ID/gm of the cross-coupled pair at its bench current | 0.122 V | 0.106 V |

The bench xpair_offset holds the cross-coupled figure against 20 fixed-seed mismatch samples of the extracted cell. It sweeps both drains, and so both gates, from one source, so that both devices always see the same VSG and VSD, and takes the difference of the two drain currents over their transconductance where the mean current equals the pair's share of the side current at tt (1231 uA on SKY130, 976 uA on SG13G2). The row xpair_offset bounds the sigma of the 20 samples to 0.60 to 1.43 times the figure, the 99 % spread of a sigma taken from 20 samples, so a factor of 2 either way fails. Run 42 read 1.563 mV on SKY130 (0.787 times the figure) and 1.069 mV on SG13G2 (0.774 times). The 20-sample sigma has a standard error of about 16 %; on the design point of commit a6371a0, 60 samples of the SKY130 bench (run 28) read 0.901 times the figure where 20 read 0.725 (run 26), a low draw rather than a bias of the figure. On the design point of commit c39b348, run 19 read 1.314 mV on SKY130 (1.007 times) and run 21 read 1.968 mV on SG13G2 (1.054 times).

Two first forms did not hold. A bench that sank a fixed current from each drain of the cross-connected pair read 1.83 mV in a `signoff sim` of the SKY130 schematic on the earlier design point (134 fingers a side), 1.40 times the figure, because each device's drain is the other's gate, which multiplies the threshold difference by 1 / (1 - gds/gm); the swept form reads the offset at equal VSD. And the threshold term alone, 1.293 mV on SG13G2, failed run 20 at 1.968 mV, because the kit's length step of 2 nm moves VGS by 2.96 mV an instance at L = 0.13 um (dVGS/dL = 1.48 V/um in the sizer's probe of the design point); with ten fingers it gives a length term of 1.32 mV in the pair's sigma.

The SG13G2 schematic simulates each matched device as one instance, so its mismatch samples see the whole length step: on the design point of commit c39b348, 4.4 mV of offset on the cross-coupled pair, against 1.9 mV once it is drawn. The schematic mismatch rows of SG13G2 are therefore judged on more mismatch than the drawn filter will carry.

The sizer's code-0 margin takes the same function for the input pair, whose offset moves the two sides' currents apart and so the mean negative conductance (by d^2/32 in strong inversion, d = gm/ID times 4 sigma). The search takes the threshold term alone; the final design point is checked again with the whole figure, as its schematic simulates the pair, and the sizer stops if code 0 then loses its stability margin (the worst code-0 negative conductance is 0.709 of the loss on SKY130 and 0.096 on SG13G2). The cross-coupled pair's own offset moves the tank's differential DC level and not its negative conductance, because the input pair forces each side's current.

## 8 Sizer

The sizer is the package qfilter/sizer, whose modules follow the steps of its flow. They are listed below.

| module | step |
|---|---|
| spec | specification copy, corners, shared constants and the design-point record |
| devices | gm/ID tables and ngspice characterisation at each corner, device and finger rules |
| bias | operating point at a corner: bias core, mirrors, PMOS devices at one VSG, input pair under its cascode |
| tank | spiral candidates, tank loss and capacitance, frequency plan, balun, tank noise |
| qbank | bank step and back-off rules, ngspice scan of the Q codes, back-off and held codes |
| compression | PMOS compression under a sine drive |
| predict | figures and margins of a design point |
| synthesis | every size from the search's choices |
| optimise | Nelder-Mead searches over the tank choices |
| checks | ngspice check runs and the model's corrections |
| detector | detector threshold, wake setting and controller timing |
| flow | the whole flow |
| reporting | sizing.md and the files of a design point |

The package was split from the single module with no change of the design: at commit d56f677 it wrote sizes.json, qfilter.spice and sizing.md equal byte for byte to the committed files of both kits from the same gm/ID tables (run 23).

The spiral candidates are a coarse grid of turns, widths and outlines on each kit, each with the spiral model of doc/spiral.md, whose series R is held at the winding's DC floor where the stated Q0 would put it under it. The search takes six tank spirals spread over the useful L: at each target L, the one of the best model Q within 10 % of it, then the nearest L, then the smallest outline. Each balun spiral is the one of the best model Q within 3 % of the L that the balun asks, then the smallest. The committed design points' tanks are a 10 um, 3-turn inductor2 of 1.793 nH (SG13G2, at the stated Q0 of 12) and a 14 um, 3.5-turn met5 spiral of 3.156 nH (SKY130, at Q0 7); no spiral of either design point is held at the floor.

### 8.1 Finger widths and counts

The current per um of a device moves with its finger width, so the gm/ID tables are swept on a reference device of two fingers of the width that the sizer draws (kits.FilterFacts.finger_um), 5 um on SG13G2 and 4 um on SKY130. An ngspice operating point of two-finger devices at tt gave the currents per um below (run 24; VGS = VDS = 0.6 V on SG13G2 and 0.8 V on SKY130, L 0.13 and 0.15 um).

| finger width | 2 um | 3 um | 4 um | 5 um | 6 um |
|---|---|---|---|---|---|
| sg13_lv_nmos (uA/um) | 21.11 | 22.97 | 24.46 | 25.73 | 26.85 |
| sg13_lv_pmos (uA/um) | 13.12 | 13.17 | 13.17 | 13.16 | 13.14 |
| nfet_01v8 (uA/um) | 14.74 | 15.88 | 16.81 | 16.93 | 19.95 |
| pfet_01v8 (uA/um) | 3.88 | 3.54 | 3.16 | 2.95 | 3.05 |

The SG13G2 NMOS gains 22 % from 2 to 5 um fingers, while its PMOS holds within 1 %. SKY130 bins its models by finger width, so its currents step at a bin edge (5 um) and move within a bin (the PMOS loses 17 % from 3 to 5 um). The SKY130 finger is 4 um, inside the 3 to 5 um bin of both polarities at L 0.15 um, so that a wide device, whose fingers come just under or over 4 um, stays in the bin of its table; it also cuts the device count that the layout and its extraction carry, since at 2 um the earlier SKY130 design point needed 325 fingers on each input device and cascode. The sizer refuses a finger width outside the range that the kit's models cover (0.42 to 100 um on SKY130, 0.15 to 10 um on SG13G2) and a table swept at another finger width than it draws, naming the device and the value.

The finger counts follow four rules:

1. A device takes the least count whose fingers are no wider than the drawn width.
2. The matched devices, which are drawn common-centroid (the input pair and its cascodes, the cross-coupled pair), take the even count, at least two, whose fingers come nearest the drawn width, each finger on the 5 nm grid.
3. The Q bank repeats one unit finger: its least bit takes the even count of rule 1, and bit k has 2^k times as many fingers of the same width, so the bits stand exactly in binary ratio whatever the finger width does to the current per um.
4. The bias core and the mirrors repeat a unit finger in the same way: the wide core device has 8 times the narrow one's fingers, the bias output 20 times the bias diode's, and the reference device repeats the input device's finger 8 (SKY130) and 10 (SG13G2) times fewer, the drawn ratio setting the bias current.

The counts of the committed design points are listed below (fingers, finger width).

| device | SKY130 | SG13G2 |
|---|---|---|
| input pair and cascodes, each | 16 of 3.98 um | 20 of 5.05 um |
| reference and its cascode | 2 of 3.98 um | 2 of 5.05 um |
| cross-coupled pair, each side | 26 of 3.99 um | 14 of 5.065 um |
| Q bank bits 0 to 3, each copy | 2, 4, 8 and 16 of 2.29 um | 2, 4, 8 and 16 of 2.335 um |
| bias core, narrow and wide | 4 and 32 of 3.43 um | 2 and 16 of 3.85 um |

The Q bank's unit finger is narrower than the tables' width, so the bank's model carries the finger-width error (about 16 % of PMOS current per um on SKY130, whose bank fingers fall in the 2 to 3 um bin, and under 1 % on SG13G2); the check runs correct the bank step. The input device's fingers lie within 4 % of the table's width on both kits, and `tests/test_fingers.py` holds the tt table within 5 % of a fresh operating point of the drawn input device, which the same width in 2 um fingers misses by more than 8 %.

### 8.2 Model against ngspice

Each design point's sizing report (design/KIT/sizing.md, section 4) gives the first round of the model against the sizer's ngspice check runs, before any correction, at each corner. The errors of the committed design points (run 41) are listed below against those of commit c39b348, whose tables were swept with 2 um fingers and whose bias model left out the terms below. They are model over ngspice less one.

| kit, corner | supply, run 41 | supply, c39b348 | centre, run 41 | centre, c39b348 | code step, run 41 | code step, c39b348 |
|---|---|---|---|---|---|---|
| SG13G2, tt | -2.4 % | -18.3 % | -3.2 % | -0.6 % | +17.0 % | +5.0 % |
| SG13G2, ss_hot | +1.5 % | -4.9 % | -2.7 % | -0.3 % | +23.9 % | +19.5 % |
| SG13G2, ff_cold | -5.0 % | -27.4 % | -3.6 % | -0.6 % | +10.9 % | -6.2 % |
| SKY130, tt | +2.7 % | +2.1 % | +1.9 % | -6.1 % | +23.5 % | +28.2 % |
| SKY130, ss_hot | +2.6 % | +5.4 % | +2.5 % | -5.4 % | +26.5 % | +35.0 % |
| SKY130, ff_cold | +3.0 % | -1.4 % | +1.8 % | -6.1 % | +24.7 % | +22.9 % |

The tables at the drawn finger width moved the SG13G2 supply error only a little: the first sizer run of this change, on those tables with the earlier bias model, still read -18.6 % at tt and -28.3 % at ff_cold. The rest lay in the bias core (run 24). Its wide device's drain sits a PMOS diode's VSG under vdd (0.43 to 0.75 V over the SG13G2 corners), not at the 0.5 V that the model took, its narrow device carries the PMOS mirror's copy at a larger VSD plus the start-up device's trickle (0.83 uA at tt), 11 % more than the wide device on SG13G2 at tt, and the body-effect run had lowered the device's VDS with its source, which put the SG13G2 body coefficient at 0.169 instead of 0.129 V/V. The model now takes all three, and `tests/test_bias_model.py` holds its uncorrected core, side and supply currents within 5 % of an ngspice operating point of each committed design point at tt. The remaining error (-5.0 % at ff_cold on SG13G2) is shared by the core (about -2 %) and the input mirror, whose output and reference run at VDS about 10 mV apart at the extreme corners, which the model does not take. The net conductance at code 0, a small difference of two large ones, and the code step are corrected by the check runs, and NF by its noise run; their first-round errors are in the sizing reports.

The sizing report's gain at Q_eff 25 (section 3) is the model's estimate, which the check runs do not correct. Section 5 gives beside it the gain of the sizer's noise check run, with the ac bench's definition (twice the differential output over a 1 V source EMF behind 50 ohm), at the run's peak and at the code whose predicted Q_eff lies nearest 25, so at a Q_eff of 20 to 26 rather than 25. The sign-off's ac bench takes the same definition at 2.44 GHz at its own Q_eff 25 setting. The three are listed below (dB; check runs of run 41, ac bench of run 42). Where the check run's Q_eff lies near 25, as on SG13G2 at ss_hot (26.8), it agrees with the ac bench within 0.1 dB; the model lies 1.8 to 4.5 dB above the ac bench, most at ss_hot.

| kit, corner | model's estimate | check run (its Q_eff) | ac bench |
|---|---|---|---|
| SKY130, tt | 30.3 | 26.8 (20.9) | 28.48 |
| SKY130, ss_hot | 28.2 | 23.2 (22.1) | 23.68 |
| SKY130, ff_cold | 32.4 | 30.1 (22.1) | 30.48 |
| SG13G2, tt | 28.8 | 24.4 (19.8) | 26.30 |
| SG13G2, ss_hot | 26.9 | 22.8 (26.8) | 22.72 |
| SG13G2, ff_cold | 29.7 | 26.1 (19.6) | 27.40 |

Both sizers together took 3 min 22 s, side by side with 3 (SKY130) and 6 (SG13G2) search processes (run 30); with 4 a kit they had taken 3 min 4 s and 2 min 57 s on the design points of run 25.
