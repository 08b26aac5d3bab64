package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join [temporaryDirectory] deck]
file delete -force $work
file mkdir $work

set cellname sky130_fd_sc_hd__dfxtp_1
set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
set corner [::suture::corner::load $root tt]
source [file join [file dirname [file normalize [info script]]] common.tcl]
set netlist [extracted_netlist $work $cellname]

proc arc_of {name} {
    dict merge [dict get $::cell arcs $name] [list name $name]
}

# DECK READING
# The tests evaluate the deck's own .param expressions, with the values that its .control
# block would give them by alterparam.
proc deck_params {text} {
    set params {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(.*)$} $line -> rest]} {
            foreach {- name value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $rest] {
                dict set params $name [string trim $value ']
            }
        }
    }
    return $params
}

proc deck_let {text name} {
    if {![regexp -line "^let $name = (\\S+)\$" $text -> value]} {
        error "the deck has no let $name"
    }
    return $value
}

proc evaluate {expression values} {
    set substituted [regsub -all {\m[A-Za-z_]\w*} $expression {[dict get $values &]}]
    return [expr [subst $substituted]]
}

proc resolve {params overrides} {
    set values {}
    dict for {name expression} [dict merge $params $overrides] {
        dict set values $name [evaluate $expression $values]
    }
    return $values
}

proc pwl_points {text source values} {
    if {![regexp "\n$source \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> body]} {
        error "the deck has no PWL source $source"
    }
    set points {}
    foreach token [regexp -all -inline {'[^']*'|[^\s+']+} [string map {\n+ " "} $body]] {
        lappend points [evaluate [string trim $token '] $values]
    }
    return $points
}

proc increasing {points} {
    set previous -1
    foreach {time value} $points {
        if {$time <= $previous} {
            return 0
        }
        set previous $time
    }
    return 1
}

# Segments between PWL points are named by the rails at their ends, and every cycle of the
# clock must read low rise high fall.
proc clock_cycles {points vdd} {
    set names {}
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        if {$value ni [list 0 $vdd] || $next_value ni [list 0 $vdd]} {
            return "off the rails at $time"
        }
        lappend names [dict get [dict create 00 low 01 rise 11 high 10 fall] \
            [expr {$value == $vdd}][expr {$next_value == $vdd}]]
    }
    return $names
}

# The shortest half period the deck can choose at a grid point, with no settling time at all.
proc shortest_half {text slew_related slew_constrained} {
    set factor [deck_let $text ramp_factor]
    set half [expr {$slew_related * $factor + 2 * $slew_constrained * $factor}]
    return [expr {ceil($half / 10e-12) * 10e-12}]
}

proc check_constraint_deck {arcname edge} {
    set text [::suture::spice::constraint_deck $::root $::cell [arc_of $arcname] $edge $::corner \
        $::netlist index_1 {1.5e-9} index_2 {1.5e-9}]
    set params [deck_params $text]
    set factor [deck_let $text ramp_factor]
    set ramp [expr {1.5e-9 * $factor}]
    set vdd [dict get $::corner vdd]
    set half [shortest_half $text 1.5e-9 1.5e-9]
    set probe [expr {3 * $ramp + [deck_let $text settle_guess]}]
    set report {}
    foreach {label half_value offset} [list settling $probe $probe low $half [expr {-$half}] \
            centre $half 0 high $half $half] {
        set values [resolve $params [list ramp_related $ramp ramp_constrained $ramp \
            half $half_value offset $offset]]
        set clock [pwl_points $text Vrelated $values]
        set data [pwl_points $text Vconstrained $values]
        lappend report $label [increasing $clock] [increasing $data] \
            [string equal [clock_cycles $clock $vdd] [lrepeat 4 low rise high fall]]
    }
    return $report
}

# PWL TIMES AT THE LARGEST SLEWS
test deck-1 {setup rise at (1.5 ns, 1.5 ns) keeps its PWL times in order and its clock on both rails} -body {
    check_constraint_deck setup_rising_D rise
} -result {settling 1 1 1 low 1 1 1 centre 1 1 1 high 1 1 1}

test deck-2 {setup fall at (1.5 ns, 1.5 ns)} -body {
    check_constraint_deck setup_rising_D fall
} -result {settling 1 1 1 low 1 1 1 centre 1 1 1 high 1 1 1}

test deck-3 {hold rise at (1.5 ns, 1.5 ns)} -body {
    check_constraint_deck hold_rising_D rise
} -result {settling 1 1 1 low 1 1 1 centre 1 1 1 high 1 1 1}

