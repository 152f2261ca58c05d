# Step cap of the constraint decks

Made by `make stepcap` from the run of commit 616d516, 2026-12-20 09:19 UTC, on sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80. Every constraint table is searched at its corners from its first switching state in both histories, once at each cap and once at a fifth of it. A move is the largest difference between the two at any corner, given in ps under the cap of its column. A search's precision is its stop of 0.2 ps, so a cap passes when no table moves by more than that.

| Table | State | 10 ps | 5 ps | 4 ps | 3 ps | 2 ps |
|---|---|---|---|---|---|---|
| pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.610 | 0.153 | 0.000 | 0.000 | 0.000 |
| pulse_CLK_CLK_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, clocked | 0.610 | 0.153 | 0.153 | 0.153 | 0.000 |
| pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, parked | 0.305 | 0.000 | 0.153 | 0.153 | 0.000 |
| pulse_CLK_CLK_fall_constraint | CLK=1 D=0 RESET_B=1 Q0=1, clocked | 0.305 | 0.000 | 0.153 | 0.153 | 0.000 |
| setup_CLK_D_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=0, parked | 0.610 | 0.122 | 0.122 | 0.122 | 0.122 |
| setup_CLK_D_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=0, clocked | 0.610 | 0.244 | 0.122 | 0.122 | 0.000 |
| setup_CLK_D_fall_constraint | CLK=0 D=1 RESET_B=1 Q0=1, parked | 1.343 | 0.366 | 0.122 | 0.122 | 0.000 |
| setup_CLK_D_fall_constraint | CLK=0 D=1 RESET_B=1 Q0=1, clocked | 1.465 | 0.366 | 0.122 | 0.122 | 0.000 |
| hold_CLK_D_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 0.610 | 0.244 | 0.244 | 0.122 | 0.122 |
| hold_CLK_D_rise_constraint | CLK=0 D=0 RESET_B=1 Q0=1, clocked | 0.488 | 0.122 | 0.122 | 0.122 | 0.000 |
| hold_CLK_D_fall_constraint | CLK=0 D=1 RESET_B=1 Q0=0, parked | 1.343 | 0.244 | 0.244 | 0.122 | 0.122 |
| hold_CLK_D_fall_constraint | CLK=0 D=1 RESET_B=1 Q0=0, clocked | 1.465 | 0.366 | 0.122 | 0.122 | 0.122 |
| recovery_CLK_RESET_B_rise_constraint | CLK=0 D=1 RESET_B=0 Q0=0, parked | 0.977 | 0.366 | 0.244 | 0.122 | 0.122 |
| recovery_CLK_RESET_B_rise_constraint | CLK=0 D=1 RESET_B=0 Q0=0, clocked | 0.610 | 0.366 | 0.244 | 0.122 | 0.122 |
| removal_CLK_RESET_B_rise_constraint | CLK=0 D=1 RESET_B=0 Q0=0, parked | 0.366 | 0.122 | 0.122 | 0.122 | 0.122 |
| removal_CLK_RESET_B_rise_constraint | CLK=0 D=1 RESET_B=0 Q0=0, clocked | 0.244 | 0.122 | 0.122 | 0.122 | 0.122 |
| pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, parked | 1.068 | 0.305 | 0.153 | 0.153 | 0.000 |
| pulse_RESET_B_RESET_B_fall_constraint | CLK=0 D=0 RESET_B=1 Q0=1, clocked | 1.068 | 0.305 | 0.153 | 0.153 | 0.153 |
| worst | | 1.465 | 0.366 | 0.244 | 0.153 | 0.153 |

| Cap | Core-seconds at the cap | Core-seconds at a fifth of it |
|---|---|---|
| 10 ps | 131 | 496 |
| 5 ps | 224 | 914 |
| 4 ps | 269 | 1099 |
| 3 ps | 341 | 1431 |
| 2 ps | 496 | 2131 |

The largest cap that passes is 3 ps, and the constraint decks use 3 ps.
