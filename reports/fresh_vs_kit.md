# Fresh libraries against the kit's tables

This report compares each written table entry with the kit's entry at the same grid point. The error is the difference over the magnitude of the kit's value. The specification bounds the median of delays and slews together at 10 % on the extraction and at 25 % on the kit's plain SPICE, and the median of all constraints at 25 % on both. The project holds each constraint class to 25 % as well.

## tt_025C_1v80

Made by `make report` from the study run of commit 7b632c0, 2026-12-20 23:06 UTC, on the capacitance-only extraction.

The study left hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfrtp_1 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 147 | 3.3 % | +20.4 % |
| slew | 147 | 6.9 % | +24.1 % |
| removal | 9 | 4.1 % | -10.0 % |
| min_pulse_width | 6 | 0.0 % | +69.1 % |
| delays and slews | 294 | 5.0 % | |
| all constraints | 15 | 3.3 % | |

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
      0-2   %    6 ######
      2-5   %    4 ####
      5-10  %    3 ###
     10-25  %    1 #
     25-50  %    0 
     50-100 %    1 #
    100+     %    0 
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 82 | 1049 | 5.8 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.1886 | 0.01, 0.1886, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.0883 | 0.01, 0.1054, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0, clocked | 0.1054 | 0.01, 0.1054, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.1972 | 0.01, 0.2907, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.2907 | 0.01, 0.2907, 0.5, 1.5 |

### States at the corners

Each state is listed in both histories: parked, from its operating point, and clocked, from the end of a preamble that has just clocked its stored value in. A delay lists each state's delay. A constraint lists the limit of each searched state; a state that passed at the first state's limit shows as passing there, since its own limit is no larger. Each point is named by its index values in the library's units, ns and pF.

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 347.3 ps | 951.3 ps | 561.8 ps | 1165.8 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 347.2 ps | 950.9 ps | 561.7 ps | 1165.5 ps |

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 299.1 ps | 1597.6 ps | 523.0 ps | 1821.6 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 300.7 ps | 1599.2 ps | 524.1 ps | 1822.7 ps |

sky130_fd_sc_hd__dfrtp_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 159.7 ps | 766.4 ps | 690.7 ps | 1337.3 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | 159.7 ps | 766.4 ps | 690.7 ps | 1337.3 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 159.1 ps | 770.1 ps | 687.5 ps | 1345.3 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 159.1 ps | 770.1 ps | 687.5 ps | 1345.2 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 238.8 ps | 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, parked | passes at 238.8 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | passes at 238.8 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, clocked | passes at 238.8 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 128.7 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 157.9 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 128.7 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 159.2 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 180.9 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | passes at 180.9 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 305.7 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 305.7 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 180.9 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | passes at 180.9 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 299.0 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 298.4 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, removal_CLK_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=0 Q0=0, parked | 276.7 ps | 698.7 ps | 499.3 ps | 899.0 ps |
| CLK=0 D=1 RESET_B=0 Q0=0, clocked | passes at 276.7 ps | passes at 698.7 ps | passes at 499.3 ps | passes at 899.0 ps |

## tt_100C_1v80

Made by `make report` from the study run of commit 7b632c0, 2026-12-20 23:07 UTC, on the capacitance-only extraction.

The study left hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 147 | 2.8 % | +17.8 % |
| slew | 147 | 7.1 % | +20.7 % |
| removal | 9 | 5.2 % | -11.1 % |
| min_pulse_width | 9 | 0.0 % | +66.9 % |
| delays and slews | 294 | 4.5 % | |
| all constraints | 18 | 3.4 % | |

Delays and slews, count of entries by absolute error:

```
      0-2   %   77 #############################################################################
      2-5   %   82 ##################################################################################
      5-10  %   74 ##########################################################################
     10-25  %   61 #############################################################
     25-50  %    0 
     50-100 %    0 
    100+     %    0 
```

Constraints, count of entries by absolute error:

```
      0-2   %    8 ########
      2-5   %    2 ##
      5-10  %    5 #####
     10-25  %    2 ##
     25-50  %    0 
     50-100 %    1 #
    100+     %    0 
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 82 | 986 | 5.5 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.1682 | 0.01, 0.1682, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.091 | 0.01, 0.1072, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0, clocked | 0.1072 | 0.01, 0.1072, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.1706 | 0.01, 0.2555, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.2555 | 0.01, 0.2555, 0.5, 1.5 |

### States at the corners

Each state is listed in both histories: parked, from its operating point, and clocked, from the end of a preamble that has just clocked its stored value in. A delay lists each state's delay. A constraint lists the limit of each searched state; a state that passed at the first state's limit shows as passing there, since its own limit is no larger. Each point is named by its index values in the library's units, ns and pF.

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 342.8 ps | 1037.3 ps | 539.2 ps | 1233.8 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 342.7 ps | 1037.0 ps | 539.1 ps | 1233.5 ps |

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 299.9 ps | 1550.7 ps | 506.5 ps | 1757.4 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 301.3 ps | 1552.1 ps | 506.8 ps | 1757.7 ps |

sky130_fd_sc_hd__dfrtp_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 154.3 ps | 851.8 ps | 599.7 ps | 1332.8 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | 154.3 ps | 851.8 ps | 599.7 ps | 1332.8 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 153.6 ps | 855.6 ps | 595.1 ps | 1342.3 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 153.6 ps | 855.6 ps | 595.1 ps | 1342.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 154.1 ps | 851.2 ps | 599.0 ps | 1331.6 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | 154.0 ps | 851.1 ps | 599.0 ps | 1331.6 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 153.2 ps | 855.0 ps | 593.9 ps | 1340.9 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 153.2 ps | 855.0 ps | 593.9 ps | 1340.9 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 228.6 ps | 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, parked | passes at 228.6 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | passes at 228.6 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, clocked | passes at 228.6 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 130.8 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 160.1 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 130.8 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 161.0 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 172.3 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | passes at 172.3 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 292.5 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 292.5 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 172.3 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | passes at 172.3 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 286.1 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 285.6 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, removal_CLK_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=0 Q0=0, parked | 272.0 ps | 628.9 ps | 480.0 ps | 816.8 ps |
| CLK=0 D=1 RESET_B=0 Q0=0, clocked | passes at 272.0 ps | passes at 628.9 ps | passes at 480.0 ps | passes at 816.8 ps |

## tt_025C_1v80 on the kit's plain SPICE

Made by `make report` from the study run of commit 7b632c0, 2026-12-20 23:32 UTC, on the kit's plain SPICE.

The study left hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, removal_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 147 | 28.2 % | -49.1 % |
| slew | 147 | 19.8 % | -36.8 % |
| setup | 9 | 16.3 % | +473.4 % |
| min_pulse_width | 6 | 0.0 % | -49.8 % |
| delays and slews | 294 | 22.6 % | |
| all constraints | 15 | 9.9 % | |

Delays and slews, count of entries by absolute error:

```
      0-2   %    1 #
      2-5   %    5 #####
      5-10  %   50 ##################################################
     10-25  %  118 ######################################################################################################################
     25-50  %  120 ########################################################################################################################
     50-100 %    0 
    100+     %    0 
```

Constraints, count of entries by absolute error:

```
      0-2   %    4 ####
      2-5   %    2 ##
      5-10  %    2 ##
     10-25  %    3 ###
     25-50  %    1 #
     50-100 %    1 #
    100+     %    2 ##
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 117 | 2289 | 12.7 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.0919 | 0.01, 0.0919, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.0384 | 0.01, 0.0487, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0, parked | 0.0487 | 0.01, 0.0487, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.1317 | 0.01, 0.1808, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.1808 | 0.01, 0.1808, 0.5, 1.5 |

### States at the corners

Each state is listed in both histories: parked, from its operating point, and clocked, from the end of a preamble that has just clocked its stored value in. A delay lists each state's delay. A constraint lists the limit of each searched state; a state that passed at the first state's limit shows as passing there, since its own limit is no larger. Each point is named by its index values in the library's units, ns and pF.

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 181.9 ps | 771.4 ps | 285.1 ps | 874.7 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 181.7 ps | 770.9 ps | 284.8 ps | 874.2 ps |

