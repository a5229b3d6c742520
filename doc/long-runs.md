# qfilter long runs

The long runs hold the calibrated filter (qfilter with its controller qcal, on the schematic netlist of the committed design point) over more samples than the sign-off takes. Each run is started by hand with its own make target and is not part of `make`, `make check` or CI. Its outputs stay under build/ and are never committed.

## 1 Mismatch

### 1.1 Run

`make mc` runs the wake bench of each kit at the typical corner with device mismatch, both kits side by side:

```
signoff sim signoff/qfilter_KIT.toml wake --corner tt --samples 60 -j N --out build/mc/KIT
```

N is MC_SKY_JOBS for SKY130 and MC_SG_JOBS for SG13G2, each half the cores by default. signoff draws the samples from its fixed seeds 1 to 60, so every run of the target simulates the same 60 samples, and it also runs the bench once at tt without mismatch (the nominal column below). `python -m qfilter mc-report` then reads the log of every sample and signoff's spec/values.csv and spec/table.md, and writes build/mc/KIT/summary.md. Each sample is judged against the mismatch rows q_cal_mc, no_osc_mc and t_ready_mc of signoff/qfilter_KIT.limits.toml. A sample that printed no figure counts as a failure of every row that judges that figure, and a missing or garbled file stops the report.

The results below come from one run of `make mc MC_SKY_JOBS=2 MC_SG_JOBS=3` on 2026-12-22, on the tree of commit e890044 of branch mc-runs, whose design point, benches and controller library are those of 6923a33. The Makefile's call of the report was changed after the simulations had started, so that step failed in the run itself, and both summaries were then written by a separate run of the committed target's report command. The machine was shared with other simulations throughout, at a load of 7 to 10 on 8 cores, so the wall times below are longer than on an idle machine.

| kit | cores | runs | start (UTC) | end (UTC) | wall time |
|---|---|---|---|---|---|
| SKY130 | 2 | 60 samples and 1 nominal | 16:53 | 18:32 | 1 h 39 min |
| SG13G2 | 3 | 60 samples and 1 nominal | 16:53 | 18:51 | 1 h 57 min |

Every one of the 120 samples printed every figure of the bench, no run failed, and every sample met q_cal_mc, no_osc_mc and t_ready_mc on both kits. signoff's own tables of the same runs agree, with each mismatch row met on the schematic.

These runs stand for the design points of 6923a33. Since then the sizer stores for each corner the calibration setting whose centre at the held code lies nearest 2.44 GHz (section 4.1 of the qfilter block description), which moved the SG13G2 setting at tt from frequency code 8 at 0 V to code 8 at 0.7912 V, and the nominal centre from 9.0 MHz high to 2.8 MHz low. The SKY130 setting at tt did not change. The SG13G2 run was repeated on the new design point (section 1.4).

### 1.2 SKY130

The figures of the SKY130 wake bench over the 60 samples are given below. Sigma is the sample standard deviation.

| figure | unit | least | mean | sigma | greatest | nominal |
|---|---|---|---|---|---|---|
| q_eff | | 32.03 | 67.03 | 22.3 | 132.9 | 51.51 |
| t_ready_us | us | 2.635 | 2.848 | 0.090 | 3.035 | 2.815 |
| osc_mv | mV | 0.0099 | 0.078 | 0.062 | 0.303 | 0.031 |
| code | | 4 | 5.22 | 0.52 | 6 | 5 |
| q_ratio | | 0.886 | 1.028 | 0.081 | 1.199 | 1.012 |
| f_ac_ghz | GHz | 2.4352 | 2.4377 | 0.0013 | 2.4408 | 2.4384 |
| recentred | | 0 | 0 | 0 | 0 | 0 |

The held code was 4 in 3 samples, 5 in 41 and 6 in 16, and no sample was re-centred. The mismatch rows and the sample of least margin of each are listed below.

| row | limit | worst sample | worst | margin |
|---|---|---|---|---|
| q_cal_mc | Q_eff at least 25 | 11 | 32.03 | 7.03 |
| no_osc_mc | at most 1 mV | 37 | 0.303 mV | 0.697 mV |
| t_ready_mc | at most 5 us | 48 | 3.035 us | 1.965 us |

### 1.3 SG13G2

The figures of the SG13G2 wake bench over the 60 samples are given below.

| figure | unit | least | mean | sigma | greatest | nominal |
|---|---|---|---|---|---|---|
| q_eff | | 39.85 | 79.56 | 33.4 | 186.0 | 44.81 |
| t_ready_us | us | 2.339 | 2.453 | 0.331 | 4.937 | 2.359 |
| osc_mv | mV | 0.0079 | 0.100 | 0.066 | 0.250 | 0.020 |
| code | | 5 | 5.50 | 0.50 | 6 | 5 |
| q_ratio | | 0.874 | 1.007 | 0.079 | 1.189 | 1.014 |
| f_ac_ghz | GHz | 2.4383 | 2.4479 | 0.0015 | 2.4496 | 2.4490 |
| recentred | | 0 | 0.017 | 0.129 | 1 | 0 |

