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

Made by the timed-path run of commit 3b33e07, 2026-12-21 04:59 UTC, on `build/lib/tt_025C_1v80.lib` (SHA-256 93ffc6310e2c) with the netlists in `build/netlists/tt_025C_1v80`.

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

Made by the timed-path run of commit 3b33e07, 2026-12-21 04:59 UTC, on `build/lib/tt_100C_1v80.lib` (SHA-256 fd5b7811221d) with the netlists in `build/netlists/tt_100C_1v80`.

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

## tt_100C_1v80_vth_1y

Made by the timed-path run of commit 3b33e07, 2026-12-21 04:59 UTC, on `build/lib/tt_100C_1v80_vth_1y.lib` (SHA-256 95a63959b67b) with the netlists in `build/netlists/tt_100C_1v80_vth_1y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5690 | 0.5725 | +0.61 % | 0.3296 | 0.3383 | +2.6 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3565 | 0.3534 | -0.87 % | 0.0514 | 0.0542 | +5.5 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3974 | 0.3948 | -0.63 % | 0.0450 | 0.0406 | -9.7 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2539 | 1.2511 | -1.11 % | 0.0450 | 0.0424 | -5.9 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5690 | 0.1807 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8203 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_vth_10y

Made by the timed-path run of commit 3b33e07, 2026-12-21 04:59 UTC, on `build/lib/tt_100C_1v80_vth_10y.lib` (SHA-256 dec0b64006b0) with the netlists in `build/netlists/tt_100C_1v80_vth_10y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5739 | 0.5775 | +0.63 % | 0.3335 | 0.3422 | +2.6 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3589 | 0.3557 | -0.87 % | 0.0517 | 0.0546 | +5.6 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.4004 | 0.3979 | -0.63 % | 0.0453 | 0.0408 | -9.9 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2561 | 1.2532 | -1.12 % | 0.0453 | 0.0427 | -5.8 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.12 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5739 | 0.1809 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8193 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_vthmu_1y

