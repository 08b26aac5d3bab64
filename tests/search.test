package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set logs [file join $here cases logs]
set work [file join [temporaryDirectory] search]
file delete -force $work
file mkdir $work

proc logged_point {name} {
    dict get [::suture::spice::read_constraint_log [file join $::logs $name]] {0 0}
}

proc replay_case {name} {
    list [catch {::suture::char::replay_search [logged_point $name]} message] $message
}

proc iteration {offset reference capture {excursion 0.05}} {
    dict create offset_ps $offset reference_ps $reference capture_ps $capture excursion $excursion
}

proc with_verdict {point n verdict} {
    set iterations [dict get $point iterations]
    lset iterations $n [dict replace [lindex $iterations $n] verdict $verdict]
    dict set point iterations $iterations
    return $point
}

# PUSHOUT LIMIT
test search-1 {a capture at 1.0999 times the reference passes} -body {
    ::suture::char::pushout_verdict [iteration 0 100 109.99] $::suture::char::search_limits
} -result 1

test search-2 {a capture at 1.1001 times the reference fails} -body {
    ::suture::char::pushout_verdict [iteration 0 100 110.01] $::suture::char::search_limits
} -result 0

# HOLDING THE CAPTURED VALUE
test search-2a {an output that strays 49.99% of the swing back toward its old rail still passes} -body {
    ::suture::char::pushout_verdict [iteration 0 100 105 0.4999] $::suture::char::search_limits
} -result 1

test search-2b {an output that strays 50.01% of the swing back toward its old rail fails} -body {
    ::suture::char::pushout_verdict [iteration 0 100 105 0.5001] $::suture::char::search_limits
} -result 0

test search-3 {a failed capture measure fails} -body {
    ::suture::char::pushout_verdict [iteration 0 100 -1 1] $::suture::char::search_limits
} -result 0

# BRACKET BOOKKEEPING
test search-4 {a search that needs one widening succeeds} -body {
    set search [replay_case search_widen_one.log]
    list [lindex $search 0] [dict get [lindex $search 1] low] [dict get [lindex $search 1] high] \
        [dict get [lindex $search 1] iterations] [dict get [lindex $search 1] widenings]
} -result {0 799.12109375 800.078125 14 1}

test search-5 {a search that needs five widenings fails} -body {
    replay_case search_widen_five.log
} -result {1 {no boundary after 4 widenings}}

test search-6 {a search of 24 iterations succeeds} -body {
    set search [replay_case search_cap_24.log]
    list [lindex $search 0] [dict get [lindex $search 1] iterations] [dict get [lindex $search 1] widenings]
} -result {0 24 4}

test search-7 {a search of 25 iterations fails} -body {
    replay_case search_cap_25.log
} -result {1 {25 iterations, over the cap of 24}}

test search-8 {a printed pass whose figures fail is caught} -body {
    set point [with_verdict [logged_point setup_point.log] 0 1]
    list [catch {::suture::char::replay_search $point} message] $message
} -result {1 {iteration 0 prints verdict 1, its figures give 0}}

test search-9 {a printed fail whose figures pass is caught} -body {
    set point [with_verdict [logged_point setup_point.log] 1 0]
    list [catch {::suture::char::replay_search $point} message] $message
} -result {1 {iteration 1 prints verdict 0, its figures give 1}}

test search-10 {an offset that is not the search's next one is caught} -body {
    set point [logged_point setup_point.log]
    set iterations [dict get $point iterations]
    lset iterations 2 [dict replace [lindex $iterations 2] offset_ps 1]
    dict set point iterations $iterations
    list [catch {::suture::char::replay_search $point} message] $message
} -result {1 {iteration 2 ran at 1 ps where the search gives 0.0 ps}}

# CROSSING
# Pass at 100 ps with ratio 1.05 and fail at 99.5 ps with ratio 1.20 against a 200 ps reference
# give crossing = 100 + (99.5 - 100) * (1.10 - 1.05) / (1.20 - 1.05) = 100 - 0.5/3 = 99.8333 ps.
test search-11 {the crossing matches the hand calculation} -body {
    set value [::suture::char::crossing [iteration 100 200 210] [iteration 99.5 200 240] \
        $::suture::char::search_limits]
    expr {abs($value - (100 + (99.5 - 100) * (1.10 - 1.05) / (1.20 - 1.05))) < 1e-9}
} -result 1

