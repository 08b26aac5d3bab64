namespace eval ::suture::char {
    variable grids {
        delay_points 7
        delay_first_load 0.5e-15
        constraint_slews {1e-11 5e-10 1.5e-9}
    }
}

# GRIDS
proc ::suture::char::geometric {first last count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [format %.6g [expr {$first * pow($last / double($first), $k / double($count - 1))}]]
    }
    return $values
}

proc ::suture::char::delay_grid {cell arc} {
    variable grids
    set pin [dict get $arc pin]
    if {![dict exists $cell pins $pin max_capacitance]} {
        error "[dict get $cell name]: output $pin has no -max_load for its delay grid"
    }
    set last [dict get $cell pins $pin max_capacitance]
    return [list index_1 [geometric 1e-11 1.5e-9 [dict get $grids delay_points]] \
        index_2 [geometric [dict get $grids delay_first_load] $last [dict get $grids delay_points]]]
}

proc ::suture::char::constraint_grid {} {
    variable grids
    set slews [dict get $grids constraint_slews]
    return [list index_1 $slews index_2 $slews]
}

# RESULTS
proc ::suture::char::table_from_points {points count_1 count_2 field scale} {
    set rows {}
    for {set i 0} {$i < $count_1} {incr i} {
        set row {}
        for {set j 0} {$j < $count_2} {incr j} {
            if {![dict exists $points [list $i $j]]} {
                error "point $i $j is missing"
            }
            lappend row [format %.6g [expr {[dict get $points [list $i $j] $field] * $scale}]]
        }
        lappend rows $row
    }
    return $rows
}

proc ::suture::char::delay_result {log arc grid} {
    set data [::suture::spice::read_delay_log $log [::suture::recipe::delay_tables $arc]]
    set points [dict get $data points]
    set count_1 [llength [dict get $grid index_1]]
    set count_2 [llength [dict get $grid index_2]]
    if {[dict size $points] != $count_1 * $count_2} {
        error "$log: [dict size $points] points for a $count_1 by $count_2 grid"
    }
    set values {}
    foreach table [::suture::recipe::delay_tables $arc] {
        dict set values $table [table_from_points $points $count_1 $count_2 ${table}_ps 1e-12]
    }
    set contamination {}
    foreach edge [::suture::recipe::delay_edges $arc] {
        dict set contamination $edge [table_from_points $points $count_1 $count_2 contamination_${edge}_ps 1e-12]
    }
    return [dict create timing_type [dict get $arc type] related_pin [dict get $arc related] \
        pin [dict get $arc pin] timing_sense [dict get $arc sense] \
        index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
        values $values contamination $contamination rows [dict get $data rows]]
}

# Every point's search is replayed in the deck's order, row by row. A point with a given seed
# (seeds: rows of seeds in seconds, one row per index_1 value, as constraint_deck takes them)
# must print that seed, and every other point the seed of the neighbour rule, derived from the
# replayed brackets of the points before it. A replayed bracket that started from a printed seed
# is off the deck's by that seed's rounding, which each neighbour passes on with its weight in
# the derived seed.
proc ::suture::char::constraint_result {log arc edge grid {seeds {}}} {
    variable print_tolerance
    set logged [::suture::spice::read_constraint_log $log]
    set index_1 [dict get $grid index_1]
    set index_2 [dict get $grid index_2]
    set count_1 [llength $index_1]
    set count_2 [llength $index_2]
    if {[dict size $logged] != $count_1 * $count_2} {
        error "$log: [dict size $logged] points for a $count_1 by $count_2 grid"
    }
    set given [::suture::spice::seed_list $seeds $count_1 $count_2]
    set points {}
    set summary {}
    set midpoints {}
    set spreads {}
    for {set i 0} {$i < $count_1} {incr i} {
        for {set j 0} {$j < $count_2} {incr j} {
            set key [list $i $j]
            if {![dict exists $logged $key]} {
                error "$log: point $i $j is missing"
            }
            set point [dict get $logged $key]
            set expected_criterion [dict get $arc criterion $edge]
            if {[dict get $point criterion] ne $expected_criterion} {
                error "$log: point $i $j is judged by the [dict get $point criterion] criterion, and arc [dict get $arc name] $edge names $expected_criterion"
            }
            dict set point rule [::suture::char::verdict_rule $expected_criterion [dict get $arc type]]
            if {[catch {::suture::char::replay_search $point} search]} {
                error "$log: point $i $j: $search"
            }
            set printed [dict get $search seed]
            set shown [expr {$printed eq {} ? "no seed" : "seed $printed ps"}]
            set expected [lindex $given [expr {$i * $count_2 + $j}]]
            if {$expected ne {}} {
                set expected [expr {$expected * 1e12}]
                if {$printed eq {} || ![same_offset $printed $expected]} {
                    error "$log: point $i $j prints $shown, and its given seed is $expected ps"
                }
            } else {
                set rule [neighbour_seed $midpoints $index_1 $index_2 $i $j]
                if {$rule eq {}} {
                    if {$printed ne {}} {
                        error "$log: point $i $j prints $shown, and the neighbour rule gives none"
                    }
                } else {
                    set derived [dict get $rule seed]
                    set slack [expr {$print_tolerance * max(abs($derived), 1.0)}]
                    foreach {neighbour weight} [dict get $rule terms] {
                        set slack [expr {$slack + abs($weight) * [dict get $spreads $neighbour]}]
                    }
                    if {$printed eq {} || abs($printed - $derived) > $slack} {
                        error "$log: point $i $j prints $shown, and the neighbour rule gives seed $derived ps"
                    }
                }
            }
            dict set midpoints $key [expr {([dict get $search low] + [dict get $search high]) / 2.0}]
            dict set spreads $key [expr {$printed ne {} && ![dict get $search fallback]
                ? $print_tolerance * max(abs($printed), 1.0) : 0.0}]
            dict set summary $key value_ps [dict get $search value]
            lappend points [dict create i $i j $j value [format %.6g [expr {[dict get $search value] * 1e-12}]] \
                bracket [list [expr {[dict get $search low] * 1e-12}] [expr {[dict get $search high] * 1e-12}]] \
                iterations [dict get $search iterations] widenings [dict get $search widenings] \
                seed [expr {$printed eq {} ? {} : $printed * 1e-12}] \
                doublings [dict get $search doublings] fallback [dict get $search fallback] \
                half [expr {[dict get $point half_ps] * 1e-12}]]
        }
    }
    return [dict create timing_type [dict get $arc type] related_pin [dict get $arc related] \
        pin [dict get $arc pin] edge $edge \
        index_1 $index_1 index_2 $index_2 \
        values [table_from_points $summary $count_1 $count_2 value_ps 1e-12] points $points]
}

