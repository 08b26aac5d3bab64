namespace eval ::suture::compare {
    variable table_names {
        cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
    }
    variable variable_units {
        input_net_transition time
        related_pin_transition time
        constrained_pin_transition time
        total_output_net_capacitance capacitance
    }
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable views {
        plain {label "plain" source "the subckt copied from the kit's sky130_fd_sc_hd.spice by `bin/suture plain_netlist`"}
        nostress {label "extracted without stress" phrase "the extracted view without stress" source "from `bin/suture extract CELL -stress none`"}
        extracted {label "extracted with stress" phrase "the extracted view with stress" source "the delivered netlist, from `bin/suture extract CELL`"}
    }
    variable grid_tolerance 1e-5
}

# KIT TABLE READER
# Cell data of a kit Liberty, read for the comparison reports only, by the package's reader
# with the line of every group and attribute. A library is read once per process.
proc ::suture::compare::kit_tables {libfile cellname pin related} {
    variable table_names
    set header [::suture::liberty::read_header $libfile]
    set library [kit_library $libfile]
    set templates [dict create]
    foreach template [child_groups $library lu_table_template] {
        dict set templates [group_name $template] $template
    }
    set cells [child_groups $library cell $cellname]
    if {[llength $cells] == 0} {
        error "$libfile: no cell $cellname"
    }
    if {[llength $cells] > 1} {
        error "$libfile:[line_of [lindex $cells 1]]: a second cell $cellname"
    }
    set cell [lindex $cells 0]
    set pins [child_groups $cell pin $pin]
    if {[llength $pins] == 0} {
        error "$libfile:[line_of $cell]: cell $cellname has no pin $pin"
    }
    if {[llength $pins] > 1} {
        error "$libfile:[line_of [lindex $pins 1]]: cell $cellname has a second pin $pin"
    }
    set tables {}
    foreach timing [child_groups [lindex $pins 0] timing] {
        set where "$libfile:[line_of $timing]"
        if {[attribute $libfile $timing related_pin] ne $related} {
            continue
        }
        set type [attribute $libfile $timing timing_type]
        if {[dict exists $tables $type]} {
            error "$where: pin $pin of $cellname has a second $type timing group related to $related"
        }
        set group_tables {}
        foreach table [lindex $timing 3] {
            lassign $table kind table_type
            if {$kind ne "group" || $table_type ni $table_names} {
                continue
            }
            if {[dict exists $group_tables $table_type]} {
                error "$libfile:[line_of $table]: a second $table_type in timing group $type"
            }
            dict set group_tables $table_type [kit_table $libfile $header $templates $table]
        }
        if {[dict size $group_tables] == 0} {
            error "$where: timing group $type of pin $pin has no table"
        }
        dict set tables $type $group_tables
    }
    if {[dict size $tables] == 0} {
        error "$libfile:[line_of [lindex $pins 0]]: pin $pin of $cellname has no timing group related to $related"
    }
    return $tables
}

proc ::suture::compare::kit_library {libfile} {
    variable kit_libraries
    set key [list [file normalize $libfile] [file mtime $libfile] [file size $libfile]]
    if {![info exists kit_libraries($key)]} {
        set kit_libraries($key) [::suture::liberty::read_tree $libfile -lines]
    }
    return $kit_libraries($key)
}

# GROUPS WITH LINES
# Nodes as read with -lines, each ending with its line.
proc ::suture::compare::line_of {node} {
    return [lindex $node end]
}

proc ::suture::compare::group_name {group} {
    return [::suture::liberty::unquote [lindex $group 2 0]]
}

proc ::suture::compare::child_groups {group type {name *}} {
    return [lmap index [::suture::liberty::node_groups $group $type $name] {lindex $group 3 $index}]
}

proc ::suture::compare::attribute_entry {libfile group name} {
    set found [::suture::liberty::node_attributes $group $name]
    if {[llength $found] == 0} {
        error "$libfile:[line_of $group]: [lindex $group 1] group has no $name"
    }
    if {[llength $found] > 1} {
        error "$libfile:[line_of [lindex $found 1]]: a second $name"
    }
    return [lindex $found 0]
}

proc ::suture::compare::attribute {libfile group name} {
    set entry [attribute_entry $libfile $group $name]
    if {[lindex $entry 0] ne "simple"} {
        error "$libfile:[line_of $entry]: $name is not a simple attribute"
    }
    return [::suture::liberty::unquote [lindex $entry 2]]
}

