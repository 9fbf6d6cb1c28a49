# Grims

Grims (`grims12t`) is a 12-track standard-cell library for the SkyWater SKY130 process, drawn for low clock energy. Its first use is a pitch-matched 16-bit, two-stage capture register whose clock is to cost at least 20 % less energy per cycle than the same register synthesised from the kit's own `sky130_fd_sc_hd` cells.

Every cell is 4.08 um tall (12 met1 tracks of 0.34 um) and a whole number of 0.46 um sites wide. Rails are met1 and li1 on the cell edges, wells and implants lie in the same bands in every cell, so any two cells abut and mirrored rows share wells. Pins are li1 on the track grid, and met2 and above are left free for blocks. `tech/template.md` gives every number and the rule behind it.

| cell | function | sites | notes |
|---|---|---|---|
| `grims12t_inv_1` | Y = !A | 3 | nfet 0.65 um, pfet_01v8_hvt 1.0 um |
| `grims12t_tap_1` | well and substrate ties | 1 | no device; a bench stands in for the logic checks |
| `grims12t_fill_1` | fill | 1 | no device: rails, wells and the implant bands; a bench stands in for the logic checks |
| `grims12t_sdff_1` | Q <= SE ? SI : D on CLK rise | 19 | AOI22 scan mux, transmission-gate master and slave, one local clock inverter, clocked feedback, clocked nfets at 0.36 um, on the shared flop core (`doc/study/flop-clock.md`, `doc/study/flop-layout.md`) |
| `grims12t_sedff_1` | Q <= SE ? SI : (DE ? D : Q) on CLK rise | 22 | the same core with an AOI222 mux that feeds Q back while DE is low, never gating the clock |

The cells still to come, and what each step of the work delivers, are in `doc/roadmap.md`. `signoff/pending` lists everything that is not built or not met yet.

## Getting started

You need the kit, OpenROAD-flow-scripts and the tools below on PATH. Set two variables:

| variable | value |
|---|---|
| `PDK_ROOT` | the folder that holds `sky130A` (open_pdks) |
| `FLOW_HOME` | the `flow` folder of OpenROAD-flow-scripts, with `platforms/sky130hd` (the control block takes its track set-up from there) |

| tool | version used | role |
|---|---|---|
| Magic | 8.3.629 | layout (every cell is drawn by a Magic Tcl script), GDS, LEF, extraction |
| xschem | 3.4.7 | schematics and symbols, the source of every cell netlist |
| netgen | 1.5.321 | LVS, through signoff |
| ngspice | 45 | characterisation and benches |
| OpenROAD | 26Q2 | the routed control block |
| KLayout | 0.30.8 | DRC through signoff, the control block's GDS (`$PYTHON_EXE` must import `klayout.db`) |
| signoff | 1.6c | sign-off |
| Python | 3.11 | characteriser, Liberty and Verilog writers, tests (numpy, liberty-parser, pytest) |

`make` stops at once, with one line, when `PDK_ROOT` or `FLOW_HOME` is unset or wrong, or when a tool is not on PATH:

    Makefile:22: *** FLOW_HOME is not set: set it to the flow folder of OpenROAD-flow-scripts, whose sky130hd platform the control block reads.  Stop.

Then run, from the project's root:

    make deps    # install what is missing: Debian packages, then pip install -e .[test]
    make         # build cells, views and blocks, run signoff on the library, print signoff/pending
    make test    # the project's own tests (pytest), each named as it runs

`.ci/run` runs exactly these (deps, build, `signoff run`, tests) with an empty HOME and fails when any of them fails. It prints a line as each step starts and ends, with its time:

    == step build
    ...
    == step build: 357 s

The whole run took about 26 minutes on 2 cores (`doc/ci-budget.md`), most of it characterisation. A good run ends its sign-off step with

    SIGNOFF OPEN grims12t (not signed off): 12 passed; open: spec; not applicable: lock, goals

followed by the pending list. SIGNOFF OPEN means that every failure is a row of `signoff/pending`; it is not a sign-off. Any other failure ends in SIGNOFF FAIL, and `.ci/run` fails with it.

## Sign-off

The library is judged by `signoff`, a tool the project needs but does not own. `signoff run signoff/grims12t.toml` runs every check of the library configuration: DRC, abutment, LVS, extraction, LEF, originality, the routed block, the Liberty checks, re-simulation of every arc, the committed views against a fresh build, the planted faults, and the specification's rows. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.

