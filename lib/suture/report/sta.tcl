namespace eval ::suture::report {
    variable report_number {-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# STA REPORT COMPARISON
# Two reports of the same design must agree line by line. The words must be equal (runs of white
# space count as one space, because a wider number shifts its column), and every number must
# agree within one unit in its last printed place. OpenSTA keeps table values as 32-bit floats,
# so one value given in ns and in ps can round apart in the sixth decimal of a report.
proc ::suture::report::last_place {text} {
    set exponent 0
    if {[regexp {^(-?[0-9]+)\.([0-9]+)(?:[eE]([-+]?[0-9]+))?$} $text -> whole fraction power]} {
        if {$power ne ""} {
            set exponent [scan $power %d]
        }
        return [expr {10.0 ** ($exponent - [string length $fraction])}]
    }
    error "not a report number: \"$text\""
}

proc ::suture::report::report_pieces {line} {
    variable report_number
    set words [regsub -all -- $report_number $line #]
    set words [string trim [regsub -all {\s+} $words " "]]
    return [list $words [regexp -all -inline -- $report_number $line]]
}

# Returns {NUMBERS CLOSE}: the count of numbers and of those that differ within one last place.
proc ::suture::report::compare_sta_reports {first first_source second second_source} {
    set first_lines [split [string trimright $first \n] \n]
    set second_lines [split [string trimright $second \n] \n]
    if {[llength $first_lines] != [llength $second_lines]} {
        error "$first_source has [llength $first_lines] lines, $second_source [llength $second_lines]"
    }
    set numbers 0
    set close 0
    set line_number 0
    foreach left $first_lines right $second_lines {
        incr line_number
        lassign [report_pieces $left] left_words left_numbers
        lassign [report_pieces $right] right_words right_numbers
        if {$left_words ne $right_words || [llength $left_numbers] != [llength $right_numbers]} {
            error "line $line_number differs: \"[string trim $left]\" in $first_source,\
                \"[string trim $right]\" in $second_source"
        }
        foreach a $left_numbers b $right_numbers {
            incr numbers
            if {$a eq $b} {
                continue
            }
            set place [expr {max([last_place $a], [last_place $b])}]
            set difference [expr {abs(double($a) - double($b))}]
            # The margin covers the binary rounding of the two decimal texts.
            if {$difference > $place * 1.000001} {
                error "line $line_number: $a in $first_source and $b in $second_source differ by more than\
                    one unit in the last place"
            }
            if {$difference > 0} {
                incr close
            }
        }
    }
    if {$numbers == 0} {
        error "$first_source and $second_source hold no numbers"
    }
    return [list $numbers $close]
}
