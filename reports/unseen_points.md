# Constraints at the unseen points

The unseen points of a constraint table come from its written grid. A one-axis table takes the midpoint of every interval, and a two-axis table the centres of the grid cells on one diagonal, with the shorter axis wrapping round, so that every interval of either axis holds one. Beside them stand the midpoints of the first and the last interval of each index of the kit's grid, taken together in both axes. No point is a grid value or a refinement probe. The own checks search each one directly on the netlist that the library was characterised on, over every state and history, from a bracket around the library's value that widens until it holds, and compare the library's interpolated value. The bound is 5 % of the direct value or 2 ps, whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose grid was refined is listed in the report Constraint grid refinement.

## tt_025C_1v80

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit 5dc8b55, 2026-12-21 03:14 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 17 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0577 | 167.45 | 163.51 | +3.94 | 8.18 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3027 | 504.50 | 504.50 | -0.00 | 25.23 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.0372 | 306.90 | 305.96 | +0.94 | 15.30 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 1.16665 | 638.63 | 643.88 | -5.25 | 32.19 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 411.99 | 415.93 | -3.94 | 20.80 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 638.93 | 646.43 | -7.50 | 32.32 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.11885 | 387.00 | 390.94 | -3.94 | 19.55 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.33665 | 511.87 | 514.12 | -2.25 | 25.71 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 519.35 | 522.16 | -2.81 | 26.11 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 739.53 | 745.53 | -6.00 | 37.28 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 0.66665 | 660.31 | 665.75 | -5.44 | 33.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.15035 | 395.11 | 385.79 | +9.32 | 19.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 461.76 | 458.94 | +2.83 | 22.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.39535 | 658.92 | 658.92 | +0.00 | 32.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -23.18 | -21.23 | -1.95 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -15.10 | -13.53 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0993 | 276.58 | 260.08 | +16.50 | 13.00 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -29.77 | -34.26 | +4.49 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 38.39 | 36.44 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | 46.62 | 44.27 | +2.34 | 1.11 |

sky130_fd_sc_hd__dfrtn_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0722 | 222.26 | 219.07 | +3.19 | 10.95 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3172 | 528.67 | 528.67 | -0.00 | 26.43 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | -363.38 | -363.57 | +0.19 | 18.18 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 0.255, 1 | -173.22 | -181.09 | +7.87 | 9.05 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 1, 0.255 | -651.76 | -665.26 | +13.50 | 33.26 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 1, 1 | -494.29 | -518.85 | +24.56 | 25.94 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 605.01 | 596.19 | +8.81 | 29.81 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 823.91 | 839.85 | -15.94 | 41.99 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 852.74 | 856.12 | -3.37 | 42.81 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 1070.52 | 1097.89 | -27.37 | 54.89 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.15035 | 395.16 | 385.79 | +9.38 | 19.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 461.78 | 458.96 | +2.81 | 22.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.39535 | 658.92 | 658.92 | +0.00 | 32.95 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -55.06 | -49.81 | -5.25 | 2.49 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 154.36 | 141.98 | +12.37 | 7.10 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.0982 | 262.18 | 243.43 | +18.75 | 12.17 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | -9.07 | -15.82 | +6.75 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 7.92 | 15.42 | -7.50 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1163 | 373.84 | 369.90 | +3.94 | 18.49 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3613 | 602.17 | 602.17 | -0.00 | 30.11 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 0.255 | 201.57 | 204.38 | -2.81 | 10.22 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 1 | 192.62 | 202.37 | -9.75 | 10.12 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 0.255 | 308.26 | 307.13 | +1.12 | 15.36 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 1 | 297.26 | 301.95 | -4.69 | 15.10 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1799 | 419.69 | 418.00 | +1.69 | 20.90 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 491.88 | 491.50 | +0.38 | 24.58 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4249 | 708.17 | 708.17 | +0.00 | 35.41 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -41.83 | -38.27 | -3.56 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -21.95 | -31.14 | +9.19 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09415 | 256.94 | 241.00 | +15.94 | 12.05 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -168.88 | -179.38 | +10.50 | 8.97 |
| setup_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | 113.52 | 107.71 | +5.81 | 5.39 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 30.48 | 38.36 | -7.87 | 2.00 |

