package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [temporaryDirectory] header]
file delete -force $work
file mkdir $work

# A copy of the derate case with one line changed, for the limit and error cases.
proc variant {name from to} {
    set channel [open [file join $::cases header_derate.lib] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "header_derate.lib has no \"$from\""
    }
    set path [file join $::work $name.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Kit files are looked up inside the tests, so that a missing kit fails them instead of the file.
proc kit_file {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) {*}$args]
}

proc tt_header {} {
    if {![info exists ::tt]} {
        set ::tt [::suture::liberty::read_header \
            [kit_file sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    }
    return $::tt
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

# KIT HEADER

test header-1 {tt library name and units} -body {
    list [dict get [tt_header] library] [dict get [tt_header] units]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {time 1e-9 voltage 1.0 current 0.001 leakage_power 1e-9 resistance 1000.0 capacitance 1e-12}}

test header-2 {tt thresholds and slew derate} -body {
    list [dict get [tt_header] thresholds] [dict get [tt_header] slew_derate] [dict get [tt_header] nominal]
} -result {{input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 slew_lower_rise 20.0 slew_lower_fall 20.0 slew_upper_rise 80.0 slew_upper_fall 80.0} 1.0 {process 1.0 voltage 1.8 temperature 25.0}}

test header-3 {attributes keep the text of the file} -body {
    set attributes [dict get [tt_header] attributes]
    list [dict size $attributes] [dict get $attributes time_unit] \
        [dict get $attributes capacitive_load_unit] [dict get $attributes slew_upper_threshold_pct_rise] \
        [dict get $attributes delay_model]
} -result {19 {"1ns"} {1.0000000000, "pf"} 80.00000000 {"table_lookup"}}

test header-4 {the hdll tt header, read from the kit's compressed file} -body {
    set hdll [::suture::liberty::read_header \
        [kit_file sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__tt_025C_1v80.lib.gz]]
    list [dict get $hdll library] [dict get $hdll slew_derate] \
        [near [::suture::liberty::full_ramp $hdll 1.5e-9] 1.875e-9]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.75 1}

# RAMPS
test ramp-1 {a 1.5 ns table slew is a 2.5 ns ramp in the hd header} -body {
    list [near [::suture::liberty::full_ramp [tt_header] 1.5e-9] 2.5e-9] \
        [near [::suture::liberty::full_ramp [tt_header] 1.5e-9 fall] 2.5e-9]
} -result {1 1}

test ramp-2 {a derate of 0.75 gives a 1.875 ns ramp} -body {
    set header [::suture::liberty::read_header [file join $cases header_derate.lib]]
    list [dict get $header library] [dict get $header slew_derate] \
        [near [::suture::liberty::full_ramp $header 1.5e-9 rise] 1.875e-9]
} -result {header_derate_tt_025C_1v80 0.75 1}

test ramp-3 {an edge other than rise or fall fails} -body {
    ::suture::liberty::full_ramp [tt_header] 1.5e-9 both
} -returnCodes error -result {full_ramp: edge must be rise or fall, not "both"}

# READER
test read-1 {comments, a line without a semicolon and a continuation read, and reading stops at the first cell} -body {
    set header [::suture::liberty::read_header [file join $cases header_derate.lib]]
    list [dict get $header nominal voltage] [dict get $header thresholds slew_lower_rise] \
        [dict get $header attributes nom_voltage]
} -result {1.8 20.0 1.8000000000}

test read-2 {a missing file fails with its name} -body {
    list [catch {::suture::liberty::read_header [file join $cases nofile.lib]} message] \
        [string match "*nofile.lib: Liberty file not found" $message]
} -result {1 1}

test read-3 {a garbled header fails with the file and line} -body {
    list [catch {::suture::liberty::read_header [file join $cases header_garbled.lib]} message] \
        [string match "*header_garbled.lib:3: unexpected \"=\" after \"time_unit\"" $message]
} -result {1 1}

test read-4 {a file that does not start with a library group fails} -body {
    set path [file join $work cell_first.lib]
    set channel [open $path w]
    puts $channel "cell (\"inv\") \{\n    area : 1.0;\n\}"
    close $channel
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*cell_first.lib:1: the file starts with cell, not a library group" $message]
} -result {1 1}

test read-5 {a missing attribute fails and names it} -body {
    set path [variant no_derate "    slew_derate_from_library : 0.7500000000;\n" ""]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*no_derate.lib: library header_derate_tt_025C_1v80 has no slew_derate_from_library" $message]
} -result {1 1}

test read-6 {an attribute of a nested group does not count for the library} -body {
    set path [variant nested_only "    nom_process : 1.0000000000;\n" ""]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*nested_only.lib: library * has no nom_process" $message]
} -result {1 1}

test read-7 {a library group that never ends fails with the line it opened on} -body {
    set path [file join $work open.lib]
    set channel [open $path w]
    puts $channel "library (\"open\") \{\n    time_unit : \"1ns\";"
    close $channel
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*open.lib:1: group library (\"open\") has no closing \"\}\"" $message]
} -result {1 1}

# VALUES
test value-1 {a time unit in picoseconds} -body {
    set header [::suture::liberty::read_header [variant picoseconds {time_unit : "1ns"} {time_unit : "1ps"}]]
    dict get $header units time
} -result 1e-12

test value-2 {femtofarads as the capacitive load unit} -body {
    set header [::suture::liberty::read_header [variant femtofarads {(1.0000000000, "pf")} {(1.0000000000, "ff")}]]
    dict get $header units capacitance
} -result 1e-15

test value-3 {a time unit that is not in seconds fails with the line} -body {
    set path [variant bad_time {time_unit : "1ns"} {time_unit : "1nv"}]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*bad_time.lib:7: time_unit is not a unit of s: \"1nv\"" $message]
} -result {1 1}

test value-4 {a threshold that is not a number fails with the line} -body {
    set path [variant bad_threshold {input_threshold_pct_fall : 50.000000000} {input_threshold_pct_fall : half}]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*bad_threshold.lib:27: input_threshold_pct_fall is not a number: half" $message]
} -result {1 1}

test value-5 {a derate just above 1 fails} -body {
    set path [variant derate_over {slew_derate_from_library : 0.7500000000} {slew_derate_from_library : 1.0001}]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*derate_over.lib:34: slew_derate_from_library is 1.0001, outside 0 to 1" $message]
} -result {1 1}

test value-6 {a derate of 0 fails} -body {
    set path [variant derate_zero {slew_derate_from_library : 0.7500000000} {slew_derate_from_library : 0}]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*derate_zero.lib:34: slew_derate_from_library is 0.0, outside 0 to 1" $message]
} -result {1 1}

test value-7 {an upper slew threshold equal to the lower one fails} -body {
    set path [variant flat_slew {slew_upper_threshold_pct_fall :  80.00000000} {slew_upper_threshold_pct_fall : 20.0}]
    list [catch {::suture::liberty::read_header $path} message] \
        [string match "*flat_slew.lib:38: slew_upper_threshold_pct_fall is not above slew_lower_threshold_pct_fall" $message]
} -result {1 1}

test value-8 {an upper slew threshold just above the lower one reads} -body {
    set header [::suture::liberty::read_header [variant narrow_slew {slew_upper_threshold_pct_fall :  80.00000000} {slew_upper_threshold_pct_fall : 20.5}]]
    list [near [::suture::liberty::full_ramp $header 1.5e-9 fall] [expr {1.5e-9 * 0.75 / 0.005}]] \
        [near [::suture::liberty::full_ramp $header 1.5e-9 rise] 1.875e-9]
} -result {1 1}

cleanupTests
