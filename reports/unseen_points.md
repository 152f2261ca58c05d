# Constraints at the unseen points

The unseen points of a constraint table are the midpoints of the first and the last interval of each index of the kit's grid, taken together in both axes. The own checks search each one directly on the netlist that the library was characterised on, over every state and history, and compare the library's interpolated value. The bound is 5 % of the direct value or 2 ps, whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose grid was refined is listed in the report Constraint grid refinement.

## tt_025C_1v80

Made by `make check` in the run of commit 1c6b5c9, 2026-12-20 13:42 UTC, on the library that the study run of commit 1c6b5c9, 2026-12-20 13:42 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 22 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_CLK_CLK_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_rise_constraint | 0.255, 0.255 | 87.76 | 87.72 | +0.04 | 4.39 | pass |
| setup_CLK_D_rise_constraint | 0.255, 1 | 172.96 | 170.43 | +2.52 | 8.52 | pass |
| setup_CLK_D_rise_constraint | 1, 0.255 | 55.28 | 57.32 | -2.05 | 2.87 | pass |
| setup_CLK_D_rise_constraint | 1, 1 | 131.89 | 132.52 | -0.63 | 6.63 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 159.67 | 157.57 | +2.10 | 7.88 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 444.05 | 443.99 | +0.06 | 22.20 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 77.40 | 76.71 | +0.69 | 3.84 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 353.92 | 354.76 | -0.84 | 17.74 | pass |
| hold_CLK_D_fall_constraint | 0.255, 0.255 | -69.10 | -68.70 | -0.40 | 3.44 | pass |
| hold_CLK_D_fall_constraint | 0.255, 1 | -306.72 | -307.91 | +1.19 | 15.40 | pass |
| hold_CLK_D_fall_constraint | 1, 0.255 | 10.24 | 9.89 | +0.36 | 2.00 | pass |
| hold_CLK_D_fall_constraint | 1, 1 | -231.85 | -232.98 | +1.13 | 11.65 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 412.00 | 415.89 | -3.90 | 20.79 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 631.06 | 646.36 | -15.31 | 32.32 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 511.18 | 522.22 | -11.03 | 26.11 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 723.88 | 745.48 | -21.60 | 37.27 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 461.75 | 458.98 | +2.77 | 22.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a point of each missed its bound. Each row gives the worst point, from the library that the study wrote before it left the table out.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|
| hold_CLK_D_rise_constraint | 1, 0.255 | -30.48 | -32.50 | +2.02 | 2.00 |
| recovery_CLK_RESET_B_rise_constraint | 0.255, 1 | -10.37 | -19.14 | +8.77 | 3.00 |

## tt_100C_1v80

Made by `make check` in the run of commit 1c6b5c9, 2026-12-20 13:42 UTC, on the library that the study run of commit 1c6b5c9, 2026-12-20 13:42 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 22 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_CLK_CLK_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_rise_constraint | 0.255, 0.255 | 87.02 | 87.43 | -0.40 | 4.37 | pass |
| setup_CLK_D_rise_constraint | 0.255, 1 | 157.59 | 155.30 | +2.29 | 7.76 | pass |
| setup_CLK_D_rise_constraint | 1, 0.255 | 57.43 | 59.89 | -2.45 | 2.99 | pass |
| setup_CLK_D_rise_constraint | 1, 1 | 120.57 | 121.17 | -0.60 | 6.06 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 144.37 | 142.82 | +1.55 | 7.14 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 382.68 | 382.08 | +0.60 | 19.10 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 67.91 | 67.90 | +0.02 | 3.39 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 299.94 | 300.81 | -0.87 | 15.04 | pass |
| hold_CLK_D_fall_constraint | 0.255, 0.255 | -56.71 | -56.64 | -0.07 | 2.83 | pass |
| hold_CLK_D_fall_constraint | 0.255, 1 | -252.78 | -252.59 | -0.19 | 12.63 | pass |
| hold_CLK_D_fall_constraint | 1, 0.255 | 15.40 | 14.70 | +0.71 | 2.00 | pass |
| hold_CLK_D_fall_constraint | 1, 1 | -181.88 | -182.35 | +0.47 | 9.12 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.28 | 400.51 | -4.23 | 20.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 580.98 | 594.48 | -13.51 | 29.72 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 488.20 | 498.29 | -10.09 | 24.91 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 667.06 | 685.91 | -18.86 | 34.30 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | 425.39 | +0.17 | 21.27 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a point of each missed its bound. Each row gives the worst point, from the library that the study wrote before it left the table out.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|
| hold_CLK_D_rise_constraint | 1, 0.255 | -32.53 | -35.08 | +2.56 | 2.00 |
| recovery_CLK_RESET_B_rise_constraint | 0.255, 1 | -21.80 | -30.37 | +8.57 | 3.00 |

## tt_025C_1v80 on the kit's plain SPICE

No library is written here, so there is nothing to judge.
