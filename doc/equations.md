# Equation core

## 1 Design

The sizer rests on the equations of the grounded-tail current-reuse topology, which `qfilter/equations.py` holds. Each is held against an independent number by `python -m qfilter proof`, which CI runs and prints, and by `tests/test_equations.py` and `tests/test_proof.py`.

The equations are listed below.

| function | equation | source |
|---|---|---|
| q_eff | Q_eff = Q0/(1 - gmn Rp), refused at gmn Rp of 1 or more | equation (1), section II of *A Fully Integrated Q-enhanced LC Filter with 6 dB Noise Figure at 2.5 GHz in SOI* |
| dynamic_range | equation (2) in three readings (section 3) | the same, equation (2) |
| fom | DR in 1 Hz per mW of DC power | the same, equation (3) |
| balun | element values and step-up of the L-C section | derived here |
| nf_tank | tank-noise noise factor of the topology | derived here |
| nf_transversal | 1 + gamma/(gm Rs) + gm gamma Rs w ((w - w0)/BW)^2 | equation (3), section 2.2 of *Noise Performance of CMOS Transversal Bandpass Filters* |

## 2 Derived equations

The L-C balun is a series-resonant section from the 50 ohm source into the gate capacitance, with wL = N Rs and the capacitance resonating L at f0. At resonance the gate voltage is the source EMF times N/(1 + N/Q_L), where Q_L is the inductor's Q, so a 6:1 section with an inductor Q of 20 steps up by 4.6, which is the ratio that section III of the Q-enhanced filter paper reports. The inductor's series loss wL/Q_L lies in the same loop as Rs and adds N/Q_L to the noise factor. sympy derives the transfer from the loop equation.

The tank-noise noise factor sums the noise currents of the half circuit at resonance. Each side carries the input device (4kT gamma gm1), the cross-coupled device (4kT gamma gmn) and the tank loss from that output to AC ground (4kT/Rp). These are uncorrelated between the sides, while the source and the balun loss drive both sides in antiphase. The differential noise factor is therefore 1 + R_L/Rs + 2 (gamma gm1 + gamma gmn + 1/Rp)/(gm1^2 N_eff^2 Rs). A single-ended stage driven directly by the source has 1 + (gamma gm1 + gamma gmn + 1/Rp)/(gm1^2 Rs).

The transversal estimator is used as printed, with all angular frequencies in rad/s. Its last term has the dimension of a frequency and vanishes at w0, which is the only point at which it is used.

## 3 Worked example

Equation (2) as printed does not reproduce the paper's figures for its worked example (P1dB_out -6.6 dBm, gamma' 1, Q_eff 36.4, Q0 20, Pdc 15 mW), so the example is a comparison and not a gate. Three readings are computed with 4kT at 290 K and listed below (`python -m qfilter proof`, 2026-12-21).

| reading | noise taken as | DR (dB-Hz) | difference | FOM (dB-Hz/mW) | difference |
|---|---|---|---|---|---|
| printed | P1dB Q0^2 / (4kT(gamma'+1) Q_eff) | 168.75 | +15.35 | 156.99 | +15.59 |
| q_ratio | 4kT(gamma'+1) Q_eff/Q0 | 155.74 | +2.34 | 143.98 | +2.58 |
| q_ratio_squared | 4kT(gamma'+1) (Q_eff/Q0)^2 | 153.14 | -0.26 | 141.38 | -0.02 |

The reading that divides by (Q_eff/Q0)^2 comes closest, 0.26 dB under the stated DR and 0.02 dB under the stated FOM. The paper's own pair is not consistent by 0.24 dB, because 153.4 dB-Hz at 15 mW gives 141.64 dB-Hz/mW.

## 4 Q_eff against an ideal tank

An ideal tank of 2 nH at 2.44 GHz with Q0 20 (Rp 613.2 ohm) carries a VCCS that injects gmn times the tank voltage. ngspice's AC analysis over 40,001 points gives Q_eff from the -3 dB bandwidth. The results of the same run are listed below, with a tolerance of 5 %.

| gmn Rp | equation (1) | ngspice | error |
|---|---|---|---|
| 0.4505 | 36.40 | 36.400 | 0.000 % |
| 0.2000 | 25.00 | 25.000 | 0.000 % |

## 5 Noise figure against .noise

Each kit has one common-source NMOS of 12 fingers of 8 um, driven from a 50 ohm source at 2.44 GHz. Its drain is held at AC ground by the supply, whose current is the output, so there is no Miller feedback, and an 800 ohm resistor from the drain to a second supply stands in for the tank loss. ngspice's .noise gives F as the input-referred noise squared over 4kT Rs at the simulation temperature (27 C). Both estimators take gm from a 1 MHz AC run of the same circuit. The tolerance is 30 % of F - 1, so a factor of 2 in the excess noise fails.

gamma is the kit's own. It is read from the tt gm/ID table of the device (`qfilter/gmid.py`, built by `python -m qfilter gmid`) at the case's L and VGS with VDS at vdd, as the drain noise current at 2.44 GHz over 4kT gm. It therefore holds the flicker noise that the model still gives at 2.44 GHz. The table's reference device has fingers of 2 um, which SKY130 models in another bin than the case's 8 um fingers. A separate ngspice run of the case's device alone, with gate and drain at AC ground and not part of the proof, gives gamma 1.463, 3 % above the table's 1.419.

The results of `python -m qfilter proof` on 2026-12-21 are listed below.

| kit | ID (mA) | gm (mS) | gamma | .noise F (NF) | tank-noise F | error of F - 1 | transversal F | error of F - 1 |
|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 2.642 | 24.76 | 0.932 | 1.781 (2.51 dB) | 1.794 | +1.6 % | 1.753 | -3.6 % |
| sky130 | 2.470 | 25.20 | 1.419 | 2.210 (3.44 dB) | 2.166 | -3.7 % | 2.127 | -6.9 % |

Both estimators hold on both kits, and no miss is listed. A fixed gamma of 1, the short-channel end of the range given in section 2.1 of the transversal paper, leaves SKY130 31 % and 34 % low, because the kit's model of this bin adds flicker noise at 2.44 GHz and channel noise above 4kT gm.

## 6 Bad input

Q0, L, C, the bandwidth and every resistance must be positive and finite, and gmn Rp of 1 or more is refused as an oscillating tank. The tests hold a case just past each limit, and the kit name nokit is refused by the noise-figure proof.
