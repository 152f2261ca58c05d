# Fresh libraries against the kit's tables

This report compares each written table entry with the kit's entry at the same grid point. The error is the difference over the magnitude of the kit's value. The specification bounds the median of delays and slews together at 10 % on the extraction and at 25 % on the kit's plain SPICE, and the median of all constraints at 25 % on both. The project holds each constraint class to 25 % as well.

## tt_025C_1v80

Made by `make report` from the study run of commit 5dc8b55, 2026-12-21 03:14 UTC, on the capacitance-only extraction.

The study left hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_N_D_fall_constraint of sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_rise_constraint of sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_fall_constraint of sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_fall_constraint of sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_rise_constraint of sky130_fd_sc_hd__dfrtn_1, hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfstp_4, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfstp_4, recovery_CLK_SET_B_rise_constraint of sky130_fd_sc_hd__dfstp_4, setup_CLK_D_fall_constraint of sky130_fd_sc_hd__dfstp_4, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfstp_4 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 441 | 3.6 % | +20.9 % |
| slew | 441 | 7.4 % | +24.3 % |
| recovery | 9 | 4.5 % | +59.4 % |
| removal | 27 | 5.2 % | +12.7 % |
| min_pulse_width | 18 | 0.0 % | +69.1 % |
| delays and slews | 882 | 5.5 % | |
| all constraints | 54 | 3.7 % | |

Each cell's medians, over the same entries:

| Cell | Delays and slews | Median | Constraints | Median |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 294 | 5.0 % | 15 | 3.3 % |
| sky130_fd_sc_hd__dfrtn_1 | 294 | 7.5 % | 24 | 4.9 % |
| sky130_fd_sc_hd__dfstp_4 | 294 | 4.7 % | 15 | 2.1 % |

Delays and slews, count of entries by absolute error:

```
      0-2   %  228 ####################################################################################################################################################################################################################################
      2-5   %  190 ##############################################################################################################################################################################################
      5-10  %  219 ###########################################################################################################################################################################################################################
     10-25  %  245 #####################################################################################################################################################################################################################################################
     25-50  %    0 
     50-100 %    0 
    100+     %    0 
```

Constraints, count of entries by absolute error:

```
      0-2   %   19 ###################
      2-5   %   14 ##############
      5-10  %   14 ##############
     10-25  %    5 #####
     25-50  %    0 
     50-100 %    2 ##
    100+     %    0 
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 94 | 1061 | 6.1 | 15 |
| sky130_fd_sc_hd__dfrtn_1 | 114 | 1999 | 10.5 | 15 |
| sky130_fd_sc_hd__dfstp_4 | 127 | 2208 | 21.6 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.1886 | 0.01, 0.1886, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.0883 | 0.01, 0.1054, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0, clocked | 0.1054 | 0.01, 0.1054, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.1972 | 0.01, 0.2907, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.2907 | 0.01, 0.2907, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_fall_constraint | CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 0.1744 | 0.01, 0.1864, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_fall_constraint | CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 0.1864 | 0.01, 0.1864, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_rise_constraint | CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 0.1344 | 0.01, 0.1344, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 0.2907 | 0.01, 0.2907, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 SET_B=1 Q0=1, parked | 0.1783 | 0.01, 0.1783, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 SET_B=1 Q0=1, parked | 0.097 | 0.01, 0.2226, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 SET_B=1 Q0=0, clocked | 0.2226 | 0.01, 0.2226, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_SET_B_SET_B_fall_constraint | CLK=0 D=0 SET_B=1 Q0=0, parked | 0.3023 | 0.01, 0.3498, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_SET_B_SET_B_fall_constraint | CLK=1 D=0 SET_B=1 Q0=0, parked | 0.3498 | 0.01, 0.3498, 0.5, 1.5 |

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

sky130_fd_sc_hd__dfrtn_1, delay_CLK_N_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 322.1 ps | 926.2 ps | 824.7 ps | 1429.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 322.1 ps | 925.9 ps | 824.5 ps | 1428.6 ps |

sky130_fd_sc_hd__dfrtn_1, delay_CLK_N_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | 386.7 ps | 1685.3 ps | 899.0 ps | 2197.6 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 387.5 ps | 1686.1 ps | 899.5 ps | 2198.1 ps |

sky130_fd_sc_hd__dfrtn_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.174876) | (1.5, 0.0005) | (1.5, 0.174876) |
|---|---|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, parked | 159.5 ps | 770.6 ps | 688.6 ps | 1346.7 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | 159.9 ps | 767.0 ps | 691.2 ps | 1338.4 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | 159.1 ps | 770.1 ps | 687.6 ps | 1345.3 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, clocked | 159.1 ps | 770.1 ps | 687.6 ps | 1345.2 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 159.7 ps | 766.4 ps | 690.7 ps | 1337.3 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | 159.7 ps | 766.4 ps | 690.7 ps | 1337.3 ps |

sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | -38.5 ps | -524.2 ps | 337.5 ps | -157.1 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | passes at -38.5 ps | passes at -524.2 ps | passes at 337.5 ps | passes at -157.1 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | -36.8 ps | -521.9 ps | 338.1 ps | -156.4 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at -38.5 ps | passes at -524.2 ps | passes at 337.5 ps | passes at -157.1 ps |

sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=0, parked | passes at 93.1 ps | passes at -25.6 ps | passes at 570.4 ps | passes at 446.9 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 93.1 ps | -25.6 ps | 570.4 ps | 446.9 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=0, clocked | passes at 93.1 ps | passes at -25.6 ps | passes at 570.4 ps | passes at 446.9 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 94.5 ps | -19.6 ps | 571.4 ps | 452.0 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 182.4 ps | 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | 213.1 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at 182.4 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 213.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 220.5 ps | 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=0, parked | passes at 220.5 ps | passes at 2500.0 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | passes at 220.5 ps | passes at 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=0, clocked | passes at 220.5 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 305.8 ps | 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, parked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, clocked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at 305.8 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at 305.8 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, recovery_CLK_N_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=0 Q0=0, parked | -306.4 ps | 109.9 ps | -869.9 ps | -587.4 ps |
| CLK_N=1 D=1 RESET_B=0 Q0=0, clocked | -305.3 ps | passes at 109.9 ps | -868.6 ps | -584.2 ps |

sky130_fd_sc_hd__dfrtn_1, removal_CLK_N_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=0 Q0=0, parked | 427.1 ps | 865.5 ps | 922.9 ps | 1356.7 ps |
| CLK_N=1 D=1 RESET_B=0 Q0=0, clocked | passes at 427.1 ps | passes at 865.5 ps | passes at 922.9 ps | passes at 1356.7 ps |

sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | passes at 159.8 ps | passes at 710.1 ps | passes at -229.4 ps | passes at 298.2 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | 159.8 ps | 710.1 ps | -229.4 ps | 298.2 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | passes at 159.8 ps | passes at 710.1 ps | passes at -229.4 ps | passes at 298.2 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at 159.8 ps | passes at 710.1 ps | passes at -229.4 ps | passes at 298.2 ps |

sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=0, parked | -50.3 ps | 152.7 ps | -540.2 ps | -375.5 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | passes at -50.3 ps | passes at 152.7 ps | passes at -540.2 ps | passes at -375.5 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=0, clocked | -43.7 ps | 164.7 ps | -536.0 ps | -365.9 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at -50.3 ps | passes at 152.7 ps | passes at -540.2 ps | passes at -375.5 ps |

sky130_fd_sc_hd__dfstp_4, delay_CLK_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.622568) | (1.5, 0.0005) | (1.5, 0.622568) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=1, parked | 459.4 ps | 932.4 ps | 676.1 ps | 1149.0 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | 460.2 ps | 933.1 ps | 676.4 ps | 1149.3 ps |

sky130_fd_sc_hd__dfstp_4, delay_CLK_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.622568) | (1.5, 0.0005) | (1.5, 0.622568) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | 561.4 ps | 1502.5 ps | 777.4 ps | 1718.5 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 567.8 ps | 1508.8 ps | 783.5 ps | 1724.5 ps |

sky130_fd_sc_hd__dfstp_4, delay_SET_B_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.622568) | (1.5, 0.0005) | (1.5, 0.622568) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 343.5 ps | 1279.5 ps | 947.4 ps | 1883.8 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | 343.8 ps | 1279.7 ps | 948.0 ps | 1884.4 ps |
| CLK=1 D=0 SET_B=1 Q0=0, parked | 400.3 ps | 1336.3 ps | 974.7 ps | 1911.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | 400.3 ps | 1336.3 ps | 974.7 ps | 1911.1 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | 342.3 ps | 1278.3 ps | 946.0 ps | 1882.4 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 342.7 ps | 1278.7 ps | 946.7 ps | 1883.1 ps |
| CLK=1 D=0 SET_B=1 Q0=0, clocked | 397.9 ps | 1333.9 ps | 972.1 ps | 1908.4 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | 398.1 ps | 1334.1 ps | 972.1 ps | 1908.5 ps |

sky130_fd_sc_hd__dfstp_4, hold_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | -8.9 ps | -394.0 ps | 150.9 ps | -246.1 ps |
| CLK=0 D=1 SET_B=1 Q0=1, parked | passes at -8.9 ps | passes at -394.0 ps | passes at 150.9 ps | passes at -246.1 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | -7.4 ps | -389.4 ps | 152.4 ps | -242.0 ps |
| CLK=0 D=1 SET_B=1 Q0=1, clocked | passes at -8.9 ps | passes at -394.0 ps | passes at 150.9 ps | passes at -246.1 ps |

sky130_fd_sc_hd__dfstp_4, hold_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | passes at -37.5 ps | passes at -157.2 ps | 19.6 ps | -90.2 ps |
| CLK=0 D=0 SET_B=1 Q0=1, parked | -37.5 ps | -157.2 ps | 15.6 ps | -92.0 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | passes at -37.5 ps | passes at -157.2 ps | 18.4 ps | -91.7 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | -36.7 ps | -155.2 ps | 16.6 ps | -90.9 ps |

sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 SET_B=1 Q0=1, parked | 216.7 ps | 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | passes at 216.7 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=1, clocked | passes at 216.7 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | passes at 216.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=1, parked | 147.7 ps | 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | 370.7 ps | passes at 2500.0 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | 147.9 ps | passes at 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 376.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, pulse_SET_B_SET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 216.3 ps | 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | passes at 216.3 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=0, parked | 256.4 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | 256.4 ps | passes at 2500.0 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | passes at 216.3 ps | passes at 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | passes at 216.3 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=0, clocked | 254.1 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | 254.3 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, recovery_CLK_SET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=0 Q0=1, parked | -143.7 ps | -117.1 ps | -363.9 ps | -330.9 ps |
| CLK=0 D=0 SET_B=0 Q0=1, clocked | -141.8 ps | -113.5 ps | -362.4 ps | -328.7 ps |

sky130_fd_sc_hd__dfstp_4, removal_CLK_SET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=0 Q0=1, parked | 159.4 ps | 143.6 ps | 374.1 ps | 350.1 ps |
| CLK=0 D=0 SET_B=0 Q0=1, clocked | passes at 159.4 ps | passes at 143.6 ps | passes at 374.1 ps | passes at 350.1 ps |

sky130_fd_sc_hd__dfstp_4, setup_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | passes at 60.1 ps | passes at 520.9 ps | passes at -100.7 ps | passes at 334.1 ps |
| CLK=0 D=1 SET_B=1 Q0=1, parked | 60.1 ps | 520.9 ps | -100.7 ps | 334.1 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | passes at 60.1 ps | passes at 520.9 ps | passes at -100.7 ps | passes at 334.1 ps |
| CLK=0 D=1 SET_B=1 Q0=1, clocked | 65.7 ps | 530.8 ps | -95.1 ps | 342.5 ps |

sky130_fd_sc_hd__dfstp_4, setup_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 48.2 ps | 186.5 ps | -16.4 ps | 95.2 ps |
| CLK=0 D=0 SET_B=1 Q0=1, parked | passes at 48.2 ps | passes at 186.5 ps | -10.7 ps | 99.2 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | 49.0 ps | 187.8 ps | -15.4 ps | 96.3 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | passes at 48.2 ps | passes at 186.5 ps | -11.3 ps | 98.6 ps |

## tt_100C_1v80

Made by `make report` from the study run of commit 5dc8b55, 2026-12-21 03:16 UTC, on the capacitance-only extraction.

The study left hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_N_D_fall_constraint of sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_rise_constraint of sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_fall_constraint of sky130_fd_sc_hd__dfrtn_1, recovery_CLK_N_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_fall_constraint of sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_rise_constraint of sky130_fd_sc_hd__dfrtn_1, hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfstp_4, hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfstp_4, recovery_CLK_SET_B_rise_constraint of sky130_fd_sc_hd__dfstp_4, removal_CLK_SET_B_rise_constraint of sky130_fd_sc_hd__dfstp_4, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfstp_4 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 441 | 3.0 % | +18.2 % |
| slew | 441 | 7.5 % | +20.7 % |
| setup | 9 | 25.0 % | +368.8 % |
| removal | 18 | 4.8 % | -11.1 % |
| min_pulse_width | 21 | 0.0 % | +66.9 % |
| delays and slews | 882 | 5.0 % | |
| all constraints | 48 | 3.9 % | |

Each cell's medians, over the same entries:

| Cell | Delays and slews | Median | Constraints | Median |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 294 | 4.5 % | 18 | 3.4 % |
| sky130_fd_sc_hd__dfrtn_1 | 294 | 6.8 % | 15 | 3.6 % |
| sky130_fd_sc_hd__dfstp_4 | 294 | 4.1 % | 15 | 7.3 % |

Delays and slews, count of entries by absolute error:

```
      0-2   %  231 #######################################################################################################################################################################################################################################
      2-5   %  214 ######################################################################################################################################################################################################################
      5-10  %  246 ######################################################################################################################################################################################################################################################
     10-25  %  191 ###############################################################################################################################################################################################
     25-50  %    0 
     50-100 %    0 
    100+     %    0 