proc ::suture::compare::has_attribute {group name} {
    return [expr {[llength [::suture::liberty::node_attributes $group $name]] > 0}]
}

# One string of numbers, or for values one string per row.
proc ::suture::compare::number_strings {libfile number name arguments} {
    set rows {}
    foreach argument $arguments {
        if {![regexp {^"([^"]*)"$} $argument -> inside]} {
            error "$libfile:$number: $name is not a list of quoted numbers"
        }
        set row {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {![::suture::liberty::is_number $item]} {
                error "$libfile:$number: $name holds \"$item\", not a number"
            }
            lappend row $item
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$libfile:$number: $name is empty"
    }
    return $rows
}

proc ::suture::compare::kit_table {libfile header templates table} {
    variable variable_units
    set type [lindex $table 1]
    set where "$libfile:[line_of $table]"
    set name [group_name $table]
    if {![dict exists $templates $name]} {
        error "$where: $type uses template \"$name\", which the library does not define"
    }
    set template [dict get $templates $name]
    set result [dict create line [line_of $table]]
    foreach axis {1 2} {
        set variable [attribute $libfile $template variable_$axis]
        if {![dict exists $variable_units $variable]} {
            error "$libfile:[line_of $template]: template $name has variable_$axis $variable, which the reader does not convert"
        }
        set scale [dict get $header units [dict get $variable_units $variable]]
        set source [expr {[has_attribute $table index_$axis] ? $table : $template}]
        set entry [attribute_entry $libfile $source index_$axis]
        set index [number_strings $libfile [line_of $entry] index_$axis [lindex $entry 2]]
        if {[llength $index] != 1} {
            error "$libfile:[line_of $entry]: index_$axis holds more than one string"
        }
        dict set result variable_$axis $variable
        dict set result index_$axis [lmap value [lindex $index 0] {format %.6g [expr {$value * $scale}]}]
    }
    set scale [dict get $header units time]
    set entry [attribute_entry $libfile $table values]
    set number [line_of $entry]
    set rows [number_strings $libfile $number values [lindex $entry 2]]
    if {[catch {::suture::liberty::check_table [dict get $result index_1] [dict get $result index_2] $rows} message]} {
        error "$libfile:$number: $type $message"
    }
    dict set result values [lmap row $rows {
        lmap value $row {format %.7g [expr {$value * $scale}]}
    }]
    return $result
}

# ERROR STATISTIC
# Our value minus the kit's, over the kit's, in percent, at every point of two tables on
# the same grid.
proc ::suture::compare::relative_errors {ours kit} {
    if {[llength $ours] != [llength $kit]} {
        error "tables differ in rows: [llength $ours] against [llength $kit]"
    }
    set errors {}
    foreach our_row $ours kit_row $kit {
        if {[llength $our_row] != [llength $kit_row]} {
            error "tables differ in columns: [llength $our_row] against [llength $kit_row]"
        }
        foreach our $our_row their $kit_row {
            if {![::suture::liberty::is_number $our] || ![::suture::liberty::is_number $their]} {
                error "not a number: \"$our\" against \"$their\""
            }
            if {$their == 0} {
                error "the kit value is 0, so the relative error is undefined"
            }
            lappend errors [expr {($our - $their) / double($their) * 100.0}]
        }
    }
    return $errors
}

proc ::suture::compare::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::suture::compare::summary {values} {
    set sorted [lsort -real $values]
    return [dict create median [median $values] min [lindex $sorted 0] max [lindex $sorted end] \
        count [llength $values]]
}

proc ::suture::compare::check_grid {name ours kit} {
    variable grid_tolerance
    if {[llength $ours] != [llength $kit]} {
        error "$name has [llength $ours] points, the kit table [llength $kit]"
    }
    foreach our $ours their $kit {
        if {abs($our - $their) > $grid_tolerance * abs($their)} {
            error "$name point $our differs from the kit's $their"
        }
    }
}

# PLAIN NETLIST
# The kit's subckt is copied line for line, so the comparison runs exactly what the kit ships.
proc ::suture::compare::plain_netlist {kit cellname ports outfile} {
    set source [::suture::spice::kit_netlist $kit]
    if {![file readable $source]} {
        error "$source: kit netlist not found"
    }
    set channel [open $source r]
    set copied {}
    set inside 0
    set ended 0
    try {
        while {[gets $channel line] >= 0} {
            if {!$inside} {
                if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name eq $cellname} {
                    set inside 1
                    lappend copied $line
                }
                continue
            }
            lappend copied $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                set ended 1
                break
            }
        }
    } finally {
        close $channel
    }
    if {!$inside} {
        error "$source: no .subckt $cellname"
    }
    if {!$ended} {
        error "$source: .subckt $cellname has no .ends"
    }
    file mkdir [file dirname $outfile]
    set channel [open $outfile w]
    puts $channel "* $cellname copied from the kit netlist [file tail $source]"
    puts $channel [join $copied \n]
    close $channel
    set netlist [::suture::spice::read_netlist $outfile $cellname]
    if {[dict get $netlist ports] ne $ports} {
        error "$source: ports of $cellname are \"[dict get $netlist ports]\", the recipe has \"$ports\""
    }
    return $outfile
}

