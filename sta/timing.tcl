# Reset tree timing with OpenSTA

# Read the settings
foreach name {AVER_LIBERTY AVER_MAPPED AVER_SDC AVER_SDF AVER_PATHS} {
    if {![info exists ::env($name)]} {
        error "aver: $name is not set"
    }
}
set fields {capacitance slew input_pin}

# Read the written library alone and first. OpenSTA links a cell name to the first library that
# defines it but takes its tables from the last one, so no other library that defines a written
# cell may be read beside it.
puts "aver section read"
read_liberty $::env(AVER_LIBERTY)
set written [lindex [get_libs *] 0]
read_verilog $::env(AVER_MAPPED)
link_design reset_tree
read_sdc $::env(AVER_SDC)

# Time the clear arcs, which OpenSTA leaves out by default
sta::set_preset_clr_arcs_enabled 1

# Report the units of every number below
puts "aver section units"
report_units

# Check that every instance is bound to the written library
puts "aver section binding"
set written_file [file normalize [get_property $written filename]]
foreach instance [get_cells *] {
    set cell [get_property $instance liberty_cell]
    if {$cell eq ""} {
        error "aver: [get_full_name $instance] is bound to no library cell"
    }
    set library_file [file normalize [get_property [get_property $cell library] filename]]
    puts "aver bound [get_full_name $instance] [get_name $cell] $library_file"
    if {$library_file ne $written_file} {
        error "aver: [get_full_name $instance] is bound to $library_file, not to $written_file"
    }
}

# Report the worst path of each check
puts "aver section setup"
report_checks -path_delay max -path_group clk -to [all_registers -data_pins] -fields $fields -digits 6
puts "aver section hold"
report_checks -path_delay min -path_group clk -to [all_registers -data_pins] -fields $fields -digits 6
puts "aver section recovery"
report_checks -path_delay max -path_group asynchronous -fields $fields -digits 6
puts "aver section removal"
report_checks -path_delay min -path_group asynchronous -fields $fields -digits 6

# Report the clock pulse widths
puts "aver section min_pulse_width"
puts "aver note OpenSTA checks min_pulse_width on clock pins only, so the RESET_B pulse width stays with the project's own constraint checks"
report_check_types -min_pulse_width -verbose -max_count 1000 -digits 6

# Report each fixed path, with its arrival alone where the library defines no check at its end
set number 0
foreach path $::env(AVER_PATHS) {
    lassign $path from through to edge mode
    puts "aver section path $number"
    if {$mode eq "arrival"} {
        # A pin that no check makes an endpoint ends no path, so report its arrival and slew alone
        puts "aver note the library defines no check at $to, so OpenSTA reports its arrival alone"
        report_arrival -digits 6 $from
        report_arrival -digits 6 $to
        report_slews -digits 6 $to
    } elseif {$through eq ""} {
        report_checks -path_delay max -unconstrained -from $from -${edge}_to $to -fields $fields -digits 6
    } else {
        report_checks -path_delay max -unconstrained -from $from -through $through -${edge}_to $to \
            -fields $fields -digits 6
    }
    incr number
}

# Write the delays as SDF and read them back
puts "aver section sdf"
write_sdf -digits 6 -no_timestamp $::env(AVER_SDF)
read_sdf $::env(AVER_SDF)

puts "aver done"
