# Roadmap

Grims grows in steps, each one deliverable that ends with `.ci/run` green on a clean clone. The central cells come first, because the datapath is built from them: the inverter and the tap prove the template, the two scan flops are the datapath's two stages, and the column driver clocks them. The other row cells and the control block follow, then the tiled datapath, then its twin from the kit's cells and the clock-load comparison that decides the library's target. Anything a step leaves unmet stays on `signoff/pending` under a key that names it.

| step | what it delivers | state |
|---|---|---|
| template and first cells | the 12-track template (`tech/`), grims12t_inv_1 and grims12t_tap_1 with schematics, layouts and LEF; the routed control block begun as an inverter chain with taps; sign-off run whole in CI | built |
| characteriser | one ngspice session per corner on the cells that `signoff extract` writes, Liberty at tt and ss, Verilog from the Liberty, the lab study | built |
| scan flop | grims12t_sdff_1 (candidate C36, chosen by the flop clock study) with its Liberty, setup, hold and CLK pin capacitance; faults `scan_mux_d_si_swapped` and `liberty_clk_cap_doubled` | built |
| flop core redrawn | grims12t_sdff_1 redrawn on a shared flop core (local clock inverter and clocked columns around a li1 CLK strap, two device tiers, inputs on gates, pin access on non-adjacent tracks); the flop study's post-layout section, both sides from `signoff extract` | built; the cell is 19 sites against the bar of 18 (`grims:figure:sdff_1_area`) |
| scan-enable flop | grims12t_sedff_1 on the same core, enable as a recirculating mux; DE constraints that expect no Q edge; fault `enable_mux_inverted`; constraint searches that start from earlier results; grims12t_fill_1 and implant bands that pass the rails, for the control block | built; the cell is 22 sites against the bar of 20 (`grims:figure:sedff_1_area`), and both flops' characterisation overruns its 2-core budget (`grims:budget:characterisation`) |
| column driver and driver model | grims12t_clkdrv_4 sized by IRSIM-style parameters of the kit's devices; the PMOS-width sweep; the `column` bench's first form on a stand-in column; fault `clkdrv_contact_removed` | later |
| further row cells and control block | grims12t_buf_2, grims12t_inv_4, grims12t_tiehi_1, grims12t_tielo_1, grims12t_fill_2; denser input muxes, so that sdff_1 reaches its 18-site bar and sedff_1 its 20; the control block with every row cell and its OpenSTA timing at tt and ss | later |
| datapath | grims12t_capreg16 tiled by Magic Tcl with its xschem schematic, the Icarus vectors on the RTL and the datapath, the `column` bench with the specification's `driver_err` rows; fault `row_shifted_one_site` | later |
| twin and clock load | the same register through the OpenROAD flow on the kit's sky130hd cells, its vectors, and the `clockload` bench with the 20 % clock-energy target | later |
| datasheets and the ff corner | a datasheet per cell, the kit comparison for every cell, the ff corner once a 2-core CI run with it fits the budget, the twin's block sign-off | later |
| next release | grims12t_sdff2_1 (two bits, one local clock inverter), grims12t_icg_1 (one clock gate per column) and the 32-bit datapath, whose columns need about twice the drive | later |

## What each step closes

Every row of `signoff/pending` names the step that will close it. A step is done when its rows are gone, or restated with the figure that its run measured and the reason it is still unmet.

The findings of the design reviews and the step that covers each are in `doc/design_review.rst`. The CI time of every step is in `doc/ci-budget.md`.
