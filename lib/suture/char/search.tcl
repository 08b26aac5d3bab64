namespace eval ::suture::char {
    variable search_limits {
        pushout 1.10
        resolution_ps 1.0
        max_iterations 24
        max_widenings 4
        seed_width_ps 32
        max_doublings 2
        excursion 0.5
        held 0.10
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

# Held: the output stays within the held limit of the swing from its rail, from the test edge to
# the next active edge. The figure starts as the sentinel -1 in the deck, so a failed measure fails.
proc ::suture::char::held_verdict {iteration limits} {
    if {![dict exists $iteration held]} {
        error "the iteration prints no held figure"
    }
    set figure [dict get $iteration held]
    if {$figure < 0 || $figure > [dict get $limits held]} {
        return 0
    }
    return 1
}

# Latch: setup by the pushout of the D to Q delay against the transparent D to Q delay of edge 2,
# hold by the held rule on the captured value until the latch opens again.
proc ::suture::char::latch_verdict {iteration limits type} {
    return [verdict [verdict_rule latch $type] $iteration $limits]
}

proc ::suture::char::verdict_rule {criterion type} {
    # a gated-clock pulse is judged as a pushout of CLK to GCLK, held to the falling CLK edge
    if {$criterion eq "gated_clock"} {
        return pushout
    }
    if {$criterion ne "latch"} {
        return $criterion
    }
    switch -glob -- $type {
        setup_* { return pushout }
        hold_* { return held }
        default { error "the latch criterion has no rule for $type" }
    }
}

# A figure that lies on its limit within the six digits that the deck prints cannot be judged
# again from the log, so there the deck's own verdict stands.
proc ::suture::char::on_limit {rule iteration limits} {
    variable print_tolerance
    switch -- $rule {
        pushout {
            set capture [dict get $iteration capture_ps]
            set bound [expr {[dict get $limits pushout] * [dict get $iteration reference_ps]}]
            if {$capture < 0} {
                return 0
            }
            return [expr {abs($capture - $bound) <= $print_tolerance * max(abs($capture), abs($bound))}]
        }
        held {
            set figure [dict get $iteration held]
            set limit [dict get $limits held]
            return [expr {$figure >= 0 && abs($figure - $limit) <= $print_tolerance * $limit}]
        }
        default { error "rule \"$rule\" has no limit" }
    }
}

proc ::suture::char::verdict {criterion iteration limits} {
    switch -- $criterion {
        pushout { return [pushout_verdict $iteration $limits] }
        held { return [held_verdict $iteration $limits] }
        default { error "criterion \"$criterion\" has no verdict" }
    }
}

# The offsets of a seeded point follow from its seed as the deck held it, and the replay sees the
# seed only as printed, to six digits, so its offsets may stray by the seed's rounding. The seed
# then sets the scale of the comparison too.
proc ::suture::char::same_offset {a b {reference 0.0}} {
    variable print_tolerance
    set scale [expr {max(abs($a), abs($b), abs($reference), 1.0)}]
    return [expr {abs($a - $b) <= $print_tolerance * $scale}]
}

# SEARCH REPLAY
# Replays the bracket bookkeeping of the deck from its printed iterations: every verdict is
# derived again, every offset must be the one the search would choose, and the final bracket
# must be within the resolution. Larger offsets pass for both setup and hold.
# A point with a seed starts seed_width_ps on each side of it. A seeded bracket that does not
# straddle doubles toward its failing side at most max_doublings times, and falls back to the
# full bracket after that, when a doubled end would lie beyond the full bracket, or at once
# when the seeded bracket would leave it. The full bracket spans the half period on both sides,
# or the part of it that the deck prints for a latch, and widens its failing end at most
# max_widenings times.
proc ::suture::char::replay_search {point {limits {}}} {
    variable search_limits
    set limits [dict merge $search_limits $limits]
    set half [dict get $point half_ps]
    set iterations [dict get $point iterations]
    if {![dict exists $point seed_ps]} {
        error "the point prints no seed; the log comes from a deck older than the seeded search"
    }
    if {[llength $iterations] > [dict get $limits max_iterations]} {
        error "[llength $iterations] iterations, over the cap of [dict get $limits max_iterations]"
    }
    set criterion [expr {[dict exists $point criterion] ? [dict get $point criterion] : "pushout"}]
    # The latch criterion judges setup by the pushout of its D to Q delay and hold by the held
    # rule, so its caller names the rule of the table.
    set rule [expr {[dict exists $point rule] ? [dict get $point rule] : $criterion}]
    # Decks before the latch print no full bracket; theirs spans the half period on both sides.
    set full_low [expr {[dict exists $point full_low_ps] ? [dict get $point full_low_ps] : -$half}]
    set full_high [expr {[dict exists $point full_high_ps] ? [dict get $point full_high_ps] : $half}]
    set seed [printed_seed $point]
    set seeded [expr {$seed ne {}}]
    set fallback 0
    set seed_width [dict get $limits seed_width_ps]
    if {$seeded && ($seed - $seed_width < $full_low || $seed + $seed_width > $full_high)} {
        set seeded 0
        set fallback 1
    }
    set reference [expr {$seeded ? $seed : 0.0}]
    if {$seeded} {
        set low [expr {$seed - [dict get $limits seed_width_ps]}]
        set high [expr {$seed + [dict get $limits seed_width_ps]}]
    } else {
        set low $full_low
        set high $full_high
    }
    set low_done 0
    set high_done 0
    set low_pass 0
    set high_pass 0
    set widenings 0
    set doublings 0
    set last_pass {}
    set last_fail {}
    set finished 0
    set n 0
    foreach iteration $iterations {
        if {$finished} {
            error "iteration $n after the bracket closed"
        }
        set verdict [verdict $rule $iteration $limits]
        if {$verdict != [dict get $iteration verdict]} {
            if {![on_limit $rule $iteration $limits]} {
                error "iteration $n prints verdict [dict get $iteration verdict], its figures give $verdict"
            }
            set verdict [dict get $iteration verdict]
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
        if {![same_offset $offset $trial $reference]} {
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
                if {$low_pass == $high_pass && $seeded} {
                    set width [expr {$high - $low}]
                    if {$high_pass} {
                        set doubled [expr {$high - 2 * $width}]
                        set beyond [expr {$doubled < $full_low}]
                    } else {
                        set doubled [expr {$low + 2 * $width}]
                        set beyond [expr {$doubled > $full_high}]
                    }
                    if {$doublings >= [dict get $limits max_doublings] || $beyond} {
                        set seeded 0
                        set fallback 1
                        set low $full_low
                        set high $full_high
                        set low_done 0
                        set high_done 0
                    } else {
                        incr doublings
                        if {$high_pass} {
                            set low $doubled
                            set low_done 0
                        } else {
                            set high $doubled
                            set high_done 0
                        }
                    }
                } elseif {$low_pass == $high_pass} {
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
        if {![same_offset [dict get $printed low_ps] $low $reference]
                || ![same_offset [dict get $printed high_ps] $high $reference]
                || [dict get $printed iterations] != $n || [dict get $printed widenings] != $widenings
                || [dict get $printed doublings] != $doublings || [dict get $printed fallback] != $fallback} {
            error "printed bracket $printed differs from the replayed one (low_ps $low high_ps $high iterations $n widenings $widenings doublings $doublings fallback $fallback)"
        }
    }
    return [dict create low $low high $high iterations $n widenings $widenings \
        seed $seed doublings $doublings fallback $fallback \
        pass $last_pass fail $last_fail criterion $criterion \
        value [expr {$rule eq "held" ? [held_crossing $last_pass $last_fail $limits]
            : [crossing $last_pass $last_fail $limits]}]]
}

# SEEDS
# The seed that a point prints in ps, or {} where it prints the deck's sentinel for none.
proc ::suture::char::printed_seed {point} {
    set seed [dict get $point seed_ps]
    if {abs($seed) >= [dict get $::suture::spice::settings no_seed] / 2} {
        return {}
    }
    return $seed
}

# The seed of a point without a given seed, from v, the midpoints (low + high) / 2 of the final
# brackets of the points before it (values: {i j} -> v in ps). A point after the first of its
# row takes v(i, j-1), shifted for j >= 2 by the slope of v(i, j-2) to v(i, j-1) over index_2:
#   v(i, j-1) + (v(i, j-1) - v(i, j-2)) * (s_j - s_{j-1}) / (s_{j-1} - s_{j-2})
# The first point of a row takes the points (i-1, 0) and (i-2, 0) over index_1 the same way, and
# point (0, 0) has none. Returns {} for none, or a dict of the seed and terms, the weight of
# each neighbour's v in the seed, from which the caller bounds the seed's print error.
proc ::suture::char::neighbour_seed {values index_1 index_2 i j} {
    if {$j >= 1} {
        set axis $index_2
        set at $j
        set near [list $i [expr {$j - 1}]]
        set far [list $i [expr {$j - 2}]]
    } elseif {$i >= 1} {
        set axis $index_1
        set at $i
        set near [list [expr {$i - 1}] 0]
        set far [list [expr {$i - 2}] 0]
    } else {
        return {}
    }
    foreach key [expr {$at >= 2 ? [list $near $far] : [list $near]}] {
        if {![dict exists $values $key]} {
            error "point $i $j: no bracket of its neighbour $key for its seed"
        }
    }
    set v_near [dict get $values $near]
    if {$at == 1} {
        return [dict create seed [expr {double($v_near)}] terms [list $near 1.0]]
    }
    set v_far [dict get $values $far]
    set s [lindex $axis $at]
    set s_near [lindex $axis [expr {$at - 1}]]
    set s_far [lindex $axis [expr {$at - 2}]]
    set ratio [expr {double($s - $s_near) / ($s_near - $s_far)}]
    return [dict create seed [expr {$v_near + ($v_near - $v_far) * $ratio}] \
        terms [list $near [expr {1.0 + $ratio}] $far [expr {-$ratio}]]]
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

# The held value is where the held figure crosses its limit, interpolated between the final
# passing and failing offsets in the same way; a failing end whose figure was not measured, or
# figures on one side of the limit, give the passing end.
proc ::suture::char::held_crossing {pass fail limits} {
    set limit [dict get $limits held]
    set offset_pass [dict get $pass offset_ps]
    if {$fail eq {}} {
        return $offset_pass
    }
    set figure_pass [expr {double([dict get $pass held])}]
    set figure_fail [expr {double([dict get $fail held])}]
    if {$figure_fail < 0 || $figure_fail <= $limit || $figure_pass > $limit} {
        return $offset_pass
    }
    set offset_fail [dict get $fail offset_ps]
    return [expr {$offset_pass + ($offset_fail - $offset_pass) * ($limit - $figure_pass) / ($figure_fail - $figure_pass)}]
}