# The same figures with the offsets in the other order give
# crossing = 99.5 + (100 - 99.5) * (1.10 - 1.05) / (1.20 - 1.05) = 99.5 + 0.5/3 = 99.6667 ps.
test search-12 {the crossing with the passing offset below the failing one} -body {
    set value [::suture::char::crossing [iteration 99.5 200 210] [iteration 100 200 240] \
        $::suture::char::search_limits]
    expr {abs($value - (99.5 + (100 - 99.5) * (1.10 - 1.05) / (1.20 - 1.05))) < 1e-9}
} -result 1

test search-13 {a failing end without a capture gives the passing end} -body {
    ::suture::char::crossing [iteration 100 200 210] [iteration 99.5 200 -1 1] \
        $::suture::char::search_limits
} -result 100

test search-14 {the written value of a real point lies inside its final bracket} -body {
    set search [::suture::char::replay_search [logged_point setup_point.log]]
    set value [dict get $search value]
    list [expr {$value > [dict get $search low] && $value < [dict get $search high]}] \
        [format %.3f $value]
} -result {1 73.402}

# The value is written to six digits, so it is compared with the bracket ends written the same way.
proc written_inside {value bracket} {
    lassign [lmap end $bracket {format %.6g $end}] low high
    expr {$value >= $low && $value <= $high}
}

# HELD CRITERION
proc held_iteration {offset figure} {
    dict merge [iteration $offset 200 -1 1] [dict create held $figure]
}

test search-30 {a held figure of 0.0999 passes and 0.1001 fails} -body {
    list [::suture::char::held_verdict [held_iteration 0 0.0999] $::suture::char::search_limits] \
        [::suture::char::held_verdict [held_iteration 0 0.1001] $::suture::char::search_limits] \
        [::suture::char::verdict held [held_iteration 0 0.0999] $::suture::char::search_limits] \
        [::suture::char::verdict held [held_iteration 0 0.1001] $::suture::char::search_limits]
} -result {1 0 1 0}

test search-31 {a held figure of -1, a failed measure, fails at any limit} -body {
    lmap limit {0.10 0.5 1.0 10} {
        ::suture::char::held_verdict [held_iteration 0 -1] [dict replace $::suture::char::search_limits held $limit]
    }
} -result {0 0 0 0}

# Pass at 100 ps with a held figure of 0.07 and fail at 99.5 ps with 0.19 give
# held = 100 + (99.5 - 100) * (0.10 - 0.07) / (0.19 - 0.07) = 100 - 0.5/4 = 99.875 ps,
# and with the offsets swapped 99.5 + (100 - 99.5) * 0.25 = 99.625 ps.
test search-32 {the held crossing matches the hand calculation in both orders} -body {
    set limits $::suture::char::search_limits
    set down [::suture::char::held_crossing [held_iteration 100 0.07] [held_iteration 99.5 0.19] $limits]
    set up [::suture::char::held_crossing [held_iteration 99.5 0.07] [held_iteration 100 0.19] $limits]
    list [expr {abs($down - (100 + (99.5 - 100) * (0.10 - 0.07) / (0.19 - 0.07))) < 1e-9}] \
        [expr {abs($up - (99.5 + (100 - 99.5) * (0.10 - 0.07) / (0.19 - 0.07))) < 1e-9}] \
        [format %.3f $down] [format %.3f $up]
} -result {1 1 99.875 99.625}

test search-33 {a failing end with a held figure of -1 gives the passing end} -body {
    list [::suture::char::held_crossing [held_iteration 100 0.07] [held_iteration 99.5 -1] \
            $::suture::char::search_limits] \
        [::suture::char::held_crossing [held_iteration 99.5 0.07] [held_iteration 100 -1] \
            $::suture::char::search_limits]
} -result {100 99.5}

# HELD LOGS
# Deck logs of edfxtp_1 at (10 ps, 10 ps), one per case of each arc, and the edited copies of
# tests/cases/logs/README.md.
proc recipe_arc {cellname arcname} {
    set cell [::suture::recipe::load [::suture::recipe::path $::root $cellname]]
    dict merge [dict get $cell arcs $arcname] [list name $arcname]
}

proc first_point_result {name cellname arcname edge} {
    set path [file join $::logs $name]
    set grid {index_1 {1e-11} index_2 {1e-11}}
    list [catch {::suture::char::constraint_result $path [recipe_arc $cellname $arcname] $edge $grid} result] \
        [string map [list $path LOG] $result]
}

