# CONSTRAINT STIMULUS
# The four active edges of a constraint deck (architecture "Stimulus and measurement") need the
# output to toggle at edge 2 and back at edge 3, from a state that edge 1 sets whatever the cell
# held before. At edge 4 the output toggles for the pushout criterion and holds for the held one,
# and a wrong level of the constrained pin must give the other result. The plan finds the levels
# of every input at edges 1 to 3 from the cell's next_state, with the side levels of the arc at
# edge 4. Of the plans that work it takes the one with the fewest side-input changes, then the
# one closest to the constrained pin's own pattern of alternating levels, then the first in
# counting order. Each change lies a quarter period after an active edge; the test edge of the
# constrained pin always goes from 1 - f to f, f being 1 for the rise table.
#   levels     pin -> its level at edges 1 to 4; the constrained pin's fourth level is the one
#              before the test edge
#   direction  1 when the output rises at edge 2, -1 when it falls
proc ::suture::spice::constraint_plan {cell arc edge side} {
    set cellname [dict get $cell name]
    set storage [dict get $cell storage]
    if {[dict size $storage] > 0 && [dict get $storage kind] eq "clock_gate"} {
        return [clock_gate_plan $cell $arc $edge $side]
    }
    if {[dict size $storage] == 0 || [dict get $storage kind] ni {ff latch}} {
        error "$cellname: constraint decks are built for flip-flops and latches only"
    }
    # A latch captures data_in when enable closes it, as a flop captures next_state.
    set kind [dict get $storage kind]
    lassign [expr {$kind eq "ff" ? {clocked_on next_state} : {enable data_in}}] clock_key state_key
    foreach key [list $clock_key $state_key] {
        if {![dict exists $storage $key]} {
            error "$cellname: the $kind group has no $key"
        }
    }
    set related [dict get $arc related]
    set constrained [dict get $arc pin]
    if {[dict get $storage $clock_key] ne $related} {
        error "$cellname: $clock_key \"[dict get $storage $clock_key]\" is not the related pin $related"
    }
    set criterion [dict get $arc criterion $edge]
    if {($criterion eq "latch") != ($kind eq "latch")} {
        error "$cellname arc [dict get $arc name]: the latch criterion is for latches, and a latch takes no other"
    }
    set state [lindex [dict get $storage names] 0]
    set tree [::suture::liberty::parse_function [dict get $storage $state_key]]
    set known [concat [list $state $constrained] [dict keys $side]]
    foreach name [::suture::liberty::function_variables $tree] {
        if {$name ni $known} {
            error "$cellname: next_state uses $name, which has no level in arc [dict get $arc name]"
        }
    }
    set f [expr {$edge eq "rise"}]
    switch -- [dict get $arc type] {
        setup_rising - setup_falling {
            set captured $f
            set standard [list [expr {1 - $f}] $f [expr {1 - $f}]]
        }
        hold_rising - hold_falling {
            set captured [expr {1 - $f}]
            set standard [list $f [expr {1 - $f}] $f]
        }
        default { error "constraint type [dict get $arc type] is not built" }
    }
    set wrong [expr {1 - $captured}]
    set sides [lsort [dict keys $side]]
    set pins [concat [list $constrained] $sides]
    set count [llength $pins]
    set best {}
    for {set code 0} {$code < 1 << (3 * $count)} {incr code} {
        # bit (3 * k + e) is the level of pin k at edge e + 1
        set at {}
        foreach pin $pins k [::suture::char::range $count] {
            set levels {}
            foreach e {0 1 2} {
                lappend levels [expr {($code >> (3 * $k + $e)) & 1}]
            }
            dict set at $pin $levels
        }
        set q1 {}
        foreach start {0 1} {
            lappend q1 [next_level $tree $state $start $at 0 {}]
        }
        if {[lindex $q1 0] != [lindex $q1 1]} {
            continue
        }
        set q1 [lindex $q1 0]
        set q2 [next_level $tree $state $q1 $at 1 {}]
        if {$q2 == $q1} {
            continue
        }
        set q3 [next_level $tree $state $q2 $at 2 {}]
        if {$q3 != $q1} {
            continue
        }
        set edge4 [dict merge $side [list $constrained $captured]]
        set right [next_level $tree $state $q3 {} {} $edge4]
        set failed [next_level $tree $state $q3 {} {} [dict merge $edge4 [list $constrained $wrong]]]
        switch -- $criterion {
            pushout - latch { set fits [expr {$right != $q3 && $failed == $q3}] }
            held { set fits [expr {$right == $q3 && $failed != $q3}] }
            default { error "criterion $criterion has no constraint stimulus" }
        }
        if {!$fits} {
            continue
        }
        set changes 0
        foreach pin $sides {
            set levels [concat [dict get $at $pin] [dict get $side $pin]]
            for {set e 1} {$e < 4} {incr e} {
                incr changes [expr {[lindex $levels $e] != [lindex $levels [expr {$e - 1}]]}]
            }
        }
        set distance 0
        foreach level [dict get $at $constrained] expected $standard {
            incr distance [expr {$level != $expected}]
        }
        if {$best eq {} || $changes < [lindex $best 0]
                || ($changes == [lindex $best 0] && $distance < [lindex $best 1])} {
            set best [list $changes $distance $at [expr {$q2 > $q1 ? 1 : -1}]]
        }
    }
    if {$best eq {}} {
        error "$cellname arc [dict get $arc name] $edge: no levels at edges 1 to 3 give the $criterion criterion with side levels [list $side]"
    }
    lassign $best changes distance at direction
    set levels [dict create $constrained [concat [dict get $at $constrained] [expr {1 - $f}]]]
    foreach pin $sides {
        dict set levels $pin [concat [dict get $at $pin] [dict get $side $pin]]
    }
    return [dict create levels $levels direction $direction criterion $criterion final $f]
}