sky130_fd_sc_hd__dfrtp_1, delay_CLK_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 162.5 ps | 1457.8 ps | 280.9 ps | 1576.3 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 162.9 ps | 1458.2 ps | 280.4 ps | 1575.8 ps |

sky130_fd_sc_hd__dfrtp_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 105.1 ps | 696.2 ps | 580.6 ps | 1205.8 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | 105.1 ps | 696.2 ps | 580.6 ps | 1205.8 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 105.2 ps | 698.4 ps | 577.1 ps | 1213.4 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 105.2 ps | 698.4 ps | 577.1 ps | 1213.4 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | 104.9 ps | 695.7 ps | 579.8 ps | 1204.5 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | 104.9 ps | 695.7 ps | 579.8 ps | 1204.5 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 104.7 ps | 697.7 ps | 575.3 ps | 1211.5 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 104.7 ps | 697.7 ps | 575.3 ps | 1211.5 ps |

sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0, parked | -38.2 ps | -439.3 ps | 35.5 ps | -401.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | passes at -38.2 ps | passes at -439.3 ps | passes at 35.5 ps | passes at -401.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | -35.6 ps | -430.5 ps | 38.3 ps | -390.9 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | passes at -38.2 ps | passes at -439.3 ps | passes at 35.5 ps | passes at -401.0 ps |

sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=0, parked | passes at -22.5 ps | passes at -98.8 ps | -41.3 ps | passes at -109.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, parked | -22.5 ps | -98.8 ps | -45.4 ps | -109.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=0, clocked | passes at -22.5 ps | passes at -98.8 ps | -41.7 ps | passes at -109.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | -21.9 ps | -95.9 ps | -44.7 ps | -107.8 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 129.1 ps | 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, parked | passes at 129.1 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | passes at 129.1 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=0, clocked | passes at 129.1 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 56.6 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, parked | 77.3 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 56.6 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | 77.5 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=1, parked | 118.9 ps | 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | passes at 118.9 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, parked | 188.8 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, parked | 188.8 ps | passes at 2500.0 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 118.9 ps | passes at 2500.0 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | passes at 118.9 ps | passes at 2500.0 ps |
| CLK=1 D=0 RESET_B=1 Q0=1, clocked | 187.0 ps | passes at 2500.0 ps |
| CLK=1 D=1 RESET_B=1 Q0=1, clocked | 186.8 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=0 Q0=0, parked | -94.6 ps | 426.6 ps | -224.7 ps | 176.8 ps |
| CLK=0 D=1 RESET_B=0 Q0=0, clocked | -83.2 ps | passes at 426.6 ps | -210.5 ps | passes at 176.8 ps |

sky130_fd_sc_hd__dfrtp_1, removal_CLK_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=0 Q0=0, parked | 171.3 ps | 580.7 ps | 291.9 ps | 673.7 ps |
| CLK=0 D=1 RESET_B=0 Q0=0, clocked | passes at 171.3 ps | passes at 580.7 ps | passes at 291.9 ps | passes at 673.7 ps |

sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 RESET_B=1 Q0=0, parked | passes at 81.2 ps | passes at 549.0 ps | passes at 4.8 ps | passes at 470.8 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, parked | 81.2 ps | 549.0 ps | 4.8 ps | 470.8 ps |
| CLK=0 D=1 RESET_B=1 Q0=0, clocked | passes at 81.2 ps | passes at 549.0 ps | passes at 4.8 ps | passes at 470.8 ps |
| CLK=0 D=1 RESET_B=1 Q0=1, clocked | 84.4 ps | 553.3 ps | 7.8 ps | 475.0 ps |

sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 RESET_B=1 Q0=0, parked | 42.0 ps | 158.9 ps | 44.1 ps | 117.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, parked | passes at 42.0 ps | passes at 158.9 ps | 47.1 ps | passes at 117.3 ps |
| CLK=0 D=0 RESET_B=1 Q0=0, clocked | 42.9 ps | 160.1 ps | 44.4 ps | 117.9 ps |
| CLK=0 D=0 RESET_B=1 Q0=1, clocked | passes at 42.0 ps | passes at 158.9 ps | 46.3 ps | passes at 117.3 ps |
