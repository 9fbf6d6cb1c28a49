# Flop clock scheme: the grims12t_sdff_1 candidates against the kit's sdfxtp_1

The schematic goal for a flop is an idle clock energy at most 0.70 of the kit's `sky130_fd_sc_hd__sdfxtp_1` at tt; its gate for layout is a projected block ratio at most 0.75 at tt; and a scan chain of like flops needs a positive hold-race margin at every corner. Three clock schemes were simulated. K meets the ratio (0.473) but cannot store a 1 at ss and takes 1.74 ns from CLK to a rising Q at tt. C works at both corners but its per-flop ratio, 0.702 at tt, misses the goal by 0.002. **C36, C with every clocked nfet at the template's least width (0.36 um), meets all three: per-flop ratio 0.649 at tt (0.626 at ss), projected block ratio 0.704, hold-race margins 230 ps (tt) and 370 ps (ss), and its shift chain passes at both corners. C36 was the circuit of the first grims12t_sdff_1.** A fourth candidate, G, is C36 with its inputs on transistor gates (an AOI22 in place of the transmission-gate mux), compared with C36 under "Inputs on gates (candidate G)"; G is the circuit of the redrawn grims12t_sdff_1, whose layout shrinks two inverter pfets and one feedback nfet (see that section). The scan-enable flop grims12t_sedff_1, G's core with an enable mux, is compared with the kit's sedfxtp_1 under "Scan-enable flop (sedff_1)": 0.644 of its clock energy at tt, with recirculation, scan chains and hold-race margins that pass at tt and ss.

## The run

Every figure on this page comes from one run, unless a row names another source:

| | |
|---|---|
| command | `python3 -m grims.study.flopclock --jobs 3` (exit status 1: K fails at ss, see below) |
| date | 2026-12-20 23:00 UTC |
| git commit | 0ebd93f, a clean working tree |
| outputs | `build/flopclock/results.json`, `build/flopclock/early.txt`, one folder per ngspice process under `build/flopclock/CORNER/` |
| wall time | 474 s, 3 ngspice processes at once, one thread each, on a shared machine |
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`: tt at 25 C and 1.8 V; ss at 100 C and 1.6 V |
| input edge | `build/char/waveform.json` "points" (the characteriser's shape), scaled by `grims.char.waveform.scaled_edge` to a 100 ps 20-80 % slew; a falling edge mirrors the rising shape |

What was run: clock energy (K, C, C36, G, sdfxtp_1 at tt and ss; sedfxtp_1 at tt only), CLK-to-Q, setup and hold of D, the two-flop shift chain (all at tt and ss), and clkbuf_4 on the projection's loads (tt).

What was not run:
- Layout netlists. Every figure comes from a netlist without parasitics: the candidates' SPICE and the kit's `sky130_fd_sc_hd.spice`, which has no drain areas (AS/AD) and no wire capacitance. The kit's tt Liberty gives sdfxtp_1 about 2.2 times the clock energy measured here (see "The kit against its own Liberty").
- Toggle energy (D switching every cycle), setup and hold at more than one slew pair, SE/SI arcs, and minimum pulse width.
- sedfxtp_1 at ss (the runs of "Scan-enable flop (sedff_1)" add it). The twin is an estimate, not a synthesised and routed block. Our column driver (clkdrv_4) does not exist yet, so the kit's clkbuf_4 stands in for it on both sides.

## Candidates

| flop | what it is | gates on CLK | gates on the local clock nets | clock inverters (found by `grims.clocknet`) |
|---|---|---|---|---|
| K `sdff_keeper` | TG master-slave, one local clock inverter, weak unclocked keepers (L = 1 um) | 4 | ckb: 2 | CLK -> ckb |
| C `sdff_clocked` | TG master-slave, one local clock inverter, clocked tristate feedback | 6 | ckb: 4 | CLK -> ckb |
| C36 `sdff_clocked36` | C with its five clocked nfets at W 0.36 um (`special_nfet_01v8`) in place of 0.42 um | 6 | ckb: 4 | CLK -> ckb |
| kit `sky130_fd_sc_hd__sdfxtp_1` | the kit's scan flop: two clock inverters in series, clocked feedback | 2 | a_27_47#: 6, a_193_47#: 4 | CLK -> a_27_47# -> a_193_47# |

Gate counts come from `clocknet.gate_counts`, and they match the candidates' own header comments.

**K is faulty as drawn.** Its keepers fight every write of a 1. The unclocked keeper nfets (nfet_01v8, W 0.42 um, L 1.0 um) hold m and s low against the transmission gates and the hvt pfets that drive them: XI1P drives m, and XIMP drives s.
- In this run: CLK-to-Q rise is 1736 ps at tt. At ss, K does not capture a 1 within a 5 ns half period: in both the energy and timing benches, Q stays at 0 V.
- Diagnostic decks that probed K's internal nodes were run before the bench was committed; they are not in the repository, and their figures are not kept here.

K needs weaker keepers, for example a longer L or a keeper pfet/nfet ratio sized for writability. The candidate file was not edited.

## Method

- **Idle clock energy** (`energy` bench; review C1's rule). CLK runs at a 10 ns period while D = SI is held and SE = 0. The bench runs 2 settling cycles, then integrates over 4 whole periods; Q carries 5 fF. One copy stores 0 and another stores 1, each with its own sources. `grims.clocknet` rewrites each netlist so that a separate supply, VCLK, feeds the pfets of the clock inverters, found by topology. Each source's leakage is measured late in the same transient, with the clock stopped low and then high, and the mean of the two is subtracted. Every figure below is per cycle.
  - E_vclk: the energy from VCLK.
  - E_pin: vdd times the charge that the CLK pin draws from the start of each rising edge to the start of the falling one. This is what a CMOS driver's supply would give. An ideal source recovers on the falling edge what it gave on the rising one, so its net work (`E_pin_net` in results.json: 0.28 to 0.44 fJ) says nothing about the load.
  - E_total: VDD + VCLK + the data sources + E_pin, each less its leakage. The study's figure is the worse (larger) of the two stored states.
- **CLK-to-Q**: CLK 50 % to Q 50 %, with a 100 ps clock slew and 5 fF on Q, and the data edge 3 ns before the clock edge. These values are also the nominals for the push-out rule below.
- **Setup and hold of D**: a 100 ps data slew and a 100 ps clock slew. The search is a bisection over the data edge's 50 % time relative to the clock's, across -1 ns to +1 ns, with 12 steps (resolution 0.49 ps). A point passes when Q has its new value at the end of the high phase and at the end of the cycle, and its CLK-to-Q is at most 1.1 times nominal.
  - Setup: the data edge moves later until the flop fails. Setup time = -(last passing offset).
  - Hold: D carries the value to capture from mid low phase, then changes back after the edge. The edge moves earlier until the flop fails. Hold time = last passing offset.
  - A search whose ends both pass, or both fail, is reported as "none in window", with no number. "rise" and "fall" name the data edge.
- **Hold-race margin**: min(CLK-to-Q rise, fall) minus the larger of the two hold times. Positive means a like flop fed directly, as in a scan chain, is safe.
- **Chain**: two like flops in one deck, Q1 into D2 directly with no added load, clocked by one ideal source. D1 runs 0, 1, 0, 1, 0 across 5 edges. The second flop must hold the first's old value at the end of each high phase and of each cycle, for 4 edges, which covers both directions of Q1.

## Figures

Energies are in fJ per cycle and times in ps. "ratio" is E_total (worse state) over the kit's at the same corner. E_vclk and E_pin are given for D = 0 / D = 1.

| corner | flop | E_total D=0 | E_total D=1 | E_total worse | ratio to kit | E_vclk | E_pin | CLK-to-Q rise / fall | setup rise / fall | hold rise / fall | hold-race margin | chain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | K | 9.80 | 9.84 | 9.84 | **0.473** | 3.05 / 4.51 | 6.75 / 5.33 | 1736.0 / 232.1 | 172.9 / none in window (always fails) | -102.1 / none in window (never fails) | 334.1 | pass |
| tt | C | 14.60 | 14.62 | 14.62 | **0.702** | 6.23 / 6.12 | 8.37 / 8.49 | 194.2 / 151.6 | 117.7 / 189.5 | -82.0 / -131.3 | 233.7 | pass |
| tt | C36 | 13.49 | 13.50 | 13.50 | **0.649** | 5.77 / 5.68 | 7.72 / 7.82 | 187.6 / 147.2 | 118.7 / 186.0 | -83.0 / -129.4 | 230.2 | pass |
| tt | kit | 20.81 | 20.82 | 20.82 | 1 | 16.49 / 16.50 | 4.31 / 4.31 | 236.6 / 203.8 | 76.7 / 149.9 | -62.5 / -103.0 | 266.3 | pass |
| ss | K | 7.51 | does not store 1 | none | none | 2.36 / none | 5.15 / none | no capture of 1 | none | none | none | **FAIL** |
| ss | C | 11.25 | 11.25 | 11.25 | **0.699** | 4.83 / 4.76 | 6.41 / 6.49 | 298.4 / 237.8 | 195.8 / 266.1 | -127.9 / -205.1 | 365.7 | pass |
| ss | C36 | 10.07 | 10.08 | 10.08 | **0.626** | 4.31 / 4.26 | 5.75 / 5.81 | 302.6 / 245.7 | 188.0 / 258.8 | -124.5 / -209.0 | 370.3 | pass |
| ss | kit | 16.10 | 16.10 | 16.10 | 1 | 12.80 / 12.80 | 3.30 / 3.30 | 375.5 / 324.9 | 138.2 / 222.2 | -106.9 / -124.5 | 431.8 | pass |

Notes on the table:
- **VDD gives nothing with data idle.** E_vdd is between -0.002 and +0.008 fJ for every flop, so E_total = E_vclk + E_pin here. The C1 effect, a clocked gate recharging a node from VDD, does not show in these three netlists.
- **The VCLK-only figure flatters our flops.** Their CLK pin carries the transmission gates directly. By VCLK alone, C would be at most 6.23 / 16.50 = 0.38 of the kit at tt, and K at most 0.27, against 0.70 and 0.47 by E_total.
- **K's entries at tt.**
  - The setup-fall search fails even at -1 ns: a 0 reaches Q only after the master has been written to 1, which is slow.
  - The hold-fall search never fails down to -1 ns, for the same reason: the data edge reaches the master too late to corrupt it. Its hold time is below -1 ns.
  - K's margin comes from hold rise alone.
- **K at ss.** No timing figure exists, because the flop does not capture a 1 with the data 3 ns ahead. The energy bench's D = 1 copy holds 0 V on Q through the measured window. The chain fails at every edge that should pass a 1.
- **Time step.** The energy bench runs with a 5 ps largest step (`energy_max_step_ps` in results.json). A trial at 1 ps was run before the bench was committed and is not kept; it has not been repeated on a committed tree.

## The kit against its own Liberty

The kit's tt Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib`), for sdfxtp_1 at a 0.1 ns CLK slew:

| | Liberty | this study |
|---|---|---|
| CLK internal power, rise + fall | 17.55 + 22.24 = 39.8 fJ | E_vclk + E_vdd = 16.5 fJ |
| CLK pin capacitance x vdd^2 | 1.776 fF x 3.24 V^2 = 5.75 fJ | E_pin = 4.31 fJ (1.33 fF) |
| total | 45.6 fJ | 20.8 fJ |

The Liberty was characterised on the kit's layout with its parasitics; the netlist read here has none. Our candidates have no layout yet, so the ratios above compare schematic with schematic. After layout, our ratio holds only if our parasitics grow in the same proportion as the kit's. C and C36 carry 10 gates on their clock nets against the kit's 12, and K carries 6.

## Projected block ratio (tt)

The block is 16 stage-A flops (sedff) and 16 stage-B flops (sdff) on two met2 clock columns, each column with its own driver. The twin is the same register built from the kit's sedfxtp_1 and sdfxtp_1 with a clock tree. Ratio = ours / twin.

| part | ours (K) | ours (C) | ours (C36) | twin |
|---|---|---|---|---|
| flops | 32 x 9.84 = 314.9 fJ | 32 x 14.62 = 467.7 fJ | 32 x 13.50 = 432.1 fJ | 16 x 20.95 (sedfxtp_1) + 16 x 20.82 (sdfxtp_1) = 668.4 fJ |
| drivers, own energy + input pin | 2 x (36.24 + 5.54) fJ | 2 x (36.55 + 5.54) fJ | 2 x (36.44 + 5.54) fJ | 2 x (35.73 + 5.54) fJ |
| wire, C vdd^2 | 2 x 9.98 fF x 3.24 V^2 | 2 x 9.98 fF x 3.24 V^2 | 2 x 9.98 fF x 3.24 V^2 | 2 x 11.44 fF x 3.24 V^2 |
| total | 463.1 fJ | 616.5 fJ | 580.7 fJ | 825.0 fJ |
| **block ratio** | **0.561** | **0.747** | **0.704** | |
| flops only | 0.471 | 0.700 | 0.646 | |