proc ::suture::char::capacitance_result {log arc} {
    set pins [::suture::spice::read_capacitance_log $log]
    set values {}
    foreach pin [dict get $arc pins] {
        if {![dict exists $pins $pin]} {
            error "$log: no capacitance for pin $pin"
        }
        dict set values $pin [dict create \
            rise_capacitance [format %.6g [expr {[dict get $pins $pin rise_ff] * 1e-15}]] \
            fall_capacitance [format %.6g [expr {[dict get $pins $pin fall_ff] * 1e-15}]]]
    }
    return [dict create values $values]
}

# SHELL COMMANDS
namespace eval ::suture::commands {
    variable generated "Generated by suture-lib from ngspice runs of the Magic-extracted layout, each device with the sa, sb and sd of the kit's CDL (make lib, make sample). Do not edit."
}

proc ::suture::commands::names {} {
    set names {}
    foreach command [info commands ::suture::commands::*] {
        set name [namespace tail $command]
        if {$name ne "names"} {
            lappend names $name
        }
    }
    return $names
}

# The delivered netlist carries the CDL's stress values; "-stress none -output PATH" writes the
# comparison view without them.
proc ::suture::commands::extract {root cellname args} {
    set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set delivered [::suture::char::netlist_path $root $cellname]
    lassign [::suture::liberty::edit_options extract $args {stress output}] given rest
    if {[llength $rest] > 0} {
        error "extract: unexpected arguments \"$rest\""
    }
    set options [dict merge [dict create stress cdl output $delivered] $given]
    if {[dict get $options stress] ne "cdl"
        && [file normalize [dict get $options output]] eq [file normalize $delivered]} {
        error "extract: the view without stress needs its own -output, not the delivered netlist's path"
    }
    return [::suture::spice::extract_cell $cellname [dict get $options output] \
        -kit [dict get $cell kit] -stress [dict get $options stress]]
}