test search-34 {edfxtp_1 DE logs print a held figure on every iteration and replay by the held criterion} -body {
    set report {}
    foreach {arcname edge job} {setup_rising_DE fall setup_fall hold_rising_DE rise hold_rise} {
        set values {}
        foreach number {1 2} {
            set name edfxtp_1_DE_${job}_case$number.log
            set point [logged_point $name]
            set held [lmap iteration [dict get $point iterations] {dict exists $iteration held}]
            lassign [first_point_result $name sky130_fd_sc_hd__edfxtp_1 $arcname $edge] code result
            set value [lindex [dict get $result values] 0 0]
            set bracket [dict get [lindex [dict get $result points] 0] bracket]
            lappend report [list $name [dict get $point criterion] [lsort -unique $held] [llength $held] $code \
                $value [written_inside $value $bracket]]
            lappend values $value
        }
        lappend report [::suture::char::worst_case $values]
    }
    join $report \n
} -result {edfxtp_1_DE_setup_fall_case1.log held 1 13 0 2.00104e-10 1
edfxtp_1_DE_setup_fall_case2.log held 1 13 0 1.71924e-10 1
2.00104e-10
edfxtp_1_DE_hold_rise_case1.log held 1 13 0 -1.20033e-10 1
edfxtp_1_DE_hold_rise_case2.log held 1 13 0 -2.47218e-10 1
-1.20033e-10}

test search-35 {a held log is refused for the data edge that the recipe judges by pushout} -body {
    first_point_result edfxtp_1_DE_setup_fall_case1.log sky130_fd_sc_hd__edfxtp_1 setup_rising_DE rise
} -result {1 {LOG: point 0 0 is judged by the held criterion, and arc setup_rising_DE rise names pushout}}

# The last iteration, at 200.176 ps, closes the bracket. With a held figure of 0.0999 it passes
# and the value is 200.176 + (199.453 - 200.176) * (0.10 - 0.0999) / (1.0015 - 0.0999) = 200.1759 ps.
# With 0.1001 it fails, the bracket closes above it, and the value is
# 200.898 + (200.176 - 200.898) * (0.10 - 0.000952246) / (0.1001 - 0.000952246) = 200.1767 ps.
test search-36 {a final held figure of 0.0999 replays as a pass and 0.1001 as a fail, as printed} -body {
    set report {}
    foreach {name side} {edfxtp_1_DE_setup_fall_inside.log pass edfxtp_1_DE_setup_fall_outside.log fail} {
        set search [::suture::char::replay_search [logged_point $name]]
        set decisive [dict get $search $side]
        lappend report [list [dict get $decisive offset_ps] [dict get $decisive held] [dict get $decisive verdict] \
            [format %.6g [dict get $search low]] [format %.6g [dict get $search high]] \
            [format %.4f [dict get $search value]] \
            [lindex [first_point_result $name sky130_fd_sc_hd__edfxtp_1 setup_rising_DE fall] 0]]
    }
    set report
} -result {{200.176 0.0999 1 199.453 200.176 200.1759 0} {200.176 0.1001 0 200.176 200.898 200.1767 0}}

test search-37 {a printed verdict that its held figure contradicts is refused} -body {
    first_point_result edfxtp_1_DE_setup_fall_disagree.log sky130_fd_sc_hd__edfxtp_1 setup_rising_DE fall
} -result {1 {LOG: point 0 0: iteration 12 prints verdict 1, its figures give 0}}

# SDFXTP_1 HOLD D FALL
# A bracket one ramp wide passed at both ends at this point (DR1 in doc/design_review.rst). The
# full bracket of the half period straddles, and an earlier probe passed at -60 ps and failed
# from -90 ps.
test search-38 {sdfxtp_1 hold D fall at (10 ps, 10 ps) straddles its first bracket and lands between -90 and -60 ps} -body {
    set point [logged_point sdfxtp_1_D_hold_fall_10ps.log]
    set ends [lmap iteration [lrange [dict get $point iterations] 0 1] {
        list [dict get $iteration offset_ps] [dict get $iteration verdict]
    }]
    lassign [first_point_result sdfxtp_1_D_hold_fall_10ps.log sky130_fd_sc_hd__sdfxtp_1 hold_rising_D fall] \
        code result
    set value [lindex [dict get $result values] 0 0]
    list $ends $code [expr {$value > -90e-12 && $value < -60e-12}]
} -result {{{-490 0} {490 1}} 0 1}

# LATCH CRITERION
# Setup of a latch is judged by the pushout of its D to Q delay, hold by the held figure.
test search-40 {for setup_falling a D to Q delay of 1.0999 times the reference passes and 1.1001 fails} -body {
    lmap capture {109.99 110.01} {
        ::suture::char::latch_verdict [iteration 0 100 $capture] $::suture::char::search_limits setup_falling
    }
} -result {1 0}