# The state after an active edge: levels of edge index e from at (pin -> levels), or the given
# levels of the pins where fixed is not empty.
proc ::suture::spice::next_level {tree state current at e fixed} {
    set values [dict create $state $current]
    if {[dict size $fixed] > 0} {
        set values [dict merge $values $fixed]
    } else {
        dict for {pin levels} $at {
            dict set values $pin [lindex $levels $e]
        }
    }
    return [::suture::liberty::evaluate_function $tree $values]
}

# The index k (0, 1 or 2) of the last change before edge 4 of any planned input, the change a
# quarter period after edge k + 1; the test edge must stay clear of it.
proc ::suture::spice::last_change {levels} {
    set last 0
    dict for {pin sequence} $levels {
        for {set e 1} {$e < 4} {incr e} {
            if {[lindex $sequence $e] != [lindex $sequence [expr {$e - 1}]]} {
                set last [expr {max($last, $e - 1)}]
            }
        }
    }
    return $last
}

# PWL SOURCES
# A level change after edge k is a ramp of ramp_constrained centred a quarter period after it, or
# at the phase given (half+quarter for a latch, whose data moves while it is transparent);
# test_time adds the test edge from the fourth level to its opposite.
proc ::suture::spice::level_source {name node levels vdd {test_time {}} {phase quarter}} {
    set level [lindex $levels 0]
    set points [list 0 [expr {$level * $vdd}]]
    set centres {}
    set targets {}
    for {set e 1} {$e < 4} {incr e} {
        if {[lindex $levels $e] != $level} {
            lappend centres "t1+[expr {$e - 1}]*period+$phase"
            set level [lindex $levels $e]
            lappend targets $level
        }
    }
    if {$test_time ne {}} {
        lappend centres $test_time
        lappend targets [expr {1 - $level}]
    }
    set level [lindex $levels 0]
    foreach centre $centres next $targets {
        lappend points '$centre-ramp_constrained/2' [expr {$level * $vdd}] \
            '$centre+ramp_constrained/2' [expr {$next * $vdd}]
        set level $next
    }
    set line {}
    foreach {time value} $points {
        lappend line "$time $value"
    }
    return "$name $node 0 pwl([join $line "\n+ "])"
}

# CLOCK GATE
# The gate lets a clock pulse through at edge k when enable was high as the clock rose, and the
# output falls with the clock whatever enable does. Enable is high at edges 1 to 3, so edge 2
# gives the reference pulse; it then moves to 1 - f a quarter period after edge 3 for the test
# edge. A pulse at edge 4 is judged by the gated-clock criterion, an output that must stay low by
# the held one.
proc ::suture::spice::clock_gate_plan {cell arc edge side} {
    set cellname [dict get $cell name]
    set gate [dict get $cell storage]
    if {[dict get $arc related] ne [dict get $gate clock] || [dict get $arc pin] ne [dict get $gate enable]
            || [dict get $arc output] ne [dict get $gate output]} {
        error "$cellname arc [dict get $arc name]: a clock gate's constraint arcs run from its enable to its output against its clock"
    }
    if {[dict size $side] > 0} {
        error "$cellname arc [dict get $arc name]: a clock gate has no side inputs"
    }
    set f [expr {$edge eq "rise"}]
    switch -- [dict get $arc type] {
        setup_rising { set enabled $f }
        hold_rising { set enabled [expr {1 - $f}] }
        default { error "constraint type [dict get $arc type] is not built for a clock gate" }
    }
    set expected [expr {$enabled ? "gated_clock" : "held"}]
    set criterion [dict get $arc criterion $edge]
    if {$criterion ne $expected} {
        error "$cellname arc [dict get $arc name] $edge: the $expected criterion judges this table, not $criterion"
    }
    return [dict create levels [dict create [dict get $arc pin] [list 1 1 1 [expr {1 - $f}]]] \
        direction 1 criterion $criterion final $f]
}
