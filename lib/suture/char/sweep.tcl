namespace eval ::suture::sweep {
    # The sweep keeps its own map from a Liberty table to the data edge and the output
    # direction, so that a fault in the deck's mapping for the search is not copied into its check.
    variable stimuli {
        setup_rising {
            start opposite
            flips {1 2}
            test {t1+3*period-offset}
            test_sign 1
            frame_previous 1
            frame_clock 1
            tables {
                rise_constraint {edge rise direction 1}
                fall_constraint {edge fall direction -1}
            }
        }
        hold_rising {
            start final
            flips {1 2 3}
            test {t1+3*period+offset}
            test_sign -1
            frame_previous 2
            frame_clock 0
            tables {
                rise_constraint {edge rise direction -1}
                fall_constraint {edge fall direction 1}
            }
        }
    }
    variable windows {
        coarse_step 16e-12
        coarse_steps 8
        fine_step 1e-12
        fine_steps 16
        lattice 0.5e-12
    }
    variable limit 3e-12                    ;# largest |crossing - table value| that passes
    # A seen line is written to six digits, %.6g, by the planner, so a centre on it can lie up to
    # 5e-6 from its printed value; the planner's own tolerance covers that.
    variable seen_tolerance $::suture::refine::tolerance
    variable runner ::suture::spice::run_deck
}

# POINTS
# A point is CELL/PIN/RELATED/TIMING_TYPE/TABLE/I_J, a final grid cell of one Liberty table.
proc ::suture::sweep::point_id {cellname pin related timing_type table i j} {
    foreach name [list $cellname $pin $related] {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "\"$name\" cannot be part of a sweep point name"
        }
    }
    return [join [list $cellname $pin $related $timing_type $table ${i}_$j] /]
}

proc ::suture::sweep::parse_point {point} {
    set parts [split $point /]
    if {[llength $parts] != 6 || ![regexp {^(\d+)_(\d+)$} [lindex $parts 5] -> i j]} {
        error "sweep point \"$point\": expected CELL/PIN/RELATED/TIMING_TYPE/TABLE/I_J"
    }
    foreach part [lrange $parts 0 4] {
        if {![regexp {^[A-Za-z0-9_]+$} $part]} {
            error "sweep point \"$point\": \"$part\" is not a name"
        }
    }
    lassign $parts cellname pin related timing_type table
    return [dict create cell $cellname pin $pin related $related timing_type $timing_type \
        table $table i [scan $i %d] j [scan $j %d]]
}

proc ::suture::sweep::point_folder {root corner point} {
    return [file join $root build sweep $corner {*}[split $point /]]
}

# PATHS
# The sweep reads the refined view, which holds every refined table, those left out of the
# delivered library for missing their refinement bound included, so that the method is checked on
# all of them.
proc ::suture::sweep::library_path {root corner} {
    return [file join $root build lib $corner refined [::suture::commands::library_name $root $corner].lib]
}

proc ::suture::sweep::record_path {root corner cellname} {
    return [file join $root liberty $corner refinement $cellname.tcl]
}

# LIBERTY TABLES
# The arguments of a complex attribute, each a string of numbers separated by commas.
proc ::suture::sweep::numbers {where arguments} {
    set values {}
    foreach word [split [join $arguments ,] ,] {
        set word [string trim $word]
        if {![::suture::liberty::is_number $word]} {
            error "$where: \"$word\" is not a number"
        }
        lappend values $word
    }
    return $values
}

proc ::suture::sweep::only {what found} {
    if {[llength $found] == 0} {
        error "no $what"
    }
    if {[llength $found] > 1} {
        error "more than one $what"
    }
    return [lindex $found 0]
}

# The constraint tables of a loaded library, each as {CELL PIN RELATED TIMING_TYPE TABLE GROUP}.
proc ::suture::sweep::library_tables {library cellnames} {
    variable stimuli
    set found {}
    foreach cellname $cellnames {
        set cells {}
        foreach object [::suture::liberty::get_cells $library] {
            if {[lindex [::suture::liberty::get_arguments $object] 0] eq $cellname} {
                lappend cells $object
            }
        }
        set cell [only "cell $cellname in $library" $cells]
        set count 0
        foreach pin [::suture::liberty::get_pins $cell] {
            set pinname [lindex [::suture::liberty::get_arguments $pin] 0]
            foreach arc [::suture::liberty::get_timing_arcs $pin] {
                foreach table {rise_constraint fall_constraint} {
                    foreach group [::suture::liberty::get_groups $arc $table] {
                        set timing_type [::suture::liberty::get_attribute $arc timing_type]
                        set related [::suture::liberty::get_attribute $arc related_pin]
                        if {![dict exists $stimuli $timing_type]} {
                            error "$cellname pin $pinname: the sweep has no stimulus for $timing_type"
                        }
                        if {[llength $related] != 1} {
                            error "$cellname pin $pinname: related_pin \"$related\" names more than one pin"
                        }
                        lappend found [list $cellname $pinname $related $timing_type $table $group]
                        incr count
                    }
                }
            }
        }
        if {$count == 0} {
            error "$cellname has no constraint table in $library"
        }
    }
    return $found
}

