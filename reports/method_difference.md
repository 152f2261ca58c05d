# Method differences

This report sets the five ageing methods side by side at one fixed point of each arc. A constraint is searched directly on the fresh and on each aged corner netlist at the first point of the kit's grid, over every state and history, so a table that a library leaves out is still compared. A delay is the written library's value at its first grid point, the 0.01 ns slew and the smallest load. A constraint's point gives its two slews, or its one slew, in ns, and a delay's point its slew in ns and its load in pF. Each change is the aged value less the fresh one. The largest disagreement is the largest change less the smallest. A sign disagreement is marked where one method moves an arc by more than 0.5 ps one way and another by more than 0.5 ps the other, since a smaller change lies within the searches' resolution.

Every method's shift depends on A = 0.04 V, and `vthmu` also on M = 0.05. No reference document gives these inputs for this kit, and `inputs/ageing.toml` marks them as assumed.

## sky130_fd_sc_hd__dfrtn_1 after 1 year

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:35 UTC to 2026-12-21 04:48 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK_N to Q rise | 0.01, 0.0005 | 377.79 | +9.35 | +16.34 | -0.33 | +8.42 | +4.13 | 16.66 |  |
| CLK_N to Q fall | 0.01, 0.0005 | 312.72 | +9.02 | +15.51 | +5.14 | +8.29 | +4.52 | 10.99 |  |
| RESET_B to Q fall | 0.01, 0.0005 | 154.30 | +5.06 | +8.73 | +0.00 | -0.52 | -0.29 | 9.25 | differs |
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | +1.95 | +1.95 | -2.99 | +1.83 | +1.10 | 4.94 | differs |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | +4.03 | +6.84 | +0.19 | +3.66 | +1.95 | 6.65 |  |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | +6.09 | +11.00 | -1.95 | +5.45 | +2.56 | 12.95 | differs |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | +5.65 | +9.61 | +9.00 | +4.73 | +1.22 | 8.39 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | +11.75 | +20.29 | +0.15 | +5.19 | +1.53 | 20.14 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -8.54 | -15.14 | +0.37 | -7.57 | -3.66 | 15.50 |  |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | +13.79 | +23.32 | +0.12 | +8.91 | +3.42 | 23.19 |  |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | +4.88 | +8.18 | +8.06 | +4.27 | +1.71 | 6.47 |  |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -2.74 | -4.94 | +0.00 | -2.38 | -1.22 | 4.94 |  |

## sky130_fd_sc_hd__dfrtn_1 after 10 years

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:37 UTC to 2026-12-21 04:49 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK_N to Q rise | 0.01, 0.0005 | 377.79 | +12.50 | +21.95 | -0.43 | +11.23 | +5.48 | 22.38 |  |
| CLK_N to Q fall | 0.01, 0.0005 | 312.72 | +12.05 | +20.85 | +6.87 | +11.07 | +6.00 | 14.85 |  |
| RESET_B to Q fall | 0.01, 0.0005 | 154.30 | +6.77 | +11.74 | +0.00 | -0.68 | -0.38 | 12.42 | differs |
| hold_CLK_N_D_fall_constraint | 0.01, 0.01 | -48.67 | +2.56 | +2.44 | -4.15 | +2.44 | +1.46 | 6.71 | differs |
| hold_CLK_N_D_rise_constraint | 0.01, 0.01 | 82.50 | +5.37 | +9.16 | +0.19 | +4.88 | +2.75 | 8.97 |  |
| pulse_CLK_N_CLK_N_fall_constraint | 0.01 | 204.39 | +8.14 | +14.76 | -2.66 | +7.12 | +3.47 | 17.42 | differs |
| pulse_CLK_N_CLK_N_rise_constraint | 0.01 | 217.01 | +7.63 | +12.82 | +12.05 | +6.26 | +1.68 | 11.14 |  |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.70 | +15.72 | +27.47 | +0.15 | +7.02 | +1.98 | 27.31 |  |
| recovery_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | -289.59 | -11.47 | -20.26 | +0.37 | -10.13 | -4.70 | 20.63 |  |
| removal_CLK_N_RESET_B_rise_constraint | 0.01, 0.01 | 410.03 | +18.43 | +31.37 | +0.12 | +11.84 | +4.52 | 31.25 |  |
| setup_CLK_N_D_fall_constraint | 0.01, 0.01 | 150.27 | +6.47 | +10.99 | +10.74 | +5.74 | +2.32 | 8.67 |  |
| setup_CLK_N_D_rise_constraint | 0.01, 0.01 | -32.13 | -3.53 | -6.58 | -0.12 | -3.17 | -1.52 | 6.46 |  |