| assumption | value | source or reason |
|---|---|---|
| our sedff's clock part | equal to our sdff's: E_total of the candidate for both stages | the sedff's enable is a data-side mux, and no sedff exists yet |
| our flop's energy | E_total, worse stored state, 100 ps clock slew | this study. The column driver gives 122 ps (K) and 145 ps (C) into its load |
| column wire per um | 152.8 aF/um: met2 (W 0.14 um) over met1, 133.86 aF/um^2 x 0.14 um + 2 x 67.05 aF/um fringe | Magic's `sky130A.tech`, extract section, metal2->metal1 `defaultoverlap` and `defaultsideoverlap`. Over cells, met1 is the worst plane below |
| column length | 16 x 4.08 um = 65.28 um per column; 2 columns; 9.98 fF each | the 12-track row height, from `tech/grims12t.mk` |
| column driver | the kit's `sky130_fd_sc_hd__clkbuf_4`, simulated on a capacitor of 16 C_pin + the column wire (43.3 fF for K, 51.9 fF for C, 48.6 fF for C36) | clkdrv_4 does not exist. Own energy = its supply's energy less C_load vdd^2, because our flops' pin charge is already in their E_pin. Its input pin costs 5.54 fJ. This study's run, `driver` folder |
| C_pin | E_pin / vdd^2, worse state: K 2.08 fF, C 2.62 fF, C36 2.41 fF, sdfxtp_1 1.33 fF, sedfxtp_1 1.33 fF | this study |
| twin's sedff | 20.95 fJ: of DE = 1 and DE = 0 (hold by recirculation), the smaller worse-state E_total (DE = 1: 20.952, DE = 0: 20.956) | the cheaper twin is the harder comparison for us |
| twin's tree | 2 clkbuf_4 leaves of 16 sinks each, driven from the clock pin, with no root buffer | the same driver count as our 2 columns. A CTS run would usually add a root buffer, which would raise the twin, so leaving it out is conservative for us |
| twin's leaf load | 8 x (1.33 + 1.33) fF + wire = 32.7 fF per leaf; clkbuf_4 gives 96 ps | this study |
| twin's wire | 74.9 um per leaf net, 11.44 fF at the same 152.8 aF/um | placed area 16 x (9.66 + 13.34) um x 2.72 um / 0.70 density = 1430 um^2. Each leaf covers half: 16 sinks on 715 um^2. Steiner estimate 0.7 sqrt(n A). The cell sizes come from the kit's LEF |
| not counted, either side | the wire from the block's clock pin to the two drivers | the same on both sides |

How the ratio moves with the wire figures (each driver's own energy held at its simulated value):

| case | K | C | C36 |
|---|---|---|---|
| as above | 0.561 | 0.747 | 0.704 |
| wire at the tech LEF's met2 figure over substrate, 77.9 aF/um (CPERSQDIST 16.94 aF/um^2, EDGECAPACITANCE 37.76 aF/um), both sides | 0.547 | 0.742 | 0.696 |
| twin's wire halved (37 um per leaf) | 0.588 | 0.782 | 0.737 |
| twin's wire doubled (150 um per leaf) | 0.515 | 0.686 | 0.646 |

C's 0.747 meets the 0.75 gate with 0.003 to spare, less than the uncertainty in the twin's wire alone. C36 keeps the gate in every case of this table (at most 0.737).

## Choice

- **K** meets the ratio at tt (0.473; block 0.561). It does not work at ss: it cannot store or capture a 1 within a half period. At tt its CLK-to-Q rise is 1.74 ns. It fails because of its keeper sizing, not its clock scheme. A first layout of K was drawn before this was found; it was replaced.
- **C** works at both corners. Its hold-race margins are positive (234 ps tt, 366 ps ss), and the chain passes at both. Its block ratio, 0.747, meets the 0.75 gate by 0.003. Its per-flop ratio, 0.702 at tt (0.699 at ss), misses the 0.70 goal by 0.3 %. Its E_pin (8.5 fJ, six gates on CLK) is 58 % of its E_total.
- **C36** trims C's clock load: the five clocked nfets (the clock inverter's, both transmission gates', both feedback gates') go from 0.42 um to 0.36 um, the least the template allows, as the kit's own flops have them. It meets the per-flop goal (0.649 tt, 0.626 ss), the block gate (0.704, at most 0.737 over the wire cases), and keeps positive hold-race margins (230 ps tt, 370 ps ss) with a passing chain at both corners. Its CLK-to-Q is 3 % faster than C's at tt; setup and hold move by under 4 ps.