# Index and values of one table, in seconds.
proc ::suture::sweep::table_data {group unit} {
    set where [::suture::liberty::get_object_name $group]
    set data {}
    foreach name {index_1 index_2} {
        dict set data $name [lmap value [numbers "$where $name" [::suture::liberty::get_attribute $group $name]] {
            expr {$value * $unit}
        }]
    }
    set rows {}
    foreach row [::suture::liberty::get_attribute $group values] {
        lappend rows [lmap value [numbers "$where values" [list $row]] { expr {$value * $unit} }]
    }
    if {[catch {::suture::liberty::check_table [dict get $data index_1] [dict get $data index_2] $rows} message]} {
        error "$where: $message"
    }
    dict set data rows $rows
    return $data
}

proc ::suture::sweep::time_unit {library} {
    set raw [::suture::liberty::get_attribute [::suture::liberty::get_library $library] time_unit]
    return [::suture::liberty::unit_value $library time_unit $raw s]
}

proc ::suture::sweep::load_library {path} {
    if {![file isfile $path]} {
        error "$path: refined library not found; run make library-refined first"
    }
    return [::suture::liberty::read_library $path -name $path]
}

proc ::suture::sweep::liberty_table {path cellname pin related timing_type table} {
    ::suture::edit::isolated {
        set library [load_library $path]
        set unit [time_unit $library]
        set matches {}
        foreach entry [library_tables $library [list $cellname]] {
            if {[lrange $entry 0 4] eq [list $cellname $pin $related $timing_type $table]} {
                lappend matches [lindex $entry 5]
            }
        }
        table_data [only "$table table of $cellname $pin $related $timing_type in $path" $matches] $unit
    }
}

# POINT LISTS
# The CI list takes the first and the last cell of each table, the release list every cell.
proc ::suture::sweep::points {path cellnames list} {
    if {$list ni {ci release}} {
        error "sweep list \"$list\": expected ci or release"
    }
    if {[llength $cellnames] == 0} {
        error "no cell given"
    }
    ::suture::edit::isolated {
        set library [load_library $path]
        set points {}
        foreach entry [library_tables $library $cellnames] {
            lassign $entry cellname pin related timing_type table group
            set data [table_data $group 1.0]
            set cells_1 [expr {[llength [dict get $data index_1]] - 1}]
            set cells_2 [expr {[llength [dict get $data index_2]] - 1}]
            if {$cells_1 < 1 || $cells_2 < 1} {
                error "[::suture::liberty::get_object_name $group]: a table of one row or column has no cell to sweep"
            }
            if {$list eq "ci"} {
                set cells [list [list 0 0] [list [expr {$cells_1 - 1}] [expr {$cells_2 - 1}]]]
            } else {
                set cells {}
                for {set i 0} {$i < $cells_1} {incr i} {
                    for {set j 0} {$j < $cells_2} {incr j} {
                        lappend cells [list $i $j]
                    }
                }
            }
            foreach cell $cells {
                set point [point_id $cellname $pin $related $timing_type $table {*}$cell]
                if {$point ni $points} {
                    lappend points $point
                }
            }
        }
        set points
    }
}

