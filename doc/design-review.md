# Design review: findings and what covers them

The findings of the plan's first design review (R1 to R8) and of the second review (issue "Cases from a second review of the plan": C1, C2), each with the test or run of this project that covers it, or "not built yet" with its place in the plan's order of work (section 13: 1 template and first cells, 2 characteriser, 3 sdff_1, 4 sedff_1, 5 clkdrv_4, 6 other row cells and control block, 7 datapath, 8 twin and clock load, 9 datasheets and ff).

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | xschem writes no `.subckt` unless `lvs_netlist` is set | `scripts/netlist.sh` sets it; `tests/test_netlists.py`: every cell netlist opens with `.subckt CELL` in the symbol's port order; the case `tests/cases/r1_no_lvs_netlist` is refused | covered |
| R2 | an nfet under 0.42 um is `special_nfet_01v8` | `tests/test_netlists.py`: a 0.36 um device netlists as `sky130_fd_pr__special_nfet_01v8` and simulates with `libs.tech/combined`; an `nfet_01v8` under 0.42 um is flagged (W = 0.415 flagged, 0.42 not) | covered; no cell of this issue has such a device |
| R3 | the CI budget did not add up | `doc/ci-budget.md`: full `.ci/run` on a clean clone, all cores and `taskset -c 0,1`, step by step, with characterisation per corner (order 2) | covered for the steps built so far |
| R4 | driver model: W/L scaling, unlike delays, `.lib` path, negative nstat/pstat, table bars | not built yet (order 5) | open, `grims:study:driver_model` |
| R5 | clock-energy cross-check band | the netlist rewrite (`grims/clocknet.py`) and its tests (`tests/test_clocknet.py`: two-inverter register, one-inverter register, none on the clock refused, an nfet source off ground not counted); the clock energy against a hand calculation within 5 % (`tests/test_flopclock.py`, 20 fF on the clock inverter, 10 fF on CLK) (order 3). The block's three cross-checks: not built yet (order 8) | partly covered; open, `grims:study:clockload` |
| R6 | the 20 % cut needs low-clock-energy flops | the paper estimate `doc/study/flop-clock.md` (`python3 -m grims.study.flopclock`, 2026-12-20): candidate C36 at 0.649 of sdfxtp_1 per flop (tt), projected block ratio 0.704, positive hold-race margins at tt and ss; the spec rows on the built block: not built yet (order 8) | estimate covered; open, `grims:study:clockload` |
| R7 | issues too large; Verilog and routed block out of order | each issue's closing `.ci/run` on a clean clone; the control block exists from the first cell on; Verilog comes from the Liberty with the characteriser (`grims/verilog.py`, order 2), and signoff's logic check runs on it | covered for orders 1 and 2 |
| R8 | a column-slew row would bind at ss | not built yet (the `column` bench, order 7) | open, `grims:block:capreg16` |
| C1 | E_clk counts only the clock inverters' supply, so a flop whose clocked complex gate recharges a node from VDD (data = 1) hides clock energy; the 15 % cross-check lets a true ratio of 0.94 pass as 0.80, and the toggle ratio has no check | the paper estimate (order 3) uses the rule: idle energy from all supplies and the CLK source (as the charge its pin draws times vdd) less leakage, with D = 0 and D = 1, the worse taken; VCLK alone is reported beside it. In its run VDD gave under 0.01 fJ per cycle for every flop, so the effect does not show in these three netlists. The block's clockload bench: not built yet (order 8), with the same rule and the VDD part added to the toggle energy | partly covered; open, `grims:study:clockload` |
| C2 | sedff DE-fall setup and DE-rise hold: the correct result is no Q edge, so a 10 % CLK-to-Q push-out has no reference; passing any point where Q does not cross half supply accepts points with a large glitch | not built yet (order 4). The rule for the characteriser: for these two arcs a point passes only if Q's disturbance stays below 10 % of supply and Q holds its old value to the end of the clock cycle. Nothing simulated: no sedff exists yet | open, `grims:char:de_constraints` |
