# Constraint grid refinement

This report was written by `python -m aver refine` from its runs of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, the run of commit 9af94cb, 2026-12-21 10:48 UTC; sky130_fd_sc_hd__dfrtp_1 at tt_100C_1v80, the run of commit 9af94cb, 2026-12-21 10:48 UTC.

Each two-axis constraint table starts from the kit's 3 x 3 grid. In each round the refinement characterises the table on its grid and searches it directly, over every state and history, at probes a third of the way into every interval of each axis on every grid line of the other axis, and once inside every grid cell a third of the way along both axes. A pulse-width table is probed a third of the way into each interval beside its bend, and later beside each value that it gains. A probe misses its target when the table's interpolation there is further from the direct search than half of the unseen-point bound. A missed edge probe adds its slew to its axis. A missed cell probe whose cell has no missed edge probe adds its slew to the axis whose edge probes of that cell missed more, or to the other axis where that one is full. Where a table's worst history changes between two neighbouring grid values of one line, the refinement bisects that line for the slew at which the parked and clocked limits are equal, to 1 % of the interval, and the axis gains the median of those slews. The next round probes every interval beside a new value and every interval along a new grid line. The refinement stops after 4 rounds or at 9 values an axis.

A table is then judged by the latest probe at each place that its final grid still holds. It is left out of the library only where such a probe misses the whole unseen-point bound. A written table takes, as further gate points, the centre of the cell of each such cell probe that missed half the bound and the midpoint of the interval of each such edge probe. Probes never fall on the unseen points of the gate, which sit at interval midpoints, and the gate never feeds the refinement.

## Final grids

A pulse-width grid is given with the bend of this run, which each corner finds again in its own run.

| Corner | Arc | index_1 (ns) | index_2 (ns) |
|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0281, 0.0644, 0.1733, 0.2822, 0.3548, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 |
| tt_025C_1v80 | pulse_CLK_CLK_fall_constraint | 0.01, 0.0695, 0.1092, 0.1886, 0.5, 1.5 | none |
| tt_025C_1v80 | pulse_CLK_CLK_rise_constraint | 0.01, 0.1054, 0.5, 1.5 | none |
| tt_025C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 0.01, 0.1036, 0.2907, 0.5, 1.5 | none |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.5638, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 0.9709, 1.2461, 1.5 |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.0644, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0281, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.4258, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.322, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.3548, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 |
| tt_100C_1v80 | pulse_CLK_CLK_fall_constraint | 0.01, 0.0627, 0.1682, 0.5, 1.5 | none |
| tt_100C_1v80 | pulse_CLK_CLK_rise_constraint | 0.01, 0.1072, 0.5, 1.5 | none |
| tt_100C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 0.01, 0.2555, 0.5, 1.5 | none |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0178, 1.3867, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 0.9305, 0.9953, 1.125, 1.5 |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0281, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |

## Rounds

| Corner | Round | Tables probed | Probes | Missed the target | Worst error against the target |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 9 | 102 | 75 | setup_CLK_D_rise_constraint axis 1 at (0.1733, 0.01) ns: +22.69 ps against 1.00 ps |
| tt_025C_1v80 | 2 | 8 | 366 | 116 | recovery_CLK_RESET_B_rise_constraint cell at (0.2822, 0.9709) ns: +9.19 ps against 1.50 ps |
| tt_025C_1v80 | 3 | 7 | 791 | 55 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 0.9709) ns: +3.75 ps against 1.50 ps |
| tt_025C_1v80 | 4 | 5 | 257 | 24 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0626) ns: +3.19 ps against 1.50 ps |
| tt_100C_1v80 | 1 | 9 | 102 | 77 | setup_CLK_D_rise_constraint axis 1 at (0.1733, 0.01) ns: +20.81 ps against 1.00 ps |
| tt_100C_1v80 | 2 | 7 | 351 | 105 | recovery_CLK_RESET_B_rise_constraint cell at (0.2822, 1.25) ns: +9.37 ps against 1.50 ps |
| tt_100C_1v80 | 3 | 6 | 735 | 57 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.25) ns: +3.19 ps against 1.50 ps |
| tt_100C_1v80 | 4 | 5 | 281 | 17 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0385) ns: +3.00 ps against 1.50 ps |

## History switches

| Corner | Arc | Slews gained (ns) |
|---|---|---|
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 1.2461, 0.5638 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 1.4258, 0.322 |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 1.3867, 1.125 |

## Tables

Each table is judged by the latest probe at each place of its final grid. The share is the error over the whole unseen-point bound, twice the refinement's target.

