# The toggle workload of dfrtp_1 gives its clock a duty of 1, which never lets it fall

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
clock = { pin = "CLK", inactive = 0, duty = 1.0 }
data = { D = { start = 0, every = 2 } }
asynchronous = { RESET_B = 1 }
