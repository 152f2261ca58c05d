# Constraints at the unseen points

The unseen points of a constraint table come from its written grid. A one-axis table takes the midpoint of every interval, and a two-axis table the centres of the grid cells on one diagonal, with the shorter axis wrapping round, so that every interval of either axis holds one. Beside them stand the midpoints of the first and the last interval of each index of the kit's grid, taken together in both axes. No point is a grid value or a refinement probe. The own checks search each one directly on the netlist that the library was characterised on, over every state and history, from a bracket around the library's value that widens until it holds, and compare the library's interpolated value. The bound is 5 % of the direct value or 2 ps, whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose grid was refined is listed in the report Constraint grid refinement.

## tt_025C_1v80

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:06 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -23.18 | -21.23 | -1.95 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -15.10 | -13.53 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0993 | 276.58 | 260.08 | +16.50 | 13.00 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -29.77 | -34.26 | +4.49 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 38.39 | 36.44 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | 46.62 | 44.27 | +2.34 | 1.11 |

## tt_100C_1v80

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:07 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_vth_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:09 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0928 | 263.96 | 251.02 | +12.94 | 12.55 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_vth_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:11 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09405 | 267.12 | 253.80 | +13.31 | 12.69 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_vthmu_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:13 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0952 | 270.89 | 257.39 | +13.50 | 12.87 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_vthmu_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:14 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0974 | 276.70 | 262.64 | +14.06 | 13.13 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_static_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:16 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09385 | 267.86 | 254.55 | +13.31 | 12.73 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_static_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:57 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:19 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0954 | 272.30 | 258.80 | +13.50 | 12.94 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_toggle_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:22 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0925 | 263.07 | 250.13 | +12.94 | 12.51 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_toggle_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:25 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.0936 | 265.98 | 252.66 | +13.31 | 12.63 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_togglerec_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:27 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09085 | 258.85 | 246.29 | +12.56 | 12.31 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_100C_1v80_togglerec_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:30 UTC wrote on the capacitance-only extraction.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | refinement | 0.1007, 0.0644 | -18.76 | -17.00 | -1.76 | 1.00 |
| hold_CLK_D_rise_constraint | refinement | 0.1007, 0.01 | -18.30 | -16.74 | -1.56 | 1.00 |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.09135 | 260.18 | 247.43 | +12.75 | 12.37 |
| recovery_CLK_RESET_B_rise_constraint | refinement | 0.3548, 1.0555 | -40.96 | -45.06 | +4.10 | 1.50 |
| setup_CLK_D_fall_constraint | refinement | 0.3548, 0.0281 | 34.36 | 32.40 | +1.95 | 1.00 |
| setup_CLK_D_rise_constraint | refinement | 0.6111, 0.1007 | 34.56 | 33.39 | +1.17 | 1.00 |

## tt_025C_1v80 on the kit's plain SPICE

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the library that the study run of commit 7b632c0, 2026-12-20 23:32 UTC wrote on the kit's plain SPICE.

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

The study left these tables out of the library, since a refinement probe of each missed half the bound after the last round, a gate point missed the bound, or, in a plain library, its class missed its kit median. Each row gives the worst point, from the last round of the refinement or from the library that the study wrote before it left the table out, or the class median.

| Table | Left out by | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | the hold class median, 32.0 % against 25 % | | | | | |
| hold_CLK_D_rise_constraint | the hold class median, 32.0 % against 25 % | | | | | |
| pulse_CLK_CLK_fall_constraint | unseen points | 0.05095 | 141.15 | 134.02 | +7.13 | 6.70 |
| recovery_CLK_RESET_B_rise_constraint | the recovery class median, 77.9 % against 25 % | | | | | |
| removal_CLK_RESET_B_rise_constraint | the removal class median, 28.5 % against 25 % | | | | | |
| setup_CLK_D_rise_constraint | unseen points | 0.255, 1 | 116.62 | 104.24 | +12.37 | 5.21 |

## Fixed cases

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:07 UTC. A review probe of the libraries at random off-grid slews found these arc-points past the bound. `tests/cases/probe_points.toml` keeps them, and each is searched as a gate point is. A case that misses stands in `signoff/pending`.

| Corner | Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
