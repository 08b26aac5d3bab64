namespace eval ::suture::char {
    variable search_limits {
        pushout 1.10
        resolution_ps 1.0
        max_iterations 24
        max_widenings 4
        excursion 0.5
    }
    # Offsets are printed with six significant digits, so replayed offsets agree to this much.
    variable print_tolerance 1e-5
}

# VERDICT
# Pushout: the output reaches its new value no later than the limit times the reference delay
# and stays on that side of the threshold until the next active edge.
proc ::suture::char::pushout_verdict {iteration limits} {
    set reference [dict get $iteration reference_ps]
    set capture [dict get $iteration capture_ps]
    if {$reference <= 0} {
        error "reference delay $reference ps is not positive"
    }
    if {$capture < 0} {
        return 0
    }
    if {$capture > [dict get $limits pushout] * $reference} {
        return 0
    }
    if {[dict get $iteration excursion] >= [dict get $limits excursion]} {
        return 0
    }
    return 1
}

proc ::suture::char::same_offset {a b} {
    variable print_tolerance
    set scale [expr {max(abs($a), abs($b), 1.0)}]
    return [expr {abs($a - $b) <= $print_tolerance * $scale}]
}

# SEARCH REPLAY
# Replays the bracket bookkeeping of the deck from its printed iterations: every verdict is
# derived again, every offset must be the one the search would choose, and the final bracket
# must be within the resolution. Larger offsets pass for both setup and hold.
proc ::suture::char::replay_search {point {limits {}}} {
    variable search_limits
    set limits [dict merge $search_limits $limits]
    set half [dict get $point half_ps]
    set iterations [dict get $point iterations]
    if {[llength $iterations] > [dict get $limits max_iterations]} {
        error "[llength $iterations] iterations, over the cap of [dict get $limits max_iterations]"
    }
    set low [expr {-$half}]
    set high $half
    set low_done 0
    set high_done 0
    set low_pass 0
    set high_pass 0
    set widenings 0
    set last_pass {}
    set last_fail {}
    set finished 0
    set n 0
    foreach iteration $iterations {
        if {$finished} {
            error "iteration $n after the bracket closed"
        }
        set verdict [pushout_verdict $iteration $limits]
        if {$verdict != [dict get $iteration verdict]} {
            error "iteration $n prints verdict [dict get $iteration verdict], its figures give $verdict"
        }
        set at_end 1
        if {!$low_done} {
            set trial $low
        } elseif {!$high_done} {
            set trial $high
        } else {
            set trial [expr {($low + $high) / 2.0}]
            set at_end 0
        }
        set offset [dict get $iteration offset_ps]
        if {![same_offset $offset $trial]} {
            error "iteration $n ran at $offset ps where the search gives $trial ps"
        }
        if {$verdict} {
            set last_pass $iteration
        } else {
            set last_fail $iteration
        }
        if {$at_end} {
            if {!$low_done} {
                set low_done 1
                set low_pass $verdict
            } else {
                set high_done 1
                set high_pass $verdict
            }
            if {$low_done && $high_done} {
                if {$low_pass && !$high_pass} {
                    error "iteration $n: the low end passes and the high end fails"
                }
                if {$low_pass == $high_pass} {
                    if {$widenings >= [dict get $limits max_widenings]} {
                        error "no boundary after $widenings widenings"
                    }
                    set width [expr {$high - $low}]
                    incr widenings
                    if {$high_pass} {
                        set low [expr {$low - $width}]
                        set low_done 0
                    } else {
                        set high [expr {$high + $width}]
                        set high_done 0
                    }
                }
            }
        } elseif {$verdict} {
            set high $trial
        } else {
            set low $trial
        }
        incr n
        if {$low_done && $high_done && !$low_pass && $high_pass
                && $high - $low <= [dict get $limits resolution_ps] * (1 + 1e-9)} {
            set finished 1
        }
    }
    if {!$finished} {
        error "the search stopped after $n iterations with a bracket of [expr {$high - $low}] ps"
    }
    if {[dict exists $point bracket]} {
        set printed [dict get $point bracket]
        if {![same_offset [dict get $printed low_ps] $low] || ![same_offset [dict get $printed high_ps] $high]
                || [dict get $printed iterations] != $n || [dict get $printed widenings] != $widenings} {
            error "printed bracket $printed differs from the replayed one ($low, $high, $n, $widenings)"
        }
    }
    return [dict create low $low high $high iterations $n widenings $widenings \
        pass $last_pass fail $last_fail value [crossing $last_pass $last_fail $limits]]
}

# CROSSING
# The written value is where the pushout ratio crosses its limit, interpolated between the
# final passing and failing offsets. Figures printed without a decimal point read as integers, so
# the ratios are taken in floating point. A failing end without a measured capture, or one that
# failed by its excursion, gives no ratio, and then the passing end is written.
proc ::suture::char::crossing {pass fail limits} {
    set limit [dict get $limits pushout]
    set offset_pass [dict get $pass offset_ps]
    set ratio_pass [expr {double([dict get $pass capture_ps]) / [dict get $pass reference_ps]}]
    if {$fail eq {}} {
        return $offset_pass
    }
    set capture_fail [dict get $fail capture_ps]
    if {$capture_fail < 0 || [dict get $fail excursion] >= [dict get $limits excursion]} {
        return $offset_pass
    }
    set ratio_fail [expr {double($capture_fail) / [dict get $fail reference_ps]}]
    if {$ratio_fail <= $limit || $ratio_pass > $limit} {
        return $offset_pass
    }
    set offset_fail [dict get $fail offset_ps]
    return [expr {$offset_pass + ($offset_fail - $offset_pass) * ($limit - $ratio_pass) / ($ratio_fail - $ratio_pass)}]
}
