package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set logs [file join $here cases logs]
set work [file join [temporaryDirectory] job]
file delete -force $work
file mkdir $work

# SYNTHETIC MEASUREMENT
# A measure command that returns the points of a block from a surface in seconds, as a deck would,
# and counts the decks and the seeds it was given.
set decay 400.0
proc surface {x y} {
    # bends in the clock slew below 500 ps, flat in the data slew beyond 500 ps
    set xp [expr {$x * 1e12}]
    set yp [expr {$y * 1e12}]
    expr {(50.0 + 30.0 * exp(-$xp / $::decay) + 0.2 * min($yp, 500.0)) * 1e-12}
}

proc synthetic_measure {contextVar index_1 index_2 seeds} {
    upvar 1 $contextVar context
    dict incr context decks
    dict lappend context seeds_given [llength $seeds]
    set points {}
    foreach x $index_1 {
        foreach y $index_2 {
            lappend points [dict create x $x y $y deck [dict get $context decks] \
                values [dict create value [format %.6g [surface $x $y]]] iterations 8]
        }
    }
    return $points
}

proc constraint_context {} {
    return [dict create arc {kind constraint type setup_rising related CLK pin D name setup_rising_D} \
        edge rise folder [file join $::work table] options {} decks 0]
}

set first {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9}}

# TABLE JOBS
test job-1 {a first-grid job measures one deck and keeps the first table as its table} -body {
    set context [constraint_context]
    set result [::suture::char::table_job context $first first synthetic_measure]
    list [dict get $result index_1] [dict get $result decks] [llength [dict get $result points]] \
        [expr {[dict get $result values] eq [dict get $result first values]}] [dict exists $result refinement]
} -result {{1e-11 5e-10 1.5e-9} 1 9 1 0}

test job-2 {a refined job adds lines where the surface bends and keeps the first grid inside} -body {
    set context [constraint_context]
    set result [::suture::char::table_job context $first refined synthetic_measure]
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    list [expr {[llength $index_1] > 3}] [expr {[llength $index_1] <= 9}] \
        [expr {[lsearch -exact $index_1 5e-10] >= 0 && [lsearch -exact $index_1 1e-11] >= 0}] \
        [dict get $result first index_1] [expr {[dict get $result decks] > 1}] \
        [dict get $result refinement miss]
} -result {1 1 1 {1e-11 5e-10 1.5e-9} 1 {}}

test job-3 {every refined table value is the measured one, and the final table interpolates within 1 ps between its points} -body {
    set context [constraint_context]
    set result [::suture::char::table_job context $first refined synthetic_measure]
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    set rows [dict get $result values]
    set exact 1
    foreach x $index_1 row $rows {
        foreach y $index_2 value $row {
            if {abs($value - [surface $x $y]) > 1e-15} {
                set exact 0
            }
        }
    }
    # the centre of each final cell along the bending axis
    set worst 0
    for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
        set x [expr {sqrt([lindex $index_1 $i] * [lindex $index_1 [expr {$i + 1}]])}]
        set y 2e-10
        set error [expr {abs([::suture::liberty::table_lookup $index_1 $index_2 $rows $x $y] - [surface $x $y])}]
        set worst [expr {max($worst, $error)}]
    }
    list $exact [expr {$worst < 2e-12}]
} -result {1 1}

test job-4 {candidate decks are seeded, the first grid's deck is not} -body {
    set context [constraint_context]
    ::suture::char::table_job context $first refined synthetic_measure
    set given [dict get $context seeds_given]
    list [lindex $given 0] [expr {[llength [lsearch -all -exact [lrange $given 1 end] 0]] == 0}]
} -result {0 1}

test job-6 {a surface that bends too sharply for the cap ends with a miss and its residual} -setup {
    set decay 60.0
} -body {
    set context [constraint_context]
    set result [::suture::char::table_job context $first refined synthetic_measure]
    set miss [dict get $result refinement miss]
    list [expr {[dict get $miss residual] > 1e-12}] [expr {[llength [dict get $result index_1]] <= 9}]
} -cleanup {
    set decay 400.0
} -result {1 1}

test job-5 {a measure that fails fails the job} -body {
    proc failing_measure {contextVar index_1 index_2 seeds} {
        error "deck stopped: iteration cap of 24 reached"
    }
    set context [constraint_context]
    ::suture::char::table_job context $first refined failing_measure
} -returnCodes error -result {deck stopped: iteration cap of 24 reached}

# WORST OF SEVERAL CASES
test job-7 {the worst of two cases is the larger value in either order, for setup and for hold} -body {
    lmap pair {{7e-11 8.5e-11} {8.5e-11 7e-11} {-4e-11 -2.5e-11} {-2.5e-11 -4e-11}} {
        ::suture::char::worst_case $pair
    }
} -result {8.5e-11 8.5e-11 -2.5e-11 -2.5e-11}

