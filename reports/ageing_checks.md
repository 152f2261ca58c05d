# Ageing checks

Each aged library is judged against its fresh base library twice. The change check compares the ageing change that the two libraries interpolate at every unseen point of the aged library with the change between direct searches on the aged and the fresh corner netlists, over every state and history. Its bound is 10 % of the direct change or 0.5 ps, whichever is larger. A table that either library leaves out is not judged. The direction check needs every shifted PMOS size to drive less current than the fresh one at |Vgs| = |Vds| = 1.8 V, and clock to Q at the 0.01 ns slew and the smallest load to be slower aged. The clock is the cell's own, CLK or CLK_N. A static corner takes the clock to Q transition that ends at the level where the cell's static workload parks Q, since that workload never stresses the PMOS that drive Q the other way. Every other corner takes clock to Q rise.

## tt_100C_1v80_vth_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:35 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:21 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_vth_1y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 1 | 122.108 uA | 117.169 uA | -4.05 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 1 | 145.723 uA | 139.776 uA | -4.08 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 307.77 ps | +6.51 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05935 | 169.96 | +2.81 | +2.99 | -0.19 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30435 | 507.25 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.14005 | 363.13 | +14.08 | +13.02 | +1.06 | 1.30 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +16.13 | +15.38 | +0.76 | 1.54 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.38505 | 641.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +8.51 | +8.32 | +0.19 | 0.83 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +9.30 | +9.11 | +0.19 | 0.91 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +18.57 | +18.76 | -0.19 | 1.88 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +9.98 | +9.79 | +0.19 | 0.98 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +13.21 | +13.21 | -0.00 | 1.32 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +7.09 | +7.09 | -0.00 | 0.71 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +16.45 | +16.64 | -0.19 | 1.66 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | +17.81 | +18.00 | -0.19 | 1.80 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -26.03 | -2.69 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.60 | -0.49 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 235.17 | +6.56 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +12.94 ps against 12.55 ps at (0.0928) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 164.40 | +3.41 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 304.37 | +11.88 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -183.75 | -4.74 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 280.40 | +8.42 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 109.14 | +4.46 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 78.51 | +1.95 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 1 | 122.108 uA | 117.169 uA | -4.05 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 1 | 145.723 uA | 139.776 uA | -4.08 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 387.15 ps | +9.35 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07325 | 220.24 | +4.85 | +5.04 | -0.19 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31825 | 530.42 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.14005 | 363.11 | +14.19 | +13.06 | +1.12 | 1.31 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +16.37 | +15.45 | +0.91 | 1.55 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.38505 | 641.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.72 | +1.95 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -5.44 ps against 3.26 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 86.53 | +4.03 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +9.37 ps against 6.47 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 210.48 | +6.09 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +14.63 ps against 11.61 ps at (0.08995) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 222.66 | +5.65 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 304.45 | +11.75 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -298.13 | -8.54 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +10.88 ps against 9.30 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 423.83 | +13.79 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +1.87 ps against 1.66 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 155.15 | +4.88 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +3.75 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -34.88 | -2.74 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -4.88 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 1 | 122.108 uA | 117.169 uA | -4.05 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 1 | 145.723 uA | 139.776 uA | -4.08 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 568.17 ps | +16.00 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11675 | 360.80 | +10.92 | +11.06 | -0.15 | 1.11 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36175 | 602.92 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.16445 | 382.90 | +10.46 | +10.09 | +0.37 | 1.01 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +11.75 | +11.74 | +0.02 | 1.17 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40945 | 682.42 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -5.09 | -1.46 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -3.19 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.96 | -0.37 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +9.56 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 211.67 | +6.26 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +12.75 ps against 11.51 ps at (0.0873) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 370.94 | +12.30 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 255.11 | +8.14 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -141.24 | -3.54 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +11.63 ps against 9.73 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 160.52 | +3.54 | the study left it out of build/lib/tt_100C_1v80.lib (error -10.88 ps against 10.59 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 60.07 | +3.00 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error +0.75 ps against 0.64 ps at (0.255, 0.255) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.90 | +0.73 | the study left it out of build/lib/tt_100C_1v80_vth_1y.lib (error -8.62 ps against 2.32 ps at (1, 0.255) ns) |

## tt_100C_1v80_vth_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:37 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:22 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_vth_10y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 1 | 122.108 uA | 115.595 uA | -5.33 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 1 | 145.723 uA | 137.880 uA | -5.38 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 309.96 ps | +8.71 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0597 | 170.03 | +3.90 | +3.90 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3047 | 507.83 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1426 | 364.51 | +18.96 | +17.56 | +1.40 | 1.76 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +21.65 | +20.44 | +1.21 | 2.04 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3876 | 646.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +11.39 | +11.20 | +0.19 | 1.12 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +12.45 | +12.08 | +0.38 | 1.21 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +24.71 | +24.90 | -0.19 | 2.49 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +13.37 | +12.99 | +0.37 | 1.30 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +17.64 | +17.64 | -0.00 | 1.76 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +9.62 | +9.62 | -0.00 | 0.96 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +21.88 | +22.26 | -0.37 | 2.23 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | +23.77 | +24.14 | -0.38 | 2.41 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -26.82 | -3.47 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.91 | -0.80 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 237.46 | +8.85 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +13.31 ps against 12.69 ps at (0.09405) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 165.54 | +4.55 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 308.20 | +15.70 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -185.39 | -6.39 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 283.20 | +11.23 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 110.61 | +5.92 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 79.12 | +2.56 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 1 | 122.108 uA | 115.595 uA | -5.33 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 1 | 145.723 uA | 137.880 uA | -5.38 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 390.29 ps | +12.50 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07375 | 220.26 | +6.64 | +6.82 | -0.19 | 0.68 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31875 | 531.25 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1426 | 364.49 | +19.11 | +17.79 | +1.31 | 1.78 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +21.89 | +20.42 | +1.48 | 2.04 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3876 | 646.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.11 | +2.56 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -5.63 ps against 3.20 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 87.87 | +5.37 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +9.75 ps against 6.57 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 212.53 | +8.14 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +15.00 ps against 11.75 ps at (0.09125) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 224.64 | +7.63 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 308.41 | +15.72 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -301.06 | -11.47 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +10.50 ps against 9.52 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 428.47 | +18.43 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +2.44 ps against 2.22 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 156.74 | +6.47 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +4.31 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -35.67 | -3.53 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -5.25 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 1 | 122.108 uA | 115.595 uA | -5.33 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 1 | 145.723 uA | 137.880 uA | -5.38 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 573.59 ps | +21.42 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11775 | 360.82 | +14.62 | +15.00 | -0.38 | 1.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36275 | 604.58 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.16725 | 385.36 | +14.03 | +13.65 | +0.37 | 1.37 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +15.72 | +15.52 | +0.20 | 1.55 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.41225 | 687.08 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -5.58 | -1.95 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.89 | -0.30 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +9.56 ps against 2.05 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 213.81 | +8.39 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +13.13 ps against 11.65 ps at (0.0885) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 375.11 | +16.47 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 257.92 | +10.96 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -142.53 | -4.83 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +11.62 ps against 9.83 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 161.74 | +4.76 | the study left it out of build/lib/tt_100C_1v80.lib (error -10.88 ps against 10.59 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 61.04 | +3.97 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error +0.94 ps against 0.85 ps at (0.255, 0.255) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 52.21 | +1.04 | the study left it out of build/lib/tt_100C_1v80_vth_10y.lib (error -8.62 ps against 2.39 ps at (1, 0.255) ns) |

