package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set cases [file join [file dirname [file normalize [info script]]] cases units]
set work [file join [temporaryDirectory] units]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc small_tree {} {
    return [::suture::liberty::read_tree [file join $::cases small.lib]]
}

proc scale_text {tree units} {
    return [::suture::liberty::emit [::suture::liberty::scale_tree $tree $units]]\n
}

# A copy of small.lib with one text replaced, loaded under NAME
proc variant {name from to} {
    set text [read_text [file join $::cases small.lib]]
    if {$from ne "" && [string first $from $text] < 0} {
        error "small.lib has no \"$from\""
    }
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [::suture::liberty::read_library $path -name $name]
}

proc scale_variant {name from to args} {
    try {
        variant $name $from $to
        ::suture::liberty::scale_units $name {*}$args
    } finally {
        catch {::suture::liberty::remove_library $name}
    }
}

# Every number token of every value of a tree, in order
proc numbers {node} {
    set found {}
    switch -- [lindex $node 0] {
        group {
            set texts [lindex $node 2]
            foreach item [lindex $node 3] {
                lappend found {*}[numbers $item]
            }
        }
        simple { set texts [list [lindex $node 2]] }
        complex { set texts [lindex $node 2] }
    }
    set own {}
    foreach text $texts {
        lappend own {*}[regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $text]
    }
    return [concat $own $found]
}

proc value_of {library path name} {
    ::suture::liberty::get_attribute [list $library $path] $name
}

# DECIMAL SHIFT
test shift-1 {the decimal point moves in the text, with every digit kept} -body {
    lmap {text power} {
        0.0123456789 3   1.5000000000 3   1500.0000000 -3   0.0000000000 3   0.0000000 -3
        1 3   1000 -3   -0.0975 3   -0.0975 -3   1.42e-05 3   1.42e-05 -3   1.42e-05 5
        0.00000000001 3   0.00000001 -3   0.0005 4   12.5 -3   -0.5 6
    } {
        ::suture::liberty::shift_value $text $power
    }
} -result {12.3456789 1500.0000000 1.5000000000 0.0000000 0.0000000000 1000 1.000 -97.5 -0.0000975 1.42e-02 1.42e-08 1.42e+00 0.00000001 0.00000000001 5 0.0125 -500000}

test shift-2 {in a quoted list only the numbers change, and the separators stay} -body {
    lmap {text power} {
        {"0.1, 0.2"} 3   {"0.1, 0.2"} -3   {" 9.448280000, 0.6116490000"} 3   {"1,2 ,  3"} 3
        {"-0.5000, 0.0"} -2
    } {
        ::suture::liberty::shift_value $text $power
    }
} -result {{"100, 200"} {"0.0001, 0.0002"} {" 9448.280000, 611.6490000"} {"1000,2000 ,  3000"} {"-0.005000, 0.000"}}

test shift-3 {a value that is not all numbers gives an empty text} -body {
    lmap text {A {"1, x"} {"1, "} {""} 1.2.3 2*x {"0.5} VDD*0.7} {
        ::suture::liberty::shift_value $text 3
    }
} -result {{} {} {} {} {} {} {} {}}

test shift-4 {the joined pass and the pass over each number agree on the tables of small.lib} -body {
    set texts {}
    foreach token [numbers [small_tree]] {
        lappend texts $token
    }
    lappend texts {"0.0100000000, 1.5000000000"} {"-0.0032019000, -0.0031488000"} {"1.2500000000, 0.0010000000"}
    set unequal {}
    foreach power {1 2 3 4 6 9 -1 -2 -3 -6 -9} {
        set joined [::suture::liberty::shift_values $texts $power]
        set each [lmap text $texts {::suture::liberty::shift_each $text $power}]
        if {$joined ne $each} {
            lappend unequal $power
        }
    }
    list [llength $texts] $unequal
} -result {110 {}}

# SMALL LIBRARY
test small-1 {small.lib is in the writer's layout, so the expected files can be compared byte for byte} -body {
    expr {[string cat [::suture::liberty::emit [small_tree]] \n] eq [read_text [file join $cases small.lib]]}
} -result 1

test small-2 {-time 1ps -capacitance 1ff gives small_ps_ff.lib} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name small_ps_ff]
    set result [::suture::liberty::scale_units $library -time 1ps -capacitance 1ff]
    set path [::suture::liberty::write_library $library [file join $work small_ps_ff.lib]]
    list $result [expr {[read_text $path] eq [read_text [file join $cases small_ps_ff.lib]]}]
} -cleanup {
    catch {::suture::liberty::remove_library small_ps_ff}
} -result {small_ps_ff 1}

