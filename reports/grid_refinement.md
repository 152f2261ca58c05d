# Constraint grid refinement

This report was written by `python -m aver refine` from its runs of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, the run of commit d8d3a6b-dirty, 2026-12-20 13:19 UTC; sky130_fd_sc_hd__dfrtp_1 at tt_100C_1v80, the run of commit d8d3a6b-dirty, 2026-12-20 13:19 UTC.

A constraint table starts from the kit's grid. The refinement searches each two-axis table directly at probes a third of the way into each interval of one axis, on every grid line of the other axis, and compares the table's linear interpolation there. Where a probe misses by more than half of the unseen-point bound, the probe's slew joins that axis. The refinement runs one round, and the points that its last round adds are not probed again. The probes never fall on the unseen points, which sit at interval midpoints, and the unseen-point gate never feeds the refinement. One-axis pulse-width tables are not refined here, since they gain their bend point instead.

## Grids

| Corner | Arc | index_1 (ns) | index_2 (ns) |
|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 1.5 | 0.01, 0.1733, 0.5, 1.5 |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 0.01, 0.1733, 0.5, 1.5 | 0.01, 0.1733, 0.5, 1.5 |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.01, 0.1733, 0.5, 0.8333, 1.5 | 0.01, 0.1733, 0.5, 0.8333, 1.5 |

## Probes

| Corner | Round | Probes | Missed | Worst error against its bound |
|---|---|---|---|---|
| tt_025C_1v80 | 1 | 72 | 57 | setup_CLK_D_rise_constraint axis 1 at 0.1733 ns: +22.8 ps against 1.0 ps |
| tt_100C_1v80 | 1 | 72 | 60 | setup_CLK_D_rise_constraint axis 1 at 0.1733 ns: +20.8 ps against 1.0 ps |

## Probes of each table and axis

| Corner | Arc | Axis | Probes | Missed | Worst error against its bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 1 | 6 | 4 | -13.1 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 2 | 6 | 6 | +7.2 ps against 1.0 ps at 0.1733 ns, other axis 0.5 ns |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 1 | 6 | 6 | -15.3 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | hold_CLK_D_rise_constraint | 2 | 6 | 6 | +16.0 ps against 1.0 ps at 0.1733 ns, other axis 0.5 ns |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 1 | 6 | 6 | +17.7 ps against 1.5 ps at 0.8333 ns, other axis 1.5 ns |
| tt_025C_1v80 | recovery_CLK_RESET_B_rise_constraint | 2 | 6 | 4 | +16.0 ps against 3.9 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 1 | 6 | 2 | -14.1 ps against 8.3 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | removal_CLK_RESET_B_rise_constraint | 2 | 6 | 2 | +13.9 ps against 7.8 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 1 | 6 | 5 | +10.3 ps against 1.0 ps at 0.8333 ns, other axis 0.01 ns |
| tt_025C_1v80 | setup_CLK_D_fall_constraint | 2 | 6 | 4 | -3.8 ps against 1.0 ps at 0.1733 ns, other axis 1.5 ns |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 1 | 6 | 6 | +22.8 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 2 | 6 | 6 | -13.6 ps against 1.1 ps at 0.1733 ns, other axis 1.5 ns |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 1 | 6 | 6 | -13.6 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 2 | 6 | 6 | +8.1 ps against 1.0 ps at 0.1733 ns, other axis 0.5 ns |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 1 | 6 | 6 | -14.9 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | hold_CLK_D_rise_constraint | 2 | 6 | 6 | +16.0 ps against 1.0 ps at 0.1733 ns, other axis 0.5 ns |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 1 | 6 | 6 | +16.7 ps against 1.5 ps at 0.8333 ns, other axis 1.5 ns |
| tt_100C_1v80 | recovery_CLK_RESET_B_rise_constraint | 2 | 6 | 4 | +16.6 ps against 3.9 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 1 | 6 | 2 | -13.7 ps against 8.1 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | removal_CLK_RESET_B_rise_constraint | 2 | 6 | 2 | +11.3 ps against 7.6 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 1 | 6 | 5 | +9.3 ps against 1.0 ps at 0.8333 ns, other axis 0.01 ns |
| tt_100C_1v80 | setup_CLK_D_fall_constraint | 2 | 6 | 5 | -4.4 ps against 1.0 ps at 0.1733 ns, other axis 1.5 ns |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 1 | 6 | 6 | +20.8 ps against 1.0 ps at 0.1733 ns, other axis 0.01 ns |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 2 | 6 | 6 | -14.0 ps against 1.1 ps at 0.1733 ns, other axis 1.5 ns |
