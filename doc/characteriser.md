# Characteriser

The characteriser (`grims/char/`) measures each cell of the library in ngspice and writes the tables of a Liberty library. It simulates the netlist that `signoff extract` writes for the cell (`build/extracted/CELL.spice`), which is the netlist that signoff re-simulates, so the library and the sign-off judge the same circuit. Every cell is driven by one input edge, taken from a real `grims12t_inv_1` output, and signoff drives its own re-simulation with the same edge.

Each corner runs as one ngspice process that characterises every cell of that corner in turn. The processes of different corners share nothing and run in parallel, one thread each. A corner's figures go to `build/char/CORNER/results.json`. From there, `grims.liberty` writes the Liberty file of the corner, and `grims.verilog` writes the Verilog models from the committed tt Liberty.

## Running it

`make models` runs the whole chain, and `make views-update` copies its outputs into the committed views. You can also run each step yourself from the project root:

| step | command | writes |
|---|---|---|
| input edge | `python3 -m grims.char.waveform` | `build/char/waveform.json` |
| sessions | `python3 -m grims.char.run --corner tt_025C_1v80 --corner ss_100C_1v60` | `build/char/CORNER/results.json` |
| Liberty | `python3 -m grims.liberty --results build/char/CORNER/results.json --lef-dir views/lef --out build/lib/grims12t__CORNER.lib` | one Liberty file |
| Verilog | `python3 -m grims.verilog --lib views/lib/grims12t__tt_025C_1v80.lib --out-dir build/verilog` | `CELL.v` for each cell |
| signoff's edge | `python3 -m grims.waveform_config build/char/waveform.json build/char/grims12t.waveform.toml` | the `[models] waveform` table |

The input edge must exist before any session runs. The options of `grims.char.run` are:

| option | meaning |
|---|---|
| `--corner NAME` | a corner of `signoff/grims12t.limits.toml`; repeat it for more corners |
| `--cells CELL ...` | the cells to characterise; by default the `[library] cells` of `signoff/grims12t.toml` |
| `--netlist CELL=PATH` | characterise CELL from the first `.subckt` of PATH in place of its `signoff extract` netlist |
| `--folder PATH` | write `PATH/CORNER/` in place of `build/char/CORNER/` |

With `--cells`, the other cells of an earlier `results.json` of the same corner and the same edge are kept. A scratch run of a candidate netlist looks like this:

    python3 -m grims.char.run --corner tt_025C_1v80 --cells grims12t_sdff_1 \
        --netlist grims12t_sdff_1=cells/grims12t_sdff_1/candidates/sdff_clocked36.spice --folder build/scratch

The command exits non-zero on any failure, and a corner that fails leaves no `results.json` behind. Run times per corner are in `doc/ci-budget.md`.

## Modules

| module | role |
|---|---|
| `cells` | a cell's supplies, netlist and ports; its definition, `cells/CELL/cell.toml`, is read by `grims.celldef` |
| `corners` | the corners, read from `signoff/grims12t.limits.toml` |
| `spice` | one ngspice run in its own folder, on one thread |
| `waveform` | the input edge, from a cascade of `grims12t_inv_1` |
| `deck` | a combinational cell's deck: parallel copies per arc, leakage copies, measures |
| `flop` | a flip-flop's deck: one instance and its trials, one after another |
| `bisect` | the constraint search on a grid of 4096 intervals, replayed from the log |
| `guesses` | the transients that the search's guesses would take over logged searches, by first step |
| `measure` | strict reading of the ngspice log |
| `session` | one ngspice process per corner, and the figures read from its log |
| `results` | the schema of `results.json`, its writing and validation |
| `run` | the command |

## The input edge

A cascade of five extracted `grims12t_inv_1`, each loaded by the next and the last by one more, runs at tt. It is driven by a falling and then a rising ramp, so the output of the middle stage rises and then falls. For each of the two output edges, the crossing times of a set of levels (from 2 % to 98 % of the swing) give a normalised shape. The 0 and 1 ends are extrapolated linearly from the nearest two levels, because the edge only approaches the rails. Times are shifted so that the shape starts at 0 and scaled so that its 20-80 % span is 1. The input edge is the mean of the rising and the falling shape, time by time at each level, rounded to 4 significant digits.

signoff takes one shape for both input edges. A rising edge follows it, and a falling edge is its mirror in voltage, V = vdd (1 - share(t)). A real rising output has a longer tail than a real falling one, so a mirrored rising shape makes a falling input edge slower in effect than the real one. The mean of the two shapes halves that error for either edge. The lab study (`doc/study/lab.md`) measures what remains.

