package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set logs [file join $here cases logs]
set recipes [file join $here cases recipes]
set results [file join $here cases assemble tt sky130_fd_sc_hd__dlclkp_1]
set work [file join [temporaryDirectory] clock_gate_char]
set cellname sky130_fd_sc_hd__dlclkp_1
file delete -force $work
file mkdir $work
source [file join $here common.tcl]

proc gate_cell {} {
    ::suture::recipe::load [::suture::recipe::path $::root $::cellname]
}

proc gate_arc {arcname} {
    dict merge [dict get [gate_cell] arcs $arcname] [list name $arcname]
}

# GATED-CLOCK VERDICT
# The pulse at edge 4 is judged as a pushout of CLK to GCLK against the pulse of edge 2.
proc pulse {capture {excursion 0.05}} {
    dict create offset_ps 0 reference_ps 100 capture_ps $capture excursion $excursion
}

proc gated_clock_verdict {iteration {type setup_rising}} {
    ::suture::char::verdict [::suture::char::verdict_rule gated_clock $type] $iteration \
        $::suture::char::search_limits
}

# The value is written to six digits, so it is compared with the bracket ends written the same way.
proc inside {value bracket} {
    lassign [lmap end $bracket {format %.6g $end}] low high
    expr {$value >= $low && $value <= $high}
}

test clock_gate_char-1 {a CLK to GCLK delay of 1.0999 times the reference passes and 1.1001 fails} -body {
    list [lmap capture {109.99 110.01} {gated_clock_verdict [pulse $capture]}] \
        [lmap capture {109.99 110.01} {gated_clock_verdict [pulse $capture] hold_rising}]
} -result {{1 0} {1 0}}

test clock_gate_char-2 {a pulse whose excursion after reaching its rail is 0.5 or more fails} -body {
    lmap excursion {0.4999 0.5 0.9} {gated_clock_verdict [pulse 100 $excursion]}
} -result {1 0 0}

test clock_gate_char-3 {a missing GCLK measure fails} -body {
    list [gated_clock_verdict [pulse -1 1]] [gated_clock_verdict [pulse -1 0.05]]
} -result {0 0}

# DECK LOGS
# Logs of the four dlclkp_1 decks at (10 ps, 10 ps), and the edited copies of
# tests/cases/logs/README.md.
proc logged_point {name} {
    dict get [::suture::spice::read_constraint_log [file join $::logs $name]] {0 0}
}

proc first_point_result {name arcname edge} {
    set path [file join $::logs $name]
    set grid {index_1 {1e-11} index_2 {1e-11}}
    list [catch {::suture::char::constraint_result $path [gate_arc $arcname] $edge $grid} result] \
        [string map [list $path LOG] $result]
}

# Hold fall ends on a pulse that fails by its excursion, so its value is the passing offset as
# the log prints it.
test clock_gate_char-4 {dlclkp_1 GATE logs replay by the recipe's criterion of each edge, held figures on the held logs only, inside their final brackets} -body {
    set report {}
    foreach {arcname edge name} {
        setup_rising_GATE rise dlclkp_1_GATE_setup_rise.log  setup_rising_GATE fall dlclkp_1_GATE_setup_fall.log
        hold_rising_GATE rise dlclkp_1_GATE_hold_rise.log  hold_rising_GATE fall dlclkp_1_GATE_hold_fall.log
    } {
        set point [logged_point $name]
        set held [lmap iteration [dict get $point iterations] {dict exists $iteration held}]
        lassign [first_point_result $name $arcname $edge] code result
        set value [lindex [dict get $result values] 0 0]
        set bracket [dict get [lindex [dict get $result points] 0] bracket]
        lappend report [list $name [dict get [gate_arc $arcname] criterion $edge] [dict get $point criterion] \
            [lsort -unique $held] [llength $held] $code \
            $value [inside $value $bracket]]
    }
    join $report \n
} -result {dlclkp_1_GATE_setup_rise.log gated_clock gated_clock 0 12 0 2.65461e-11 1
dlclkp_1_GATE_setup_fall.log held held 1 12 0 1.55718e-10 1
dlclkp_1_GATE_hold_rise.log held held 1 12 0 -1.22696e-12 1
dlclkp_1_GATE_hold_fall.log gated_clock gated_clock 0 12 0 -1.30078e-10 1}

test clock_gate_char-5 {a gated-clock log is refused for the data edge that the recipe judges by the held criterion} -body {
    first_point_result dlclkp_1_GATE_setup_rise.log setup_rising_GATE fall
} -result {1 {LOG: point 0 0 is judged by the gated_clock criterion, and arc setup_rising_GATE fall names held}}