test job-8 {a case value that is not a number fails} -body {
    ::suture::char::worst_case {7e-11 none}
} -returnCodes error -result {case value "none" is not a number}

# The deck runner is replaced for this test. The first case's deck gives the canned log of its
# own run, and the second case's deck fails as ngspice would.
test job-9 {a failing deck of the second case fails the arc and leaves no result file} -setup {
    rename ::suture::spice::run_deck ::suture::spice::run_deck_saved
    set decks_run {}
    proc ::suture::spice::run_deck {folder text {on_line {}}} {
        lappend ::decks_run [file tail $folder]
        file mkdir $folder
        set log [file join $folder deck.log]
        if {[file tail $folder] eq "deck2"} {
            error "$log: ngspice failed: point 0 0 output not settled before edge 4"
        }
        file copy -force [file join $::logs edfxtp_1_DE_setup_fall_case1.log] $log
        return $log
    }
    set folder [file join $work failing_case]
    file mkdir $folder
    ::suture::write_text [file join $folder result.tcl] "stale\n"
    ::suture::write_text [file join $work stub.spice] "* not simulated\n"
} -body {
    set code [catch {::suture::char::char_job $project sky130_fd_sc_hd__edfxtp_1 setup_rising_DE_fall tt \
        index_1 {1e-11} index_2 {1e-11} folder $folder netlist [file join $work stub.spice]} message]
    list $code [string map [list $folder FOLDER] $message] $decks_run [file exists [file join $folder result.tcl]]
} -cleanup {
    rename ::suture::spice::run_deck {}
    rename ::suture::spice::run_deck_saved ::suture::spice::run_deck
} -result {1 {FOLDER/deck2/deck.log: ngspice failed: point 0 0 output not settled before edge 4} {deck1 deck2} 0}

# SLOWEST OF SEVERAL DELAY CASES
test job-10 {the slowest case takes each table's larger value and the earlier contamination, in either order} -body {
    set one [dict create values {cell_fall 5e-10 fall_transition 6e-11} contamination_fall 1.2e-10]
    set two [dict create values {cell_fall 4.9e-10 fall_transition 6.3e-11} contamination_fall 1.1e-10]
    list [::suture::char::slowest_case [list $one $two]] [::suture::char::slowest_case [list $two $one]]
} -result [lrepeat 2 {values {cell_fall 5e-10 fall_transition 6.3e-11} contamination_fall 1.1e-10}]

test job-11 {a case figure that is not a number fails, and so do no cases} -body {
    set one [dict create values {cell_fall 5e-10 fall_transition 6e-11} contamination_fall 1.2e-10]
    set bad [dict create values {cell_fall 5e-10 fall_transition 6e-11} contamination_fall none]
    list [catch {::suture::char::slowest_case [list $one $bad]} message] $message \
        [catch {::suture::char::slowest_case {}} message] $message
} -result {1 {case value "none" is not a number} 1 {no case points to take the slowest of}}

# The deck runner is replaced for this test. Each case's deck gives the canned clear log, the
# second with its fall figures changed, so that each case is the slower in one table.
proc clear_cases_job {second_cell_fall second_transition second_contamination} {
    set text [::suture::read_text [file join $::logs dfrtp_4_clear_largest.log] log]
    set changed [string map [list "cell_fall_ps 1439.96 fall_transition_ps 633.27 contamination_fall_ps 498.317" \
        "cell_fall_ps $second_cell_fall fall_transition_ps $second_transition contamination_fall_ps $second_contamination"] $text]
    if {$changed eq $text} {
        error "the canned clear log has no delay line to change"
    }
    set ::case_logs [list $text $changed]
    rename ::suture::spice::run_deck ::suture::spice::run_deck_saved
    proc ::suture::spice::run_deck {folder text {on_line {}}} {
        file mkdir $folder
        set log [file join $folder deck.log]
        set number [string range [file tail $folder] 4 end]
        ::suture::write_text $log [lindex $::case_logs [expr {$number - 1}]]
        return $log
    }
    set folder [file join $::work clear_cases]
    ::suture::write_text [file join $::work stub.spice] "* not simulated\n"
    try {
        set path [::suture::char::char_job $::project sky130_fd_sc_hd__dfrtp_4 reset_q tt \
            index_1 {1.5e-9} index_2 {5.51157e-13} folder $folder netlist [file join $::work stub.spice]]
    } finally {
        rename ::suture::spice::run_deck {}
        rename ::suture::spice::run_deck_saved ::suture::spice::run_deck
    }
    set result [::suture::read_dict_file $path]
    list [dict get $result values] [dict get $result contamination] \
        [dict map {name case} [dict get $result case_values] {
            list [dict get $case side] [dict get $case values]
        }]
}