test search-41 {for hold_falling a held figure of 0.0999 passes, and 0.1001 and -1 fail} -body {
    lmap figure {0.0999 0.1001 -1} {
        ::suture::char::latch_verdict [held_iteration 0 $figure] $::suture::char::search_limits hold_falling
    }
} -result {1 0 0}

test search-42 {the latch criterion takes pushout for setup and held for hold, and refuses another type} -body {
    list [::suture::char::verdict_rule latch setup_falling] [::suture::char::verdict_rule latch hold_falling] \
        [::suture::char::verdict_rule latch setup_rising] [::suture::char::verdict_rule latch hold_rising] \
        [catch {::suture::char::verdict_rule latch recovery_falling} message] $message \
        [catch {::suture::char::latch_verdict [iteration 0 100 105] $::suture::char::search_limits combinational} message] \
        $message
} -result {pushout held pushout held 1 {the latch criterion has no rule for recovery_falling} 1 {the latch criterion has no rule for combinational}}

# LATCH LOGS
# Deck logs of dlxtp_1 at (10 ps, 10 ps), one per data edge of each arc, and the edited copies of
# tests/cases/logs/README.md.
test search-43 {dlxtp_1 D logs replay by the latch criterion, with held figures on the hold logs only, inside their final brackets} -body {
    set report {}
    foreach {arcname edge name} {
        setup_falling_D rise dlxtp_1_D_setup_rise.log  setup_falling_D fall dlxtp_1_D_setup_fall.log
        hold_falling_D rise dlxtp_1_D_hold_rise.log  hold_falling_D fall dlxtp_1_D_hold_fall.log
    } {
        set point [logged_point $name]
        set held [lmap iteration [dict get $point iterations] {dict exists $iteration held}]
        lassign [first_point_result $name sky130_fd_sc_hd__dlxtp_1 $arcname $edge] code result
        set value [lindex [dict get $result values] 0 0]
        set bracket [dict get [lindex [dict get $result points] 0] bracket]
        lappend report [list $name [dict get $point criterion] [lsort -unique $held] [llength $held] $code \
            $value [written_inside $value $bracket]]
    }
    join $report \n
} -result {dlxtp_1_D_setup_rise.log latch 0 12 0 1.88372e-10 1
dlxtp_1_D_setup_fall.log latch 0 12 0 3.76293e-11 1
dlxtp_1_D_hold_rise.log latch 1 12 0 -1.79859e-10 1
dlxtp_1_D_hold_fall.log latch 1 12 0 -2.39475e-11 1}

# Setup rise closes on iteration 11, a pass at 188.506 ps against a reference of 292.385 ps.
# With a delay of 321.594 ps (ratio 1.099899) it passes, and the value is
# 188.506 + (187.559 - 188.506) * (1.10 - 1.099899) / (1.115779 - 1.099899) = 188.5000 ps.
# With 321.653 ps (ratio 1.100101) it fails, the bracket closes above it, and the value is
# 189.453 + (188.506 - 189.453) * (1.10 - 1.082764) / (1.100101 - 1.082764) = 188.5115 ps.
# Hold rise closes on iteration 11, a pass at -179.584 ps. With a held figure of 0.0999 the value
# is -179.584 + (-180.504 + 179.584) * (0.10 - 0.0999) / (0.16428 - 0.0999) = -179.5854 ps, and
# with 0.1001 it is -178.664 + (-179.584 + 178.664) * (0.10 - 0.0544234) / (0.1001 - 0.0544234)
# = -179.5820 ps.
test search-44 {the decisive setup delay and hold figure just inside the limit replay as passes and just outside as fails, as printed} -body {
    set report {}
    foreach {name arcname edge side figure} {
        dlxtp_1_D_setup_rise_inside.log setup_falling_D rise pass capture_ps
        dlxtp_1_D_setup_rise_outside.log setup_falling_D rise fail capture_ps
        dlxtp_1_D_hold_rise_inside.log hold_falling_D rise pass held
        dlxtp_1_D_hold_rise_outside.log hold_falling_D rise fail held
    } {
        set point [dict merge [logged_point $name] \
            [list rule [::suture::char::verdict_rule latch [dict get [recipe_arc sky130_fd_sc_hd__dlxtp_1 $arcname] type]]]]
        set search [::suture::char::replay_search $point]
        set decisive [dict get $search $side]
        lappend report [list [dict get $decisive offset_ps] [dict get $decisive $figure] [dict get $decisive verdict] \
            [format %.6g [dict get $search low]] [format %.6g [dict get $search high]] \
            [format %.4f [dict get $search value]] \
            [lindex [first_point_result $name sky130_fd_sc_hd__dlxtp_1 $arcname $edge] 0]]
    }
    join $report \n
} -result {188.506 321.594 1 187.559 188.506 188.5000 0
188.506 321.653 0 188.506 189.453 188.5115 0
-179.584 0.0999 1 -180.504 -179.584 -179.5854 0
-179.584 0.1001 0 -179.584 -178.664 -179.5820 0}