The configuration has two parts. `signoff/grims12t.limits.toml` is the specification's part (corners and the binding rows). It is locked: the project keeps an equal copy of the specification's file and never edits it, and `signoff run` compares the two. `signoff/grims12t.toml` includes it and adds the project's part: the list of library cells, paths, the views that must equal their rebuilt copies, the routed block, the benches and the faults.

### Reading the sign-off report

Each check prints one line: `PASS`, `FAIL`, `OPEN` (failed, with every failing item on the pending list) or `N/A` (nothing to judge, with the reason), then the count of items and the time. Lines headed `note:` say what a check left out or estimated. Add `-v` to see every passed item too, and `--only CHECK[,CHECK]` to run a few checks while you work (the verdict is then SIGNOFF PARTIAL).

Everything the run made is in `build/signoff/grims12t/`:

| path | holds |
|---|---|
| `report.json` | the verdict, the figures, and every check with its items |
| `spec/table.md`, `spec/values.csv` | every spec row with its limit, worst value and corner; the value at each corner |
| `spec/BENCH/CORNER/command.log` | what a bench of the project printed |
| `cells/CELL/` | the cell's GDS, extraction and netgen run (`netgen.out` is the LVS report) |
| `models/` | OpenSTA and Yosys runs on the Liberty, and the ngspice decks that re-simulate each cell's arcs |
| `drc/`, `abutment/`, `routed/`, `faults/` | the runs of those checks |

A failing item names the cell and the corner. Each tool's script, command line (`.cmd`) and log lie beside its output, so you can repeat a step yourself in that folder.

A row of `signoff/pending` is `KEY  reason`. Keys `grims12t:CHECK:ITEM` are items of the sign-off configuration. Keys `grims:...` are the project's own rows for parts of the specification that are not built or not met yet (`grims:cell:`, `grims:fault:`, `grims:figure:` and so on). Each row names the roadmap step that will close it. A row under which nothing fails any more must be removed.

## Adding a cell

A cell lives in its own folder, `cells/CELL/`, and is declared once, in `cells/CELL/cell.toml`. The list of library cells is the `cells` list of `[library]` in `signoff/grims12t.toml`; the Makefile, the characteriser, the control block and the tests all take it from there.

1. Draw the schematic and symbol in xschem: `cells/CELL/CELL.sch` and `CELL.sym`, with the kit's pin names where a kit cell has the same function (A, Y, X, D, Q, CLK, VPWR, VGND, VPB, VNB). Use `nfet_01v8` and `pfet_01v8_hvt`, and `pfet_01v8` wherever a gate or channel carries the clock. An nfet under 0.42 um must be `special_nfet_01v8`.
2. Write the layout as a Magic Tcl script, `cells/CELL/CELL.tcl`, with the procedures of `tech/draw.tcl` (`grims_begin`, `grims_wells`, `grims_rails`, `grims_rect`, `grims_pin`, `grims_supply_pins`, `grims_save`). `cells/grims12t_inv_1/grims12t_inv_1.tcl` shows the shape.
3. Write `cells/CELL/cell.toml`: its kind, function, sites, pins, arcs and characterisation index (see below).
4. Add CELL to `cells` in `[library]` of `signoff/grims12t.toml`.
5. Run `make mag` to write `cells/CELL/CELL.mag` from the script, and `python3 -m grims.celldef check CELL` to compare the definition with the symbol and the layout.
6. Use a new row cell in the control block (`blocks/ctrl/ctrl.v`): sign-off's `routed` check needs a block that uses every row cell.
7. Run `make build` (netlists, GDS, LEF, characterisation), then `make views-update` to copy the new LEF, Liberty and Verilog into `views/`, and `make` to sign off. Commit the sources, the `.mag` and the views.

`cell.toml` holds:

