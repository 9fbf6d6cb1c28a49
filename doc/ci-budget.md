# CI budget

The specification allows 60 minutes for `.ci/run`; the plan's targets (section 11) are for 2 cores. Each column is one full `.ci/run` on a clean clone with an empty HOME, timed by the step lines that `.ci/run` prints (whole seconds) and by `time` around it. All runs on 2026-12-20.

| step | target, 2 cores | e6ab071, 8 cores | e6ab071, `taskset -c 0,1` | 294fcb6, 8 cores | 294fcb6, `taskset -c 0,1` | c40c259, 8 cores | c40c259, `taskset -c 0,1` |
|---|---|---|---|---|---|---|---|
| cells | | inv_1, tap_1 | inv_1, tap_1 | inv_1, tap_1 | inv_1, tap_1 | inv_1, tap_1, sdff_1 | inv_1, tap_1, sdff_1 |
| make deps (installed: a check only) | 1 min | 1 s | 1 s | 1 s | 1 s | 1 s | 1 s |
| build: netlists, layouts, GDS, LEF, control block, extraction, characterisation, Liberty, Verilog | 3 min (cells) + 3 min (control block) + 10 min (characterisation) | 4 s | 3 s | 51 s | 56 s | 606 s | 678 s |
| of which characterisation, tt and ss sessions in parallel | 10 min | not built | not built | tt 31.1 s, ss 35.4 s | tt 35.4 s, ss 36.8 s | tt 581 s, ss 555 s | tt 644 s, ss 644 s (**over**) |
| datapath tiling, twin ORFS run | 6 min | not built yet | not built yet | not built yet | not built yet | not built yet | not built yet |
| signoff run, whole, library configuration (with its benches and faults) | 25 min | 12 s | 21 s | 14 s | 24 s | 55 s | 125 s |
| make test (pytest) | 4 min | 17 s | 13 s | 36 s | 29 s | 87 s | 81 s |
| total, wall | 52 min | 34 s | 39 s | 1 min 42 s | 1 min 50 s | 12 min 30 s | 14 min 45 s |

Characterisation is the long step: each corner's one ngspice session spends about 8 s loading the kit's combined models, about 30 s on the two combinational cells (49 parallel inverter copies, maximum step half the smallest index slew), and the rest on grims12t_sdff_1: its 7 x 7 CLK-to-Q tables and 16 constraint tables of 3 x 3 points (setup and hold of D, SI and SE, both edges; pulse widths), each point a 12-step bisection of one-copy transients (`doc/study/characterisation.md`). On 2 cores it took 10 min 44 s, over the 10-minute target: a pending row. The build also runs the inverter cascade that gives the input edge (about 10 s, before the two sessions).

Runs: the 8-core runs in clones in a temporary folder, where the specification's locked files are not beside the clone and signoff's lock check is not applicable; the 2-core runs in a clone beside them, where the lock check ran and passed. The whole run stays at a quarter of the 60-minute limit.
