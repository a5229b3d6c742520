# Spiral model and the lone tank spirals

## 1 Model

The tank spirals are simulated with a lumped model of the project's own, written by `qfilter/spiral.py`. The inductance is the modified Wheeler formula of *Simple Accurate Expressions for Planar Spiral Inductances* (Mohan, Hershenson, Boyd, Lee), section II, with the coefficients of its Table I for square and octagonal spirals. The current-sheet expression of section III of the same paper is printed beside it as a second estimate, and the two agree within 3 % for the tank spiral.

The series resistance is set by a stated Q0 at 2.44 GHz and 27 C, R0 = wL/Q0. It is scaled by the spiral metal's temperature coefficients (tc1, tc2 of the kit's resistor model of that metal) and by the corner parameter spiral_rscale. The stated Q0 must be no better than the drawn metal allows, so R at each corner is held at or above the DC resistance of the winding and underpass from the kit's sheet resistance at the matching resistor corner. Where wL/Q0 would lie under that floor, the model sets R0 to k times the winding's DC resistance at the typical sheet resistance, where k is the greatest ratio, over the corners of the specification, of the sheet resistance at the corner's resistor corner (against its typical value) to the corner's spiral_rscale: 1.1462 on SG13G2 (wcs against 1.15 at ss_hot) and 1.0923 on SKY130 (high against 1.15 at ss_hot). The model's Q0 is then lower than the stated one. R and the floor carry the same temperature coefficients, so the floor holds at each corner's temperature. The SG13G2 inductor2 model evaluates the same floor from the instance's w, s, d and nr_r. The floor is a DC one: skin effect and substrate loss are not in it, so a winding held at the floor loses more than the model gives. `tests/test_spiral_floor.py` runs every spiral of both committed design points in ngspice, in the form that the filter benches simulate, at each corner of the specification, and holds the DC resistance that ngspice reads to the floor.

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

The SG13G2 figures of TopMetal2 are listed below. The sheet resistances and the temperature coefficient are those of *SG13G2 Process Specification*, section 2.13, which gives no second-order coefficient. The capacitances are those of the kit's Magic extraction deck, because the process specification gives none from TopMetal2 to substrate.

| figure | value | source |
|---|---|---|
| TopMetal2 sheet resistance | 11 mohm/sq (7.5 bcs, 14.5 wcs) | RSTM2 |
| TopMetal1 sheet resistance | 18 mohm/sq | RSTM1 |
| tc1 | 3.8e-3 /K | TC1RSTM2 |
| area capacitance | 3.233 aF/um2 | defaultareacap of metal7 |
| edge capacitance | 31.175 aF/um | defaultperimeter of metal7 |
| stated Q0 | 12 | |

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

## 5 Lone SG13G2 spiral

The SG13G2 cell spiral_tank holds the kit's inductor2 PCell, drawn in KLayout with w 8 um, s 2.1 um, d 125 um (the inner diameter across flats) and 3 turns, which is 181.4 um across TopMetal2. A 2 um ptap1 beside the IND marker ties the substrate to vss. LA and LB are labelled on the PCell's TopMetal1 pins and vss on the tap's Metal1 pin. The PCell raises d silently to its minimum for the given w, s and turns (150.1 um for w 10 um), so the generator compares the drawn width with the asked one and refuses the cell where they differ. The schematic is the inductor2 element with the same four parameters and the substrate on vss, which the kit's KLayout deck matches.

The project's model of inductor2 (`models/inductor2.spice`, written by `python -m qfilter model inductor2`) evaluates the same modified Wheeler formula from the instance's w, s, d and nr_r, so LVS and simulation read the same numbers. Its parameter post selects the form: 0 before layout, 1 after layout. LVS compares only the geometry. The model gives the figures below for the cell.

| figure | value |
|---|---|
| L | 2.3578 nH |
| R0 at Q0 12 | 3.012 ohm |
| DC resistance, winding and underpass | 2.176 ohm (Q 16.6 if only DC loss) |
| shunt C | 71.0 fF |

## 6 SG13G2 own extraction

Magic does not extract inductor2, so `pex/ownpex.py` builds the netlist that signoff simulates. The generator marks the winding's electrical midpoint with a spiral_mid text on TEXT (63/0): the PCell runs both halves from the innermost turn and joins them on the outermost turn, at the top for an odd number of turns. The flow flattens a copy of the layout, cuts the TopMetal2 trace there with a 2.2 um gap, extracts it with Magic (`pex/extract.tcl`, capacitance only) and puts the inductor2 instance, after-layout form, between LA and LB. The flow stops without a netlist when a port label or the split point is missing, when the split point is off the winding, or when LA and LB are still one net after the cut.

The results of the sign-off run on 2026-12-21 (run 2 of the review table) are listed below. The own netlist holds 49.4 fF of wiring capacitance (22.1 fF from each end to vss and 5.2 fF between the halves), where signoff's Magic extraction of the uncut layout finds 44.2 fF, so it holds 112 % of Magic's capacitance.

| corner | L (nH) | Q | model Q | C (fF) |
|---|---|---|---|---|
| tt | 2.365 | 11.97 | 12.00 | 44.2 |
| ss_hot | 2.364 | 8.53 | 8.55 | 51.3 |
| ff_cold | 2.365 | 18.89 | 18.94 | 37.1 |

The model's shunt C (71.0 fF) lies 61 % above Magic's 44.2 fF on SG13G2, against 10 % on SKY130, because Magic shields most of the edge capacitance between adjacent turns. The corner shift that the after-layout form adds is therefore 7.1 fF at ss_hot, where a shift of Magic's capacitance would be 4.4 fF. The difference is 6 % of the winding capacitance and 0.15 % of a 1.8 pF tank.