`build/char/waveform.json` holds the edge (`points`), both normalised shapes, the cascade's 20-80 % slews and the netlist it was taken from. `grims.waveform_config` writes the same points as signoff's `[models] waveform`, which `make views-update` copies to `signoff/grims12t.waveform.toml`. The Liberty header repeats them.

## Sessions

A corner's folder holds one deck per cell (`CELL.cir`), the control script `session.sp`, a `.spiceinit` and the log `session.log`. The control script sources each deck in turn, runs its DC leakage and its transient (a flop runs its trials and searches instead), and unloads it before the next.

Every ngspice run in the project goes through `grims.char.spice`:

- The `.spiceinit` beside the deck sets one thread and the settings of the kit's `spinit` (`ngbehavior=hsa`, `ng_nomodcheck`). `SPICE_USERINIT_DIR` is cleared, so that this file is the one read.
- Decks name the models through `$PDK_ROOT`, which ngspice expands, so no deck holds a machine path.
- Every deck uses Gear integration, `reltol=1e-4`, and charge and truncation tolerances fine enough for femtofarads and picoseconds. gmin is 1e-15 S, so that it adds no measurable leakage.
- A run is an error when ngspice exits non-zero, prints a fatal line (a time step too small, a singular matrix, a missing model or file), or does not reach the end of its control script.

## Combinational cells

Each arc's 7 x 7 table points run as 49 copies of the cell in one transient. A copy has its own input source, its own load capacitor and its own supply source, which feeds both VPWR and VPB. VGND and VNB are ground. Copies share nothing else, so each copy's supply current is its own. Side inputs are tied to the copy's supply or to ground. Each copy's input is the scaled edge at its slew, rising first and then falling.

All copies switch about the same two instants, so one transient serves the whole table. Their timing follows a rule, not a trial:

| quantity | value |
|---|---|
| a copy's window | W = ramp(slew) + 10 x drive_ohms x (load + own_load) |
| first edge's middle | c1 = 0.1 ns + the longest lead (the edge's time before its 50 % crossing) |
| second edge's middle | c2 = c1 + the longest W |
| a copy's edge window | from c - lead(slew) to c - lead(slew) + W |
| end of the run | c2 + the longest (W - lead) |
| largest time step | the smallest index slew / 2 |

`drive_ohms` and `own_load_pf` are per-cell upper bounds, set in `[char]` of the cell's `cell.toml`. Every crossing must fall inside its window, and the output must stay settled for 5 time constants of its measured slew before the window ends. Otherwise the rule did not hold and the run is an error. The largest time step sets the accuracy of the energies, because ngspice restarts its integration at every PWL corner of every copy and `.measure AVG` integrates by trapezoids.

Leakage runs on one more copy per input state, its inputs tied to the rails and its own supply source, at the DC operating point.

## Figures

| figure | how it is taken |
|---|---|
| delay | input 50 % to output 50 %, the first crossings after the window's start |
| slew | output 20 % to 80 % of vdd (slew derate 1.0) |
| energy | the supply's energy over the window, less the leakage of the state after the edge, and, on a rising output, less the load's C vdd^2 |
| `rise_capacitance`, `fall_capacitance` | the charge the input source gives from the start of the edge to the pin's 50 % crossing, over half the swing |
| `capacitance` | the charge over the whole window, over the swing, the mean of both edges |
| leakage | -vdd x i(supply) at the DC operating point, one figure per input state |

Input capacitance is taken at one table point per cell (`capacitance_point`, the third slew and third load).

An input pin carries two capacitances because a driver sees two different loads. A driver's delay runs to its own 50 % crossing, and the next stage's Miller charge through its gate-drain capacitance comes after that crossing. The next stage therefore loads its driver less than its whole-edge charge says, so `rise_capacitance` and `fall_capacitance` are the charge up to the pin's 50 % crossing. signoff's arcs check compares pin capacitance with the charge over the swing within a factor of 1.35, and these values lie within it. A driver's supply still gives the whole-edge charge, so `capacitance`, which the power sum uses, stays the charge over the whole edge.

The choices of the input edge and of the pin capacitance came from trials run before the characteriser was committed. Each candidate choice was run through signoff's `spec`, `arcs`, `liberty` and `logic` checks at tt and ss, and the inverter cascade was simulated with one part swapped at a time (an ideal source or the real driver into the middle stage, the real next stage or a grounded capacitor as its load). Those trials were not made on a committed tree, so their figures are not kept here. The comparison that the committed characteriser gives is in `doc/study/lab.md`.

