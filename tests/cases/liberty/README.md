# Liberty writer and Verilog generator: test inputs

| file | what it is |
|---|---|
| `results_tt.json` | synthetic characteriser results (schema of `build/char/CORNER/results.json`) for `grims12t_inv_1` and `grims12t_tap_1` at tt_025C_1v80 |
| `lef/CELL.lef` | cut-down cell LEFs: SIZE and pins as `views/lef` has them (inv_1 1.38 x 4.08 um, tap_1 0.46 x 4.08 um) |

The inverter's tables come from a smooth model, not from ngspice: delay = intrinsic + k x slew + R x load + a slew-load term, on the kit's 7 x 7 index (slew 0.01 to 1.5 ns, load 0.0005 to 0.181 pF). Rise: R 5.6 kohm; fall: R 3.4 kohm. Input capacitance 2.41 fF rising, 2.29 fF falling; leakage 0.21 pW (A low) and 9.9 pW (A high). cell_rise and cell_fall differ at every point, so a swapped specify pair shows.