## tt_100C_1v80_vthmu_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:39 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:25 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_vthmu_1y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V, M = 0.05.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 59.161 uA | 55.084 uA | -6.89 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 91.692 uA | 85.801 uA | -6.43 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 122.108 uA | 114.243 uA | -6.44 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 145.723 uA | 136.291 uA | -6.47 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 312.22 ps | +10.96 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05995 | 170.07 | +4.75 | +4.94 | -0.19 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30495 | 508.25 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1442 | 365.38 | +23.05 | +21.55 | +1.50 | 2.15 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +25.26 | +23.81 | +1.45 | 2.38 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3892 | 648.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +14.15 | +13.96 | +0.19 | 1.40 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +14.75 | +14.38 | +0.37 | 1.44 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +26.43 | +26.80 | -0.37 | 2.68 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +15.54 | +15.17 | +0.37 | 1.52 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +19.62 | +19.62 | -0.00 | 1.96 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +12.04 | +12.04 | -0.00 | 1.20 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +23.87 | +24.06 | -0.19 | 2.41 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | +25.69 | +26.06 | -0.38 | 2.61 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -27.85 | -4.51 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.84 | -0.73 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 241.12 | +12.51 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +13.50 ps against 12.87 ps at (0.0952) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 166.53 | +5.54 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 312.92 | +20.43 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -187.22 | -8.22 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 286.25 | +14.28 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 112.75 | +8.07 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 79.85 | +3.30 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 59.161 uA | 55.084 uA | -6.89 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 91.692 uA | 85.801 uA | -6.43 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 122.108 uA | 114.243 uA | -6.44 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 145.723 uA | 136.291 uA | -6.47 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 394.13 ps | +16.34 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0743 | 220.29 | +8.50 | +8.69 | -0.19 | 0.87 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3193 | 532.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1442 | 365.35 | +23.15 | +21.47 | +1.69 | 2.15 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +25.50 | +23.84 | +1.66 | 2.38 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3892 | 648.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.72 | +1.95 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -5.81 ps against 3.21 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 89.33 | +6.84 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +9.75 ps against 6.64 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 215.38 | +11.00 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +15.19 ps against 11.89 ps at (0.09215) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 226.63 | +9.61 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 312.99 | +20.29 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -304.73 | -15.14 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +10.13 ps against 9.75 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 433.35 | +23.32 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +2.81 ps against 2.61 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 158.45 | +8.18 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +4.50 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -37.07 | -4.94 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -5.44 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 59.161 uA | 55.084 uA | -6.89 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 91.692 uA | 85.801 uA | -6.43 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 122.108 uA | 114.243 uA | -6.44 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -30.3431 mV, mu 0.962071 | 145.723 uA | 136.291 uA | -6.47 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 579.62 ps | +27.45 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11895 | 360.84 | +18.47 | +18.75 | -0.28 | 1.87 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36395 | 606.58 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1688 | 386.73 | +16.70 | +16.33 | +0.37 | 1.63 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +18.22 | +17.83 | +0.39 | 1.78 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4138 | 689.67 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +10.85 | +10.10 | +0.75 | 1.01 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +24.33 | +24.89 | -0.56 | 2.49 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +14.59 | +14.02 | +0.56 | 1.40 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +28.03 | +28.59 | -0.56 | 2.86 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -6.43 | -2.81 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -40.08 | -0.49 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +9.56 ps against 2.03 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 216.86 | +11.44 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +13.31 ps against 11.80 ps at (0.08945) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 378.94 | +20.30 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 260.89 | +13.93 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -143.62 | -5.92 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error +11.44 ps against 9.86 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 162.96 | +5.98 | the study left it out of build/lib/tt_100C_1v80.lib (error -10.88 ps against 10.59 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 62.45 | +5.38 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 52.26 | +1.10 | the study left it out of build/lib/tt_100C_1v80_vthmu_1y.lib (error -8.62 ps against 2.38 ps at (1, 0.255) ns) |

