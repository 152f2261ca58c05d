# Constraints at the unseen points

The unseen points of a constraint table come from its written grid. A one-axis table takes the midpoint of every interval, and a two-axis table the centres of the grid cells on one diagonal, with the shorter axis wrapping round, so that every interval of either axis holds one. Beside them stand the midpoints of the first and the last interval of each index of the kit's grid, taken together in both axes. No point is a grid value or a refinement probe. The own checks search each one directly on the netlist that the library was characterised on, over every state and history, from a bracket around the library's value that widens until it holds, and compare the library's interpolated value. The bound is 5 % of the direct value or 2 ps, whichever is larger, and 3 ps for recovery and removal within 60 ps of zero. A table whose grid was refined is listed in the report Constraint grid refinement.

## tt_025C_1v80

Made by `make check` in the run of commit aeb4f69, 2026-12-20 20:49 UTC, on the library that the study run of commit aeb4f69, 2026-12-20 20:37 UTC wrote on the capacitance-only extraction.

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

Made by `make check` in the run of commit aeb4f69, 2026-12-20 20:49 UTC, on the library that the study run of commit aeb4f69, 2026-12-20 20:42 UTC wrote on the capacitance-only extraction.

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

## tt_025C_1v80 on the kit's plain SPICE

Made by `make check` in the run of commit aeb4f69, 2026-12-20 20:49 UTC, on the library that the study run of commit aeb4f69, 2026-12-20 20:49 UTC wrote on the kit's plain SPICE.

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

Made by `make check` in the run of commit aeb4f69, 2026-12-20 20:49 UTC. A review probe of the libraries at random off-grid slews found these arc-points past the bound. `tests/cases/probe_points.toml` keeps them, and each is searched as a gate point is. A case that misses stands in `signoff/pending`.

| Corner | Table | Slews (ns) | Library (ps) | Direct (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | setup_CLK_D_rise_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_025C_1v80 | hold_CLK_D_fall_constraint | 0.0798, 0.1155 | | | | | not judged, the table is left out |
| tt_100C_1v80 | setup_CLK_D_rise_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
| tt_100C_1v80 | hold_CLK_D_fall_constraint | 0.7459, 0.2927 | | | | | not judged, the table is left out |