test small-3 {-voltage 1mV gives small_mv.lib, with energy by 1e6 and leakage unchanged} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name small_mv]
    ::suture::liberty::scale_units $library -voltage 1mV
    set path [::suture::liberty::write_library $library [file join $work small_mv.lib]]
    expr {[read_text $path] eq [read_text [file join $cases small_mv.lib]]}
} -cleanup {
    catch {::suture::liberty::remove_library small_mv}
} -result 1

test small-4 {ns to ps and back gives the same numbers, and the same text but for integers} -body {
    set tree [small_tree]
    set back [::suture::liberty::scale_tree [::suture::liberty::scale_tree $tree {time 1ps capacitance 1ff}] \
        {time 1ns capacitance 1pf}]
    set before [numbers $tree]
    set after [numbers $back]
    set unequal {}
    set integers 0
    foreach old $before new $after {
        if {$old eq $new} {
            continue
        }
        if {[regexp {^\d+$} $old] && $new eq "$old.000"} {
            incr integers
            continue
        }
        lappend unequal $old $new
    }
    set doubles [expr {[llength $before] == [llength $after]}]
    foreach old $before new $after {
        if {$old != $new} {
            set doubles 0
        }
    }
    list [llength $before] $doubles $integers $unequal
} -result {107 1 10 {}}

test small-5 {the 11-place value survives a round trip unchanged} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name small_places]
    set y [lindex [::suture::liberty::get_pins [lindex [::suture::liberty::get_cells $library small_inv_1] 0] Y] 0]
    set rise [lindex [::suture::liberty::get_groups [lindex [::suture::liberty::get_timing_arcs $y] 0] cell_rise] 0]
    set texts [list [::suture::liberty::get_attribute $rise values]]
    ::suture::liberty::scale_units $library -time 1ps
    lappend texts [::suture::liberty::get_attribute $rise values]
    ::suture::liberty::scale_units $library -time 1ns
    lappend texts [::suture::liberty::get_attribute $rise values]
} -cleanup {
    catch {::suture::liberty::remove_library small_places}
} -result {{{0.00000000001, 0.9350652000} {0.7767930000, 1.6200000000}} {{0.00000001, 935.0652000} {776.7930000, 1620.0000000}} {{0.00000000001, 0.9350652000} {0.7767930000, 1.6200000000}}}

