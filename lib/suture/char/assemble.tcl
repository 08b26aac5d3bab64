namespace eval ::suture::char {
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}
    variable header_complex {capacitive_load_unit technology library_features}
    variable header_written {technology delay_model voltage_map default_operating_conditions operating_conditions}
}

# RESULT FILES
proc ::suture::char::result_path {folder job} {
    return [file join $folder $job result.tcl]
}

proc ::suture::char::require {result path args} {
    foreach key $args {
        if {![dict exists $result $key]} {
            error "$path: no $key"
        }
    }
}

proc ::suture::char::expect {result path key expected} {
    require $result $path $key
    if {[dict get $result $key] ne $expected} {
        error "$path: $key is \"[dict get $result $key]\", expected \"$expected\""
    }
}

proc ::suture::char::load_result {folder cell corner job} {
    set path [result_path $folder $job]
    set result [::suture::read_dict_file $path]
    expect $result $path cell [dict get $cell name]
    expect $result $path corner [dict get $corner name]
    expect $result $path job $job
    return $result
}

# Every job of an arc must have its file: an arc is written whole or not at all.
proc ::suture::char::arc_results {folder cell corner name} {
    set single [dict create arcs [dict create $name [dict get $cell arcs $name]] arc_order [list $name]]
    set finished {}
    set missing {}
    foreach job [::suture::recipe::jobs $single] {
        if {[file exists [result_path $folder $job]]} {
            lappend finished $job
        } else {
            lappend missing [result_path $folder $job]
        }
    }
    if {[llength $missing] > 0} {
        set detail "no result file [join $missing {, }]"
        if {[llength $finished] > 0} {
            append detail " (only job [join $finished {, }] has one)"
        }
        error "[dict get $cell name] arc $name: $detail"
    }
    set results {}
    foreach job $finished {
        dict set results $job [load_result $folder $cell $corner $job]
    }
    return $results
}

# UNITS
proc ::suture::char::to_units {values unit} {
    lmap value $values {expr {$value / $unit}}
}

proc ::suture::char::rows_to_units {rows unit} {
    lmap row $rows {to_units $row $unit}
}

proc ::suture::char::header_unit {corner name} {
    set units [dict get $corner header units]
    if {![dict exists $units $name]} {
        error "corner [dict get $corner name]: header has no $name unit"
    }
    return [dict get $units $name]
}

# TABLES
proc ::suture::char::checked_table {path name index_1 index_2 rows} {
    if {[catch {::suture::liberty::check_table $index_1 $index_2 $rows} message]} {
        error "$path: $name: $message"
    }
}

proc ::suture::char::template_name {prefix index_1 index_2} {
    return ${prefix}_template_[llength $index_1]x[llength $index_2]
}

# A refined table writes its own index_1 and index_2, and its template keeps the first grid.
proc ::suture::char::first_indices {result} {
    if {[dict exists $result first index_1] && [dict exists $result first index_2]} {
        return [list [dict get $result first index_1] [dict get $result first index_2]]
    }
    return [list [dict get $result index_1] [dict get $result index_2]]
}

proc ::suture::char::placeholders {count} {
    set values {}
    for {set point 1} {$point <= $count} {incr point} {
        lappend values $point
    }
    return $values
}

proc ::suture::char::table_group {type template index_1 index_2 rows} {
    return [::suture::liberty::group $type [list [::suture::liberty::quoted $template]] \
        [::suture::liberty::index index_1 $index_1] \
        [::suture::liberty::index index_2 $index_2] \
        [::suture::liberty::table_values $rows]]
}

