| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q_eff once the calibration holds | at least 25 | 50.2 |  | tt | 50.2 | 50.2 | met on the schematic |
| q_cal under mismatch | at least 25 | 24.99 |  | tt sample 2 | 24.99 | 40 | missed on the schematic |
| no_osc under mismatch | at most 1 | 1.001 | mV | tt sample 3 | 0.1 | 1.001 | missed on the schematic |
| t_ready under mismatch | at most 5 | 5.001 | us | tt sample 1 | 3 | 5.001 | missed on the schematic |