test small-6 {current, resistance and leakage power scale by their own units} -body {
    set library [::suture::liberty::read_library [file join $cases small.lib] -name small_other]
    ::suture::liberty::scale_units $library -current 1uA -resistance 1ohm -power 1pW
    set root [::suture::liberty::get_library $library]
    set cell [lindex [::suture::liberty::get_cells $library small_inv_1] 0]
    set wire [lindex [::suture::liberty::get_groups $root wire_load] 0]
    set leakage [lindex [::suture::liberty::get_groups $cell leakage_power] 0]
    set stage [lindex [::suture::liberty::get_groups [lindex [::suture::liberty::get_pins $cell Y] 0] ccsn_first_stage] 0]
    set current [lindex [::suture::liberty::get_groups $stage dc_current] 0]
    list [::suture::liberty::get_attribute $root current_unit] \
        [::suture::liberty::get_attribute $root pulling_resistance_unit] \
        [::suture::liberty::get_attribute $root leakage_power_unit] \
        [::suture::liberty::get_attribute $root default_cell_leakage_power] \
        [::suture::liberty::get_attribute $wire resistance] [::suture::liberty::get_attribute $wire capacitance] \
        [::suture::liberty::get_attribute $cell cell_leakage_power] \
        [::suture::liberty::get_attribute $leakage value] \
        [::suture::liberty::get_attribute $current values] [::suture::liberty::get_attribute $current index_1]
} -cleanup {
    catch {::suture::liberty::remove_library small_other}
} -result {1uA 1ohm 1pW 0.0000000 74.5 1.42e-05 12.3456789 1.7945000 {{1250.0000000, 1.0000000} {611.6490000, -55.3094000}} {{-1.8000000000, 0.9000000000}}}

test small-7 {capacitive_load_unit takes any power of ten of its number, and keeps the old text when it is equal} -body {
    set tree [small_tree]
    lmap units {{capacitance 1ff} {capacitance 10ff} {capacitance 0.1pf} {capacitance 1.0pf} {capacitance 1000ff}} {
        set scaled [::suture::liberty::scale_tree $tree $units]
        list [lindex [::suture::liberty::node_attributes $scaled capacitive_load_unit] 0 2] \
            [lindex [::suture::liberty::node_attributes $scaled default_input_pin_cap] 0 2]
    }
} -result {{{1.0000000000 {"ff"}} 0.0000000} {{10 {"ff"}} 0.00000000} {{0.1 {"pf"}} 0.000000000} {{1.0000000000 {"pf"}} 0.0000000000} {{1.0000000000 {"pf"}} 0.0000000000}}

test small-8 {a unit attribute keeps its layout, quoted or not} -body {
    set library [variant small_bare {time_unit : "1ns";} {time_unit : 1ns;}]
    set text [read_text [file join $cases small.lib]]
    set text [string map {{capacitive_load_unit (1.0000000000, "pf");} {capacitive_load_unit (1, pf);}} $text]
    set tree [::suture::liberty::parse_tree $text bare_pf]
    set scaled [::suture::liberty::scale_tree $tree {capacitance 1ff}]
    ::suture::liberty::scale_units $library -time 10ps
    list [::suture::liberty::node_attributes [::suture::liberty::library_tree $library] time_unit] \
        [::suture::liberty::node_attributes $scaled capacitive_load_unit] \
        [::suture::liberty::get_attribute [::suture::liberty::get_library $library] default_max_transition]
} -cleanup {
    catch {::suture::liberty::remove_library small_bare}
} -result {{{simple time_unit 10ps}} {{complex capacitive_load_unit {1 ff} inline}} 150.00000000}

test small-9 {a unit equal to the old one changes nothing, and a tree read with lines keeps them} -body {
    set tree [small_tree]
    set lined [::suture::liberty::read_tree [file join $cases small.lib] -lines]
    set scaled [::suture::liberty::scale_tree $lined {time 1ps}]
    list [expr {[::suture::liberty::scale_tree $tree {time 1ns capacitance 1pf voltage 1V}] eq $tree}] \
        [lindex $scaled 3 12] [lindex $scaled end]
} -result {1 {simple default_max_transition 1500.0000000 14} 1}