## tt_100C_1v80_vthmu_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:41 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:25 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_vthmu_10y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V, M = 0.05.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 0.95 | 59.161 uA | 53.798 uA | -9.07 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 0.95 | 91.692 uA | 83.934 uA | -8.46 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 0.95 | 122.108 uA | 111.751 uA | -8.48 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 0.95 | 145.723 uA | 133.304 uA | -8.52 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 315.97 ps | +14.71 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0604 | 170.16 | +6.39 | +6.57 | -0.19 | 0.66 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3054 | 509.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1483 | 367.61 | +31.20 | +29.07 | +2.13 | 2.91 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +34.09 | +32.06 | +2.02 | 3.21 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3933 | 655.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +19.01 | +18.83 | +0.19 | 1.88 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +19.87 | +19.50 | +0.38 | 1.95 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +35.31 | +35.69 | -0.37 | 3.57 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +20.92 | +20.36 | +0.56 | 2.04 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +26.27 | +26.27 | -0.00 | 2.63 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +16.32 | +16.13 | +0.19 | 1.61 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +31.92 | +32.29 | -0.37 | 3.23 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | +34.38 | +34.75 | -0.38 | 3.48 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -29.44 | -6.09 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -40.09 | -0.98 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 245.40 | +16.78 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +14.06 ps against 13.13 ps at (0.0974) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 168.31 | +7.32 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 319.96 | +27.47 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -190.02 | -11.02 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 291.14 | +19.17 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 115.69 | +11.00 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 81.14 | +4.58 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 0.95 | 59.161 uA | 53.798 uA | -9.07 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 0.95 | 91.692 uA | 83.934 uA | -8.46 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 0.95 | 122.108 uA | 111.751 uA | -8.48 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 0.95 | 145.723 uA | 133.304 uA | -8.52 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 399.74 ps | +21.95 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0751 | 220.33 | +11.45 | +11.64 | -0.19 | 1.16 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3201 | 533.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1483 | 367.57 | +31.28 | +29.03 | +2.25 | 2.90 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +34.32 | +32.10 | +2.23 | 3.21 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3933 | 655.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.23 | +2.44 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -6.00 ps against 3.14 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 91.65 | +9.16 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +10.50 ps against 6.79 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 219.15 | +14.76 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +15.94 ps against 12.13 ps at (0.09435) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 229.83 | +12.82 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 320.16 | +27.47 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -309.85 | -20.26 | the study left it out of build/lib/tt_100C_1v80.lib (error +12.19 ps against 8.62 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 441.41 | +31.37 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +3.56 ps against 3.51 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 161.25 | +10.99 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +5.25 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -38.72 | -6.58 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -6.19 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 0.95 | 59.161 uA | 53.798 uA | -9.07 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 0.95 | 91.692 uA | 83.934 uA | -8.46 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 0.95 | 122.108 uA | 111.751 uA | -8.48 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -40 mV, mu 0.95 | 145.723 uA | 133.304 uA | -8.52 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 589.10 ps | +36.93 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.12065 | 360.87 | +24.82 | +25.12 | -0.30 | 2.51 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.36565 | 609.42 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1731 | 390.51 | +22.51 | +21.76 | +0.75 | 2.18 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +24.40 | +24.01 | +0.39 | 2.40 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4181 | 696.83 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +14.46 | +13.34 | +1.12 | 1.33 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +32.38 | +33.13 | -0.75 | 3.31 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +19.42 | +18.67 | +0.75 | 1.87 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +37.31 | +37.87 | -0.56 | 3.79 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -7.22 | -3.60 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -40.20 | -0.61 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +9.56 ps against 2.12 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 220.83 | +15.41 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +13.69 ps against 12.04 ps at (0.09145) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 385.82 | +27.18 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 265.76 | +18.80 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -145.58 | -7.88 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error +11.44 ps against 10.02 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 164.92 | +7.93 | the study left it out of build/lib/tt_100C_1v80.lib (error -10.88 ps against 10.59 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 64.28 | +7.21 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 52.63 | +1.46 | the study left it out of build/lib/tt_100C_1v80_vthmu_10y.lib (error -8.62 ps against 2.47 ps at (1, 0.255) ns) |

## tt_100C_1v80_static_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:42 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:28 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_static_1y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| CLK to Q fall at 0.01 ns and 0.5 fF | 342.80 ps | 347.95 ps | +5.15 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.058 | 169.72 | -1.89 | -1.89 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.303 | 505.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.22 | +0.25 | +0.21 | +0.03 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +0.22 | +0.38 | -0.15 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +0.15 | +0.34 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +0.06 | +0.06 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +0.22 | +0.41 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | -0.06 | -0.06 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | -0.84 | -0.84 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | -2.35 | -2.16 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | -2.12 | -1.93 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | -2.88 | -2.69 | -0.19 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -27.85 | -4.51 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.18 | -0.07 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 239.44 | +10.83 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +13.31 ps against 12.73 ps at (0.09385) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 158.98 | -2.01 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 292.65 | +0.15 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -178.88 | +0.12 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 272.09 | +0.12 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 112.69 | +8.01 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 76.68 | +0.12 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| CLK_N to Q fall at 0.01 ns and 0.5 fF | 312.72 ps | 317.86 ps | +5.14 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07445 | 220.30 | +8.45 | +8.45 | +0.00 | 0.85 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31945 | 532.42 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.21 | +0.32 | +0.32 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +0.45 | +0.40 | +0.05 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 563.92 | +0.19 | +0.19 | -0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 750.78 | +0.30 | +0.49 | -0.19 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 759.42 | -0.09 | -0.09 | +0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 945.12 | +0.07 | +0.07 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -51.66 | -2.99 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -6.00 ps against 3.72 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 82.69 | +0.19 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +8.25 ps against 6.17 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 202.43 | -1.95 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +13.50 ps against 11.11 ps at (0.08575) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 226.02 | +9.00 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 292.85 | +0.15 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -289.22 | +0.37 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +12.37 ps against 8.61 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 410.16 | +0.12 |  |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 158.33 | +8.06 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +3.38 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -32.13 | +0.00 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -3.75 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -30.3431 mV, mu 1 | 59.161 uA | 56.599 uA | -4.33 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -30.3431 mV, mu 1 | 91.692 uA | 88.015 uA | -4.01 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -30.3431 mV, mu 1 | 122.108 uA | 117.169 uA | -4.05 % | pass |
| CLK to Q fall at 0.01 ns and 0.5 fF | 461.45 ps | 468.27 ps | +6.82 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1122 | 360.70 | -3.95 | -3.56 | -0.39 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3572 | 595.33 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.15615 | 375.60 | -0.34 | -0.34 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | -0.38 | -0.40 | +0.02 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40115 | 668.58 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +9.93 | +9.18 | +0.75 | 0.92 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +20.82 | +21.20 | -0.38 | 2.12 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +13.58 | +13.20 | +0.38 | 1.32 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +24.43 | +24.81 | -0.37 | 2.48 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -6.49 | -2.86 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.47 | +0.12 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +9.37 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 214.73 | +9.31 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +12.94 ps against 11.64 ps at (0.088) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 356.06 | -2.58 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 246.73 | -0.24 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -137.15 | +0.55 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error +11.81 ps against 9.35 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 156.49 | -0.49 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -11.06 ps against 10.55 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 62.58 | +5.50 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.35 | +0.19 | the study left it out of build/lib/tt_100C_1v80_static_1y.lib (error -8.62 ps against 2.26 ps at (1, 0.255) ns) |

