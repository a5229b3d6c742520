| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q_eff once the calibration holds | at least 25 | 50.2 |  | tt | 50.2 | 50.2 | met on the schematic |
| q_cal under mismatch | at least 25 | 46.1 |  | tt sample 3 | 46.1 | 53.9 | met on the schematic |
| no_osc under mismatch | at most 1 | 0.218 | mV | tt sample 3 | 0.037 | 0.218 | met on the schematic |
| t_ready under mismatch | at most 5 | 3.12 | us | tt sample 2 | 2.48 | 3.12 | met on the schematic |
| ring-down Q_eff over the -3 dB Q_eff | at least 0.8, at most 1.25 | 0.986 |  | tt | 0.986 | 0.986 | met on the schematic (stretch) |
