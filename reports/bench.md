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

Counted by `python -m aver bench --budget` from the job records under `build/runs/` that the study run of commit 9fefea5, 2026-12-22 17:28 UTC and commit 9fefea5, 2026-12-22 17:36 UTC and commit 9fefea5, 2026-12-22 17:42 UTC and commit 9fefea5, 2026-12-22 17:49 UTC left for the libraries of the CI sample and their unseen points. A point is one searched point. For the other states it is one trial at the first state's limit, with the search that follows where the state fails there. Transients count every trial, the reference trial at 5 ns included, which a point shares with the point before it in its deck where both have one launching slew. A doubling is one widening of a warm bracket whose end did not hold.

| Kind | Jobs | Points | Searches | Transients | Transients a point | Doublings |
|---|---|---|---|---|---|---|
| Table corners, first state | 23 | 74 | 74 | 1174 | 15.9 | 0 |
| Inner points, kept states | 53 | 1301 | 1301 | 10614 | 8.2 | 1114 |
| Kit points of an aged corner, kept states | 18 | 56 | 56 | 584 | 10.4 | 3 |
| Other states at the table corners | 144 | 300 | 88 | 1377 | 4.6 | 152 |
| Unseen points, first state | 27 | 327 | 327 | 2429 | 7.4 | 97 |
| Other states at the unseen points | 115 | 999 | 38 | 2162 | 2.2 | 108 |

A warm search may take 8 transients up to its pushout limit, the reference trial included, and 2 more for its pass-fail limit, on average over its kind. A search at the kit's points of an aged corner, from 50 ps either side of the fresh value, may take 12 and 2, and a cold search 18 and 4.

| Kind | Bracket | Searches | Transients a search to the pushout limit | Pass-fail transients a search | Doublings a search | Within budget |
|---|---|---|---|---|---|---|
| Table corners, first state | cold | 74 | 13.3 | 2.6 | 0.00 | yes |
| Inner points, kept states | cold | 21 | 6.5 | 0.7 | 0.00 | yes |
| Inner points, kept states | warm | 1280 | 6.4 | 1.8 | 0.87 | yes |
| Kit points of an aged corner, kept states | warm | 56 | 8.4 | 2.0 | 0.05 | no |
| Other states at the table corners | warm | 88 | 8.0 | 1.9 | 1.73 | no |
| Unseen points, first state | warm | 327 | 5.6 | 1.8 | 0.30 | yes |
| Other states at the unseen points | warm | 38 | 12.0 | 0.4 | 2.84 | no |

## CI budget

The CI runs on 2 cores and may take 45 minutes of wall time. Each cell at each corner may take 15 core-minutes for its characterisation and 5 for its unseen points. The core-minutes come from the study's records in `build/lib/` and the unseen points' jobs under `build/runs/unseen/`, and the wall minutes of each CI stage from `build/ci_times.tsv`, which `.ci/run` writes.

| Library | Cell | Characterisation, core-minutes | Budget | Unseen points, core-minutes | Budget | Within budget |
|---|---|---|---|---|---|---|
| tt_025C_1v80 on the extraction | sky130_fd_sc_hd__dfrtp_1 | 14.4 | 15 | 6.2 | 5 | no |
| tt_100C_1v80 on the extraction | sky130_fd_sc_hd__dfrtp_1 | 11.4 | 15 | 4.1 | 5 | yes |
| tt_100C_1v80_vth_10y on the extraction | sky130_fd_sc_hd__dfrtp_1 | 7.8 | 15 | 4.6 | 5 | yes |
| tt_025C_1v80 on the kit's plain SPICE | sky130_fd_sc_hd__dfrtp_1 | 10.5 | 15 | 1.4 | 5 | yes |
| The CI sample | | 44.1 | | 16.3 | | |

| CI stage | What it runs | Wall minutes |
|---|---|---|
| tests | `make test`, beside the sample build | 9.8 |
| sample | `make sample`, the libraries above with their unseen points | 32.2 |
| check | `make check`, the own checks with the timed paths | 2.6 |
| signoff | `signoff run` on `signoff/sample.toml` and `signoff/plain.toml` | 2.0 |
| CI | the longer of tests and sample, then check and signoff | 36.9 |

The CI stages took 36.9 minutes against a budget of 45, which is within it. The set-up before the first stage is left out. On 2 cores the sample's 60.4 core-minutes need at least 30.2 minutes of its 32.2.

The largest ngspice run of the CI sample, tt_100C_1v80_vth_10y/sky130_fd_sc_hd__dfrtp_1/delay_CLK_Q_cell_rise.s0.table, peaked at 44.1 MB of resident memory against a budget of 100 MB a worker, which is within it. `spice.run` reads each run's high-water mark from `/proc` every 0.1 s while it runs.
