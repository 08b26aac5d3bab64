package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join [temporaryDirectory] corner]
file delete -force $work
file mkdir $work

proc load_case {name} {
    list [catch {::suture::corner::load $::cases $name} message] $message
}

# TT CORNER
test corner-1 {the tt corner resolves its kit files} -body {
    set corner [::suture::corner::load $root tt]
    list [dict keys $corner] [dict get $corner name] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temperature] [dict get $corner kit] \
        [file tail [dict get $corner models]] [file tail [dict get $corner liberty]] \
        [file pathtype [dict get $corner models]] [file pathtype [dict get $corner liberty]]
} -result {{name process models vdd temperature kit liberty header path} tt tt 1.8 25.0 sky130_fd_sc_hd sky130.lib.spice sky130_fd_sc_hd__tt_025C_1v80.lib absolute absolute}

test corner-2 {the tt corner carries the kit header} -body {
    set header [dict get [::suture::corner::load $root tt] header]
    list [dict get $header library] [dict get $header units time] [dict get $header units capacitance] \
        [dict get $header thresholds input_rise] [dict get $header thresholds slew_lower_fall] \
        [dict get $header thresholds slew_upper_rise] [dict get $header slew_derate]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1e-9 1e-12 50.0 20.0 80.0 1.0}

# BAD CORNERS
test bad-1 {an unknown corner fails with the file it looked for} -body {
    lassign [load_case nocorner] code message
    list $code [string match "*cases/corners/nocorner.tcl: corner file not found" $message]
} -result {1 1}

test bad-2 {a kit that is not installed fails} -body {
    lassign [load_case nokit] code message
    list $code [string match "*corners/nokit.tcl: kit nokit is not installed, */libs.ref/nokit does not exist" $message]
} -result {1 1}

test bad-3 {a missing kit Liberty file fails} -body {
    lassign [load_case nolib] code message
    list $code [string match "*corners/nolib.tcl: kit Liberty file */sky130_fd_sc_hd/lib/nolib.lib not found" $message]
} -result {1 1}

test bad-4 {a missing model file fails} -body {
    lassign [load_case nomodels] code message
    list $code [string match "*corners/nomodels.tcl: model file */combined/nomodels.lib.spice not found" $message]
} -result {1 1}

test bad-5 {a process that is not a section of the model file fails} -body {
    lassign [load_case nosection] code message
    list $code [string match "*corners/nosection.tcl: model file */sky130.lib.spice has no .lib section nosection" $message]
} -result {1 1}

test bad-6 {a supply 10 mV off the header's nominal voltage fails} -body {
    lassign [load_case vdd_off] code message
    list $code [string match "*corners/vdd_off.tcl: -vdd is 1.81, but */sky130_fd_sc_hd__tt_025C_1v80.lib has nom_voltage 1.8" $message]
} -result {1 1}

test bad-7 {a corner file that defines another corner fails} -body {
    lassign [load_case misnamed] code message
    list $code [string match "*corners/misnamed.tcl: defines corner tt, not misnamed" $message]
} -result {1 1}

test bad-8 {a corner file runs in a safe interpreter} -body {
    lassign [load_case unsafe] code message
    list $code [string match "*corners/unsafe.tcl:1: invalid command name \"exec\"" $message]
} -result {1 1}

# The garbled header has to sit in a kit tree, so the test builds a small one under build/.
test bad-9 {a garbled kit header fails with the Liberty file and line} -setup {
    set saved $env(PDK_ROOT)
    set pdk [file join $work pdk]
    file mkdir [file join $pdk sky130A libs.tech combined] [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib]
    set channel [open [file join $pdk sky130A libs.tech combined sky130.lib.spice] w]
    puts $channel ".lib tt\n.endl tt"
    close $channel
    file copy -force [file join $cases header_garbled.lib] [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib]
    set env(PDK_ROOT) $pdk
} -body {
    lassign [load_case garbled] code message
    list $code [string match "*corners/garbled.tcl: */sky130_fd_sc_hd/lib/header_garbled.lib:3: unexpected \"=\" after \"time_unit\"" $message]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1}

cleanupTests
