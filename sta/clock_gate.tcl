set root [file dirname [file dirname [file normalize [info script]]]]
set gate_cell sky130_fd_sc_hd__dlclkp_1

set script_name clock_gate.tcl
source [file join $root sta checked.tcl]

# INPUTS
# LIBERTY is a list, so one run can take a kit library and a library of our own cells.
set libraries [setting LIBERTY {}]
if {[llength $libraries] == 0} {
    fail "LIBERTY must name the Liberty files to read"
}
set netlist [setting NETLIST [file join $root tests cases sta clock_gate.v]]
set constraints [setting CONSTRAINTS [file join $root tests cases sta clock_gate.sdc]]

# DESIGN
read_design $libraries $netlist clock_gate $constraints

# CELL SOURCES
# A cell defined in two of the files read is refused. OpenSTA links the instance to the copy
# in the first file but times it with the copy in the last, so the report would mix the two.
set gates {}
foreach instance [get_cells *] {
    set cellname [get_property $instance ref_name]
    set copies [get_lib_cells */$cellname]
    if {[llength $copies] > 1} {
        set names [lmap copy $copies { get_name [get_property $copy library] }]
        fail "cell $cellname is defined in more than one library read ([join $names {, }])"
    }
    if {$cellname eq $gate_cell} {
        lappend gates $instance
    }
}
if {[llength $gates] == 0} {
    fail "$netlist has no $gate_cell"
}
foreach instance $gates {
    set library [get_property [get_property $instance liberty_cell] library]
    puts "Clock gate [get_full_name $instance] ($gate_cell) from [get_property $library filename]"
}

fully_constrained

# GATING CHECKS
# OpenSTA calls a setup or hold check a clock gating check when the cell has
# clock_gating_integrated_cell, and takes its margin from the GATE setup_rising and
# hold_rising tables. Without those tables there is no check and no path to GATE.
foreach instance $gates {
    set pin [get_full_name $instance]/GATE
    foreach {delay margin} {max "library setup time" min "library hold time"} {
        set text [checked "report_checks -path_delay $delay -to $pin" report_checks -path_delay $delay \
            -to [get_pins $pin] -format full_clock_expanded -fields {input_pin slew capacitance} -digits 6]
        if {[string match "*No paths found*" $text] || ![regexp {slack \((MET|VIOLATED)\)} $text]} {
            fail "report_checks -path_delay $delay gives no path to $pin"
        }
        if {![string match "*clock gating-check end-point*" $text]} {
            fail "the $delay path to $pin does not end at a clock gating check"
        }
        if {![string match "*$margin*" $text]} {
            fail "the $delay path to $pin has no $margin"
        }
    }
}
