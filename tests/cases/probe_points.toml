# Arc-points of dfrtp_1 that direct searches off the grid found past the unseen-point bound.
# make check searches each one directly over every state and history, as the unseen-point gate
# does, and compares the written library of the CI sample there, or the plain library where a
# case says plain = true. index_1 is the CLK slew and index_2 the D slew, in ns, as the kit's
# vio_3_3_1 template names them.

[[case]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
arc = "setup_CLK_D_rise_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.0798, 0.1155]
found = "the library 4.7 ps above the probe, against 4.25 ps"

[[case]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
arc = "hold_CLK_D_fall_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.0798, 0.1155]
found = "the library 2.8 ps below the probe, against 2.5 ps"

[[case]]
corner = "tt_100C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
arc = "setup_CLK_D_rise_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.7459, 0.2927]
found = "the library 3.8 ps below the probe, against 3.46 ps"

[[case]]
corner = "tt_100C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
arc = "hold_CLK_D_fall_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.7459, 0.2927]
found = "the library 2.7 ps above the probe, against 2.0 ps"

# Setup on a falling D of the plain library, where the fall of the limit across the first CLK
# interval of the kit's grid lies mostly below 0.2 ns
[[case]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__dfrtp_1"
arc = "setup_CLK_D_fall_constraint"
variables = ["related_pin_transition", "constrained_pin_transition"]
slews = [0.157, 0.0115]
found = "the library 16.4 ps above the direct search, against 2.43 ps"
plain = true