The held code was 5 in 30 samples and 6 in 30. The mismatch rows and the sample of least margin of each are listed below.

| row | limit | worst sample | worst | margin |
|---|---|---|---|---|
| q_cal_mc | Q_eff at least 25 | 56 | 39.85 | 14.85 |
| no_osc_mc | at most 1 mV | 25 | 0.250 mV | 0.750 mV |
| t_ready_mc | at most 5 us | 3 | 4.937 us | 0.064 us |

Sample 3 is the one sample of either kit that was re-centred. Its first calibration held the centre 10.39 MHz above 2.44 GHz, past the tolerance of 9.76 MHz, so the bench moved vt to 0.783 V at frequency code 8 and calibrated again. t_ready counts from the first rise of en, so it holds both calibrations and the re-centring, and reads 4.937 us against 2.34 to 2.50 us for the other samples. Note that the nominal SG13G2 filter already holds its centre 9.0 MHz high, and 15 of the other 59 samples held it within 1 MHz of the tolerance (6.5 to 9.63 MHz high in all 59). The one re-centring left t_ready_mc only 64 ns of margin.

### 1.4 SG13G2 on the centred design point

The SG13G2 mismatch run was repeated on the design point of commit 6bdd680, whose calibration setting the sizer centres at the held code, as run 17: `signoff sim signoff/qfilter_sg13g2.toml wake --corner tt --samples 60 -j 5`, the target's command for one kit, on 2026-12-22 from 22:31 to 23:38 UTC (66 min), beside the crossings of section 2.3 and the sweeps of section 3, with the summary written by `python -m qfilter mc-report`. SKY130 was not run again, because its setting at tt did not change. The figures over the 60 samples are listed below.

| figure | unit | least | mean | sigma | greatest | nominal |
|---|---|---|---|---|---|---|
| q_eff | | 41.66 | 86.67 | 31.5 | 159.6 | 114.2 |
| t_ready_us | us | 2.315 | 2.427 | 0.065 | 2.511 | 2.456 |
| osc_mv | mV | 0.0079 | 0.100 | 0.066 | 0.250 | 0.020 |
| code | | 5 | 5.63 | 0.49 | 6 | 6 |
| f_ac_ghz | GHz | 2.4316 | 2.4377 | 0.0025 | 2.4422 | 2.4372 |

No sample re-centred, and every sample met q_cal_mc, no_osc_mc and t_ready_mc. The held centres lie from 8.4 MHz under to 2.2 MHz over 2.44 GHz, so the least margin to the tolerance is 1.4 MHz. The longest t_ready is 2.511 us (sample 40), against 4.937 us for the re-centred sample 3 of the run in section 1.1, which leaves t_ready_mc 2.489 us of margin in place of 64 ns.

## 2 Crossings

### 2.1 Run

The specification's ranges also allow corners that its three rows do not name. Each bench's shortest form (no mismatch samples) was run once at five crossings on each kit with `signoff sim signoff/qfilter_KIT.toml BENCH --samples 0 -j 1 --corner C --at ...`, on 2026-12-22 from the main tree, on a machine loaded with other simulations. The benches tune, ac, dc, wake and wake_tone ran from 17:30 to 19:10 UTC at commit 0600e3c, whose later commits changed none of them, and the linearity runs at commits 7ca3ac3 to 04127ee:

1. slow and cold: ss_hot at -40 C
2. fast and hot at low supply: ff_cold at 85 C and the ss_hot supply (1.62 V on SKY130, 1.08 V on SG13G2)
3. fast and hot at high supply, the worst leakage: ff_cold at 85 C
4. slow devices with low passives: ss_hot with spiral_rscale 0.85 and spiral_cscale 0.90
5. fast devices with high passives: ff_cold with spiral_rscale 1.15 and spiral_cscale 1.10

The kit's res and cap model corners cannot be set by `--at`, so cases 4 and 5 change only the spiral scales, and the kit's resistors and capacitors stay at the corner's. The linearity runs of cases 4 and 5 passed both scales in one `--at` value, which signoff read as a sweep of spiral_rscale alone, so they changed spiral_rscale and not spiral_cscale; only their first point is reported.

Every p1db figure of this section and of section 3 was read with the tones driven at 2.44 GHz with a largest step of 15 ps, where the trapezoidal rule left the simulated tank 10.7 MHz under the tone. The linearity bench now drives the tones where the rule maps them onto their own frequencies (section 4.2 of the qfilter block description), and at the named corners the earlier reading lay 0.4 to 5.6 dB above the present one (runs 37 and 38 of the design review against runs 34 and 32). The crossings and sweeps have not been re-run, so their p1db figures are likely high by about as much. Every miss among them stands, and the one figure that met the limit, -29.54 dBm on SG13G2 slow and cold, is not known to hold.

