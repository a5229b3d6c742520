# Spiral model and the lone SKY130 tank spiral

## 1 Model

The tank spirals are simulated with a lumped model of the project's own, written by `qfilter/spiral.py`. The inductance is the modified Wheeler formula of *Simple Accurate Expressions for Planar Spiral Inductances* (Mohan, Hershenson, Boyd, Lee), section II, with the coefficients of its Table I for square and octagonal spirals. The current-sheet expression of section III of the same paper is printed beside it as a second estimate, and the two agree within 3 % for the tank spiral.

The series resistance is set by a stated Q0 at 2.44 GHz and 27 C, R0 = wL/Q0. It is scaled by the spiral metal's temperature coefficients (tc1, tc2 of the kit's resistor model of that metal) and by the corner parameter spiral_rscale. The stated Q0 must be no better than the drawn metal allows, so R at each corner is held above the DC resistance of the winding and underpass from the kit's sheet resistance at the matching resistor corner.

The shunt capacitance to substrate is the kit's area capacitance of the spiral metal over the winding, plus its edge capacitance on the two edges that face no other turn (the outer edge of the first turn and the inner edge of the last). It is scaled by spiral_cscale.

The model is written in two SPICE forms, which are listed below. The form is chosen by the flow, never by a parameter that LVS compares.

| form | L | series R | capacitance to substrate |
|---|---|---|---|
| pre (before layout) | wL from geometry | R0 x spiral_rscale x temperature factor | C/2 x spiral_cscale at each end |
| post (after layout) | the same | the same | C/2 x (spiral_cscale - 1) at each end |

After layout the extraction owns the winding capacitance, so the post form adds only the corner's shift of it. The shift uses the model's C rather than the extracted one, which for the tank spiral are 264.4 fF and 240.0 fF. The error in the shift is therefore 2.4 fF at a corner, 1 % of the winding capacitance.

## 2 Kit data

The SKY130 figures are taken from the kit's ngspice files and are listed below. Q0 is stated for a met5 spiral at 2.44 GHz.

| figure | value | source in the kit |
|---|---|---|
| met5 sheet resistance | 28.5 mohm/sq (23.39 low, 35.8 high) | rm5 of the r+c corner files |
| met4 sheet resistance | 47 mohm/sq | rm4 |
| tc1, tc2 | 3.5e-3 /K, -7.5e-7 /K2 | tc1rm5, tc2rm5 |
| area capacitance | 6.48 aF/um2 | cm5f |
| edge capacitance | 78.5 aF/um | cm5fsw |
| stated Q0 | 7 | |

The SG13G2 figures of TopMetal2 are recorded for sheet resistance and capacitance only. Its temperature coefficient and Q0 are not recorded yet, so the model refuses that kit until the SG13G2 spiral is built.

## 3 Lone SKY130 spiral

The cell spiral_tank is a square spiral of 3 turns on met5, 14 um wide with 2 um spacing and 200 um outer diameter, with a met4 underpass from the inner end to the lb pad. A met5 resistor marker (72/13), 2 um long and as wide as the trace, crosses the winding at half its centre-line length, on the second turn. Magic extracts it as a sky130_fd_pr__res_generic_m5 of W 14 um and L 2 um, which the schematic holds, so LVS sees a device between la and lb and the winding capacitance lands evenly on the two ends. The cell file `layout/spiral_tank_sky130.json` gives the geometry to the generator, the schematic and the model.

The model of the cell gives the figures below.

| figure | value |
|---|---|
| L | 2.2376 nH (current sheet 2.2133 nH) |
| R0 at Q0 7 | 4.901 ohm |
| DC resistance, winding and underpass | 3.963 ohm (Q 8.66 if only DC loss) |
| shunt C | 264.4 fF |

## 4 Spiral bench

The spiral bench runs under signoff as a command bench on the extracted spiral_tank. It finds the marker resistor by the schematic's nets la and lb, puts the post-form model in series with it, includes the sign-off header and runs one AC point at 2.44 GHz twice, driving each port in turn with the other grounded. The series impedance gives L and Q, and the two shunt branches together give the capacitance to substrate. The bench's arithmetic is held against a hand calculation on an ideal network in `tests/test_bench.py`.

The results of the sign-off run on 2026-12-21 (`make check`, run 1 of the review table) are listed below with their rows. L and Q lie within 5 % and 15 % of the model. The capacitance rows hold Magic's winding capacitance plus the model's corner shift within 3 %, so a capacitance corner that has no effect fails them.

| corner | L (nH) | Q | model Q | C (fF) |
|---|---|---|---|---|
| tt | 2.303 | 6.79 | 7.00 | 240.1 |
| ss_hot | 2.302 | 4.91 | 5.07 | 266.5 |
| ff_cold | 2.304 | 10.48 | 10.81 | 213.6 |

The measured L is 2.9 % above the model, and Q 3 % below it, because Magic finds 55.5 fF between the two halves of the winding, which lies across the inductor.
