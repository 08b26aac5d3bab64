package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases behaviour]
set work [file join [temporaryDirectory] behaviour]
file delete -force $work
file mkdir $work

# BEHAVIOURAL FLIP-FLOP
# Q follows the clock's 50% point by T0 * (1 + k * (1/x - 1/W)) for a data-to-clock separation
# x below W, and by T0 beyond it, with T0 = 100 ps and W = 50 ps. A data edge at or after the
# clock edge is not captured. k = 0.1 / (1/2 ps - 1/50 ps) = 0.2083 ps puts the ratio to the
# reference at exactly 1.10 for x = 2.0 ps, so the 10% pushout setup boundary is +2.0 ps.
set t0 100.0
set window 50.0
set boundary 2.0
set k [expr {0.1 / (1 / $boundary - 1 / $window)}]

proc expected_capture {x} {
    if {$x >= $::window} {
        return $::t0
    }
    expr {$::t0 * (1 + $::k * (1.0 / $x - 1.0 / $::window))}
}

proc behaviour_search {} {
    set corner [dict replace [::suture::corner::load $::root tt] models ""]
    set cell [::suture::recipe::load [file join $::cases suture_behaviour_dff.tcl]]
    set arc [dict merge [dict get $cell arcs setup_rising_D] {name setup_rising_D}]
    set text [::suture::spice::constraint_deck $::root $cell $arc rise $corner \
        [file join $::cases suture_behaviour_dff.spice] index_1 {1e-11} index_2 {1e-11}]
    set log [::suture::spice::run_deck [file join $::work setup] $text]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    return [list $point [::suture::char::replay_search $point]]
}

set searched [catch {behaviour_search} outcome]
if {$searched == 0} {
    lassign $outcome point search
}

proc require_search {} {
    if {$::searched} {
        error "the behavioural search did not run: $::outcome"
    }
}

test behaviour-1 {the search lands within 0.2 ps of the +2.0 ps boundary} -body {
    require_search
    set value [dict get $search value]
    expr {abs($value - $boundary) <= 0.2 ? "within" : "$value ps"}
} -result within

test behaviour-2 {the final bracket holds the boundary and is at most 1 ps wide} -body {
    require_search
    set low [dict get $search low]
    set high [dict get $search high]
    list [expr {$low < $boundary && $boundary < $high}] [expr {$high - $low <= 1.0}] \
        [dict get $search widenings]
} -result {1 1 0}

test behaviour-3 {the written value is interpolated between two measured captures} -body {
    require_search
    set pass [dict get $search pass]
    set fail [dict get $search fail]
    list [expr {[dict get $fail capture_ps] > 0}] \
        [expr {[dict get $search value] != [dict get $pass offset_ps]}]
} -result {1 1}

test behaviour-4 {every capture follows the delay law within 0.1 ps} -body {
    require_search
    set misses {}
    set checked 0
    foreach iteration [dict get $point iterations] {
        set x [dict get $iteration offset_ps]
        set capture [dict get $iteration capture_ps]
        if {$x <= 0} {
            if {$capture >= 0} {
                lappend misses "$x ps captured"
            }
            continue
        }
        incr checked
        if {abs($capture - [expected_capture $x]) > 0.1} {
            lappend misses "$x ps gives $capture ps, the law [expected_capture $x] ps"
        }
    }
    list $checked $misses [expr {abs([dict get [lindex [dict get $point iterations] 0] reference_ps] - $t0) < 0.05}]
} -result {9 {} 1}

# SEEDED SEARCH
# The boundary does not depend on the slews, so along a row of data slews each point after the
# first is seeded by its neighbours and its 64 ps bracket straddles at once. Given seeds far
# above the boundary double toward it, or fall back at once when they lie beyond the half period.
proc behaviour_table {name index_2 {seeds {}}} {
    set corner [dict replace [::suture::corner::load $::root tt] models ""]
    set cell [::suture::recipe::load [file join $::cases suture_behaviour_dff.tcl]]
    set arc [dict merge [dict get $cell arcs setup_rising_D] {name setup_rising_D}]
    set grid [list index_1 {1e-11} index_2 $index_2]
    set options $grid
    if {[llength $seeds] > 0} {
        lappend options seeds $seeds
    }
    set text [::suture::spice::constraint_deck $::root $cell $arc rise $corner \
        [file join $::cases suture_behaviour_dff.spice] {*}$options]
    set log [::suture::spice::run_deck [file join $::work $name] $text]
    return [::suture::char::constraint_result $log $arc rise $grid $seeds]
}

proc seeded_report {result} {
    set report {}
    foreach point [dict get $result points] {
        set value [expr {[dict get $point value] * 1e12}]
        lappend report [list [expr {abs($value - $::boundary) <= 0.2 ? "within" : "$value ps"}] \
            [expr {[dict get $point seed] ne {}}] [dict get $point iterations] \
            [dict get $point doublings] [dict get $point fallback]]
    }
    return $report
}

test behaviour-6 {neighbour seeds along a row straddle at once and land within 0.2 ps in 8 transients} -body {
    seeded_report [behaviour_table row {1e-11 2e-11 4e-11}]
} -result {{within 0 11 0 0} {within 1 8 0 0} {within 1 8 0 0}}

test behaviour-7 {a given seed 98 ps high doubles twice, and one beyond the half period falls back at once} -body {
    set result [behaviour_table given {1e-11 2e-11} {{100e-12 300e-12}}]
    list [seeded_report $result] [expr {[dict get [lindex [dict get $result points] 1] half] < 300e-12}]
} -result {{{within 1 12 2 0} {within 1 11 0 1}} 1}

# CLOCK TO Q
# With the data far from the clock, Q is a 20 ps linear ramp centred 100 ps after the clock's
# 50% point. From the ramp alone, the 50% delay is 100 ps, the 20% to 80% slew is
# 0.6 * 20 = 12 ps, and Q leaves its old rail by 0.1% of the swing at 100 - 10 + 0.02 = 90.02 ps.
proc behaviour_delay {} {
    set corner [dict replace [::suture::corner::load $::root tt] models ""]
    set cell [::suture::recipe::load [file join $::cases suture_behaviour_dff.tcl]]
    set arc [dict merge [dict get $cell arcs clk_q] {name clk_q}]
    set text [::suture::spice::delay_deck $::root $cell $arc $corner \
        [file join $::cases suture_behaviour_dff.spice] index_1 {1e-11} index_2 {1e-15}]
    set log [::suture::spice::run_deck [file join $::work delay] $text]
    return [dict get [::suture::spice::read_delay_log $log] points {0 0}]
}

test behaviour-5 {the delay deck measures delay, slew and contamination as the hand calculation gives} -body {
    set point [behaviour_delay]
    set misses {}
    foreach {figure expected} {cell_rise_ps 100.0 cell_fall_ps 100.0 rise_transition_ps 12.0
            fall_transition_ps 12.0 contamination_rise_ps 90.02 contamination_fall_ps 90.02} {
        if {abs([dict get $point $figure] - $expected) > 0.1} {
            lappend misses "$figure [dict get $point $figure] ps, calculated $expected ps"
        }
    }
    set misses
} -result {}

cleanupTests
