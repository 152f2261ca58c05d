# Reset tree constraints

# Clock the design at 250 MHz
create_clock -name clk -period 4 -waveform {0 2} [get_ports clk]

# Take each transition between two points of the library's slew index, so that every lookup
# interpolates inside its grid
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.2 [get_ports {rst_n serial_in}]

# Drive the inputs a nanosecond after the rising edge
set_input_delay 1 -clock clk [get_ports {rst_n serial_in}]

# Load and time the output
set_output_delay 0 -clock clk [get_ports serial_out]
set_load 0.005 [get_ports serial_out]