**Chosen: C36.** It is the only candidate that works at both corners and meets the per-flop goal and the layout gate. Its margin to the block gate is 0.046, more than the twin-wire uncertainty of the table above except in the "halved" case (0.033 left). These are schematic figures; the block ratio after layout is the clock-load study's (`clockload` bench, not built yet).

**After layout.** `doc/study/flop-layout.md` measures our flops against the kit's with every flop from `signoff extract`, each CLK driven by clkbuf_1, and gives the figures and the run. The first layout of grims12t_sdff_1, 22 sites with a met1 CLK line across the cell, took 0.705 of sdfxtp_1's clock energy at tt there, and its CLK pin was 5.76 fF against 2.41 fF in the schematic (the run at git commit 820d077). On the shared flop core, grims12t_sdff_1 (19 sites) takes 0.483 of sdfxtp_1 and grims12t_sedff_1 (22 sites) 0.399 of sedfxtp_1 at tt, with CLK pins of 3.64 and 3.65 fF (`python3 -m grims.study.flop_layout --jobs 2` at git commit 6fb1262).

## Inputs on gates (candidate G)

The template asks that every input pin reach transistor gates only. In C36, D and SI enter the scan mux's transmission gates, so each pin sees a diffusion junction and, through whichever gate SE opens, the mux node x and the input inverter's gates. The pin's capacitance then depends on the state of SE and of the other data input, which one Liberty pin capacitance cannot describe. `signoff/pending` carries this as `grims:template:sdff_1_inputs_on_gates`.

G (`sdff_gated` in `cells/grims12t_sdff_1/candidates/sdff_gated.spice`) keeps C36's clock inverter, master, slave and output stage. An AOI22, xb = !(D seb + SI SE), takes the place of the mux and its inverter, so D, SI and SE reach gates only. The clock nets carry the same gates as C36's (CLK 6, ckb 4), and `grims.clocknet` finds the same single clock inverter. The AOI22 does in one stage what C36 does in two, but it pulls xb low through two nfets in series (W 0.42 um) and high through two hvt pfets in series (W 0.64 um).

The figures come from the run of "The run" (`python3 -m grims.study.flopclock --jobs 3` at commit 0ebd93f, 2026-12-20 23:00 UTC). Energies are in fJ per cycle and times in ps. "rise" and "fall" name the data edge, as in "Figures".

| corner | flop | E_total worse | ratio to kit | CLK-to-Q rise / fall | setup rise / fall | hold rise / fall | hold-race margin | chain |
|---|---|---|---|---|---|---|---|---|
| tt | G | 13.50 | **0.648** | 187.5 / 147.1 | 105.5 / 209.0 | -61.5 / -140.1 | **208.6** | pass |
| tt | C36 | 13.50 | 0.649 | 187.6 / 147.2 | 118.7 / 186.0 | -83.0 / -129.4 | 230.2 | pass |
| tt | kit | 20.82 | 1 | 236.6 / 203.8 | 76.7 / 149.9 | -62.5 / -103.0 | 266.3 | pass |
| ss | G | 10.08 | **0.626** | 302.5 / 245.6 | 167.0 / 286.1 | -85.9 / -226.1 | **331.5** | pass |
| ss | C36 | 10.08 | 0.626 | 302.6 / 245.7 | 188.0 / 258.8 | -124.5 / -209.0 | 370.3 | pass |
| ss | kit | 16.10 | 1 | 375.5 / 324.9 | 138.2 / 222.2 | -106.9 / -124.5 | 431.8 | pass |

