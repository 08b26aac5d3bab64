namespace eval ::suture::spice {
    # Lines that ngspice prints in batch runs of our decks and that carry no result.
    variable chatter {
        {^$}
        {^(\s*Reference value\s*:\s*[-+0-9.eE]+)+\s*$}
        {^option SCALE: Scale is set to \S+ for instance and model parameters$}
        {^Circuit: }
        {^Reset re-loads circuit }
        {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
        {^Using SPARSE \S+ as Direct Linear Solver$}
        {^Initial Transient Solution$}
        {^-+$}
        {^-+\s+-+$}
        {^Node\s+Voltage$}
        {^No\. of Data Rows : \d+$}
        {^Note: Compatibility modes selected: }
        {^Note: No compatibility mode selected!$}
        {^Note: Simulation executed from \.control section\s*$}
        {^ngspice-\S+ done$}
        {^\S+#branch\s+\S+$}
        {^[a-z_0-9.:]+\s+[-+0-9.eE]+$}
        {^[a-z_0-9]+\s+=\s+[-+0-9.eE]+(\s+at=\s+[-+0-9.eE]+)?$}
        {^[a-z_0-9]+\s+=\s+[-+0-9.eE]+\s+from=\s+[-+0-9.eE]+\s+to=\s+[-+0-9.eE]+$}
    }
}

# LOG LINES
# The log is read without end-of-line translation, which would make a lone carriage return a
# line of its own and put every later number off the file's.
proc ::suture::spice::read_lines {path} {
    if {![file readable $path]} {
        error "$path: log not found"
    }
    set channel [open $path r]
    fconfigure $channel -translation lf
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # Progress lines end in carriage returns; each piece keeps the number of its file line.
        foreach piece [split $line \r] {
            lappend lines $number [string trimright $piece]
        }
    }
    return $lines
}

proc ::suture::spice::is_chatter {line} {
    variable chatter
    foreach pattern $chatter {
        if {[regexp -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc ::suture::spice::field_pairs {path number words} {
    if {[llength $words] % 2} {
        error "$path:$number: odd number of fields"
    }
    set fields {}
    foreach {key value} $words {
        if {![string is double -strict $value]} {
            error "$path:$number: field $key is not a number: \"$value\""
        }
        dict set fields $key $value
    }
    return $fields
}

proc ::suture::spice::require_fields {path number fields names} {
    foreach name $names {
        if {![dict exists $fields $name]} {
            error "$path:$number: field $name is missing"
        }
    }
}

# LAST STEP OF A TRANSIENT
# ngspice can fail the last step of a transient at its stop time, after every point that a deck
# measures, when the step before lands a hair short of the stop time. Each deck prints the stop
# time before every transient, and the failure is accepted within the rounding of its printed
# time of that stop, followed by ngspice's "aborted" line, and nowhere else. The deck itself
# checks that the data reach the stop time less one step.
proc ::suture::spice::last_step {path number line stateVar} {
    upvar 1 $stateVar state
    if {[dict get $state aborted]} {
        if {$line eq ""} {
            return 1
        }
        if {$line eq "tran simulation(s) aborted"} {
            dict set state aborted 0
            dict set state stop {}
            return 1
        }
        error "$path:$number: unexpected line after the failed last step: $line"
    }
    if {[regexp {^suture transient (.*)$} $line -> rest]} {
        set fields [field_pairs $path $number $rest]
        require_fields $path $number $fields {stop_ps}
        dict set state stop [expr {[dict get $fields stop_ps] * 1e-12}]
        return 1
    }
    if {![regexp {^doAnalyses: TRAN:\s+Timestep too small; time = (\S+), timestep = (\S+): trouble with node "[^"]+"$} $line -> at step]} {
        return 0
    }
    if {![string is double -strict $at] || $at <= 0.0 || ![string is double -strict $step]} {
        error "$path:$number: unreadable timestep failure: $line"
    }
    set stop [dict get $state stop]
    if {$stop eq {}} {
        error "$path:$number: timestep failure with no stop time printed before it: $line"
    }
    # Half a unit of the last printed digit, with room for the float error of the product
    set digits [string length [string map {. {}} [lindex [split [string trimleft $at -+] eE] 0]]]
    set unit [expr {10.0 ** (floor(log10($at)) - $digits + 1)}]
    if {abs($at - $stop) > $unit / 2.0 * 1.000001} {
        error "$path:$number: timestep failure at [format %.6g $at] s, not at the stop time [format %.6g $stop] s: $line"
    }
    dict set state aborted 1
    return 1
}

proc ::suture::spice::require_last_step {path state} {
    if {[dict get $state aborted]} {
        error "$path: log ends after a failed last step, without ngspice's aborted line"
    }
}

# CONSTRAINT LOG
# The seed, doubling and fallback fields came with the seeded search; a log without them comes
# from an older deck, whose brackets follow another rule, and is refused.
proc ::suture::spice::require_seeded {path number fields names} {
    foreach name $names {
        if {![dict exists $fields $name]} {
            error "$path:$number: field $name is missing; the log comes from a deck older than the seeded search"
        }
    }
}

# A failed measure is accepted only for the capture figures of a test edge, and only as a
# pair of ngspice's two lines for it. Every other error, warning or unknown line fails.
# Each point carries the criterion that the deck prints once, before its first point. Decks
# before the held criterion printed none and were all pushout, so a log without the line reads
# as pushout; a held iteration must print its held figure.
proc ::suture::spice::read_constraint_log {path {capture_figures {t_capture t_rail q_worst}}} {
    set points {}
    set criterion {}
    set ended 0
    set pending_failure {}
    set steps [dict create stop {} aborted 0]
    foreach {number line} [read_lines $path] {
        if {[last_step $path $number $line steps]} {
            continue
        }
        if {$pending_failure ne ""} {
            if {![regexp {^\s*meas tran (\S+) .* failed!$} $line -> figure] || $figure ne $pending_failure} {
                error "$path:$number: unexpected line after the failed measure of $pending_failure"
            }
            set pending_failure {}
            continue
        }
        if {[regexp {^Error: measure\s+(\S+)\s+when\(WHEN\) : out of interval$} $line -> figure]} {
            if {$figure ni $capture_figures} {
                error "$path:$number: measure $figure failed, and it is not a capture figure"
            }
            set pending_failure $figure
            continue
        }
        if {$ended} {
            if {[is_chatter $line]} {
                continue
            }
            error "$path:$number: line after the end of the search: $line"
        }
        if {[regexp {^suture error (.*)$} $line -> message]} {
            error "$path:$number: deck stopped: $message"
        }
        if {[regexp {^suture criterion (.*)$} $line -> name]} {
            if {$criterion ne {} || [dict size $points] > 0} {
                error "$path:$number: criterion line after the first point or twice"
            }
            if {$name ni $::suture::recipe::criteria} {
                error "$path:$number: unknown criterion \"$name\""
            }
            set criterion $name
            continue
        }
        if {[regexp {^suture point (\d+) (\d+) (.*)$} $line -> i j rest]} {
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields {slew_related_ps slew_constrained_ps half_ps settle_ps}
            require_seeded $path $number $fields {seed_ps}
            if {[dict exists $points [list $i $j]]} {
                error "$path:$number: point $i $j appears twice"
            }
            dict set points [list $i $j] [dict merge $fields [dict create iterations {} \
                criterion [expr {$criterion eq {} ? "pushout" : $criterion}]]]
            continue
        }
        if {[regexp {^suture iteration (\d+) (\d+) (\d+) (.*)$} $line -> i j n rest]} {
            if {![dict exists $points [list $i $j]]} {
                error "$path:$number: iteration before its point line"
            }
            set words $rest
            if {[lindex $words end-1] ne "verdict" || [lindex $words end] ni {0 1}} {
                error "$path:$number: iteration without a verdict of 0 or 1"
            }
            set fields [field_pairs $path $number $words]
            require_fields $path $number $fields {offset_ps reference_ps capture_ps excursion verdict}
            # A latch deck prints the held figure for its hold tables only.
            if {$criterion eq "held"} {
                require_fields $path $number $fields {held}
            } elseif {[dict exists $fields held] && $criterion ne "latch"} {
                error "$path:$number: a held figure in a [expr {$criterion eq {} ? "pushout" : $criterion}] log"
            }
            set iterations [dict get $points [list $i $j] iterations]
            if {$n != [llength $iterations]} {
                error "$path:$number: iteration $n out of order"
            }
            lappend iterations $fields
            dict set points [list $i $j] iterations $iterations
            continue
        }
        if {[regexp {^suture bracket (\d+) (\d+) (.*)$} $line -> i j rest]} {
            if {![dict exists $points [list $i $j]]} {
                error "$path:$number: bracket before its point line"
            }
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields {low_ps high_ps iterations widenings}
            require_seeded $path $number $fields {doublings fallback}
            if {[dict get $fields fallback] ni {0 1}} {
                error "$path:$number: field fallback is not 0 or 1"
            }
            dict set points [list $i $j] bracket $fields
            continue
        }
        if {[regexp {^suture sweep (\d+) (\d+) (.*)$} $line -> i j rest]} {
            if {![dict exists $points [list $i $j]]} {
                error "$path:$number: sweep line before its point line"
            }
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields {offsets}
            set count [llength [dict get $points [list $i $j] iterations]]
            if {[dict get $fields offsets] != $count} {
                error "$path:$number: sweep of [dict get $fields offsets] offsets printed $count iterations"
            }
            dict set points [list $i $j] sweep $fields
            continue
        }
        if {$line eq "suture end"} {
            set ended 1
            continue
        }
        if {[regexp -nocase {error|warning|fatal|abort} $line]} {
            error "$path:$number: ngspice reports: $line"
        }
        if {[is_chatter $line]} {
            continue
        }
        error "$path:$number: unparsed line: $line"
    }
    if {$pending_failure ne ""} {
        error "$path: log ends inside a failed measure"
    }
    require_last_step $path $steps
    if {!$ended} {
        error "$path: log has no end line; the deck did not finish"
    }
    dict for {key point} $points {
        if {![dict exists $point bracket] && ![dict exists $point sweep]} {
            error "$path: point $key has no bracket line"
        }
    }
    return $points
}

# OTHER LINES
# A line that no reader pattern took: the deck's end or error line, ngspice chatter, or a failure.
proc ::suture::spice::other_line {path number line endedVar} {
    upvar 1 $endedVar ended
    if {[regexp {^suture error (.*)$} $line -> message]} {
        error "$path:$number: deck stopped: $message"
    }
    if {$line eq "suture end"} {
        set ended 1
        return
    }
    if {[regexp -nocase {error|warning|fatal|abort|failed} $line]} {
        error "$path:$number: ngspice reports: $line"
    }
    if {![is_chatter $line]} {
        error "$path:$number: unparsed line: $line"
    }
}

proc ::suture::spice::require_end {path ended} {
    if {!$ended} {
        error "$path: log has no end line; the deck did not finish"
    }
}

# DELAY LOG
# tables names the delay tables that the deck measures; each needs its contamination edge too.
proc ::suture::spice::read_delay_log {path {tables {cell_rise cell_fall rise_transition fall_transition}}} {
    set required {slew_ps load_ff}
    foreach table $tables {
        lappend required ${table}_ps
    }
    foreach edge {rise fall} {
        if {"cell_$edge" in $tables} {
            lappend required contamination_${edge}_ps
        }
    }
    set rows {}
    set points {}
    set ended 0
    set steps [dict create stop {} aborted 0]
    foreach {number line} [read_lines $path] {
        if {[last_step $path $number $line steps]} {
            continue
        }
        if {[regexp {^suture row (\d+) (.*)$} $line -> i rest]} {
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields {slew_ps half_ps settle_ps}
            dict set rows $i $fields
            continue
        }
        if {[regexp {^suture delay (\d+) (\d+) (.*)$} $line -> i j rest]} {
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields $required
            if {[dict exists $points [list $i $j]]} {
                error "$path:$number: point $i $j appears twice"
            }
            dict set points [list $i $j] $fields
            continue
        }
        other_line $path $number $line ended
    }
    require_last_step $path $steps
    require_end $path $ended
    return [dict create rows $rows points $points]
}

# CAPACITANCE LOG
proc ::suture::spice::read_capacitance_log {path} {
    set pins {}
    set ended 0
    foreach {number line} [read_lines $path] {
        if {[regexp {^suture capacitance (\S+) (.*)$} $line -> pin rest]} {
            set fields [field_pairs $path $number $rest]
            require_fields $path $number $fields {rise_ff fall_ff}
            dict set pins $pin $fields
            continue
        }
        other_line $path $number $line ended
    }
    require_end $path $ended
    return $pins
}
