# Benchmark of one cell at one corner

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
