# qfilter block description

## 1 Design

qfilter is one pole of a Q-enhanced LC resonator at 2.4 GHz, following section III of *A Fully Integrated Q-enhanced LC Filter with 6 dB Noise Figure at 2.5 GHz in SOI*. A single-ended 50 ohm input drives a lumped L-C balun, which feeds a grounded-tail NMOS input pair with NMOS cascodes and a differential LC tank. A cross-coupled PMOS pair on the tank shares the input pair's current and supplies the negative conductance. A switched bank of cross-coupled copies sets the coarse Q code and triode devices set the fine Q. A switched MIM bank and a MOS varactor tune the centre frequency. A peak detector flags oscillation, and the controller qcal steps the Q code up from code 0 until the flag rises, backs off and holds.

The rules below bind the parts that are still to be built. Each is kept as a row of `signoff/pending` until the part exists and shows it.

## 2 Ports

The block's ports are listed below.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V on SG13G2, 1.8 V on SKY130 |
| vss | supply | ground and substrate |
| rfin | input | single-ended RF input, 50 ohm source |
| outp, outn | output | differential tank voltage |
| en | input | high powers the block up and starts a calibration |
| qc0 to qc3 | input | coarse Q code from the controller |
| fc0 to fc3 | input | coarse frequency code |
| vq | input | fine Q control voltage: the gate of the triode devices in the cross-coupled pair's sources, strongest at 0 V and weakest at vdd; the sizer states vq_nom, the voltage at which calibration runs |
| vt | input | varactor tuning voltage |
| det | output | peak detector flag, high while the tank oscillates |
| gshort | input | high shorts the input pair's gates together at their DC bias, from the controller's gate-short output |

The next stage loads each output with 50 fF, which every bench and the sizer put on outp and outn. det and gshort exist in the netlist now; the peak detector and the gate-short switch behind them come with the controller.

The netlist (design/KIT/qfilter.spice, rendered from design/KIT/sizes.json) puts the ports in the order of the table: vdd vss rfin outp outn en qc0 qc1 qc2 qc3 fc0 fc1 fc2 fc3 vq vt det gshort. On SKY130 each spiral is a met5 marker resistor (sky130_fd_pr__res_generic_m5) beside which the benches put the spiral model; on SG13G2 it is the kit's inductor2 device.

The calibration holds only for the channel at which it ran, because the tank's parallel loss resistance rises with the square of frequency when the winding loss dominates. A step from 2.40 to 2.48 GHz raises gmn*Rp by 6.8 %, which takes a held 0.95 into oscillation. fc0 to fc3, vt and vq may therefore change only while en is low, so that every retune is followed by a new calibration.

## 3 Calibration

ready is asserted when the code is held and fail is low. It stays low whenever fail is high, so that a calibration that ended at the top code without oscillation, or that found code 0 oscillating, is never reported as ready.

The input pair's two gates are shorted together, keeping their DC bias, from the rising edge of en until the code is held. An in-band tone at the input then cannot reach the tank during the search, so the detector sees only the tank's own oscillation. Without it, a -30 dBm tone gives 100 mV on the tank at Q_eff 45, which raises det with no oscillation and leaves Q_eff near 24 after the back-off.

## 4 Benches

The wake and linearity benches print their figures only when ready is high, fail is low and det rose during the calibration. After ready they measure the centre frequency and, where it lies more than a tenth of the bandwidth from 2.44 GHz, adjust fc and vt and calibrate again before measuring, so that p1db and the ring-down Q_eff are taken at 2.44 GHz. The same benches run once with a -30 dBm in-band tone during the calibration.

## 5 Extraction

The spiral windings are extracted with capacitance only, because the spiral model's series R holds their loss. Everything else of the filter (the spiral leads, the capacitor and Q banks, their wiring and the supply routing) is placed in a child cell that is extracted with resistance and capacitance, and the filter benches use that netlist. The post-layout spiral model adds (spiral_cscale - 1) times its own winding capacitance, half at each end, so that the capacitance corner acts on the extracted filter.