## sky130_fd_sc_hd__dfrtp_1 after 1 year

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:35 UTC to 2026-12-21 04:48 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK to Q rise | 0.01, 0.0005 | 301.26 | +6.51 | +10.96 | -0.27 | +5.66 | +2.26 | 11.23 |  |
| CLK to Q fall | 0.01, 0.0005 | 342.80 | +8.72 | +14.61 | +5.15 | +7.98 | +4.23 | 10.38 |  |
| RESET_B to Q fall | 0.01, 0.0005 | 154.31 | +5.06 | +8.73 | +0.00 | -0.52 | -0.29 | 9.25 | differs |
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -2.69 | -4.51 | -4.51 | -2.32 | -0.98 | 3.53 |  |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -0.49 | -0.73 | -0.07 | -0.55 | -0.43 | 0.67 |  |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | +6.56 | +12.51 | +10.83 | +5.95 | +2.90 | 9.61 |  |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | +3.41 | +5.54 | -2.01 | +2.89 | +0.66 | 7.54 | differs |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | +11.88 | +20.43 | +0.15 | +5.32 | +1.53 | 20.28 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -4.74 | -8.22 | +0.12 | -3.15 | -0.78 | 8.34 |  |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | +8.42 | +14.28 | +0.12 | +4.27 | +1.10 | 14.16 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | +4.46 | +8.07 | +8.01 | +3.97 | +1.90 | 6.17 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | +1.95 | +3.30 | +0.12 | +1.83 | +1.10 | 3.17 |  |

## sky130_fd_sc_hd__dfrtp_1 after 10 years

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:37 UTC to 2026-12-21 04:49 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK to Q rise | 0.01, 0.0005 | 301.26 | +8.71 | +14.71 | -0.36 | +7.56 | +3.00 | 15.07 |  |
| CLK to Q fall | 0.01, 0.0005 | 342.80 | +11.66 | +19.63 | +6.88 | +10.65 | +5.62 | 14.01 |  |
| RESET_B to Q fall | 0.01, 0.0005 | 154.31 | +6.77 | +11.74 | +0.00 | -0.68 | -0.38 | 12.42 | differs |
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -23.34 | -3.47 | -6.09 | -6.09 | -2.99 | -1.22 | 4.87 |  |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.11 | -0.80 | -0.98 | -0.07 | -0.61 | -0.43 | 0.91 |  |
| pulse_CLK_CLK_fall_constraint | 0.01 | 228.61 | +8.85 | +16.78 | +14.50 | +7.93 | +3.81 | 12.97 |  |
| pulse_CLK_CLK_rise_constraint | 0.01 | 160.99 | +4.55 | +7.32 | -2.69 | +3.65 | +0.96 | 10.01 | differs |
| pulse_RESET_B_RESET_B_fall_constraint | 0.01 | 292.49 | +15.70 | +27.47 | +0.34 | +7.04 | +2.10 | 27.13 |  |
| recovery_CLK_RESET_B_rise_constraint | 0.01, 0.01 | -179.00 | -6.39 | -11.02 | +0.06 | -4.30 | -1.27 | 11.07 |  |
| removal_CLK_RESET_B_rise_constraint | 0.01, 0.01 | 271.97 | +11.23 | +19.17 | +0.24 | +5.62 | +1.46 | 18.92 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 104.68 | +5.92 | +11.00 | +10.83 | +5.31 | +2.51 | 8.50 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 76.56 | +2.56 | +4.58 | +0.06 | +2.44 | +1.46 | 4.53 |  |