# SEEN LINES
proc ::suture::sweep::seen_lines {path pin related timing_type table} {
    if {![file isfile $path]} {
        error "$path: refinement record not found; make lib writes it"
    }
    set record [::suture::read_dict_file $path]
    set key [list $pin $related $timing_type $table]
    if {![dict exists $record $key]} {
        error "$path: no entry for the table \"$key\""
    }
    set entry [dict get $record $key]
    if {[catch {dict exists $entry seen}] || ![dict exists $entry seen]} {
        error "$path: \"$key\" has no seen lines"
    }
    set seen [dict get $entry seen]
    set lines {}
    foreach name {index_1 index_2} {
        if {[catch {dict exists $seen $name}] || ![dict exists $seen $name]} {
            error "$path: \"$key\" has no seen lines of $name"
        }
        foreach value [dict get $seen $name] {
            if {![::suture::liberty::is_number $value] || $value <= 0} {
                error "$path: \"$key\": seen line \"$value\" of $name is not a positive number"
            }
        }
        dict set lines $name [dict get $seen $name]
    }
    return $lines
}

# CENTRES
# The geometric centre of a cell. A centre on a line that the search measured but did not add
# moves to the centre of the part below that line, as often as needed, because the sweep must
# check only points that the search never saw.
proc ::suture::sweep::centre {index cell seen} {
    variable seen_tolerance
    if {$cell < 0 || $cell + 1 >= [llength $index]} {
        error "cell $cell is outside an index of [llength $index] values"
    }
    set low [lindex $index $cell]
    set high [lindex $index [expr {$cell + 1}]]
    if {$low <= 0} {
        error "index value $low is not positive, so the cell has no geometric centre"
    }
    set value [expr {sqrt($low * $high)}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach line $seen {
            if {abs($value - $line) < $seen_tolerance * abs($line)} {
                set value [expr {sqrt($low * $line)}]
                set moved 1
                break
            }
        }
    }
    return $value
}

# STIMULUS
proc ::suture::sweep::stimulus {timing_type table vdd} {
    variable stimuli
    if {![dict exists $stimuli $timing_type]} {
        error "the sweep has no stimulus for timing_type $timing_type"
    }
    set sequence [dict get $stimuli $timing_type]
    if {![dict exists $sequence tables $table]} {
        error "the sweep has no stimulus for table $table of $timing_type"
    }
    set mapping [dict get $sequence tables $table]
    set stimulus [dict create edge [dict get $mapping edge] direction [dict get $mapping direction] \
        data_source [data_source $timing_type [dict get $mapping edge] $vdd]]
    foreach key {test_sign frame_previous frame_clock} {
        dict set stimulus $key [dict get $sequence $key]
    }
    return $stimulus
}

# DATA WAVEFORM
# Four clock edges at t1 + k*period. The data flips a quarter period after each clock edge of
# its sequence and makes the test edge last, at the time that the sequence gives with the offset.
proc ::suture::sweep::data_source {timing_type edge vdd} {
    variable stimuli
    set sequence [dict get $stimuli $timing_type]
    set final [expr {$edge eq "rise" ? 1 : 0}]
    set level [expr {[dict get $sequence start] eq "final" ? $final : 1 - $final}]
    set centres {}
    foreach clock [dict get $sequence flips] {
        lappend centres "t1+[expr {$clock - 1}]*period+quarter"
    }
    lappend centres [dict get $sequence test]
    set points [list "0 [expr {$level * $vdd}]"]
    foreach centre $centres {
        set next [expr {1 - $level}]
        lappend points "'$centre-ramp_constrained/2' [expr {$level * $vdd}]" \
            "'$centre+ramp_constrained/2' [expr {$next * $vdd}]"
        set level $next
    }
    if {$level != $final} {
        error "$timing_type: the data sequence does not end with a $edge edge"
    }
    return "Vconstrained constrained 0 pwl([join $points "\n+ "])"
}

# WINDOWS
proc ::suture::sweep::coarse_offsets {value} {
    variable windows
    set step [dict get $windows coarse_step]
    set steps [dict get $windows coarse_steps]
    set offsets {}
    for {set k -$steps} {$k <= $steps} {incr k} {
        lappend offsets [expr {$value + $k * $step}]
    }
    return $offsets
}

# The fine window is centred on the coarse boundary, on a 1 ps lattice shifted by 0.5 ps. The
# centre is rounded to 1e-6 ps first, so that float noise cannot move it to the next lattice.
proc ::suture::sweep::fine_offsets {coarse} {
    variable windows
    set boundary [dict get $coarse boundary]
    set low [lindex [dict get $coarse offsets] $boundary]
    set high [lindex [dict get $coarse offsets] [expr {$boundary + 1}]]
    set centre_ps [expr {round(($low + $high) / 2.0 * 1e18) / 1e6}]
    set base_ps [expr {floor($centre_ps) + [dict get $windows lattice] * 1e12}]
    set step_ps [expr {[dict get $windows fine_step] * 1e12}]
    set steps [dict get $windows fine_steps]
    set offsets {}
    for {set m -$steps} {$m <= $steps} {incr m} {
        lappend offsets [expr {($base_ps + $m * $step_ps) * 1e-12}]
    }
    return $offsets
}