## tt_100C_1v80_static_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:44 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:29 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_static_10y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| CLK to Q fall at 0.01 ns and 0.5 fF | 342.80 ps | 349.68 ps | +6.88 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0578 | 169.68 | -2.48 | -2.48 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3028 | 504.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.22 | +0.25 | +0.21 | +0.03 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +0.22 | +0.38 | -0.15 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +0.19 | +0.37 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +0.07 | +0.07 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +0.33 | +0.52 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | -0.05 | -0.05 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | -1.07 | -1.07 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | -3.05 | -2.86 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | -2.72 | -2.72 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | -3.71 | -3.53 | -0.19 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -29.44 | -6.09 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.18 | -0.07 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 243.11 | +14.50 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +13.50 ps against 12.94 ps at (0.0954) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 158.30 | -2.69 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 292.83 | +0.34 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -178.95 | +0.06 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 272.22 | +0.24 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 115.51 | +10.83 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 76.61 | +0.06 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| CLK_N to Q fall at 0.01 ns and 0.5 fF | 312.72 ps | 319.59 ps | +6.87 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0753 | 220.34 | +11.29 | +11.29 | -0.00 | 1.13 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3203 | 533.83 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13285 | 359.21 | +0.32 | +0.32 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +0.45 | +0.40 | +0.05 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37785 | 629.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 0.255 | 563.92 | +0.19 | +0.19 | -0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 0.255, 1 | 750.78 | +0.40 | +0.58 | -0.19 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 0.255 | 759.42 | -0.14 | -0.14 | -0.00 | 0.50 | pass |
| removal_CLK_N_RESET_B_rise_constraint | 1, 1 | 945.12 | +0.12 | +0.12 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -52.82 | -4.15 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -6.38 ps against 3.81 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 82.69 | +0.19 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +8.25 ps against 6.17 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 201.73 | -2.66 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +13.50 ps against 11.10 ps at (0.08575) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 229.07 | +12.05 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 292.85 | +0.15 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -289.22 | +0.37 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +12.38 ps against 8.60 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 410.16 | +0.12 |  |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 161.01 | +10.74 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +3.56 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -32.26 | -0.12 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -3.94 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -40 mV, mu 1 | 59.161 uA | 55.784 uA | -5.71 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -40 mV, mu 1 | 91.692 uA | 86.843 uA | -5.29 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -40 mV, mu 1 | 122.108 uA | 115.595 uA | -5.33 % | pass |
| CLK to Q fall at 0.01 ns and 0.5 fF | 461.45 ps | 470.56 ps | +9.11 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1117 | 360.69 | -5.24 | -4.87 | -0.37 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3567 | 594.50 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.15605 | 375.51 | -0.52 | -0.33 | -0.19 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | -0.54 | -0.44 | -0.10 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.40105 | 668.42 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +13.24 | +12.30 | +0.94 | 1.23 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +27.70 | +28.08 | -0.38 | 2.81 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +18.01 | +17.45 | +0.56 | 1.74 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +32.43 | +32.81 | -0.37 | 3.28 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -7.47 | -3.84 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.47 | +0.12 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +9.37 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 217.78 | +12.36 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +13.31 ps against 11.82 ps at (0.08945) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 355.26 | -3.38 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 246.54 | -0.42 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -137.02 | +0.68 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error +12.00 ps against 9.33 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 156.37 | -0.61 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -11.06 ps against 10.54 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 64.47 | +7.40 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.35 | +0.19 | the study left it out of build/lib/tt_100C_1v80_static_10y.lib (error -8.62 ps against 2.30 ps at (1, 0.255) ns) |