test deck-4 {hold fall at (1.5 ns, 1.5 ns)} -body {
    check_constraint_deck hold_rising_D fall
} -result {settling 1 1 1 low 1 1 1 centre 1 1 1 high 1 1 1}

test deck-5 {the delay deck at a 1.5 ns slew keeps its PWL times in order and its clock on both rails} -body {
    set text [::suture::spice::delay_deck $root $cell [arc_of clk_q] $corner $netlist \
        index_1 {1.5e-9} index_2 {1.62058e-13}]
    set params [deck_params $text]
    set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
    set half [shortest_half $text 1.5e-9 1.5e-9]
    set probe [expr {3 * $ramp + 15e-9}]
    set report {}
    foreach {label half_value} [list settling $probe search $half] {
        set values [resolve $params [list ramp_related $ramp ramp_data $ramp half $half_value]]
        set clock [pwl_points $text Vrelated $values]
        lappend report $label [increasing $clock] [increasing [pwl_points $text Vdata $values]] \
            [string equal [clock_cycles $clock [dict get $corner vdd]] [lrepeat 3 low rise high fall]]
    }
    set report
} -result {settling 1 1 1 search 1 1 1}

test deck-6 {the checks see a half period shorter than the clock ramp} -body {
    set text [::suture::spice::delay_deck $root $cell [arc_of clk_q] $corner $netlist \
        index_1 {1.5e-9} index_2 {1.62058e-13}]
    set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
    set values [resolve [deck_params $text] [list ramp_related $ramp ramp_data $ramp half 2e-9]]
    increasing [pwl_points $text Vrelated $values]
} -result 0

# GENERATOR OPTIONS
test deck-7 {a corner without models writes no .lib line} -body {
    set bare [dict replace $corner models ""]
    list [::suture::spice::models_line $bare] \
        [regexp -line {^\.lib } [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise \
            $bare $netlist index_1 {1e-11} index_2 {1e-11}]] \
        [string match {.lib "*/combined/sky130.lib.spice" tt} [::suture::spice::models_line $corner]]
} -result {{} 0 1}

test deck-8 {a half period option fixes the half period} -body {
    set text [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11} half_period 3e-9]
    regexp -all -line {^\s*let half_point = 3e-09$} $text
} -result 1

test deck-9 {offsets make a sweep deck with one capture and one verdict} -body {
    set text [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11} offsets {2e-11 1e-11}]
    list [deck_let $text sweep] [deck_let $text offsets_count] [deck_let $text {offsets\[1\]}] \
        [regexp -all -line {^\s*\* CAPTURE$} $text] [regexp -all -line {^\s*\* VERDICT$} $text]
} -result {1 2 1e-11 1 1}

test deck-10 {a search deck is no sweep} -body {
    set text [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11}]
    list [deck_let $text sweep] [regexp -line {^let offsets} $text]
} -result {0 0}

test deck-11 {an empty offset list fails} -body {
    list [catch {::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11} offsets {}} message] $message
} -result {1 {index offsets is empty}}

# SETTLE CHECK
# A 3 ns half period keeps the PWL of a 2.5 ns clock ramp in order, and Q at 162 fF needs far
# longer than that to come within 0.1% of its rail.
test deck-12 {the settle check fails a dfxtp_1 delay deck at a short half period} -body {
    set text [::suture::spice::delay_deck $root $cell [arc_of clk_q] $corner $netlist \
        index_1 {1.5e-9} index_2 {1.62058e-13} half_period 3e-9]
    set code [catch {::suture::spice::run_deck [file join $work settle] $text} message]
    set log [file join $work settle deck.log]
    set channel [open $log r]
    set logged [read $channel]
    close $channel
    list $code [string match "$log: ngspice failed: point 0 0 output not settled *" $message] \
        [regexp {non-increasing PWL} $logged]
} -result {1 1 0}

# SEEDS
# Given seeds go into the deck as one flat vector, row by row, with the sentinel where a point
# has none; a deck without seeds holds the sentinel at every point.
test deck-13 {seeds make a flat vector row by row with the sentinel for none} -body {
    set seeded [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11 5e-10} index_2 {1e-11 5e-10} seeds {{7e-11 {}} {{} -1.5e-11}}]
    set plain [::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11}]
    list [deck_let $seeded seeds_count] [lmap k {0 1 2 3} {deck_let $seeded "seeds\\\[$k\\\]"}] \
        [deck_let $seeded no_seed] [deck_let $seeded seed_width] [deck_let $seeded max_doublings] \
        [deck_let $plain seeds_count] [deck_let $plain {seeds\[0\]}]
} -result {4 {7e-11 1e+30 1e+30 -1.5e-11} 1e+30 3.2e-11 2 1 1e+30}