# A window must show exactly one change of verdict, from fail to pass, when its offsets are
# taken in increasing order. Every verdict is derived again from the printed figures.
proc ::suture::sweep::read_window {log offsets x y} {
    set points [::suture::spice::read_constraint_log $log]
    if {[dict size $points] != 1 || ![dict exists $points {0 0}]} {
        error "$log: [dict size $points] points; a sweep deck runs one"
    }
    set point [dict get $points {0 0}]
    if {![dict exists $point sweep]} {
        error "$log: not a sweep log"
    }
    foreach {name wanted} [list slew_related_ps $x slew_constrained_ps $y] {
        if {![::suture::char::same_offset [dict get $point $name] [expr {$wanted * 1e12}]]} {
            error "$log: $name is [dict get $point $name], the point asks for [format %.6g [expr {$wanted * 1e12}]]"
        }
    }
    set iterations [dict get $point iterations]
    if {[llength $iterations] != [llength $offsets]} {
        error "$log: [llength $iterations] offsets for a window of [llength $offsets]"
    }
    set pairs {}
    foreach iteration $iterations offset $offsets {
        set printed [dict get $iteration offset_ps]
        if {![::suture::char::same_offset $printed [expr {$offset * 1e12}]]} {
            error "$log: ran at $printed ps, the window asks for [format %.6g [expr {$offset * 1e12}]] ps"
        }
        set verdict [::suture::char::pushout_verdict $iteration $::suture::char::search_limits]
        if {$verdict != [dict get $iteration verdict]} {
            error "$log: at $printed ps the printed verdict is [dict get $iteration verdict], its figures give $verdict"
        }
        lappend pairs [list $offset $verdict $iteration]
    }
    set pairs [lsort -real -index 0 $pairs]
    set verdicts [lmap pair $pairs { lindex $pair 1 }]
    set changes {}
    for {set k 0} {$k + 1 < [llength $verdicts]} {incr k} {
        if {[lindex $verdicts $k] != [lindex $verdicts [expr {$k + 1}]]} {
            lappend changes $k
        }
    }
    set window [dict create offsets [lmap pair $pairs { lindex $pair 0 }] verdicts $verdicts \
        iterations [lmap pair $pairs { lindex $pair 2 }]]
    set first_ps [format %.1f [expr {[lindex $pairs 0 0] * 1e12}]]
    set last_ps [format %.1f [expr {[lindex $pairs end 0] * 1e12}]]
    if {[llength $changes] == 0} {
        set outcome [expr {[lindex $verdicts 0] ? "passes" : "fails"}]
        error "$log: no boundary in the window: every offset from $first_ps to $last_ps ps $outcome"
    }
    if {[llength $changes] > 1} {
        set places [lmap k $changes {
            format %.1f [expr {([lindex $pairs $k 0] + [lindex $pairs [expr {$k + 1}] 0]) / 2.0 * 1e12}]
        }]
        error "$log: more than one boundary in the window: the verdict changes [llength $changes] times, near [join $places {, }] ps"
    }
    set boundary [lindex $changes 0]
    if {[lindex $verdicts $boundary]} {
        error "$log: a pass below a fail: [format %.1f [expr {[lindex $pairs $boundary 0] * 1e12}]] ps passes and [format %.1f [expr {[lindex $pairs [expr {$boundary + 1}] 0] * 1e12}]] ps fails"
    }
    dict set window boundary $boundary
    return $window
}

# The same rule as the search: the crossing of the pushout limit between the highest failing
# and the lowest passing offset. Returned in seconds.
proc ::suture::sweep::window_crossing {window} {
    set boundary [dict get $window boundary]
    set fail [lindex [dict get $window iterations] $boundary]
    set pass [lindex [dict get $window iterations] [expr {$boundary + 1}]]
    return [expr {[::suture::char::crossing $pass $fail $::suture::char::search_limits] * 1e-12}]
}

proc ::suture::sweep::transients {log} {
    set count 0
    foreach {number line} [::suture::spice::read_lines $log] {
        if {[string match "suture transient *" $line]} {
            incr count
        }
    }
    return $count
}