## tt_100C_1v80

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit 5dc8b55, 2026-12-21 03:16 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 20 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0586 | 169.83 | 165.89 | +3.94 | 8.29 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3036 | 506.00 | 506.00 | -0.00 | 25.30 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_CLK_CLK_fall_constraint | 0.0891 | 254.47 | 242.47 | +12.00 | 12.12 | pass |
| pulse_CLK_CLK_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_fall_constraint | 0.3341 | 556.83 | 556.83 | -0.00 | 27.84 | pass |
| pulse_CLK_CLK_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | 309.81 | +4.31 | 15.49 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | 400.56 | -4.31 | 20.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | 594.50 | -6.75 | 29.73 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | 441.56 | -5.62 | 22.08 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | 578.77 | -3.75 | 28.94 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | 498.28 | -2.62 | 24.91 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | 685.90 | -5.06 | 34.29 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | 732.56 | -6.19 | 36.63 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13275 | 359.16 | 352.46 | +6.71 | 17.62 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | 425.38 | +0.19 | 21.27 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37775 | 629.58 | 629.58 | -0.00 | 31.48 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.072 | 220.17 | 216.80 | +3.38 | 10.84 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.317 | 528.33 | 528.33 | -0.00 | 26.42 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 563.92 | 561.29 | +2.63 | 28.06 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 750.78 | 769.15 | -18.38 | 38.46 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 759.42 | 762.61 | -3.19 | 38.13 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 945.12 | 968.37 | -23.25 | 48.42 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13265 | 359.10 | 352.35 | +6.75 | 17.62 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | 425.31 | +0.02 | 21.27 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37765 | 629.42 | 629.42 | -0.00 | 31.47 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 59.88 | 55.57 | +4.31 | 2.78 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 131.32 | 123.45 | +7.87 | 6.17 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.0861 | 237.36 | 223.67 | +13.69 | 11.18 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -160.31 | -172.50 | +12.19 | 8.62 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 27.38 | 24.94 | +2.44 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 14.73 | 18.29 | -3.56 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11385 | 360.74 | 356.25 | +4.49 | 17.81 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.35885 | 598.08 | 598.08 | -0.00 | 29.90 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | 87.60 | +3.56 | 4.38 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | 262.92 | +5.81 | 13.15 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | 14.16 | -0.37 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | 184.36 | +1.50 | 9.22 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1564 | 375.82 | 373.38 | +2.44 | 18.67 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | 462.24 | +0.36 | 23.11 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4014 | 669.00 | 669.00 | -0.00 | 33.45 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -25.02 | -22.21 | -2.81 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -26.09 | -35.47 | +9.37 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.08375 | 233.96 | 221.96 | +12.00 | 11.10 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -176.38 | -188.01 | +11.62 | 9.40 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 200.89 | 211.77 | -10.88 | 10.59 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 33.51 | 42.14 | -8.62 | 2.11 |

## tt_100C_1v80_vth_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:21 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05935 | 172.77 | 169.02 | +3.75 | 8.45 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30435 | 507.25 | 507.25 | -0.00 | 25.36 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 322.63 | 318.13 | +4.50 | 15.91 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 405.55 | 409.67 | -4.12 | 20.48 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 606.33 | 613.27 | -6.94 | 30.66 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 445.92 | 451.35 | -5.44 | 22.57 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 588.23 | 591.98 | -3.75 | 29.60 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 502.74 | 505.37 | -2.63 | 25.27 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 697.29 | 702.54 | -5.25 | 35.13 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 744.19 | 750.57 | -6.38 | 37.53 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.14005 | 377.21 | 369.77 | +7.44 | 18.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 441.70 | 440.75 | +0.95 | 22.04 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.38505 | 641.75 | 641.75 | -0.00 | 32.09 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0928 | 263.96 | 251.02 | +12.94 | 12.55 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07325 | 225.09 | 221.90 | +3.19 | 11.10 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31825 | 530.42 | 530.42 | -0.00 | 26.52 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.14005 | 377.29 | 369.79 | +7.50 | 18.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 441.71 | 440.77 | +0.94 | 22.04 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.38505 | 641.75 | 641.75 | -0.00 | 32.09 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -70.58 | -65.15 | -5.44 | 3.26 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 138.80 | 129.43 | +9.37 | 6.47 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.08995 | 246.77 | 232.15 | +14.63 | 11.61 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -175.08 | -185.96 | +10.88 | 9.30 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +18.44 | change +16.56 | +1.87 | 1.66 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 19.84 | 16.09 | +3.75 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 7.09 | 11.97 | -4.88 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11675 | 371.71 | 367.46 | +4.25 | 18.37 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36175 | 602.92 | 602.92 | -0.00 | 30.15 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 0.255 | 203.74 | 207.12 | -3.38 | 10.36 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 1 | 207.69 | 218.38 | -10.69 | 10.92 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 0.255 | 298.77 | 297.27 | +1.50 | 14.86 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 1 | 300.89 | 305.95 | -5.06 | 15.30 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.16445 | 393.36 | 390.92 | +2.44 | 19.55 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 474.35 | 473.97 | +0.37 | 23.70 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40945 | 682.42 | 682.42 | +0.00 | 34.12 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -30.38 | -27.19 | -3.19 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -30.06 | -39.63 | +9.56 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0873 | 243.00 | 230.25 | +12.75 | 11.51 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -182.96 | -194.58 | +11.63 | 9.73 |
| setup_CLK_D_fall_constraint | the ageing change check | 0.255, 0.255 | change +7.13 | change +6.38 | +0.75 | 0.64 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 37.85 | 46.48 | -8.62 | 2.32 |

