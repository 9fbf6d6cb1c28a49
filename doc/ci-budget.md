# CI budget

`.ci/run` must end within 60 minutes, and the machine that CI runs on may have only 2 cores, so every step has a target on 2 cores. Each run below is one full `.ci/run` on a clean clone with an empty HOME. Step times are the `== step NAME: N s` lines that `.ci/run` prints, characterisation times are the lines that `grims.char.run` prints per corner, and the total is `/usr/bin/time` around the whole run. A step over its target is a row of `signoff/pending`.

## Latest run

The run was made on 2026-12-21 on an 8-core machine, under `taskset -c 0,1` (where `nproc` gives 2 and the build runs `make -j2`), in a clean clone of commit 7080a5d with an empty HOME, while other work used the other six cores. Its build and sign-off steps passed. Its test step failed on one test (`test_page_divides_like_by_like`, whose test input lacked the scan-enable flop), which the next commit mends without touching what a build runs.

| step | target, 2 cores | 7080a5d, `taskset -c 0,1` |
|---|---|---|
| make deps (installed: a check only) | 1 min | 1 s |
| build: netlists, layouts, GDS, LEF, control block, extraction, characterisation, Liberty, Verilog | 3 min (cells) + 3 min (control block) + 8 min (characterisation of both flops) | 1179 s |
| of which characterisation, tt and ss sessions in parallel | 8 min, both flops | **tt 1148.5 s, ss 1113.7 s** |
| datapath tiling, twin flow run | 6 min | not built yet |
| signoff run, whole, library configuration (with its benches and faults) | 25 min | 246 s |
| make test (pytest, 577 tests) | 4 min | 159 s (pytest) |
| total, wall | 52 min | 26 min 27 s |

Characterisation is the long step and overruns its target by more than 10 minutes, so it stands on `signoff/pending` (`grims:budget:characterisation`). Each corner's single ngspice session runs the two combinational cells with their table points as parallel copies, then grims12t_sdff_1 (228 constraint searches) and grims12t_sedff_1 (372, with DE searched at four sets of side levels and a 3 ns window). The searches start from a guess made from earlier results (`doc/characteriser.md`), which took sdff_1 from 2736 to about 1600 transients a corner with every table value unchanged; sedff_1's searches are the larger part of what remains. The sessions are single-threaded, so more cores do not shorten them.

The clone lay in a temporary folder, where the specification's locked files are not beside it, so signoff's `lock` check reports N/A. `signoff lock` run in the project's own checkout passes.

## Earlier runs

| commit | cells | 8 cores | `taskset -c 0,1` | characterisation per corner, 2 cores |
|---|---|---|---|---|
| e6ab071 | inv_1, tap_1 | 34 s | 39 s | not built |
| 294fcb6 | inv_1, tap_1 | 1 min 42 s | 1 min 50 s | tt 35.4 s, ss 36.8 s |
| c40c259 | inv_1, tap_1, sdff_1 | 12 min 30 s | 14 min 45 s | tt 644 s, ss 644 s |
| d56c3bb | inv_1, tap_1, sdff_1 | 7 min 15 s | not run | not run (on 8 cores: tt 345.6 s, ss 328.8 s) |
| 54ed17f | inv_1, tap_1, sdff_1 | not run | 7 min 5 s | tt 293.3 s, ss 282.9 s |
| 22e4231 | inv_1, tap_1, sdff_1 (redrawn, side levels searched) | not run | 11 min 19 s | tt 488.0 s, ss 491.1 s |

At c40c259 characterisation took 644 s a corner on 2 cores, over its 10-minute target. At 54ed17f, with the same cells and the same committed Liberty, it took under 5 minutes a corner, so the budget row that the c40c259 run opened is closed. The cause of the difference was not looked into.