### 2.2 Results

The rows judged at each crossing are listed below, with the worst figure of each and whether it meets the row's limit. A dash marks a figure that the run did not give, with the reason under the table.

| row (limit) | SKY130 1 | SKY130 2 | SKY130 3 | SKY130 4 | SG13G2 1 | SG13G2 2 | SG13G2 3 |
|---|---|---|---|---|---|---|---|
| f_low, f_high, band_overlap | - (a) | - (a) | - (a) | - (a) | - (a) | - (a) | - (a) |
| q_cal (at least 25) | 66.0 | 84.3 | - (b) | 152.3 | 63.8 | 41.8 | 75.5 |
| no_osc (at most 1 mV) | 0.021 | 0.017 | - (b) | 0.034 | 0.013 | 0.011 | 0.019 |
| t_ready (at most 5 us) | 5.476, missed | 6.679, missed | - (b) | 6.489, missed | 5.037, missed | 2.354 | 4.777 |
| nf (at most 12 dB) | 7.95 | 8.01 | 7.43 | 9.69 | 7.06 | 6.55 | 5.22 |
| nf_q (24 to 26) | 24.98 | 25.01 | 25.01 | 25.01 | 25.00 | 25.00 | 24.99 |
| idd_on (at most 6 mA) | 3.36 | 6.19, missed | 6.93, missed | 4.56 | 2.82 | 5.93 | 6.81, missed |
| idd_off (at most 1 uA) | 0.00007 | 0.179 | 0.318 | 0.009 | 0.014 | 2.79, missed | 3.43, missed |
| live_tone_q (at least 25, printed) | 15.5, missed | 17.1, missed | 21.8, missed | 18.6, missed | 14.5, missed | 41.8 | 32.5 |
| p1db (at least -30 dBm) | -40.86, missed | -43.57, missed | - (c) | -41.85, missed (d) | -29.54 | -32.01, missed | -40.09, missed |

(a) The tune bench matches the held code of a corner by its temperature and supply, so at a crossing it finds no corner of the design point, or takes one whose held code lies above the crossing's top stable code (SKY130 cases 2 and 4), and prints nothing. The tuning range is therefore not judged at the crossings.
(b) SKY130 at 85 C and 1.98 V: the wake run printed nothing. Its linearity run re-centred from frequency code 14 to 12 and then stopped with ngspice's "timestep too small" at 5.904 us on the branch of the gate-short source during the second calibration, in two runs. The cause is not found.
(c) As (b).
(d) spiral_rscale 0.85 alone, see 2.1.

