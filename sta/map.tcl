# Reset tree mapping with Yosys

# Read the settings
foreach name {AVER_DESIGN AVER_LIBERTY AVER_KIT_LIBERTY AVER_MAPPED AVER_MAPPED_JSON} {
    if {![info exists ::env($name)]} {
        error "aver: $name is not set"
    }
}

# Synthesise the design
yosys read_verilog $::env(AVER_DESIGN)
yosys read_liberty -lib $::env(AVER_LIBERTY)
yosys synth -top reset_tree -flatten

# Map flip-flops onto the written library and any gate onto the kit's
yosys dfflibmap -liberty $::env(AVER_LIBERTY)
yosys abc -liberty $::env(AVER_KIT_LIBERTY)
yosys opt_clean -purge

# Name each register after the net that it drives
yosys rename -wire -suffix _reg

# Fail on any generic cell that is left
yosys select -assert-none {t:$*}

# Write the mapped design
yosys stat
yosys write_verilog -noattr $::env(AVER_MAPPED)
yosys write_json $::env(AVER_MAPPED_JSON)