| key | meaning |
|---|---|
| `kind` | `combinational`, `flop`, `tap` or `fill` |
| `function` | combinational: `Y = EXPR`, a Liberty function of the inputs, outputs separated by `;`; flop: `Q <= EXPR on CLK rise`, where EXPR is the Liberty ff group's `next_state` and CLK the clock pin; none for a tap or fill. Expressions are read by the Liberty parser that the Liberty writer uses |
| `sites` | width in sites, which must equal the layout's width |
| `leakage` | `"all"` (every level of the inputs, and of a flop's clock and stored output) or a list of states such as `[{A = 0}, {A = 1}]` |
| `[pins]` | `NAME = {direction, kind}` for every pin of the symbol; kinds `data`, `clock`, `scan`, `scan_enable`, `power`, `ground`. The order of the signal pins is the characteriser's order. A flop has one input of each kind clock, data, scan and scan_enable, which gives its ff roles, and its output's Liberty function is the state `IQ` |
| `[[arcs]]` | combinational only: `related_pin`, `pin`, `timing_sense`, `timing_type = "combinational"`, and `side` (levels of the other inputs) where needed |
| `[char]` | `index_slew_ns` and `index_load_pf` (the 7 x 7 table index), `drive_ohms` and `own_load_pf` (upper bounds that set how long each table point settles), `capacitance_point` (the index point where input capacitance is measured); a flop adds `constraint_slew_ns` (3 points), `clock_to_q_ns` and `constraint_window_ns` (the search window) |

`cells/grims12t_inv_1/cell.toml` and `cells/grims12t_sdff_1/cell.toml` are the two shapes to copy. Unknown keys are refused.

`python3 -m grims.celldef check CELL` compares a definition with its symbol and layout, and `make` runs the same check first. A missing or garbled definition, a pin that the symbol lacks or a width that disagrees with the layout stops the build with the file's name.

## Re-characterising and refreshing views

The committed views are built again in every run and must equal what is committed: sign-off's `rebuilt` check compares them (Liberty figures within 1 %). After you change a cell, refresh them:

| you changed | run | then commit |
|---|---|---|
| a cell's Magic Tcl script, or `tech/draw.tcl` | `make mag`, then `make views-update` | `cells/CELL/CELL.mag`, `views/lef/`, `views/lib/`, `views/verilog/` |
| a schematic | `make` (the extracted netlist and LVS follow) | the schematic |
| the characteriser, a cell's `cell.toml` or the input edge | `make views-update` | `views/lib/`, `views/verilog/`, `signoff/grims12t.waveform.toml` |

`make models` runs characterisation alone: `signoff extract` writes each cell's extracted netlist to `build/extracted/`, a cascade of `grims12t_inv_1` gives the input edge, and one ngspice session per corner (tt_025C_1v80 and ss_100C_1v60 in parallel, one thread each) writes `build/char/CORNER/results.json`. The ss_100C_1v60 Liberty bounds the slow end at 100 C only: at ss, -40 C and 1.6 V the flops need longer setup than it gives, and no cold slow corner is characterised. The Liberty files go to `build/lib/` and the Verilog models to `build/verilog/`. `doc/characteriser.md` explains each step and how to characterise one cell or a candidate netlist in a scratch folder.

The study pages in `doc/study/` that are written by a generator say so on their first lines, with the command and the commit of their run.

## Repository

| folder | holds |
|---|---|
| `tech/` | template numbers (`grims12t.mk`, with its generated Tcl mirror), Magic drawing procedures, `template.md` |
| `cells/CELL/` | `cell.toml`, `CELL.sch` and `CELL.sym` (xschem), `CELL.tcl` (Magic Tcl), `CELL.mag` (generated by `CELL.tcl`, committed) |
| `views/` | `lef/` (site LEF as source, cell LEFs from Magic), `lib/` (Liberty per corner), `verilog/` (models with `specify` delays from the tt Liberty); all but the site LEF are generated and committed |
| `grims/` | Python: the characteriser (`char/`), the Liberty and Verilog writers, the cell definitions, the clock-supply rewrite, the benches and study reports (`study/`) |
| `blocks/ctrl/` | the routed control block: structural Verilog and the OpenROAD script |
| `signoff/` | the sign-off configuration, its locked limits, the input edge shared with signoff, `pending` |
| `doc/` | `roadmap.md`, `design_review.rst`, `characteriser.md`, `benches.md`, `ci-budget.md`, study reports in `study/` |
| `tests/` | pytest tests; `cases/` holds the project's own test inputs, `fixtures/` files taken from elsewhere, `faults/` the planted faults |

Built files go to `build/` and are never committed.