# ONE POINT
proc ::suture::sweep::recipe_arc {cell pin related timing_type} {
    set found {}
    dict for {name arc} [dict get $cell arcs] {
        if {[dict get $arc kind] eq "constraint" && [dict get $arc type] eq $timing_type
                && [dict get $arc pin] eq $pin && [dict get $arc related] eq $related} {
            lappend found [dict merge $arc [list name $name]]
        }
    }
    return [only "constraint arcs $pin $related $timing_type in the recipe of [dict get $cell name]" $found]
}

proc ::suture::sweep::run_window {root name folder cell arc edge corner netlist x y offsets stimulus} {
    variable runner
    set text [::suture::spice::constraint_deck $root $cell $arc $edge $corner $netlist \
        index_1 [list $x] index_2 [list $y] offsets $offsets stimulus $stimulus]
    set log [{*}$runner [file join $folder $name] $text]
    return [dict merge [read_window $log $offsets $x $y] [list transients [transients $log]]]
}

proc ::suture::sweep::window_summary {window} {
    return [dict create offsets [lmap offset [dict get $window offsets] { format %.6g $offset }] \
        verdicts [dict get $window verdicts]]
}

# The table of a point, its centre and the table value there, all in seconds.
proc ::suture::sweep::locate {root corner point} {
    set located [parse_point $point]
    dict with located {}
    set library [library_path $root $corner]
    set data [liberty_table $library $cell $pin $related $timing_type $table]
    set record [record_path $root $corner $cell]
    set seen [seen_lines $record $pin $related $timing_type $table]
    set index_1 [dict get $data index_1]
    set index_2 [dict get $data index_2]
    if {$i + 1 >= [llength $index_1] || $j + 1 >= [llength $index_2]} {
        error "$point: the table has [expr {[llength $index_1] - 1}] by [expr {[llength $index_2] - 1}] cells"
    }
    set x [centre $index_1 $i [dict get $seen index_1]]
    set y [centre $index_2 $j [dict get $seen index_2]]
    dict set located x $x
    dict set located y $y
    dict set located value [::suture::liberty::table_lookup $index_1 $index_2 [dict get $data rows] $x $y]
    dict set located library [::suture::compare::relative_path $root $library]
    dict set located record [::suture::compare::relative_path $root $record]
    return $located
}

proc ::suture::sweep::run_point {root corner point folder} {
    set located [locate $root $corner $point]
    dict with located {}
    set loaded [::suture::corner::load $root $corner]
    set recipe [::suture::recipe::load [::suture::recipe::path $root $cell]]
    set arc [recipe_arc $recipe $pin $related $timing_type]
    set netlist [::suture::char::netlist_path $root $cell]
    if {![file readable $netlist]} {
        error "$netlist: extracted netlist not found; run make netlist first"
    }
    set stimulus [stimulus $timing_type $table [dict get $loaded vdd]]
    set edge [dict get $stimulus edge]
    set deck_stimulus [dict remove $stimulus edge]

    # WINDOWS
    set coarse [run_window $root coarse $folder $recipe $arc $edge $loaded $netlist $x $y \
        [coarse_offsets $value] $deck_stimulus]
    set boundary [dict get $coarse boundary]
    ::suture::progress::say [format "coarse window done, boundary between %.1f and %.1f ps, %d s" \
        [expr {[lindex [dict get $coarse offsets] $boundary] * 1e12}] \
        [expr {[lindex [dict get $coarse offsets] [expr {$boundary + 1}]] * 1e12}] \
        [::suture::progress::elapsed]]
    set fine [run_window $root fine $folder $recipe $arc $edge $loaded $netlist $x $y \
        [fine_offsets $coarse] $deck_stimulus]
    set crossing [window_crossing $fine]

    return [dict create point $point cell $cell pin $pin related_pin $related \
        timing_type $timing_type table $table cell_index [list $i $j] \
        x [format %.6g $x] y [format %.6g $y] value [format %.6g $value] \
        crossing [format %.6g $crossing] difference [format %.6g [expr {$crossing - $value}]] \
        edge $edge direction [dict get $stimulus direction] \
        coarse [window_summary $coarse] fine [window_summary $fine] \
        transients [expr {[dict get $coarse transients] + [dict get $fine transients]}] \
        library $library record $record]
}