# DELAY ARC
proc ::suture::char::delay_timing {name arc result path corner} {
    variable delay_tables
    expect $result $path kind delay
    expect $result $path arc $name
    expect $result $path timing_type [dict get $arc type]
    expect $result $path related_pin [dict get $arc related]
    expect $result $path pin [dict get $arc pin]
    expect $result $path timing_sense [dict get $arc sense]
    require $result $path index_1 index_2 values
    set index_1 [dict get $result index_1]
    set index_2 [dict get $result index_2]
    set time [header_unit $corner time]
    set capacitance [header_unit $corner capacitance]
    lassign [first_indices $result] first_1 first_2
    set template [template_name delay $first_1 $first_2]
    set node [list timing {} \
        [::suture::liberty::simple related_pin [::suture::liberty::quoted [dict get $arc related]]] \
        [::suture::liberty::simple timing_type [::suture::liberty::quoted [dict get $arc type]]] \
        [::suture::liberty::simple timing_sense [::suture::liberty::quoted [dict get $arc sense]]]]
    foreach table $delay_tables {
        if {$table ni [::suture::recipe::delay_tables $arc]} {
            continue
        }
        if {![dict exists $result values $table]} {
            error "$path: no $table table"
        }
        set rows [dict get $result values $table]
        checked_table $path $table $index_1 $index_2 $rows
        lappend node [table_group $table $template [to_units $index_1 $time] \
            [to_units $index_2 $capacitance] [rows_to_units $rows $time]]
    }
    set definition [dict create variable_1 input_net_transition variable_2 total_output_net_capacitance \
        index_1 [placeholders [llength $first_1]] index_2 [placeholders [llength $first_2]]]
    return [dict create node [::suture::liberty::group {*}$node] templates [dict create $template $definition]]
}

# CONSTRAINT ARC
# The rise_constraint comes from the job of the rising data edge and the fall_constraint from the
# falling one; each result also names its edge, and the two must agree.
proc ::suture::char::constraint_timing {name arc results corner folder {left_out {}}} {
    set time [header_unit $corner time]
    set node [list timing {} \
        [::suture::liberty::simple related_pin [::suture::liberty::quoted [dict get $arc related]]] \
        [::suture::liberty::simple timing_type [::suture::liberty::quoted [dict get $arc type]]]]
    set templates {}
    foreach edge {rise fall} {
        set job ${name}_$edge
        if {$job in $left_out} {
            continue
        }
        set result [dict get $results $job]
        set path [result_path $folder $job]
        expect $result $path kind constraint
        expect $result $path arc $name
        expect $result $path timing_type [dict get $arc type]
        expect $result $path related_pin [dict get $arc related]
        expect $result $path pin [dict get $arc pin]
        expect $result $path edge $edge
        require $result $path index_1 index_2 values
        set index_1 [dict get $result index_1]
        set index_2 [dict get $result index_2]
        set rows [dict get $result values]
        checked_table $path values $index_1 $index_2 $rows
        lassign [first_indices $result] first_1 first_2
        set template [template_name constraint $first_1 $first_2]
        dict set templates $template [dict create \
            variable_1 related_pin_transition variable_2 constrained_pin_transition \
            index_1 [placeholders [llength $first_1]] index_2 [placeholders [llength $first_2]]]
        lappend node [table_group ${edge}_constraint $template [to_units $index_1 $time] \
            [to_units $index_2 $time] [rows_to_units $rows $time]]
    }
    return [dict create node [::suture::liberty::group {*}$node] templates $templates]
}

# CAPACITANCE ARC
proc ::suture::char::pin_capacitances {name arc result path} {
    expect $result $path kind capacitance
    expect $result $path arc $name
    require $result $path values
    set capacitances {}
    foreach pin [dict get $arc pins] {
        foreach key {rise_capacitance fall_capacitance} {
            if {![dict exists $result values $pin $key]} {
                error "$path: no $key for pin $pin"
            }
            set value [dict get $result values $pin $key]
            if {![::suture::liberty::is_number $value] || $value <= 0} {
                error "$path: $key of pin $pin is \"$value\", not a positive number"
            }
            dict set capacitances $pin $key $value
        }
    }
    return $capacitances
}

# PG PINS
proc ::suture::char::pg_pin_of_type {cell type} {
    set names {}
    dict for {name pg_type} [dict get $cell pg_pins] {
        if {$pg_type eq $type} {
            lappend names $name
        }
    }
    if {[llength $names] > 1} {
        error "[dict get $cell name]: more than one $type pg_pin ([join $names {, }])"
    }
    return [lindex $names 0]
}

