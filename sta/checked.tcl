proc fail {message} {
    puts stderr "$::script_name: $message"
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
