# Constraints at the unseen points

The unseen points of a constraint table are the midpoints of the first and the last interval of each index of the kit's grid, taken together in both axes. The own checks search each one directly on the netlist that the library was characterised on, over every state and history, from a bracket around the library's value that widens until it holds, and compare the library's interpolated value. The bound is 5 % of the direct value or 2 ps, whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose grid was refined is listed in the report Constraint grid refinement.

## tt_025C_1v80

Made by `make check` in the run of commit 4fded12, 2026-12-20 14:40 UTC, on the library that the study run of commit 4fded12, 2026-12-20 14:38 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 22 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_CLK_CLK_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_rise_constraint | 0.255, 0.255 | 87.76 | 87.76 | -0.00 | 4.39 | pass |
| setup_CLK_D_rise_constraint | 0.255, 1 | 172.96 | 170.42 | +2.54 | 8.52 | pass |
| setup_CLK_D_rise_constraint | 1, 0.255 | 55.28 | 57.23 | -1.95 | 2.86 | pass |
| setup_CLK_D_rise_constraint | 1, 1 | 131.89 | 132.47 | -0.59 | 6.62 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 159.67 | 157.52 | +2.15 | 7.88 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 444.05 | 444.05 | +0.00 | 22.20 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 77.40 | 76.81 | +0.59 | 3.84 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 353.92 | 354.90 | -0.98 | 17.74 | pass |
| hold_CLK_D_fall_constraint | 0.255, 0.255 | -69.10 | -68.71 | -0.39 | 3.44 | pass |
| hold_CLK_D_fall_constraint | 0.255, 1 | -306.72 | -307.89 | +1.17 | 15.39 | pass |
| hold_CLK_D_fall_constraint | 1, 0.255 | 10.24 | 9.85 | +0.39 | 2.00 | pass |
| hold_CLK_D_fall_constraint | 1, 1 | -231.85 | -232.83 | +0.98 | 11.64 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 412.00 | 415.90 | -3.91 | 20.80 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 631.06 | 646.29 | -15.23 | 32.31 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 511.18 | 522.32 | -11.13 | 26.12 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 723.88 | 745.56 | -21.68 | 37.28 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 461.75 | 458.98 | +2.77 | 22.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a point of each missed its bound. Each row gives the worst point, from the library that the study wrote before it left the table out.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|
| hold_CLK_D_rise_constraint | 1, 0.255 | -30.48 | -32.63 | +2.15 | 2.00 |
| recovery_CLK_RESET_B_rise_constraint | 0.255, 1 | -10.37 | -19.16 | +8.79 | 3.00 |

## tt_100C_1v80

Made by `make check` in the run of commit 4fded12, 2026-12-20 14:40 UTC, on the library that the study run of commit 4fded12, 2026-12-20 14:38 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 22 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_CLK_CLK_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_rise_constraint | 0.255, 0.255 | 87.02 | 87.41 | -0.39 | 4.37 | pass |
| setup_CLK_D_rise_constraint | 0.255, 1 | 157.59 | 155.44 | +2.15 | 7.77 | pass |
| setup_CLK_D_rise_constraint | 1, 0.255 | 57.43 | 59.78 | -2.34 | 2.99 | pass |
| setup_CLK_D_rise_constraint | 1, 1 | 120.57 | 121.15 | -0.59 | 6.06 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 144.37 | 143.01 | +1.37 | 7.15 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 382.68 | 382.09 | +0.59 | 19.10 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 67.91 | 67.91 | +0.00 | 3.40 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 299.94 | 300.72 | -0.78 | 15.04 | pass |
| hold_CLK_D_fall_constraint | 0.255, 0.255 | -56.71 | -56.71 | -0.00 | 2.84 | pass |
| hold_CLK_D_fall_constraint | 0.255, 1 | -252.78 | -252.58 | -0.20 | 12.63 | pass |
| hold_CLK_D_fall_constraint | 1, 0.255 | 15.40 | 14.62 | +0.78 | 2.00 | pass |
| hold_CLK_D_fall_constraint | 1, 1 | -181.88 | -182.27 | +0.39 | 9.11 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.28 | 400.58 | -4.30 | 20.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 580.98 | 594.65 | -13.67 | 29.73 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 488.20 | 498.36 | -10.16 | 24.92 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 667.06 | 686.00 | -18.95 | 34.30 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | 425.39 | +0.17 | 21.27 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a point of each missed its bound. Each row gives the worst point, from the library that the study wrote before it left the table out.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|
| hold_CLK_D_rise_constraint | 1, 0.255 | -32.53 | -35.07 | +2.54 | 2.00 |
| recovery_CLK_RESET_B_rise_constraint | 0.255, 1 | -21.80 | -30.39 | +8.59 | 3.00 |

## tt_025C_1v80 on the kit's plain SPICE

No library is written here, so there is nothing to judge.