test search-45 {a printed verdict that its D to Q delay contradicts is refused} -body {
    first_point_result dlxtp_1_D_setup_rise_disagree.log sky130_fd_sc_hd__dlxtp_1 setup_falling_D rise
} -result {1 {LOG: point 0 0: iteration 11 prints verdict 1, its figures give 0}}

# SEEDED SEARCH
# Canned logs of tests/cases/logs/README.md. A seeded point starts 32 ps on each side of its
# seed, doubles toward its failing side at most twice and then falls back to the full bracket.
proc search_summary {search} {
    list [dict get $search seed] [dict get $search iterations] [dict get $search doublings] \
        [dict get $search fallback] [dict get $search low] [dict get $search high]
}

proc setup_arc {} {
    dict create name setup_rising_D type setup_rising related CLK pin D criterion {rise pushout fall pushout}
}

proc table_case {name {seeds {}}} {
    set grid {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9}}
    if {[string match seed_straddle* $name]} {
        set grid {index_1 {1e-11} index_2 {1e-11}}
    }
    set path [file join $::logs $name]
    list [catch {::suture::char::constraint_result $path [setup_arc] rise $grid $seeds} result] \
        [string map [list $path LOG] $result]
}

test search-17 {a seeded bracket that straddles lands in 8 transients} -body {
    lassign [replay_case seed_straddle.log] code search
    list $code [search_summary $search] [format %.3f [dict get $search value]]
} -result {0 {80 8 0 0 73.0 74.0} 73.420}

test search-18 {a seed that doubles twice falls back and lands within 21 transients at a half period of 9780 ps} -body {
    set point [logged_point seed_fallback.log]
    set search [::suture::char::replay_search $point]
    set offsets [lmap iteration [lrange [dict get $point iterations] 0 5] {dict get $iteration offset_ps}]
    list [dict get $point half_ps] $offsets [search_summary $search] [expr {[dict get $search iterations] <= 21}]
} -result {9780 {968 1032 904 776 -9780 9780} {1000 21 2 1 149.827880859375 150.4248046875} 1}

test search-19 {a third doubling is refused, where the rule falls back to the full bracket} -body {
    replay_case seed_third_doubling.log
} -result {1 {iteration 4 ran at -80 ps where the search gives -9780 ps}}

test search-20 {a printed doubling count or fallback flag that the replay does not give is refused} -body {
    set point [logged_point seed_fallback.log]
    dict set point bracket fallback 0
    list [catch {::suture::char::replay_search $point} message] $message
} -match glob -result {1 {printed bracket * differs from the replayed one (* doublings 2 fallback 1)}}

test search-21 {a seed outside the full bracket falls back at once} -body {
    set point [logged_point setup_point.log]
    dict set point seed_ps 600
    dict set point bracket fallback 1
    search_summary [::suture::char::replay_search $point]
} -result {600 12 0 1 72.734375 73.69140625}

test search-22 {the first point without a seed uses the full bracket; one that used a seeded bracket is refused} -body {
    set full [search_summary [::suture::char::replay_search [logged_point setup_point.log]]]
    set point [logged_point seed_straddle.log]
    dict set point seed_ps 1e30
    list $full [catch {::suture::char::replay_search $point} message] $message \
        [table_case seed_straddle.log]
} -result {{{} 12 0 0 72.734375 73.69140625} 1 {iteration 0 ran at 48 ps where the search gives -490 ps} {1 {LOG: point 0 0 prints seed 80 ps, and the neighbour rule gives none}}}

test search-23 {a given seed must be the one passed in} -body {
    lassign [table_case seed_straddle.log {{80e-12}}] code result
    list $code [dict get [lindex [dict get $result points] 0] seed] [table_case seed_straddle.log {{81e-12}}] \
        [table_case seed_straddle.log {{{}}}]
} -result {0 8e-11 {1 {LOG: point 0 0 prints seed 80 ps, and its given seed is 81.0 ps}} {1 {LOG: point 0 0 prints seed 80 ps, and the neighbour rule gives none}}}