proc ::suture::char::pg_pin_groups {cell} {
    set bias [dict create primary_power [pg_pin_of_type $cell nwell] \
        primary_ground [pg_pin_of_type $cell pwell]]
    set groups {}
    dict for {name pg_type} [dict get $cell pg_pins] {
        set items [list [::suture::liberty::simple pg_type [::suture::liberty::quoted $pg_type]]]
        if {$pg_type in {nwell pwell}} {
            lappend items [::suture::liberty::simple physical_connection [::suture::liberty::quoted device_layer]]
        }
        if {[dict exists $bias $pg_type] && [dict get $bias $pg_type] ne {}} {
            lappend items [::suture::liberty::simple related_bias_pin \
                [::suture::liberty::quoted [dict get $bias $pg_type]]]
        }
        lappend items [::suture::liberty::simple voltage_name [::suture::liberty::quoted $name]]
        lappend groups [::suture::liberty::group pg_pin [list [::suture::liberty::quoted $name]] {*}$items]
    }
    return $groups
}

# STORAGE
proc ::suture::char::storage_group {cell} {
    set storage [dict get $cell storage]
    if {[dict size $storage] == 0} {
        return {}
    }
    if {[dict get $storage kind] eq "clock_gate"} {
        return [clock_gate_groups $storage]
    }
    set names [lmap name [dict get $storage names] {::suture::liberty::quoted $name}]
    set items {}
    dict for {key value} $storage {
        if {$key ni {kind names}} {
            lappend items [::suture::liberty::simple $key [::suture::liberty::quoted $value]]
        }
    }
    return [list [::suture::liberty::group [dict get $storage kind] $names {*}$items]]
}

# CLOCK GATE
# The state of a latch_posedge gate follows enable while the clock is low, as the kit writes it:
# a statetable on an internal pin, and the output as the state function of clock and state.
proc ::suture::char::clock_gate_groups {gate} {
    set clock [dict get $gate clock]
    set enable [dict get $gate enable]
    set state [dict get $gate state]
    set internal [::suture::liberty::group pin [list [::suture::liberty::quoted $state]] \
        [::suture::liberty::simple direction [::suture::liberty::quoted internal]] \
        [::suture::liberty::simple internal_node [::suture::liberty::quoted $state]]]
    set table [::suture::liberty::group statetable \
        [list [::suture::liberty::quoted "$clock $enable"] [::suture::liberty::quoted $state]] \
        [::suture::liberty::simple table [::suture::liberty::quoted "L L : - : L,L H : - : H,H - : - : N"]]]
    return [list $internal $table]
}

proc ::suture::char::clock_gate_pin_items {cell pin} {
    set gate [dict get $cell storage]
    if {[dict size $gate] == 0 || [dict get $gate kind] ne "clock_gate"} {
        return {}
    }
    set true [::suture::liberty::quoted true]
    if {$pin eq [dict get $gate clock]} {
        return [list [::suture::liberty::simple clock_gate_clock_pin $true]]
    }
    if {$pin eq [dict get $gate enable]} {
        return [list [::suture::liberty::simple clock_gate_enable_pin $true]]
    }
    if {$pin eq [dict get $gate output]} {
        return [list [::suture::liberty::simple clock_gate_out_pin $true] \
            [::suture::liberty::simple state_function \
                [::suture::liberty::quoted "[dict get $gate clock]&[dict get $gate state]"]]]
    }
    return {}
}

# VIEWS
# The sample view holds the first grid of every table, which make lib measures on the way to
# the refined one and make sample measures afresh. The full view, which is delivered, leaves out
# a table that missed its refinement bound at the cap; the refined view keeps it, for the sweep.
proc ::suture::char::view_result {result view} {
    switch -- $view {
        full { return $result }
        refined { return [dict remove $result refinement] }
        sample {
            if {[dict exists $result first]} {
                set result [dict merge $result [dict get $result first]]
            }
            return [dict remove $result refinement]
        }
        default { error "view \"$view\": expected full, refined or sample" }
    }
}