# UNIT LIMITS
# The first unit of each pair is the last one Liberty allows, the second is just past it.
foreach {name option inside outside attribute} {
    time-large -time 1ns 10ns time_unit
    time-small -time 1ps 0.1ps time_unit
    time-step -time 100ps 1000ps time_unit
    voltage-large -voltage 1V 10V voltage_unit
    voltage-small -voltage 1mV 0.1mV voltage_unit
    current-large -current 1A 10A current_unit
    current-small -current 1uA 100nA current_unit
    resistance-large -resistance 1kohm 10kohm pulling_resistance_unit
    resistance-small -resistance 1ohm 0.1ohm pulling_resistance_unit
    power-large -power 1mW 10mW leakage_power_unit
    power-small -power 1pW 100fW leakage_power_unit
    capacitance-ratio -capacitance 0.1pf 0.3pf capacitive_load_unit
} {
    test limit-$name "$option $inside scales and $option $outside fails" -body {
        set library [::suture::liberty::read_library [file join $cases small.lib] -name limit_$name]
        ::suture::liberty::scale_units $library $option $inside
        set code [catch {::suture::liberty::scale_units $library $option $outside} message]
        list $code [string match "unknown unit \"$outside\" for $attribute*" $message]
    } -cleanup {
        catch {::suture::liberty::remove_library limit_$name}
    } -result {1 1}
}

# BAD UNITS AND OPTIONS
test bad-unit-3ps {-time 3ps fails naming the unit and the attribute} -body {
    scale_variant bad_3ps {} {} -time 3ps
} -returnCodes error -result {unknown unit "3ps" for time_unit, which takes 1ps, 10ps, 100ps, 1ns}

test bad-unit-furlong {-time 1furlong fails} -body {
    scale_variant bad_furlong {} {} -time 1furlong
} -returnCodes error -result {unknown unit "1furlong" for time_unit, which takes 1ps, 10ps, 100ps, 1ns}

test bad-unit-ratio {-capacitance 0.3pf fails from pf, since the ratio is no power of ten} -body {
    scale_variant bad_ratio {} {} -capacitance 0.3pf
} -returnCodes error -result {unknown unit "0.3pf" for capacitive_load_unit, whose ratio to 1.0000000000pf is not a power of ten}

test bad-unit-library {a library whose time_unit is "1ms" fails even for another option} -body {
    scale_variant bad_ms {time_unit : "1ns";} {time_unit : "1ms";} -voltage 1mV
} -returnCodes error -result {library small_units: unknown unit "1ms" for time_unit, which takes 1ps, 10ps, 100ps, 1ns}

test bad-unit-garbled {a garbled capacitive_load_unit fails} -body {
    list [catch {scale_variant bad_nf {"pf");} {"nf");} -time 1ps} one] $one \
        [catch {scale_variant bad_number {(1.0000000000, "pf")} {(one, "pf")} -time 1ps} two] $two \
        [catch {scale_variant bad_count {(1.0000000000, "pf")} {(1.0000000000)} -time 1ps} three] $three
} -result {1 {library small_units: unknown unit "1.0000000000nf" for capacitive_load_unit, which takes a positive number with ff or pf} 1 {library small_units: unknown unit "onepf" for capacitive_load_unit, which takes a positive number with ff or pf} 1 {library small_units: capacitive_load_unit must be a number and ff or pf}}

test bad-unit-zero {-capacitance 0ff fails} -body {
    scale_variant bad_zero {} {} -capacitance 0ff
} -returnCodes error -result {unknown unit "0ff" for capacitive_load_unit, which takes a positive number with ff or pf}

test bad-missing-unit {-current on a library with no current_unit fails naming the attribute} -body {
    scale_variant bad_no_current {    current_unit : "1mA";
} {} -current 1uA
} -returnCodes error -result {library small_units has no current_unit, so it cannot be scaled to 1uA}

test bad-option {an unknown option fails} -body {
    scale_variant bad_option {} {} -length 1um
} -returnCodes error -result {scale_units: unknown option "-length", the options are -time, -capacitance, -voltage, -current, -resistance, -power}

test bad-option-value {an option without its value fails} -body {
    scale_variant bad_value {} {} -time 1ps -capacitance
} -returnCodes error -result {scale_units: -capacitance needs a unit}

test bad-kind {scale_tree refuses a kind it does not know} -body {
    ::suture::liberty::scale_tree [small_tree] {energy 1fJ}
} -returnCodes error -result {scale_tree: unknown kind "energy", the kinds are time, capacitance, voltage, current, resistance, power}

