package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set work [file join [temporaryDirectory] refinement_report]
file delete -force $work
file mkdir $work

# RECORD
# Two jobs written for this test: a constraint table refined to 4 by 3 with one joined and one
# dropped line, and a delay table that kept its grid and missed a check line by 2.6%.
proc small_record {} {
    set setup [dict create job setup_rising_D_rise kind constraint \
        first {index_1 {1e-11 5e-10 1.5e-09} index_2 {1e-11 5e-10 1.5e-09}} \
        index_1 {1e-11 7.07107e-11 5e-10 1.5e-09} index_2 {1e-11 5e-10 1.5e-09} \
        measured 15 decks 3 transients 120 finished 1766239200 \
        seen {index_1 {} index_2 {7.07107e-11}} \
        refinement [dict create miss {} lines [list \
            {axis index_1 position 7.07107e-11 level 1 status joined residual 4.2e-12 at {7.07107e-11 1e-11} name value round 1} \
            {axis index_2 position 7.07107e-11 level 1 status dropped residual 0.8e-12 at {5e-10 7.07107e-11} name value round 2}]]]
    set delay [dict create job clk_q kind delay \
        first {index_1 {1e-11 1.5e-09} index_2 {5e-16 1.62058e-13}} \
        index_1 {1e-11 1.5e-09} index_2 {5e-16 1.62058e-13} \
        measured 6 decks 2 transients 6 finished 1766239500 seen {index_1 {7.55e-10} index_2 {}} \
        refinement [dict create miss {residual 0.026 axis index_1 position 7.55e-10 at {7.55e-10 5e-16} name cell_rise} \
            lines [list {axis index_1 position 7.55e-10 level 3 status check residual 0.026 at {7.55e-10 5e-16} name cell_rise round 1}]]]
    set record [dict create generated "by this test"]
    dict set record "D CLK setup_rising rise_constraint" $setup
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        dict set record "Q CLK rising_edge $table" $delay
    }
    return $record
}

proc write_record {name record} {
    set path [file join $::work $name.tcl]
    ::suture::write_dict_file $path $record
    return $path
}

proc report_text {record {rows {}}} {
    ::suture::refinement::report sky130_fd_sc_hd__dfxtp_1 tt record.tcl [dict remove $record generated] \
        [dict create rows $rows summary {} source "No sweep." made_from "at noon"]
}

test report-1 {one grid row per job, with its sizes, cost and miss} -body {
    set text [report_text [small_record]]
    list [regexp {\| setup_rising_D_rise \| rise_constraint \| 3 by 3 \| 4 by 3 \| 15 \| 3 \| 120 \| 8.0 \| none \|} $text] \
        [regexp {\| clk_q \| cell_rise, cell_fall, rise_transition, fall_transition \| 2 by 2 \| 2 by 2 \| 6 \| 2 \| 6 \| 1.0 \| 2.60% at 755.0 ps \|} $text]
} -result {1 1}

test report-2 {candidate lines give their status, residual and point in the units of their table} -body {
    set text [report_text [small_record]]
    list [regexp {\| setup_rising_D_rise \| clock slew \| 70.7 ps \| 1 \| 1 \| joined \| 4.20 ps \| 70.7 ps, 10.0 ps \|} $text] \
        [regexp {\| setup_rising_D_rise \| data slew \| 70.7 ps \| 1 \| 2 \| dropped \| 0.80 ps \|} $text] \
        [regexp {\| clk_q \| input slew \| 755.0 ps \| 3 \| 1 \| check \| 2.60% \| 755.0 ps, 0.5 fF \|} $text]
} -result {1 1 1}

test report-3 {without sweep results the report says so} -body {
    regexp {No sweep result was given} [report_text [small_record]]
} -result 1

test report-4 {sweep rows come from the result files} -body {
    set path [file join $work sweep_result.tcl]
    ::suture::write_dict_file $path [dict create pin D related_pin CLK timing_type setup_rising \
        table rise_constraint cell_index {0 0} x 2.65915e-11 y 2.65915e-11 value 7.3211e-11 \
        crossing 7.1002e-11 difference -2.209e-12]
    lassign [::suture::refinement::sweep_rows [list $path]] rows times summary
    list $rows $summary
} -result {{{| D CLK setup_rising rise_constraint | 0 0 | 26.6 | 26.6 | 73.21 | 71.00 | -2.21 |}} {{| D CLK setup_rising rise_constraint | 1 | 0 | -2.21 |}}}

test report-5 {the sweep summary counts the points over 3 ps and keeps the largest difference with its sign, in both orders} -body {
    set paths {}
    foreach {name difference} {first -3.1e-12 second 4.2e-12 third 2.9e-12} {
        set path [file join $work sweep_$name.tcl]
        ::suture::write_dict_file $path [dict create pin D related_pin CLK timing_type hold_rising \
            table fall_constraint cell_index {0 0} x 1e-11 y 1e-11 value 0 crossing $difference difference $difference]
        lappend paths $path
    }
    list [lindex [::suture::refinement::sweep_rows $paths] 2] [lindex [::suture::refinement::sweep_rows [lreverse $paths]] 2]
} -result {{{| D CLK hold_rising fall_constraint | 3 | 2 | +4.20 |}} {{| D CLK hold_rising fall_constraint | 3 | 2 | +4.20 |}}}

# BAD INPUT
test report-bad-1 {a missing record fails with its path} -body {
    ::suture::refinement::load_record [file join $work nokit.tcl]
} -returnCodes error -match glob -result {*nokit.tcl: refinement record not found; make lib writes it}

test report-bad-2 {a dict without the generated key is no record} -body {
    ::suture::refinement::load_record [write_record plain [dict remove [small_record] generated]]
} -returnCodes error -match glob -result {*plain.tcl: not a refinement record (no generated key)}

test report-bad-3 {an entry without its cost fails, naming the table} -body {
    set record [small_record]
    dict unset record {D CLK setup_rising rise_constraint} transients
    ::suture::refinement::jobs [dict remove $record generated]
} -returnCodes error -result {refinement record: table D CLK setup_rising rise_constraint has no transients}

test report-bad-4 {a sweep result without its difference fails, naming the file} -body {
    set path [file join $work sweep_short.tcl]
    ::suture::write_dict_file $path [dict create pin D related_pin CLK timing_type setup_rising \
        table rise_constraint cell_index {0 0} x 1 y 1 value 1 crossing 1]
    ::suture::refinement::sweep_rows [list $path]
} -returnCodes error -match glob -result {*sweep_short.tcl: sweep result without difference}

cleanupTests