The clock side is unchanged. G's E_total is within 0.01 fJ of C36's at both corners, its CLK-to-Q within 0.1 ps, and its projected block ratio at tt is 0.704 (580.6 fJ against the twin's 825.0 fJ), as C36's.

The input side moves the data edges. A rising D now reaches the master sooner. Setup rise falls by 13.2 ps (tt) and 21.0 ps (ss), and hold rise grows by 21.5 ps (tt) and 38.6 ps (ss). Because a falling D must pull xb up through the two series pfets, setup fall grows by 23.0 ps (tt) and 27.3 ps (ss), and hold fall shrinks by 10.7 ps and 17.1 ps. Hold rise sets G's hold-race margin at both corners.

G keeps a positive hold-race margin at both corners, 208.6 ps at tt and 331.5 ps at ss, about 10 % below C36's 230.2 ps and 370.3 ps, and its shift chain passes at both. Its worse setup, with D falling, is 209.0 ps at tt and 286.1 ps at ss, longer than C36's by 23.0 ps (12 %) and 27.3 ps (11 %). These are schematic figures like the rest of the page. G is the circuit of the redrawn grims12t_sdff_1, whose figures after layout are in `doc/study/flop-layout.md`. The layout draws IMP and ISP at 0.42 um instead of 0.64 um and FSN1 at 0.36 um (`special_nfet_01v8`) instead of 0.42 um, to fit its tiers (`tech/template.md`); the schematic `cells/grims12t_sdff_1/grims12t_sdff_1.sch` has the same sizes, and the candidate file keeps the sizes simulated here.

## Scan-enable flop (sedff_1)

grims12t_sedff_1 is grims12t_sdff_1 as drawn (candidate G with IMP and ISP at 0.42 um and FSN1 at 0.36 um) with a wider input gate. An AOI222, xb = !(SE SI + seb DE D + seb deb Q), takes the place of G's AOI22, and a second inverter gives deb = !DE. Q is fed back from the output pin to the AOI222, so with DE low the flop writes its own value back at every clock edge. The clock is never gated, and the clock nets carry G's gates (CLK 6, ckb 4, one clock inverter found by `grims.clocknet`).

The study simulates the schematic as candidate E (`sedff_gated`, `cells/grims12t_sedff_1/candidates/sedff_gated.spice`) against the kit's `sky130_fd_sc_hd__sedfxtp_1`. The chains below use grims12t_sdff_1 as drawn (`sdff_drawn`, `cells/grims12t_sdff_1/candidates/sdff_drawn.spice`). Both files are the xschem netlists, with the path comment dropped and the subcircuit renamed. Write them again whenever a schematic changes:

    scripts/netlist.sh grims12t_sedff_1 build/netlist
    { echo '* grims12t_sedff_1 as drawn: scripts/netlist.sh output, .subckt renamed sedff_gated'
      sed -e '/^\*\* sch_path:/d' -e 's/^\.subckt grims12t_sedff_1 /.subckt sedff_gated /' build/netlist/grims12t_sedff_1.spice
    } > cells/grims12t_sedff_1/candidates/sedff_gated.spice
    scripts/netlist.sh grims12t_sdff_1 build/netlist
    { echo '* grims12t_sdff_1 as drawn: scripts/netlist.sh output, .subckt renamed sdff_drawn'
      sed -e '/^\*\* sch_path:/d' -e 's/^\.subckt grims12t_sdff_1 /.subckt sdff_drawn /' build/netlist/grims12t_sdff_1.spice
    } > cells/grims12t_sdff_1/candidates/sdff_drawn.spice

### The run

| | |
|---|---|
| command | `python3 -m grims.study.flopclock --jobs 3 --flop E --flop sedff --flop G_drawn` (exit status 0) |
| date | 2026-12-21 09:56 UTC |
| git commit | 6fb1262, clean tree |
| wall time | 755 s, 3 ngspice processes at once, on a shared machine |

Models, input edges and outputs are those of "The run". The benches added for E are part of `grims.study.flopclock` and run whenever E is selected.

### Method

E and sedfxtp_1 go through G's benches with DE high and SE low, with these differences:
- **Energy.** The bench stores D = 0 and D = 1, each once with DE high and once with DE dropped low during the settling cycles, so that the measured cycles hold the value by recirculation. E_total worse is the largest of the four.
- **Recirculation.** One copy loads 0 and another loads 1 with DE high at the first clock edge. DE then falls, and for 24 cycles (10 ns period, SE low) D changes at every rising clock edge, at the same 50 % time, so that D moves while the master closes. From DE's fall to the end, Q must stay within 10 % of vdd of its rail, and Q must hold the loaded value when DE falls. The bench refuses fewer than 20 cycles.
- **Scan chains.** Two flops, Q1 into SI2, with SE high and DE high, in both orders: E then sdff_1, and sdff_1 then E. SI1 runs 0, 1, 0, 1, 0 as in G's chain. D1 carries the opposite of SI1 and D2 carries SI1, the opposite of the value the second flop must take, so a flop that takes D in place of SI fails. The checks are G's (both flops, end of each high phase and of each cycle, 4 edges).
- **Setup and hold of DE** (tt only). D is the old value at the first edge and the new one from mid low phase. A rising DE is dropped 2.5 ns after the first edge and rises at the tested offset. A falling DE is high from the start and falls at the offset. Each search is G's bisection (the same window, steps and 10 % push-out against D's nominal CLK-to-Q). Setup searches need the flop to see DE's new level, and hold searches its old level. When DE low is the level to be seen, there is no Q edge to time, so the point passes only if Q stays within 10 % of vdd of its rail from the clock edge to the end of the cycle (design review C2). Each search runs with D capturing 1 and with D capturing 0, and the table gives the larger time.

