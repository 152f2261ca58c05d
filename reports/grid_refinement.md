# Constraint grid refinement

This report was written by `python -m aver refine` from its runs of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, the run of a working copy of commit d91c4ed that held the rounds of the refinement before commit 7ff776e, ended 2026-12-20 19:42 UTC; sky130_fd_sc_hd__dfrtp_1 at tt_100C_1v80, the run of a working copy of commit d91c4ed that held the rounds of the refinement before commit 7ff776e, ended 2026-12-20 19:54 UTC.

Each two-axis constraint table starts from the kit's 3 x 3 grid. In each round the refinement characterises the table on its grid and searches it directly, over every state and history, at probes a third of the way into every interval of each axis on every grid line of the other axis, and once inside every grid cell a third of the way along both axes. A probe misses when the table's interpolation there is further from the direct search than half of the unseen-point bound. A missed edge probe adds its slew to its axis. A missed cell probe whose cell has no missed edge probe adds its slew to the axis whose edge probes of that cell missed more. The next round probes every interval beside a new value and every interval along a new grid line. The refinement stops after 4 rounds or at 9 values an axis, and a table that still misses then is left out of the library. Probes never fall on the unseen points of the gate, which sit at interval midpoints, and the gate never feeds the refinement. One-axis pulse-width tables are not refined here, since they gain their bend point instead.

## Grids

| Corner | Arc | index_1 (ns) | index_2 (ns) |
|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.0644, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.6111, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.0555, 1.5 | 0.01, 0.0644, 0.1007, 0.1733, 0.2822, 0.5, 0.8333, 1.5 |

## Rounds

| Corner | Round | Tables probed | Probes | Missed | Worst error against its bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 6 | 96 | 73 | setup_CLK_D_rise_constraint axis 1 at (0.1733, 0.01) ns: +22.7 ps against 1.0 ps |
| tt_025C_1v80 | 2 | 6 | 320 | 106 | recovery_CLK_RESET_B_rise_constraint cell at (0.2822, 1.0555) ns: +10.0 ps against 1.5 ps |
| tt_025C_1v80 | 3 | 6 | 754 | 50 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.5 ps against 1.5 ps |
| tt_100C_1v80 | 1 | 6 | 96 | 77 | setup_CLK_D_rise_constraint axis 1 at (0.1733, 0.01) ns: +20.9 ps against 1.0 ps |
| tt_100C_1v80 | 2 | 6 | 320 | 100 | recovery_CLK_RESET_B_rise_constraint cell at (0.2822, 1.0555) ns: +10.0 ps against 1.5 ps |
| tt_100C_1v80 | 3 | 6 | 678 | 49 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.1 ps against 1.5 ps |
| tt_100C_1v80 | 4 | 1 | 71 | 1 | setup_CLK_D_rise_constraint axis 1 at (0.6111, 0.1007) ns: +1.2 ps against 1.0 ps |

## Tables

The last column counts the probes of each table's last round that are past the whole unseen-point bound, twice the refinement's own.

| Corner | Arc | Rounds | Probes | Missed | Worst error of the last round against its bound | Last round past the whole bound |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 3 | 190 | 42 | hold_CLK_D_fall_constraint cell at (0.1007, 0.0644) ns: -2.0 ps against 1.0 ps | 0 of 118 |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 3 | 250 | 60 | hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.6 ps against 1.0 ps | 0 of 178 |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 3 | 190 | 38 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.5 ps against 1.5 ps | 1 of 118 |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 3 | 100 | 8 | removal_CLK_RESET_B_rise_constraint axis 1 at (0.2822, 0.0644) ns: -5.1 ps against 9.1 ps | 0 of 44 |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 3 | 220 | 34 | setup_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: +2.0 ps against 1.0 ps | 0 of 148 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 3 | 220 | 47 | setup_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: +2.3 ps against 1.1 ps | 1 of 148 |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 3 | 190 | 50 | hold_CLK_D_fall_constraint cell at (0.1007, 0.0644) ns: -1.8 ps against 1.0 ps | 0 of 118 |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 3 | 222 | 58 | hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.6 ps against 1.0 ps | 0 of 150 |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 3 | 190 | 34 | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.1 ps against 1.5 ps | 1 of 118 |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 3 | 78 | 7 | removal_CLK_RESET_B_rise_constraint cell at (0.2822, 0.6111) ns: -6.8 ps against 12.7 ps | 0 of 22 |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 3 | 220 | 34 | setup_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: +2.0 ps against 1.0 ps | 0 of 148 |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 4 | 265 | 44 | setup_CLK_D_rise_constraint axis 1 at (0.6111, 0.1007) ns: +1.2 ps against 1.0 ps | 0 of 71 |

## Tables left out

These tables still missed after the last round, or could not grow past the axis limit, so the study leaves them out of the library and `signoff/pending` lists each with its error.

| Corner | Arc | Worst probe |
|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | hold_CLK_D_fall_constraint cell at (0.1007, 0.0644) ns: -2.0 ps against 1.0 ps |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.6 ps against 1.0 ps |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.5 ps against 1.5 ps |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | setup_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: +2.0 ps against 1.0 ps |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | setup_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: +2.3 ps against 1.1 ps |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | hold_CLK_D_fall_constraint cell at (0.1007, 0.0644) ns: -1.8 ps against 1.0 ps |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | hold_CLK_D_rise_constraint axis 1 at (0.1007, 0.01) ns: -1.6 ps against 1.0 ps |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | recovery_CLK_RESET_B_rise_constraint cell at (0.3548, 1.0555) ns: +4.1 ps against 1.5 ps |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | setup_CLK_D_fall_constraint cell at (0.3548, 0.0281) ns: +2.0 ps against 1.0 ps |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | setup_CLK_D_rise_constraint axis 1 at (0.6111, 0.1007) ns: +1.2 ps against 1.0 ps |
