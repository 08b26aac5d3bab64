package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set cases [file join [file dirname [file normalize [info script]]] cases]
set case_lib [file join $cases kit_tables.lib]
set work [file join [temporaryDirectory] compare]
file delete -force $work
file mkdir $work

# Kit files are looked up inside the tests, so that a missing kit fails them instead of the file.
proc kit_lib {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc dfxtp_q {} {
    if {![info exists ::dfxtp_q]} {
        set ::dfxtp_q [::suture::compare::kit_tables [kit_lib] sky130_fd_sc_hd__dfxtp_1 Q CLK]
    }
    return $::dfxtp_q
}

# The first number of the first values line after the given lines, each found by a plain search.
proc first_entry {path args} {
    set channel [open $path r]
    set markers $args
    try {
        while {[gets $channel line] >= 0} {
            if {[llength $markers] > 0} {
                if {[string first [lindex $markers 0] $line] >= 0} {
                    set markers [lrange $markers 1 end]
                }
            } elseif {[regexp {values\("\s*([-+0-9.eE]+)} $line -> first]} {
                return $first
            }
        }
    } finally {
        close $channel
    }
    error "$path: no values after $args"
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

proc copy_case {name from to} {
    set channel [open $::case_lib r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "kit_tables.lib has no \"$from\""
    }
    set path [file join $::work $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# KIT TABLES
test kit-1 {the first cell_fall entry of dfxtp_1 is the one printed in the kit file, in seconds} -body {
    set printed [first_entry [kit_lib] {cell ("sky130_fd_sc_hd__dfxtp_1")} {pin ("Q")} {cell_fall (}]
    set time [dict get [::suture::liberty::read_header [kit_lib]] units time]
    near [lindex [dict get [dfxtp_q] rising_edge cell_fall values] 0 0] [expr {$printed * $time}]
} -result 1

test kit-2 {dfxtp_1 Q has the four delay tables on the 7 by 7 grid, loads in farads} -body {
    set tables [dict get [dfxtp_q] rising_edge]
    list [dict keys [dfxtp_q]] [lsort [dict keys $tables]] \
        [llength [dict get $tables rise_transition values]] \
        [llength [lindex [dict get $tables rise_transition values] end]] \
        [lindex [dict get $tables cell_rise index_1] end] [lindex [dict get $tables cell_rise index_2] end] \
        [dict get $tables cell_rise variable_2]
} -result {rising_edge {cell_fall cell_rise fall_transition rise_transition} 7 7 1.5e-09 1.62058e-13 total_output_net_capacitance}

test kit-3 {dfxtp_1 D has setup and hold, each with rise and fall constraints} -body {
    set tables [::suture::compare::kit_tables [kit_lib] sky130_fd_sc_hd__dfxtp_1 D CLK]
    set printed [first_entry [kit_lib] {cell ("sky130_fd_sc_hd__dfxtp_1")} {pin ("D")} {fall_constraint (}]
    list [lsort [dict keys $tables]] [lsort [dict keys [dict get $tables hold_rising]]] \
        [dict get $tables setup_rising rise_constraint index_2] \
        [near [lindex [dict get $tables setup_rising fall_constraint values] 0 0] [expr {$printed * 1e-9}]]
} -result {{hold_rising setup_rising} {fall_constraint rise_constraint} {1e-11 5e-10 1.5e-09} 1}

test kit-4 {a cell that the kit does not have fails and names it} -body {
    list [catch {::suture::compare::kit_tables [kit_lib] sky130_fd_sc_hd__nocell_1 Q CLK} message] \
        [string match "*sky130_fd_sc_hd__tt_025C_1v80.lib: no cell sky130_fd_sc_hd__nocell_1" $message]
} -result {1 1}

test case-1 {picoseconds and femtofarads convert to SI, a template's index serves a table without one} -body {
    set tables [::suture::compare::kit_tables $case_lib case_dff Q CLK]
    set setup [::suture::compare::kit_tables $case_lib case_dff D CLK]
    list [dict get $tables rising_edge cell_fall index_1] [dict get $tables rising_edge cell_fall index_2] \
        [dict get $tables rising_edge cell_rise values] \
        [dict get $setup setup_rising rise_constraint index_1] \
        [dict get $setup setup_rising fall_constraint index_1] \
        [dict get $setup setup_rising rise_constraint values]
} -result {{1e-11 1e-10} {5e-16 5e-15 5e-14} {{2.69e-10 2.76e-10 2.91e-10} {2.74e-10 2.81e-10 2.96e-10}} {1e-11 5e-10} {2e-11 4e-10} {{5e-11 1.6e-10} {-1.8e-11 8.4e-11}}}

test case-2 {a value that is not a number fails with its line} -body {
    list [catch {::suture::compare::kit_tables $case_lib case_garbled_number Q CLK} message] $message
} -match glob -result {1 {*kit_tables.lib:81: values holds "27O.0", not a number}}

test case-3 {a missing semicolon between two attributes on one line fails with its line} -body {
    list [catch {::suture::compare::kit_tables [file join $cases kit_tables_semicolon.lib] case_garbled_semicolon Q CLK} message] $message
} -match glob -result {1 {*kit_tables_semicolon.lib:37: attribute "related_pin" has a second value "timing_type", or a semicolon is missing}}

test case-4 {a short row fails with its line} -body {
    list [catch {::suture::compare::kit_tables $case_lib case_garbled_row Q CLK} message] $message
} -match glob -result {1 {*kit_tables.lib:96: cell_fall table row 1 has 2 values for 3 points of index_2}}

test case-5 {an unknown template fails with the table's line} -body {
    list [catch {::suture::compare::kit_tables $case_lib case_garbled_template Q CLK} message] $message
} -match glob -result {1 {*kit_tables.lib:108: cell_fall uses template "del_9_9_9", which the library does not define}}

test case-6 {a file that ends inside the cell fails} -body {
    set path [copy_case truncated "\n\}\n" "\n"]
    list [catch {::suture::compare::kit_tables $path case_dff Q CLK} message] \
        [string match {*truncated.lib:1: group library ("kit_tables_tt_025C_1v80") has no closing "\}"} $message]
} -result {1 1}

test case-7 {a missing file fails with its name} -body {
    list [catch {::suture::compare::kit_tables [file join $cases nofile.lib] case_dff Q CLK} message] $message
} -match glob -result {1 {*nofile.lib: Liberty file not found}}

test case-8 {a pin without a timing group to the related pin fails} -body {
    list [catch {::suture::compare::kit_tables $case_lib case_dff Q D} message] $message
} -match glob -result {1 {*kit_tables.lib:51: pin Q of case_dff has no timing group related to D}}

test case-9 {a second timing group of one type fails} -body {
    set first "            timing () \{\n                related_pin : \"CLK\";\n                timing_type : \"rising_edge\";\n"
    append first "                cell_fall (\"del_1_2_3\") \{\n                    values(\"1, 2, 3\", \"4, 5, 6\");\n                \}\n            \}\n"
    set path [copy_case second_timing "            direction : \"output\";\n" "            direction : \"output\";\n$first"]
    list [catch {::suture::compare::kit_tables $path case_dff Q CLK} message] $message
} -match glob -result {1 {*second_timing.lib:60: pin Q of case_dff has a second rising_edge timing group related to CLK}}

# ERROR STATISTIC
test error-1 {the median of an odd count is the middle value} -body {
    ::suture::compare::median {3.0 -1.0 2.0}
} -result 2.0

test error-2 {the median of an even count is the mean of the middle two} -body {
    ::suture::compare::median {4.0 1.0 3.0 2.0}
} -result 2.5

test error-3 {the range does not depend on the order of unequal values} -body {
    list [::suture::compare::summary {-2.0 8.0}] [::suture::compare::summary {8.0 -2.0}]
} -result {{median 3.0 min -2.0 max 8.0 count 2} {median 3.0 min -2.0 max 8.0 count 2}}

test error-4 {errors are ours minus the kit's over the kit's, in percent} -body {
    lmap value [::suture::compare::relative_errors {{1.1e-10 9e-11} {3e-10 4e-10}} {{1e-10 1e-10} {4e-10 2e-10}}] {
        format %.6f $value
    }
} -result {10.000000 -10.000000 -25.000000 100.000000}

test error-5 {a kit value of 0 fails} -body {
    ::suture::compare::relative_errors {{1e-10}} {{0.0}}
} -returnCodes error -result {the kit value is 0, so the relative error is undefined}

test error-6 {tables of different shapes fail} -body {
    ::suture::compare::relative_errors {{1e-10 2e-10}} {{1e-10}}
} -returnCodes error -result {tables differ in columns: 2 against 1}

test error-7 {the median of no values fails} -body {
    ::suture::compare::median {}
} -returnCodes error -result {median of no values}

test grid-1 {a grid point within the tolerance matches} -body {
    ::suture::compare::check_grid index_2 {5e-16 1.6205799e-13} {5e-16 1.62058e-13}
} -result {}

test grid-2 {a grid point just past the tolerance fails} -body {
    ::suture::compare::check_grid index_2 {5e-16 1.6206e-13} {5e-16 1.62058e-13}
} -returnCodes error -result {index_2 point 1.6206e-13 differs from the kit's 1.62058e-13}

# PLAIN NETLIST
test plain-1 {the kit's dfxtp_1 subckt is copied alone, ports in the recipe's order} -body {
    set path [file join $work plain.spice]
    ::suture::compare::plain_netlist sky130_fd_sc_hd sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} $path
    set netlist [::suture::spice::read_netlist $path sky130_fd_sc_hd__dfxtp_1]
    set channel [open $path r]
    set subckts [regexp -all -line {^\.subckt} [read $channel]]
    close $channel
    list $subckts [llength [dict get $netlist devices]] [dict get $netlist ports]
} -result {1 24 {CLK D VGND VNB VPB VPWR Q}}

test plain-2 {ports in another order fail} -body {
    list [catch {::suture::compare::plain_netlist sky130_fd_sc_hd sky130_fd_sc_hd__dfxtp_1 \
        {D CLK VGND VNB VPB VPWR Q} [file join $work reordered.spice]} message] $message
} -match glob -result {1 {*sky130_fd_sc_hd.spice: ports of sky130_fd_sc_hd__dfxtp_1 are "CLK D VGND VNB VPB VPWR Q", the recipe has "D CLK VGND VNB VPB VPWR Q"}}

test plain-3 {a cell that the kit netlist does not have fails} -body {
    list [catch {::suture::compare::plain_netlist sky130_fd_sc_hd sky130_fd_sc_hd__nocell_1 {A} \
        [file join $work nocell.spice]} message] $message
} -match glob -result {1 {*sky130_fd_sc_hd.spice: no .subckt sky130_fd_sc_hd__nocell_1}}

# JOB ON ANOTHER NETLIST
test job-1 {a job on a netlist that does not exist fails naming it and writes no folder} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $work job]
    list [catch {::suture::char::char_job $root sky130_fd_sc_hd__dfxtp_1 clk_q tt \
        netlist [file join $work nofile.spice] folder $folder} message] \
        [string match "*nofile.spice: netlist not found" $message] [file exists $folder]
} -result {1 1 0}

# NETLIST REPORT
proc summaries {medians} {
    set figures [dict create]
    foreach {view list} $medians {
        foreach table {cell_rise cell_fall rise_transition fall_transition} median $list {
            dict set figures $view $table [dict create median $median min [expr {$median - 1.0}] \
                max [expr {$median + 1.0}] count 49]
        }
    }
    return $figures
}

proc report_run {} {
    set run [dict create date 2026-01-01 time 00:00 corner "tt, 25 C and 1.80 V" netlists {} results {}]
    foreach view {plain nostress extracted} {
        dict set run netlists $view net/$view.spice
        dict set run results $view res/$view/result.tcl
    }
    return $run
}

test report-1 {the netlist report gives four rows for each of the three views, labelled} -body {
    set text [::suture::compare::netlist_report case_dff \
        [summaries {plain {-28.0 -37.0 5.0 -15.0} nostress {2.0 4.0 14.6 -1.0} extracted {-1.0 3.0 1.0 -2.0}}] \
        [report_run]]
    list [regexp -all -line {^\| plain \| } $text] \
        [regexp -all -line {^\| extracted without stress \| } $text] \
        [regexp -all -line {^\| extracted with stress \| } $text] \
        [string match "*from +14.6% to +1.0%*" $text] \
        [string match "*Of the extracted view without stress, rise_transition (+14.6%) has a median beyond*" $text] \
        [string match "*All four medians of the extracted view with stress are within*" $text] \
        [string match "*| extracted with stress | net/extracted.spice | res/extracted/result.tcl |*" $text]
} -result {5 5 5 1 1 1 1}

test report-2 {a median just past 10% is named, one just inside is not} -body {
    set text [::suture::compare::netlist_report case_dff \
        [summaries {plain {0 0 0 0} nostress {0 0 0 0} extracted {10.05 -9.95 0 0}}] [report_run]]
    list [string match "*Of the extracted view with stress, cell_rise (+10.1%) has a median beyond*" $text] \
        [string match "*cell_fall (-9.9%)*beyond*" $text]
} -result {1 0}

test report-3 {a view without figures fails} -body {
    ::suture::compare::netlist_report case_dff \
        [summaries {plain {0 0 0 0} extracted {0 0 0 0}}] [report_run]
} -returnCodes error -result {netlist comparison: no figures for the view nostress}

test report-4 {the report command takes each view once, by its name} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    list [catch {::suture::commands::compare_report $root case_dff tt out.md plain a b} first] $first \
        [catch {::suture::commands::compare_report $root case_dff tt out.md plain a b plain a b stress a b} second] $second
} -result {1 {compare_report: expected VIEW NETLIST RESULT for each of plain nostress extracted} 1 {compare_report: view plain given twice}}

# TABLE I
test table-1 {Table I rows take contamination, delay and transition in that order, in picoseconds} -body {
    set result [::suture::read_dict_file [file join $cases assemble tt sky130_fd_sc_hd__dfxtp_1 clk_q result.tcl]]
    set rows [::suture::compare::table_i_rows $result end]
    list [dict keys $rows] \
        [expr {[lindex [dict get $rows Tccq-F] 0] == [format %.2f [expr {[lindex [dict get $result contamination fall] end 0] * 1e12}]]}] \
        [expr {[lindex [dict get $rows Tpcq-R] end] == [format %.2f [expr {[lindex [dict get $result values cell_rise] end end] * 1e12}]]}] \
        [expr {[lindex [dict get $rows Trise] 3] == [format %.2f [expr {[lindex [dict get $result values rise_transition] end 3] * 1e12}]]}]
} -result {{Tccq-F Tccq-R Tpcq-F Tpcq-R Tfall Trise} 1 1 1}

test table-2 {the largest step is found whether it comes first or last} -body {
    list [::suture::compare::largest_step {1.0 2.0 10.0} {0.0 1.0 3.0}] \
        [::suture::compare::largest_step {1.0 9.0 10.0} {0.0 1.0 3.0}]
} -result {{2 8.0 2.0} {1 8.0 1.0}}

test table-3 {a falling step counts by its size} -body {
    ::suture::compare::largest_step {10.0 9.0 1.0} {3.0 2.0 0.0}
} -result {2 -8.0 -2.0}

test table-4 {a row of one load fails} -body {
    ::suture::compare::largest_step {10.0} {3.0}
} -returnCodes error -result {a row of one load has no step}

test table-5 {load labels keep three figures} -body {
    lmap load {5e-16 9.00162e-15 2.35923e-14 1.62058e-13} {::suture::compare::load_label $load}
} -result {0.50 9.00 23.6 162}

cleanupTests