proc ::suture::commands::jobs {root args} {
    if {[llength $args] == 0} {
        error "jobs: no cell given"
    }
    set cells {}
    foreach cellname $args {
        lappend cells [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    }
    return [::suture::recipe::ordered_jobs $cells]
}

proc ::suture::commands::char_job {root cellname job corner args} {
    lassign [::suture::liberty::edit_options char_job $args {grid}] given rest
    if {[llength $rest] > 0} {
        error "char_job: unexpected arguments \"$rest\""
    }
    return [::suture::char::char_job $root $cellname $job $corner {*}$given]
}

proc ::suture::commands::library_name {root corner} {
    set loaded [::suture::corner::load $root $corner]
    return suture_[dict get $loaded kit]__[::suture::char::operating_conditions_name $loaded]
}

# -grid names the results (first for make sample, refined for make lib), and -view the tables
# written (full, or sample for the first grid of each table).
proc ::suture::commands::assemble {root cellname corner outfile args} {
    variable generated
    lassign [::suture::liberty::edit_options assemble $args {grid view arcs}] given rest
    if {[llength $rest] > 0} {
        error "assemble: unexpected arguments \"$rest\""
    }
    set options [dict merge {grid refined view full arcs {}} $given]
    set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set loaded [::suture::corner::load $root $corner]
    set area [::suture::liberty::lef_area [::suture::liberty::kit_lef [dict get $cell kit] $cellname] $cellname]
    set results [::suture::char::results_folder $root $corner $cellname [dict get $options grid]]
    set assembled [::suture::char::assemble_cell $cell $loaded $results $area [dict get $options view] \
        [split [dict get $options arcs] ,]]
    ::suture::char::require_listed $root $cellname [dict get $assembled left_out]
    file mkdir [file dirname $outfile]
    ::suture::char::write_library $outfile [library_name $root $corner] $loaded \
        [list [dict get $assembled text]] [dict get $assembled templates] -comment $generated
    return $outfile
}

proc ::suture::commands::refinement_record {root cellname corner outfile} {
    set record [dict create generated "by make lib (bin/suture refinement_record) from the refined results of $cellname at $corner; do not edit"]
    ::suture::write_dict_file $outfile [dict merge $record [::suture::char::refinement_record $root $cellname $corner]]
    return $outfile
}

proc ::suture::commands::merge {root corner outfile args} {
    variable generated
    if {[llength $args] == 0} {
        error "merge: no cell libraries given"
    }
    set loaded [::suture::corner::load $root $corner]
    file mkdir [file dirname $outfile]
    ::suture::char::merge_cells $outfile [library_name $root $corner] $loaded $args -comment $generated
    return $outfile
}

# A shipped Liberty file read and written again, for the round-trip tests.
proc ::suture::commands::roundtrip {root infile outfile} {
    ::suture::check_output $outfile
    set name [file tail $infile]
    puts "roundtrip: $name: reading [format %.1f [expr {[file size $infile] / 1e6}]] MB"
    set start [clock milliseconds]
    set tree [::suture::liberty::read_tree $infile]
    ::suture::liberty::check_unique_cells $tree $infile
    set read [clock milliseconds]
    ::suture::liberty::write_tree $tree $outfile
    set done [clock milliseconds]
    set cells [llength [::suture::liberty::node_groups $tree cell]]
    return [format "roundtrip: %s: %d cells, read in %.1f s, written in %.1f s" $name $cells \
        [expr {($read - $start) / 1e3}] [expr {($done - $read) / 1e3}]]
}

# LIBERTY EDITS
# Each command reads its files, edits them with the core's commands and writes one file.
namespace eval ::suture::edit {}

# Runs the body of a command and removes every library it loaded, whether it failed or not.
proc ::suture::edit::isolated {body} {
    set before [::suture::liberty::get_libraries]
    try {
        return [uplevel 1 $body]
    } finally {
        foreach library [::suture::liberty::get_libraries] {
            if {$library ni $before} {
                ::suture::liberty::remove_library $library
            }
        }
    }
}

proc ::suture::edit::load {command path} {
    if {![file isfile $path]} {
        error "$command: $path: Liberty file not found"
    }
    puts "$command: reading $path ([format %.1f [expr {[file size $path] / 1e6}]] MB)"
    flush stdout
    return [::suture::liberty::read_library $path -name $path]
}

proc ::suture::edit::finish {command library outfile start} {
    file mkdir [file dirname $outfile]
    ::suture::liberty::write_library $library $outfile
    set cells [llength [::suture::liberty::get_cells $library]]
    return [format "%s: %d cells written to %s, %.1f s" $command $cells $outfile \
        [expr {([clock milliseconds] - $start) / 1e3}]]
}

# A word that starts with "-" is a mistyped option rather than a cell, because the command has
# no options.
proc ::suture::commands::subset_library {root infile outfile cell args} {
    set cells [list $cell {*}$args]
    foreach word $cells {
        if {[string index $word 0] eq "-"} {
            return -code error -errorcode {SUTURE USAGE} \
                "subset_library: unknown option \"$word\"; [::suture::help::usage subset_library]"
        }
    }
    ::suture::check_output $outfile
    ::suture::edit::isolated {
        set start [clock milliseconds]
        set library [::suture::edit::load subset_library $infile]
        ::suture::liberty::check_unique_cells [::suture::liberty::library_tree $library] $infile
        set subset [::suture::liberty::subset_library $library \
            -cells [lmap word $cells { ::suture::liberty::typed_name $word }]]
        return [::suture::edit::finish subset_library $subset $outfile $start]
    }
}

# One file a cell, named after the cell, and cells.list with their paths in library order.
# Every name and path is checked before the first file is written. Cell names are held as the
# file's bytes, so the file names are made from them in the system encoding.
proc ::suture::commands::split_library {root infile folder} {
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "split_library: $folder is not a folder"
    }
    set list [file join $folder cells.list]
    ::suture::check_output $list
    ::suture::edit::isolated {
        set start [clock milliseconds]
        set library [::suture::edit::load split_library $infile]
        ::suture::liberty::check_unique_cells [::suture::liberty::library_tree $library] $infile

        set names {}
        set paths {}
        foreach cell [::suture::liberty::get_cells $library] {
            set name [lindex [::suture::liberty::get_arguments $cell] 0]
            ::suture::liberty::check_file_name split_library $name
            set path [file join $folder [encoding convertfrom [encoding system] $name].lib]
            ::suture::check_output $path
            lappend names $name
            lappend paths $path
        }

        file mkdir $folder
        foreach name $names path $paths {
            set subset [::suture::liberty::subset_library $library -cells [list $name] -name $path]
            ::suture::liberty::write_library $subset $path
            ::suture::liberty::remove_library $subset
        }
        ::suture::write_text $list [::suture::liberty::typed_name [join $paths \n]\n]
        return [format "split_library: %d cells written to %s, %.1f s" [llength $paths] $folder \
            [expr {([clock milliseconds] - $start) / 1e3}]]
    }
}