Made by the timed-path run of commit 3b33e07, 2026-12-21 04:59 UTC, on `build/lib/tt_100C_1v80_vthmu_1y.lib` (SHA-256 b0f03e571433) with the netlists in `build/netlists/tt_100C_1v80_vthmu_1y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5790 | 0.5826 | +0.61 % | 0.3386 | 0.3475 | +2.6 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3613 | 0.3581 | -0.87 % | 0.0524 | 0.0554 | +5.7 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.4035 | 0.4009 | -0.63 % | 0.0458 | 0.0413 | -9.9 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2579 | 1.2550 | -1.13 % | 0.0458 | 0.0431 | -5.8 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.13 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5790 | 0.1823 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8185 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_vthmu_10y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:00 UTC, on `build/lib/tt_100C_1v80_vthmu_10y.lib` (SHA-256 15b72759b8b1) with the netlists in `build/netlists/tt_100C_1v80_vthmu_10y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5874 | 0.5912 | +0.64 % | 0.3457 | 0.3547 | +2.6 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3653 | 0.3621 | -0.88 % | 0.0531 | 0.0562 | +5.9 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.4086 | 0.4061 | -0.63 % | 0.0464 | 0.0417 | -10.1 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2615 | 1.2586 | -1.13 % | 0.0464 | 0.0437 | -5.9 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.13 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5874 | 0.1831 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8171 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_static_1y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:00 UTC, on `build/lib/tt_100C_1v80_static_1y.lib` (SHA-256 c2936c794022) with the netlists in `build/netlists/tt_100C_1v80_static_1y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5543 | 0.5573 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3493 | 0.3463 | -0.86 % | 0.0502 | 0.0529 | +5.3 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3937 | 0.3912 | -0.64 % | 0.0441 | 0.0407 | -7.7 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2473 | 1.2446 | -1.12 % | 0.0441 | 0.0415 | -6.0 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.12 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5543 | 0.1793 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8244 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_static_10y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:00 UTC, on `build/lib/tt_100C_1v80_static_10y.lib` (SHA-256 ce2e9b21984d) with the netlists in `build/netlists/tt_100C_1v80_static_10y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5542 | 0.5572 | +0.54 % | 0.3181 | 0.3269 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3492 | 0.3462 | -0.85 % | 0.0502 | 0.0528 | +5.3 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3956 | 0.3930 | -0.64 % | 0.0441 | 0.0409 | -7.2 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2473 | 1.2445 | -1.12 % | 0.0442 | 0.0415 | -6.1 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.12 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5542 | 0.1792 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8250 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_toggle_1y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:00 UTC, on `build/lib/tt_100C_1v80_toggle_1y.lib` (SHA-256 33e19bf0f6d6) with the netlists in `build/netlists/tt_100C_1v80_toggle_1y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5681 | 0.5712 | +0.55 % | 0.3294 | 0.3386 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3556 | 0.3525 | -0.87 % | 0.0513 | 0.0540 | +5.4 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3966 | 0.3941 | -0.63 % | 0.0440 | 0.0405 | -7.9 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2468 | 1.2441 | -1.11 % | 0.0441 | 0.0414 | -6.0 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5681 | 0.1870 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8206 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_toggle_10y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:00 UTC, on `build/lib/tt_100C_1v80_toggle_10y.lib` (SHA-256 6d2e526e343f) with the netlists in `build/netlists/tt_100C_1v80_toggle_10y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5726 | 0.5757 | +0.55 % | 0.3333 | 0.3425 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3577 | 0.3546 | -0.87 % | 0.0516 | 0.0544 | +5.5 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3993 | 0.3968 | -0.63 % | 0.0440 | 0.0407 | -7.5 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2467 | 1.2439 | -1.11 % | 0.0440 | 0.0414 | -6.0 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5726 | 0.1894 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8200 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_togglerec_1y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:01 UTC, on `build/lib/tt_100C_1v80_togglerec_1y.lib` (SHA-256 3c6e004274e3) with the netlists in `build/netlists/tt_100C_1v80_togglerec_1y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5611 | 0.5641 | +0.55 % | 0.3242 | 0.3332 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3521 | 0.3490 | -0.86 % | 0.0508 | 0.0535 | +5.4 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3927 | 0.3903 | -0.63 % | 0.0441 | 0.0402 | -8.8 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2471 | 1.2443 | -1.11 % | 0.0441 | 0.0415 | -6.0 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5611 | 0.1839 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8223 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_100C_1v80_togglerec_10y

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:01 UTC, on `build/lib/tt_100C_1v80_togglerec_10y.lib` (SHA-256 a31c66fd5410) with the netlists in `build/netlists/tt_100C_1v80_togglerec_10y`.

| Path | Launch (ns) | OpenSTA arrival (ns) | ngspice arrival (ns) | Error | OpenSTA slew (ns) | ngspice slew (ns) | Slew error | Switchings | Result |
|---|---|---|---|---|---|---|---|---|---|
| sync_second_reg/CLK to stage_1_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_2_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_3_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_4_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_5_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_6_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to stage_7_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| sync_second_reg/CLK to serial_out_reg/RESET_B rise | 0.0000 | 0.5632 | 0.5663 | +0.55 % | 0.3262 | 0.3353 | +2.8 % | 1 | pass |
| stage_3_reg/CLK to stage_4_reg/D rise | 0.0000 | 0.3529 | 0.3498 | -0.87 % | 0.0510 | 0.0537 | +5.4 % | 2 | pass |
| stage_3_reg/CLK to stage_4_reg/D fall | 0.0000 | 0.3942 | 0.3917 | -0.63 % | 0.0441 | 0.0404 | -8.4 % | 1 | pass |
| rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall | 1.0000 | 1.2470 | 1.2442 | -1.11 % | 0.0441 | 0.0415 | -6.0 % | 1 | pass |

The worst path is rst_n through sync_first_reg/RESET_B to sync_second_reg/D fall, at -1.11 %.

| Check | Startpoint | Endpoint | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| removal | sync_second_reg | serial_out_reg | 0.5632 | 0.1852 |

The library defines no setup or hold or recovery check, since the study left those tables out, so OpenSTA finds no such path. A fixed path into a pin whose check is left out is timed by its arrival alone.

OpenSTA checks min_pulse_width high and low on the 10 clock pins, with a least slack of 1.8223 ns at serial_out_reg/CLK (high). It checks min_pulse_width on clock pins only, so the pulse width of RESET_B is left to the project's own constraint checks.

## tt_025C_1v80 on the kit's plain SPICE

Made by the timed-path run of commit 3b33e07, 2026-12-21 05:01 UTC, on `build/lib/plain/tt_025C_1v80.lib` (SHA-256 76a3124e3b1d) with the netlists in `build/netlists/plain/tt_025C_1v80`.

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
