# Benches and studies

A bench is a command that signoff runs at each corner, listed as a `[[bench]]` of `signoff/grims12t.toml`. signoff runs it from the project root and passes the corner in the environment (`SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_HEADER`, a file that loads the models, `SIGNOFF_NETLIST` with the signed-off netlist, and `SIGNOFF_DIR` as the working folder). Every line `name = number` that the bench prints is a figure, which the `[[spec]]` rows of the configuration judge. A bench that cannot give a figure exits with status 1 and prints none. A failed simulation, a failed `.measure`, a garbled number and a missing file are all such failures, so a bench never reports a zero in place of a figure.

The studies (the flop clock study and the kit comparison) are commands that you run yourself. They write their results under `build/` or a page under `doc/study/`.

## Lab bench

`grims.study.lab` repeats step 2 of "Lab steps" of CPSC 465 Integrated Circuit Design, Lab 3 ("Circuit simulation using Hspice, Awave") on `grims12t_inv_1`, and compares the middle stage with the Liberty of the same corner. Its 5 % bars on the delay and power errors are the project's own, not the specification's.

The cascade is built from the lab's own extraction of the cell:

    D_in -> stage 1 -> D -> stage 2 (middle, own supply VMID) -> Q -> stage 3 -> OUT3 -> stage 4 (load) -> OUT4

Stage 4 only loads stage 3, so stage 3 sees what a stage in a chain sees, and OUT4 is open. Each stage is `build/labext/grims12t_inv_1.spice` (`make labext`), extracted as the lab's "Tools introduction" steps 1 and 2 describe: Magic `extract all`, then `ext2spice` with `cthresh 0` (the lab's `ext2spice -c0`), the top cell written as a `.subckt` (`tech/labext.tcl`, `tech/extract.tcl`). D_in is the characteriser's input edge (`build/char/waveform.json`) at a 40 ps 20-80 % slew. Until that file exists, a straight ramp stands in, and the log says so.

The measures follow the lab's input file (Appendix 2). T_HL and T_LH run from D to Q at half supply, with `CROSS=1` after `td`, the start of the D_in edge of the measured cycle. `avgpwr` is the average power of the middle stage's supply (VPWR and VPB) over whole cycles.

The Liberty lookup (`views/lib/grims12t__CORNER.lib`, with no fallback) is bilinear and never extrapolates. It takes the measured 20-80 % slew of D and the load, which is pin A of the stage driven, read from the Liberty: `rise_capacitance` for T_LH, `fall_capacitance` for T_HL, and `capacitance` for the C vdd^2 of the power. The Liberty power is (rise_power + fall_power + C_load vdd^2) / period plus the mean state leakage. The middle stage's own capacitors on Y belong to its extracted netlist, which the Liberty was characterised on, so they are in its tables already and are not added to the load.

The bench prints these figures:

| figure | meaning |
|---|---|
| `t_hl_ps`, `t_lh_ps` | middle stage, simulated, Q falling and Q rising |
| `t_hl_lib_ps`, `t_lh_lib_ps` | `cell_fall` and `cell_rise` of the Liberty at the same slew and load |
| `t_hl_err_pct`, `t_lh_err_pct` | \|Liberty - simulation\| / simulation |
| `avg_power_uw` | middle stage's supply, simulated, over the measured periods |
| `avg_power_lib_uw` | the same from the Liberty |
| `avg_power_err_pct` | \|Liberty - simulation\| / simulation |
| `slew_in_rise_ps`, `slew_in_fall_ps` | 20-80 % slew of D, the middle stage's input, for each edge |
| `load_ff` | the load's capacitance for power (Liberty pin A `capacitance`) |
| `load_rise_ff`, `load_fall_ff` | the loads of the delay lookups (pin A `rise_capacitance` and `fall_capacitance`) |
| `cap_labext_inv_1_ff`, `cap_signoff_inv_1_ff`, `cap_labext_tap_1_ff`, `cap_signoff_tap_1_ff` | the sum of all C elements of each cell's netlist, from the lab's extraction and from signoff's |

You can point the bench at another Liberty, for example the kit's, with `--liberty PATH` (`{corner}` is replaced by the corner's name) and `--liberty-cell NAME`, such as `sky130_fd_sc_hd__inv_1`. The bench's log (`command.log` in `SIGNOFF_DIR`, lines beginning `lab:`) names the Liberty, the input edge and the parts of the load.

### Lab page

