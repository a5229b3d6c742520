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

These runs stand for the design points of 6923a33. Since then the sizer stores for each corner the calibration setting whose centre at the held code lies nearest 2.44 GHz (section 4.1 of the qfilter block description), which moved the SG13G2 setting at tt from frequency code 8 at 0 V to code 8 at 0.7912 V, and the nominal centre from 9.0 MHz high to 2.8 MHz low. The SKY130 setting at tt did not change. make mc has not been run again on the new SG13G2 design point; the CI sign-off's 20 samples are its only mismatch run so far.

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

## 2 Crossings

### 2.1 Run

The specification's ranges also allow corners that its three rows do not name. Each bench's shortest form (no mismatch samples) was run once at five crossings on each kit with `signoff sim signoff/qfilter_KIT.toml BENCH --samples 0 -j 1 --corner C --at ...`, on 2026-12-22 from the main tree, on a machine loaded with other simulations. The benches tune, ac, dc, wake and wake_tone ran from 17:30 to 19:10 UTC at commit 0600e3c, whose later commits changed none of them, and the linearity runs at commits 7ca3ac3 to 04127ee:

1. slow and cold: ss_hot at -40 C
2. fast and hot at low supply: ff_cold at 85 C and the ss_hot supply (1.62 V on SKY130, 1.08 V on SG13G2)
3. fast and hot at high supply, the worst leakage: ff_cold at 85 C
4. slow devices with low passives: ss_hot with spiral_rscale 0.85 and spiral_cscale 0.90
5. fast devices with high passives: ff_cold with spiral_rscale 1.15 and spiral_cscale 1.10

The kit's res and cap model corners cannot be set by `--at`, so cases 4 and 5 change only the spiral scales, and the kit's resistors and capacitors stay at the corner's. The linearity runs of cases 4 and 5 passed both scales in one `--at` value, which signoff read as a sweep of spiral_rscale alone, so they changed spiral_rscale and not spiral_cscale; only their first point is reported.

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

Every miss above is a case of the project's own pending row qfilter:crossings, which stays open. The misses fall in four groups. t_ready exceeds 5 us where a run re-centres, because the wake bench starts from the setting that the design point stores for the named corner, which lies 19 to 81 MHz off 2.44 GHz at a crossing, and both calibrations count; the first calibration alone was ready in 2.35 to 3.21 us. idd_on exceeds 6 mA and SG13G2's idd_off exceeds 1 uA fast and hot. The SKY130 live-tone Q_eff stays under 25 at every crossing, as at tt. p1db is missed as at the named corners. None of the causes is mended yet.