## tt_100C_1v80_vth_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:22 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0597 | 173.93 | 169.99 | +3.94 | 8.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3047 | 507.83 | 507.83 | -0.00 | 25.39 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 325.51 | 321.01 | +4.50 | 16.05 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 408.70 | 412.63 | -3.94 | 20.63 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 612.46 | 619.40 | -6.94 | 30.97 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 449.30 | 454.55 | -5.25 | 22.73 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 592.66 | 596.41 | -3.75 | 29.82 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 505.27 | 507.90 | -2.63 | 25.39 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 702.72 | 708.16 | -5.44 | 35.41 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 750.15 | 756.71 | -6.56 | 37.84 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1426 | 383.47 | 375.77 | +7.70 | 18.79 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 447.21 | 445.81 | +1.40 | 22.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3876 | 646.00 | 646.00 | -0.00 | 32.30 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09405 | 267.12 | 253.80 | +13.31 | 12.69 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07375 | 226.90 | 223.71 | +3.19 | 11.19 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31875 | 531.25 | 531.25 | -0.00 | 26.56 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1426 | 383.59 | 375.91 | +7.69 | 18.80 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 447.23 | 445.73 | +1.50 | 22.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3876 | 646.00 | 646.00 | -0.00 | 32.30 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -69.56 | -63.94 | -5.63 | 3.20 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 141.24 | 131.49 | +9.75 | 6.57 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.09125 | 250.01 | 235.01 | +15.00 | 11.75 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -179.99 | -190.49 | +10.50 | 9.52 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +24.59 | change +22.15 | +2.44 | 2.22 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 17.29 | 12.98 | +4.31 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 4.64 | 9.89 | -5.25 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11775 | 375.44 | 371.37 | +4.06 | 18.57 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36275 | 604.58 | 604.58 | -0.00 | 30.23 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 0.255 | 204.94 | 208.32 | -3.37 | 10.42 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 1 | 209.85 | 220.54 | -10.69 | 11.03 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 0.255 | 299.37 | 297.87 | +1.50 | 14.89 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 1 | 302.40 | 307.46 | -5.06 | 15.37 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.16725 | 399.39 | 396.95 | +2.44 | 19.85 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 478.32 | 477.76 | +0.56 | 23.89 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.41225 | 687.08 | 687.08 | -0.00 | 34.35 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -32.17 | -28.79 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -31.37 | -40.93 | +9.56 | 2.05 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0885 | 246.07 | 232.95 | +13.13 | 11.65 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -185.07 | -196.70 | +11.62 | 9.83 |
| setup_CLK_D_fall_constraint | the ageing change check | 0.255, 0.255 | change +9.46 | change +8.52 | +0.94 | 0.85 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 39.17 | 47.79 | -8.62 | 2.39 |

## tt_100C_1v80_vthmu_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:25 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05995 | 174.83 | 171.08 | +3.75 | 8.55 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30495 | 508.25 | 508.25 | -0.00 | 25.41 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 328.27 | 323.77 | +4.50 | 16.19 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 411.00 | 414.94 | -3.94 | 20.75 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 614.18 | 621.31 | -7.12 | 31.07 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 451.48 | 456.73 | -5.25 | 22.84 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 594.64 | 598.39 | -3.75 | 29.92 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 507.70 | 510.32 | -2.63 | 25.52 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 704.71 | 709.96 | -5.25 | 35.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 752.07 | 758.63 | -6.56 | 37.93 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1442 | 388.43 | 380.65 | +7.78 | 19.03 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 450.82 | 449.19 | +1.64 | 22.46 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3892 | 648.67 | 648.67 | -0.00 | 32.43 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0952 | 270.89 | 257.39 | +13.50 | 12.87 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0743 | 228.79 | 225.60 | +3.19 | 11.28 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3193 | 532.17 | 532.17 | -0.00 | 26.61 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1442 | 388.51 | 380.63 | +7.87 | 19.03 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 450.84 | 449.15 | +1.69 | 22.46 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3892 | 648.67 | 648.67 | -0.00 | 32.43 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -70.06 | -64.24 | -5.81 | 3.21 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 142.50 | 132.75 | +9.75 | 6.64 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.09215 | 252.96 | 237.77 | +15.19 | 11.89 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -184.83 | -194.95 | +10.13 | 9.75 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +28.92 | change +26.11 | +2.81 | 2.61 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 18.69 | 14.19 | +4.50 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 3.87 | 9.30 | -5.44 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11895 | 379.31 | 375.25 | +4.06 | 18.76 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36395 | 606.58 | 606.58 | -0.00 | 30.33 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 102.01 | 97.70 | +4.31 | 4.88 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 293.06 | 287.81 | +5.25 | 14.39 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 28.37 | 28.18 | +0.19 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 213.89 | 212.95 | +0.94 | 10.65 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 0.255 | 206.04 | 209.41 | -3.37 | 10.47 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 1 | 210.62 | 221.31 | -10.69 | 11.07 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 0.255 | 300.82 | 299.32 | +1.50 | 14.97 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 1 | 303.58 | 308.64 | -5.06 | 15.43 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1688 | 403.43 | 400.99 | +2.44 | 20.05 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 480.82 | 480.07 | +0.75 | 24.00 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4138 | 689.67 | 689.67 | -0.00 | 34.48 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -32.98 | -29.60 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -31.13 | -40.70 | +9.56 | 2.03 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.08945 | 249.22 | 235.91 | +13.31 | 11.80 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -185.79 | -197.23 | +11.44 | 9.86 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 39.03 | 47.66 | -8.62 | 2.38 |

