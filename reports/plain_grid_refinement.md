# Constraint grid refinement on the kit's plain SPICE

This report was written by `python -m aver refine --plain` from its runs on the kit's plain SPICE of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, the run of commit 3437a3e, 2026-12-22 16:43 UTC.

Each two-axis constraint table starts from the kit's 3 x 3 grid. In each round the refinement characterises the table on its grid and searches it directly, over every state and history, at probes a third of the way into every interval of each axis on every grid line of the other axis, and once inside every grid cell a third of the way along both axes. A pulse-width table is probed a third of the way into each interval beside its bend, and later beside each value that it gains. A probe misses its target when the table's interpolation there is further from the direct search than half of the unseen-point bound. A missed edge probe adds its slew to its axis. A missed cell probe whose cell has no missed edge probe adds its slew to the axis whose edge probes of that cell missed more, or to the other axis where that one is full. Where a table's worst history changes between two neighbouring grid values of one line, the refinement bisects that line for the slew at which the parked and clocked limits are equal, to 1 % of the interval, and the axis gains the median of those slews. The next round probes every interval beside a new value and every interval along a new grid line. The refinement stops after 4 rounds or at 9 values an axis.

A table is then judged by the latest probe at each place that its final grid still holds. It is left out of the library only where such a probe misses the whole unseen-point bound. A written table takes, as further gate points, the centre of the cell of each such cell probe that missed half the bound and the midpoint of the interval of each such edge probe. Probes never fall on the unseen points of the gate, which sit at interval midpoints, and the gate never feeds the refinement.

## Final grids

A pulse-width grid is given with the bend of this run, which each corner finds again in its own run.

| Corner | Arc | index_1 (ns) | index_2 (ns) |
|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.0281, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.0469, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6367, 0.8333, 1.0555, 1.5 |
| tt_025C_1v80 | pulse_CLK_CLK_fall_constraint | 0.01, 0.0373, 0.0919, 0.5, 1.5 | none |
| tt_025C_1v80 | pulse_CLK_CLK_rise_constraint | 0.01, 0.0487, 0.5, 1.5 | none |
| tt_025C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 0.01, 0.1808, 0.5, 1.5 | none |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.0644, 0.1733, 0.2816, 0.4981, 0.5, 0.6111, 0.8333, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.5, 0.5508, 0.8333, 1.0555, 1.5 |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.0644, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.0281, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.0195, 1.5 | 0.01, 0.0644, 0.1733, 0.256, 0.4215, 0.5, 0.8333, 1.0555, 1.5 |

## Rounds

| Corner | Round | Tables probed | Probes | Missed the target | Worst error against the target |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 9 | 102 | 78 | recovery_CLK_RESET_B_rise_constraint axis 1 at (0.1733, 0.5) ns: +27.70 ps against 1.50 ps |
| tt_025C_1v80 | 2 | 7 | 409 | 153 | setup_CLK_D_rise_constraint axis 1 at (0.0644, 0.01) ns: +7.59 ps against 1.00 ps |
| tt_025C_1v80 | 3 | 6 | 721 | 55 | recovery_CLK_RESET_B_rise_constraint axis 1 at (1.0555, 1.0555) ns: +4.53 ps against 1.61 ps |
| tt_025C_1v80 | 4 | 5 | 210 | 14 | hold_CLK_D_fall_constraint cell at (0.1007, 0.0281) ns: -1.73 ps against 1.00 ps |

## History switches

| Corner | Arc | Slews gained (ns) |
|---|---|---|
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 1.0469, 0.6367 |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.4981, 0.5508 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 1.0195, 0.4215 |

## Tables

Each table is judged by the latest probe at each place of its final grid. The share is the error over the whole unseen-point bound, twice the refinement's target.

| Corner | Arc | Rounds | Probes | Judging probes | Past the target | Worst share of the whole bound | Verdict |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 4 | 232 | 158 | 8 | 0.86, hold_CLK_D_fall_constraint cell at (0.1007, 0.0281) ns: -1.73 ps against 2.00 ps | written, 8 further gate points |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 4 | 290 | 208 | 12 | 0.81, hold_CLK_D_rise_constraint axis 2 at (0.1733, 0.1007) ns: +1.62 ps against 2.00 ps | written, 12 further gate points |
| tt_025C_1v80 | pulse_CLK_CLK_fall_constraint | 2 | 4 | 3 | 0 | 0.44, pulse_CLK_CLK_fall_constraint axis 1 at (0.0555) ns: +3.00 ps against 6.77 ps | written |
| tt_025C_1v80 | pulse_CLK_CLK_rise_constraint | 1 | 2 | 2 | 0 | 0.30, pulse_CLK_CLK_rise_constraint axis 1 at (0.0229) ns: +1.17 ps against 3.88 ps | written |
| tt_025C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 1 | 2 | 2 | 0 | 0.42, pulse_RESET_B_RESET_B_fall_constraint axis 1 at (0.0669) ns: +4.69 ps against 11.08 ps | written |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 4 | 290 | 208 | 24 | 1.45, recovery_CLK_RESET_B_rise_constraint cell at (1.0555, 0.645) ns: +4.34 ps against 3.00 ps | left out |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 3 | 100 | 69 | 0 | 0.38, removal_CLK_RESET_B_rise_constraint cell at (0.0644, 0.2822) ns: -5.25 ps against 13.67 ps | written |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 4 | 232 | 158 | 5 | 0.74, setup_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: +1.48 ps against 2.00 ps | written, 5 further gate points |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 4 | 290 | 208 | 11 | 0.73, setup_CLK_D_rise_constraint axis 1 at (0.1007, 0.0644) ns: +1.46 ps against 2.00 ps | written, 11 further gate points |

## Further gate points

| Corner | Arc | Points (ns) |
|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | (0.0372, 0.0372); (0.11885, 0.01); (0.11885, 0.0372); (0.11885, 0.0644); (0.3911, 0.01); (0.3911, 0.0372); (0.3911, 0.0644); (1.27775, 0.0372) |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | (0.01, 0.11885); (0.01905, 0.11885); (0.0281, 0.11885); (0.04625, 0.11885); (0.0644, 0.11885); (0.1733, 0.11885); (0.22775, 0.11885); (0.2822, 0.11885); (0.5, 0.11885); (0.8333, 0.11885); (0.9401, 0.11885); (1.0469, 0.11885) |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | (0.11885, 0.0372); (0.3911, 0.01); (0.3911, 0.0372); (1.27775, 0.0372); (1.27775, 0.0644) |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | (0.0644, 0.11885); (0.11885, 0.01); (0.11885, 0.0644); (0.11885, 0.1733); (0.11885, 0.256); (0.11885, 0.4215); (0.1733, 0.11885); (0.2822, 0.11885); (0.5, 0.11885); (0.8333, 0.11885); (1.0195, 0.11885) |

## Tables left out

These tables have a judging probe past the whole unseen-point bound, so the study leaves them out of the library and `signoff/pending` lists each with its error.

| Corner | Arc | Worst probe against the whole bound |
|---|---|---|
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | recovery_CLK_RESET_B_rise_constraint cell at (1.0555, 0.645) ns: +4.34 ps against 3.00 ps |
