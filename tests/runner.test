package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]

# Runs tests/all.tcl on the runner cases and returns its exit status and output.
proc run_cases {args} {
    global here cases
    set status [catch {
        exec [interpreter] [file join $here all.tcl] -testdir $cases \
            -tmpdir [file join [temporaryDirectory] runner] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

# EARLY EXIT
test runner-1 {a file that exits before its counts fails the run} -body {
    lassign [run_cases -file early_exit.test] code output
    list $code [string match "*early_exit.test (no test counts)*" $output]
} -result {1 1}

test runner-2 {a file whose tests pass passes the run} -body {
    lassign [run_cases -file passing.test] code output
    list $code [string match "*Total\t1\tPassed\t1\tSkipped\t0\tFailed\t0*" $output]
} -result {0 1}

test runner-3 {a failing test fails the run and is counted} -body {
    lassign [run_cases -file failing.test] code output
    list $code [string match "*failing.test (1 failed)*" $output]
} -result {1 1}

test runner-4 {all three together: the counts add up and both bad files are named} -body {
    lassign [run_cases] code output
    list $code [string match "*Total\t2\tPassed\t1\tSkipped\t0\tFailed\t1*" $output] \
        [regexp {early_exit.test \(no test counts\)\n  failing.test \(1 failed\)} $output]
} -result {1 1 1}

cleanupTests