## tt_100C_1v80_toggle_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:46 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_toggle_1y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9326 mV, mu 1 | 59.161 uA | 56.803 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9216 mV, mu 1 | 59.161 uA | 56.803 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9168 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9095 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7983 mV, mu 1 | 59.161 uA | 56.983 uA | -3.68 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7609 mV, mu 1 | 59.161 uA | 56.986 uA | -3.68 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7103 mV, mu 1 | 59.161 uA | 56.990 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.6721 mV, mu 1 | 59.161 uA | 56.993 uA | -3.66 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9528 mV, mu 1 | 91.692 uA | 88.305 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9234 mV, mu 1 | 91.692 uA | 88.309 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -27.935 mV, mu 1 | 122.108 uA | 117.561 uA | -3.72 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -27.9309 mV, mu 1 | 145.723 uA | 140.249 uA | -3.76 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 306.92 ps | +5.66 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05925 | 169.95 | +2.37 | +2.37 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30425 | 507.08 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1343 | 360.01 | +4.39 | +4.27 | +0.12 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +3.51 | +3.56 | -0.05 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3793 | 632.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +3.78 | +3.78 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +3.03 | +3.03 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +2.36 | +2.36 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +2.79 | +2.60 | +0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +1.82 | +1.82 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +1.08 | +1.08 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +0.67 | +0.67 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | -0.03 | -0.03 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -25.66 | -2.32 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.66 | -0.55 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 234.56 | +5.95 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +12.94 ps against 12.51 ps at (0.0925) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 163.88 | +2.89 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 297.81 | +5.32 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -182.15 | -3.15 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 276.25 | +4.27 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 108.65 | +3.97 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 78.39 | +1.83 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9344 mV, mu 1 | 59.161 uA | 56.802 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9216 mV, mu 1 | 59.161 uA | 56.803 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9149 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9095 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7476 mV, mu 1 | 59.161 uA | 56.987 uA | -3.68 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7432 mV, mu 1 | 59.161 uA | 56.987 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7127 mV, mu 1 | 59.161 uA | 56.990 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.6773 mV, mu 1 | 59.161 uA | 56.993 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9533 mV, mu 1 | 91.692 uA | 88.305 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9234 mV, mu 1 | 91.692 uA | 88.309 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -27.935 mV, mu 1 | 122.108 uA | 117.561 uA | -3.72 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -27.9131 mV, mu 1 | 145.723 uA | 140.252 uA | -3.75 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 386.21 ps | +8.42 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.073 | 220.22 | +3.96 | +4.15 | -0.19 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.318 | 530.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1343 | 359.99 | +4.49 | +4.31 | +0.19 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +3.74 | +3.57 | +0.16 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3793 | 632.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.84 | +1.83 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -5.25 ps against 3.27 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 86.16 | +3.66 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +9.19 ps against 6.45 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 209.83 | +5.45 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +14.63 ps against 11.56 ps at (0.08955) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 221.74 | +4.73 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 297.89 | +5.19 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -297.16 | -7.57 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +11.06 ps against 9.21 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 418.95 | +8.91 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +1.31 ps against 0.95 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 154.54 | +4.27 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +3.75 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -34.51 | -2.38 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -4.69 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9305 mV, mu 1 | 59.161 uA | 56.803 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9292 mV, mu 1 | 59.161 uA | 56.803 uA | -3.99 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.916 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -27.9106 mV, mu 1 | 59.161 uA | 56.804 uA | -3.98 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.794 mV, mu 1 | 59.161 uA | 56.983 uA | -3.68 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7552 mV, mu 1 | 59.161 uA | 56.986 uA | -3.68 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.7105 mV, mu 1 | 59.161 uA | 56.990 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -25.6828 mV, mu 1 | 59.161 uA | 56.992 uA | -3.67 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9524 mV, mu 1 | 91.692 uA | 88.305 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9338 mV, mu 1 | 91.692 uA | 88.307 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -27.9234 mV, mu 1 | 91.692 uA | 88.309 uA | -3.69 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -27.9338 mV, mu 1 | 122.108 uA | 117.561 uA | -3.72 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -27.9216 mV, mu 1 | 122.108 uA | 117.563 uA | -3.72 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -27.9115 mV, mu 1 | 145.723 uA | 140.253 uA | -3.75 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 566.10 ps | +13.94 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1163 | 360.79 | +9.26 | +9.37 | -0.11 | 0.94 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3613 | 602.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1573 | 376.61 | +1.33 | +1.14 | +0.19 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +1.39 | +1.48 | -0.09 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4023 | 670.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +6.25 | +5.69 | +0.56 | 0.57 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +15.88 | +16.26 | -0.38 | 1.63 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +8.88 | +8.51 | +0.37 | 0.85 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +18.53 | +18.91 | -0.38 | 1.89 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -4.85 | -1.22 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -3.19 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.96 | -0.37 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +9.56 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 210.91 | +5.49 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +12.75 ps against 11.46 ps at (0.08695) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 369.10 | +10.46 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 248.28 | +1.31 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -140.87 | -3.17 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error +11.81 ps against 9.54 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 160.28 | +3.30 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -11.06 ps against 10.74 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 59.70 | +2.63 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.96 | +0.80 | the study left it out of build/lib/tt_100C_1v80_toggle_1y.lib (error -8.63 ps against 2.31 ps at (1, 0.255) ns) |

## tt_100C_1v80_toggle_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:46 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:15 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_toggle_10y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8224 mV, mu 1 | 59.161 uA | 56.052 uA | -5.26 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8078 mV, mu 1 | 59.161 uA | 56.053 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8015 mV, mu 1 | 59.161 uA | 56.054 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.7919 mV, mu 1 | 59.161 uA | 56.055 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -34.0087 mV, mu 1 | 59.161 uA | 56.290 uA | -4.85 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.9595 mV, mu 1 | 59.161 uA | 56.294 uA | -4.85 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8927 mV, mu 1 | 59.161 uA | 56.299 uA | -4.84 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8425 mV, mu 1 | 59.161 uA | 56.304 uA | -4.83 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8489 mV, mu 1 | 91.692 uA | 87.225 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8103 mV, mu 1 | 91.692 uA | 87.230 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -36.8255 mV, mu 1 | 122.108 uA | 116.112 uA | -4.91 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -36.8201 mV, mu 1 | 145.723 uA | 138.505 uA | -4.95 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 308.81 ps | +7.56 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.05945 | 169.98 | +3.15 | +3.15 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.30445 | 507.42 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13485 | 360.30 | +5.86 | +5.77 | +0.08 | 0.58 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +4.76 | +4.69 | +0.07 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37985 | 633.08 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +5.06 | +5.06 | +0.00 | 0.51 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +4.12 | +3.94 | +0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +3.13 | +3.32 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +3.75 | +3.56 | +0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | +2.40 | +2.40 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | +1.56 | +1.56 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | +0.94 | +1.13 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | +0.10 | +0.28 | -0.19 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -26.33 | -2.99 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.72 | -0.61 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 236.55 | +7.93 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +13.31 ps against 12.63 ps at (0.0936) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 164.64 | +3.65 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 299.54 | +7.04 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -183.31 | -4.30 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 277.59 | +5.62 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 110.00 | +5.31 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 79.00 | +2.44 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8247 mV, mu 1 | 59.161 uA | 56.052 uA | -5.26 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8078 mV, mu 1 | 59.161 uA | 56.053 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.799 mV, mu 1 | 59.161 uA | 56.054 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.7919 mV, mu 1 | 59.161 uA | 56.055 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.9419 mV, mu 1 | 59.161 uA | 56.295 uA | -4.84 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.9362 mV, mu 1 | 59.161 uA | 56.296 uA | -4.84 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8959 mV, mu 1 | 59.161 uA | 56.299 uA | -4.84 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8492 mV, mu 1 | 59.161 uA | 56.303 uA | -4.83 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8496 mV, mu 1 | 91.692 uA | 87.225 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8102 mV, mu 1 | 91.692 uA | 87.230 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -36.8255 mV, mu 1 | 122.108 uA | 116.112 uA | -4.91 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -36.7967 mV, mu 1 | 145.723 uA | 138.509 uA | -4.95 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 389.03 ps | +11.23 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.07345 | 220.25 | +5.57 | +5.57 | +0.00 | 0.56 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.31845 | 530.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.13485 | 360.29 | +5.99 | +5.62 | +0.38 | 0.56 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +4.99 | +4.64 | +0.35 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.37985 | 633.08 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -46.23 | +2.44 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -5.44 ps against 3.22 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 87.38 | +4.88 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +9.56 ps against 6.54 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 211.51 | +7.12 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +14.81 ps against 11.69 ps at (0.09075) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 223.27 | +6.26 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 299.72 | +7.02 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -299.72 | -10.13 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +10.69 ps against 9.40 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 421.88 | +11.84 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +1.87 ps against 1.26 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 156.01 | +5.74 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +4.12 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -35.30 | -3.17 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -5.25 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8196 mV, mu 1 | 59.161 uA | 56.052 uA | -5.26 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8178 mV, mu 1 | 59.161 uA | 56.053 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.8005 mV, mu 1 | 59.161 uA | 56.054 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -36.7933 mV, mu 1 | 59.161 uA | 56.055 uA | -5.25 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -34.003 mV, mu 1 | 59.161 uA | 56.290 uA | -4.85 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.952 mV, mu 1 | 59.161 uA | 56.294 uA | -4.85 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8931 mV, mu 1 | 59.161 uA | 56.299 uA | -4.84 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -33.8566 mV, mu 1 | 59.161 uA | 56.302 uA | -4.83 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8484 mV, mu 1 | 91.692 uA | 87.225 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8239 mV, mu 1 | 91.692 uA | 87.228 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -36.8102 mV, mu 1 | 91.692 uA | 87.230 uA | -4.87 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -36.8239 mV, mu 1 | 122.108 uA | 116.112 uA | -4.91 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -36.8078 mV, mu 1 | 122.108 uA | 116.115 uA | -4.91 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -36.7945 mV, mu 1 | 145.723 uA | 138.510 uA | -4.95 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 570.79 ps | +18.62 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1171 | 360.80 | +12.36 | +12.56 | -0.21 | 1.26 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3621 | 603.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1576 | 376.87 | +1.75 | +1.56 | +0.19 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +1.84 | +1.80 | +0.04 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4026 | 671.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +8.41 | +7.66 | +0.75 | 0.77 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +21.12 | +21.68 | -0.56 | 2.17 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +11.82 | +11.26 | +0.56 | 1.13 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +24.55 | +24.92 | -0.37 | 2.49 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -5.21 | -1.59 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -3.37 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -40.08 | -0.49 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +9.56 ps against 2.03 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 212.74 | +7.32 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +12.94 ps against 11.59 ps at (0.088) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 372.71 | +14.07 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 248.62 | +1.65 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -141.97 | -4.27 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error +11.81 ps against 9.58 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 161.38 | +4.39 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -11.06 ps against 10.80 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 60.56 | +3.48 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 52.02 | +0.85 | the study left it out of build/lib/tt_100C_1v80_toggle_10y.lib (error -8.63 ps against 2.37 ps at (1, 0.255) ns) |