## tt_100C_1v80_vthmu_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:25 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0604 | 176.54 | 172.79 | +3.75 | 8.64 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3054 | 509.00 | 509.00 | -0.00 | 25.45 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 333.14 | 328.64 | +4.50 | 16.43 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 416.11 | 420.05 | -3.94 | 21.00 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 623.07 | 630.19 | -7.12 | 31.51 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 456.85 | 461.92 | -5.06 | 23.10 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 601.29 | 605.04 | -3.75 | 30.25 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 511.97 | 514.41 | -2.44 | 25.72 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 712.75 | 718.19 | -5.44 | 35.91 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 760.75 | 767.31 | -6.56 | 38.37 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1483 | 398.81 | 390.58 | +8.22 | 19.53 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 459.65 | 457.44 | +2.21 | 22.87 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3933 | 655.50 | 655.50 | -0.00 | 32.78 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0974 | 276.70 | 262.64 | +14.06 | 13.13 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0751 | 231.79 | 228.60 | +3.19 | 11.43 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3201 | 533.50 | 533.50 | -0.00 | 26.68 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | -364.10 | -365.97 | +1.88 | 18.30 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 0.255, 1 | -192.99 | -202.55 | +9.56 | 10.13 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 1, 0.255 | -617.02 | -628.83 | +11.81 | 31.44 | pass |
| recovery_CLK_N_RESET_B_rise_constraint | 1, 1 | -476.54 | -499.41 | +22.87 | 24.97 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1483 | 398.85 | 390.60 | +8.25 | 19.53 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 459.66 | 457.41 | +2.25 | 22.87 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3933 | 655.50 | 655.50 | -0.00 | 32.78 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -68.86 | -62.86 | -6.00 | 3.14 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 146.26 | 135.76 | +10.50 | 6.79 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.09435 | 258.47 | 242.54 | +15.94 | 12.13 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +38.64 | change +35.08 | +3.56 | 3.51 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 15.74 | 10.49 | +5.25 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 0.28 | 6.47 | -6.19 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.12065 | 385.70 | 381.65 | +4.05 | 19.08 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36565 | 609.42 | 609.42 | -0.00 | 30.47 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 105.63 | 100.94 | +4.69 | 5.05 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 301.12 | 296.05 | +5.06 | 14.80 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 33.21 | 32.83 | +0.37 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 223.17 | 222.23 | +0.94 | 11.11 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 0.255 | 208.12 | 211.31 | -3.19 | 10.57 | pass |
| removal_CLK_SET_B_rise_constraint | 0.255, 1 | 213.73 | 224.23 | -10.50 | 11.21 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 0.255 | 302.17 | 300.67 | +1.50 | 15.03 | pass |
| removal_CLK_SET_B_rise_constraint | 1, 1 | 305.95 | 311.01 | -5.06 | 15.55 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1731 | 413.03 | 410.40 | +2.63 | 20.52 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 487.00 | 486.25 | +0.75 | 24.31 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4181 | 696.83 | 696.83 | -0.00 | 34.84 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -35.52 | -32.15 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -32.77 | -42.33 | +9.56 | 2.12 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09145 | 254.51 | 240.82 | +13.69 | 12.04 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -188.87 | -200.31 | +11.44 | 10.02 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 40.75 | 49.37 | -8.62 | 2.47 |