# Along index_2 {10, 500, 1500} ps the slope of the two row neighbours is carried on by
# (1500 - 500) / (500 - 10) = 100/49: from 70 then 80 ps the seed is 80 + 10 * 100/49 = 100.408 ps,
# and from 80 then 70 ps it is 70 - 10 * 100/49 = 49.592 ps. Along index_1 the same.
test search-24 {unequal neighbour values in both orders give the slope-shifted seed} -body {
    set slews {1e-11 5e-10 1.5e-9}
    set seeds {}
    foreach values [list {{0 0} 70 {0 1} 80} {{0 0} 80 {0 1} 70}] {
        lappend seeds [::suture::char::neighbour_seed $values $slews $slews 0 2]
    }
    foreach values [list {{0 0} 70 {1 0} 80} {{0 0} 80 {1 0} 70}] {
        lappend seeds [::suture::char::neighbour_seed $values $slews $slews 2 0]
    }
    set expected [list [expr {80 + 10 * 100 / 49.0}] [expr {70 - 10 * 100 / 49.0}]]
    lappend expected {*}$expected
    set misses {}
    foreach rule $seeds value $expected {
        if {abs([dict get $rule seed] - $value) > 1e-9} {
            lappend misses "[dict get $rule seed] for $value"
        }
    }
    set weights [lmap {key weight} [dict get [lindex $seeds 0] terms] {list $key [format %.4f $weight]}]
    list $misses $weights \
        [::suture::char::neighbour_seed {{0 0} 70} $slews $slews 0 1] \
        [::suture::char::neighbour_seed {{0 0} 70} $slews $slews 1 0] \
        [::suture::char::neighbour_seed {} $slews $slews 0 0]
} -result {{} {{{0 1} 3.0408} {{0 0} -2.0408}} {seed 70.0 terms {{0 0} 1.0}} {seed 70.0 terms {{0 0} 1.0}} {}}

# seed_table.log is a 3 by 3 setup table whose boundaries rise along each row and fall down
# each column, so it carries slopes of both signs; only point (0, 0) has no seed.
test search-25 {a table whose points print the neighbour rule's seeds is accepted} -body {
    lassign [table_case seed_table.log] code result
    set report {}
    foreach point [dict get $result points] {
        lappend report [list [dict get $point i] [dict get $point j] [expr {[dict get $point seed] eq {} ? {} :
            [format %.4g [expr {[dict get $point seed] * 1e12}]]}] [dict get $point iterations] \
            [dict get $point doublings] [dict get $point fallback]]
    }
    list $code $report
} -result {0 {{0 0 {} 12 0 0} {0 1 68.43 12 2 0} {0 2 437.9 12 2 0} {1 0 68.43 10 1 0} {1 1 -12.07 12 2 0} {1 2 320.9 12 2 0} {2 0 -176.4 12 2 0} {2 1 -52.86 12 2 0} {2 2 264.9 12 2 0}}}

test search-26 {a printed seed that differs from the neighbour rule is refused} -body {
    table_case seed_table_wrong.log
} -result {1 {LOG: point 2 0 prints seed -12.0723 ps, and the neighbour rule gives seed -176.35808443877545 ps}}

test search-27 {the replay and the deck take the same seed limits} -body {
    set deck $::suture::spice::settings
    set replay $::suture::char::search_limits
    list [expr {[dict get $deck seed_width] * 1e12 == [dict get $replay seed_width_ps]}] \
        [expr {[dict get $deck max_doublings] == [dict get $replay max_doublings]}]
} -result {1 1}

# SEED ROUNDING
# Point 2 1 of a dfxtp_1 hold fall deck (make lib of 2026-12-20): its seed, 173.14888 ps in the
# deck, prints as 173.149, so the small offsets of its bisection lie 1.2e-4 ps from those that
# the printed seed gives.
proc rounded_seed_point {{stray 0.0}} {
    set iterations {}
    foreach {offset capture verdict} {
        141.149 531.567 1  205.149 528.927 1  77.1489 536.677 1  -50.8511 -1 0
        77.1489 536.677 1  13.1489 553.757 1  -18.8511 584.397 0  -2.85112 563.887 1
        -10.8511 572.067 1  -14.8511 577.777 1  -16.8511 581.017 0  -15.8511 579.097 1
    } {
        set excursion [expr {$capture < 0 ? 1 : 0.09}]
        lappend iterations [dict merge [iteration $offset 527.247 $capture $excursion] [list verdict $verdict]]
    }
    lset iterations 7 [dict replace [lindex $iterations 7] offset_ps [expr {-2.85112 + $stray}]]
    return [dict create half_ps 6480 seed_ps 173.149 iterations $iterations \
        bracket {low_ps -16.8511 high_ps -15.8511 iterations 12 widenings 0 doublings 2 fallback 0}]
}

