# Flop clock energy after layout

This bench measures grims12t_sdff_1 against the kit's `sky130_fd_sc_hd__sdfxtp_1`, and grims12t_sedff_1 against the kit's `sky130_fd_sc_hd__sedfxtp_1`, with every flop taken from `signoff extract`, so that each carries the parasitic capacitance of its own layout, extracted the same way. Each flop's CLK is driven by the kit's `sky130_fd_sc_hd__clkbuf_1`, itself extracted the same way. Where the flop clock study (`doc/study/flop-clock.md`) chose the circuits from netlists without parasitics, this bench judges the layouts.

Both of our flops are drawn on the shared flop core (`tech/flopcore.tcl`), with CLK a li1 strap between the local clock inverter and the clocked columns, and the inputs on transistor gates. grims12t_sdff_1 (19 sites) has an AOI22 scan mux; its circuit is candidate G of the flop clock study, except that IMP and ISP are 0.42 um wide and FSN1 is a 0.36 um `special_nfet_01v8` (`cells/grims12t_sdff_1/grims12t_sdff_1.sch`). grims12t_sedff_1 (22 sites) has the same core and an AOI222 mux that feeds Q back while DE is low (`cells/grims12t_sedff_1/grims12t_sedff_1.sch`).

**Both flops meet their energy bars and goals and their CLK-pin bars.** At tt with D held, grims12t_sdff_1 takes 23.60 fJ per cycle, 0.483 of sdfxtp_1's 48.86 fJ, and grims12t_sedff_1 takes 23.73 fJ, 0.399 of sedfxtp_1's 59.49 fJ (the worse of its stored states and of DE = 1 and DE = 0 on both sides). The CLK pins are 3.64 fF (sdff_1) and 3.65 fF (sedff_1) at tt, under the 4.0 fF bar and 0.14 and 0.15 fF over the 3.5 fF goal. At ss, sdff_1's 3.49 fF meets the goal and sedff_1's 3.502 fF misses it by 0.002 fF.

| bar (specification) | limit | goal | tt | ss | bar met | goal met |
|---|---|---|---|---|---|---|
| sdff_1's figure with D held over sdfxtp_1's, at tt | at most 0.60 | 0.55 | 0.483 | 0.475 | yes | yes |
| sdff_1's extracted CLK pin capacitance | at most 4.0 fF | 3.5 fF | 3.64 fF | 3.49 fF | yes | no at tt, yes at ss |
| sedff_1's figure with D held, worse of DE = 1 and 0, over sedfxtp_1's, at tt | at most 0.52 | 0.47 | 0.399 | 0.391 | yes | yes |
| sedff_1's extracted CLK pin capacitance | at most 4.0 fF | 3.5 fF | 3.65 fF | 3.502 fF | yes | no |

## What is measured

Each flop is measured in one testbench per corner. Every data case has its own flop copy, its own clkbuf_1 and its own sources, so no case loads another.

- **Clock.** An ideal source drives the clkbuf_1 input with the study's edge: the characteriser's shape from `build/char/waveform.json`, scaled to a 100 ps 20-80 % slew, at a 10 ns period and 50 % duty. The clkbuf_1 output drives the flop's CLK through a 0 V source, which senses the pin's current.
- **Cycles.** Two cycles settle the flop, then four whole periods are integrated. After them the clock stops, first low and then high, and each supply's leakage is the mean of its current over 7.5 ns with the clock stopped low and over 10 ns with it stopped high. Q carries 5 fF. The largest time step is 5 ps.
- **Stored state.** The bench reads Q at the end of the window, with the clock stopped low and with it stopped high. While D toggles, Q is read 0.5 ns before the end of every measured high phase. A Q off its expected value by more than 10 % of vdd is a flop failure, and that case gets no figure.

| case | D | SE | SI | DE (sedff_1 and sedfxtp_1 only) |
|---|---|---|---|---|
| D held 0 | 0 | 0 | 0 | 1 |
| D held 1 | 1 | 0 | 1 | 1 |
| D toggling | changes every cycle, 1 ns after the falling clock edge | 0 | 0 | 1 |
| D held with DE = 0 (sedff_1 and sedfxtp_1) | 0 or 1 | 0 | as D | 1, then 0 from 18 ns, after two clock edges have loaded D, so the flop holds by recirculation |