## tt_100C_1v80_static_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:28 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.058 | 167.83 | 163.89 | +3.94 | 8.19 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.303 | 505.00 | 505.00 | -0.00 | 25.25 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.28 | 310.15 | +4.13 | 15.51 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.31 | 400.62 | -4.31 | 20.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.97 | 594.91 | -6.94 | 29.75 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.88 | 441.50 | -5.63 | 22.08 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 574.18 | 577.93 | -3.75 | 28.90 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 493.31 | 496.12 | -2.81 | 24.81 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 678.72 | 683.97 | -5.25 | 34.20 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 723.50 | 729.87 | -6.37 | 36.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.46 | 352.75 | +6.71 | 17.64 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.79 | 425.75 | +0.04 | 21.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | 629.75 | -0.00 | 31.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09385 | 267.86 | 254.55 | +13.31 | 12.73 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07445 | 228.75 | 225.37 | +3.38 | 11.27 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31945 | 532.42 | 532.42 | -0.00 | 26.62 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 564.10 | 561.48 | +2.62 | 28.07 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 751.08 | 769.64 | -18.56 | 38.48 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 759.33 | 762.52 | -3.19 | 38.13 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 945.19 | 968.44 | -23.25 | 48.42 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.53 | 352.78 | +6.75 | 17.64 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.79 | 425.71 | +0.08 | 21.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | 629.75 | -0.00 | 31.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -80.47 | -74.47 | -6.00 | 3.72 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 131.61 | 123.36 | +8.25 | 6.17 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.08575 | 235.77 | 222.27 | +13.50 | 11.11 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -159.76 | -172.13 | +12.37 | 8.61 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 39.46 | 36.09 | +3.38 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 12.38 | 16.13 | -3.75 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1122 | 356.75 | 352.56 | +4.19 | 17.63 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3572 | 595.33 | 595.33 | -0.00 | 29.77 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 101.10 | 96.78 | +4.31 | 4.84 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 289.55 | 284.12 | +5.44 | 14.21 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 27.36 | 27.36 | +0.00 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 210.29 | 209.17 | +1.13 | 10.46 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.15615 | 375.25 | 372.82 | +2.44 | 18.64 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.22 | 461.84 | +0.38 | 23.09 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40115 | 668.58 | 668.58 | -0.00 | 33.43 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -32.91 | -29.53 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -28.90 | -38.27 | +9.37 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.088 | 245.73 | 232.79 | +12.94 | 11.64 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -175.14 | -186.95 | +11.81 | 9.35 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 199.94 | 211.00 | -11.06 | 10.55 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 36.49 | 45.11 | -8.62 | 2.26 |

## tt_100C_1v80_static_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:29 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0578 | 167.21 | 163.27 | +3.94 | 8.16 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3028 | 504.67 | 504.67 | -0.00 | 25.23 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.31 | 310.18 | +4.13 | 15.51 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.32 | 400.63 | -4.31 | 20.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 588.09 | 595.02 | -6.94 | 29.75 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.88 | 441.51 | -5.63 | 22.08 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 573.95 | 577.70 | -3.75 | 28.88 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 492.60 | 495.42 | -2.81 | 24.77 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 678.12 | 683.18 | -5.06 | 34.16 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 722.66 | 729.04 | -6.38 | 36.45 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.46 | 352.75 | +6.71 | 17.64 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.79 | 425.75 | +0.04 | 21.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | 629.75 | -0.00 | 31.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0954 | 272.30 | 258.80 | +13.50 | 12.94 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0753 | 231.63 | 228.26 | +3.38 | 11.41 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3203 | 533.83 | 533.83 | -0.00 | 26.69 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 564.10 | 561.48 | +2.62 | 28.07 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 751.18 | 769.74 | -18.56 | 38.49 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 759.28 | 762.47 | -3.19 | 38.12 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 945.24 | 968.49 | -23.25 | 48.42 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.53 | 352.78 | +6.75 | 17.64 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.79 | 425.71 | +0.08 | 21.29 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | 629.75 | -0.00 | 31.49 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -82.66 | -76.29 | -6.38 | 3.81 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 131.63 | 123.38 | +8.25 | 6.17 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.08575 | 235.50 | 222.00 | +13.50 | 11.10 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -159.60 | -171.97 | +12.38 | 8.60 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 43.38 | 39.82 | +3.56 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 11.66 | 15.60 | -3.94 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1117 | 355.45 | 351.35 | +4.10 | 17.57 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3567 | 594.50 | 594.50 | -0.00 | 29.73 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 104.41 | 99.91 | +4.50 | 5.00 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 296.43 | 291.00 | +5.44 | 14.55 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 31.79 | 31.60 | +0.19 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 218.29 | 217.17 | +1.13 | 10.86 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.15605 | 374.99 | 372.74 | +2.25 | 18.64 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.06 | 461.80 | +0.26 | 23.09 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40105 | 668.42 | 668.42 | +0.00 | 33.42 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -35.47 | -32.09 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -29.79 | -39.17 | +9.37 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.08945 | 249.71 | 236.40 | +13.31 | 11.82 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -174.66 | -186.66 | +12.00 | 9.33 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 199.67 | 210.73 | -11.06 | 10.54 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 37.44 | 46.07 | -8.62 | 2.30 |