test search-28 {offsets that stray from the printed seed's by its rounding replay} -body {
    dict get [::suture::char::replay_search [rounded_seed_point]] doublings
} -result 2

test search-29 {an offset ten times further off than the seed's rounding allows is caught} -body {
    ::suture::char::replay_search [rounded_seed_point 0.02]
} -returnCodes error -match glob -result {iteration 7 ran at -2.83112 ps where the search gives *}

# SECOND SIMULATION
# The written value at (10 ps, 10 ps) is simulated again with the sweep mode of the deck, 2 ps
# on either side of it. Larger offsets pass for setup and for hold. Both runs use a project
# root of their own under the test folder.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc scratch_root {{cellname sky130_fd_sc_hd__dfxtp_1}} {
    set scratch [file join $::work root]
    file mkdir $scratch
    foreach folder {cells corners decks} {
        if {![file exists [file join $scratch $folder]]} {
            file link -symbolic [file join $scratch $folder] [file join $::root $folder]
        }
    }
    extracted_netlist $scratch $cellname
    return $scratch
}

proc written_value {job} {
    set cellname sky130_fd_sc_hd__dfxtp_1
    set result [::suture::char::char_job [scratch_root] $cellname $job tt index_1 {1e-11} index_2 {1e-11}]
    set data [::suture::read_dict_file $result]
    if {[lindex [dict get $data index_1] 0] != 1e-11 || [lindex [dict get $data index_2] 0] != 1e-11} {
        error "$result: the first grid point is not (10 ps, 10 ps)"
    }
    return [lindex [dict get $data values] 0 0]
}

proc second_simulation {job offsets} {
    set cellname sky130_fd_sc_hd__dfxtp_1
    set cell [::suture::recipe::load [::suture::recipe::path $::root $cellname]]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    set text [::suture::spice::constraint_deck $::root $cell $arc $edge $corner \
        [extracted_netlist [scratch_root] $cellname] index_1 {1e-11} index_2 {1e-11} offsets $offsets]
    set log [::suture::spice::run_deck [file join $::work $job] $text]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    set verdicts {}
    foreach iteration [dict get $point iterations] offset $offsets {
        if {abs([dict get $iteration offset_ps] - $offset * 1e12) > 1e-3} {
            error "$log: ran at [dict get $iteration offset_ps] ps, asked for [expr {$offset * 1e12}] ps"
        }
        set verdict [::suture::char::pushout_verdict $iteration $::suture::char::search_limits]
        if {$verdict != [dict get $iteration verdict]} {
            error "$log: printed verdict [dict get $iteration verdict], its figures give $verdict"
        }
        lappend verdicts $verdict
    }
    return $verdicts
}