The figures, each per cycle and each less its leakage:

| figure | what it is |
|---|---|
| E_vclk | the energy from the supply of the local clock inverters. `grims.clocknet` moves their pfets onto a supply of their own (VCLK). |
| E_vdd | the energy from the flop's VPWR, the clock inverters excepted |
| E_pin | vdd times the charge that the CLK pin draws from the driver, from the start of each rising input edge to the start of the falling one, as the study's E_pin. The clkbuf_1 output edges lag the input, so each window holds one whole rising output edge and no falling one. |
| **figure** | E_vdd + E_vclk + E_pin. With D held, the figure is that of the worse (larger) stored state. |
| driver | the clkbuf_1's own supply energy. It contains the charge that it gives the pin, so it is reported beside the figure and never added to it. |
| ratio | the figure over sdfxtp_1's at the same corner, from the same bench |
| against the kit | our flop's figure over the kit flop of the same function (sdff_1 over sdfxtp_1, sedff_1 over sedfxtp_1), each the worse of its stored states and, for a DE flop, of DE = 1 and DE = 0 |
| C_pin | E_pin / vdd^2, the larger of the two held states |

The clock inverters were found on all three extracted netlists: CLK -> ckb in grims12t_sdff_1, and CLK -> a_27_47 -> a_193_47 in both kit flops. If a later netlist hides them from the rewrite, the bench still gives the figure (E_vdd then holds the inverters' energy), reports E_vclk as not measured, and records the rewrite's reason in `results.json`.

## Figures at tt (25 C, 1.8 V)

Energies in fJ per cycle. The state in brackets is the worse held state.

| flop | D held 0 | D held 1 | figure, D held | ratio to sdfxtp_1 | against the kit | D toggling | driver, D held |
|---|---|---|---|---|---|---|---|
| grims12t_sdff_1 | 23.56 | 23.60 | **23.60** (D = 1) | 0.483 | **0.483** | 70.92 | 28.64 |
| sky130_fd_sc_hd__sdfxtp_1 | 48.86 | 48.85 | **48.86** (D = 0) | 1 | 1 | 96.05 | 23.20 |
| grims12t_sedff_1, DE = 1 | 23.72 | 23.73 | **23.73** (D = 1) | 0.486 | **0.399** | 80.49 | 28.67 |
| grims12t_sedff_1, DE = 0 | 23.72 | 23.73 | **23.73** (D = 1) | 0.486 | | not run | 28.67 |
| sky130_fd_sc_hd__sedfxtp_1, DE = 1 | 59.49 | 59.02 | **59.49** (D = 0) | 1.218 | 1 | 121.73 | 23.20 |
| sky130_fd_sc_hd__sedfxtp_1, DE = 0 | 59.49 | 59.02 | **59.49** (D = 0) | 1.218 | | not run | 23.20 |

The held states of each of our flops differ by less than 0.05 fJ, and DE does not change sedff_1's figure: with DE low the mux feeds Q back, so its nodes stay where they are. The figure's parts in the worse held state:

| flop | E_vclk | E_vdd | E_pin |
|---|---|---|---|
| grims12t_sdff_1 | 11.80 | 0.01 | 11.79 |
| sky130_fd_sc_hd__sdfxtp_1 | 42.25 | 0.01 | 6.60 |
| grims12t_sedff_1 | 11.91 | 0.01 | 11.81 |
| sky130_fd_sc_hd__sedfxtp_1 | 52.88 | 0.01 | 6.60 |

Our flops spend 23 to 28 % of the kit flops' energy in their clock inverter, because each has one inverter with four gates on its output where the kit's have two inverters with ten gates on their outputs. Their pins still cost 1.79 times the kit's, because six gates sit on our CLK against the kit's two, and our extracted CLK net is about twice the kit's (1.04 and 1.05 against 0.49 fF). sedff_1's ckb carries 0.03 fF more wiring than sdff_1's (1.49 against 1.46 fF), which goes with its 0.11 fJ more in E_vclk.

The driver's own energy is reported beside the figure. With either of our flops on its output, clkbuf_1 takes about 28.6 fJ per cycle against 23.20 fJ with a kit flop, because it delivers the larger pin charge.

## Figures at ss (100 C, 1.6 V)

| flop | D held 0 | D held 1 | figure, D held | ratio to sdfxtp_1 | against the kit | D toggling | driver, D held |
|---|---|---|---|---|---|---|---|
| grims12t_sdff_1 | 18.31 | 18.30 | **18.31** (D = 0) | 0.475 | **0.475** | 55.70 | 22.77 |
| sky130_fd_sc_hd__sdfxtp_1 | 38.53 | 38.54 | **38.54** (D = 1) | 1 | 1 | 76.06 | 18.77 |
| grims12t_sedff_1, DE = 1 | 18.38 | 18.41 | **18.41** (D = 1) | 0.478 | **0.391** | 63.30 | 22.82 |
| grims12t_sedff_1, DE = 0 | 18.38 | 18.41 | **18.41** (D = 1) | 0.478 | | not run | 22.82 |
| sky130_fd_sc_hd__sedfxtp_1, DE = 1 | 47.11 | 46.58 | **47.11** (D = 0) | 1.222 | 1 | 96.49 | 18.77 |
| sky130_fd_sc_hd__sedfxtp_1, DE = 0 | 47.11 | 46.59 | **47.11** (D = 0) | 1.222 | | not run | 18.77 |

In the worse held state, grims12t_sdff_1's figure at ss is E_vclk 9.38 fJ, E_vdd 0.02 fJ and E_pin 8.91 fJ, and grims12t_sedff_1's is E_vclk 9.43 fJ, E_vdd 0.01 fJ and E_pin 8.96 fJ.

## D toggling: the clock's part and the data's

With D toggling, the figure splits into the part that the clock causes and the data's own switching. The clock's part is E_pin and E_vclk of the toggling case plus E_vdd with D held (the mean of the two held states), which is the energy that clocked nodes draw from VDD. The data's own switching is E_vdd with D toggling less E_vdd with D held. The two parts add up to the toggling figure. The data's part includes Q's 5 fF load, which switches every cycle.

| corner | flop | E_pin | E_vclk | E_vdd, D held | clock's part | data's own switching | D toggling |
|---|---|---|---|---|---|---|---|
| tt | grims12t_sdff_1 | 11.53 | 11.85 | 0.01 | 23.39 | 47.53 | 70.92 |
| tt | sky130_fd_sc_hd__sdfxtp_1 | 6.60 | 42.01 | 0.01 | 48.62 | 47.43 | 96.05 |
| tt | grims12t_sedff_1 | 11.56 | 11.95 | 0.02 | 23.52 | 56.97 | 80.49 |
| tt | sky130_fd_sc_hd__sedfxtp_1 | 6.60 | 52.31 | 0.01 | 58.93 | 62.81 | 121.73 |
| ss | grims12t_sdff_1 | 8.77 | 9.39 | 0.01 | 18.18 | 37.53 | 55.70 |
| ss | sky130_fd_sc_hd__sdfxtp_1 | 5.10 | 33.28 | 0.01 | 38.39 | 37.67 | 76.06 |
| ss | grims12t_sedff_1 | 8.80 | 9.47 | 0.01 | 18.28 | 45.02 | 63.30 |
| ss | sky130_fd_sc_hd__sedfxtp_1 | 5.10 | 41.53 | 0.01 | 46.64 | 49.85 | 96.49 |

The data's own switching of grims12t_sdff_1 is within 0.14 fJ of sdfxtp_1's at both corners, so nearly all of the difference in its toggling figure comes from the clock: with D toggling, it takes 0.738 of sdfxtp_1's figure at tt and 0.732 at ss. grims12t_sedff_1's data switching is 5.8 fJ (tt) and 4.8 fJ (ss) below sedfxtp_1's, and its toggling figure is 0.661 of the kit's at tt and 0.656 at ss. Its data switching is 9.4 fJ above sdff_1's at tt, where Q also drives the mux's two feedback gates and the AOI222 has more inner nodes. The bench does not split these parts.

## CLK pin capacitance

C_pin is measured by the bench. The extracted capacitance of a net is the sum of every capacitor in the extracted netlist with a terminal on that net, so a capacitor between CLK and ckb counts on both. It holds the wiring and the diffusion that Magic extracts, and no gate capacitance, which the transistor models carry.

| flop | C_pin, tt | C_pin, ss | extracted on CLK | extracted on the local clock nets | gates on CLK, on the local clock nets |
|---|---|---|---|---|---|
| grims12t_sdff_1 | **3.64 fF** | 3.49 fF | 1.04 fF | ckb 1.46 fF | 6, ckb 4 |
| sky130_fd_sc_hd__sdfxtp_1 | 2.04 fF | 1.99 fF | 0.49 fF | a_27_47 3.02 fF, a_193_47 2.64 fF | 2, 6 and 4 |
| grims12t_sedff_1 | **3.65 fF** | 3.50 fF | 1.05 fF | ckb 1.49 fF | 6, ckb 4 |
| sky130_fd_sc_hd__sedfxtp_1 | 2.04 fF | 1.99 fF | 0.49 fF | a_27_47 4.10 fF, a_193_47 3.67 fF | 2, 6 and 4 |

Of the 3.64 fF on sdff_1's pin at tt, 1.04 fF is the extracted CLK net. The rest is the charge that the six gates on CLK take, plus the 0.18 fF between CLK and ckb a second time, because ckb swings the other way. The largest capacitors on CLK go to the wells (VNB 0.25 fF, VPB 0.22 fF). The poly branch that gates the clock inverter's pfet (`tech/template.md`) adds to the VPB part.

### The Liberty figures

For reference, the kit's Liberty files give the figures below, read at a 53 ps CLK slew by `grims.study.kit_comparison`'s lookup (CLK internal power, rise plus fall, plus the pin capacitance times vdd^2). They come from other benches and are never divided into the bench's figures. The only ratios on this page are bench over bench.

| cell | Liberty | CLK capacitance, tt | CLK energy per cycle, tt | CLK capacitance, ss | CLK energy per cycle, ss |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | the kit's `sky130_fd_sc_hd__CORNER.lib` | 1.776 fF | 45.46 fJ | 1.656 fF | 35.46 fJ |
| sky130_fd_sc_hd__sedfxtp_1 | the kit's `sky130_fd_sc_hd__CORNER.lib` | 1.767 fF | 54.97 fJ | 1.699 fF | 41.28 fJ |

The sdfxtp_1 figures come from `python3 -m grims.study.kit_comparison --corner CORNER --out build/kitcmp_CORNER.md` at git commit 7a49b81, and the sedfxtp_1 figures from the same module's `rows_of` on the same files. The bench gives sdfxtp_1 2.04 fF against the kit's Liberty 1.776 fF. The two come from different extractions and methods, which is why this page divides only bench by bench.

Our own Liberty (`views/lib/grims12t__CORNER.lib`, characterised on the layouts of git commit 6fb1262 and committed at fe1398f) gives CLK 3.59 fF (sdff_1) and 3.60 fF (sedff_1) at tt, and 3.46 fF for both at ss, from the characteriser's own bench. It is quoted beside the bench's 3.64 and 3.65 fF (tt) and 3.49 and 3.50 fF (ss), never divided into them. `doc/study/kit-comparison.md`, generated at fe1398f, sets our Liberty beside the kit's and this bench's run beside itself.

## The first layout

The first layout of grims12t_sdff_1 (candidate C36, 22 sites) ran a met1 CLK line across the cell beside ckb. On this bench, in the run at 820d077 (`python3 -m grims.study.flop_layout --jobs 3`, 2026-12-20 23:10 UTC), it missed both bars.

| at tt | first layout, 820d077 | redrawn, cc26057 |
|---|---|---|
| figure, D held (fJ) | 34.46 | 23.68 |
| ratio to sdfxtp_1 | 0.705 | 0.485 |
| E_pin, worse held state (fJ) | 18.67 | 11.62 |
| E_vclk, worse held state (fJ) | 15.77 | 12.06 |
| C_pin | 5.76 fF | 3.59 fF |
| extracted on CLK | 2.51 fF | 1.01 fF |
| between CLK and ckb | 0.84 fF | 0.18 fF |
| extracted on ckb | 2.38 fF | 1.53 fF |
| D toggling (fJ) | 83.89 | 71.05 |

Both layouts carry the same six gates on CLK. The pin came down by 2.17 fF, which is close to the 1.50 fF less extracted capacitance on CLK plus the 0.66 fF less coupling to ckb counted a second time. That is arithmetic on the two runs' figures, not a separate measurement.

## Hand-calculation check

Two stand-in flops in `tests/cases/` have a clock load whose energy follows from C vdd^2 alone. The tests run them through the same bench at tt, driven by a two-inverter buffer sized as clkbuf_1 (`tests/cases/flop_layout/buffer.spice`), and require every case to fall within 5 % of the closed-form figure, so a factor of 2 anywhere fails.

| stand-in | figure | closed form, per cycle at 1.8 V | measured, every case |
|---|---|---|---|
| `flop_layout/cap_flop.spice`: 10 fF on CLK, 10 fF from VPWR to ground, Q = D through 1 kOhm | E_pin | 10 fF x 3.24 V^2 = 32.40 fJ | 32.395 fJ |
| `clocknet/inv_cap.spice`: 10 fF on CLK, one minimum inverter, 20 fF on its output | E_pin | (10 fF + 2 W L Cox = 1.05 fF) x 3.24 V^2 = 35.8 fJ | 35.981 fJ |
| the same | E_vclk | 20 fF x 3.24 V^2 = 64.8 fJ, plus the inverter's own output | 66.829 fJ |

The measured figures come from `python3 -m pytest tests/test_flop_layout.py -k known -s` at git commit 7a49b81 (clean tree), with `build/char/waveform.json` present. Every case (D held 0, D held 1, D toggling) printed the same figure. In cap_flop no clock inverter exists, so the bench reports E_vclk as not measured, and its E_vdd stays below 5 % of E_pin.

## The run

| | |
|---|---|
| command | `python3 -m grims.study.flop_layout --jobs 2` (exit status 0) |
| date | 2026-12-21 09:57 UTC |
| git commit | 6fb1262, clean tree |
| wall time | 268 s, 2 ngspice processes at once, one thread each, on a shared machine |
| outputs | `build/flop_layout/results.json`, one folder per ngspice run under `build/flop_layout/CORNER/FLOP/` |
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`: tt at 25 C and 1.8 V, ss at 100 C and 1.6 V |
| netlists | from `signoff extract signoff/grims12t.toml grims12t_sdff_1 grims12t_sedff_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sedfxtp_1 sky130_fd_sc_hd__clkbuf_1`, with the layouts of 6fb1262. SHA-256 (first 12 digits): grims12t_sdff_1 877f62d5be24, grims12t_sedff_1 fd717ae825f3, sdfxtp_1 1ce0027c8be3, sedfxtp_1 4bafdb2f4226, clkbuf_1 5e681757c627 |

## Reproducing

The bench does not extract. It reads `build/extracted/CELL.spice` and stops, naming the command to run, when a netlist is missing or older than its layout (our `.mag`, or the kit's `.mag` and GDS). From the project's root:

    make build/netlist/grims12t_sdff_1.spice build/netlist/grims12t_sedff_1.spice
    signoff extract signoff/grims12t.toml grims12t_sdff_1 grims12t_sedff_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__sedfxtp_1 sky130_fd_sc_hd__clkbuf_1
    python3 -m grims.study.flop_layout --jobs 2    # about 3 min on 2 cores; --corner NAME
    python3 -m grims.study.kit_comparison          # rewrites doc/study/kit-comparison.md
    python3 -m pytest tests/test_flop_layout.py

`results.json` holds the SHA-256 of every netlist read, so you can tell which layout a figure belongs to. `doc/benches.md` lists the options.

`tests/test_flop_layout.py` covers:
- the two hand-calculation checks above;
- a missing extracted netlist, one older than its layout, and a cell with no layout, each of which fails;
- the capacitance sums on the clock nets, and a garbled capacitor value, which fails;
- the data cases, and Q's expected values while D toggles;
- the worse-state pick with unequal values in both orders, a lost state that leaves no figure, and a toggling split that adds up and shows no zero for a part it did not measure;
- the comparison of each of our flops with its kit counterpart at the worse of DE = 1 and DE = 0, with the worse in either order, and none where a state is lost or a flop failed to run;
- log reading, which refuses a failed, garbled or missing measure, a wrong integration window and a negative pin charge.