## tt_100C_1v80_toggle_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:34 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05925 | 172.32 | 168.38 | +3.94 | 8.42 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30425 | 507.08 | 507.08 | -0.00 | 25.35 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 317.90 | 313.59 | +4.31 | 15.68 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 399.27 | 403.58 | -4.31 | 20.18 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 590.11 | 596.86 | -6.75 | 29.84 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 438.73 | 444.16 | -5.44 | 22.21 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 576.84 | 580.59 | -3.75 | 29.03 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 496.74 | 499.36 | -2.63 | 24.97 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 681.50 | 686.57 | -5.06 | 34.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.35 | 732.53 | -6.19 | 36.63 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1343 | 364.40 | 357.58 | +6.82 | 17.88 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 429.07 | 428.94 | +0.13 | 21.45 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3793 | 632.17 | 632.17 | -0.00 | 31.61 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0925 | 263.07 | 250.13 | +12.94 | 12.51 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.073 | 224.18 | 221.00 | +3.19 | 11.05 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.318 | 530.00 | 530.00 | -0.00 | 26.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1343 | 364.49 | 357.55 | +6.94 | 17.88 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 429.07 | 428.89 | +0.19 | 21.44 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3793 | 632.17 | 632.17 | -0.00 | 31.61 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -70.75 | -65.50 | -5.25 | 3.27 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 138.11 | 128.93 | +9.19 | 6.45 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.08955 | 245.82 | 231.19 | +14.63 | 11.56 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -173.19 | -184.26 | +11.06 | 9.21 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +10.86 | change +9.55 | +1.31 | 0.95 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 20.07 | 16.32 | +3.75 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 7.79 | 12.47 | -4.69 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1163 | 370.05 | 365.77 | +4.28 | 18.29 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3613 | 602.17 | 602.17 | -0.00 | 30.11 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 97.42 | 93.29 | +4.12 | 4.66 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 284.62 | 279.18 | +5.44 | 13.96 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 22.66 | 22.66 | +0.00 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 204.39 | 203.27 | +1.12 | 10.16 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1573 | 377.93 | 375.50 | +2.44 | 18.77 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 463.98 | 463.72 | +0.27 | 23.19 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4023 | 670.50 | 670.50 | -0.00 | 33.53 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -29.77 | -26.59 | -3.19 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -29.76 | -39.32 | +9.56 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.08695 | 242.03 | 229.28 | +12.75 | 11.46 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -178.94 | -190.75 | +11.81 | 9.54 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 203.81 | 214.87 | -11.06 | 10.74 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 37.50 | 46.13 | -8.63 | 2.31 |

## tt_100C_1v80_toggle_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:35 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:15 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05945 | 173.14 | 169.20 | +3.94 | 8.46 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30445 | 507.42 | 507.42 | -0.00 | 25.37 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 319.18 | 314.87 | +4.31 | 15.74 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 400.37 | 404.49 | -4.13 | 20.22 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 590.88 | 597.82 | -6.94 | 29.89 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 439.68 | 445.12 | -5.44 | 22.26 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 577.42 | 581.17 | -3.75 | 29.06 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 497.22 | 499.84 | -2.62 | 24.99 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 681.78 | 687.03 | -5.25 | 34.35 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.47 | 732.85 | -6.38 | 36.64 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13485 | 366.16 | 359.33 | +6.83 | 17.97 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 430.32 | 430.06 | +0.26 | 21.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37985 | 633.08 | 633.08 | -0.00 | 31.65 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0936 | 265.98 | 252.66 | +13.31 | 12.63 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07345 | 225.81 | 222.44 | +3.38 | 11.12 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31845 | 530.75 | 530.75 | -0.00 | 26.54 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13485 | 366.28 | 359.34 | +6.94 | 17.97 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 430.33 | 429.95 | +0.37 | 21.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37985 | 633.08 | 633.08 | -0.00 | 31.65 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -69.77 | -64.34 | -5.44 | 3.22 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 140.45 | 130.89 | +9.56 | 6.54 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.09075 | 248.70 | 233.88 | +14.81 | 11.69 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -177.39 | -188.08 | +10.69 | 9.40 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +14.43 | change +12.55 | +1.87 | 1.26 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 17.65 | 13.53 | +4.12 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 5.52 | 10.77 | -5.25 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1171 | 373.16 | 368.98 | +4.18 | 18.45 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3621 | 603.50 | 603.50 | -0.00 | 30.18 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 99.57 | 95.26 | +4.31 | 4.76 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 289.85 | 284.60 | +5.25 | 14.23 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 25.60 | 25.41 | +0.19 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 210.41 | 209.28 | +1.13 | 10.46 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1576 | 378.62 | 376.18 | +2.44 | 18.81 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 464.44 | 464.04 | +0.40 | 23.20 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4026 | 671.00 | 671.00 | +0.00 | 33.55 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -31.25 | -27.87 | -3.37 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -30.94 | -40.51 | +9.56 | 2.03 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.088 | 244.75 | 231.82 | +12.94 | 11.59 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -179.81 | -191.62 | +11.81 | 9.58 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 204.87 | 215.93 | -11.06 | 10.80 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 38.76 | 47.39 | -8.63 | 2.37 |