proc ::suture::commands::merge_library {root outfile args} {
    ::suture::edit::isolated {
        set start [clock milliseconds]
        if {[llength $args] == 0} {
            error "merge_library: no Liberty file given"
        }
        ::suture::check_output $outfile
        puts "merge_library: reading [llength $args] files"
        flush stdout
        set inputs {}
        foreach path $args {
            if {![file isfile $path]} {
                error "merge_library: $path: Liberty file not found"
            }
            set library [::suture::liberty::read_library $path -name $path]
            ::suture::liberty::check_unique_cells [::suture::liberty::library_tree $library] $path
            lappend inputs $library
        }
        set merged [::suture::liberty::merge_library -name $outfile {*}$inputs]
        return [::suture::edit::finish merge_library $merged $outfile $start]
    }
}

proc ::suture::commands::scale_units {root infile outfile args} {
    ::suture::check_output $outfile
    ::suture::edit::isolated {
        set start [clock milliseconds]
        set library [::suture::edit::load scale_units $infile]
        ::suture::liberty::check_unique_cells [::suture::liberty::library_tree $library] $infile
        ::suture::liberty::scale_units $library {*}$args
        return [::suture::edit::finish scale_units $library $outfile $start]
    }
}

# Edits in the order given: -cell OLD NEW, -prefix OLD NEW, -library NAME.
proc ::suture::commands::rename {root infile outfile args} {
    ::suture::edit::isolated {
        set start [clock milliseconds]
        if {[llength $args] == 0} {
            error "rename: no edit given; expected -cell OLD NEW, -prefix OLD NEW or -library NAME"
        }
        ::suture::check_output $outfile
        set library [::suture::edit::load rename $infile]
        ::suture::liberty::check_unique_cells [::suture::liberty::library_tree $library] $infile
        while {[llength $args] > 0} {
            set args [lassign $args option]
            switch -- $option {
                -cell - -prefix {
                    if {[llength $args] < 2} {
                        error "rename: $option needs OLD and NEW"
                    }
                    set args [lassign $args old new]
                    set flag [expr {$option eq "-prefix" ? "-prefix" : ""}]
                    set renamed [::suture::liberty::rename_cell $library {*}$flag \
                        [::suture::liberty::typed_name $old] [::suture::liberty::typed_name $new]]
                    puts "rename: [llength $renamed] cells renamed by $option $old $new"
                }
                -library {
                    if {[llength $args] < 1} {
                        error "rename: -library needs a name"
                    }
                    set args [lassign $args name]
                    set library [::suture::liberty::rename_library $library [::suture::liberty::typed_name $name]]
                }
                default {
                    return -code error -errorcode {SUTURE USAGE} \
                        "rename: unknown option \"$option\"; expected -cell, -prefix or -library"
                }
            }
        }
        return [::suture::edit::finish rename $library $outfile $start]
    }
}

# Two OpenSTA reports of one design, equal but for one unit in the last place of a number.
proc ::suture::commands::compare_sta {root first second} {
    lassign [::suture::report::compare_sta_reports [::suture::read_text $first report] $first \
        [::suture::read_text $second report] $second] numbers close
    return "compare_sta: $first and $second agree: $numbers numbers, $close of them one unit apart in the last place"
}
