# Design review table

The architecture was reviewed once from three sides: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). The table below names each finding by its tag and gives the test or run that shows its fix. Where the part is not built yet, the build step that will show the fix is named instead (the steps are those of the order of work in the architecture). The row qfilter:review stays in `signoff/pending` until every finding names a test or a run.

| tag | finding | shown by |
|---|---|---|
| O1 | SKY130 rows can be judged by signoff with command benches | Lone spiral: bench `spiral` (command, cell spiral_tank) in `signoff/qfilter_sky130.toml` puts the spiral model beside the marker resistor of the extracted netlist, and the rows spiral_l, spiral_q_tt, spiral_q_ss_hot and spiral_q_ff_cold are judged at tt, ss_hot and ff_cold (run 1 below). The filter's benches follow in step 9. |
| O2 | each parasitic has one owner | The after-layout model holds no winding capacitance (`tests/test_spiral.py`, test_post_form_holds_only_the_corner_shift_of_c and test_forms_in_ngspice). The SKY130 marker lies at the winding's midpoint (`tests/test_layout.py`, test_marker_across_winding_at_midpoint), and Magic puts 120.0 fF on la and 119.9 fF on lb (run 1). On SG13G2 the own extraction cuts the winding at its midpoint and puts the after-layout inductor2 between the halves: 22.1 fF on each end, and signoff accepts the netlist with 112 % of Magic's capacitance (run 2; `tests/test_ownpex.py`). |
| O3 | CI over 60 minutes on two cores | See B2. |
| O4 | calibration with the tone on | Step 5 and 6: the wake bench starts from trrandom sources with rfin terminated. |
| O5 | healthy osc_mv refused for its unit | Step 6: as_printed on the wake and dc benches, each unit compared once with a hand calculation. |
| L1 | calibration cannot leave an oscillating start code | Step 5: the controller's Icarus cases. |
| L2 | AC search can settle on the unstable side | Step 6: the ac bench's upward search with its stability test. |
| L3 | long transients over budget | See B2. |
| L4 | calibration absorbs cross_half | Step 6 and 9: the fault cross_half against spec:nf_q. |
| L5 | signoff's unit check | See O5. |
| B1 | a wake run over 2 core-minutes | Step 5: the timed wake run on the schematic filter. |
| B2 | the run count misses 60 minutes on two cores | `make signoff` gives each configuration an explicit -j, half of `nproc` each. A full run took 9 s for SKY130 and 20 s for SG13G2, each alone with -j 4 on 8 cores (2026-12-21). The budget table is filled once the benches exist (step 5 and 6). |
| B3 | SKY130 simulated twice | See O1: there is no own post-layout runner. |
| B4 | the fault check as a serial tail | Step 6 and 9: cross_half on an AC row, backoff_sense the only fault on the wake bench. The spiral bench writes no raw file, and `.gitignore` hides raw files. |
| B5 | issues too large | The skeleton with the SKY130 spiral, the SG13G2 spiral with its own extraction and each kit's sign-off are separate steps. |

## Runs

The runs named above are listed below.

| run | command | result |
|---|---|---|
| 1 | `make check` on 2026-12-21 (8 cores), with `signoff run signoff/qfilter_sky130.toml -j 4` inside it | SKY130 spiral_tank passes drc, lvs (1 device and 2 ports match) and pex (295.9 fF of wiring); L 2.303 nH, Q 6.79, 4.91 and 10.48, shunt C 240.1, 266.5 and 213.6 fF at tt, ss_hot and ff_cold |
| 2 | `make check` on 2026-12-21 (8 cores), with `signoff run signoff/qfilter_sg13g2.toml -j 4` inside it | SG13G2 spiral_tank passes drc, lvs with the kit's KLayout deck (1 device and 3 ports match) and pex (own netlist, 49.4 fF); L 2.365 nH, Q 11.97, 8.53 and 18.89, shunt C 44.2, 51.3 and 37.1 fF at tt, ss_hot and ff_cold |