`python3 -m grims.study.lab_report` writes `doc/study/lab.md` after a signoff run. signoff 1.6c keeps one value per spec row in `report.json`, so the value at each corner is read from `spec/values.csv` beside it, by row name. The `[[spec]]` rows of the configuration map row names to the bench's figures (`lab.t_hl_ps` and the others), so every figure that the page shows needs a row. The bench's log at each corner (`spec/lab/CORNER/command.log`) names the Liberty and the input edge it used.

| option | default |
|---|---|
| `--report` | `build/signoff/grims12t/report.json` |
| `--config` | `signoff/grims12t.toml` |
| `--out` | `doc/study/lab.md` |
| `--run` | none; how the signoff run was made, for the page's run table |

When a file, a row or a value is missing, the exit status is 1 and no page is written.

## Tap and fill bench

`grims12t_tap_1` and `grims12t_fill_1` have no logic, so `grims.study.tap` stands in for signoff's logic and arcs checks: `python3 -m grims.study.tap` for the tap, `python3 -m grims.study.tap grims12t_fill_1` for the fill. It prints these figures:

| figure | meaning |
|---|---|
| `leakage_pa` | current from VPWR to VGND at the corner's vdd, on the cell's signed-off netlist, in pA |
| `untied_bodies` | transistors of a row whose body is not on the net of their source (their rail): inverter, tap, inverter for the tap; inverter, fill, tap, inverter for the fill, where the first inverter reaches the tap only through the fill's wells |
| `untied_bodies_without_tap` | tap only: the same count on the row without the tap, which shows that the count sees a missing tie |

The rows are placed side by side, flattened and extracted by Magic with capacitances only (`tech/row.tcl`). A row netlist with no transistor is an error, because there is nothing to judge.

## Clock-device bench

`grims.study.clockdevices CELL` reads the flop's signed-off netlist and lists every transistor whose gate is on CLK or on the local inverted clock. The local clock is the output of the inverter on CLK, found as the clock-supply rewrite below finds it. On these nets only `nfet_01v8`, its `special_nfet_01v8` bin and `pfet_01v8` are allowed, and the bench prints one figure:

| figure | meaning |
|---|---|
| `other_flavour` | clock-gated transistors of any other model, such as `pfet_01v8_hvt` |

The rows `sdff_1_clock_other_flavour` and `sedff_1_clock_other_flavour` hold it at 0. The benches carry `no_corners`, because a device's model is the same at every corner. A netlist that cannot be read, a cell whose CLK is not a port and a clock with no inverter on it are errors. The device list is printed above the figure, one line per gate, so a failing row names its device.

## Clock-supply rewrite

`grims.clocknet` moves the clock inverters of a cell netlist onto a supply of their own, so that a bench can measure the clock energy as the energy from that supply (VCLK).

Clock nets are found by topology, starting from the clock port. A clock inverter is an nfet and a pfet whose gates are on a clock net and which share one channel terminal (the output), with the nfet's other terminal on the ground rail and the pfet's other terminal on the power rail. Its output is a clock net too, and the search repeats from there, breadth first. Parallel fingers of one inverter (same gate, same output) count as one inverter with several devices. Terminals are taken in either order, because the kit writes some devices source first (`X18 VGND a_27_47# a_193_47# VNB ...`). A clocked gate whose nfet source is not on ground is not an inverter and is not counted.

The rewrite moves each clock inverter's pfet power terminal to a new supply port, and nothing else. Bodies stay on VPB, and every other device stays on the power rail. The output is one flat subckt, named after the original with the supply's name added, whose ports are the original ones followed by the new supply.

The input is SPICE text that holds the subckt, flat or hierarchical. Transistors are X or M lines whose model is a kit `sky130_fd_pr__*fet*`. Continuation lines (`+`), comments (`*`) and inline comments (` $ `, ` ; `) are read. A hierarchical subckt is flattened, with instance paths joined by `.`. The rewrite refuses a netlist whose clock, power or ground net is not a port, one in which the new supply's name is taken, and one with no inverter on its clock.

## Kit comparison

`python3 -m grims.study.kit_comparison` writes `doc/study/kit-comparison.md`, each Grims cell beside the kit's cell of the same function. It reads `views/lib/grims12t__CORNER.lib` and the kit's `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib` in place. Every table is read at one stated point by the lab bench's bilinear lookup, which never extrapolates.

Every ratio on the page divides like by like. The first table of a pair holds Liberty figures on both sides. For each of our flops a second table holds the flop layout bench's figures for it and its kit counterpart (for a DE flop, the worse of DE = 1 and DE = 0) (CLK pin capacitance and clock energy with D held, from `build/flop_layout/results.json`) and each cell's area from its own library's LEF (`views/lef/` and the kit's `sky130_fd_sc_hd.lef`). Run the flop layout bench first, at the corner you ask for.