# Setup rise closes on iteration 11 at 26.3672 ps against a reference of 90.9851 ps. With a delay
# of 100.074 ps (ratio 1.099894) it passes, and the value is
# 26.3672 + (25.7812 - 26.3672) * (1.10 - 1.099894) / (1.105972 - 1.099894) = 26.3570 ps.
# With 100.093 ps (ratio 1.100103) it fails, and the value is
# 26.9531 + (26.3672 - 26.9531) * (1.10 - 1.096839) / (1.100103 - 1.096839) = 26.3857 ps.
# Setup fall closes on iteration 11 at 155.273 ps. With a held figure of 0.0999 the value is
# 155.273 + (154.688 - 155.273) * (0.10 - 0.0999) / (0.128603 - 0.0999) = 155.2710 ps, and with
# 0.1001 it is 155.859 + (155.273 - 155.859) * (0.10 - 0.0963969) / (0.1001 - 0.0963969) = 155.2888 ps.
test clock_gate_char-6 {the decisive GCLK delay and held figure just inside the limit replay as passes and just outside as fails, as printed} -body {
    set report {}
    foreach {name edge side figure} {
        dlclkp_1_GATE_setup_rise_inside.log rise pass capture_ps
        dlclkp_1_GATE_setup_rise_outside.log rise fail capture_ps
        dlclkp_1_GATE_setup_fall_inside.log fall pass held
        dlclkp_1_GATE_setup_fall_outside.log fall fail held
    } {
        set arc [gate_arc setup_rising_GATE]
        set rule [::suture::char::verdict_rule [dict get $arc criterion $edge] [dict get $arc type]]
        set search [::suture::char::replay_search [dict merge [logged_point $name] [list rule $rule]]]
        set decisive [dict get $search $side]
        lappend report [list $rule [dict get $decisive offset_ps] [dict get $decisive $figure] \
            [dict get $decisive verdict] [format %.6g [dict get $search low]] [format %.6g [dict get $search high]] \
            [format %.4f [dict get $search value]] [lindex [first_point_result $name setup_rising_GATE $edge] 0]]
    }
    join $report \n
} -result {pushout 26.3672 100.074 1 25.7812 26.3672 26.3570 0
pushout 26.3672 100.093 0 26.3672 26.9531 26.3857 0
held 155.273 0.0999 1 154.688 155.273 155.2710 0
held 155.273 0.1001 0 155.273 155.859 155.2888 0}

# RECIPE
test clock_gate_char-7 {a clock gate without -enable is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $recipes clock_gate_no_enable.tcl]
} -returnCodes error -match glob -result {*clock_gate_no_enable.tcl:5: clock gate: -enable is missing}

test clock_gate_char-8 {a clock gate of a type other than latch_posedge is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $recipes clock_gate_negedge.tcl]
} -returnCodes error -match glob -result {*clock_gate_negedge.tcl:5: clock gate: type latch_negedge is not built, only latch_posedge}

test clock_gate_char-9 {the plan takes the recipe's criterion of each edge, with GATE high at edges 1 to 3} -body {
    set cell [gate_cell]
    set report {}
    foreach {arcname edge} {setup_rising_GATE rise setup_rising_GATE fall hold_rising_GATE rise hold_rising_GATE fall} {
        set plan [::suture::spice::clock_gate_plan $cell [gate_arc $arcname] $edge {}]
        lappend report [list $arcname $edge [dict get $plan criterion] [dict get $plan levels GATE]]
    }
    join $report \n
} -result {setup_rising_GATE rise gated_clock {1 1 1 0}
setup_rising_GATE fall held {1 1 1 1}
hold_rising_GATE rise held {1 1 1 0}
hold_rising_GATE fall gated_clock {1 1 1 1}}

test clock_gate_char-10 {the plan refuses a criterion that does not fit its table} -body {
    set arc [dict replace [gate_arc setup_rising_GATE] criterion {rise held fall held}]
    list [catch {::suture::spice::clock_gate_plan [gate_cell] $arc rise {}} message] $message \
        [catch {::suture::spice::clock_gate_plan [gate_cell] $arc fall {}}]
} -result {1 {sky130_fd_sc_hd__dlclkp_1 arc setup_rising_GATE rise: the gated_clock criterion judges this table, not held} 0}

# WRITTEN CELL
# The result files of tests/cases/assemble/README.md, assembled and read back with our own reader.
proc written_cell {} {
    set path [file join $::work $::cellname.lib]
    if {![file exists $path]} {
        set corner [::suture::corner::load $::root tt]
        set area [::suture::liberty::lef_area [::suture::liberty::kit_lef sky130_fd_sc_hd $::cellname] $::cellname]
        set built [::suture::char::assemble_cell [gate_cell] $corner $::results $area]
        ::suture::char::write_library $path suture_test $corner [list [dict get $built text]] \
            [dict get $built templates] -comment "Generated by suture-lib (make lib); do not edit."
    }
    return $path
}

proc pin_attributes {cell pin names} {
    set object [lindex [::suture::liberty::get_pins $cell $pin] 0]
    lmap name $names {
        expr {[::suture::liberty::has_attribute $object $name] ? [::suture::liberty::get_attribute $object $name] : "-"}
    }
}