## sky130_fd_sc_hd__dfstp_4 after 1 year

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:35 UTC to 2026-12-21 04:48 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK to Q rise | 0.01, 0.0005 | 552.17 | +16.00 | +27.45 | -1.09 | +13.94 | +5.64 | 28.54 | differs |
| CLK to Q fall | 0.01, 0.0005 | 461.45 | +9.26 | +16.32 | +6.82 | +8.54 | +4.73 | 11.58 |  |
| SET_B to Q rise | 0.01, 0.0005 | 393.42 | +10.90 | +18.81 | -0.48 | +1.81 | +0.94 | 19.29 |  |
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -1.46 | -2.81 | -2.86 | -1.22 | -0.24 | 2.62 |  |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -0.37 | -0.49 | +0.12 | -0.37 | -0.24 | 0.61 |  |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | +6.26 | +11.44 | +9.31 | +5.49 | +2.44 | 9.00 |  |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | +12.30 | +20.30 | -2.58 | +10.46 | +3.69 | 22.88 | differs |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | +8.14 | +13.93 | -0.24 | +1.31 | +0.56 | 14.16 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -3.54 | -5.92 | +0.55 | -3.17 | -2.02 | 6.48 | differs |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | +3.54 | +5.98 | -0.49 | +3.30 | +1.95 | 6.47 |  |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | +3.00 | +5.38 | +5.50 | +2.63 | +1.04 | 4.46 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | +0.73 | +1.10 | +0.19 | +0.80 | +0.55 | 0.91 |  |

## sky130_fd_sc_hd__dfstp_4 after 10 years

Made by `make report` from the change records of the own checks in the run of commit 3b33e07, 2026-12-21 04:37 UTC to 2026-12-21 04:49 UTC. Values and changes are in ps.

| Arc | Point | Fresh | vth | vthmu | static | toggle | togglerec | Largest disagreement | Sign |
|---|---|---|---|---|---|---|---|---|---|
| CLK to Q rise | 0.01, 0.0005 | 552.17 | +21.42 | +36.93 | -1.44 | +18.62 | +7.48 | 38.37 | differs |
| CLK to Q fall | 0.01, 0.0005 | 461.45 | +12.38 | +21.92 | +9.11 | +11.41 | +6.28 | 15.64 |  |
| SET_B to Q rise | 0.01, 0.0005 | 393.42 | +14.58 | +25.27 | -0.64 | +2.41 | +1.25 | 25.91 | differs |
| hold_CLK_D_fall_constraint | 0.01, 0.01 | -3.63 | -1.95 | -3.60 | -3.84 | -1.59 | -0.37 | 3.47 |  |
| hold_CLK_D_rise_constraint | 0.01, 0.01 | -39.59 | -0.30 | -0.61 | +0.12 | -0.49 | -0.37 | 0.73 |  |
| pulse_CLK_CLK_fall_constraint | 0.01 | 205.42 | +8.39 | +15.41 | +12.36 | +7.32 | +3.36 | 12.05 |  |
| pulse_CLK_CLK_rise_constraint | 0.01 | 358.64 | +16.47 | +27.18 | -3.38 | +14.07 | +4.94 | 30.56 | differs |
| pulse_SET_B_SET_B_fall_constraint | 0.01 | 246.96 | +10.96 | +18.80 | -0.42 | +1.65 | +0.75 | 19.22 |  |
| recovery_CLK_SET_B_rise_constraint | 0.01, 0.01 | -137.70 | -4.83 | -7.88 | +0.68 | -4.27 | -2.44 | 8.55 | differs |
| removal_CLK_SET_B_rise_constraint | 0.01, 0.01 | 156.98 | +4.76 | +7.93 | -0.61 | +4.39 | +2.56 | 8.54 | differs |
| setup_CLK_D_fall_constraint | 0.01, 0.01 | 57.07 | +3.97 | +7.21 | +7.40 | +3.48 | +1.41 | 5.99 |  |
| setup_CLK_D_rise_constraint | 0.01, 0.01 | 51.17 | +1.04 | +1.46 | +0.19 | +0.85 | +0.61 | 1.28 |  |