SKY130 case 5 was stopped before signoff wrote its table. Its bench logs give f_low 2.359 GHz, f_high 2.766 GHz, overlap 33.7 MHz, nf 5.57 dB, nf_q 24.98, idd_on 5.271 mA, idd_off 0.00056 uA, q_cal 38.3, no_osc 0.019 mV and t_ready 5.155 us (missed, as for the other re-centring runs); its wake_tone run and its linearity run (spiral_rscale 1.15 alone) gave -33.64 dBm of p1db and no live-tone figure before the stop. For SG13G2 cases 4 and 5 signoff refused the spiral scales for the tune, ac and dc decks, which never name them (the scales act in the kit's inductor model file), so nothing ran there; the wake runs of case 4 were stopped with no figure, and its linearity run was not finished.

### 2.3 Run 15, the remaining cases

The cases that the first runs did not finish were run on 2026-12-22 from 22:30 to 23:04 UTC at commit 6bdd680, whose design points centre the calibration setting at the held code (section 4.1 of the qfilter block description), with `signoff sim signoff/qfilter_KIT.toml BENCHES --corner C --at ... --samples 0 -j 3`. Each spiral scale had its own `--at`, so cases 4 and 5 changed both. The machine also ran a mismatch run of SG13G2 on five cores. The benches run and their figures are listed below.

| row (limit) | SKY130 3 | SKY130 4 | SKY130 5 | SG13G2 4 | SG13G2 5 |
|---|---|---|---|---|---|
| benches | wake, wake_tone, linearity | linearity | wake, wake_tone, linearity | wake, wake_tone, linearity | wake, wake_tone, linearity |
| q_cal (at least 25) | 76.6 | | 38.3 | 65.0 | 71.3 |
| no_osc (at most 1 mV) | 0.028 | | 0.019 | 0.016 | 0.013 |
| t_ready (at most 5 us) | 6.238, missed (e) | | 5.155, missed (e) | 2.762 | 2.107 |
| live_tone_q (at least 25, printed) | - (f) | | 16.0, missed (e) | 19.9, missed (e) | 32.9 |
| p1db (at least -30 dBm) | -42.28, missed | -41.31, missed (e) | -32.85, missed (e) | -37.01, missed | -33.22, missed |
| iip3 (printed) | -31.74 | -36.45 | - (g) | -25.23 | -24.39 |
| held centre (GHz) | 2.4419 | 2.4362 | 2.4394 | 2.4492 | 2.4345 |

(e) The run re-centred. SKY130 at 85 C held its first centre 49.3 MHz low at the ff_cold setting.
(f) The wake_tone run re-centred and its second calibration held the centre 9.95 MHz high, just past the tolerance, so it printed nothing.
(g) A product did not rise 3 dB a dB, as at the named ff_cold corner.

SKY130 at 85 C and 1.98 V no longer stops on "timestep too small": on the new design point its wake and linearity runs end normally. signoff refused the spiral scales for SG13G2's tune, ac and dc decks again, so nf, idd and the tuning range are not judged at SG13G2 cases 4 and 5. The wake run's AC check at the held code stands in for the centre and Q_eff there (the last line of the table, and Q_eff 64.2 and 70.6). With this run every case has been run on both kits, each bench that signoff accepts.

Every miss in sections 2.2 and 2.3 is a listed row under qfilter:crossings in signoff/pending. The misses fall in four groups. t_ready exceeds 5 us where a run re-centres, because the wake bench starts from the setting that the design point stores for the named corner, which lies 19 to 81 MHz off 2.44 GHz at a crossing, and both calibrations count; the first calibration alone was ready in 2.35 to 3.21 us. idd_on exceeds 6 mA and SG13G2's idd_off exceeds 1 uA fast and hot. The SKY130 live-tone Q_eff stays under 25 at every crossing, as at tt, and SG13G2's at the slow corner cold and with low passives (cases 1 and 4). p1db is missed as at the named corners. None of the causes is mended yet.

## 3 Finer sweeps at tt

### 3.1 Run

`make long` runs tune, ac and dc at tt over temperature (-40, -10, 27, 55 and 85 C), and tune, ac, dc and linearity at tt over supply (1.62, 1.71, 1.89 and 1.98 V on SKY130, 1.08, 1.14, 1.26 and 1.32 V on SG13G2). The results below come from run 16: the same four `signoff sim` commands as the target, run directly from the main tree at commit 81d50e2 with two jobs each, SKY130 and SG13G2 side by side, on 2026-12-22 from 23:05 to 23:36 UTC, beside the SG13G2 mismatch run of section 1.4. The target itself was not used, because its prerequisite `all` would have started the sizer again in a tree whose sources were newer than its build. Its p1db figures were read before the bench's drive frequency was corrected (section 2.1).

### 3.2 Results

The worst figure of each row over each sweep is listed below, with the sweep point where it falls.

| row (limit) | SKY130 temperature | SKY130 supply | SG13G2 temperature | SG13G2 supply |
|---|---|---|---|---|
| f_low, f_high, band_overlap | - (a) | - (a) | - (a) | - (a) |
| nf (at most 12 dB) | 8.68 at 85 C | 8.06 at 1.62 V | 6.30 at 85 C | 6.65 at 1.08 V |
| nf_q (24 to 26) | 25.00 to 25.02 | 25.00 to 25.03 | 25.00 to 25.02 | 24.99 to 25.02 |
| idd_on (at most 6 mA) | 5.51 at 85 C | 5.18 at 1.98 V | 5.47 at 85 C | 4.93 at 1.32 V |
| idd_off (at most 1 uA) | 0.047 at 85 C | 0.0029 at 1.98 V | 0.738 at 85 C | 0.181 at 1.32 V |
| gain (at least 15 dB) | 27.52 at 85 C | 27.17 at 1.62 V | 27.32 at -40 C | 25.78 at 1.08 V |
| p1db (at least -30 dBm) | | -43.15 at 1.98 V, missed | | -39.76 at 1.14 V, missed (b) |
| iip3 (printed) | | -35.78 to -31.90 | | -29.89 to -23.90 (b) |

(a) The tune bench takes the held code of the design point's corner with the same temperature and supply, so it printed the range only at 27 C and at no supply point. This is the listed miss qfilter:crossings:tune.
(b) Every SG13G2 linearity run off 1.2 V re-centred: the held centre at the tt setting moves more than 9.76 MHz with the supply. The re-centred centres lie 0.1 to 1.3 MHz above 2.44 GHz.

p1db over supply reads -38.17, -39.95, -40.38 and -43.15 dBm on SKY130 and -36.58, -39.76, -32.51 and -33.51 dBm on SG13G2, from the lowest supply to the highest, and is missed everywhere, as at the named corners. No row other than p1db is missed in these sweeps. On SKY130 nf_stretch (8 dB, a stretch row) is missed at 55 and 85 C and at 1.62 V.