```

Constraints, count of entries by absolute error:

```
      0-2   %   19 ###################
      2-5   %    8 ########
      5-10  %   11 ###########
     10-25  %    5 #####
     25-50  %    2 ##
     50-100 %    2 ##
    100+     %    1 #
```

| Cell | Jobs | Transients | Core-minutes | Budget |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 94 | 998 | 5.8 | 15 |
| sky130_fd_sc_hd__dfrtn_1 | 114 | 2014 | 9.6 | 15 |
| sky130_fd_sc_hd__dfstp_4 | 128 | 2240 | 21.9 | 15 |

### Pulse-width bends

Each pulse-width table gains a grid point at the least slew at which the cell works at its ramp floor, the largest over the states searched for it. The kit comparison above reads the kit's grid points only.

| Cell | Table | State | Bend (ns) | Written grid (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.1682 | 0.01, 0.1682, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.091 | 0.01, 0.1072, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 RESET_B=1 Q0=0, clocked | 0.1072 | 0.01, 0.1072, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.1706 | 0.01, 0.2555, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtp_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.2555 | 0.01, 0.2555, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_fall_constraint | CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 0.151 | 0.01, 0.1622, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_fall_constraint | CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 0.1622 | 0.01, 0.1622, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_CLK_N_CLK_N_rise_constraint | CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 0.134 | 0.01, 0.134, 0.5, 1.5 |
| sky130_fd_sc_hd__dfrtn_1 | pulse_RESET_B_RESET_B_fall_constraint | CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 0.2553 | 0.01, 0.2553, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_fall_constraint | CLK=1 D=0 SET_B=1 Q0=1, parked | 0.1575 | 0.01, 0.1575, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_rise_constraint | CLK=0 D=0 SET_B=1 Q0=1, parked | 0.1016 | 0.01, 0.2177, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_CLK_CLK_rise_constraint | CLK=0 D=1 SET_B=1 Q0=0, clocked | 0.2177 | 0.01, 0.2177, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_SET_B_SET_B_fall_constraint | CLK=0 D=0 SET_B=1 Q0=0, parked | 0.2586 | 0.01, 0.3028, 0.5, 1.5 |
| sky130_fd_sc_hd__dfstp_4 | pulse_SET_B_SET_B_fall_constraint | CLK=1 D=0 SET_B=1 Q0=0, parked | 0.3028 | 0.01, 0.3028, 0.5, 1.5 |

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

sky130_fd_sc_hd__dfrtn_1, delay_CLK_N_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 312.7 ps | 1007.4 ps | 709.9 ps | 1404.7 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 312.7 ps | 1007.1 ps | 709.5 ps | 1404.1 ps |

sky130_fd_sc_hd__dfrtn_1, delay_CLK_N_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | 377.1 ps | 1628.0 ps | 785.7 ps | 2036.6 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 377.8 ps | 1628.7 ps | 786.1 ps | 2037.0 ps |

sky130_fd_sc_hd__dfrtn_1, delay_RESET_B_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.183115) | (1.5, 0.0005) | (1.5, 0.183115) |
|---|---|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 153.6 ps | 855.5 ps | 595.1 ps | 1342.3 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, parked | 153.6 ps | 855.5 ps | 595.1 ps | 1342.3 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 154.3 ps | 851.8 ps | 599.7 ps | 1332.8 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | 154.3 ps | 851.8 ps | 599.7 ps | 1332.8 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | 153.2 ps | 855.0 ps | 593.9 ps | 1340.9 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, clocked | 153.2 ps | 855.0 ps | 593.9 ps | 1340.9 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 154.0 ps | 851.2 ps | 599.0 ps | 1331.6 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | 154.0 ps | 851.1 ps | 599.0 ps | 1331.6 ps |

sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | -50.2 ps | -453.7 ps | 222.5 ps | -188.1 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | passes at -50.2 ps | passes at -453.7 ps | passes at 222.5 ps | passes at -188.1 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | -48.7 ps | -451.9 ps | 222.9 ps | -187.7 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at -50.2 ps | passes at -453.7 ps | passes at 222.5 ps | passes at -188.1 ps |

sky130_fd_sc_hd__dfrtn_1, hold_CLK_N_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=0, parked | passes at 80.8 ps | passes at -17.3 ps | passes at 456.8 ps | passes at 358.2 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 80.8 ps | -17.3 ps | 456.8 ps | 358.2 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=0, clocked | passes at 80.8 ps | passes at -17.3 ps | passes at 456.8 ps | passes at 358.2 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | 82.5 ps | -10.2 ps | 457.7 ps | 364.2 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | 175.5 ps | 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | 203.8 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at 175.5 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | 204.4 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_CLK_N_CLK_N_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 217.0 ps | 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=0, parked | passes at 217.0 ps | passes at 2500.0 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | passes at 217.0 ps | passes at 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=0, clocked | passes at 217.0 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, pulse_RESET_B_RESET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK_N=0 D=0 RESET_B=1 Q0=1, parked | 292.7 ps | 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, parked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=0 D=0 RESET_B=1 Q0=1, clocked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=0 D=1 RESET_B=1 Q0=1, clocked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at 292.7 ps | passes at 2500.0 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at 292.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfrtn_1, recovery_CLK_N_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=0 Q0=0, parked | -290.5 ps | 98.1 ps | -741.6 ps | -479.0 ps |
| CLK_N=1 D=1 RESET_B=0 Q0=0, clocked | -289.6 ps | passes at 98.1 ps | -740.3 ps | -474.9 ps |

sky130_fd_sc_hd__dfrtn_1, removal_CLK_N_RESET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=0 Q0=0, parked | 410.0 ps | 784.4 ps | 801.5 ps | 1171.3 ps |
| CLK_N=1 D=1 RESET_B=0 Q0=0, clocked | passes at 410.0 ps | passes at 784.4 ps | passes at 801.5 ps | passes at 1171.3 ps |

sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=1 RESET_B=1 Q0=0, parked | passes at 150.3 ps | passes at 612.1 ps | passes at -148.6 ps | passes at 292.8 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, parked | 150.3 ps | 612.1 ps | -148.6 ps | 292.8 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=0, clocked | passes at 150.3 ps | passes at 612.1 ps | passes at -148.6 ps | passes at 292.8 ps |
| CLK_N=1 D=1 RESET_B=1 Q0=1, clocked | passes at 150.3 ps | passes at 612.1 ps | passes at -148.6 ps | passes at 292.8 ps |

sky130_fd_sc_hd__dfrtn_1, setup_CLK_N_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK_N=1 D=0 RESET_B=1 Q0=0, parked | -38.7 ps | 133.9 ps | -425.9 ps | -286.7 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, parked | passes at -38.7 ps | passes at 133.9 ps | passes at -425.9 ps | passes at -286.7 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=0, clocked | -32.1 ps | 145.5 ps | -421.8 ps | -277.6 ps |
| CLK_N=1 D=0 RESET_B=1 Q0=1, clocked | passes at -38.7 ps | passes at 133.9 ps | passes at -425.9 ps | passes at -286.7 ps |

sky130_fd_sc_hd__dfstp_4, delay_CLK_Q_cell_fall:

| State | (0.01, 0.0005) | (0.01, 0.659189) | (1.5, 0.0005) | (1.5, 0.659189) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=1, parked | 460.7 ps | 1001.6 ps | 658.4 ps | 1199.3 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | 461.5 ps | 1002.3 ps | 658.6 ps | 1199.5 ps |

sky130_fd_sc_hd__dfstp_4, delay_CLK_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.659189) | (1.5, 0.0005) | (1.5, 0.659189) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | 546.5 ps | 1466.6 ps | 746.4 ps | 1666.5 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 552.2 ps | 1472.3 ps | 751.4 ps | 1671.5 ps |

sky130_fd_sc_hd__dfstp_4, delay_SET_B_Q_cell_rise:

| State | (0.01, 0.0005) | (0.01, 0.659189) | (1.5, 0.0005) | (1.5, 0.659189) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 336.8 ps | 1250.7 ps | 850.8 ps | 1765.5 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | 337.0 ps | 1251.0 ps | 851.4 ps | 1766.1 ps |
| CLK=1 D=0 SET_B=1 Q0=0, parked | 393.4 ps | 1307.4 ps | 883.1 ps | 1797.6 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | 393.4 ps | 1307.4 ps | 883.1 ps | 1797.6 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | 335.4 ps | 1249.3 ps | 849.0 ps | 1763.7 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 335.8 ps | 1249.7 ps | 849.7 ps | 1764.4 ps |
| CLK=1 D=0 SET_B=1 Q0=0, clocked | 390.7 ps | 1304.7 ps | 880.1 ps | 1794.6 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | 391.0 ps | 1305.0 ps | 880.2 ps | 1794.7 ps |

sky130_fd_sc_hd__dfstp_4, hold_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | -5.1 ps | -303.3 ps | 138.8 ps | -166.5 ps |
| CLK=0 D=1 SET_B=1 Q0=1, parked | passes at -5.1 ps | passes at -303.3 ps | passes at 138.8 ps | passes at -166.5 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | -3.6 ps | -300.0 ps | passes at 138.8 ps | -163.5 ps |
| CLK=0 D=1 SET_B=1 Q0=1, clocked | passes at -5.1 ps | passes at -303.3 ps | passes at 138.8 ps | passes at -166.5 ps |

sky130_fd_sc_hd__dfstp_4, hold_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | passes at -40.5 ps | passes at -157.0 ps | 14.1 ps | -93.4 ps |
| CLK=0 D=0 SET_B=1 Q0=1, parked | -40.5 ps | -157.0 ps | 9.6 ps | -96.8 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | passes at -40.5 ps | passes at -157.0 ps | 12.8 ps | -94.7 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | -39.6 ps | -154.7 ps | 10.4 ps | -95.9 ps |

sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=1 D=0 SET_B=1 Q0=1, parked | 205.4 ps | 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | passes at 205.4 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=1, clocked | passes at 205.4 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | passes at 205.4 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, pulse_CLK_CLK_rise_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=1, parked | 154.5 ps | 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | 353.2 ps | passes at 2500.0 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | 154.8 ps | passes at 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | 358.6 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, pulse_SET_B_SET_B_fall_constraint:

| State | (0.01) | (1.5) |
|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 207.4 ps | 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, parked | passes at 207.4 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=0, parked | 247.0 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, parked | 247.0 ps | passes at 2500.0 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | passes at 207.4 ps | passes at 2500.0 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | passes at 207.4 ps | passes at 2500.0 ps |
| CLK=1 D=0 SET_B=1 Q0=0, clocked | 244.5 ps | passes at 2500.0 ps |
| CLK=1 D=1 SET_B=1 Q0=0, clocked | 244.7 ps | passes at 2500.0 ps |

sky130_fd_sc_hd__dfstp_4, recovery_CLK_SET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=0 Q0=1, parked | -140.1 ps | -135.3 ps | -341.3 ps | -330.8 ps |
| CLK=0 D=0 SET_B=0 Q0=1, clocked | -137.7 ps | -129.6 ps | -339.6 ps | -326.7 ps |

sky130_fd_sc_hd__dfstp_4, removal_CLK_SET_B_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=0 Q0=1, parked | 157.0 ps | 161.0 ps | 352.1 ps | 348.8 ps |
| CLK=0 D=0 SET_B=0 Q0=1, clocked | passes at 157.0 ps | passes at 161.0 ps | passes at 352.1 ps | passes at 348.8 ps |

sky130_fd_sc_hd__dfstp_4, setup_CLK_D_fall_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=1 SET_B=1 Q0=0, parked | passes at 51.6 ps | passes at 408.7 ps | passes at -95.7 ps | passes at 240.7 ps |
| CLK=0 D=1 SET_B=1 Q0=1, parked | 51.6 ps | 408.7 ps | -95.7 ps | 240.7 ps |
| CLK=0 D=1 SET_B=1 Q0=0, clocked | passes at 51.6 ps | passes at 408.7 ps | passes at -95.7 ps | passes at 240.7 ps |
| CLK=0 D=1 SET_B=1 Q0=1, clocked | 57.1 ps | 418.3 ps | -89.9 ps | 249.3 ps |

sky130_fd_sc_hd__dfstp_4, setup_CLK_D_rise_constraint:

| State | (0.01, 0.01) | (0.01, 1.5) | (1.5, 0.01) | (1.5, 1.5) |
|---|---|---|---|---|
| CLK=0 D=0 SET_B=1 Q0=0, parked | 50.4 ps | 182.0 ps | -11.5 ps | 97.5 ps |
| CLK=0 D=0 SET_B=1 Q0=1, parked | passes at 50.4 ps | passes at 182.0 ps | -6.0 ps | 101.5 ps |
| CLK=0 D=0 SET_B=1 Q0=0, clocked | 51.2 ps | 183.3 ps | -10.3 ps | 98.5 ps |
| CLK=0 D=0 SET_B=1 Q0=1, clocked | passes at 50.4 ps | passes at 182.0 ps | -6.4 ps | 101.1 ps |

## tt_025C_1v80 on the kit's plain SPICE

Made by `make report` from the study run of commit 5dc8b55, 2026-12-21 03:15 UTC, on the kit's plain SPICE.

The study left hold_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1, hold_CLK_D_fall_constraint of sky130_fd_sc_hd__dfrtp_1, recovery_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, removal_CLK_RESET_B_rise_constraint of sky130_fd_sc_hd__dfrtp_1, pulse_CLK_CLK_fall_constraint of sky130_fd_sc_hd__dfrtp_1, setup_CLK_D_rise_constraint of sky130_fd_sc_hd__dfrtp_1 out of this library, since each missed its refinement probes or its unseen points, so the comparison below lacks their entries. The report Constraints at the unseen points gives their errors.

| Class | Entries | Median error | Worst error |
|---|---|---|---|
| delay | 147 | 28.2 % | -49.1 % |
| slew | 147 | 19.8 % | -36.8 % |
| setup | 9 | 16.3 % | +473.4 % |
| min_pulse_width | 6 | 0.0 % | -49.8 % |
| delays and slews | 294 | 22.6 % | |
| all constraints | 15 | 9.9 % | |

Each cell's medians, over the same entries:

| Cell | Delays and slews | Median | Constraints | Median |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 294 | 22.6 % | 15 | 9.9 % |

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
| sky130_fd_sc_hd__dfrtp_1 | 129 | 2301 | 13.0 | 15 |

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