| option | default |
|---|---|
| `--corner` | `tt_025C_1v80` |
| `--out` | `doc/study/kit-comparison.md` |

When either Liberty file is missing, or a cell, pin or table of the kit's, the exit status is 1. The same holds for a missing or unreadable `results.json`, a corner or flop it lacks, and a LEF macro with no SIZE. A Grims cell that cannot be compared yet is listed on the page with the reason, and so is a flop for which the bench gave no figure.

## Flop clock study

`python3 -m grims.study.flopclock` compares the `grims12t_sdff_1` candidates with the kit's `sky130_fd_sc_hd__sdfxtp_1`. `doc/study/flop-clock.md` gives its method and figures. This section adds how the command runs.

| candidate | netlist |
|---|---|
| K | `cells/grims12t_sdff_1/candidates/sdff_keeper.spice` |
| C | `cells/grims12t_sdff_1/candidates/sdff_clocked.spice` |
| C36 | `cells/grims12t_sdff_1/candidates/sdff_clocked36.spice` |
| G | `cells/grims12t_sdff_1/candidates/sdff_gated.spice` |
| G_drawn | `cells/grims12t_sdff_1/candidates/sdff_drawn.spice`, grims12t_sdff_1's schematic as drawn |
| E | `cells/grims12t_sedff_1/candidates/sedff_gated.spice`, grims12t_sedff_1's schematic, against `sedff` |
| kit | `sky130_fd_sc_hd__sdfxtp_1`, read in place from the kit's `sky130_fd_sc_hd.spice` under `$PDK_ROOT` |
| sedff | `sky130_fd_sc_hd__sedfxtp_1`, read in place |

The candidates' ports are CLK, D, SE, SI, VGND, VNB, VPB, VPWR and Q, and the kit's SCE and SCD stand for SE and SI. The kit's `clkbuf_4` takes part only in the block projection. `--flop KEY` (repeatable) runs only the named flops.

Every bench runs at tt and ss, each ngspice process in its own folder under `build/flopclock/CORNER/` on one thread. The energy and chain benches are batch runs. The timing bench keeps one ngspice process per candidate (`ngspice -p`, fed through a pipe) and alters the data source's PWL between transients, so that a bisection does not reload the deck for every step. A bench that fails stops no other bench. A flop that does not store or capture a value is recorded as a flop failure, with no figure.

| option | meaning |
|---|---|
| `--jobs N` | ngspice processes at once (default: the number of cores, at most 8) |
| `--corner NAME` | `tt_025C_1v80` or `ss_100C_1v60`; repeat for both (default both) |

The command needs `build/char/waveform.json`. It writes `build/flopclock/results.json` with every figure and the run's command, date and commit, and prints a table. `build/flopclock/early.txt` holds the tt clock energies of K and the kit as soon as both exist, before the other benches end. The exit status is 1 when any bench failed or any flop failed.

## Flop layout bench

`python3 -m grims.study.flop_layout` measures the clock energy of grims12t_sdff_1, grims12t_sedff_1, sdfxtp_1 and sedfxtp_1 from their extracted netlists, each CLK driven by the kit's clkbuf_1. `doc/study/flop-layout.md` gives its method and figures.

The bench does not extract. It reads `build/extracted/CELL.spice`, as `signoff extract` writes it, for the three flops and the driver, and stops with the command to run when a netlist is missing or older than its layout. The layout of our cell is `cells/CELL/CELL.mag`, and a kit cell's is its `.mag` and the kit's GDS under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/`. To make the netlists, run from the project's root:

    make build/netlist/grims12t_sdff_1.spice
    signoff extract signoff/grims12t.toml grims12t_sdff_1 grims12t_sedff_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sedfxtp_1 sky130_fd_sc_hd__clkbuf_1

Each flop at each corner is one batch ngspice run on one thread, in its own folder `build/flop_layout/CORNER/FLOP/`. A run that fails stops no other run.

| option | meaning |
|---|---|
| `--jobs N` | ngspice processes at once (default 3) |
| `--corner NAME` | `tt_025C_1v80` or `ss_100C_1v60`; repeat for both (default both) |

The command needs `build/char/waveform.json`. It writes `build/flop_layout/results.json` with every figure, the SHA-256 of each netlist it read and the run's command, date and commit, and prints a table. The exit status is 1 when a run failed or a flop lost its state.
