Design review findings
======================

Each finding of the design reviews of Grims is a row below, with the case that fails without its fix, how serious it is, the fix (or why there is none), and the test or run that covers it. Rows R1 to R8 come from the first review of the library and datapath design. C1 and C2 are cases from a second reading of the clock-energy measure and the scan-enable flop's constraints. D1 to D5 come from the review of the flop-layout rules that followed the first flop's layout. T1 was found when the scan-enable flop and the fill cell joined the library.

A row stays "open" until the test or run in its fifth column exists and passes. The part of the roadmap (``doc/roadmap.md``) that will close an open row is named in that column. An open row that sign-off can see is also a row of ``signoff/pending``.

Severity: *high* means a cell, a view or a figure of the specification is wrong without the fix; *medium* means a budget or a check is wrong, and a later step would find it late; *none* means the finding was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R1
     - ``xschem -n -s -q -x`` writes the top level of a cell as comments (``**.subckt inv ...``) with bare devices, so extraction and LVS find no cell and no port order.
     - high
     - ``scripts/netlist.sh`` runs xschem with ``--tcl 'set lvs_netlist 1; set undo_type memory'`` and a ``.xschem`` folder in HOME.
     - ``tests/test_netlists.py``: every cell netlist opens with ``.subckt CELL`` and the symbol's port order; the case ``tests/cases/r1_no_lvs_netlist`` is refused.
     - closed
   * - R2
     - An nfet drawn at W = 0.36 um is extracted by Magic as ``sky130_fd_pr__special_nfet_01v8``, and the combined models have no ``nfet_01v8`` bin under 0.42 um, so a flop drawn from ``nfet_01v8`` at that width fails LVS and every simulation.
     - high
     - An nfet under 0.42 um is placed as ``special_nfet_01v8`` (``model=special_nfet_01v8`` on its instance).
     - ``tests/test_netlists.py``: a 0.36 um device netlists as ``special_nfet_01v8`` and simulates with ``libs.tech/combined``; an ``nfet_01v8`` under 0.42 um in a schematic is flagged (0.415 um flagged, 0.42 um not). grims12t_sdff_1's clocked nfets use it and pass LVS.
     - closed
   * - R3
     - The first CI budget summed to 87 minutes on 2 cores, with no row for installing or testing, the study benches run twice, the twin's block sign-off in CI and 7 x 7 constraint tables.
     - medium
     - Budget set for 2 cores at 52 minutes: benches run once inside ``signoff run``, 3 x 3 constraint tables, a 4-cycle clock bench, the twin's block sign-off outside CI until it fits.
     - ``doc/ci-budget.md``: the full ``.ci/run`` on a clean clone, on all cores and under ``taskset -c 0,1``, step by step, re-timed whenever a step changes.
     - closed for the steps built so far
   * - R4
     - The IRSIM template's ndynl is the resistance of the simulated 1.0 um device, so R = ndynl L / W is 6.7 times low; the estimate covered the output stage while the simulation ran through both stages (-26 % to -38 % at four slices); the template's ``.lib`` path does not exist on this kit; nstat and pstat come out negative at driver sizes (tt: -32 and -604 ohm at W 4 / 8 um, C 50 fF); a plain bar-stripping sed leaves bars.
     - high
     - Run the template at the kit's reference point (W 1.0 um, L 0.15 um, C 250 fF), scale R = R_ref (W_ref / L_ref) (L / W), estimate both stages, fill the ``.lib`` line and TEMPERATURE, report nstat and pstat with their sign, strip bars with ``sed -E 's/^\| ?//; s/ ?\|$//'``.
     - Column driver and driver model: the reference point against the kit's ``.prm`` figure within 10 %, the scaling against a direct simulation at another W, the negative case reported as negative, a template with a bar left refused.
     - open (``grims:study:driver_model``)
   * - R5
     - A flop's clock energy is mostly inside the cell (the kit's sdfxtp_1: about 40 fJ of CLK internal energy against 5.8 fJ on its pin), so a cross-check band of 1 to 3 times C_clk V\ :sup:`2` fails on correct circuits; with data toggling, capture and Q-load energy common to both versions was counted.
     - high
     - E_clk is the energy of a separate clock supply that powers every inverter on a clock net, found by topology; three cross-checks at one point: all-supply idle energy (15 %), C V\ :sup:`2` of global and local clock nets (25 %), each version's Liberty (25 %).
     - ``grims/clocknet.py`` and ``tests/test_clocknet.py`` (two-inverter register, one-inverter register, either device order, a netlist with no clock inverter refused); the flop study's energy bench against a hand calculation within 5 % (``tests/test_flopclock.py``). The block's three cross-checks: twin and clock load.
     - open (``grims:study:clockload``)
   * - R6
     - With kit-like flops the 20 % clock-energy cut is out of reach: 32 kit flops spend about 1,420 fJ per cycle inside the cells against 184 fJ on their pins, and shorter wiring alone gives a ratio near 0.93.
     - high
     - Flops designed for low clock energy (one CLK pin, at most one local clock inverter, the fewest clocked devices), with a schematic estimate against the kit's cells before layout, and layout only at a projected block ratio of 0.75 or less.
     - ``doc/study/flop-clock.md`` (``python3 -m grims.study.flopclock``): candidate C36 at a projected block ratio of 0.704. The spec rows on the built block: twin and clock load.
     - open (``grims:study:clockload``)
   * - R7
     - The first step held the template, two cells, the whole characteriser, the Liberty writer, CI and a place-and-route flow; the Verilog views came long after sign-off's logic check needs them; the control block was due before the cells that it must use.
     - medium
     - One deliverable per roadmap step; Verilog comes with the characteriser; the routed block grows with every row cell.
     - Every step's closing run of ``.ci/run`` on a clean clone; the control block exists from the first cell on; ``grims/verilog.py`` writes the Verilog from the Liberty.
     - closed
   * - R8
     - A 150 ps column-slew row names no corner, so it binds at ss too, where a kit clkbuf_4 on about 51 fF gives about 0.26 ns; meeting it would cost clock energy.
     - medium
     - No slew row: the far-end slew is reported at tt and ss by the ``column`` bench.
     - The ``column`` bench's printed slews (column driver and driver model; datapath).
     - open (``grims:block:capreg16``)
   * - C1
     - E_clk taken from the clock inverters' supply alone hides the energy of a clocked gate that recharges a node from VDD (data = 1); the 15 % cross-check then lets a true ratio of 0.94 pass as 0.80, and the toggle ratio has no check.
     - high
     - Idle energy from all supplies and the CLK source, less leakage, with all-0 and all-1 data, the worse taken; the toggle energy adds the clock-caused part outside the clock supply.
     - The flop study applies the rule per flop (VDD gave under 0.01 fJ per cycle in those netlists). The ``clockload`` bench with the same rule: twin and clock load.
     - open (``grims:study:clockload``)
   * - C2
     - DE-fall setup and DE-rise hold of the scan-enable flop have no Q edge, so a 10 % CLK-to-Q push-out has no reference, and passing every point where Q does not cross half supply accepts points with a large glitch.
     - high
     - For these two arcs a point passes only if Q's disturbance stays below 10 % of the supply and Q holds its old value to the end of the clock cycle.
     - ``tests/test_char_flop.py`` on the behavioural outputs of ``tests/cases/char/no_edge_q.cir``: a glitch of 10.5 % of the supply fails and one of 9.5 % passes, held high or low; a level held only half a cycle fails; a run that ends before the cycle, a missing ``@held`` line and a garbled one are refused though ngspice reads the step as passed. The plan of grims12t_sedff_1 applies the rule to exactly these two tables.
     - closed
   * - D1
     - Magic's GDS output grows HVTP 0.18 um around every hvt pfet and bridges gaps under 0.38 um, so a clocked pfet_01v8 drawn at contacted pitch beside an hvt pfet is written under HVTP. Magic's own DRC is silent (its hvtp.4 rule names pfethvt, not scpfethvt), and only sign-off's GDS-based LVS sees the device as hvt.
     - high
     - Every pfet_01v8 channel at least 0.36 um from every pfet_01v8_hvt channel, and never in one uncontacted diffusion with one; each flop's HVTP outline recorded in ``tech/template.md``.
     - Sign-off's LVS of each cell's GDS. grims12t_sdff_1 and grims12t_sedff_1, both on the flop core, pass it; their HVTP outline is in ``tech/template.md`` ("Flop core"), with the master's hvt and clocked feedback pfets 0.37 um apart in one contacted diffusion. The column driver is drawn to the same rule when it is built.
     - closed for grims12t_sdff_1 and grims12t_sedff_1; open for grims12t_clkdrv_4
   * - D2
     - The ff corner adds a third ngspice session that cannot be split: on 2 cores two sessions run side by side and the third after them, about 16 to 19 minutes of characterisation with both flops, and the whole run nears 60 minutes.
     - medium
     - ff joins CI only once a 2-core run with it fits the budget; until then it is a make target and a pending row. Constraint searches start from the neighbouring table point's result at the same resolution.
     - ``doc/ci-budget.md``, re-timed on 2 cores at every step that changes characterisation. The searches now start from earlier results (``doc/characteriser.md``), which cut sdff_1's constraint transients by about 40 % with every table value unchanged, but both flops still take about 20 minutes a corner against the 8-minute target. The ff corner: datasheets and the ff corner.
     - open (``grims:corner:ff``, ``grims:budget:characterisation``)
   * - D3
     - The ``clockload`` bench prints ``energy_idle_ratio`` while the locked spec row is named ``clock_energy_idle_ratio``, so the row would never find its figure.
     - none
     - None: the finding is wrong. A spec row's name is not its figure; the locked rows read ``figure = "clockload.energy_idle_ratio"`` (and likewise every clock-load row), which are the bench's names.
     - The ``clockload`` spec rows once the bench exists (twin and clock load).
     - open
   * - D4
     - A flop's short met1 jumper is legal under "no full-height met1" yet blocks a tiler route on that track, and an LVS short in the datapath follows; two mcons one track apart are 0.17 um apart (mcon.2: 0.19 um), so adjacent access points cannot both be used.
     - high
     - Every signal pin offers access points on non-adjacent tracks; every cell's LEF OBS shows all its met1; the datapath's horizontal wires run where no cell has met1, or on met3.
     - ``python3 -m grims.pins`` and ``tests/test_pins.py`` on the committed LEFs: every signal pin has two legal mcon points not one y track apart, CLK has three on one x track pairwise two tracks apart, a point is legal only with its met1 pad clear of every other net's met1, and no met1 spans signal tracks 1 to 10. Sign-off's ``lef`` check covers "all metal under a PIN or OBS". The tiler's wires against the LEF OBS: datapath.
     - closed for the cells; open for the tiler (datapath)
   * - D5
     - The flop's clock energy was quoted with the driver's own energy, barred without it and reported from the Liberty, three different measures; by the barred measure the old bar asked about 8 % of sdff_1 and nothing of sedff_1, and the toggling figure was mostly the data's own switching.
     - medium
     - One measure on both sides (both flops from ``signoff extract``, the flop's own supply plus the CLK pin's charge times vdd, less leakage, worse stored state); bars at 0.60 of sdfxtp_1 (goal 0.55) and 0.52 of sedfxtp_1 (goal 0.47) at tt with data held; the toggling figure split into the clock's part and the data's own switching.
     - ``doc/study/flop-layout.md`` (``grims/study/flop_layout.py``): grims12t_sdff_1 and sdfxtp_1 both from ``signoff extract``, CLK from a kit clkbuf_1, the driver's energy beside, the toggling figure split; at tt sdff_1 is at 0.483 of sdfxtp_1 and sedff_1 at 0.399 of sedfxtp_1 (the worse of DE = 1 and DE = 0 on both sides).
     - closed
   * - T1
     - Implants and hvtp stopped at the rails, and the tap carried the opposite implant (p+ at VGND, n+ at VPWR) and no hvtp. Where the rows mirrored about a rail present different layers on either side of one x, a diagonal neighbour meets the cell corner to corner or through a neck under 0.38 um (nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1, hvtp.2). Sign-off's abutment array met it once the cell list grew, and the control block met it where two taps used as filler stood diagonally across VGND; a flop whose hvtp left a gap at the top rail met a shifted copy of itself.
     - high
     - Every cell's nsdm and psdm pass the rail by 0.19 (as the kit's cells do), the tap carries the logic cells' implant for 0.19 on each side of each rail and the logic cells' hvtp band, the flops' hvtp is full-width at the top rail, and the control block fills its gaps with grims12t_fill_1 rather than the tap.
     - Sign-off's ``abutment`` array and ``routed`` (the control block's DRC), with grims12t_fill_1 and grims12t_sedff_1 in the library; ``tech/template.md`` ("Wells and implants", "Tap cell", "HVTP outline and the clocked pfets").
     - closed
   * - T2
     - The flops' clock inverter pfet was pfet_01v8_hvt, against the clock-path device rule.
     - high
     - pfet_01v8, in a closed hole of the top HVTP band.
     - ``grims.study.clockdevices``: spec rows ``*_clock_other_flavour``, at most 0.
     - closed
