# The toggle workload of dfrtp_1 drives a scan pin that dfrtp_1 lacks

[sky130_fd_sc_hd__dfrtp_1.static]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0 }
data = { D = 0 }
asynchronous = { RESET_B = 1 }
outputs = { Q = 0 }

[sky130_fd_sc_hd__dfrtp_1.toggle]
period = "10 ns"
cycles = 20
clock = { pin = "CLK", inactive = 0, duty = 0.5 }
data = { D = { start = 0, every = 2 }, SCE = 0 }
asynchronous = { RESET_B = 1 }
