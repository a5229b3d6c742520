| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q_eff once the calibration holds | at least 25 | 50.2 |  | tt | 50.2 | 50.2 | met on the schematic |
| q_cal under mismatch | at least 25 |  |  |  |  |  | not measured |
| no_osc under mismatch | at most 1 | 0.218 | mV | tt sample 3 | 0.037 | 0.218 | met on the schematic |
| t_ready under mismatch | at most 5 | 3.12 | us | tt sample 2 | 2.48 | 3.12 | met on the schematic |
