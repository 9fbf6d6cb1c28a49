# CI budget

The specification allows 60 minutes for `.ci/run`; the plan's targets (section 11) are for 2 cores. Each row is one full `.ci/run` on a clean clone with an empty HOME, timed by the step lines that `.ci/run` prints (whole seconds) and by `time` around it.

| step | target, 2 cores | 2026-12-20, commit e6ab071, all 8 cores | 2026-12-20, commit e6ab071, `taskset -c 0,1` |
|---|---|---|---|
| make deps (installed: a check only) | 1 min | 1 s | 1 s |
| build: cell netlists, layouts, GDS, LEF, control block PnR and GDS | 3 min (cells) + 3 min (control block) | 4 s | 3 s |
| characterisation | 10 min | not built yet | not built yet |
| datapath tiling, twin ORFS run | 6 min | not built yet | not built yet |
| signoff run, whole, library configuration | 25 min | 12 s | 21 s |
| make test (pytest) | 4 min | 17 s | 13 s |
| total, wall | 52 min | 34 s | 39 s |

Runs: the 8-core run in a clone outside the project's parent folder, where `../shared/lock` is absent and signoff's lock check is not applicable; the 2-core run in a clone beside `shared/`, where the lock check ran and passed. No step is over its target.