## tt_100C_1v80_togglerec_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:35 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0587 | 170.35 | 166.42 | +3.94 | 8.32 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3037 | 506.17 | 506.17 | -0.00 | 25.31 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 315.02 | 310.70 | +4.31 | 15.54 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.79 | 401.10 | -4.31 | 20.05 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 588.06 | 594.81 | -6.75 | 29.74 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 436.37 | 441.99 | -5.62 | 22.10 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 574.87 | 578.62 | -3.75 | 28.93 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 494.94 | 497.57 | -2.63 | 24.88 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 679.93 | 684.99 | -5.06 | 34.25 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 724.99 | 731.18 | -6.19 | 36.56 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1331 | 360.53 | 353.79 | +6.74 | 17.69 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 426.35 | 426.31 | +0.04 | 21.32 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3781 | 630.17 | 630.17 | -0.00 | 31.51 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09085 | 258.85 | 246.29 | +12.56 | 12.31 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0722 | 221.19 | 218.00 | +3.19 | 10.90 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3172 | 528.67 | 528.67 | -0.00 | 26.43 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1331 | 360.63 | 353.88 | +6.75 | 17.69 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 426.35 | 426.22 | +0.13 | 21.31 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3781 | 630.17 | 630.17 | -0.00 | 31.51 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -72.10 | -67.03 | -5.06 | 3.35 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 135.03 | 126.41 | +8.62 | 6.32 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.0879 | 241.62 | 227.56 | +14.06 | 11.38 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -166.57 | -178.19 | +11.63 | 8.91 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 1 | change +4.23 | change +3.67 | +0.56 | 0.50 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 22.43 | 19.24 | +3.19 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 11.01 | 15.32 | -4.31 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1146 | 363.80 | 359.37 | +4.42 | 17.97 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3596 | 599.33 | 599.33 | -0.00 | 29.97 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 94.06 | 90.12 | +3.94 | 4.51 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 276.86 | 271.24 | +5.63 | 13.56 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 17.89 | 18.07 | -0.19 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 195.22 | 193.91 | +1.31 | 9.70 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1568 | 376.82 | 374.38 | +2.44 | 18.72 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 463.23 | 462.88 | +0.35 | 23.14 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4018 | 669.67 | 669.67 | +0.00 | 33.48 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -27.02 | -24.02 | -3.00 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -28.18 | -37.55 | +9.37 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0853 | 237.81 | 225.44 | +12.38 | 11.27 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -177.91 | -189.53 | +11.62 | 9.48 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 202.58 | 213.64 | -11.06 | 10.68 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 35.73 | 44.36 | -8.63 | 2.22 |

## tt_100C_1v80_togglerec_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:35 UTC, on the library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote on the capacitance-only extraction.

sky130_fd_sc_hd__dfrtp_1: 16 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0587 | 170.46 | 166.71 | +3.75 | 8.34 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3037 | 506.17 | 506.17 | -0.00 | 25.31 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 315.33 | 311.01 | +4.31 | 15.55 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 397.04 | 401.35 | -4.31 | 20.07 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 588.15 | 594.90 | -6.75 | 29.75 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 436.55 | 442.18 | -5.62 | 22.11 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 574.80 | 578.55 | -3.75 | 28.93 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 494.71 | 497.52 | -2.81 | 24.88 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 679.61 | 684.68 | -5.06 | 34.23 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 724.60 | 730.78 | -6.19 | 36.54 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1333 | 361.14 | 354.38 | +6.77 | 17.72 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 426.80 | 426.69 | +0.12 | 21.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3783 | 630.50 | 630.50 | -0.00 | 31.53 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09135 | 260.18 | 247.43 | +12.75 | 12.37 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