test deck-14 {seeds of the wrong shape or with offsets are refused} -body {
    set messages {}
    foreach seeds {{{7e-11}} {{7e-11 {}} {1e-11}} {{7e-11 x}}} {
        catch {::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
            index_1 {1e-11} index_2 {1e-11 5e-10} seeds $seeds} message
        lappend messages $message
    }
    catch {::suture::spice::constraint_deck $root $cell [arc_of setup_rising_D] rise $corner $netlist \
        index_1 {1e-11} index_2 {1e-11} seeds {{7e-11}} offsets {1e-11}} message
    lappend messages $message
} -result {{seeds: row 0 holds 1 seeds for 2 index_2 values} {seeds: 2 rows for 1 index_1 values} {seeds: row 0: seed "x" is neither a number nor empty} {seeds and offsets exclude each other: a sweep has no search to seed}}

# A seed inside the full bracket can put a first end up to 32 ps beyond it. At (1.5 ns, 1.5 ns)
# the PWL times stay in order and the clock on both rails there too.
test deck-15 {the ends of a seed at the edge of the full bracket keep the PWL in order} -body {
    set report {}
    foreach {arcname edge} {setup_rising_D rise setup_rising_D fall hold_rising_D rise hold_rising_D fall} {
        set text [::suture::spice::constraint_deck $root $cell [arc_of $arcname] $edge $corner \
            $netlist index_1 {1.5e-9} index_2 {1.5e-9}]
        set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
        set half [shortest_half $text 1.5e-9 1.5e-9]
        set width [deck_let $text seed_width]
        foreach offset [list [expr {-$half - $width}] [expr {$half + $width}]] {
            set values [resolve [deck_params $text] [list ramp_related $ramp ramp_constrained $ramp \
                half $half offset $offset]]
            set clock [pwl_points $text Vrelated $values]
            lappend report [increasing $clock] [increasing [pwl_points $text Vconstrained $values]] \
                [string equal [clock_cycles $clock [dict get $corner vdd]] [lrepeat 4 low rise high fall]]
        }
    }
    set report
} -result [lrepeat 24 1]

# SIDE INPUTS
# The decks of a cell with side inputs are read at (1.5 ns, 1.5 ns) at both ends of the full
# bracket. The half period is the shortest that the deck can choose there, because a settling
# time only spreads the edges further apart. The decks are not run, so the netlist is only named.
proc side_cell {cellname} {
    ::suture::recipe::load [::suture::recipe::path $::root $cellname]
}

proc case_deck {cell arcname edge side} {
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname side $side]]
    ::suture::spice::constraint_deck $::root $cell $arc $edge $::corner netlist.spice \
        index_1 {1.5e-9} index_2 {1.5e-9}
}

proc bracket_ends {text sources} {
    set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
    set half [shortest_half $text 1.5e-9 1.5e-9]
    set vdd [dict get $::corner vdd]
    set report {}
    foreach {label offset} [list low [expr {-$half}] high $half] {
        set values [resolve [deck_params $text] [list ramp_related $ramp ramp_constrained $ramp \
            half $half offset $offset]]
        set clock [pwl_points $text Vrelated $values]
        lappend report $label [string equal [clock_cycles $clock $vdd] [lrepeat 4 low rise high fall]]
        foreach source [concat Vrelated $sources] {
            lappend report [increasing [pwl_points $text $source $values]]
        }
    }
    return $report
}

proc side_lines {text} {
    regexp -all -inline -line {^Vside_.*$} $text
}

test deck-16 {sdfxtp_1 setup SCE rise holds D and SCD as DC sources at each case's levels} -body {
    set cell [side_cell sky130_fd_sc_hd__sdfxtp_1]
    set report {}
    foreach side [::suture::recipe::arc_cases [dict get $cell arcs setup_rising_SCE]] {
        set text [case_deck $cell setup_rising_SCE rise $side]
        lappend report [side_lines $text] [bracket_ends $text Vconstrained]
    }
    set report
} -result {{{Vside_d d 0 1.8} {Vside_scd scd 0 0.0}} {low 1 1 1 high 1 1 1} {{Vside_d d 0 0.0} {Vside_scd scd 0 1.8}} {low 1 1 1 high 1 1 1}}

test deck-17 {sdfxtp_1 hold SCE fall holds D and SCD as DC sources at each case's levels} -body {
    set cell [side_cell sky130_fd_sc_hd__sdfxtp_1]
    set report {}
    foreach side [::suture::recipe::arc_cases [dict get $cell arcs hold_rising_SCE]] {
        set text [case_deck $cell hold_rising_SCE fall $side]
        lappend report [side_lines $text] [bracket_ends $text Vconstrained]
    }
    set report
} -result {{{Vside_d d 0 1.8} {Vside_scd scd 0 0.0}} {low 1 1 1 high 1 1 1} {{Vside_d d 0 0.0} {Vside_scd scd 0 1.8}} {low 1 1 1 high 1 1 1}}