test clock_gate_char-11 {the written dlclkp_1 carries the gating attributes, the internal pin M0 and its statetable} -body {
    set library [::suture::liberty::read_library [written_cell] -name clock_gate_char]
    try {
        set cell [lindex [::suture::liberty::get_cells $library $cellname] 0]
        set table [lindex [::suture::liberty::get_groups $cell statetable] 0]
        set gating {clock_gate_clock_pin clock_gate_enable_pin clock_gate_out_pin state_function}
        list [::suture::liberty::get_attribute $cell clock_gating_integrated_cell] \
            [pin_attributes $cell CLK $gating] [pin_attributes $cell GATE $gating] \
            [pin_attributes $cell GCLK $gating] [pin_attributes $cell M0 {direction internal_node}] \
            [::suture::liberty::get_arguments $table] [::suture::liberty::get_attribute $table table]
    } finally {
        ::suture::liberty::remove_library $library
    }
} -result {latch_posedge {true - - -} {- true - -} {- - true CLK&M0} {internal M0} {{CLK GATE} M0} {L L : - : L,L H : - : H,H - : - : N}}

test clock_gate_char-12 {the written dlclkp_1 holds the CLK to GCLK arc and the GATE setup and hold tables against CLK} -body {
    set library [::suture::liberty::read_library [written_cell] -name clock_gate_char]
    try {
        set cell [lindex [::suture::liberty::get_cells $library $cellname] 0]
        set report {}
        foreach {pin type} {GCLK combinational GATE setup_rising GATE hold_rising} {
            set object [lindex [::suture::liberty::get_pins $cell $pin] 0]
            foreach arc [::suture::liberty::get_timing_arcs $object -type $type -related_pin CLK] {
                set tables [lmap table {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                    if {[llength [::suture::liberty::get_groups $arc $table]] == 0} continue
                    set table
                }]
                lappend report [list $pin $type $tables]
            }
        }
        join $report \n
    } finally {
        ::suture::liberty::remove_library $library
    }
} -result {GCLK combinational {cell_rise cell_fall rise_transition fall_transition}
GATE setup_rising {rise_constraint fall_constraint}
GATE hold_rising {rise_constraint fall_constraint}}

# A missing sta fails the test rather than pass it.
proc opensta_read {path} {
    set sta [auto_execok sta]
    if {$sta eq {}} {
        error "sta is not on PATH"
    }
    set script [file join $::work sta_[file rootname [file tail $path]].tcl]
    set channel [open $script w]
    puts $channel [list read_liberty $path]
    puts $channel {puts "cells: [lsort [lmap cell [get_lib_cells */*] {get_name $cell}]]"}
    close $channel
    if {[catch {exec {*}$sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "OpenSTA on $path: $line"
    }
    return $output
}

test clock_gate_char-13 {OpenSTA reads the written dlclkp_1 without a warning} -body {
    regexp -line {^cells: (.*)$} [opensta_read [written_cell]] -> cells
    set cells
} -result sky130_fd_sc_hd__dlclkp_1

# SECOND SIMULATION
# Signoff compares the gated-clock tables only roughly, so the written setup rise value at
# (10 ps, 10 ps) is simulated again with fixed offsets 2 ps on either side of it. A larger
# setup offset, with GATE rising earlier, passes.
proc refined_value {pin timing_type table} {
    set path [file join $::root liberty tt refined $::cellname.lib]
    set data [::suture::sweep::liberty_table $path $::cellname $pin CLK $timing_type $table]
    ::suture::liberty::table_lookup [dict get $data index_1] [dict get $data index_2] [dict get $data rows] \
        1e-11 1e-11
}

proc gated_clock_simulation {job offsets} {
    set cell [gate_cell]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [gate_arc $arcname]
    set scratch [file join $::work root]
    set text [::suture::spice::constraint_deck $::root $cell $arc $edge $corner \
        [extracted_netlist $scratch $::cellname] index_1 {1e-11} index_2 {1e-11} offsets $offsets]
    set log [::suture::spice::run_deck [file join $::work $job] $text]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    if {[dict get $point criterion] ne "gated_clock"} {
        error "$log: judged by the [dict get $point criterion] criterion, not gated_clock"
    }
    set verdicts {}
    foreach iteration [dict get $point iterations] offset $offsets {
        if {abs([dict get $iteration offset_ps] - $offset * 1e12) > 1e-3} {
            error "$log: ran at [dict get $iteration offset_ps] ps, asked for [expr {$offset * 1e12}] ps"
        }
        set verdict [gated_clock_verdict $iteration [dict get $arc type]]
        if {$verdict != [dict get $iteration verdict]} {
            error "$log: printed verdict [dict get $iteration verdict], its figures give $verdict"
        }
        lappend verdicts $verdict
    }
    return $verdicts
}

test clock_gate_char-14 {dlclkp_1 setup GATE rise passes 2 ps above its written value and fails 2 ps below} -body {
    set value [refined_value GATE setup_rising rise_constraint]
    gated_clock_simulation setup_rising_GATE_rise [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
} -result {1 0}

cleanupTests
