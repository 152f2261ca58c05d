# Fresh libraries against the kit's tables

This report compares each written table entry with the kit's entry at the same grid point. The error is the difference over the magnitude of the kit's value. The specification bounds the median of delays and slews together at 10 % on the extraction, and the median of all constraints at 25 %. The project holds each constraint class to 25 % as well.

## tt_025C_1v80

Made by `make report` from the study run of commit a576b63, 2026-12-20 04:52 UTC, on the capacitance-only extraction.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 147 | 3.2 % | +20.2 % |
| slew | 147 | 6.9 % | +24.1 % |
| setup | 18 | 16.3 % | +114.4 % |
| hold | 18 | 14.1 % | -107.3 % |
| recovery | 9 | 14.8 % | +322.9 % |
| removal | 9 | 4.1 % | -10.0 % |
| min_pulse_width | 9 | 0.0 % | +69.2 % |
| delays and slews | 294 | 5.0 % | |
| all constraints | 63 | 10.7 % | |

Delays and slews, count of entries by absolute error:

```
      0-2   %   83 ###################################################################################
      2-5   %   64 ################################################################
      5-10  %   81 #################################################################################
     10-25  %   66 ##################################################################
     25-50  %    0 
     50-100 %    0 
    100+     %    0 
```

Constraints, count of entries by absolute error:

```
      0-2   %   12 ############
      2-5   %    8 ########
      5-10  %    9 #########
     10-25  %   18 ##################
     25-50  %    6 ######
     50-100 %    7 #######
    100+     %    3 ###
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 75 | 1620 | 16.3 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1 | 0.1886 | 0.01, 0.1886, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1 | 0.0883 | 0.01, 0.1048, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0 | 0.1048 | 0.01, 0.1048, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1 | 0.1972 | 0.01, 0.2907, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1 | 0.2907 | 0.01, 0.2907, 0.5, 1.5 |

### States at the corners

A delay lists each state's delay. A constraint lists the limit of each searched state; a state that passed at the first state's limit shows as passing there, since its own limit is no larger. Each point is named by its index values in the library's units, ns and pF.

sky130_fd_sc_hd__dfrtp_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1 | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK=0 D=1 RESET_B=1 Q0=1 | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK=1 D=0 RESET_B=1 Q0=1 | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |
| CLK=1 D=1 RESET_B=1 Q0=1 | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |

sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0 | -32.7 ps | -488.3 ps | 130.4 ps | -355.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1 | passes at -32.7 ps | passes at -488.3 ps | passes at 130.4 ps | passes at -355.0 ps |

sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=0 | passes at -37.8 ps | passes at -189.6 ps | passes at 24.7 ps | passes at -114.6 ps |
| CLK=0 D=0 RESET_B=1 Q0=1 | -37.8 ps | -189.6 ps | 24.7 ps | -114.6 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 RESET_B=1 Q0=1 | 238.7 ps | 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0 | passes at 238.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1 | 128.7 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0 | 158.0 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1 | 181.0 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1 | passes at 181.0 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1 | 305.8 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1 | 305.8 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0 | passes at 95.9 ps | passes at 643.4 ps | passes at -74.0 ps | passes at 452.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1 | 95.9 ps | 643.4 ps | -74.0 ps | 452.0 ps |

sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=0 | 76.2 ps | 267.1 ps | -4.3 ps | 152.5 ps |
| CLK=0 D=0 RESET_B=1 Q0=1 | passes at 76.2 ps | passes at 267.1 ps | passes at -4.3 ps | passes at 152.5 ps |