test bad-tree {a tree that is not a library group is not scaled} -body {
    ::suture::liberty::scale_tree {group cell {{"a"}} {}} {time 1ps}
} -returnCodes error -result {scale_tree: the tree is not a library group}

test bad-not-loaded {a library that is not loaded fails} -body {
    ::suture::liberty::scale_units no_such_library -time 1ps
} -returnCodes error -result {no library no_such_library is loaded}

# STRICT RULES
test strict-attribute {a numeric attribute with no rule fails with its group path} -body {
    scale_variant strict_attribute {            max_capacitance : 0.1400000000;} \
        "            max_capacitance : 0.1400000000;\n            drive_resistance : 0.25;" -time 1ps
} -returnCodes error -result {library small_units/cell small_inv_1/pin Y: attribute drive_resistance (0.25) has no unit rule}

test strict-attribute-unscaled {the rule holds when no unit changes} -body {
    scale_variant strict_unscaled {    revision : 1.0000000000;} {    revision : 1.0000000000;
    fanout_scale : 2;} -time 1ns
} -returnCodes error -result {library small_units: attribute fanout_scale (2) has no unit rule}

test strict-complex {a complex attribute with a number and no rule fails} -body {
    scale_variant strict_complex {        fanout_length (1, 23.2746);} \
        "        fanout_length (1, 23.2746);\n        wire_length (1, 0.5);" -capacitance 1ff
} -returnCodes error -result {library small_units/wire_load Small: attribute wire_length has no unit rule}

test strict-expression {a capacitance that is an expression fails} -body {
    scale_variant strict_expression {capacitance : 0.0023520000;} {capacitance : "2 * 0.001";} -capacitance 1ff
} -returnCodes error -result {library small_units/cell small_inv_1/pin A: capacitance "2 * 0.001" is a capacitance that is not a number}

test strict-expression-unscaled {an expression of a kind that does not scale is left alone} -body {
    set library [variant strict_kept {vih : 1.4100000000;} {vih : "0.7 * VDD";}]
    ::suture::liberty::scale_units $library -time 1ps
    ::suture::liberty::get_attribute [lindex [::suture::liberty::get_groups [::suture::liberty::get_library $library] input_voltage] 0] vih
} -cleanup {
    catch {::suture::liberty::remove_library strict_kept}
} -result {0.7 * VDD}

test strict-template {a table whose template is not defined fails} -body {
    scale_variant strict_template {cell_rise ("del_2_2")} {cell_rise ("del_9_9")} -time 1ps
} -returnCodes error -result {library small_units/cell small_inv_1/pin Y/timing[3]/cell_rise del_9_9: template del_9_9 is not defined}

test strict-variable {a template variable with no rule fails} -body {
    scale_variant strict_variable {variable_2 : "normalized_voltage";} {variable_2 : "output_net_resistance";} -time 1ps
} -returnCodes error -result {library small_units/lu_table_template driver_waveform_template: template variable output_net_resistance has no unit rule}

test strict-index {an index with no variable in its template fails} -body {
    scale_variant strict_index {                        index_3 ("0.1087483000, 0.1567378000");} \
        "                        index_3 (\"0.1087483000, 0.1567378000\");\n                        index_4 (\"1.0\");" -time 1ps
} -returnCodes error -result {library small_units/cell small_inv_1/pin Y/ccsn_first_stage[5]/output_voltage_rise[3]/vector ccsn_ovrf: index_4 has no variable_4 in template ccsn_ovrf}

test strict-table {a table type with no rule fails} -body {
    scale_variant strict_table {cell_rise ("del_2_2")} {cell_rize ("del_2_2")} -time 1ps
} -returnCodes error -result {library small_units/cell small_inv_1/pin Y/timing[3]/cell_rize del_2_2: table type cell_rize has no unit rule}

