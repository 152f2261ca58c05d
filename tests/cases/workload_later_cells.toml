# Workloads of three later cells in the form of inputs/workloads.toml: a falling-edge
# clock, a preset beside the reset, and scan pins

[sky130_fd_sc_hd__dfrtn_1.static]
period = "10 ns"
cycles = 20
clock = { pin = "CLK_N", inactive = 1 }
data = { D = 0 }
asynchronous = { RESET_B = 1 }
outputs = { Q = 0 }

[sky130_fd_sc_hd__dfrtn_1.toggle]
period = "10 ns"
cycles = 20
clock = { pin = "CLK_N", inactive = 1, duty = 0.5 }
data = { D = { start = 0, every = 2 } }
asynchronous = { RESET_B = 1 }

[sky130_fd_sc_hd__dfbbp_1.static]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0 }
data = { D = 0 }
asynchronous = { RESET_B = 1, SET_B = 1 }
outputs = { Q = 0, Q_N = 1 }

[sky130_fd_sc_hd__dfbbp_1.toggle]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0, duty = 0.5 }
data = { D = { start = 0, every = 2 } }
asynchronous = { RESET_B = 1, SET_B = 1 }

[sky130_fd_sc_hd__sdfrtp_1.static]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0 }
data = { D = 0, SCE = 0, SCD = 0 }
asynchronous = { RESET_B = 1 }
outputs = { Q = 0 }

[sky130_fd_sc_hd__sdfrtp_1.toggle]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0, duty = 0.5 }
data = { D = { start = 0, every = 2 }, SCE = 0, SCD = 0 }
asynchronous = { RESET_B = 1 }