proc ::suture::char::missed {result} {
    return [expr {[dict exists $result refinement miss] && [dict get $result refinement miss] ne {}}]
}

# CELL
# arcs, where it is not empty, names the only arcs written, as for a sample that holds part of a
# cell; an input pin then has a capacitance only where a listed capacitance arc gives one.
proc ::suture::char::assemble_cell {cell corner results area {view full} {arcs {}}} {
    set cellname [dict get $cell name]
    foreach name $arcs {
        if {![dict exists $cell arcs $name]} {
            error "$cellname: no arc $name to assemble"
        }
    }
    set power [pg_pin_of_type $cell primary_power]
    set ground [pg_pin_of_type $cell primary_ground]
    if {$power eq {} || $ground eq {}} {
        error "$cellname: a primary_power and a primary_ground pg_pin are needed"
    }
    set capacitance_unit [header_unit $corner capacitance]

    # Arcs
    set timings {}
    set capacitances {}
    set templates {}
    set left_out {}
    set capacitance_written 0
    foreach name [dict get $cell arc_order] {
        if {[llength $arcs] > 0 && $name ni $arcs} {
            continue
        }
        set arc [dict get $cell arcs $name]
        set arc_files [dict map {job result} [arc_results $results $cell $corner $name] {
            view_result $result $view
        }]
        set missing {}
        dict for {job result} $arc_files {
            if {[missed $result]} {
                lappend missing $job
            }
        }
        lappend left_out {*}$missing
        switch -- [dict get $arc kind] {
            delay {
                if {[llength $missing] > 0} {
                    continue
                }
                set built [delay_timing $name $arc [dict get $arc_files $name] \
                    [result_path $results $name] $corner]
            }
            constraint {
                if {[llength $missing] == [dict size $arc_files]} {
                    continue
                }
                set built [constraint_timing $name $arc $arc_files $corner $results $missing]
            }
            capacitance {
                set measured [pin_capacitances $name $arc [dict get $arc_files $name] [result_path $results $name]]
                set capacitances [dict merge $capacitances $measured]
                set capacitance_written 1
                continue
            }
        }
        set pin [dict get $arc pin]
        if {![dict exists $cell pins $pin]} {
            error "$cellname arc $name: pin $pin is not a pin of the cell"
        }
        dict lappend timings $pin [dict get $built node]
        set templates [dict merge $templates [dict get $built templates]]
    }

    # Pins
    set pin_groups {}
    foreach pin [dict get $cell pin_order] {
        set definition [dict get $cell pins $pin]
        set direction [dict get $definition direction]
        set items [list [::suture::liberty::simple direction [::suture::liberty::quoted $direction]]]
        lappend items {*}[clock_gate_pin_items $cell $pin]
        if {[dict exists $definition clock]} {
            lappend items [::suture::liberty::simple clock [::suture::liberty::quoted [dict get $definition clock]]]
        }
        if {$direction eq "input" && ($capacitance_written || [llength $arcs] == 0)} {
            if {![dict exists $capacitances $pin]} {
                error "$cellname: input pin $pin has no capacitance arc"
            }
            set rise [expr {[dict get $capacitances $pin rise_capacitance] / $capacitance_unit}]
            set fall [expr {[dict get $capacitances $pin fall_capacitance] / $capacitance_unit}]
            lappend items \
                [::suture::liberty::simple capacitance [::suture::liberty::number [expr {($rise + $fall) / 2.0}]]] \
                [::suture::liberty::simple rise_capacitance [::suture::liberty::number $rise]] \
                [::suture::liberty::simple fall_capacitance [::suture::liberty::number $fall]]
        }
        if {[dict exists $definition function]} {
            lappend items [::suture::liberty::simple function [::suture::liberty::quoted [dict get $definition function]]]
        }
        if {[dict exists $definition max_capacitance]} {
            lappend items [::suture::liberty::simple max_capacitance \
                [::suture::liberty::number [expr {[dict get $definition max_capacitance] / $capacitance_unit}]]]
        }
        lappend items \
            [::suture::liberty::simple related_power_pin [::suture::liberty::quoted $power]] \
            [::suture::liberty::simple related_ground_pin [::suture::liberty::quoted $ground]]
        if {[dict exists $timings $pin]} {
            lappend items {*}[dict get $timings $pin]
        }
        lappend pin_groups [::suture::liberty::group pin [list [::suture::liberty::quoted $pin]] {*}$items]
    }

    set items {}
    set storage [dict get $cell storage]
    set gate [expr {[dict size $storage] > 0 && [dict get $storage kind] eq "clock_gate"}]
    if {$gate} {
        lappend items [::suture::liberty::simple clock_gating_integrated_cell \
            [::suture::liberty::quoted [dict get $storage type]]]
    }
    lappend items [::suture::liberty::simple area [::suture::liberty::number $area]]
    if {[dict get $cell footprint] ne {}} {
        lappend items [::suture::liberty::simple cell_footprint [::suture::liberty::quoted [dict get $cell footprint]]]
    }
    # a clock gate's internal pin and statetable follow its pins
    if {$gate} {
        lappend items {*}[pg_pin_groups $cell] {*}$pin_groups {*}[storage_group $cell]
    } else {
        lappend items {*}[storage_group $cell] {*}[pg_pin_groups $cell] {*}$pin_groups
    }
    set node [::suture::liberty::group cell [list [::suture::liberty::quoted $cellname]] {*}$items]
    return [dict create text [::suture::liberty::emit $node] templates $templates left_out $left_out]
}