sky130_fd_sc_hd__dfrtn_1: 8 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0723 | 221.55 | 218.37 | +3.19 | 10.92 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3173 | 528.83 | 528.83 | -0.00 | 26.44 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1333 | 361.16 | 354.41 | +6.75 | 17.72 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 426.80 | 426.65 | +0.15 | 21.33 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3783 | 630.50 | 630.50 | -0.00 | 31.53 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | unseen points | 0.255, 0.255 | -71.50 | -66.44 | -5.06 | 3.32 |
| hold_CLK_N_D_rise_constraint | unseen points | 0.255, 0.255 | 136.22 | 127.41 | +8.81 | 6.37 |
| pulse_CLK_N_CLK_N_fall_constraint | unseen points | 0.0885 | 243.11 | 228.67 | +14.44 | 11.43 |
| recovery_CLK_N_RESET_B_rise_constraint | unseen points | 0.255, 1 | -168.58 | -180.01 | +11.44 | 9.00 |
| removal_CLK_N_RESET_B_rise_constraint | the ageing change check | 0.255, 0.255 | change +6.17 | change +5.23 | +0.94 | 0.52 |
| setup_CLK_N_D_fall_constraint | unseen points | 1, 0.255 | 20.85 | 17.47 | +3.37 | 2.00 |
| setup_CLK_N_D_rise_constraint | unseen points | 0.255, 1 | 9.90 | 14.40 | -4.50 | 2.00 |

sky130_fd_sc_hd__dfstp_4: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11485 | 364.89 | 360.54 | +4.35 | 18.03 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.35985 | 599.75 | 599.75 | -0.00 | 29.99 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 95.02 | 91.08 | +3.94 | 4.55 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 279.49 | 273.86 | +5.63 | 13.69 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 19.24 | 19.24 | -0.00 | 2.00 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 198.23 | 196.92 | +1.31 | 9.85 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1569 | 377.08 | 374.64 | +2.44 | 18.73 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 463.39 | 463.10 | +0.30 | 23.15 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4019 | 669.83 | 669.83 | -0.00 | 33.49 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | unseen points | 0.255, 0.255 | -27.65 | -24.47 | -3.19 | 2.00 |
| hold_CLK_D_rise_constraint | unseen points | 1, 0.255 | -28.86 | -38.23 | +9.37 | 2.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.08585 | 239.12 | 226.74 | +12.38 | 11.34 |
| recovery_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | -178.39 | -190.21 | +11.81 | 9.51 |
| removal_CLK_SET_B_rise_constraint | unseen points | 0.255, 1 | 203.22 | 214.09 | -10.87 | 10.70 |
| setup_CLK_D_rise_constraint | unseen points | 1, 0.255 | 36.42 | 45.05 | -8.63 | 2.25 |

## tt_025C_1v80 on the kit's plain SPICE

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:35 UTC, on the library that the study run of commit 5dc8b55, 2026-12-21 03:15 UTC wrote on the kit's plain SPICE.

sky130_fd_sc_hd__dfrtp_1: 12 points, 0 past their bound.

| Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.02935 | 79.31 | 77.81 | +1.50 | 3.89 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | 425.00 | +0.00 | 21.25 | pass |
| pulse_CLK_CLK_rise_constraint | 0.27435 | 457.25 | 457.25 | +0.00 | 22.86 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 152.73 | 146.54 | +6.19 | 7.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 387.28 | 385.22 | +2.06 | 19.26 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 113.07 | 114.94 | -1.88 | 5.75 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 347.19 | 351.88 | -4.69 | 17.59 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.0954 | 245.09 | 241.05 | +4.04 | 12.05 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.00 | 425.00 | -0.00 | 21.25 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3404 | 567.33 | 567.33 | -0.00 | 28.37 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | 1666.67 | -0.00 | 83.33 | pass |

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, the ageing change that an aged library gives missed the change check, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | the hold class median, 32.0 % against 25 % | | | | | |
| hold_CLK_D_rise_constraint | the hold class median, 32.0 % against 25 % | | | | | |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.05095 | 141.15 | 134.02 | +7.13 | 6.70 |
| recovery_CLK_RESET_B_rise_constraint | the recovery class median, 77.9 % against 25 % | | | | | |
| removal_CLK_RESET_B_rise_constraint | the removal class median, 28.5 % against 25 % | | | | | |
| setup_CLK_D_rise_constraint | unseen points | 0.255, 1 | 116.62 | 104.24 | +12.37 | 5.21 |

## Fixed cases

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:58 UTC. A review probe of the libraries at random off-grid slews found these arc-points past the bound. `tests/cases/probe_points.toml` keeps them, and each is searched as a gate point is. A case that misses stands in `signoff/pending`.

| Corner | Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