## tt_100C_1v80_togglerec_1y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:48 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_togglerec_1y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.3357 mV, mu 1 | 59.161 uA | 57.866 uA | -2.19 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.288 mV, mu 1 | 59.161 uA | 57.870 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2674 mV, mu 1 | 59.161 uA | 57.872 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2359 mV, mu 1 | 59.161 uA | 57.875 uA | -2.17 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.49021 mV, mu 1 | 59.161 uA | 58.444 uA | -1.21 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.4055 mV, mu 1 | 59.161 uA | 58.451 uA | -1.20 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.29232 mV, mu 1 | 59.161 uA | 58.461 uA | -1.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.20823 mV, mu 1 | 59.161 uA | 58.468 uA | -1.17 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.4233 mV, mu 1 | 91.692 uA | 89.825 uA | -2.04 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.296 mV, mu 1 | 91.692 uA | 89.840 uA | -2.02 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -15.346 mV, mu 1 | 122.108 uA | 119.612 uA | -2.04 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -15.3283 mV, mu 1 | 145.723 uA | 142.720 uA | -2.06 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 303.52 ps | +2.26 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0587 | 169.85 | +0.51 | +0.51 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3037 | 506.17 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1331 | 359.35 | +1.17 | +1.25 | -0.07 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +0.79 | +0.94 | -0.15 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3781 | 630.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +0.89 | +0.89 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +0.54 | +0.54 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +0.31 | +0.31 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +0.43 | +0.43 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | -0.15 | -0.15 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | -0.71 | -0.71 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | -0.91 | -0.91 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | -1.39 | -1.39 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -24.32 | -0.98 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.54 | -0.43 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 231.51 | +2.90 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +12.56 ps against 12.31 ps at (0.09085) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 161.65 | +0.66 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 294.03 | +1.53 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -179.78 | -0.78 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 273.07 | +1.10 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 106.58 | +1.90 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 77.65 | +1.10 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.3435 mV, mu 1 | 59.161 uA | 57.866 uA | -2.19 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.288 mV, mu 1 | 59.161 uA | 57.870 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2591 mV, mu 1 | 59.161 uA | 57.873 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2359 mV, mu 1 | 59.161 uA | 57.875 uA | -2.17 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.37561 mV, mu 1 | 59.161 uA | 58.454 uA | -1.20 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.36578 mV, mu 1 | 59.161 uA | 58.455 uA | -1.19 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.29769 mV, mu 1 | 59.161 uA | 58.461 uA | -1.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.21949 mV, mu 1 | 59.161 uA | 58.467 uA | -1.17 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.4256 mV, mu 1 | 91.692 uA | 89.824 uA | -2.04 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.2958 mV, mu 1 | 91.692 uA | 89.840 uA | -2.02 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -15.346 mV, mu 1 | 122.108 uA | 119.612 uA | -2.04 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -15.2515 mV, mu 1 | 145.723 uA | 142.735 uA | -2.05 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 381.92 ps | +4.13 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0722 | 220.18 | +1.01 | +1.19 | -0.19 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3172 | 528.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1331 | 359.34 | +1.29 | +1.29 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +1.02 | +0.91 | +0.10 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3781 | 630.17 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -47.57 | +1.10 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -5.06 ps against 3.35 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 84.45 | +1.95 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +8.62 ps against 6.32 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 206.94 | +2.56 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +14.06 ps against 11.38 ps at (0.0879) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 218.24 | +1.22 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 294.22 | +1.53 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -293.25 | -3.66 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +11.63 ps against 8.91 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 413.45 | +3.42 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +0.56 ps against 0.50 ps at (0.255, 1) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 151.98 | +1.71 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +3.19 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -33.35 | -1.22 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -4.31 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.3267 mV, mu 1 | 59.161 uA | 57.867 uA | -2.19 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.3208 mV, mu 1 | 59.161 uA | 57.867 uA | -2.19 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2639 mV, mu 1 | 59.161 uA | 57.872 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -15.2405 mV, mu 1 | 59.161 uA | 57.874 uA | -2.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.4804 mV, mu 1 | 59.161 uA | 58.445 uA | -1.21 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.39279 mV, mu 1 | 59.161 uA | 58.453 uA | -1.20 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.29286 mV, mu 1 | 59.161 uA | 58.461 uA | -1.18 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -8.23173 mV, mu 1 | 59.161 uA | 58.466 uA | -1.18 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.4216 mV, mu 1 | 91.692 uA | 89.825 uA | -2.04 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.3406 mV, mu 1 | 91.692 uA | 89.835 uA | -2.03 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -15.2957 mV, mu 1 | 91.692 uA | 89.840 uA | -2.02 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -15.3406 mV, mu 1 | 122.108 uA | 119.613 uA | -2.04 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -15.288 mV, mu 1 | 122.108 uA | 119.621 uA | -2.04 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -15.2443 mV, mu 1 | 145.723 uA | 142.737 uA | -2.05 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 557.81 ps | +5.64 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.1146 | 360.75 | +3.05 | +3.19 | -0.14 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3596 | 599.33 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1568 | 376.17 | +0.65 | +0.46 | +0.19 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +0.64 | +0.65 | -0.01 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4018 | 669.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +2.89 | +2.51 | +0.37 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +8.13 | +8.32 | -0.19 | 0.83 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +4.11 | +3.92 | +0.19 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +9.36 | +9.55 | -0.19 | 0.95 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -3.87 | -0.24 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -3.00 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.83 | -0.24 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +9.37 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 207.86 | +2.44 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +12.38 ps against 11.27 ps at (0.0853) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 362.33 | +3.69 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 247.53 | +0.56 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -139.72 | -2.02 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error +11.62 ps against 9.48 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 158.94 | +1.95 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -11.06 ps against 10.68 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 58.12 | +1.04 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.72 | +0.55 | the study left it out of build/lib/tt_100C_1v80_togglerec_1y.lib (error -8.63 ps against 2.22 ps at (1, 0.255) ns) |

