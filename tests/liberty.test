package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set work [file join [temporaryDirectory] liberty]
file delete -force $work
file mkdir $work

proc kit_lib {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One line per node: depth, kind, name, then the arguments or the value.
proc outline {node {depth 0}} {
    set kind [lindex $node 0]
    switch -- $kind {
        group {
            set lines [list [list $depth group [lindex $node 1] [lindex $node 2]]]
            foreach item [lindex $node 3] {
                lappend lines {*}[outline $item [expr {$depth + 1}]]
            }
            return $lines
        }
        simple { return [list [list $depth simple [lindex $node 1] [lindex $node 2]]] }
        complex { return [list [list $depth complex [lindex $node 1] [lindex $node 2]]] }
    }
    error "node of kind $kind"
}

# The same outline taken from the text of small.lib, whose every line is one statement, by a
# rule of its own rather than by the reader.
proc text_outline {path} {
    set lines {}
    set depth 0
    set joined ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*/\*.*\*/\s*$} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(.*)\\$} $line -> before]} {
            append joined [string trim $before] " "
            continue
        }
        set line [string trim "$joined[string trim $line]"]
        set joined ""
        if {$line eq "\}"} {
            incr depth -1
        } elseif {[regexp {^(\w+) ?\((.*)\) \{$} $line -> name arguments]} {
            lappend lines [list $depth group $name [split_commas $arguments]]
            incr depth
        } elseif {[regexp {^(\w+) : (.*);$} $line -> name value]} {
            lappend lines [list $depth simple $name $value]
        } elseif {[regexp {^(\w+)\((.*)\);$} $line -> name arguments]} {
            lappend lines [list $depth complex $name [split_commas $arguments]]
        } else {
            error "$path: line not in the form of small.lib: $line"
        }
    }
    return $lines
}

# Commas outside quotes separate arguments.
proc split_commas {text} {
    if {[string trim $text] eq ""} {
        return {}
    }
    set arguments {}
    set current ""
    foreach token [regexp -all -inline {"[^"]*"|,|[^,"]+} $text] {
        if {$token eq ","} {
            lappend arguments [string trim $current]
            set current ""
        } else {
            append current $token
        }
    }
    lappend arguments [string trim $current]
    return $arguments
}

# TREE
test tree-1 {small.lib reads into the tree its own lines describe} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib]]
    set ours [outline $tree]
    set expected [text_outline [file join $cases small.lib]]
    list [llength $ours] [expr {$ours eq $expected}]
} -result {113 1}

test tree-2 {groups keep their type and arguments, attributes their text and order} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib]]
    set items [lindex $tree 3]
    list [lindex $items 0] [lindex $items 9] [lindex $tree 2] \
        [lindex $items 26] \
        [lindex [lsearch -inline -index 2 [lindex [lsearch -inline -exact -index 2 $items {{"small_dfxtp_1"}}] 3] {{"IQ"} {"IQ_N"}}]]
} -result [list {complex define {def_sim_opt library string} inline} \
    {complex capacitive_load_unit {1.0000000000 {"pf"}} inline} {{"small_tt_025C_1v80"}} \
    {group operating_conditions {{"tt_025C_1v80"}} {{simple voltage 1.8000000000} {simple process 1.0000000000} {simple temperature 25.000000000} {simple tree_type {"balanced_tree"}}}} \
    {group ff {{"IQ"} {"IQ_N"}} {{simple clocked_on {"CLK"}} {simple next_state {"D"}}}}]

test tree-3 {a continued table keeps one argument per row and its layout} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib]]
    set inverter [lsearch -inline -exact -index 2 [lindex $tree 3] {{"small_inv_1"}}]
    set pin [lsearch -inline -exact -index 2 [lindex $inverter 3] {{"Y"}}]
    set timing [lsearch -inline -exact -index 1 [lindex $pin 3] timing]
    lsearch -inline -exact -index 1 [lindex [lindex $timing 3 0] 3] values
} -result {complex values {{"0.020, 0.250"} {"0.090, 0.480"}} lines}

test tree-4 {comments, missing semicolons, a brace on its own line and several statements on a line read as small.lib} -body {
    expr {[::suture::liberty::read_tree [file join $cases irregular.lib]]
        eq [::suture::liberty::read_tree [file join $cases small.lib]]}
} -result 1

test tree-5 {a string with an escaped quote keeps its text} -body {
    set path [write_case escaped.lib "library (\"e\") \{\n    comment : \"a \\\"quoted\\\" word\";\n\}\n"]
    lindex [::suture::liberty::read_tree $path] 3 0
} -result {simple comment {"a \"quoted\" word"}}

