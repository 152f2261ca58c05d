# Benchmarks

`make bench` writes every section of this report. `python -m aver bench --budget` writes the last two alone, from the records that the last build of the CI sample left in `build/`, without running the bench again. Each part names the run that it comes from.

Made by `make bench` from the run of commit 372b535, 2026-12-20 10:23 UTC, on sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 with 4 workers. The bench clears its own root, `build/bench/`, first and runs every job there. No job was taken from a cache. A core-second is the wall time of one ngspice run, which uses one thread, so a run on a busy machine counts longer: the load average over one minute was 2.7 when the bench started and 2.3 when it ended, on 8 cores.

## One cell at one corner

A whole characterisation, as `python -m aver study` runs it for each cell, of the cell's netlist that `signoff extract` wrote for the bench in 2 s, which the core time leaves out. Before the first job the study's estimate gave 2317 transients.

| Cell and corner | Jobs | Transients | Core-minutes | Budget, core-minutes | Within budget | Wall minutes |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 | 111 | 2311 | 11.5 | 15 | yes | 3.6 |

## In-deck bisection against one deck per step

Each point is searched from its table's first switching parked state, with the start lines that the characterisation found, in the cold bracket of -1.5 to 2.5 ns, to the pushout limit at a stop of 0.2 ps and then to the pass-fail limit at 2 ps, in at most 40 steps, with the same trial script. The in-deck search is the project's constraint deck, one ngspice job per point that loads the models once and runs the reference trial and every step in its `.control` loop. The per-step search bisects in Python and runs a new deck for every trial: the reference trial at 5 ns once per point in a deck of its own, whose delay each step's deck is given, and one trial at one skew in each step's deck. A run is one ngspice process; steps leave out the reference trial. The ratio is the per-step search's core-seconds over the in-deck search's.

| Table | Point | In-deck limit, ps | Per-step limit, ps | In-deck steps | Per-step steps | In-deck runs | Per-step runs | In-deck core-seconds | Per-step core-seconds | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| setup_CLK_D_rise_constraint | (0, 0): 0.01 and 0.01 ns | 76.17 | 76.17 | 22 | 22 | 1 | 23 | 4.7 | 12.2 | 2.6 |
| recovery_CLK_RESET_B_rise_constraint | (1, 1): 0.5 and 0.5 ns | -223.27 | -223.27 | 26 | 26 | 1 | 27 | 7.0 | 18.3 | 2.6 |
| hold_CLK_D_fall_constraint | (2, 2): 1.5 and 1.5 ns | -354.98 | -354.98 | 23 | 23 | 1 | 24 | 9.6 | 21.0 | 2.2 |
| all three | | | | 71 | 71 | 3 | 74 | 21.3 | 51.5 | 2.4 |

The two limits differ by at most 0.000 ps, within the 0.2 ps stop. Over the three points the per-step search took 2.4 times the core time of the in-deck search.
At every point the two searches ran their trials at the same skews, with the same verdicts.

## Searches of the CI sample

Counted by `python -m aver bench --budget` from the job records under `build/runs/` that the study run of commit a1dbdc5, 2026-12-21 00:17 UTC and commit a1dbdc5, 2026-12-21 00:22 UTC and commit a1dbdc5, 2026-12-21 00:26 UTC and commit a1dbdc5, 2026-12-21 00:33 UTC left for the libraries of the CI sample and their unseen points. A point is one searched point. For the other states it is one trial at the first state's limit, with the search that follows where the state fails there. Transients count every trial, the reference trial at 5 ns included. A doubling is one widening of a warm bracket whose end did not hold.

| Kind | Jobs | Points | Searches | Transients | Transients a point | Doublings |
|---|---|---|---|---|---|---|
| Table corners, first state | 21 | 60 | 60 | 970 | 16.2 | 2 |
| Inner points, kept states | 35 | 133 | 133 | 1471 | 11.1 | 125 |
| Other states at the table corners | 102 | 172 | 46 | 1009 | 5.9 | 136 |
| Unseen points, first state | 17 | 81 | 81 | 602 | 7.4 | 89 |
| Other states at the unseen points | 87 | 257 | 42 | 1119 | 4.4 | 142 |

A warm search may take 10 transients up to its pushout limit, the reference trial included, and 4 more for its pass-fail limit. A cold search may take 18 and 4.

| Kind | Bracket | Searches | Transients a search to the pushout limit | Pass-fail transients a search | Doublings a search | Within budget |
|---|---|---|---|---|---|---|
| Table corners, first state | cold | 50 | 15.1 | 2.2 | 0.00 | yes |
| Table corners, first state | warm | 10 | 9.5 | 0.7 | 0.20 | yes |
| Inner points, kept states | cold | 20 | 3.0 | 0.0 | 0.00 | yes |
| Inner points, kept states | warm | 113 | 10.6 | 1.9 | 1.11 | no |
| Other states at the table corners | warm | 46 | 11.8 | 2.7 | 2.96 | no |
| Unseen points, first state | warm | 81 | 6.7 | 0.7 | 1.10 | yes |
| Other states at the unseen points | warm | 42 | 12.3 | 2.1 | 3.38 | no |

## CI budget

The CI runs on 2 cores and may take 45 minutes of wall time. Each cell at each corner may take 15 core-minutes for its characterisation and 5 for its unseen points. The core-minutes come from the study's records in `build/lib/` and the unseen points' jobs under `build/runs/unseen/`, and the wall minutes of each CI stage from `build/ci_times.tsv`, which `.ci/run` writes.

| Library | Cell | Characterisation, core-minutes | Budget | Unseen points, core-minutes | Budget | Within budget |
|---|---|---|---|---|---|---|
| tt_025C_1v80 on the extraction | sky130_fd_sc_hd__dfrtp_1 | 9.5 | 15 | 3.2 | 5 | yes |
| tt_100C_1v80 on the extraction | sky130_fd_sc_hd__dfrtp_1 | 6.1 | 15 | 2.1 | 5 | yes |
| tt_100C_1v80_vth_10y on the extraction | sky130_fd_sc_hd__dfrtp_1 | 5.1 | 15 | 2.2 | 5 | yes |
| tt_025C_1v80 on the kit's plain SPICE | sky130_fd_sc_hd__dfrtp_1 | 9.8 | 15 | 2.0 | 5 | yes |
| The CI sample | | 30.5 | | 9.5 | | |

| CI stage | What it runs | Wall minutes |
|---|---|---|
| tests | `make test`, beside the sample build | 10.3 |
| sample | `make sample`, the libraries above with their unseen points | 23.1 |
| check | `make check`, the own checks with the timed paths | 4.1 |
| signoff | `signoff run` on `signoff/sample.toml` and `signoff/plain.toml` | 10.5 |
| CI | the longer of tests and sample, then check and signoff | 37.7 |

The CI stages took 37.7 minutes against a budget of 45, which is within it. The set-up before the first stage is left out. On 2 cores the sample's 40.0 core-minutes need at least 20.0 minutes of its 23.1.