test search-15 {dfxtp_1 setup rise passes 2 ps above its written value and fails 2 ps below} -body {
    set value [written_value setup_rising_D_rise]
    second_simulation setup_rising_D_rise [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
} -result {1 0}

test search-16 {dfxtp_1 hold rise passes 2 ps above its written value and fails 2 ps below} -body {
    set value [written_value hold_rising_D_rise]
    second_simulation hold_rising_D_rise [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
} -result {1 0}

# An arc with several cases writes the worst of them, so an offset passes only where every
# case passes. The value is the one that make lib wrote into the refined view.
proc refined_value {cellname pin timing_type table} {
    set path [file join $::root liberty tt refined $cellname.lib]
    set data [::suture::sweep::liberty_table $path $cellname $pin CLK $timing_type $table]
    ::suture::liberty::table_lookup [dict get $data index_1] [dict get $data index_2] [dict get $data rows] \
        1e-11 1e-11
}

proc held_simulation {cellname job offsets} {
    set cell [::suture::recipe::load [::suture::recipe::path $::root $cellname]]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    set netlist [extracted_netlist [scratch_root $cellname] $cellname]
    set cases {}
    set number 0
    foreach side [::suture::recipe::arc_cases $arc] {
        incr number
        set text [::suture::spice::constraint_deck $::root $cell [dict replace $arc side $side] $edge $corner \
            $netlist index_1 {1e-11} index_2 {1e-11} offsets $offsets]
        set log [::suture::spice::run_deck [file join $::work $job case$number] $text]
        set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
        if {[dict get $point criterion] ne "held"} {
            error "$log: judged by the [dict get $point criterion] criterion, not held"
        }
        set verdicts {}
        foreach iteration [dict get $point iterations] offset $offsets {
            if {abs([dict get $iteration offset_ps] - $offset * 1e12) > 1e-3} {
                error "$log: ran at [dict get $iteration offset_ps] ps, asked for [expr {$offset * 1e12}] ps"
            }
            set verdict [::suture::char::held_verdict $iteration $::suture::char::search_limits]
            if {$verdict != [dict get $iteration verdict]} {
                error "$log: printed verdict [dict get $iteration verdict], its figures give $verdict"
            }
            lappend verdicts $verdict
        }
        lappend cases $verdicts
    }
    return $cases
}

test search-39 {edfxtp_1 setup DE fall passes 2 ps above its written value and fails 2 ps below, by the worse case} -body {
    set value [refined_value sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint]
    set cases [held_simulation sky130_fd_sc_hd__edfxtp_1 setup_rising_DE_fall \
        [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]]
    set decided [lmap first [lindex $cases 0] second [lindex $cases 1] {expr {$first && $second}}]
    list $decided $cases
} -result {{1 0} {{1 0} {1 1}}}

# The latch criterion judges the sweep too, by the rule of the arc's type. Signoff compares its
# values only roughly, so the written value is simulated again here. As for setup, the hold
# offset 2 ps smaller, with the data leaving earlier, fails.
# The sweep's table reader knows the flop timing types only, so the latch table is found with the
# Liberty reader itself.
proc latch_value {cellname pin related timing_type table} {
    set path [file join $::root liberty tt refined $cellname.lib]
    ::suture::edit::isolated {
        set library [::suture::sweep::load_library $path]
        set groups {}
        foreach cell [::suture::liberty::get_cells $library] {
            if {[lindex [::suture::liberty::get_arguments $cell] 0] ne $cellname} {
                continue
            }
            foreach object [::suture::liberty::get_pins $cell] {
                if {[lindex [::suture::liberty::get_arguments $object] 0] ne $pin} {
                    continue
                }
                foreach arc [::suture::liberty::get_timing_arcs $object] {
                    if {[::suture::liberty::get_attribute $arc timing_type] eq $timing_type
                            && [::suture::liberty::get_attribute $arc related_pin] eq $related} {
                        lappend groups {*}[::suture::liberty::get_groups $arc $table]
                    }
                }
            }
        }
        if {[llength $groups] != 1} {
            error "$path: [llength $groups] $table tables of $cellname $pin $related $timing_type"
        }
        set data [::suture::sweep::table_data [lindex $groups 0] [::suture::sweep::time_unit $library]]
    }
    ::suture::liberty::table_lookup [dict get $data index_1] [dict get $data index_2] [dict get $data rows] \
        1e-11 1e-11
}

proc latch_simulation {cellname job offsets} {
    set cell [::suture::recipe::load [::suture::recipe::path $::root $cellname]]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    set type [dict get $arc type]
    set text [::suture::spice::constraint_deck $::root $cell $arc $edge $corner \
        [extracted_netlist [scratch_root $cellname] $cellname] index_1 {1e-11} index_2 {1e-11} offsets $offsets]
    set log [::suture::spice::run_deck [file join $::work $job] $text]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    if {[dict get $point criterion] ne "latch"} {
        error "$log: judged by the [dict get $point criterion] criterion, not latch"
    }
    set verdicts {}
    foreach iteration [dict get $point iterations] offset $offsets {
        if {abs([dict get $iteration offset_ps] - $offset * 1e12) > 1e-3} {
            error "$log: ran at [dict get $iteration offset_ps] ps, asked for [expr {$offset * 1e12}] ps"
        }
        if {[dict exists $iteration held] != [string match hold_* $type]} {
            error "$log: a $type sweep [expr {[dict exists $iteration held] ? "prints" : "lacks"}] the held figure"
        }
        set verdict [::suture::char::latch_verdict $iteration $::suture::char::search_limits $type]
        if {$verdict != [dict get $iteration verdict]} {
            error "$log: printed verdict [dict get $iteration verdict], its figures give $verdict"
        }
        lappend verdicts $verdict
    }
    return $verdicts
}

test search-46 {dlxtp_1 setup D rise passes 2 ps above its written value and fails 2 ps below} -body {
    set value [latch_value sky130_fd_sc_hd__dlxtp_1 D GATE setup_falling rise_constraint]
    latch_simulation sky130_fd_sc_hd__dlxtp_1 setup_falling_D_rise [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
} -result {1 0}

test search-47 {dlxtp_1 hold D rise passes 2 ps above its written value and fails 2 ps below} -body {
    set value [latch_value sky130_fd_sc_hd__dlxtp_1 D GATE hold_falling rise_constraint]
    latch_simulation sky130_fd_sc_hd__dlxtp_1 hold_falling_D_rise [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
} -result {1 0}

cleanupTests
