package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases behaviour]
set work [file join [temporaryDirectory] capacitance]
file delete -force $work
file mkdir $work

# IDEAL CAPACITOR
# A full 1.8 V edge into 10 fF moves 10 fF * 1.8 V = 18 fC, and 18 fC / 1.8 V = 10 fF on both
# edges, whatever the ramp.
proc capacitor_deck {} {
    set corner [dict replace [::suture::corner::load $::root tt] models ""]
    set cell [::suture::recipe::load [file join $::cases suture_capacitor_10f.tcl]]
    set arc [dict merge [dict get $cell arcs pin_capacitance] {name pin_capacitance}]
    ::suture::spice::capacitance_deck $::root $cell $arc $corner [file join $::cases suture_capacitor_10f.spice]
}

proc within_percent {value expected percent} {
    expr {abs($value - $expected) <= $expected * $percent / 100.0 ? "within" : $value}
}

test capacitance-1 {an ideal 10 fF capacitor measures 10 fF within 1% on both edges} -body {
    set measured [dict get [::suture::spice::read_capacitance_log \
        [::suture::spice::run_deck $work [capacitor_deck]]] A]
    list [within_percent [dict get $measured rise_ff] 10.0 1] [within_percent [dict get $measured fall_ff] 10.0 1]
} -result {within within}

test capacitance-2 {the capacitor deck has no models line} -body {
    regexp -line {^\.lib } [capacitor_deck]
} -result 0

cleanupTests