# LIBRARY HEADER
proc ::suture::char::operating_conditions_name {corner} {
    set temperature [dict get $corner temperature]
    if {$temperature != round($temperature)} {
        error "corner [dict get $corner name]: temperature $temperature is not a whole number of degrees"
    }
    set temperature [expr {round($temperature)}]
    if {$temperature < 0} {
        set temperature [format n%02d [expr {-$temperature}]]
    } else {
        set temperature [format %03d $temperature]
    }
    return [dict get $corner process]_${temperature}C_[string map {. v} [format %.2f [dict get $corner vdd]]]
}

proc ::suture::char::header_items {corner} {
    variable header_complex
    variable header_written
    set header [dict get $corner header]
    set items [list \
        [::suture::liberty::complex technology [list [::suture::liberty::quoted cmos]]] \
        [::suture::liberty::simple delay_model [::suture::liberty::quoted table_lookup]]]
    dict for {name text} [dict get $header attributes] {
        if {$name eq "delay_model"} {
            if {[string trim $text \"] ne "table_lookup"} {
                error "[dict get $header path]: delay_model is $text, and we write table_lookup only"
            }
            continue
        }
        if {$name in $header_written} {
            error "[dict get $header path]: header carries $name, which the library takes from the corner"
        }
        if {$name in $header_complex} {
            lappend items [::suture::liberty::complex $name [list $text]]
        } else {
            lappend items [::suture::liberty::simple $name $text]
        }
    }
    set vdd [::suture::liberty::number [dict get $corner vdd]]
    foreach {supply voltage} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        lappend items [::suture::liberty::complex voltage_map [list [::suture::liberty::quoted $supply] $voltage]]
    }
    set conditions [operating_conditions_name $corner]
    lappend items \
        [::suture::liberty::simple default_operating_conditions [::suture::liberty::quoted $conditions]] \
        [::suture::liberty::group operating_conditions [list [::suture::liberty::quoted $conditions]] \
            [::suture::liberty::simple process 1] \
            [::suture::liberty::simple voltage $vdd] \
            [::suture::liberty::simple temperature [::suture::liberty::number [dict get $corner temperature]]] \
            [::suture::liberty::simple tree_type [::suture::liberty::quoted balanced_tree]]]
    return $items
}