test job-12 {a clear arc of two clock levels writes the slower of its two decks, table by table, in either order} -body {
    list [clear_cases_job 1400.5 650.25 480.5] [clear_cases_job 1450.5 610.25 510.5]
} -result [list \
    {{cell_fall 1.43996e-09 fall_transition 6.5025e-10} {fall 4.805e-10} {case_1 {{D 1 CLK 0} {cell_fall 1.43996e-09 fall_transition 6.3327e-10}} case_2 {{D 1 CLK 1} {cell_fall 1.4005e-09 fall_transition 6.5025e-10}}}} \
    {{cell_fall 1.4505e-09 fall_transition 6.3327e-10} {fall 4.98317e-10} {case_1 {{D 1 CLK 0} {cell_fall 1.43996e-09 fall_transition 6.3327e-10}} case_2 {{D 1 CLK 1} {cell_fall 1.4505e-09 fall_transition 6.1025e-10}}}}]

# POINT TABLES
test points-1 {a table is built in index order from points in any order} -body {
    set points [list \
        [dict create x 2 y 1 values {value 21}] [dict create x 1 y 2 values {value 12}] \
        [dict create x 1 y 1 values {value 11}] [dict create x 2 y 2 values {value 22}]]
    dict get [::suture::char::points_table constraint {1 2} {1 2} $points] values
} -result {{11 12} {21 22}}

test points-2 {a missing point fails, naming it} -body {
    set points [list [dict create x 1 y 1 values {value 11}] [dict create x 2 y 2 values {value 22}]]
    ::suture::char::points_table constraint {1 2} {1 2} $points
} -returnCodes error -result {no measured point at (1, 2) for the value table}

test points-3 {a clear arc's points give its falling tables and contamination only} -body {
    set points {}
    foreach x {1 2} {
        foreach y {1 2} {
            lappend points [dict create x $x y $y values [dict create cell_fall $x$y fall_transition -$x$y] \
                contamination_fall 0.$x$y]
        }
    }
    set table [::suture::char::points_table delay {1 2} {1 2} $points]
    list [dict get $table values] [dict get $table contamination]
} -result {{cell_fall {{11 12} {21 22}} fall_transition {{-11 -12} {-21 -22}}} {fall {{0.11 0.12} {0.21 0.22}}}}

test points-4 {a clear arc's delay result takes the falling tables from its log} -body {
    set log [file join [file dirname [file normalize [info script]]] cases logs dfrtp_4_clear_largest.log]
    set arc [dict create type clear related RESET_B pin Q sense positive_unate]
    set result [::suture::char::delay_result $log $arc [dict create index_1 {1.5e-9} index_2 {5.51157e-13}]]
    list [dict get $result values] [dict get $result contamination] [dict get $result timing_type]
} -result {{cell_fall 1.43996e-09 fall_transition 6.3327e-10} {fall 4.98317e-10} clear}

# RECORD
test record-0 {a record counts a constraint point's iterations, a delay point of two cases as two transients and one of one case as one} -body {
    lmap point {
        {x 1 y 1 values {value 1e-11} iterations 17}
        {x 1 y 1 values {cell_fall 5e-10} contamination_fall 1e-10 cases {{side {CLK 0}} {side {CLK 1}}}}
        {x 1 y 1 deck 1 values {cell_fall 5e-10} contamination_fall 1e-10}
    } {
        ::suture::char::point_transients $point
    }
} -result {17 2 1}

test record-1 {a record refuses a first-grid result} -setup {
    set root [file join $work record]
    set folder [file join $root build char tt sky130_fd_sc_hd__dfxtp_1]
    file mkdir [file join $root cells]
    file copy -force [file join [file dirname [file dirname [file normalize [info script]]]] cells sky130_fd_sc_hd__dfxtp_1.tcl] \
        [file join $root cells]
    foreach job {clk_q setup_rising_D_rise setup_rising_D_fall hold_rising_D_rise hold_rising_D_fall} {
        ::suture::write_dict_file [file join $folder $job result.tcl] [dict create grid first refinement {} finished 0 \
            first {} index_1 {} index_2 {} points {} decks 1]
    }
} -body {
    ::suture::char::refinement_record $root sky130_fd_sc_hd__dfxtp_1 tt
} -returnCodes error -match glob -result {*clk_q/result.tcl: a result of the first grid, not a refined one}

test record-2 {a record refuses a result without its refinement} -body {
    set root [file join $work record]
    set path [file join $root build char tt sky130_fd_sc_hd__dfxtp_1 clk_q result.tcl]
    ::suture::write_dict_file $path [dict create grid refined first {} index_1 {} index_2 {} points {} decks 1 finished 0]
    ::suture::char::refinement_record $root sky130_fd_sc_hd__dfxtp_1 tt
} -returnCodes error -match glob -result {*clk_q/result.tcl: no refinement; the record needs a refined result}

cleanupTests
