Design review
=============

The design review of the filter's plan took three passes. The first took the architecture from three sides: ordinary operation (O), limits, errors and mode changes (L), and budgets (B). A second reading of the plan and the specification found six further cases (C), and a reading of the work items for the sizer, the controller, the remaining benches and the cross-coupled pair found five more (I). Each finding has one row in the table below, whose last cell names the test or run that shows the fix, or says why there is none. Where the part is not built yet, that cell names the row of ``signoff/pending`` that carries it, and it is replaced by the test or run once the part lands. The rules that the unbuilt parts must follow are stated in the qfilter block description, under Ports, Calibration, Benches and Extraction. A later review of the schematic design and the layout plan found W1 and R1 to R5; of those, R3 is in the table, and the others join it as their parts are built. S1 to S4 are faults found in the built work after the review. The pending row ``qfilter:review`` stays until every finding names a test or a run.

1 Findings
----------

Severity is graded in three levels: high if the filter could fail on silicon or pass sign-off while missing the specification, medium if a figure is wrong, a row cannot be judged or a run exceeds its budget while sign-off still fails a faulty filter, and low if only cost, schedule or clarity suffer. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - tag
     - failing case
     - severity
     - fix or reason for none
     - shown by
   * - O1
     - The SKY130 rows were parked as tool rows, so SKY130 could not be released and its faults could not be caught.
     - medium
     - The SKY130 benches are command benches that place the spiral model beside each marker resistor of signoff's extracted netlist.
     - Run 1 for the lone spiral. ``tests/test_benches.py::test_command_runs_dc`` and ``test_shunt_c_of_each_form`` for the filter's command benches, and run 4, in which the tune, ac and dc benches run on the schematic filter.
   * - O2
     - The model's shunt C and the extracted winding capacitance both reached the tank, and the SG13G2 spiral had no extracted netlist.
     - high
     - Each parasitic has one owner, the SKY130 marker lies at the winding's midpoint and SG13G2 has its own extraction.
     - ``tests/test_spiral.py::test_post_form_holds_only_the_corner_shift_of_c``, ``tests/test_layout.py::test_marker_across_winding_at_midpoint``, ``tests/test_ownpex.py::test_split_coil_gets_the_inductor``, runs 1 and 2.
   * - O3
     - CI takes over 60 minutes on two cores.
     - medium
     - The same finding as B2.
     - As B2.
   * - O4
     - The wake bench calibrates with the tone on, so it holds a lower code than the chip would.
     - high
     - Calibration runs with rfin terminated from trrandom sources at the tank's thermal noise, and the tone is applied at ready.
     - ``xschem/wake.sch``: the noise source across the tank runs until ready, and the tone comes only after the oscillation window; ``tests/test_wake.py::test_noise_source_gives_kt_over_c_on_the_proof_tank`` holds the source's level to sqrt(kT/C) on the ideal tank of the proofs; run 8.
   * - O5
     - A healthy osc_mv in microvolts, or idd_off_ua below 1 nA, is refused by signoff's unit check.
     - medium
     - The wake bench sets as_printed for osc_mv and the dc bench for idd_off_ua, each checked once against a hand calculation.
     - The dc half: ``as_printed = ["idd_off_ua"]`` in both configurations, ``tests/test_benches.py::test_dc_off_current_microamps`` (2 pA of leakage reads 5.6e-06 uA, by hand) and run 4. The wake half: ``as_printed = ["osc_mv"]`` on the wake bench of both configurations, ``tests/test_wake_bench.py::test_held_run_figures`` (a 0.5 mV leak on the stub reads 0.5 mV in osc_mv, by hand) and run 8.
   * - L1
     - At ff_cold a start code above the threshold oscillates at once, and the controller backs off from it and leaves the tank oscillating.
     - high
     - The controller starts at code 0, saturates at both ends and raises fail at the top code without det and when code 0 oscillates.
     - ``rtl/qcal.v`` and its Icarus cases in ``tests/test_qcal.py`` (det high from the first sample, det high at code 0, the top code with no det, a det pulse shorter than the sample count, en falling mid-search, ready low on fail), with every expected code and time computed from the parameters; the sizer states code 0 stable from its ngspice scan; run 8.
   * - L2
     - AC analysis shows a finite peak on an unstable tank, so nf and nf_q can pass on an oscillating setting.
     - high
     - The search runs upward from the weakest setting, takes the first crossing of 25 and confirms stability in the same run.
     - ``tests/test_benches.py::test_ac_sets_q25``, ``test_ac_unstable_prints_nothing`` and ``test_tune_code0_unstable`` on the behavioural stub, and run 4.
   * - L3
     - The long transients do not fit 60 minutes.
     - medium
     - The same finding as B2.
     - As B2.
   * - L4
     - The Q bank can absorb the halved cross-coupled pair at tt, so cross_half goes uncaught.
     - medium
     - cross_half is judged by spec:nf_q on the design point that schematic and layout share, and the Q bank is never trimmed to catch it.
     - The [[fault]] entry cross_half in both configurations (patches under ``tests/faults/``, written by ``tests/faults/make_patches.py``), run 4: on both kits the halved pair still reaches Q_eff 25 at every corner, so the fault is a listed miss in ``signoff/pending`` (``qfilter_sky130:faults:cross_half``, ``qfilter_sg13g2:faults:cross_half``).
   * - L5
     - signoff's unit check refuses healthy figures.
     - medium
     - The same finding as O5.
     - As O5.
   * - B1
     - A wake run of 70 to 100 devices over 6 us takes 3 to 4.5 minutes against a budget of 2 core-minutes.
     - medium
     - The banks use binary-weighted single devices, and each run ends once its figures are taken and writes no raw file.
     - The banks are binary-weighted single devices in ``templates/qfilter.spice.j2``. The wake runs of runs 5 and 8 are timed in the budget section of the qfilter block description.
   * - B2
     - About 60 long transients need some 128 core-minutes even at 2 minutes a run, and 16 parallel runs may exhaust memory.
     - medium
     - Each signoff run gets an explicit core count, and the measured minutes go into a budget table per machine.
     - ``make signoff`` gives SG13G2 three quarters of ``nproc`` and SKY130 three eighths, rounded up, one job more than the cores (6 and 3 on 8). The run times of every bench are in the budget section of the qfilter block description, from CI run 14, with the 2-core sum.
   * - B3
     - SKY130 was simulated twice.
     - low
     - The same finding as O1.
     - As O1.
   * - B4
     - The fault reruns form a serial one-core tail, and raw files can push the project past 3 GB and signoff past its time-out.
     - medium
     - cross_half moves to an AC row, backoff_sense is the only fault on the wake bench, and no waveform is kept in the tree.
     - ``.gitignore`` holds ``*.raw``. cross_half and msb_cap are planted on the schematic rows nf_q and f_low (run 4); backoff_sense is planted on rtl/qcal.v, rebuilt by ``make cosim-KIT``, and caught in run 8 (calibration ends in fail because det never falls, so no_osc prints nothing).
   * - B5
     - The first work steps were too large to finish in three hours.
     - low
     - The skeleton, each spiral and each kit's sign-off were split into separate steps.
     - None, because the split is a matter of planning.
   * - C1
     - Live tone during calibration. A -30 dBm in-band tone raises det with no oscillation and leaves Q_eff near 24.
     - high
     - The input pair's gates are shorted at their bias and rfin is tied to vss from en until the code is held, and the tone case runs in CI.
     - The gate-short and input-shunt switches in ``templates/qfilter.spice.j2``, driven by qcal's gshort; ``tests/test_input_shunt.py``; the bench wake_tone with the project's rows live_tone_q and live_tone_osc in both configurations, printed until the layout exists. In runs 42 and 43 both kits hold Q_eff 37.19 or more at the three named corners with no oscillation; the crossings are not run again yet (``qfilter:crossings:live_tone``).
   * - C2
     - Ready on a failed calibration. ready rises after fail, and a saturated or dead detector can pass the wake rows.
     - high
     - ready stays low while fail is high, and the wake and linearity benches print nothing unless det rose.
     - ``tests/test_qcal.py`` checks every cycle that ready is low while fail is high; the wake deck prints no figure unless ready is high, fail is low and det rose (``tests/test_wake_bench.py``, the three failing calibrations of the stub).
   * - C3
     - Centre detuned by the Q code. A 40 fF Q step moves the centre by 34 MHz, so p1db reads about 6 dB high.
     - high
     - The benches retune and recalibrate until the centre lies within a tenth of the bandwidth of 2.44 GHz, or print nothing.
     - ``qfilter/recentre.py`` with the wake and linearity benches (section 4.1 of the qfilter block description). ``tests/test_wake_bench.py::test_recentred_run_figures`` re-centres a stub tank that sits 60 MHz high by moving one frequency code, ``test_centre_out_of_reach_prints_nothing`` prints nothing for one that no setting reaches, and ``tests/test_recentre.py`` covers the search on a model tank in both senses of the varactor; run 9.
   * - C4
     - Retune after calibration. Rp rises by 6.8 % from 2.40 to 2.48 GHz, so a code held at gmn*Rp 0.95 oscillates.
     - high
     - fc, vt and vq may change only while en is low.
     - Stated in the qfilter block description (Ports and Calibration) and in ``rtl/qcal.v``; the benches set fc, vt and vq before en rises. A datasheet does not exist yet (``qfilter:views:datasheet:sky130`` and ``qfilter:views:datasheet:sg13g2``).
   * - C5
     - No wiring resistance. One ohm of wiring beside the winding turns a gmn*Rp of 1.10 in sign-off into 0.88 on silicon.
     - high
     - Everything except the spiral windings is placed in a child cell that is extracted with resistance and capacitance.
     - Not built, pending ``qfilter:pex:sky130:wiring_r`` and ``qfilter:pex:sg13g2:wiring_r``.
   * - C6
     - Capacitance corner lost after layout. The winding capacitance came only from extraction, so spiral_cscale acted on nothing.
     - high
     - The post-layout model adds (spiral_cscale - 1) times half of its own winding capacitance at each end, on both kits.
     - ``tests/test_spiral.py::test_forms_in_ngspice``, ``tests/test_bench.py::test_scaled_figures``, ``tests/test_inductor2.py::test_post_form_carries_only_the_corner_shift``, runs 1 and 2.
   * - I1
     - The SKY130 schematic rows saw no spiral shunt C, so the centre read 42 MHz high and f_high could pass.
     - high
     - The bench command inserts the before-layout form into the schematic netlist and the after-layout form into the extracted one.
     - ``tests/test_benches.py::test_shunt_c_of_each_form`` reads the shunt C that each form puts beside the marker, and ``test_netlist_form`` the rule that tells the forms apart; run 4.
   * - I2
     - The tune bench could take code 0 as the worst case, so f_high passes at 2.50 GHz on a filter that reaches 2.31 GHz once calibrated.
     - high
     - The tune bench steps up to the highest stable code, prints it and must reach the highest code that calibration can hold.
     - ``tests/test_benches.py::test_tune_reach_rule`` and ``test_tune_top_code_least_over_settings``; the sizer states the held codes from its own ngspice scan (``tests/test_sizer.py::test_held_code_is_the_least_over_settings``), and run 4 compares them.
   * - I3
     - One Q step of 34 MHz against a 9.8 MHz tolerance lets re-centring loop, and t_ready from the second en rise hides the first calibration.
     - high
     - The sizer keeps one Q step under a tenth of the bandwidth, the benches re-centre at most once and t_ready counts from the first en rise.
     - The sizer's half: the row q_step_shift of its margins and the centre shift of one Q step in each ``design/KIT/sizing.md``, and the calibration setting of each corner, centred at the code that calibration holds by the benches' own AC check (``tests/test_sizer.py``, run 13: no filter re-centres at a named corner). The benches' half: the retuning re-centres once and prints nothing when still off centre, and ``tests/test_wake_bench.py::test_recentred_run_counts_from_the_first_en`` holds t_ready of a re-centred stub run to the time from the first rise of en.
   * - I4
     - A log decrement between successive peaks of abs(v(outp,outn)) doubles Q, so a Q_eff of 13 reads 26 and passes q_cal.
     - high
     - Periods are counted by zero crossings of the signed differential voltage, held once to the ideal tank of the proofs and once to the ac bench.
     - ``qfilter/wake.py`` counts periods between rising zero crossings and takes each period's positive peak. ``tests/test_wake.py::test_ring_down_of_the_proof_tank_in_ngspice`` holds it to the ideal tank of the proofs (36.4 within 5 %) at the bench's step, ``test_period_peak_is_the_positive_one_not_the_larger_magnitude`` to a waveform whose negative lobes are twice as large, and each wake run prints q_ratio, its ring-down Q_eff over the -3 dB Q_eff of an AC analysis at the held code: 1.002 on SG13G2 and 1.008 on SKY130 at tt, and 0.87 to 1.17 over every wake run of run 8 (the project's row ringdown_vs_ac prints it and gates nothing until the layout exists, because signoff judges the qfilter cell's rows on its layout).
   * - I5
     - At ss_hot the 50 ohm source runs at 358 K, so a true noise figure of 12.8 dB reads 11.94 dB and passes.
     - high
     - The source resistor is held at 290 K with dtemp, and the figure is compared once with a hand calculation at ss_hot.
     - ``tests/test_benches.py::test_ac_noise_figure_hot``: at 85 C the ac bench's NF of the stub lies within 0.03 dB of the hand figure with the source at 290 K, which differs from the one at 358 K by more than 0.15 dB; run 4.
   * - R3
     - Odd finger counts of matched devices (SG13G2 19, 9 and 1, SKY130 331 and 41) cannot be drawn common-centroid, and cross_half's halving makes new odd counts.
     - medium
     - The sizer gives every matched device an even finger count of at least two: the input pair and its cascodes, the cross-coupled pair and each Q bank bit's copies. The pairs take the least even count whose fingers are no wider than the kit's drawn finger, the Q bank repeats one unit finger (2, 4, 8 and 16 fingers a bit), and the input pair repeats its reference device's unit finger ten times. The sizer and the netlist refuse an odd count with the device and the value, the pair's plan and generators refuse one, and cross_half rounds its halved count to an even one. The filter's own cells still have to be drawn, so ``qfilter:layout:KIT`` stays in ``signoff/pending``.
     - ``tests/test_fingers.py::test_matched_devices_have_even_finger_counts`` and ``test_bank_bits_are_unit_fingers`` (both committed design points), ``test_odd_count_of_a_matched_device_stops_the_sizer`` and ``test_odd_count_of_a_matched_device_is_refused_by_the_netlist``; ``tests/test_xpair_cell.py::test_plan_refuses_a_count_that_cannot_split`` and ``test_schematic_refuses_an_odd_pair``; the bad-input cases of ``tests/test_xpair_sky130.py`` and ``tests/test_xpair_sg13g2.py``; ``tests/faults/cross_half_*.patch``; runs 25 to 27.
   * - S1
     - The SG13G2 tank's model R lay under its winding's DC resistance; calibration then failed at ss_hot (run 29).
     - high
     - R0 never under the DC floor; spirals chosen by that Q; both points resized.
     - ``tests/test_spiral_floor.py``; runs 29 to 32 and 34.
   * - S2
     - The block description overstated the gate short and the clock range; the sizing report's gain was the model's alone.
     - low
     - Statements narrowed; the report adds the check runs' gain.
     - Run 33; ``design/KIT/sizing.md`` section 5.
   * - S3
     - Linearity tones at 2.44 GHz stood 10.7 MHz above the 15 ps simulated tank; p1db read 3 to 5 dB high.
     - medium
     - Tones driven where the trapezoidal rule maps them onto their frequencies.
     - ``tests/test_linearity_step.py``; runs 37 to 39.
   * - S4
     - A -30 dBm tone at the 8 ps step raised det two codes early on SG13G2 at tt; Q_eff 21.38 (run 40).
     - high
     - A 1 ohm NMOS shunt on rfin, closed with the gate short.
     - ``tests/test_input_shunt.py``; runs 41 to 43.

