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

# Runs one command with its report text captured, and fails on an error or a warning.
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
