package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$argv
file mkdir [configure -tmpdir]

# runAllTests returns 1 when a test failed or a test file failed to load.
exit [runAllTests]