# DE alone cannot toggle Q, so the plan moves D between edges 1 to 3 and leaves it at the
# case's level for edge 4.
test deck-18 {edfxtp_1 setup DE rise moves D at edges 1 to 3 and keeps its PWL times in order} -body {
    set cell [side_cell sky130_fd_sc_hd__edfxtp_1]
    set arc [dict merge [dict get $cell arcs setup_rising_DE] {name setup_rising_DE}]
    set report {}
    foreach side [::suture::recipe::arc_cases $arc] {
        set plan [::suture::spice::constraint_plan $cell $arc rise $side]
        set text [case_deck $cell setup_rising_DE rise $side]
        lappend report [dict get $plan levels] [dict get $plan direction] \
            [bracket_ends $text {Vconstrained Vside_d}]
    }
    set report
} -result {{DE {1 1 1 0} D {0 1 0 1}} 1 {low 1 1 1 1 high 1 1 1 1} {DE {1 1 1 0} D {1 0 1 0}} -1 {low 1 1 1 1 high 1 1 1 1}}

# LATCH DELAY DECKS
# The decks of dlxtp_1 are read at a 1.5 ns slew on both inputs, at the settling run's half
# period and at the shortest one. Ramp centres are given in periods after t1.
proc pwl_value {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc ramps {points} {
    set found {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v1 != $v0} {
            lappend found [list [expr {$v1 > $v0 ? "rise" : "fall"}] $t0 $t1]
        }
    }
    return $found
}

proc latch_delay_deck {arcname} {
    set cell [side_cell sky130_fd_sc_hd__dlxtp_1]
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    ::suture::spice::delay_deck $::root $cell $arc $::corner netlist.spice \
        index_1 {1.5e-9} index_2 {1.62058e-13}
}

proc latch_values {text half} {
    set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
    resolve [deck_params $text] [list ramp_related $ramp ramp_data $ramp half $half]
}

proc latch_halves {text} {
    set ramp [expr {1.5e-9 * [deck_let $text ramp_factor]}]
    list settling [expr {3 * $ramp + 15e-9}] shortest [shortest_half $text 1.5e-9 1.5e-9]
}

test deck-19 {dlxtp_1 d_q holds GATE at vdd, ramps D up at t1+period and down at t1+2*period, and has no data source} -body {
    set text [latch_delay_deck d_q]
    set report [list [side_lines $text] [regexp -line {^Xcell .*$} $text line] $line \
        [regexp -line {^Vdata } $text]]
    foreach {label half} [latch_halves $text] {
        set values [latch_values $text $half]
        set t1 [dict get $values t1]
        set period [dict get $values period]
        lappend report $label [lmap ramp [ramps [pwl_points $text Vrelated $values]] {
            lassign $ramp edge start end
            list $edge [format %.6g [expr {(($start + $end) / 2 - $t1) / $period}]]
        }]
    }
    set report
} -result {{{Vside_gate gate 0 1.8}} 1 {Xcell related gate vgnd vnb vpb vpwr output sky130_fd_sc_hd__dlxtp_1} 0 settling {{rise 1} {fall 2}} shortest {{rise 1} {fall 2}}}

test deck-20 {dlxtp_1 gate_q moves D at t1+half+quarter and t1+period+half+quarter, while GATE is low} -body {
    set text [latch_delay_deck gate_q]
    set vdd [dict get $corner vdd]
    set report {}
    foreach {label half} [latch_halves $text] {
        set values [latch_values $text $half]
        set t1 [dict get $values t1]
        set period [dict get $values period]
        set clock [pwl_points $text Vrelated $values]
        set data [pwl_points $text Vdata $values]
        lappend report $label [increasing $clock] [increasing $data] \
            [string equal [clock_cycles $clock $vdd] [lrepeat 3 low rise high fall]]
        foreach ramp [ramps $data] {
            lassign $ramp edge start end
            lappend report [list $edge [format %.6g [expr {(($start + $end) / 2 - $t1) / $period}]] \
                [format %g [pwl_value $clock $start]] [format %g [pwl_value $clock $end]]]
        }
    }
    set report
} -result {settling 1 1 1 {rise 0.75 0 0} {fall 1.75 0 0} shortest 1 1 1 {rise 0.75 0 0} {fall 1.75 0 0}}

cleanupTests
