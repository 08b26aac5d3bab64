package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join [temporaryDirectory] reset_flop]
set cellname sky130_fd_sc_hd__dfrtp_4
file delete -force $work
file mkdir $work
source [file join $here common.tcl]

proc reset_cell {} {
    ::suture::recipe::load [::suture::recipe::path $::root $::cellname]
}

proc reset_arc {arcname} {
    dict merge [dict get [reset_cell] arcs $arcname] [list name $arcname]
}

# RECIPE
# Copies of the committed recipe with the clear arc's line edited.
proc edited_recipe {name old new} {
    set text [::suture::read_text [::suture::recipe::path $::root $::cellname] recipe]
    if {[string first $old $text] < 0} {
        error "the recipe has no \"$old\""
    }
    set path [file join $::work recipes $name.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $path
}

# The message names the recipe file and line before the arc's own words.
proc recipe_error {name old new} {
    set path [edited_recipe $name $old $new]
    set failed [catch {::suture::recipe::load $path} message]
    if {![regexp "^[string map {. \\.} $path]:\\d+: (.*)$" $message -> rest]} {
        return [list $failed "no file and line in: $message"]
    }
    list $failed $rest
}

test reset_flop-1 {the committed recipe has a clear arc with its falling tables only, measured with CLK low and high} -body {
    set arc [reset_arc reset_q]
    list [dict get $arc type] [dict get $arc related] [dict get $arc sense] \
        [::suture::recipe::delay_tables $arc] [::suture::recipe::delay_edges $arc] \
        [::suture::recipe::arc_cases $arc]
} -result {clear RESET_B positive_unate {cell_fall fall_transition} fall {{D 1 CLK 0} {D 1 CLK 1}}}

set committed_side {-side {D 1} -cases {{CLK 0} {CLK 1}}}

test reset_flop-2 {a clear arc measured at one clock level is refused, low or high} -body {
    list [recipe_error clock_low $committed_side {-side {CLK 0 D 1}}] \
        [recipe_error clock_high $committed_side {-side {D 1} -cases {{CLK 1} {CLK 1}}}]
} -result {{1 {arc reset_q: a clear arc has no when, so its cases need CLK low and CLK high, not only 0}} {1 {arc reset_q: a clear arc has no when, so its cases need CLK low and CLK high, not only 1}}}

test reset_flop-3 {side levels that load Q low are refused, in any case} -body {
    list [recipe_error data_low $committed_side {-side {D 0} -cases {{CLK 0} {CLK 1}}}] \
        [recipe_error data_low_high $committed_side {-side {} -cases {{CLK 0 D 1} {CLK 1 D 0}}}]
} -result {{1 {arc reset_q: the side levels load D = 0 in case 1, and the clear arc needs Q high first}} {1 {arc reset_q: the side levels load D = 0 in case 2, and the clear arc needs Q high first}}}

test reset_flop-3a {cases on a delay arc that is not a clear arc are refused, and so is a single case} -body {
    list [recipe_error clk_cases "-sense non_unate \\\n    -side {RESET_B 1}" \
        "-sense non_unate \\\n    -side {} -cases {{RESET_B 1} {RESET_B 1}}"] \
        [recipe_error one_case $committed_side {-side {D 1} -cases {{CLK 0}}}]
} -result {{1 {arc clk_q: -cases is for constraint and clear arcs}} {1 {arc reset_q: -cases needs two cases or more}}}

test reset_flop-4 {a clear arc of negative sense is refused} -body {
    recipe_error negative {-type clear -related RESET_B -pin Q -sense positive_unate} \
        {-type clear -related RESET_B -pin Q -sense negative_unate}
} -result {1 {arc reset_q: a clear arc is positive_unate, not negative_unate}}

test reset_flop-5 {a clear arc of a flop without -clear is refused} -body {
    recipe_error no_clear {-next_state D -clear !RESET_B} {-next_state D}
} -result {1 {arc reset_q: a clear arc needs a define_ff with -clear before it}}

test reset_flop-6 {a clear that the related pin does not assert alone is refused} -body {
    recipe_error other_pin {-clear !RESET_B} {-clear !D}
} -result {1 {arc reset_q: !D is not asserted by RESET_B falling alone in case 1}}

# CLEAR DECK
# The deck at the largest slew and load: the clock pulse ends before RESET_B starts to fall,
# RESET_B's PWL times rise, and Q is high before the clear, which the deck checks itself.
proc clear_deck_text {{level 0} args} {
    set corner [::suture::corner::load $::root tt]
    set netlist [extracted_netlist [file join $::work root] $::cellname]
    set arc [reset_arc reset_q]
    set arc [dict replace $arc side [dict merge [dict get $arc side] [dict create CLK $level]]]
    ::suture::spice::delay_deck $::root [reset_cell] $arc $corner $netlist \
        index_1 {1.5e-9} index_2 {5.51157e-13} {*}$args
}

# The times of one PWL source, with the deck's own parameter names given values.
proc pwl_times {text source values} {
    if {![regexp -line "^$source \\S+ 0 pwl\\(" $text]} {
        error "no PWL source $source"
    }
    regexp "\n$source \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> body
    set words [regexp -all -inline {'[^']*'|\S+} [string map {"\n+" " "} $body]]
    set times {}
    foreach {time level} $words {
        set expression [string trim $time ']
        foreach {name value} $values {
            set expression [regsub -all "\\m$name\\M" $expression $value]
        }
        lappend times [expr $expression]
    }
    return $times
}

proc clear_run {name text} {
    set log [::suture::spice::run_deck [file join $::work $name] $text]
    list $log [::suture::spice::read_delay_log $log {cell_fall fall_transition}]
}

test reset_flop-7 {at (1.5 ns, 551 fF) RESET_B falls after the clock pulse, in PWL order, from Q high} -body {
    set text [clear_deck_text]
    lassign [clear_run largest $text] log data
    set header [dict get [::suture::corner::load $::root tt] header]
    set half [expr {[dict get $data rows 0 half_ps] * 1e-12}]
    set ramp_related [::suture::liberty::full_ramp $header 1.5e-9]
    set ramp_clock [::suture::liberty::full_ramp $header 1e-11]
    set t1 [expr {$ramp_clock / 2 + 10e-12}]
    set values [list t2 ($t1+2*$half) t1 $t1 half $half ramp_related $ramp_related ramp_clock $ramp_clock]
    set related [pwl_times $text Vrelated $values]
    set clock [pwl_times $text Vclock $values]
    set ordered [expr {$related eq [lsort -real $related] && [llength [lsort -unique $related]] == 3}]
    set clock_low [expr {[lindex $clock end] < [lindex $related 1]}]
    set point [dict get $data points {0 0}]
    list [llength $related] $ordered $clock_low [expr {[dict get $point cell_fall_ps] > 0}] \
        [regexp -line {^Vside_d d 0 1.8$} $text]
} -result {3 1 1 1 1}

test reset_flop-7a {with CLK high at the clear, the clock rises again a quarter period before RESET_B falls} -body {
    set text [clear_deck_text 1]
    set values [list t2 10 t1 0 half 5 ramp_related 2 ramp_clock 0.01]
    set clock [pwl_times $text Vclock $values]
    set related [pwl_times $text Vrelated $values]
    regexp -line {^\+ '[^']*' 0 '[^']*' (\S+)\)$} $text -> last_level
    list $clock [expr {[lindex $clock end] < [lindex $related 1]}] $last_level
} -result {{0 -0.005 0.005 4.995 5.005 7.495 7.505} 1 1.8}

test reset_flop-8 {with D low in a copy of that deck, Q is not high before the clear and the deck fails} -body {
    set text [string map {"Vside_d d 0 1.8" "Vside_d d 0 0"} [clear_deck_text]]
    set failed [catch {clear_run data_low $text} message]
    list $failed [regexp {never reached its rail after the clock edge|not settled high before the clear} $message]
} -result {1 1}

# SLOWER CLOCK STATE
# The clear arc has no when, so STA applies it whatever CLK does when RESET_B falls, and each
# delivered table must lie within 5% or 2 ps of the slower of the two clock levels. The point
# (0.75 ns, 0.5 fF) lies between the slew indices 0.65 and 1.5 ns, where the two levels cross.
proc clear_point {level slew load} {
    set arc [reset_arc reset_q]
    set side [dict merge [dict get $arc side] [dict create CLK $level]]
    set arc [dict remove [dict replace $arc side $side] cases]
    set corner [::suture::corner::load $::root tt]
    set netlist [extracted_netlist [file join $::work root] $::cellname]
    set text [::suture::spice::delay_deck $::root [reset_cell] $arc $corner $netlist \
        index_1 [list $slew] index_2 [list $load]]
    lassign [clear_run clock_$level $text] log data
    return [dict get $data points {0 0}]
}

proc delivered_clear {table slew load} {
    set path [file join $::root liberty tt $::cellname.lib]
    set units [dict get [::suture::liberty::read_header $path] units]
    set library [::suture::liberty::read_library $path -name reset_flop_delivered]
    try {
        set cell [lindex [::suture::liberty::get_cells $library $::cellname] 0]
        set pin [lindex [::suture::liberty::get_pins $cell Q] 0]
        set arcs [::suture::liberty::get_timing_arcs $pin -type clear -related_pin RESET_B]
        if {[llength $arcs] != 1} {
            error "$path: [llength $arcs] clear arcs from RESET_B to Q"
        }
        set group [lindex [::suture::liberty::get_groups [lindex $arcs 0] $table] 0]
        if {$group eq {}} {
            error "$path: the clear arc has no $table table"
        }
        set data {}
        foreach name {index_1 index_2 values} {
            dict set data $name [lmap row [::suture::liberty::get_attribute $group $name] {
                ::suture::sweep::numbers "$path $table $name" [list $row]
            }]
        }
    } finally {
        ::suture::liberty::remove_library $library
    }
    set value [::suture::liberty::table_lookup [lindex [dict get $data index_1] 0] \
        [lindex [dict get $data index_2] 0] [dict get $data values] \
        [expr {$slew / [dict get $units time]}] [expr {$load / [dict get $units capacitance]}]]
    return [expr {$value * [dict get $units time]}]
}

test reset_flop-13 {at (0.75 ns, 0.5 fF) the delivered clear tables lie within 5% or 2 ps of the slower clock level} -body {
    set points [lmap level {0 1} {clear_point $level 0.75e-9 0.5e-15}]
    set report {}
    foreach table {cell_fall fall_transition} {
        set slower [::suture::char::worst_case [lmap point $points {dict get $point ${table}_ps}]]
        set written [expr {[delivered_clear $table 0.75e-9 0.5e-15] * 1e12}]
        set allowed [expr {max(0.05 * $slower, 2.0)}]
        lappend report $table [expr {abs($written - $slower) <= $allowed ? "within" :
            [format "%.2f ps against %.2f ps" $written $slower]}]
    }
    return $report
} -result {cell_fall within fall_transition within}

# SECOND SIMULATION OF D SETUP AND HOLD
# Signoff compares constraints only roughly, so each written D table of the refined view is
# simulated again at (10 ps, 10 ps), with RESET_B high, at fixed offsets 2 ps on either side of
# its value. The larger offset must pass and the smaller fail.
proc refined_constraint {timing_type table} {
    set path [file join $::root liberty tt refined $::cellname.lib]
    set data [::suture::sweep::liberty_table $path $::cellname D CLK $timing_type $table]
    ::suture::liberty::table_lookup [dict get $data index_1] [dict get $data index_2] [dict get $data rows] \
        1e-11 1e-11
}

proc offset_simulation {job offsets} {
    set cell [reset_cell]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [reset_arc $arcname]
    if {[dict get $arc side] ne {RESET_B 1}} {
        error "arc $arcname: side levels [dict get $arc side], not RESET_B high"
    }
    set text [::suture::spice::constraint_deck $::root $cell $arc $edge $corner \
        [extracted_netlist [file join $::work root] $::cellname] index_1 {1e-11} index_2 {1e-11} offsets $offsets]
    set log [::suture::spice::run_deck [file join $::work $job] $text]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    set verdicts {}
    foreach iteration [dict get $point iterations] offset $offsets {
        if {abs([dict get $iteration offset_ps] - $offset * 1e12) > 1e-3} {
            error "$log: ran at [dict get $iteration offset_ps] ps, asked for [expr {$offset * 1e12}] ps"
        }
        set rule [::suture::char::verdict_rule [dict get $point criterion] [dict get $arc type]]
        set verdict [::suture::char::verdict $rule $iteration $::suture::char::search_limits]
        if {$verdict != [dict get $iteration verdict]} {
            error "$log: printed verdict [dict get $iteration verdict], its figures give $verdict"
        }
        lappend verdicts $verdict
    }
    return $verdicts
}

foreach {number timing_type table job} {
    9 setup_rising rise_constraint setup_rising_D_rise
    10 setup_rising fall_constraint setup_rising_D_fall
    11 hold_rising rise_constraint hold_rising_D_rise
    12 hold_rising fall_constraint hold_rising_D_fall
} {
    test reset_flop-$number "dfrtp_4 $job passes 2 ps above its written value and fails 2 ps below" -body {
        set value [refined_constraint $timing_type $table]
        offset_simulation $job [list [expr {$value + 2e-12}] [expr {$value - 2e-12}]]
    } -result {1 0}
}

cleanupTests