proc ::suture::char::template_group {name definition} {
    set items {}
    foreach key {variable_1 variable_2} {
        if {[dict exists $definition $key]} {
            lappend items [::suture::liberty::simple $key [::suture::liberty::quoted [dict get $definition $key]]]
        }
    }
    foreach key {index_1 index_2} {
        if {[dict exists $definition $key]} {
            lappend items [::suture::liberty::index $key [dict get $definition $key]]
        }
    }
    return [::suture::liberty::group lu_table_template [list [::suture::liberty::quoted $name]] {*}$items]
}

# LIBRARY
proc ::suture::char::library_text {libname corner celltexts templates comment} {
    set items [header_items $corner]
    foreach name [lsort [dict keys $templates]] {
        lappend items [template_group $name [dict get $templates $name]]
    }
    foreach text $celltexts {
        foreach {-> table template} [regexp -all -inline {\m(\w+) \("([^"]*)"\) \{} $text] {
            if {[string match *_constraint $table] || $table in {cell_rise cell_fall rise_transition fall_transition}} {
                if {![dict exists $templates $template]} {
                    error "library $libname: a cell uses template $template, which is not among the templates given"
                }
            }
        }
        lappend items [::suture::liberty::raw \n$text]
    }
    set text [::suture::liberty::emit [::suture::liberty::group library [list [::suture::liberty::quoted $libname]] {*}$items]]
    if {[catch {::suture::liberty::comment_line $comment} line]} {
        error "library $libname: $line"
    }
    set text $line$text
    return $text\n
}

proc ::suture::char::comment_option {arguments} {
    if {[llength $arguments] == 0} {
        return {}
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-comment"} {
        return [lindex $arguments 1]
    }
    error "expected ?-comment TEXT?, got \"$arguments\""
}

proc ::suture::char::write_library {path libname corner celltexts templates args} {
    set comment [comment_option $args]
    ::suture::write_text $path [library_text $libname $corner $celltexts $templates $comment]
    return $path
}

# MERGE
# Per-cell files join through merge_library, and the merged header must be the corner's: the
# same attributes, and every group the corner writes.
proc ::suture::char::merge_cells {path libname corner cellfiles args} {
    set comment [comment_option $args]
    if {[llength $cellfiles] == 0} {
        error "merge of $libname: no cell files"
    }
    set loaded {}
    try {
        foreach file $cellfiles {
            lappend loaded [::suture::liberty::read_library $file -name $file]
            if {[llength [::suture::liberty::get_cells $file]] == 0} {
                error "$file: no cell"
            }
        }
        set merged [::suture::liberty::merge_library -name $libname {*}$loaded]
        lappend loaded $merged
        ::suture::liberty::rename_library $merged $libname
        set tree [::suture::liberty::library_tree $libname]
    } finally {
        foreach library $loaded {
            catch {::suture::liberty::remove_library $library}
        }
    }

    set header_path [dict get $corner header path]
    set source "corner [dict get $corner name] (header from $header_path)"
    set reference [::suture::liberty::parse_tree [library_text $libname $corner {} {} {}] "the $libname header"]
    set first [lindex $cellfiles 0]
    set merged_groups [::suture::liberty::compare_headers $reference $source $tree $first]
    foreach key [dict keys [lindex [::suture::liberty::header_entries $reference $source] 1]] {
        if {$key ni $merged_groups} {
            error "header group $key is in $source but not in $first"
        }
    }
    ::suture::liberty::write_tree $tree $path -comment $comment
    return $path
}

# LEFT OUT
# A table left out of the library must stand on signoff/pending by name, with its measured error,
# before the library is written without it.
proc ::suture::char::require_listed {root cellname jobs} {
    if {[llength $jobs] == 0} {
        return
    }
    set text [::suture::read_text [file join $root signoff pending] "pending list"]
    foreach job $jobs {
        set key suture-lib:refinement:$cellname/$job
        set listed 0
        foreach line [split $text \n] {
            if {[regexp {^(\S+)\s+\S} [string trim $line] -> first] && $first eq $key} {
                set listed 1
            }
        }
        if {!$listed} {
            error "$cellname $job misses its refinement bound at the cap and is left out of the library; signoff/pending needs a row $key with the measured error"
        }
        puts "assemble: $cellname $job left out of the library, listed as $key"
    }
}