# REPORT PIECES
proc ::suture::compare::delay_result {path cellname corner} {
    set result [::suture::read_dict_file $path]
    foreach {key value} [list cell $cellname corner $corner kind delay] {
        if {![dict exists $result $key] || [dict get $result $key] ne $value} {
            error "$path: not a $value result for $key"
        }
    }
    return $result
}

proc ::suture::compare::percent {value} {
    return [format %+.1f%% $value]
}

proc ::suture::compare::load_label {farads} {
    set femto [expr {$farads * 1e15}]
    if {$femto < 10} {
        return [format %.2f $femto]
    }
    if {$femto < 100} {
        return [format %.1f $femto]
    }
    return [format %.0f $femto]
}

# Date and operating point for the Run and Method sections.
proc ::suture::compare::run_facts {root corner} {
    set loaded [::suture::corner::load $root $corner]
    set vdd [dict get $loaded vdd]
    set band [dict get $::suture::spice::settings settle_band]
    set now [clock seconds]
    return [dict create date [clock format $now -format %Y-%m-%d -gmt 1] time [clock format $now -format %H:%M -gmt 1] \
        vdd $vdd process [dict get $loaded process] band_mv [expr {$band * $vdd * 1e3}] band_percent [expr {$band * 100}] \
        corner "[dict get $loaded name], [format %g [dict get $loaded temperature]] C and [format %.2f $vdd] V"]
}

