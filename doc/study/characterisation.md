# Characterisation: how the input edge and the pin capacitance were chosen

The lab study (`doc/study/lab.md`) compares the middle stage of an inverter cascade with the Liberty lookup at the same input slew and load, within 5 % (the characteriser's issue). Two choices of the characteriser decide that comparison. Each was tried on the working tree of 2026-12-20 (after commit a869a86, uncommitted) by `signoff run signoff/grims12t.toml --only spec,arcs,liberty,logic`, tt and ss, and by ngspice runs of the cascade with one part swapped at a time (ideal source or real driver into the middle stage; real next stage or a grounded capacitor as its load), at tt.

| input edge | input pin capacitance | T_HL error, tt / ss | T_LH error, tt / ss | power error, tt / ss |
|---|---|---|---|---|
| middle stage's rising output | charge over the whole edge, over the swing | 9.5 % / 9.8 % | 13.0 % / 11.5 % | 1.1 % at the worse corner |
| middle stage's rising output | rise/fall: charge to the 50 % crossing over half the swing | 1.9 % / 3.0 % | 8.7 % / 7.1 % | 7.8 % / 7.8 % |
| mean of the rising and falling outputs | rise/fall as above; `capacitance`: charge over the whole edge | 1.4 % / 0.8 % | 4.6 % / 2.3 % | 0.3 % / 0.1 % |

What the swaps showed (tt, middle stage, ngspice):

| case | T_HL | T_LH |
|---|---|---|
| real driver, real next stage (the cascade) | 32.1 ps | 45.5 ps |
| ideal source with the rising-edge shape, real next stage | 33.1 ps | 49.5 ps |
| ideal source, grounded 2.45 fF (the whole-edge pin capacitance) | 35.7 ps | 51.7 ps |
| ideal source, the grounded capacitor that gives the same delay as the real next stage | 1.95 fF | 2.17 fF |

- The next stage loads its driver less than its whole-edge charge says: the Miller charge through its gate-drain capacitance comes after the driver's 50 % crossing. The charge up to the pin's own 50 % crossing gives 1.96 fF (fall) and 2.21 fF (rise), close to the 1.95 fF and 2.17 fF that reproduce the cascade. So `rise_capacitance` and `fall_capacitance` are that charge; signoff's arcs check compares pin capacitance with charge over swing within a factor of 1.35, and these lie within it.
- The supply of a driver gives the whole-edge charge, so `capacitance`, which the power sum uses, stays the charge over the whole edge.
- signoff drives every input with one shape, a falling edge being the mirror of the rising one. A real falling output is more symmetric than a real rising one, whose tail is long; the mirrored rising shape made a falling input edge 4 ps slower in effect. The mean of the two normalised shapes halves that error for either edge.

## Flops: how constraints are searched

Setup, hold and minimum pulse width are found by bisection, 12 steps per point, a point passing when the flop stores the right level with CLK-to-Q at most 110 % of its nominal (`grims/char/flop.py`, `grims/char/bisect.py`). The plan runs a table's nine points as parallel copies of the cell in one transient. The characteriser runs them as one-copy transients in sequence instead, still in the corner's one ngspice process: ngspice's time step serves every copy at once, so each copy's edges add time points to all the others. On candidate K at tt (a scratch run while the flop support was written, 2026-12-20, not committed), one step of the nine points took 3.4 s as nine copies in one transient and 0.95 s as nine one-copy transients. The combinational tables keep the parallel copies, where all copies share the same edge times.

A select pin (SE) and the clock's pulse widths are searched with the flop storing either level, and the table keeps the worse, as signoff's arcs check re-simulates them. Leakage is taken after a clocked preamble and a 1 ms quiet tail: the node inside a clocked feedback stack is kicked below ground by the last edge and takes microseconds to settle, so a short run reads 1.5 nA where the settled state leaks 20.5 pA (the same scratch run, candidate C at tt).

Run time per corner with grims12t_sdff_1 (inv_1, tap_1 and sdff_1 in one session): see `doc/ci-budget.md`.