## tt_100C_1v80_togglerec_10y

Made by `make check` in the run of commit 3b33e07, 2026-12-21 04:49 UTC, on the aged library that the study run of commit f839ad4, 2026-12-21 04:18 UTC wrote and the fresh one of commit 5dc8b55, 2026-12-21 03:16 UTC.

The shift of tt_100C_1v80_togglerec_10y depends on inputs that no reference document gives for this kit and that `inputs/ageing.toml` marks as assumed: A = 0.04 V.

### Direction of sky130_fd_sc_hd__dfrtp_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.2164 mV, mu 1 | 59.161 uA | 57.454 uA | -2.89 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1535 mV, mu 1 | 59.161 uA | 57.459 uA | -2.88 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1264 mV, mu 1 | 59.161 uA | 57.462 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.0849 mV, mu 1 | 59.161 uA | 57.465 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.1923 mV, mu 1 | 59.161 uA | 58.216 uA | -1.60 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.0806 mV, mu 1 | 59.161 uA | 58.226 uA | -1.58 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.9314 mV, mu 1 | 59.161 uA | 58.238 uA | -1.56 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.8206 mV, mu 1 | 59.161 uA | 58.248 uA | -1.54 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.3318 mV, mu 1 | 91.692 uA | 89.229 uA | -2.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.164 mV, mu 1 | 91.692 uA | 89.250 uA | -2.66 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -20.23 mV, mu 1 | 122.108 uA | 118.816 uA | -2.70 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -20.2067 mV, mu 1 | 145.723 uA | 141.764 uA | -2.72 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 301.26 ps | 304.26 ps | +3.00 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtp_1

16 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.0587 | 169.85 | +0.61 | +0.80 | -0.19 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.3037 | 506.17 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1333 | 359.46 | +1.68 | +1.67 | +0.01 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.56 | +1.24 | +1.31 | -0.07 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3783 | 630.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.09165, 0.09165 | 314.12 | +1.20 | +1.20 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 0.255 | 396.24 | +0.79 | +0.79 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.255, 1 | 587.75 | +0.40 | +0.40 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.33665, 0.33665 | 435.94 | +0.62 | +0.62 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 0.66665, 0.66665 | 575.02 | -0.22 | -0.22 | -0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 0.255 | 495.65 | -0.94 | -0.75 | -0.19 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1, 1 | 680.83 | -1.22 | -1.22 | +0.00 | 0.50 | pass |
| removal_CLK_RESET_B_rise_constraint | 1.16665, 1.16665 | 726.38 | -1.78 | -1.78 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -24.57 | -1.22 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -1.76 ps against 1.00 ps at (0.1007, 0.0644) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -39.54 | -0.43 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -1.56 ps against 1.00 ps at (0.1007, 0.01) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | 232.43 | +3.81 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +12.75 ps against 12.37 ps at (0.09135) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | 161.95 | +0.96 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | 294.59 | +2.10 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -180.27 | -1.27 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +4.10 ps against 1.50 ps at (0.3548, 1.0555) ns) |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | 273.44 | +1.46 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | 107.19 | +2.51 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +1.95 ps against 1.00 ps at (0.3548, 0.0281) ns) |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | 78.02 | +1.46 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +1.17 ps against 1.00 ps at (0.6111, 0.1007) ns) |