proc ::suture::compare::relative_path {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

# NETLIST COMPARISON
proc ::suture::compare::netlist_errors {root cellname corner results} {
    variable delay_tables
    set loaded [::suture::corner::load $root $corner]
    set kit [dict get [kit_tables [dict get $loaded liberty] $cellname Q CLK] rising_edge]
    set figures {}
    dict for {view path} $results {
        set result [delay_result $path $cellname $corner]
        foreach axis {index_1 index_2} {
            if {[catch {check_grid $axis [dict get $result $axis] [dict get $kit cell_fall $axis]} message]} {
                error "$path: $message"
            }
        }
        foreach table $delay_tables {
            if {![dict exists $kit $table]} {
                error "[dict get $loaded liberty]: $cellname Q has no $table table"
            }
            if {[catch {relative_errors [dict get $result values $table] [dict get $kit $table values]} errors]} {
                error "$path: $table: $errors"
            }
            dict set figures $view $table [summary $errors]
        }
    }
    return $figures
}

proc ::suture::compare::netlist_report {cellname figures run} {
    variable delay_tables
    variable views
    foreach view [dict keys $views] {
        if {![dict exists $figures $view]} {
            error "netlist comparison: no figures for the view $view"
        }
    }
    set lines [list "# Netlist comparison for $cellname" ""]
    lappend lines "We characterise the kit's layout as Magic extracts it, with capacitance only, and give every device the sa, sb and sd of the cell's subcircuit in the kit's CDL. Two more views are kept for comparison: the same extraction without the stress values, and the kit's plain SPICE netlist. This note compares the CLK to Q tables of the three views with the kit's own tt tables." ""
    lappend lines "## Method" ""
    lappend lines "- We run the clk_q delay deck (decks/delay.sp) over the full 7 by 7 grid of clock slew and load at [dict get $run corner], once per view, all three in one run of `make compare`."
    dict for {view entry} $views {
        lappend lines "- [string totitle [dict get $entry label] 0 0]: [dict get $run netlists $view], [string map [list CELL $cellname] [dict get $entry source]]."
    }
    lappend lines "- At each of the 49 points the error is our value minus the kit's, over the kit's, in percent. The kit tables are those of sky130_fd_sc_hd__tt_025C_1v80.lib, whose grid is ours point for point." ""
    lappend lines "## Results" ""
    lappend lines "| netlist | table | median | range |" "|---|---|---|---|"
    dict for {view entry} $views {
        foreach table $delay_tables {
            set summary [dict get $figures $view $table]
            lappend lines "| [dict get $entry label] | $table | [percent [dict get $summary median]] | [percent [dict get $summary min]] to [percent [dict get $summary max]] |"
        }
    }
    lappend lines ""
    set fall_plain [percent [dict get $figures plain cell_fall median]]
    set fall_extracted [percent [dict get $figures extracted cell_fall median]]
    set rise_nostress [percent [dict get $figures nostress rise_transition median]]
    set rise_extracted [percent [dict get $figures extracted rise_transition median]]
    lappend lines "The median error of the fall delay is $fall_plain from the plain netlist and $fall_extracted from the extracted layout with stress. The stress values move the median rise_transition error from $rise_nostress to $rise_extracted." ""
    set verdicts {}
    foreach view {nostress extracted} {
        set beyond {}
        foreach table $delay_tables {
            set median [dict get $figures $view $table median]
            if {abs($median) > 10.0} {
                lappend beyond "$table ([percent $median])"
            }
        }
        set phrase [dict get $views $view phrase]
        if {[llength $beyond] == 0} {
            lappend verdicts "All four medians of $phrase are within the 10% that signoff allows against the kit."
        } else {
            lappend verdicts "Of $phrase, [join $beyond { and }] [expr {[llength $beyond] == 1 ? "has a median" : "have medians"}] beyond the 10% that signoff allows against the kit."
        }
    }
    lappend lines [join $verdicts] "" \
        "The plain netlist gives its transistors no `ad`, `as`, `pd` or `ps`, so ngspice sees no junction capacitance on the internal nodes or on Q, and it has no wiring capacitance either. The extracted layout carries both. Magic writes no `sa` or `sb`, and the BSIM4 stress terms of the hvt pfet and nfet models act only when they are given, so without them the pull-up is weaker and the pull-down stronger than in the kit's own characterisation. The delivered view is the extraction with the CDL's stress values." ""
    lappend lines "## Run" ""
    lappend lines "Made by `make compare` on [dict get $run date] at [dict get $run time] UTC, one run of the three views:" ""
    lappend lines "| view | netlist | result |" "|---|---|---|"
    dict for {view entry} $views {
        lappend lines "| [dict get $entry label] | [dict get $run netlists $view] | [dict get $run results $view] |"
    }
    lappend lines ""
    return [join $lines \n]
}

# TABLE I
proc ::suture::compare::table_i_rows {result slew_position} {
    set rows {}
    foreach {label table} {
        Tccq-F {contamination fall}
        Tccq-R {contamination rise}
        Tpcq-F {values cell_fall}
        Tpcq-R {values cell_rise}
        Tfall {values fall_transition}
        Trise {values rise_transition}
    } {
        set row [lindex [dict get $result {*}$table] $slew_position]
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "$label: [llength $row] values for [llength [dict get $result index_2]] loads"
        }
        lappend rows $label [lmap value $row {format %.2f [expr {$value * 1e12}]}]
    }
    return $rows
}

# The largest change of a row between neighbouring loads, with the same change of another row.
proc ::suture::compare::largest_step {row other} {
    set best {}
    for {set k 1} {$k < [llength $row]} {incr k} {
        set step [expr {[lindex $row $k] - [lindex $row $k-1]}]
        if {$best eq {} || abs($step) > abs([lindex $best 1])} {
            set best [list $k $step [expr {[lindex $other $k] - [lindex $other $k-1]}]]
        }
    }
    if {$best eq {}} {
        error "a row of one load has no step"
    }
    return $best
}

