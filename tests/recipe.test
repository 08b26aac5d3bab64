package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases recipes]

# DFXTP_1
test recipe-1 {the dfxtp_1 recipe gives one deck job per delay arc and two per constraint arc} -body {
    ::suture::recipe::jobs [::suture::recipe::load [::suture::recipe::path $root sky130_fd_sc_hd__dfxtp_1]]
} -result {clk_q setup_rising_D_rise setup_rising_D_fall hold_rising_D_rise hold_rising_D_fall pin_capacitance}

test recipe-2 {a job name maps back to its arc and data edge} -body {
    set cell [::suture::recipe::load [::suture::recipe::path $root sky130_fd_sc_hd__dfxtp_1]]
    list [::suture::recipe::job_arc $cell hold_rising_D_fall] [::suture::recipe::job_arc $cell clk_q]
} -result {{hold_rising_D fall} {clk_q {}}}

# BAD RECIPES
test recipe-3 {a criterion that is not built is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $cases pass_fail_criterion.tcl]
} -returnCodes error -match glob -result {*pass_fail_criterion.tcl:5: arc setup_rising_D: criterion pass_fail is not built}

test recipe-4 {an unknown option names the file and the line} -body {
    ::suture::recipe::load [file join $cases unknown_option.tcl]
} -returnCodes error -match glob -result {*unknown_option.tcl:2: pin A: unknown option -slope}

test recipe-5 {a recipe without define_cell fails} -body {
    ::suture::recipe::load [file join $cases no_cell.tcl]
} -returnCodes error -match glob -result {*no_cell.tcl:1: define_pin before define_cell}

test recipe-6 {a missing recipe fails naming the file} -body {
    ::suture::recipe::load [file join $cases sky130_fd_sc_hd__nocell.tcl]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nocell.tcl: cell recipe not found}

test recipe-8 {an unclosed brace names the file and the line where it opens, once} -body {
    ::suture::recipe::load [file join $cases unclosed_brace.tcl]
} -returnCodes error -match glob -result {*unclosed_brace.tcl:5: missing close-brace}

test recipe-7 {a job that no arc has fails} -body {
    set cell [::suture::recipe::load [::suture::recipe::path $root sky130_fd_sc_hd__dfxtp_1]]
    ::suture::recipe::job_arc $cell removal_rising_RESET_B_rise
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1: no arc for job removal_rising_RESET_B_rise}

# SIDE LEVELS
test recipe-9 {a side input that is not a port is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $cases side_not_port.tcl]
} -returnCodes error -match glob -result {*side_not_port.tcl:7: arc setup_rising_D: side input SCE is not a port of suture_enable_flop}

test recipe-10 {a side level of 2 is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $cases side_level_two.tcl]
} -returnCodes error -match glob -result {*side_level_two.tcl:9: arc hold_rising_D: side input DE has level "2", not 0 or 1}

test recipe-11 {an input without a level in one case is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $cases side_no_level.tcl]
} -returnCodes error -match glob -result {*side_no_level.tcl:7: arc setup_rising_DE: input D has no level in case 2}

# LATCH DELAY ARCS
test recipe-12 {a rising_edge delay arc without -data is refused, naming the file and the line} -body {
    ::suture::recipe::load [file join $cases latch_edge_no_data.tcl]
} -returnCodes error -match glob -result {*latch_edge_no_data.tcl:6: arc gate_q: -data is missing}

test recipe-13 {a combinational delay arc without -data is accepted} -body {
    set cell [::suture::recipe::load [file join $cases latch_combinational.tcl]]
    set arc [dict get $cell arcs d_q]
    list [::suture::recipe::jobs $cell] [dict get $arc type] [dict exists $arc data] [dict get $arc side]
} -result {d_q combinational 0 {GATE 1}}

cleanupTests