### Figures

Energies are in fJ per cycle and times in ps. "ratio" is E_total worse over sedfxtp_1's at the same corner. The run of sdff_1 as drawn has no kit flop, so its row has no ratio. "rise" and "fall" name the data edge, as in "Figures".

| corner | flop | E_total worse (DE = 1 / DE = 0) | ratio to kit | CLK-to-Q rise / fall | setup rise / fall | hold rise / fall | hold-race margin | chain of like flops |
|---|---|---|---|---|---|---|---|---|
| tt | E | 13.49 (13.49 / 13.49) | **0.644** | 197.6 / 172.9 | 184.6 / 322.8 | -108.9 / -176.8 | **281.8** | pass |
| tt | sedfxtp_1 | 20.96 (20.95 / 20.96) | 1 | 214.7 / 295.4 | 134.3 / 268.1 | -118.7 / -223.1 | 333.3 | pass |
| tt | sdff_1 as drawn | 13.50 | - | 192.6 / 170.1 | 119.6 / 196.8 | -61.5 / -123.5 | 231.6 | pass |
| ss | E | 10.07 (10.07 / 10.07) | **0.618** | 321.5 / 296.0 | 312.5 / 462.4 | -164.1 / -309.1 | **460.0** | pass |
| ss | sedfxtp_1 | 16.30 (16.30 / 16.30) | 1 | 355.8 / 491.1 | 237.8 / 432.1 | -208.0 / -347.2 | 563.8 | pass |
| ss | sdff_1 as drawn | 10.07 | - | 314.5 / 290.9 | 195.8 / 265.6 | -85.9 / -208.5 | 376.9 | pass |

E's clock energy is sdff_1's to within 0.01 fJ at both corners, and it does not depend on DE (at most 0.002 fJ apart), because the enable acts on the data side only. Against sedfxtp_1 it takes 0.644 at tt and 0.618 at ss. The projection of "Projected block ratio (tt)" took our sedff's clock energy equal to our sdff's, and E confirms this at schematic level.

Recirculation, DE and SE low, D toggling at every rising clock edge:

| corner | cycles | largest disturbance, Q = 0 | largest disturbance, Q = 1 | limit (10 % of vdd) | result |
|---|---|---|---|---|---|
| tt | 24 | 3.5 mV | 7.0 mV | 180 mV | pass |
| ss | 24 | 3.7 mV | 6.3 mV | 160 mV | pass |

Both scan chains (E to sdff_1 and sdff_1 to E, through SI with SE high) shift correctly at tt and at ss.

Setup and hold of DE at tt, the larger of the D = 1 and D = 0 searches (the other in parentheses). "rise" and "fall" name the DE edge.

| | rise | fall |
|---|---|---|
| setup | 280.3 (166.5 with D = 1) | 236.8 (170.9 with D = 0) |
| hold | -144.5 (-247.6 with D = 0) | -156.2 (-206.5 with D = 1) |

These are rough figures for the Liberty's DE arcs, at one slew pair and 5 fF. The Liberty's DE constraints come from the characteriser (`doc/characteriser.md`).

### What the figures mean for the layout

The clock side needs nothing new. E's clock energy and CLK pin are sdff_1's, so E can be drawn on the shared flop core as it stands.