### Direction of sky130_fd_sc_hd__dfrtn_1

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.2267 mV, mu 1 | 59.161 uA | 57.453 uA | -2.89 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1536 mV, mu 1 | 59.161 uA | 57.459 uA | -2.88 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1154 mV, mu 1 | 59.161 uA | 57.463 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.0848 mV, mu 1 | 59.161 uA | 57.465 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.0412 mV, mu 1 | 59.161 uA | 58.229 uA | -1.58 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.0282 mV, mu 1 | 59.161 uA | 58.230 uA | -1.57 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.9385 mV, mu 1 | 59.161 uA | 58.238 uA | -1.56 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.8354 mV, mu 1 | 59.161 uA | 58.246 uA | -1.55 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.3349 mV, mu 1 | 91.692 uA | 89.229 uA | -2.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.1638 mV, mu 1 | 91.692 uA | 89.250 uA | -2.66 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -20.23 mV, mu 1 | 122.108 uA | 118.816 uA | -2.70 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -20.1054 mV, mu 1 | 145.723 uA | 141.784 uA | -2.70 % | pass |
| CLK_N to Q rise at 0.01 ns and 0.5 fF | 377.79 ps | 383.27 ps | +5.48 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfrtn_1

8 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_N_CLK_N_rise_constraint | 0.0723 | 220.19 | +1.36 | +1.55 | -0.19 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 0.3173 | 528.83 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_N_CLK_N_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.1333 | 359.45 | +1.71 | +1.71 | -0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.255 | 425.34 | +1.47 | +1.34 | +0.13 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 0.3783 | 630.50 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_RESET_B_RESET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | -47.21 | +1.46 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -5.06 ps against 3.32 ps at (0.255, 0.255) ns) |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | 85.25 | +2.75 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +8.81 ps against 6.37 ps at (0.255, 0.255) ns) |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | 207.86 | +3.47 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +14.44 ps against 11.43 ps at (0.0885) ns) |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | 218.69 | +1.68 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | 294.68 | +1.98 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -294.29 | -4.70 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +11.44 ps against 9.00 ps at (0.255, 1) ns) |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | 414.55 | +4.52 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +0.94 ps against 0.52 ps at (0.255, 0.255) ns) |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | 152.59 | +2.32 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +3.37 ps against 2.00 ps at (1, 0.255) ns) |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -33.66 | -1.52 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -4.50 ps against 2.00 ps at (0.255, 1) ns) |

### Direction of sky130_fd_sc_hd__dfstp_4

| Item | Fresh | Aged | Change | Result |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.2045 mV, mu 1 | 59.161 uA | 57.455 uA | -2.88 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1967 mV, mu 1 | 59.161 uA | 57.456 uA | -2.88 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.1218 mV, mu 1 | 59.161 uA | 57.462 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -20.0909 mV, mu 1 | 59.161 uA | 57.465 uA | -2.87 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.1793 mV, mu 1 | 59.161 uA | 58.217 uA | -1.60 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -11.0639 mV, mu 1 | 59.161 uA | 58.227 uA | -1.58 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.9321 mV, mu 1 | 59.161 uA | 58.238 uA | -1.56 % | pass |
| pfet_01v8_hvt 0.42 by 0.15 um, dvt -10.8515 mV, mu 1 | 59.161 uA | 58.245 uA | -1.55 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.3296 mV, mu 1 | 91.692 uA | 89.230 uA | -2.69 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.2228 mV, mu 1 | 91.692 uA | 89.243 uA | -2.67 % | pass |
| pfet_01v8_hvt 0.64 by 0.15 um, dvt -20.1636 mV, mu 1 | 91.692 uA | 89.250 uA | -2.66 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -20.2228 mV, mu 1 | 122.108 uA | 118.818 uA | -2.69 % | pass |
| pfet_01v8_hvt 0.84 by 0.15 um, dvt -20.1535 mV, mu 1 | 122.108 uA | 118.829 uA | -2.69 % | pass |
| pfet_01v8_hvt 1 by 0.15 um, dvt -20.0958 mV, mu 1 | 145.723 uA | 141.786 uA | -2.70 % | pass |
| CLK to Q rise at 0.01 ns and 0.5 fF | 552.17 ps | 559.65 ps | +7.48 ps | pass |

### Ageing change of sky130_fd_sc_hd__dfstp_4

12 points, 0 past their bound.

| Table | Slews (ns) | Fresh library (ps) | Library change (ps) | Direct change (ps) | Error (ps) | Bound (ps) | Result |
|---|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | 0.11485 | 360.76 | +4.14 | +4.31 | -0.18 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.255 | 425.00 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 0.35985 | 599.75 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_CLK_CLK_rise_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.1569 | 376.26 | +0.82 | +0.64 | +0.19 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.255 | 462.60 | +0.80 | +0.86 | -0.06 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 0.4019 | 669.83 | -0.00 | +0.00 | -0.00 | 0.50 | pass |
| pulse_SET_B_SET_B_fall_constraint | 1 | 1666.67 | +0.00 | +0.00 | +0.00 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 0.255 | 91.17 | +3.86 | +3.48 | +0.37 | 0.50 | pass |
| setup_CLK_D_fall_constraint | 0.255, 1 | 268.73 | +10.76 | +10.94 | -0.19 | 1.09 | pass |
| setup_CLK_D_fall_constraint | 1, 0.255 | 13.78 | +5.46 | +5.08 | +0.37 | 0.51 | pass |
| setup_CLK_D_fall_constraint | 1, 1 | 185.86 | +12.37 | +12.56 | -0.19 | 1.26 | pass |

Each table's direct change at its fixed point, the first point of the kit's grid, is searched for the report Method differences, written tables and left-out ones alike. Nothing is judged here.

| Table | Slews (ns) | Fresh direct (ps) | Aged direct (ps) | Direct change (ps) | Left out |
|---|---|---|---|---|---|
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -3.99 | -0.37 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -3.19 ps against 2.00 ps at (0.255, 0.255) ns) |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -39.96 | -0.37 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +9.37 ps against 2.00 ps at (1, 0.255) ns) |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | 208.77 | +3.36 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +12.38 ps against 11.34 ps at (0.08585) ns) |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | 363.58 | +4.94 |  |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | 247.71 | +0.75 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -140.14 | -2.44 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error +11.81 ps against 9.51 ps at (0.255, 1) ns) |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | 159.55 | +2.56 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -10.87 ps against 10.70 ps at (0.255, 1) ns) |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | 58.48 | +1.41 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | 51.78 | +0.61 | the study left it out of build/lib/tt_100C_1v80_togglerec_10y.lib (error -8.63 ps against 2.25 ps at (1, 0.255) ns) |
