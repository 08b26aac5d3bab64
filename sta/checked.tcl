# OpenSTA sends Tcl's stderr channel to its report on stdout, so the message is written to the
# process's own standard error, where a report redirected to a file cannot hide it. A file is
# opened for append, so that nothing in it is written over, but a pipe cannot be.
proc fail {message} {
    if {[catch {open /dev/stderr {WRONLY APPEND}} channel]} {
        set channel [open /dev/stderr WRONLY]
    }
    puts $channel "$::script_name: $message"
    close $channel
    exit 1
}

# Runs one command with its report text captured, and fails on an error or a warning. Returns
# the text.
proc checked {label args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    puts -nonewline $text
    if {$failed} {
        fail "$label: $message"
    }
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} {
            fail "$label: $line"
        }
    }
    return $text
}

# Reads the Liberty files in order, the netlist with its top and the SDC, each file checked
# first. Commands and reports take the kit's units whatever the library's own, so a library in
# other units gives the same text.
proc read_design {libraries netlist top constraints} {
    foreach file [concat $libraries [list $netlist $constraints]] {
        if {![file isfile $file] || ![file readable $file]} {
            fail "cannot read $file"
        }
    }
    foreach liberty $libraries {
        checked "read_liberty $liberty" read_liberty $liberty
    }
    checked "set_cmd_units" set_cmd_units -time ns -capacitance pF -resistance kohm -voltage V -current mA
    checked "read_verilog $netlist" read_verilog $netlist
    checked "link_design $top" link_design -no_black_boxes $top
    checked "read_sdc $constraints" read_sdc $constraints
}

# Every endpoint must be timed, so an empty check_setup report is the only pass.
proc fully_constrained {} {
    sta::redirect_string_begin
    set failed [catch {check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        fail "check_setup: $message"
    }
    if {[string trim $text] ne ""} {
        puts -nonewline $text
        fail "check_setup reports unconstrained or untimed points"
    }
}

# An environment setting, or the default when it is unset or empty
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# The worst path to every endpoint, printed in full. Fails on an error, a warning, a report
# without a constrained path and an unconstrained path.
proc report_paths {delay} {
    set text [checked "report_checks -path_delay $delay" report_checks -path_delay $delay -sort_by_slack \
        -group_path_count 1000 -endpoint_path_count 1 -format full_clock_expanded \
        -fields {input_pin slew capacitance} -digits 6]
    if {[string match "*No paths found*" $text] || ![regexp {slack \((MET|VIOLATED)\)} $text]} {
        fail "report_checks -path_delay $delay gives no constrained path"
    }
    if {[string match "*unconstrained*" $text]} {
        fail "report_checks -path_delay $delay reports an unconstrained path"
    }
}