The cost is on the data side. Against sdff_1 as drawn, E's setup grows by 65.0 ps for a rising D and by 126.0 ps for a falling D at tt (116.7 ps and 196.8 ps at ss), because D now reaches xb through three series devices in each network (seb, DE and D nfets; SE or SI, D or DE, and deb or Q pfets) where G has two. E's worse setup, 322.8 ps at tt and 462.4 ps at ss, is longer than sedfxtp_1's (268.1 ps and 432.1 ps). In the layout, keep the inner junctions of the AOI222 stacks (b, c, g on the nfet row; e, f on the pfet row) in shared, uncontacted diffusion where the order allows, and keep xb's wire to the master transmission gate short, because these are the nodes that set D's setup time. Wider AOI222 devices would shorten it, but they would load D, DE and Q and the 20-site bar; no size is changed here.

Q now drives two more gates (MAQN 0.42 um, MAQP 0.64 um). This adds 5.0 ps (rise) and 2.8 ps (fall) to CLK-to-Q at tt. The Q feedback wire to the AOI222 adds a little more after layout, and it should be routed to stay short.

The hold-race margin is positive at both corners, 281.8 ps at tt and 460.0 ps at ss, and larger than sdff_1's. A D edge after the clock edge also takes longer through the three-device stacks, so E's hold times are 47 ps to 53 ps more negative at tt. The margin uses D's hold times, as for G. The scan path itself (SI into a flop fed by the other) is covered by the two chains, which pass at both corners.

Recirculation disturbs Q by at most 7.0 mV, about 4 % of its 10 % limit. After layout this margin leaves room for coupling from D and DE wires into xb and Q, so no keeper or resizing is needed.

The first netlist of this schematic named an inner node of the AOI222 nfet stack `d`. SPICE reads node names without case, so that node was pin D, and E could not store a 0. With `python3 -m grims.study.flopclock --jobs 2 --flop E --corner ss_100C_1v60` at git commit 7096b23 (2026-12-21 00:33 UTC, a clean tree), the recirculation bench found Q 1650.4 mV (Q = 0) and 1604.1 mV (Q = 1) from its rail, the chain of like flops failed, and only the two scan chains passed. `scripts/sedff_sch.py` now names the node `g` (commit 13bfc7f). No internal net of a schematic may share a pin's name.

## Reproducing

    python3 -m grims.char.waveform          # if build/char/waveform.json is missing
    python3 -m grims.study.flopclock        # every flop; --jobs N, --corner NAME, --flop KEY (repeatable)
    python3 -m pytest tests/test_clocknet.py tests/test_flopclock.py

Tests:
- `tests/test_clocknet.py` covers the rewrite on `tests/cases/clocknet/`: the kit's style with two inverters, ours with one, either device order, a hierarchical netlist, a clocked tristate whose nfet source is not on ground (not counted), and a netlist with no clock inverter (refused). It also covers the kit's flop, read in place.
- `tests/test_flopclock.py` covers:
  - the bisection on synthetic pass functions: a known edge found within one 0.49 ps step in both directions, and never-fails and always-fails as "none in window";
  - the edge shape;
  - energy parsing, which refuses failed, garbled, missing or mis-windowed measures;
  - the scan-enable checks: the hold-race verdict (a margin just above and just below zero, bounds, a missing or garbled margin), a held Q just under and just over 10 % of vdd, a Q held only half a cycle, recirculation and chain levels just past their limits, at least 20 recirculated cycles, and missing or garbled measures, which are refused;
  - the scan chain's deck, which must feed each D the opposite of the value its flop must take;
  - two faulty netlists in `tests/cases/flopclock/` run in ngspice at tt: `sedff_d_joined.spice` (the first netlist, its node d joined to D) must fail recirculation, and `sedff_scan_swapped.spice` (D and SI exchanged on the AOI222) must fail the scan chain that E passes;
  - the energy bench on `inv_cap.spice`. A hand calculation gives: 20 fF on the clock inverter's output gives E_vclk = 64.8 fJ; 10 fF on CLK plus the inverter's gates (2 W L Cox = 1.05 fF) gives E_pin = 35.8 fJ. The bench must agree within 5 %. At de78de5 (`flopclock.run_energy` on the case, tt, in a clean clone) it measured 66.8 fJ and 36.0 fJ in both stored states.
