set root [file dirname [file dirname [file normalize [info script]]]]

set script_name mapped.tcl
source [file join $root sta checked.tcl]

# INPUTS
# LIBERTY lists the files in the order they are read. Every flop and latch must link to
# REGISTER_LIBERTY, which is the first of them unless it is given.
set libraries [setting LIBERTY {}]
if {[llength $libraries] == 0} {
    fail "LIBERTY must name the Liberty files to read"
}
set register_liberty [setting REGISTER_LIBERTY [lindex $libraries 0]]
set netlist [setting NETLIST [file join $root build mapping sequential.v]]
set constraints [setting CONSTRAINTS [file join $root sta mapped.sdc]]
if {![file isfile $register_liberty] || ![file readable $register_liberty]} {
    fail "cannot read $register_liberty"
}

# DESIGN
read_design $libraries $netlist sequential $constraints

# CELL SOURCES
# Our cells have the kit's names. A cell defined in two of the files read is refused, because
# OpenSTA links the instance to the copy in the first file but times it with the copy in the last.
foreach instance [get_cells *] {
    set cellname [get_property $instance ref_name]
    set copies [get_lib_cells */$cellname]
    if {[llength $copies] > 1} {
        set names [lmap copy $copies { get_name [get_property $copy library] }]
        fail "cell $cellname is defined in more than one library read ([join $names {, }])"
    }
}
set registers [all_registers -cells]
if {[llength $registers] == 0} {
    fail "$netlist has no flop or latch"
}
foreach instance $registers {
    set library [get_property [get_property $instance liberty_cell] library]
    set source [get_property $library filename]
    if {[file normalize $source] ne [file normalize $register_liberty]} {
        fail "register [get_full_name $instance] ([get_property $instance ref_name]) links to\
            [get_name $library] in $source, not to $register_liberty"
    }
}
puts "Registers: [llength $registers], every one from [get_name $library] in $register_liberty"

fully_constrained

# PATHS
foreach delay {max min} {
    report_paths $delay
}

# REGISTER CHECKS
# A register data pin has a setup or hold check only when its cell has the table, so the checks
# are counted by their role.
set data_pins [all_registers -data_pins]
foreach delay {max min} {
    set roles($delay) {}
    if {[llength $data_pins] > 0} {
        if {[catch {
            find_timing_paths -path_delay $delay -to $data_pins -group_path_count 1000 -endpoint_path_count 1
        } ends]} {
            fail "find_timing_paths -path_delay $delay: $ends"
        }
        foreach end $ends {
            dict incr roles($delay) [$end check_role]
        }
    }
    set worst($delay) [worst_slack -$delay]
}

# SUMMARY
puts "Register data pins: [llength $data_pins]"
foreach delay {max min} {
    set counts [lmap {role count} [lsort -stride 2 $roles($delay)] { string cat $count " " $role }]
    puts "Register checks $delay: [expr {[llength $counts] > 0 ? [join $counts {, }] : {none}}]"
}
puts [format "Worst slack: max %.6f, min %.6f" $worst(max) $worst(min)]
puts "OpenSTA [sta::version]"
