# Timed paths against ngspice

This report compares each fixed path of the reset tree in `sta/` as OpenSTA times it on a written library with the same path in one ngspice run of the whole mapped design, on the netlists that the library was characterised on. The error is the difference of the two arrivals over OpenSTA's path delay, which is its arrival less the launch. It may be at most 10 % on every path at every corner.

## The design

A two-flop synchroniser asserts its reset at once and releases it on the second clock edge. Its output holds an eight-bit shift register in reset. Yosys maps every register onto sky130_fd_sc_hd__dfrtp_1 of the written library, and the design holds no gate.

| Register | D | RESET_B |
|---|---|---|
| sync_first_reg | tied high | rst_n |
| sync_second_reg | sync_first | rst_n |
| stage_1_reg | serial_in | sync_second |
| stage_2_reg | stage_1 | sync_second |
| stage_3_reg | stage_2 | sync_second |
| stage_4_reg | stage_3 | sync_second |
| stage_5_reg | stage_4 | sync_second |
| stage_6_reg | stage_5 | sync_second |
| stage_7_reg | stage_6 | sync_second |
| serial_out_reg | stage_7 | sync_second |

`sta/reset_tree.sdc` clocks the design every 4 ns with a clock transition of 0.1 ns. It drives the inputs 1 ns after the rising edge with a transition of 0.2 ns, and loads the output with 0.005 pF. The playback drives the same ramps from the library's driver waveform. It releases the reset after the first rising edge, toggles the serial input every cycle from then on, and asserts the reset again after the 8th edge. A path's ngspice arrival is that of the switching with the largest error among all the switchings of its endpoint in the run.

OpenSTA gives a pin the largest slew of all the arcs into it. At a register's Q the clear arc's falling slew can be larger than the clock arc's, so a falling slew in the tables below may be the clear arc's while the ngspice slew is that of the clock edge.

## tt_025C_1v80

Made by the timed-path run of commit aeb4f69, 2026-12-20 20:50 UTC, on `build/lib/tt_025C_1v80.lib` (SHA-256 41db2b714ad0) with the netlists in `build/netlists/tt_025C_1v80`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5672 | 0.5704 | +0.57 % | 0.3356 | 0.3429 | +2.2 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3507 | 0.3474 | -0.92 % | 0.0489 | 0.0512 | +4.8 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3941 | 0.3917 | -0.60 % | 0.0418 | 0.0376 | -10.0 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2600 | 1.2575 | -0.99 % | 0.0418 | 0.0392 | -6.2 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -0.99 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5672 | 0.1705 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8253 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80

Made by the timed-path run of commit aeb4f69, 2026-12-20 20:50 UTC, on `build/lib/tt_100C_1v80.lib` (SHA-256 b41e05cbb47d) with the netlists in `build/netlists/tt_100C_1v80`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5546 | 0.5576 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3496 | 0.3466 | -0.86 % | 0.0503 | 0.0529 | +5.3 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3884 | 0.3859 | -0.63 % | 0.0442 | 0.0399 | -9.6 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2474 | 1.2446 | -1.11 % | 0.0442 | 0.0416 | -5.9 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5546 | 0.1798 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.7420 ns at serial_out_reg/CLK (low). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_025C_1v80 on the kit's plain SPICE

Made by the timed-path run of commit aeb4f69, 2026-12-20 20:50 UTC, on `build/lib/plain/tt_025C_1v80.lib` (SHA-256 76a3124e3b1d) with the netlists in `build/netlists/plain/tt_025C_1v80`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.3113 | 0.3127 | +0.46 % | 0.1694 | 0.1764 | +4.2 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.1987 | 0.1970 | -0.86 % | 0.0253 | 0.0275 | +8.9 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.2166 | 0.2156 | -0.46 % | 0.0240 | 0.0214 | -10.8 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.1991 | 1.1983 | -0.45 % | 0.0249 | 0.0231 | -7.2 % | 1 | pass |

The worst path is stage_3_reg/CLK to stage_4_reg/D rise, at -0.86 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| setup | rst_n | serial_out_reg | 1.4153 | 2.5068 |

The library defines no hold or recovery or removal check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8333 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.
