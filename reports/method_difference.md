# Method differences

This report sets the five ageing methods side by side at one fixed point of each arc. A constraint is searched directly on the fresh and on each aged corner netlist at the first point of the kit's grid, over every state and history, so a table that a library leaves out is still compared. A delay is the written library's value at its first grid point, the 0.01 ns slew and the smallest load. A constraint's point gives its two slews, or its one slew, in ns, and a delay's point its slew in ns and its load in pF. Each change is the aged value less the fresh one. The largest disagreement is the largest change less the smallest. A sign disagreement is marked where one method moves an arc by more than 0.5 ps one way and another by more than 0.5 ps the other, since a smaller change lies within the searches' resolution.

Every method's shift depends on A = 0.04 V, and `vthmu` also on M = 0.05. No reference document gives these inputs for this kit, and `inputs/ageing.toml` marks them as assumed.

## sky130_fd_sc_hd__dfrtp_1 after 1 year

Made by `make report` from the change records of the own checks in the run of commit 71a725c, 2026-12-20 23:58 UTC to 2026-12-21 00:04 UTC. Values and changes are in ps.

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

Made by `make report` from the change records of the own checks in the run of commit 71a725c, 2026-12-20 23:59 UTC to 2026-12-21 00:05 UTC. Values and changes are in ps.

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