2 Runs
------

The runs named in the table are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - run
     - command
     - result
   * - 1
     - ``make check`` on 2026-12-21 (8 cores), holding ``signoff run signoff/qfilter_sky130.toml -j 4``
     - SKY130 spiral_tank passes drc, lvs (1 device and 2 ports match) and pex (295.9 fF of wiring). L is 2.303 nH, Q is 6.79, 4.91 and 10.48, and the shunt C is 240.1, 266.5 and 213.6 fF at tt, ss_hot and ff_cold.
   * - 2
     - ``make check`` on 2026-12-21 (8 cores), holding ``signoff run signoff/qfilter_sg13g2.toml -j 4``
     - SG13G2 spiral_tank passes drc, lvs with the kit's KLayout deck (1 device and 3 ports match) and pex (own netlist, 49.4 fF). L is 2.365 nH, Q is 11.97, 8.53 and 18.89, and the shunt C is 44.2, 51.3 and 37.1 fF at tt, ss_hot and ff_cold.
   * - 3
     - ``signoff run signoff/qfilter_sky130.toml -j 4`` and ``signoff run signoff/qfilter_sg13g2.toml -j 4`` on 2026-12-21, each alone on 8 cores
     - A full run took 9 s for SKY130 and 20 s for SG13G2.
   * - 4
     - ``make signoff`` on 2026-12-22 (8 cores, 4 jobs a kit) on the design points of ``design/sky130`` and ``design/sg13g2``, the filter judged on its schematic
     - SG13G2 meets f_low, f_high, band_overlap, nf, nf_q, idd_on and idd_off on the schematic at tt, ss_hot and ff_cold; SKY130 meets all of them but idd_on (6.318 mA at ff_cold, see ``signoff/pending``). cross_half is missed on both kits; msb_cap is caught on both kits (f_low/schematic fails). The figures are in ``signoff/pending``.
   * - 5
     - ``make -j 2 check`` on 2026-12-22 (8 cores), stopped during the sign-offs
     - The first wake runs of the design point with the detector at twice its quiescent current. The mismatch samples at tt took 141 to 217 s a run on SKY130 and 301 to 390 s on SG13G2. One SKY130 sample held code 7, one under its first unstable code, at a ring-down Q_eff of 653, and read osc_mv 1.043 mV because the tone at ready was still ringing 0.5 us later; the bench now takes the oscillation window before the tone. The corner runs printed nothing, because the bench asked for SIGNOFF_SEED, which signoff sets only for mismatch samples.
   * - 6
     - ``make -j 2 check`` on 2026-12-22 (8 cores), stopped during the sign-offs
     - SKY130 at ss_hot held code 11 and oscillated at 94 mV: the oscillation settles under the detector's threshold of 298 mV one code above the first unstable one, so det rose two codes late. The runs that ended before the stop (the other five corner runs, ten SKY130 samples and three SG13G2 samples) met q_cal, no_osc and t_ready.
   * - 7
     - ``signoff sim CONFIG wake --corner ss_hot`` on both kits and ``signoff sim CONFIG wake_tone --corner tt`` on both kits, 2026-12-22, on the design points with the detector's reference at 1.25 times its current
     - ss_hot holds code 10 on both kits (Q_eff 114 on SKY130 and 103 on SG13G2, osc_mv 48 and 21 uV). With the -30 dBm tone from en, SG13G2 holds code 4 at Q_eff 27.25 and SKY130 holds code 3 at Q_eff 19.99, so the SKY130 live-tone row is a listed miss.
   * - 8
     - ``make -j 2 check`` on 2026-12-22 (8 cores, ``signoff run`` with 5 jobs for SG13G2 and 3 for SKY130, pytest beside them) on the committed design points, the filter judged on its schematic
     - 372 tests pass. Every specification row's schematic item passes on SG13G2. SKY130 passes every one but idd_on (7.456 mA at ff_cold). The wake rows hold at every corner and over 20 samples: least Q_eff 42.08 and 47.94, largest osc_mv 0.234 and 0.249 mV, longest t_ready 3.285 and 3.780 us (SG13G2 and SKY130). backoff_sense and msb_cap are caught on both kits, cross_half is missed on both. The runs stood at 20 ps of largest step, 250 ns of window and 150 ns of ring-down.
   * - 9
     - ``signoff sim CONFIG linearity --corner tt,ss_hot,ff_cold --samples 0 -j 2`` on both kits and ``signoff sim CONFIG wake --corner tt --samples 0`` on SKY130, 2026-12-22, on a machine loaded with other runs
     - p1db is missed on the schematic of both kits: -37.77, -43.81 and -33.65 dBm on SKY130 and -31.80, -44.21 and -34.48 dBm on SG13G2 at tt, ss_hot and ff_cold. iip3 reads -29.36 and -34.36 dBm on SKY130 and -20.75 and -30.53 dBm on SG13G2 at tt and ss_hot; at ff_cold a product rises 1.66 (SKY130) and 2.39 (SG13G2) dB a dB, so no iip3 is printed there. The SKY130 filter at ss_hot is re-centred (frequency code 1, vt 0 V, 2.4417 GHz at code 10, 8 AC checks, second ready at 7.887 us). A linearity run took 5 to 14 minutes on SKY130 and 10 to 13 on SG13G2 on the loaded machine. The SKY130 wake run at tt reads the same figures as in run 8 with the re-centring sources in the deck.
   * - 10
     - ``signoff sim signoff/qfilter_sky130.toml tune``, ``ac`` and ``dc`` at each corner, one core each, 2026-12-22, before and after the cold-corner nodesets
     - tt and ss_hot are unchanged. At ff_cold tune, ac and dc took 9, 10 and 33 s against 237, 180 and 1088 s, and idd_on reads 5.271 mA against 7.456 mA, which was a transient operating point; a 40 us power-up transient at the worst code settles to 5.182 mA.
   * - 11
     - ``.ci/run`` on a clean clone of commit 8a7030e with an empty HOME, 2026-12-22 (8 cores, ``signoff run`` with 5 jobs for SG13G2 and 3 for SKY130)
     - 449 tests pass. SKY130 ends SIGNOFF FAIL on t_ready/schematic at ss_hot, 7.877 us: the design point's calibration setting, chosen at code 0, held the centre 31.43 MHz above 2.44 GHz at code 9, so the bench re-centred and calibrated twice. SG13G2 ends SIGNOFF OPEN; its mismatch sample 3 re-centred, t_ready 4.937 us. SKY130 took 1794 s of spec and 336 s of faults, SG13G2 2422 s and 622 s, and the whole run 3555 s.
   * - 12
     - ``signoff sim CONFIG wake --samples 0`` at the three corners of both kits, 2026-12-22, on design points whose setting the sizer centred at the held code with plain false position and an aim of half the tolerance
     - No filter re-centred; SKY130 ss_hot t_ready 3.836 us. The SG13G2 benches held one code above the sizer's prediction at every corner, and the SG13G2 filter at ff_cold held its centre 7.1 MHz low, because the sizer's retuning stalled on a centre that is not monotonic in vt. The sizer then took the Illinois form of false position and an aim of a fifth of the tolerance.
   * - 13
     - ``signoff sim CONFIG wake linearity --samples 0`` at the three corners of both kits, 2026-12-22, on the committed design points, 5 jobs for SG13G2 and 3 for SKY130 side by side
     - No filter re-centred; the held centres lie 0.4 to 2.8 MHz from 2.44 GHz (section 4.4 of the qfilter block description). t_ready at most 3.816 us (SKY130) and 3.294 us (SG13G2), both at ss_hot. p1db is missed on both kits: -37.77, -42.58 and -37.19 dBm on SKY130 and -39.17, -39.07 and -33.75 dBm on SG13G2 at tt, ss_hot and ff_cold; iip3 reads -29.36 and -33.57 dBm on SKY130 and -31.02 and -30.28 dBm on SG13G2 at tt and ss_hot, and is not printed at ff_cold on either kit. The SKY130 runs took 7 min 15 s wall and the SG13G2 runs 12 min 23 s.
   * - 14
     - ``.ci/run`` on a clean clone of commit 6bdd680 with an empty HOME, 2026-12-22 (8 cores, ``signoff run`` with 6 jobs for SG13G2 and 3 for SKY130)
     - Exit status 0 in 2935 s. 480 tests pass. Both kits end SIGNOFF OPEN: SKY130 spec 1888 s and faults 340 s, SG13G2 spec 1988 s and faults 420 s. No run re-centred. The mismatch rows hold over 20 samples: least Q_eff 32.03 and 41.66, largest osc_mv 0.249 and 0.230 mV, longest t_ready 2.989 and 2.511 us (SKY130 and SG13G2). The margins of every binding row are in ``doc/margins.md``, generated from this run.
   * - 15
     - ``signoff sim signoff/qfilter_KIT.toml BENCHES --corner C --at ... --samples 0 -j 3`` at the crossings not finished before (SKY130 cases 3 to 5, SG13G2 cases 4 and 5), 2026-12-22 from 22:30 to 23:04 UTC at commit 6bdd680
     - Every case has now been run on both kits (section 2.3 of the long runs). SKY130 at 85 C and 1.98 V runs to the end on the new design point, re-centring from 49.3 MHz low; its wake_tone run stays 9.95 MHz high after the second calibration and prints nothing. Re-centring runs miss t_ready (6.24 and 5.16 us on SKY130). p1db is missed at every case, from -42.28 to -32.85 dBm. signoff again refuses the spiral scales for SG13G2's tune, ac and dc, a tool row in signoff/pending.
   * - 16
     - The commands of ``make long`` run directly with ``-j 2`` on both kits side by side, 2026-12-22 from 23:05 to 23:36 UTC at commit 81d50e2
     - Over temperature and supply at tt every row but p1db is met where it is judged (section 3 of the long runs). The tune bench prints the range only at 27 C, the listed miss qfilter:crossings:tune. Every SG13G2 linearity run off 1.2 V re-centred.
   * - 17
     - ``signoff sim signoff/qfilter_sg13g2.toml wake --corner tt --samples 60 -j 5``, 2026-12-22 from 22:31 to 23:38 UTC at commit 6bdd680
     - All 60 samples meet q_cal_mc, no_osc_mc and t_ready_mc, and none re-centres. Least Q_eff 41.66, largest osc_mv 0.250 mV, longest t_ready 2.511 us. The held centres lie from 8.4 MHz under to 2.2 MHz over 2.44 GHz.
   * - 19
     - ``signoff run signoff/qfilter_sky130.toml -j 4`` on 2026-12-23 (8 cores, alone but for drc and lvs runs of the other kit), on the design points regenerated with the cross-coupled pair's even finger count (the tree of commit 02eb613 before its tests were mended)
     - SIGNOFF OPEN in about 15 minutes: spec 672 s, faults 243 s. xpair passes drc, lvs (6 devices and 5 ports match) and pex; xpair_offset reads 1.314 mV against 0.783 to 1.866. Every schematic item but p1db passes: least Q_eff 32.03 and longest t_ready 2.989 us over 20 samples, t_ready 3.816 us at ss_hot, p1db -37.94, -42.77 and -37.38 dBm at tt, ss_hot and ff_cold. guard_ring, backoff_sense and msb_cap are caught; cross_half is missed as listed.
   * - 20
     - ``signoff run signoff/qfilter_sg13g2.toml -j 7`` on 2026-12-23, the same tree as run 19
     - SIGNOFF FAIL on xpair_offset alone: 1.968 mV against 0.776 to 1.849, the bounds of the threshold term alone (1.293 mV). The kit's length mismatch explains the rest, and the figure now takes it (run 21). Every other item is as in earlier runs: xpair passes drc, lvs (6 devices and 5 ports match) and pex, every schematic item but p1db passes (least Q_eff 41.89 and longest t_ready 2.556 us over 20 samples, p1db -39.41, -39.45 and -33.99 dBm), guard_ring, backoff_sense and msb_cap are caught and cross_half is missed as listed. Spec 894 s, faults 562 s.
   * - 21
     - ``signoff sim signoff/qfilter_sg13g2.toml xpair_offset --corner tt --samples 20 -j 4`` on 2026-12-23, with the figure of the kit's whole mismatch model (1.867 mV)
     - The row is met: 1.968 mV against 1.120 to 2.669 mV.
   * - 22
     - ``.ci/run`` on a clean clone of commit c39b348 with an empty HOME, 2026-12-23 (8 cores, ``signoff run`` with 6 jobs for SG13G2 and 3 for SKY130)
     - Exit status 0 in 2507 s. 614 tests pass. Both kits end SIGNOFF OPEN: SKY130 spec 1385 s and faults 293 s, SG13G2 spec 1530 s and faults 578 s. xpair passes drc, lvs and pex on both kits; xpair_offset reads 1.314 mV (SKY130) and 1.968 mV (SG13G2), within its bounds; guard_ring is caught on both kits.
   * - 23
     - ``python -m qfilter size --kit KIT -j 4`` on both kits side by side, 2026-12-23, with the sizer as a package (commit d56f677) on the gm/ID tables of commit c39b348
     - sizes.json, qfilter.spice and sizing.md of both kits are equal byte for byte to the committed files of c39b348. The runs took 3 min 26 s (SKY130) and 3 min 19 s (SG13G2).
   * - 24
     - ngspice operating points at tt of two-finger devices from 1 to 10 um a finger, and of the design points of this change's sizer runs against the sizer's uncorrected bias model at tt, ss_hot and ff_cold, 2026-12-23
     - The current per um moves with the finger width by 22 % (sg13_lv_nmos, 2 to 5 um) and steps at SKY130's bin edges (section 8.1 of the qfilter block description). On SG13G2 the bias core's wide device ran at a VDS of 0.43 to 0.75 V against the model's 0.5 V, and the body-effect run had lowered the device's VDS with its source; with the three terms of section 8.2 the uncorrected model's supply current lies within -3.1 to +4.4 % of the operating points at every corner of both kits.
   * - 25
     - ``make design`` on 2026-12-23 (both sizers side by side, 4 search processes a kit), on gm/ID tables swept with fingers of 4 um (SKY130) and 5 um (SG13G2)
     - The committed design points. Every matched device has an even finger count of at least two. The first-round supply error is -2.4, +1.5 and -5.0 % on SG13G2 and +2.4, +2.2 and +2.5 % on SKY130 at tt, ss_hot and ff_cold. The sizers took 3 min 4 s (SKY130) and 2 min 57 s (SG13G2).
   * - 26
     - ``make signoff SKY_JOBS=3 SG_JOBS=5`` on 2026-12-23 (8 cores, both kits side by side, no pytest beside them), holding ``signoff run signoff/qfilter_sky130.toml -j 3``, on the design points of run 25
     - SIGNOFF OPEN: spec 1125 s and faults 281 s. xpair passes drc, lvs and pex (68 extracted devices); xpair_offset reads 1.362 mV against 1.127 to 2.686. Every schematic item but p1db passes: least Q_eff 36.24 and longest t_ready 3.114 us over 20 samples, t_ready 3.957 us at ss_hot, nf 8.54 dB at ss_hot, p1db -38.03, -42.22 and -28.66 dBm at tt, ss_hot and ff_cold. guard_ring, backoff_sense and msb_cap are caught; cross_half is missed as listed.
   * - 27
     - The same command, holding ``signoff run signoff/qfilter_sg13g2.toml -j 5``
     - SIGNOFF OPEN: spec 1229 s and faults 474 s; the whole command took 28 min 23 s. xpair passes drc, lvs and pex (40 extracted devices); xpair_offset reads 1.360 mV against 0.710 to 1.692. Every schematic item but p1db passes: least Q_eff 44.71 and longest t_ready 2.657 us over 20 samples, t_ready 3.357 us at ss_hot, nf 9.89 dB at ss_hot, p1db -30.03, -34.00 and -28.85 dBm at tt, ss_hot and ff_cold, with Q_eff 46 to 65 held. guard_ring, backoff_sense and msb_cap are caught; cross_half is missed as listed.
   * - 28
     - ``signoff sim signoff/qfilter_sky130.toml xpair_offset --corner tt --samples 60 -j 3`` on 2026-12-23, the design point of run 25
     - 1.692 mV over 60 samples (the row's bounds are set for 20), 0.901 times the figure of 1.878 mV; the 20 samples of run 26 read 0.725 times.
   * - 29
     - ``signoff sim signoff/qfilter_sg13g2.toml wake --corner ss_hot --samples 0`` on 2026-12-23, the design point of commit a6371a0 with ``models/inductor2.spice`` holding R at the DC floor
     - The controller stepped to code 15 without det and fail rose at 4.187 us; wake printed no figure, so q_cal, no_osc and t_ready fail at ss_hot.
   * - 30
     - ``make build/design/sky130/sizes.json build/design/sg13g2/sizes.json``, then ``make design``, on 2026-12-23 (both sizers side by side, 3 and 6 search processes), with the spiral model held at the DC floor
     - The committed design points. SG13G2 tank: inductor2 of 3 turns, w 10 um, d 100 um, 1.793 nH at Q0 12; SKY130 keeps its tank and takes baluns of Q0 7. No spiral is held at the floor. 3 min 22 s for both.
   * - 31
     - ``make signoff SKY_JOBS=3 SG_JOBS=5`` on 2026-12-23 (8 cores, both kits side by side, one run 33 beside them), holding ``signoff run signoff/qfilter_sky130.toml -j 3``, on the design points of run 30
     - SIGNOFF FAIL on drc alone: 160 ct.4 errors on xpair, whose generator placed mcon cuts past the li1 strip at the 3.99 um finger. Spec 1155 s, faults 281 s; the spec figures are those of run 34.
   * - 32
     - The same command, holding ``signoff run signoff/qfilter_sg13g2.toml -j 5``
     - SIGNOFF OPEN: spec 1370 s, faults 558 s; the whole command took 32 min 59 s. xpair passes drc, lvs and pex (32 extracted devices); xpair_offset reads 1.521 mV against 0.833 to 1.986. Every schematic item but p1db passes: held codes 5, 9 and 3, Q_eff 55.70, 72.00 and 61.93, t_ready 2.617, 3.576 and 2.116 us at tt, ss_hot and ff_cold, none re-centred; least Q_eff 46.78, largest osc_mv 0.093 mV and longest t_ready 2.778 us over 20 samples; nf 5.36, 9.49 and 3.82 dB; idd_on at most 4.704 mA; p1db -31.94, -34.60 and -30.80 dBm. live_tone_q 31.15 at tt. backoff_sense, msb_cap and guard_ring are caught; cross_half is missed as listed.
   * - 33
     - ``signoff sim signoff/qfilter_sg13g2.toml wake_tone --corner ss_hot --samples 0`` on 2026-12-23, the design point of run 30, beside runs 31 and 32
     - Code 6, ring-down Q_eff 20.41 (q_ac 19.74), t_ready 2.793 us, osc_mv 0.011 mV: with a -30 dBm tone the calibration misses Q_eff 25 at ss_hot.
   * - 34
     - ``signoff run signoff/qfilter_sky130.toml -j 6`` on 2026-12-23 (8 cores, pytest beside it), the design point of run 30 with the xpair generator's mcon cuts kept inside the li1 strip
     - SIGNOFF OPEN: spec 546 s, faults 263 s. xpair passes drc, lvs and pex (56 extracted devices); xpair_offset reads 1.609 mV against 1.260 to 3.002. Every schematic item but p1db passes: held codes 5, 10 and 2, Q_eff 53.72, 86.92 and 43.16, t_ready 2.896, 3.869 and 2.296 us at tt, ss_hot and ff_cold, none re-centred; least Q_eff 44.92, largest osc_mv 0.430 mV and longest t_ready 3.015 us over 20 samples; nf 7.29, 11.16 and 5.27 dB; idd_on at most 5.252 mA; p1db -34.35, -36.83 and -27.61 dBm. live_tone_q 20.39 at tt. backoff_sense, msb_cap and guard_ring are caught; cross_half is missed as listed.
   * - 37
     - ``make signoff`` on 2026-12-24 (8 cores, both kits side by side, run 39 beside them), holding ``signoff run signoff/qfilter_sky130.toml -j 3``, on the design points of run 30 with the linearity bench driving its tones where the trapezoidal rule maps them onto their own frequencies
     - SIGNOFF OPEN: spec 2240 s, faults 450 s. The margins report reads as in run 34 but for p1db, and so do the stretch rows gain, nf_stretch and live_tone_q. p1db -34.71 and -42.42 dBm at tt and ss_hot; at ff_cold the gain expands by up to 3.8 dB and the step at -39 dBm had not settled, so no p1db is printed. iip3 -23.65, -29.74 and -29.64 dBm at tt, ss_hot and ff_cold.
   * - 38
     - The same command, holding ``signoff run signoff/qfilter_sg13g2.toml -j 6``
     - SIGNOFF OPEN: spec 2235 s, faults 838 s; the whole command took 60 min 45 s. The margins report reads as in run 32 but for p1db, and so do the stretch rows gain, nf_stretch and live_tone_q. p1db -34.99, -38.15 and -34.72 dBm and iip3 -24.91, -25.93 and -28.99 dBm at tt, ss_hot and ff_cold.
   * - 39
     - ``build/venv/bin/python -m pytest -q -s tests/test_linearity_step.py`` on 2026-12-24, beside runs 37 and 38
     - All four tests pass in 12 min 5 s. SG13G2 at ff_cold (code 3): small-signal gain 29.567 dB against 29.611 dB by AC, p1db -34.72 dBm at 15 ps and at 7.5 ps. SKY130 at tt (code 5): 29.359 against 29.467 dB, p1db -34.71 and -34.72 dBm.
   * - 40
     - The wake bench with a -30 dBm tone and a largest step of 8 ps, run on 2026-12-24 from a script outside signoff with a header of the same models, corner and seed, on the SG13G2 design point of run 30 at tt
     - det rose at code 5, the calibration held code 3 with ready high and fail low: ring-down Q_eff 21.38 (q_ac 21.27), t_ready 2.073 us, 1219 s on the loaded machine. Run 32 read Q_eff 31.15 at the 25 ps step.
   * - 41
     - ``make design`` on 2026-12-24 (8 cores, nothing beside it), the sizers with the input shunt of 1 ohm at tt
     - Both design points written, side by side: SG13G2 in 4 min 35 s, SKY130 in 5 min 57 s, after 3 min 20 s of gm/ID tables. SG13G2's shunt is 648.02 um in 130 fingers, SKY130's 790.5 um in 198; every other size moved with the search (the input pair 140.28 um on SG13G2, the cross-coupled pair 115.78 um on SKY130). ``tests/test_input_shunt.py`` reads the shunt at 0.960 and 0.964 ohm and the gate short at 47.2 and 62.6 ohm at tt.
   * - 42
     - ``.ci/run`` on a clean clone of commit 32b8c30 on 2026-12-24 with an empty HOME (8 cores, run 43 beside it)
     - Exit status 0 in 78 min 25 s. 690 tests pass and 2 are listed misses. Both kits end SIGNOFF OPEN: SKY130 spec 3029 s and faults 482 s, SG13G2 spec 3081 s and faults 1000 s. Every schematic item but p1db passes; no run re-centred. Held codes 5, 10 and 2 on SKY130 (Q_eff 47.00, 87.72 and 37.66) and 5, 9 and 3 on SG13G2 (54.84, 80.52 and 59.40) at tt, ss_hot and ff_cold. p1db -34.64, -44.25 and -27.61 dBm on SKY130 (no iip3 at ff_cold) and -34.47, -40.42 and -33.91 dBm on SG13G2. live_tone_q 46.47 (SKY130) and 54.30 (SG13G2) at tt. xpair_offset 1.563 and 1.069 mV. backoff_sense, msb_cap and guard_ring are caught; cross_half is missed as listed. ``doc/margins.md`` is generated from this run.
   * - 43
     - ``signoff sim signoff/qfilter_KIT.toml wake_tone --schematic -j 1 --corner C`` for ss_hot and ff_cold on both kits, 2026-12-24, beside run 42
     - With the -30 dBm tone from en: SG13G2 holds code 9, Q_eff 79.98 at ss_hot and code 3, 58.81 at ff_cold; SKY130 code 10, 87.10 and code 2, 37.19. osc_mv is at most 0.035 mV, no run re-centred, and t_ready is at most 4.127 us.
