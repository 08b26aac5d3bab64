package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set work [file join [temporaryDirectory] sta_report]
file delete -force $work
file mkdir $work

set report {Startpoint: _12_ (rising edge-triggered flip-flop clocked by clk)
    Cap       Slew      Delay       Time   Description
   0.004471    0.080934    0.060257    1.097427 v _17_/Y (sky130_fd_sc_hd__nand2_1)
                                       3.668753   slack (MET)
Sequential           9.297750e-05 5.780809e-05 9.885287e-11 1.507857e-04  82.6%
}

proc compare {first second} {
    return [::suture::report::compare_sta_reports $first first $second second]
}

proc edited {args} {
    return [string map $args $::report]
}

test sta-report-1 {the same report} -body {
    compare $report $report
} -result {10 0}

test sta-report-2 {one unit in the last place passes, in both orders} -body {
    list [compare $report [edited 1.097427 1.097428]] [compare [edited 1.097427 1.097428] $report] \
        [compare $report [edited 9.297750e-05 9.297749e-05]]
} -result {{10 1} {10 1} {10 1}}

test sta-report-3 {two units in the last place fail, in both orders} -body {
    list [catch {compare $report [edited 3.668753 3.668755]} first] $first \
        [catch {compare [edited 3.668753 3.668755] $report} second] $second
} -result {1 {line 4: 3.668753 in first and 3.668755 in second differ by more than one unit in the last place} 1 {line 4: 3.668755 in first and 3.668753 in second differ by more than one unit in the last place}}

test sta-report-4 {two units in the last place of an exponent fail} -body {
    compare $report [edited 9.885287e-11 9.885289e-11]
} -returnCodes error -result {line 5: 9.885287e-11 in first and 9.885289e-11 in second differ by more than one unit in the last place}

test sta-report-5 {a number off by a factor of ten in its exponent fails} -body {
    compare $report [edited 1.507857e-04 1.507857e-05]
} -returnCodes error -result {line 5: 1.507857e-04 in first and 1.507857e-05 in second differ by more than one unit in the last place}

test sta-report-6 {a changed word fails} -body {
    compare $report [edited sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_2]
} -returnCodes error -match glob -result {line 3 differs: *nand2_1)" in first, *nand2_2)" in second}

test sta-report-7 {white space alone may differ} -body {
    compare $report [edited "0.060257    1.097427" "0.060257 1.097427"]
} -result {10 0}

test sta-report-8 {a missing line fails} -body {
    compare $report [join [lrange [split $report \n] 0 end-2] \n]
} -returnCodes error -result {first has 5 lines, second 4}

test sta-report-9 {reports with no number fail} -body {
    compare "slack (MET)\n" "slack (MET)\n"
} -returnCodes error -result {first and second hold no numbers}

test sta-report-10 {a missing report fails} -body {
    ::suture::commands::compare_sta {} [file join $work none.rpt] [file join $work none.rpt]
} -returnCodes error -match glob -result {*/none.rpt: report not found}

test sta-report-11 {a missing number fails} -body {
    compare $report [edited "0.080934    0.060257" "0.080934"]
} -returnCodes error -match glob -result {line 3 differs: *}

cleanupTests