## Flip-flops

A flop is characterised on one instance, with one transient ("trial") after another, all in the corner's ngspice process. ngspice's time step serves every copy of a circuit at once, so the edges of each copy would add time points to all the others. The combinational copies switch together, but a flop's trials and search steps do not, so the flop runs one-copy transients in sequence instead.

The flop's behaviour is the `next_state` expression of its definition (`function` in `cells/CELL/cell.toml`), which the characteriser evaluates for every capture it plans. An enable flop (grims12t_sedff_1) has one more input, the enable DE, and its expression reads the output Q as the stored state, so Q keeps its level while DE and SE are low.

Each input pin is driven by three sources in series, pin = fixed + up - down. The fixed source carries the trial's set edges, and the up and down sources carry the one edge that a search moves. This keeps every source's PWL at or above 0 V, because ngspice's `alter ... = [ ]` reads "t -v" as a difference. VPWR and VPB share one supply source, VGND and VNB are ground, and Q has one load capacitor. Between trials the control script alters the sources and the load that change.

The trials run in this order, each from its own DC operating point:

| trial | what it does |
|---|---|
| clock-to-Q | one per point (clock slew, Q load) of the 7 x 7 index. D and CLK move at the clock's slew, with SE = SI = 0 and DE = 1. CLK first rises with D = 0 and falls, so Q takes 0 whatever the operating point held. Then D rises, CLK rises (Q rises, measured) and falls (Q idle, measured), D falls, CLK rises (Q falls, measured), falls, and rises again (Q idle, measured). |
| leakage | one per state of CLK, D, SE, SI, DE (if the flop has it) and the stored Q, 64 for grims12t_sedff_1. A clocked preamble stores Q (CLK rises with D = Q, SE = 0 and DE = 1), then the inputs take the state's levels. The supply's mean current is taken over two spans of 0.25 ms after a quiet tail of 2 ms. The two spans must agree within 2 % (or 10 fA), and Q must still hold the stored level. |
| capacitance | SI and SE edges at the capacitance point's slew, with CLK = 0. An enable flop then stores Q = 1 through SI, SE falls with D = 0, and DE falls and rises, so that each DE edge switches the enable's mux. D's and CLK's charges come from the clock-to-Q trial at that point. |
| reference | one per capture that a search needs. The data moves long before the clock, at the 50 ps preamble slew, and its CLK-to-Q is the nominal delay of that capture. |
| search | one per constraint point and stored level, one transient a step, stepped by ngspice's control language |

The leakage trial needs its long quiet tail. A node inside a clocked stack floats, so the last edge can kick it past a rail, and it returns only through junction leakage over microseconds. A short run then reads far more leakage than the settled cell draws. The tail runs in a few large time steps, so it costs little.

Windows follow the rule of the combinational cells. An edge that switches Q has a window of ramp(slew) + `clock_to_q_ns` + 10 x drive_ohms x (load + own_load), and any other edge ramp(slew) + `clock_to_q_ns`. Each crossing must lie in its window, and Q must be settled for 5 time constants of its measured slew before the window ends.

The energies are the supply's energy over the window, less the leakage of the state after the edge, and less the load's C vdd^2 on a rising Q. The clock pin's own energy is taken the same way over a clock edge that leaves Q idle, with the lightest Q load, for each clock slew.

### Constraint searches