| Corner | Arc | Rounds | Probes | Judging probes | Past the target | Worst share of the whole bound | Verdict |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 4 | 304 | 208 | 11 | 0.78, hold_CLK_D_fall_constraint cell at (0.3548, 0.0402) ns: -1.69 ps against 2.18 ps | written, 11 further gate points |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 4 | 292 | 208 | 13 | 0.75, hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.50 ps against 2.00 ps | written, 13 further gate points |
| tt_025C_1v80 | pulse_CLK_CLK_fall_constraint | 3 | 6 | 4 | 0 | 0.20, pulse_CLK_CLK_fall_constraint axis 1 at (0.1357) ns: +2.81 ps against 13.91 ps | written |
| tt_025C_1v80 | pulse_CLK_CLK_rise_constraint | 1 | 2 | 2 | 0 | 0.39, pulse_CLK_CLK_rise_constraint axis 1 at (0.0418) ns: +3.19 ps against 8.08 ps | written |
| tt_025C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 2 | 4 | 3 | 0 | 0.31, pulse_RESET_B_RESET_B_fall_constraint axis 1 at (0.0412) ns: +4.88 ps against 15.85 ps | written |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 4 | 289 | 205 | 9 | 1.06, recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0626) ns: +3.19 ps against 3.00 ps | left out |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 3 | 100 | 69 | 0 | 0.28, removal_CLK_RESET_B_rise_constraint axis 1 at (0.2822, 0.01) ns: -5.06 ps against 18.05 ps | written |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 4 | 262 | 183 | 12 | 0.75, setup_CLK_D_fall_constraint cell at (0.3548, 0.016) ns: +1.50 ps against 2.00 ps | written, 12 further gate points |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 4 | 257 | 183 | 17 | 1.01, setup_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: +2.25 ps against 2.22 ps | left out |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 4 | 274 | 183 | 10 | 0.77, hold_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: -1.88 ps against 2.42 ps | written, 10 further gate points |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 4 | 292 | 208 | 10 | 0.75, hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.50 ps against 2.00 ps | written, 10 further gate points |
| tt_100C_1v80 | pulse_CLK_CLK_fall_constraint | 2 | 4 | 3 | 0 | 0.41, pulse_CLK_CLK_fall_constraint axis 1 at (0.0979) ns: +5.06 ps against 12.27 ps | written |
| tt_100C_1v80 | pulse_CLK_CLK_rise_constraint | 1 | 2 | 2 | 0 | 0.39, pulse_CLK_CLK_rise_constraint axis 1 at (0.0424) ns: +3.19 ps against 8.18 ps | written |
| tt_100C_1v80 | pulse_RESET_B_RESET_B_fall_constraint | 1 | 2 | 2 | 0 | 0.48, pulse_RESET_B_RESET_B_fall_constraint axis 1 at (0.0918) ns: +7.84 ps against 16.45 ps | written |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 4 | 290 | 208 | 10 | 1.06, recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.25) ns: +3.19 ps against 3.00 ps | left out |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 3 | 78 | 56 | 0 | 0.41, removal_CLK_RESET_B_rise_constraint axis 2 at (0.01, 0.0644) ns: +5.63 ps against 13.83 ps | written |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 4 | 262 | 183 | 13 | 0.75, setup_CLK_D_fall_constraint cell at (0.3548, 0.0402) ns: +1.50 ps against 2.00 ps | written, 13 further gate points |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 4 | 265 | 183 | 2 | 0.56, setup_CLK_D_rise_constraint axis 1 at (0.3548, 0.0644) ns: +1.12 ps against 2.00 ps | written, 2 further gate points |

## Further gate points

| Corner | Arc | Points (ns) |
|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | (0.3911, 0.01); (0.3911, 0.01905); (0.3911, 0.0281); (0.3911, 0.04625); (0.3911, 0.0644); (0.3911, 0.11885); (0.3911, 0.1733); (0.3911, 0.22775); (1.27775, 0.2822); (1.27775, 0.3185); (1.27775, 0.3548) |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | (0.11885, 0.01); (0.11885, 0.0372); (0.11885, 0.0644); (0.11885, 0.08255); (0.11885, 0.1007); (0.3911, 0.0644); (0.3911, 0.1007); (0.3911, 0.1733); (0.5, 0.3911); (0.6111, 0.3911); (0.8333, 0.3911); (1.0555, 0.3911); (1.5, 0.3911) |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | (0.3911, 0.01); (0.3911, 0.01905); (0.3911, 0.0281); (0.3911, 0.04625); (0.3911, 0.0644); (1.27775, 0.01); (1.27775, 0.01905); (1.27775, 0.0281); (1.27775, 0.04625); (1.27775, 0.0644); (1.27775, 0.11885); (1.27775, 0.1733) |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | (0.11885, 0.0372); (0.22775, 0.0372); (0.3911, 0.01); (0.3911, 0.0372); (0.3911, 0.0644); (0.3911, 0.11885); (0.3911, 0.1733); (0.3911, 0.2822); (1.27775, 0.2822); (1.27775, 0.3548) |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | (0.11885, 0.01); (0.11885, 0.0372); (0.11885, 0.0644); (0.11885, 0.08255); (0.11885, 0.1007); (0.5, 0.3911); (0.8333, 0.3911); (0.9444, 0.3911); (1.0555, 0.3911); (1.5, 0.3911) |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | (0.3911, 0.01); (0.3911, 0.01905); (0.3911, 0.0281); (0.3911, 0.04625); (0.3911, 0.0644); (0.3911, 0.11885); (1.27775, 0.01); (1.27775, 0.01905); (1.27775, 0.0281); (1.27775, 0.04625); (1.27775, 0.0644); (1.27775, 0.11885); (1.27775, 0.1733) |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | (0.3911, 0.0644); (0.66665, 0.0644) |

## Tables left out

These tables have a judging probe past the whole unseen-point bound, so the study leaves them out of the library and `signoff/pending` lists each with its error.

| Corner | Arc | Worst probe against the whole bound |
|---|---|---|
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0626) ns: +3.19 ps against 3.00 ps |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | setup_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: +2.25 ps against 2.22 ps |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.25) ns: +3.19 ps against 3.00 ps |
