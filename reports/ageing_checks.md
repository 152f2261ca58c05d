# Ageing checks

Each aged library is judged against its fresh base library twice. The change check compares the ageing change that the two libraries interpolate at every unseen point of the aged library with the change between direct searches on the aged and the fresh corner netlists, over every state and history. Its bound is 10 % of the direct change or 0.5 ps, whichever is larger. A table that either library leaves out is not judged. The direction check needs every shifted PMOS size to drive less current than the fresh one at |Vgs| = |Vds| = 1.8 V, and CLK to Q at the 0.01 ns slew and the smallest load to be slower aged. It takes CLK to Q fall at a static corner, whose workload parks Q low and never stresses the PMOS that pull Q up, and CLK to Q rise at every other.

## tt_100C_1v80_vth_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:58 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:09 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_vth_10y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:59 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:11 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_vthmu_1y

Made by `make check` in the run of commit 71a725c, 2026-12-20 23:59 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:13 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_vthmu_10y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:00 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:14 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_static_1y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:01 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:16 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_static_10y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:01 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:19 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_toggle_1y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:02 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:22 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_toggle_10y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:03 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:25 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_togglerec_1y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:04 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:27 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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

## tt_100C_1v80_togglerec_10y

Made by `make check` in the run of commit 71a725c, 2026-12-21 00:05 UTC, on the aged library that the study run of commit 7b632c0, 2026-12-20 23:30 UTC wrote and the fresh one of commit 7b632c0, 2026-12-20 23:07 UTC.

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
