# CI budget

The specification allows 60 minutes for `.ci/run`; the plan's targets (section 11) are for 2 cores. Each column is one full `.ci/run` on a clean clone with an empty HOME, timed by the step lines that `.ci/run` prints (whole seconds) and by `time` around it.

| step | target, 2 cores | 2026-12-20, commit e6ab071, 8 cores | e6ab071, `taskset -c 0,1` | 2026-12-20, commit 294fcb6, 8 cores | 294fcb6, `taskset -c 0,1` |
|---|---|---|---|---|---|
| make deps (installed: a check only) | 1 min | 1 s | 1 s | 1 s | 1 s |
| build: netlists, layouts, GDS, LEF, control block, extraction, characterisation, Liberty, Verilog | 3 min (cells) + 3 min (control block) + 10 min (characterisation) | 4 s | 3 s | 51 s | 56 s |
| of which characterisation, tt and ss sessions | 10 min | not built | not built | tt 31.1 s, ss 35.4 s, in parallel | tt 35.4 s, ss 36.8 s, in parallel |
| datapath tiling, twin ORFS run | 6 min | not built yet | not built yet | not built yet | not built yet |
| signoff run, whole, library configuration | 25 min | 12 s | 21 s | 14 s | 24 s |
| make test (pytest) | 4 min | 17 s | 13 s | 36 s | 29 s |
| total, wall | 52 min | 34 s | 39 s | 1 min 42 s | 1 min 50 s |

The characteriser's time per corner: about 8 s of each session is ngspice loading the kit's combined models; the rest is one transient of 49 inverter copies, its maximum step half the smallest index slew (5 ps), and the operating points for leakage. The build also runs the inverter cascade that gives the input edge (about 10 s, before the two sessions).

Runs: the 8-core runs in clones outside the project's parent folder, where `../shared/lock` is absent and signoff's lock check is not applicable; the 2-core runs in a clone beside `shared/`, where the lock check ran and passed. No step is over its target.