Setup and hold of D, SI, SE and DE are searched for each edge of the pin on a 3 x 3 index of clock slew and data slew, and the clock's high and low pulse widths at the same 3 clock slews. A point passes when the flop stores the right level with CLK-to-Q at most 110 % of its nominal. In the deck this means that Q is beyond 50 % towards its new level at the clock's crossing plus 1.1 x nominal, and within 10 % of the swing from its rail at the end of the step. Each of D, SI and SE is searched twice, with the other input at either level (D with SI low and high, SI with D low and high, SE storing either level), and the clock's pulse widths with the flop storing either level; the table keeps the worse value, because signoff's arcs check re-simulates these states. The side levels matter for a gate mux: the AOI22 of grims12t_sdff_1 pulls its output up faster when both D and SI are low, and a table searched with SI low alone was 24 ps short for D falling at tt. On an enable flop these searches run with DE = 1. DE itself matters only with SE = 0 and D different from the stored Q, so it is searched with D low and Q high, and with D high and Q low, each with SI low and high: SI high leaves the AOI222 one pfet in its first pull-up level where SI low gives it two, and a DE table searched with SI low alone was at least 49 ps short for DE rising at ss (signoff's arcs check found the point).

Each search and reference starts with a preamble: the clock rises and falls once to store the old Q, and then the inputs take the levels of the capture. The preamble's inputs are the capture's own where these store the old Q whatever Q held before. Where they do not (DE = 0, or D equal to the wanted Q), the fewest inputs are changed so that they do, for example D set to the wanted Q with DE = 1, or SE = 1 with SI at the wanted Q, and these inputs return to the capture's levels at the preamble slew once the clock is low again.

### The no-edge rule

For DE-fall setup and DE-rise hold, the right capture keeps Q at its old level, so there is no Q edge whose CLK-to-Q could be pushed out, and these searches have no reference. A step of these two tables passes only if Q stays within 10 % of the supply of its old rail from the start of the clock edge to the end of one clock cycle, and Q still lies there at the end of that cycle. A step that stores D instead, or that disturbs Q by more than 10 % of the supply and lets it recover, fails. The clock cycle is twice the cell's `clock_to_q_ns`, counted from the clock's 50 % crossing (3 ns for grims12t_sedff_1), and each step of these searches runs at least that long. Every other search keeps the push-out rule.

In the deck, each step measures the extreme of Q over that span (`MIN` when Q holds 1, `MAX` when it holds 0) and Q at the end of the span (`FIND ... AT`), sets the step's verdict from both, and echoes `@held NAME EXTREME END`. ngspice keeps the verdict of the step before when a measure fails, so the reader refuses a search whose log names a failed measure of it, or that lacks an `@held` line with two finite numbers for any of its steps. The same check of failed measures applies to the push-out searches.

A search looks for the least value at which the cell still works, between a fail end, where it must fail, and a pass end, where it must work. The window is cut into 2^12 = 4096 equal intervals, and a search finds the lowest grid point that passes. Its result is the passing end of a bracket one interval wide, within |pass end - fail end| / 4096 of the boundary, exactly what a 12-step bisection over the whole window gives when the boundary is single. The window's ends are never simulated. A search whose lowest passing point is the first one inside the window (it never fails) or that passes nowhere inside it (it always fails) is an error that names the search, never a number, because either its window or the cell is wrong.

Each search starts from a guess, a grid index predicted from the searches already done in the session. A series is one table searched at one set of side levels (a pulse-width table at one stored level), and its twin is the latest earlier series of the same timing type and edge. The second side level of a table thus has the first as its twin, and the first series of SI has the last of D. With k(i, j) the index found at point (i, j), the guess is:

| point | guess | first step |
|---|---|---|
| inside the table, i > 0 and j > 0 | the plane through the three points before it, k(i-1, j) + k(i, j-1) - k(i-1, j-1) | 4 |
| on the first row or column, with a twin | the twin's index at the point, plus the step between this series and the twin at the point before it | 8 |
| the first point, with a twin | the twin's index at the point | 32 |
| on the first row or column, without a twin | the point before it | 128 |
| the first point, without a twin | none, so the search is a plain bisection | |

The guess is clamped to the window's inside and tried first. After a pass the search steps towards the fail end, and after a fail towards the pass end, by the first step and then by doubling steps, until the verdict flips or the next step would reach the bracket's end. It then halves the bracket down to one interval. A good guess takes 4 or 5 transients. A bad one can take more than the 12 of a bisection, up to 22 with a first step of 4. ngspice reaches each grid point by halving the window as a bisection would, so each step's middle is the same double that the bisection tries there.

The first steps are the ones that took the fewest transients over grims12t_sdff_1's logged searches at tt and ss. `python3 -m grims.char.guesses --corner tt_025C_1v80 --corner ss_100C_1v60` (commit 8d44222) counts them from the session logs in `build/char/`, here those of a CI run at commit 22e4231:

| guess | searches, both corners | first step 1 | 2 | 4 | 8 | 16 | 32 | 64 | 128 | 256 |
|---|---|---|---|---|---|---|---|---|---|---|
| plane | 192 | 1198 | 1126 | **1088** | 1136 | 1240 | 1374 | 1552 | 1728 | 1920 |
| twin | 168 | 1292 | 1218 | 1170 | **1162** | 1188 | 1288 | 1406 | 1538 | 1688 |
| first point, twin | 44 | 472 | 438 | 412 | 386 | 378 | **374** | 382 | 404 | 440 |
| point before | 40 | 618 | 580 | 540 | 506 | 476 | 454 | 438 | **420** | 432 |

The 12 searches without a guess took 144 transients, so the rule takes 3188 over both corners, where the plain bisection took 5472.

The table below compares the rule with the plain bisection on the same machine, with each corner run as `taskset -c N python3 -m grims.char.run --corner CORNER --folder FOLDER` on a core of its own and both corners at the same time. The plain bisection ran at commit e9adf57 and the guessed search at commit 71bb7da. Each session characterises grims12t_inv_1, grims12t_tap_1 and grims12t_sdff_1, and its time is the one that `grims.char.run` prints. Every value of the two `results.json` files is the same, and the Liberty files written from the guessed search equal those in `views/lib/`.

| corner | transients of sdff_1's 228 searches, bisection | with guesses | session, bisection | with guesses |
|---|---|---|---|---|
| tt_025C_1v80 | 2736 | 1548 | 560 s | 334 s |
| ss_100C_1v60 | 2736 | 1638 | 529 s | 325 s |

The searched edge lies at a time set by the value, where the anchor is the clock edge's 50 % crossing:

| search | edge moved | at |
|---|---|---|
| setup | the data edge | anchor - value (a larger setup is earlier data) |
| hold | the data edge | anchor + value (a larger hold is later data) |
| high pulse | the clock's fall | anchor + value (the clock rose at the anchor) |
| low pulse | the clock's fall | anchor - value (the clock rises at the anchor) |

Setup and hold are searched in [-window, +window] and pulse widths in [0, 2 x window], with the window set per cell (`constraint_window_ns`). ngspice runs each step, echoes `@search NAME MIDDLE PASSED`, and keeps each search's final index in the const plot (`NAME_hi`), where later searches read their guesses. A search unlets its other vectors when it ends, because ngspice looks a vector up through the whole plot, so each one left behind slows every later step. `grims.char.bisect.replay` then checks every logged step against the rule, guess included, and rebuilds the result, so a log that does not add up is an error. A search whose log does not add up also fails every search whose guess reads it. The same rule runs in Python (`bisect.search`) for the tests.

Searches and references use looser tolerances (`reltol=1e-3`, `chgtol=1e-16`, `trtol=7`) and a 50 ps largest step. Clock-to-Q trials use a 20 ps largest step.

## Reading the log

ngspice writes a measure as `name = value`. TRIG/TARG measures add `targ=` and `trig=` times, and AVG and INTEG measures add `from=` and `to=`. A failed measure shows as `Error: measure ...`, as `.meas tran name ... failed!`, as `name = failed`, or as no line at all. Each of these raises an error that names the measure, as do a garbled number, a NaN or infinity, and a name that appears twice. Nothing reads as zero. A flop's reading collects every fault and raises them together, so one error names them all.

The interval of an AVG or INTEG measure is checked against its planned window within one time step, and a slew of the wrong sign (a rising edge where a falling one was expected) is an error.

## results.json

Every number is finite. `grims.char.results.load` refuses anything outside this schema, and `write` validates before it writes. Times are in ns, capacitances in pF, energies in pJ and leakage in nW. Tables are indexed [slew][load], and constraint tables [related][constrained].

| key | holds |
|---|---|
| `generator` | `"grims.char"` |
| `corner` | `name`, `process`, `vdd` (V), `temp` (C) |
| `thresholds` | `input_pct` 50, `output_pct` 50, `slew_lower_pct` 20, `slew_upper_pct` 80 |
| `waveform` | the input edge: rising [time, share] pairs, share 0 to 1 |
| `cells` | one entry per cell, by name |

Each cell entry holds:

| key | holds |
|---|---|
| `netlist` | the netlist characterised, relative to the project root (`build/extracted/CELL.spice`) |
| `pins` | an entry per pin, an input with `direction`, `rise_capacitance_pf`, `fall_capacitance_pf` and `capacitance_pf`, an output with `direction` and `function` |
| `leakage` | a list of `{when, power_nw}`, one per input state, with `when` empty for a cell without inputs |
| `arcs` | a list of arcs |

Each arc holds:

| key | holds |
|---|---|
| `related_pin`, `pin` | input pin and output pin |
| `timing_sense` | `positive_unate` or `negative_unate` (a flop: `non_unate`) |
| `timing_type` | `combinational` (a flop: `rising_edge`) |
| `index_slew_ns` | 7 increasing values, Liberty `index_1` (`input_net_transition`) |
| `index_load_pf` | 7 increasing values, Liberty `index_2` (`total_output_net_capacitance`) |
| `cell_rise`, `cell_fall` | 7 x 7 delays to the output rising and falling |
| `rise_transition`, `fall_transition` | 7 x 7 output slews |
| `rise_energy_pj`, `fall_energy_pj` | 7 x 7 internal energies |

A flip-flop has two more keys, and its clock pin two more:

| key | holds |
|---|---|
| `ff` | `clocked_on`, `next_state`, `data`, `scan_in`, `scan_enable`, and `enable` for an enable flop, whose `next_state` names the output pin as the stored state |
| `pins.CLOCK.clock` | `true` |
| `pins.CLOCK.internal_energy` | `index_slew_ns` (7 clock slews), `rise_energy_pj` and `fall_energy_pj` (7 values each) |
| `arcs` | exactly one arc, clock to Q, `non_unate`, `rising_edge` |
| `constraints` | a setup and a hold for each of the data, scan-in, scan-enable and enable pins, and the clock's `min_pulse_width` |

A flop's leakage `when` names its inputs and its output, the stored state. Each constraint holds:

| key | holds |
|---|---|
| `related_pin` | the clock |
| `pin` | the constrained pin (the clock itself for `min_pulse_width`) |
| `timing_type` | `setup_rising`, `hold_rising` or `min_pulse_width` |
| `index_related_ns` | 3 increasing clock slews, Liberty `index_1` (`related_pin_transition`) |
| `index_constrained_ns` | 3 increasing slews of the pin, Liberty `index_2` (`constrained_pin_transition`), absent for `min_pulse_width` |
| `rise_constraint`, `fall_constraint` | 3 x 3 values for the pin rising and falling (for `min_pulse_width`, 3 values for the high and the low pulse) |

## Liberty writer

`grims.liberty` writes one corner's `results.json` as one Liberty library. Units and header follow `sky130_fd_sc_hd`'s Liberty, and areas come from the cell LEFs. A results file with a missing, non-finite or out-of-order figure, or whose pins differ from the LEF's, is refused, nothing is written, and the exit status is 1. Numbers are written to 10 significant digits, so a rebuild from the same results is byte-identical.

A flip-flop is written as the kit writes `sky130_fd_sc_hd__sdfxtp_1`: an `ff ("IQ", "IQ_N")` group, the clock pin with `clock : "true"`, its own internal power and its `min_pulse_width` timing group, `setup_rising` and `hold_rising` groups on the data, scan-in and scan-enable pins, a `rising_edge` arc to the output, and a `test_cell` group (the non-scan view). Unlike the kit's, the data, scan-in, scan-enable and enable pins carry no internal power, so a power tool counts no energy for an input edge that does not move Q.

An enable flop is written as the kit writes `sky130_fd_sc_hd__sedfxtp_1`. Its `next_state` names the state `IQ` where the results name the output pin, for example `(SI&SE) | (D&DE&!SE) | (IQ&!DE&!SE)`. DE is written as the other data pins are, with its own capacitances and its `setup_rising` and `hold_rising` groups, and with `nextstate_type : "load"`. The `test_cell`'s `next_state` is `(D&DE) | (IQ&!DE)`. A results file that lacks a setup or a hold of DE is refused.

## Verilog writer

`grims.verilog` writes `CELL.v` for each cell of a Liberty file. Each timing arc becomes one specify path whose rise and fall delays are `cell_rise` and `cell_fall` at the third slew and third load point of the tables, and each delay states its table and point in a comment. A Liberty file that lacks a table, a unit or a pin that a model needs is refused with exit status 1.

A flip-flop becomes a `reg` set to its `next_state` on the clock's rising edge, buffered to the output, with the edge-sensitive path `(posedge CLK => (Q +: D))`. Each constrained pin and edge gets `$setuphold(posedge CLK, posedge|negedge PIN, SETUP, HOLD)` at the middle point of the constraint tables. Icarus parses these timing checks and warns that it does not run them. An enable flop's `reg` feeds itself back where `next_state` names `IQ`, so the model keeps Q while DE and SE are low, and DE gets its own `$setuphold` pair.

## signoff's waveform file

`grims.waveform_config WAVEFORM.json OUT.toml` writes the edge's points as signoff's `[models] waveform`. signoff re-simulates every table point with this shape, scaled to each slew. It refuses an edge that does not start at [0, 0], does not end at share 1, or whose times and shares do not rise strictly.