test strict-vector {a vector under a group with no rule fails} -body {
    scale_variant strict_vector {output_voltage_rise ()} {output_noise_rise ()} -time 1ps
} -returnCodes error -result {library small_units/cell small_inv_1/pin Y/ccsn_first_stage[5]/output_noise_rise[3]/vector ccsn_ovrf: table type vector in output_noise_rise has no unit rule}

test strict-unchanged {a failed scale leaves the loaded library as it was} -body {
    set library [variant strict_same {cell_rise ("del_2_2")} {cell_rise ("del_9_9")}]
    set before [::suture::liberty::library_tree $library]
    catch {::suture::liberty::scale_units $library -time 1ps}
    expr {[::suture::liberty::library_tree $library] eq $before}
} -cleanup {
    catch {::suture::liberty::remove_library strict_same}
} -result 1

# KIT TT LIBRARY
proc kit_lib {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

# Three values at known places: a cell_rise value and the rise_power value of dfxtp_1 Q, and
# the capacitance of its D pin
proc kit_values {library} {
    set cell [lindex [::suture::liberty::get_cells $library sky130_fd_sc_hd__dfxtp_1] 0]
    set q [lindex [::suture::liberty::get_pins $cell Q] 0]
    set d [lindex [::suture::liberty::get_pins $cell D] 0]
    set arc [lindex [::suture::liberty::get_timing_arcs $q -related_pin CLK] 0]
    set rise [lindex [::suture::liberty::get_groups $arc cell_rise] 0]
    set power [lindex [::suture::liberty::get_groups [lindex [::suture::liberty::get_groups $q internal_power] 0] rise_power] 0]
    list [lindex [split [lindex [::suture::liberty::get_attribute $rise values] 0] ,] 0] \
        [::suture::liberty::get_attribute $d capacitance] \
        [lindex [split [lindex [::suture::liberty::get_attribute $power values] 0] ,] 0]
}

test kit-1 {the tt library in ps and ff: three values by 1000 and the unit attributes} -body {
    set library [::suture::liberty::read_library [kit_lib] -name kit_ps]
    set before [kit_values $library]
    set start [clock milliseconds]
    ::suture::liberty::scale_units $library -time 1ps -capacitance 1ff
    puts [format "kit-1: scale_units -time 1ps -capacitance 1ff on the tt library, %.2f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set after [kit_values $library]
    set root [::suture::liberty::get_library $library]
    list $before $after [lmap old $before new $after {expr {abs($new - 1000 * $old) <= 1e-12 * $new}}] \
        [::suture::liberty::get_attribute $root time_unit] \
        [::suture::liberty::get_attribute $root capacitive_load_unit] \
        [::suture::liberty::get_attribute $root voltage_unit]
} -result {{0.2692208000 0.0016780000 0.0177646000} {269.2208000 1.6780000 17.7646000} {1 1 1} 1ps {1.0000000000 ff} 1V}

test kit-2 {back to ns and pf, the tt library writes as the original but for numbers that became integers} -body {
    set library kit_ps
    set start [clock milliseconds]
    ::suture::liberty::scale_units $library -time 1ns -capacitance 1pf
    puts [format "kit-2: scale_units -time 1ns -capacitance 1pf on the tt library, %.2f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set back [split [::suture::liberty::emit [::suture::liberty::library_tree $library]] \n]
    set original [split [::suture::liberty::emit [::suture::liberty::read_tree [kit_lib]]] \n]
    set other {}
    set integers 0
    foreach old $original new $back {
        if {$old eq $new} {
            continue
        }
        if {[regsub -all {(\m\d+)\.000\M} $new {\1} plain] > 0 && $plain eq $old} {
            incr integers
            continue
        }
        lappend other $old $new
    }
    list [llength $original] [llength $back] $integers [lrange $other 0 3]
} -cleanup {
    catch {::suture::liberty::remove_library kit_ps}
} -result {172721 172721 9 {}}

cleanupTests
