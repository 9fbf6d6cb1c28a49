# Liberty writer and Verilog generator: test inputs

| file | what it is |
|---|---|
| `results_tt.json` | synthetic characteriser results (schema of `build/char/CORNER/results.json`) for `grims12t_inv_1` and `grims12t_tap_1` at tt_025C_1v80 |
| `results_sdff_tt.json` | the same for the scan flop `grims12t_sdff_1` alone (with `ff`, the clock pin's energy and `constraints`); tests put it beside `results_tt.json` |
| `results_sedff_tt.json` | the same for the scan-enable flop `grims12t_sedff_1` alone: the scan flop's figures, with the enable DE, its setup and hold and 64 leakage states |
| `lef/CELL.lef` | cut-down cell LEFs: SIZE and pins (inv_1 1.38 x 4.08 um, tap_1 0.46 x 4.08 um, sdff_1 10.12 x 4.08 um, the size of its first layout, sedff_1 9.2 x 4.08 um (20 sites), with CLK as USE CLOCK) |

The inverter's tables come from a smooth model, not from ngspice: delay = intrinsic + k x slew + R x load + a slew-load term, on the kit's 7 x 7 index (slew 0.01 to 1.5 ns, load 0.0005 to 0.181 pF). Rise: R 5.6 kohm; fall: R 3.4 kohm. Input capacitance 2.41 fF rising, 2.29 fF falling; leakage 0.21 pW (A low) and 9.9 pW (A high). cell_rise and cell_fall differ at every point, so a swapped specify pair shows.

The flop's tables are a smooth model too, on the inv_1 index for CLK -> Q and the kit's 3 x 3 constraint index (0.01, 0.5, 1.5 ns, clock slew x data slew):

| table | model (ns; s slew, c load, d data slew, k clock slew) |
|---|---|
| cell_rise, cell_fall | 0.29 + 0.16 s + 6.1 c + 0.4 s c; 0.27 + 0.15 s + 3.6 c + 0.3 s c |
| rise_, fall_transition | 0.021 + 0.004 s + 9.2 c; 0.018 + 0.003 s + 4.4 c |
| setup rise, fall | b + 0.15 d - 0.06 k; b + 0.1 + 0.35 d - 0.14 k (b: D 0.10, SI 0.13, SE 0.26) |
| hold rise, fall | -b + 0.03 - 0.13 d + 0.05 k; -b - 0.02 - 0.33 d + 0.12 k |
| min pulse width, high and low | 0.168, 0.62, 1.41; 0.241, 0.70, 1.52 |

Setup and hold, rise and fall differ at every point, so a swapped $setuphold pair shows. Leakage: 8.5 pW plus 0.4, 0.3, 0.6, 0.2 and 0.5 pW for CLK, D, SE, SI and Q high.

The scan-enable flop has the scan flop's tables. DE's setup and hold follow the same model with b = 0.30, and its capacitance is 3.05 fF rising, 2.88 fF falling and 2.97 fF over the whole edge. Its leakage adds 0.35 pW for DE high.