test tree-6 {the whole-file and the line reader agree on the kit tt library} -body {
    set text [::suture::liberty::liberty_text [kit_lib]]
    set whole [::suture::liberty::whole_text $text]
    set lines [::suture::liberty::parse_lines [kit_lib] $text]
    list [llength [lindex $whole 3]] [expr {$whole eq $lines}]
} -result {498 1}

test tree-7 {the line reader gives each node its line} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib] -lines]
    set items [lindex $tree 3]
    list [lindex $tree end] [lindex $items 0 end] [lindex $items 26 end] [lindex $items 26 3 0 end]
} -result {2 3 29 30}

test tree-8 {reading with -header stops at the first cell} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib] -header]
    list [llength [lindex $tree 3]] [lsearch -index 1 [lindex $tree 3] cell]
} -result {29 -1}

# WRITER
test write-1 {small.lib written out holds its own statements, in the writer's spacing} -body {
    set tree [::suture::liberty::read_tree [file join $cases small.lib]]
    set path [::suture::liberty::write_tree $tree [file join $work small.lib]]
    set expected {}
    foreach line [lrange [split [read_text [file join $cases small.lib]] \n] 1 end] {
        if {[regexp {^(\s*)(\w+)\((.*)\);$} $line -> margin name arguments]} {
            set line "$margin$name ([join [split_commas $arguments] {, }]);"
        } elseif {[regexp {^(\s*)(\w+) \((.*)\) \{$} $line -> margin name arguments]} {
            set line "$margin$name ([join [split_commas $arguments] {, }]) \{"} elseif {[regexp {^(\s*)(\w+)\(("[^"]*", \\)$} $line -> margin name first]} {
            set line "$margin$name ($first"
        }
        lappend expected $line
    }
    expr {[read_text $path] eq [join $expected \n]}
} -result 1

test write-2 {what the writer writes reads back into the same tree} -body {
    set tree [::suture::liberty::read_tree [file join $cases irregular.lib]]
    set path [::suture::liberty::write_tree $tree [file join $work irregular.lib]]
    expr {[::suture::liberty::read_tree $path] eq $tree}
} -result 1

test write-3 {a tree that is not a library is not written} -body {
    ::suture::liberty::write_tree {group cell {{"a"}} {}} [file join $work cell.lib]
} -returnCodes error -match glob -result {*cell.lib: not written, the tree is not a library group}

# BAD INPUT
# Each names the file, the line and the token, and no library is loaded.
foreach {name expected} {
    unterminated_group  "unterminated_group.lib:1: group library (\"bad\") has no closing \"\}\""
    unterminated_string {unterminated_string.lib:4: string "a; has no closing quote}
    stray_brace         "stray_brace.lib:7: unexpected \"\}\" outside any group"
    truncated           {truncated.lib:6: the file ends inside "direction :"}
    empty               {empty.lib:1: end of file where a library group must start}
    binary              {binary.lib:1: unexpected character \x7f, which Liberty text never holds}
    bad_operator        {bad_operator.lib:5: cell a: function "A % B": unknown operator "%" at character 3 of "A % B"}
    bad_when            {bad_when.lib:5: cell a: when "A&!": operand expected after "!" at character 3 of "A&!"}
} {
    test bad-$name "$name.lib fails with its file, line and token, and loads nothing" -body {
        set before [::suture::liberty::get_libraries]
        set code [catch {::suture::liberty::read_library [file join $cases $name.lib]} message]
        list $code [string equal [file join $cases $expected] $message] \
            [expr {[::suture::liberty::get_libraries] eq $before}]
    } -result {1 1 1}
}

test bad-missing {a missing file fails with its name} -body {
    ::suture::liberty::read_library [file join $cases nofile.lib]
} -returnCodes error -match glob -result {*nofile.lib: Liberty file not found}

test bad-folder {a folder is not read} -body {
    ::suture::liberty::read_library $cases
} -returnCodes error -match glob -result {*liberty: Liberty file cannot be read}

test bad-second-library {text after the library group fails} -body {
    set path [write_case two.lib "library (\"a\") \{\n\}\nlibrary (\"b\") \{\n\}\n"]
    ::suture::liberty::read_tree $path
} -returnCodes error -match glob -result {*two.lib:3: group library after the end of the library group}

test bad-second-value {two values for one attribute fail} -body {
    set path [write_case two_values.lib "library (\"a\") \{\n    area : 1 2;\n\}\n"]
    ::suture::liberty::read_tree $path
} -returnCodes error -match glob -result {*two_values.lib:2: attribute "area" has a second value "2", or a semicolon is missing}

# QUERIES
proc kit {} {
    if {"sky130_fd_sc_hd__tt_025C_1v80" ni [::suture::liberty::get_libraries]} {
        ::suture::liberty::read_library [kit_lib]
    }
    return sky130_fd_sc_hd__tt_025C_1v80
}

proc cell {name} {
    set cells [::suture::liberty::get_cells [kit] sky130_fd_sc_hd__$name]
    if {[llength $cells] != 1} {
        error "[llength $cells] cells $name"
    }
    return [lindex $cells 0]
}

proc names {objects} {
    lmap object $objects {::suture::liberty::get_object_name $object}
}

test query-1 {dfxtp_1: its ff group, pins and the setup arc of D} -body {
    set ff [::suture::liberty::get_groups [cell dfxtp_1] ff]
    set d [lindex [::suture::liberty::get_pins [cell dfxtp_1] D] 0]
    set setup [::suture::liberty::get_timing_arcs $d -type setup_rising -related_pin CLK]
    list [names $ff] [::suture::liberty::get_attribute [lindex $ff 0] clocked_on] \
        [::suture::liberty::get_attribute [lindex $ff 0] next_state] \
        [names [::suture::liberty::get_pins [cell dfxtp_1]]] [names $setup] \
        [::suture::liberty::get_object_type [lindex $setup 0]]
} -result {sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/IQ CLK D {sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/CLK sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/D sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/Q} {{sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/D/timing[9]}} timing}

test query-2 {dlxtp_1: its latch group} -body {
    set latch [::suture::liberty::get_groups [cell dlxtp_1] latch]
    list [llength $latch] [::suture::liberty::get_attribute [lindex $latch 0] enable] \
        [::suture::liberty::get_attribute [lindex $latch 0] data_in]
} -result {1 GATE D}

test query-3 {dlclkp_1: clock gating, its statetable and its internal pin} -body {
    set cell [cell dlclkp_1]
    set table [::suture::liberty::get_groups $cell statetable]
    set internal [::suture::liberty::get_pins $cell -direction internal]
    set gclk [::suture::liberty::get_pins $cell GCLK]
    list [::suture::liberty::get_attribute $cell clock_gating_integrated_cell] \
        [::suture::liberty::get_arguments [lindex $table 0]] \
        [::suture::liberty::get_attribute [lindex $table 0] table] [names $internal] \
        [::suture::liberty::get_attribute [lindex $gclk 0] state_function] \
        [::suture::liberty::get_attribute [lindex $gclk 0] clock_gate_out_pin] \
        [names [::suture::liberty::get_timing_arcs [lindex [::suture::liberty::get_pins $cell GATE] 0] -type setup_rising -related_pin CLK]]
} -result {latch_posedge {{CLK GATE} M0} {L L : - : L,L H : - : H,H - : - : N} sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dlclkp_1/M0 (CLK*M0) true {{sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dlclkp_1/GATE/timing[10]}}}

test query-4 {dfrtp_4: clear on the ff, the clear arc of Q, recovery and removal of RESET_B} -body {
    set cell [cell dfrtp_4]
    set q [lindex [::suture::liberty::get_pins $cell Q] 0]
    set reset [lindex [::suture::liberty::get_pins $cell RESET_B] 0]
    list [::suture::liberty::get_attribute [lindex [::suture::liberty::get_groups $cell ff] 0] clear] \
        [::suture::liberty::get_attribute [lindex [::suture::liberty::get_timing_arcs $q -type clear] 0] timing_sense] \
        [::suture::liberty::get_attribute [lindex [::suture::liberty::get_timing_arcs $q -type clear] 0] related_pin] \
        [llength [::suture::liberty::get_timing_arcs $reset -type recovery_rising -related_pin CLK]] \
        [llength [::suture::liberty::get_timing_arcs $reset -type removal_rising -related_pin CLK]] \
        [llength [::suture::liberty::get_timing_arcs $reset -type removal_rising -related_pin D]]
} -result {!RESET_B positive_unate RESET_B 1 1 0}

test query-5 {inv_1: a negative_unate arc, found by its sense and by the combinational default} -body {
    set y [lindex [::suture::liberty::get_pins [cell inv_1] Y] 0]
    list [llength [::suture::liberty::get_timing_arcs $y -sense negative_unate -related_pin A]] \
        [llength [::suture::liberty::get_timing_arcs $y -sense positive_unate]] \
        [llength [::suture::liberty::get_timing_arcs $y -type combinational]] \
        [::suture::liberty::get_attribute $y function] \
        [::suture::liberty::function_text [::suture::liberty::get_function $y function]]
} -result {1 0 1 (!A) !A}

test query-6 {a when on leakage_power groups, and one picked by its when} -body {
    set leakage [::suture::liberty::get_groups [cell dfxtp_1] leakage_power]
    set whens [lmap group $leakage {::suture::liberty::get_attribute $group when}]
    list [llength $leakage] [lindex $whens 0] [lsearch -exact $whens {!CLK&!D&Q}]
} -result {8 CLK&D&!Q 7}

test query-7 {a when on a timing group, in small.lib since the kit's tt timing groups carry none} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name query_when]
    set y [lindex [::suture::liberty::get_pins [lindex [::suture::liberty::get_cells $library small_inv_1] 0] Y] 0]
    list [llength [::suture::liberty::get_timing_arcs $y -related_pin A -when 1]] \
        [llength [::suture::liberty::get_timing_arcs $y -related_pin A -when A]] \
        [::suture::liberty::get_attribute [lindex [::suture::liberty::get_timing_arcs $y -when 1] 0] when]
} -cleanup {
    catch {::suture::liberty::remove_library query_when}
} -result {1 0 1}

test query-8 {pg_pin, operating_conditions and lu_table_template} -body {
    set library [::suture::liberty::get_library [kit]]
    set conditions [::suture::liberty::get_groups $library operating_conditions]
    set template [::suture::liberty::get_groups $library lu_table_template vio_3_3_1]
    set power [::suture::liberty::get_pg_pins [cell dfxtp_1] VPWR]
    list [names $conditions] [::suture::liberty::get_attribute [lindex $conditions 0] voltage] \
        [::suture::liberty::get_attribute [lindex $template 0] variable_2] \
        [::suture::liberty::get_attribute [lindex $template 0] index_1] \
        [::suture::liberty::get_attribute [lindex $power 0] pg_type]
} -result {sky130_fd_sc_hd__tt_025C_1v80/tt_025C_1v80 1.8000000000 constrained_pin_transition {{1, 2, 3}} primary_power}

test query-9 {a missing attribute and an unknown library fail} -body {
    list [catch {::suture::liberty::get_attribute [cell dfxtp_1] function} one] $one \
        [catch {::suture::liberty::get_cells nolibrary} two] $two
} -result {1 {sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1 has no attribute function} 1 {no library nolibrary is loaded}}

# EDITS
test edit-1 {set_attribute changes one value, keeps its quotes, and the written file reads it back} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name edit_small]
    set inverter [lindex [::suture::liberty::get_cells $library small_inv_1] 0]
    set pin [lindex [::suture::liberty::get_pins $inverter Y] 0]
    ::suture::liberty::set_attribute $inverter area 4.0
    ::suture::liberty::set_attribute $pin function {(!A)'}
    ::suture::liberty::set_attribute $pin max_capacitance 0.07
    set path [::suture::liberty::write_library $library [file join $work edited.lib]]
    set again [::suture::liberty::read_library $path -name edit_again]
    set inverter [lindex [::suture::liberty::get_cells $again small_inv_1] 0]
    set pin [lindex [::suture::liberty::get_pins $inverter Y] 0]
    list [::suture::liberty::get_attribute $inverter area] [::suture::liberty::get_attribute $pin function] \
        [::suture::liberty::get_attribute $pin max_capacitance] \
        [lindex [::suture::liberty::object_node $pin] 3 end] \
        [expr {[string first {function : "(!A)'";} [read_text $path]] > 0}]
} -cleanup {
    catch {::suture::liberty::remove_library edit_small}
    catch {::suture::liberty::remove_library edit_again}
} -result {4.0 (!A)' 0.07 {simple max_capacitance 0.07} 1}

test edit-2 {set_attribute refuses a function string that does not parse} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name edit_bad]
    set pin [lindex [::suture::liberty::get_pins [lindex [::suture::liberty::get_cells $library small_inv_1] 0] Y] 0]
    ::suture::liberty::set_attribute $pin function {A %}
} -cleanup {
    catch {::suture::liberty::remove_library edit_bad}
} -returnCodes error -result {set_attribute: edit_bad/small_inv_1/Y: function: unknown operator "%" at character 3 of "A %"}

test edit-3 {a library name loaded twice fails} -body {
    ::suture::liberty::read_library [file join $cases small.lib] -name edit_twice
    ::suture::liberty::read_library [file join $cases small.lib] -name edit_twice
} -cleanup {
    catch {::suture::liberty::remove_library edit_twice}
} -returnCodes error -result {read_library: library edit_twice is loaded already; remove_library it first or give -name}

cleanupTests