proc ::suture::compare::table_i_report {cellname result run} {
    set loads [lmap load [dict get $result index_2] {load_label $load}]
    set slews [dict get $result index_1]
    set lines [list "# Clock-to-Q figures of $cellname laid out as Table I" ""]
    lappend lines "We lay out the CLK to Q figures of $cellname at tt in the form of Table I of \"A Comparison on Different Layout Topologies for Volatile Dynamic Flip-Flops' Feedback Branch\" (section IV), one row per figure and one column per output load. The figures come from the clk_q delay deck run on the extracted layout, each device with the sa, sb and sd of the kit's CDL." ""
    lappend lines "| row | our figure |" "|---|---|" \
        "| Tccq-F, Tccq-R | clock at 50% to Q first leaving its old rail by 0.1% of the swing, Q falling and rising |" \
        "| Tpcq-F, Tpcq-R | cell_fall and cell_rise, clock at 50% to Q at 50% |" \
        "| Tfall, Trise | fall_transition and rise_transition, Q from 20% to 80% divided by the slew derate |" ""
    foreach position [list 0 end] {
        set slew [lindex $slews $position]
        lappend lines "## Clock slew [format %g [expr {$slew * 1e12}]] ps" ""
        lappend lines "| load (fF) | [join $loads { | }] |" "|---|[string repeat ---| [llength $loads]]"
        foreach {label row} [table_i_rows $result $position] {
            lappend lines "| $label | [join $row { | }] |"
        }
        lappend lines "" "Values in picoseconds." ""
    }
    set rows [table_i_rows $result 0]
    lassign [largest_step [dict get $rows Tccq-F] [dict get $rows Tpcq-F]] k step other
    lappend lines "## Reading the tables" ""
    lappend lines "At [format %g [expr {[lindex $slews 0] * 1e12}]] ps, the largest change of Tccq-F between neighbouring loads is [format %+.1f $step] ps, from [lindex $loads $k-1] fF to [lindex $loads $k] fF, where Tpcq-F changes by [format %+.1f $other] ps. The [format %g [dict get $run band_percent]]% band is [format %.2g [dict get $run band_mv]] mV at [format %.2f [dict get $run vdd]] V, so a disturbance of a few millivolts on Q ahead of its transition is enough to set Tccq." ""
    lappend lines "## Method" ""
    lappend lines "The paper simulates its own 45 nm flip-flops in a commercial simulator with a 1 V clock of 0.1 ns edges and loads of 0.2 fF to 15.2 fF, while we simulate the kit's Magic-extracted $cellname in ngspice with the kit's [dict get $run process] models at [format %.2f [dict get $run vdd]] V, straight ramps and loads up to the cell's max_capacitance. Like the paper, we take Tccq where Q first leaves its old rail by 0.1% in either direction, which is the bump against the transition where there is one. The paper's transition times span the whole output swing and ours are Liberty slews, so the two tables compare in trend rather than in value." ""
    lappend lines "## Run" ""
    lappend lines "Made by `make table-i` on [dict get $run date] from [dict get $run result]." ""
    return [join $lines \n]
}

# SHELL COMMANDS
proc ::suture::commands::plain_netlist {root cellname outfile} {
    set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    return [::suture::compare::plain_netlist [dict get $cell kit] $cellname [dict get $cell ports] \
        [file normalize $outfile]]
}

proc ::suture::commands::compare_job {root cellname job corner netlist folder} {
    return [::suture::char::char_job $root $cellname $job $corner \
        netlist [file normalize $netlist] folder [file normalize [file join $folder $job]]]
}

# Arguments after the output file: VIEW NETLIST RESULT for each of the three views.
proc ::suture::commands::compare_report {root cellname corner outfile args} {
    set views [dict keys $::suture::compare::views]
    if {[llength $args] != 3 * [llength $views]} {
        error "compare_report: expected VIEW NETLIST RESULT for each of $views"
    }
    set results [dict create]
    set netlists [dict create]
    foreach {view netlist result} $args {
        if {$view ni $views} {
            error "compare_report: unknown view \"$view\", expected one of $views"
        }
        if {[dict exists $results $view]} {
            error "compare_report: view $view given twice"
        }
        dict set results $view $result
        dict set netlists $view [::suture::compare::relative_path $root $netlist]
    }
    set figures [::suture::compare::netlist_errors $root $cellname $corner $results]
    set run [dict merge [::suture::compare::run_facts $root $corner] [dict create netlists $netlists \
        results [dict map {view path} $results {::suture::compare::relative_path $root $path}]]]
    ::suture::write_text $outfile [::suture::compare::netlist_report $cellname $figures $run]
    set lines {}
    dict for {view tables} $figures {
        dict for {table summary} $tables {
            lappend lines [format "%-9s %-15s median %s range %s to %s" $view $table \
                {*}[lmap key {median min max} {::suture::compare::percent [dict get $summary $key]}]]
        }
    }
    return [join $lines \n]
}

proc ::suture::commands::table_i_report {root cellname corner result outfile} {
    set loaded [::suture::compare::delay_result $result $cellname $corner]
    set run [dict merge [::suture::compare::run_facts $root $corner] \
        [dict create result [::suture::compare::relative_path $root $result]]]
    ::suture::write_text $outfile [::suture::compare::table_i_report $cellname $loaded $run]
    return $outfile
}
