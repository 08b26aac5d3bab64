set root [file dirname [file dirname [file normalize [info script]]]]

set script_name report.tcl
source [file join $root sta checked.tcl]

# INPUTS
if {![info exists ::env(LIBERTY)] || $::env(LIBERTY) eq ""} {
    fail "LIBERTY must name the Liberty file to read"
}
set liberty $::env(LIBERTY)
set netlist [file join $root build synth counter.v]
if {[info exists ::env(NETLIST)] && $::env(NETLIST) ne ""} {
    set netlist $::env(NETLIST)
}
set constraints [file join $root sta counter.sdc]
if {[info exists ::env(CONSTRAINTS)] && $::env(CONSTRAINTS) ne ""} {
    set constraints $::env(CONSTRAINTS)
}
foreach file [list $liberty $netlist $constraints] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# DESIGN
checked "read_liberty $liberty" read_liberty $liberty
# Commands and reports take the kit's units whatever the library's own, so a library in other
# units gives the same text.
checked "set_cmd_units" set_cmd_units -time ns -capacitance pF -resistance kohm -voltage V -current mA
checked "read_verilog $netlist" read_verilog $netlist
checked "link_design counter" link_design -no_black_boxes counter
checked "read_sdc $constraints" read_sdc $constraints

fully_constrained

# PATHS
# The worst path to every endpoint is printed, so the text carries the tables of every cell in
# the netlist and not only those of the worst path.
foreach delay {max min} {
    sta::redirect_string_begin
    set failed [catch {
        report_checks -path_delay $delay -sort_by_slack -group_path_count 1000 -endpoint_path_count 1 \
            -format full_clock_expanded -fields {input_pin slew capacitance} -digits 6
    } message]
    set text [sta::redirect_string_end]
    puts -nonewline $text
    if {$failed} {
        fail "report_checks -path_delay $delay: $message"
    }
    if {[string match "*No paths found*" $text] || ![regexp {slack \((MET|VIOLATED)\)} $text]} {
        fail "report_checks -path_delay $delay gives no constrained path"
    }
    if {[string match "*unconstrained*" $text]} {
        fail "report_checks -path_delay $delay reports an unconstrained path"
    }
}

# POWER
# Internal power and leakage come from the library's energy and power units.
checked "report_power" report_power -digits 6