# Runs one point and writes its result file. Any failure leaves no result file.
proc ::suture::sweep::sweep_job {root corner point} {
    parse_point $point
    set folder [point_folder $root $corner $point]
    file delete -force $folder
    set parts [split $point /]
    ::suture::progress::begin "[lindex $parts 0] sweep [join [lrange $parts 1 end] /]"
    try {
        set result [run_point $root $corner $point $folder]
        set path [file join $folder result.tcl]
        ::suture::write_dict_file $path $result
    } on error {message options} {
        ::suture::progress::finish failed
        return -options $options $message
    }
    ::suture::progress::finish ok
    return $path
}

# CHECK
proc ::suture::sweep::load_result {root corner point} {
    set path [file join [point_folder $root $corner $point] result.tcl]
    if {![file isfile $path]} {
        error "result missing"
    }
    if {[catch {::suture::read_dict_file $path} result]} {
        error "unreadable result"
    }
    foreach key {point x y value crossing difference} {
        if {![dict exists $result $key]} {
            error "result without $key"
        }
    }
    if {[dict get $result point] ne $point} {
        error "result of another point, [dict get $result point]"
    }
    foreach key {x y value crossing difference} {
        if {![::suture::liberty::is_number [dict get $result $key]]} {
            error "result with a $key of \"[dict get $result $key]\""
        }
    }
    return $result
}

proc ::suture::sweep::check {root corner report points} {
    variable limit
    if {[llength $points] == 0} {
        error "no sweep point given"
    }
    set rows {}
    set failures {}
    set largest {}
    foreach point $points {
        if {[catch {load_result $root $corner $point} result]} {
            lappend failures "$point: $result"
            lappend rows "| $point | | | | | | $result |"
            continue
        }
        set difference [dict get $result difference]
        set verdict pass
        if {abs($difference) > $limit} {
            set verdict fail
            lappend failures [format "%s: the sweep lies %+.2f ps from the table" $point [expr {$difference * 1e12}]]
        }
        if {$largest eq {} || abs($difference) > abs([lindex $largest 0])} {
            set largest [list $difference $point]
        }
        lappend rows [format "| %s | %.1f | %.1f | %.2f | %.2f | %+.2f | %s |" $point \
            [expr {[dict get $result x] * 1e12}] [expr {[dict get $result y] * 1e12}] \
            [expr {[dict get $result value] * 1e12}] [expr {[dict get $result crossing] * 1e12}] \
            [expr {$difference * 1e12}] $verdict]
    }

    set lines [list "# Constraint sweep at $corner" ""]
    lappend lines "Each point is a final grid cell of a constraint table in [::suture::compare::relative_path $root [library_path $root $corner]], simulated at its geometric centre by ngspice without bisection (bin/suture sweep_job). A coarse window of 17 offsets at 16 ps steps around the table value finds the boundary, and a fine window of 33 offsets at 1 ps steps around it, on a lattice shifted by 0.5 ps, gives the sweep value by the search's own crossing rule. A point passes when the sweep value lies within [format %g [expr {$limit * 1e12}]] ps of the table value." ""
    lappend lines "Made by bin/suture sweep_check on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, from the results in build/sweep/$corner." ""
    lappend lines "| point | clock slew (ps) | data slew (ps) | table value (ps) | sweep value (ps) | difference (ps) | verdict |"
    lappend lines "|---|---|---|---|---|---|---|"
    lappend lines {*}$rows ""
    set passed [expr {[llength $points] - [llength $failures]}]
    set summary "$passed of [llength $points] points pass."
    if {$largest ne {}} {
        append summary [format " The largest difference is %+.2f ps, at %s." \
            [expr {[lindex $largest 0] * 1e12}] [lindex $largest 1]]
    }
    lappend lines $summary
    ::suture::write_text $report [join $lines \n]\n

    if {[llength $failures] > 0} {
        error "sweep_check: [llength $failures] of [llength $points] points fail ($report):\n[join $failures \n]"
    }
    return "sweep_check: [llength $points] points within [format %g [expr {$limit * 1e12}]] ps, report in $report"
}

# SHELL COMMANDS
namespace eval ::suture::commands {}

proc ::suture::commands::sweep_points {root corner list args} {
    set path [::suture::sweep::library_path $root $corner]
    return [join [::suture::sweep::points $path $args $list] \n]
}

proc ::suture::commands::sweep_job {root corner point} {
    return [::suture::sweep::sweep_job $root $corner $point]
}

proc ::suture::commands::sweep_check {root corner report args} {
    return [::suture::sweep::check $root $corner $report $args]
}
