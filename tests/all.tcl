package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$argv
file mkdir [configure -tmpdir]

# A suite that fails to load counts as a failure, so runAllTests alone is not trusted.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 2 testFileFailures failures
    if {$numTests(Failed) > 0} {
        set ::suite_failed 1
    }
}
set ::suite_failed 0
runAllTests
exit $::suite_failed
