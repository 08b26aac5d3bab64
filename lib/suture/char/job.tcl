namespace eval ::suture::char {
    # Residual above which a candidate line joins a table
    variable refinement_bounds {
        constraint {kind absolute limit 1e-12}
        delay {kind relative limit 0.025}
    }
    variable delay_tables_measured {cell_rise cell_fall rise_transition fall_transition}
}

# PATHS
# Jobs of the first grid only (make sample, the sample view) and refined jobs (make lib) keep
# their results apart, so that neither make run takes the other's result for its own.
proc ::suture::char::netlist_path {root cellname} {
    return [file join $root build netlist $cellname.spice]
}

proc ::suture::char::results_folder {root corner cellname grid} {
    switch -- $grid {
        refined { return [file join $root build char $corner $cellname] }
        first { return [file join $root build char-first $corner $cellname] }
        default { error "grid \"$grid\": expected first or refined" }
    }
}

proc ::suture::char::job_folder {root corner cellname job {grid first}} {
    return [file join [results_folder $root $corner $cellname $grid] $job]
}

# ONE JOB
# Simulates the decks of one job and writes its result file. Any failure leaves no result file.
# Options: grid (first or refined), and netlist and folder, which run the job on another
# netlist in another run folder for the comparison reports; any other key overrides a deck
# setting or the first grid's index_1 and index_2.
proc ::suture::char::char_job {root cellname job cornername args} {
    set options [dict merge {grid first} $args]
    set grid [dict get $options grid]
    dict unset options grid
    if {$grid ni {first refined}} {
        error "grid \"$grid\": expected first or refined"
    }
    set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set corner [::suture::corner::load $root $cornername]
    set netlist [netlist_path $root $cellname]
    set missing "extracted netlist not found; run make netlist first"
    set folder [job_folder $root $cornername $cellname $job $grid]
    if {[dict exists $options netlist]} {
        set netlist [file normalize [dict get $options netlist]]
        set missing "netlist not found"
        dict unset options netlist
    }
    if {[dict exists $options folder]} {
        set folder [dict get $options folder]
        dict unset options folder
    }
    if {![file readable $netlist]} {
        error "$netlist: $missing"
    }
    lassign [::suture::recipe::job_arc $cell $job] arcname edge
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    set resultfile [file join $folder result.tcl]
    file delete -force $resultfile
    set base [dict create cell $cellname arc $arcname job $job corner $cornername \
        kind [dict get $arc kind] grid $grid]
    set context [dict create root $root cell $cell arc $arc edge $edge corner $corner \
        netlist $netlist folder $folder options $options decks 0]

    ::suture::progress::begin "$cellname $job"
    try {
        switch -- [dict get $arc kind] {
            delay {
                set first [dict merge [delay_grid $cell $arc] [dict filter $options key index_1 index_2]]
                set result [dict merge $base [table_job context $first $grid]]
            }
            constraint {
                set first [dict merge [constraint_grid] [dict filter $options key index_1 index_2]]
                set result [dict merge $base [table_job context $first $grid]]
            }
            capacitance {
                file delete -force {*}[glob -nocomplain -directory $folder deck*]
                set text [::suture::spice::capacitance_deck $root $cell $arc $corner $netlist {*}$options]
                set log [::suture::spice::run_deck $folder $text ::suture::progress::deck_line]
                set result [dict merge $base [capacitance_result $log $arc]]
            }
        }
        dict set result finished [clock seconds]
        ::suture::write_dict_file $resultfile $result
    } on error {message errorOptions} {
        ::suture::progress::finish failed
        return -options $errorOptions $message
    }
    ::suture::progress::finish ok
    return $resultfile
}

# TABLE JOBS
# The first grid is one deck. A refined job then measures the candidate lines that the planner
# asks for, one deck per block of points, until no line joins. The measure command runs one
# block; tests give a synthetic one.
proc ::suture::char::table_job {contextVar first grid {measure ::suture::char::measure_block}} {
    upvar 1 $contextVar context
    variable refinement_bounds
    set kind [dict get $context arc kind]
    file delete -force {*}[glob -nocomplain -directory [dict get $context folder] deck*]

    set measured [{*}$measure context [dict get $first index_1] [dict get $first index_2] {}]
    set first_table [points_table $kind [dict get $first index_1] [dict get $first index_2] $measured]
    set result [dict merge [arc_keys $context] [dict create first $first_table]]
    if {$grid eq "first"} {
        return [dict merge $result $first_table [dict create points $measured \
            decks [dict get $context decks]]]
    }

    set state [::suture::refine::new [dict get $first index_1] [dict get $first index_2] \
        [dict get $refinement_bounds $kind] [expr {$kind eq "constraint" ? {value} : {}}]]
    set state [::suture::refine::add $state [planner_points $measured]]
    while {[llength [set blocks [::suture::refine::request $state]]] > 0} {
        foreach block $blocks {
            set seeds {}
            if {$kind eq "constraint"} {
                set seeds [dict get $block seeds]
            }
            set block_points [{*}$measure context [dict get $block index_1] [dict get $block index_2] $seeds]
            lappend measured {*}$block_points
            set state [::suture::refine::add $state [planner_points $block_points]]
        }
    }
    set summary [::suture::refine::summary $state]
    set final [points_table $kind [dict get $summary index_1] [dict get $summary index_2] $measured]
    return [dict merge $result $final [dict create points $measured decks [dict get $context decks] \
        refinement $summary]]
}

# One deck over a cross product of index_1 and index_2, each point keyed by its slews. seeds
# holds, for constraints, a row of planner values for every index_1 value: value, and case_N for
# each case of an arc with several. Such an arc runs one deck a case, and the point keeps every
# case. A constraint point's value is the largest of its cases, the worse setup or hold, and a
# delay point's tables are those of slowest_case.
proc ::suture::char::measure_block {contextVar index_1 index_2 seeds} {
    upvar 1 $contextVar context
    variable delay_tables_measured
    set grid [dict merge [dict get $context options] [dict create index_1 $index_1 index_2 $index_2]]
    set root [dict get $context root]
    set cell [dict get $context cell]
    set arc [dict get $context arc]
    set corner [dict get $context corner]
    set netlist [dict get $context netlist]
    set points {}
    switch -- [dict get $arc kind] {
        delay {
            set cases [::suture::recipe::arc_cases $arc]
            set by_case {}
            foreach side $cases {
                set number [next_deck context $index_1 $index_2]
                set folder [file join [dict get $context folder] deck$number]
                set text [::suture::spice::delay_deck $root $cell [dict replace $arc side $side] \
                    $corner $netlist {*}$grid]
                set log [::suture::spice::run_deck $folder $text ::suture::progress::deck_line]
                set result [delay_result $log $arc $grid]
                foreach i [range [llength $index_1]] {
                    foreach j [range [llength $index_2]] {
                        set point [dict create deck $number side $side]
                        foreach table [::suture::recipe::delay_tables $arc] {
                            dict set point values $table [lindex [dict get $result values $table] $i $j]
                        }
                        foreach edge [::suture::recipe::delay_edges $arc] {
                            dict set point contamination_$edge [lindex [dict get $result contamination $edge] $i $j]
                        }
                        dict lappend by_case [list $i $j] $point
                    }
                }
            }
            dict for {ij measured} $by_case {
                lassign $ij i j
                set point [dict create x [lindex $index_1 $i] y [lindex $index_2 $j]]
                if {[llength $measured] == 1} {
                    lappend points [dict merge $point [dict remove [lindex $measured 0] side]]
                } else {
                    lappend points [dict merge $point [slowest_case $measured] [dict create cases $measured]]
                }
            }
        }
        constraint {
            set cases [::suture::recipe::arc_cases $arc]
            set several [expr {[llength $cases] > 1}]
            set by_case {}
            foreach side $cases k [range [llength $cases]] {
                set key [expr {$several ? "case_[expr {$k + 1}]" : "value"}]
                set case_grid $grid
                if {[llength $seeds] > 0} {
                    dict set case_grid seeds [lmap row $seeds {lmap point $row {dict get $point $key}}]
                }
                set number [next_deck context $index_1 $index_2]
                set folder [file join [dict get $context folder] deck$number]
                set text [::suture::spice::constraint_deck $root $cell [dict set arc side $side] \
                    [dict get $context edge] $corner $netlist {*}$case_grid]
                set log [::suture::spice::run_deck $folder $text ::suture::progress::deck_line]
                set given [expr {[dict exists $case_grid seeds] ? [dict get $case_grid seeds] : {}}]
                set result [constraint_result $log $arc [dict get $context edge] $case_grid $given]
                foreach point [dict get $result points] {
                    set i [dict get $point i]
                    set j [dict get $point j]
                    dict lappend by_case [list $i $j] [dict merge [dict remove $point i j] \
                        [dict create deck $number side $side]]
                }
            }
            dict for {ij measured} $by_case {
                lassign $ij i j
                set point [dict create x [lindex $index_1 $i] y [lindex $index_2 $j]]
                if {!$several} {
                    set one [lindex $measured 0]
                    set point [dict merge [dict remove $one deck side] $point \
                        [dict create deck [dict get $one deck] values [dict create value [dict get $one value]]]]
                } else {
                    set worst [worst_case [lmap one $measured {dict get $one value}]]
                    set values [dict create value $worst]
                    set iterations 0
                    foreach one $measured k [range [llength $measured]] {
                        dict set values case_[expr {$k + 1}] [dict get $one value]
                        incr iterations [dict get $one iterations]
                    }
                    dict set point value $worst
                    dict set point iterations $iterations
                    dict set point values $values
                    dict set point cases $measured
                }
                lappend points $point
            }
        }
    }
    return $points
}

proc ::suture::char::next_deck {contextVar index_1 index_2} {
    upvar 1 $contextVar context
    dict incr context decks
    set number [dict get $context decks]
    ::suture::progress::deck $number [llength $index_1] [llength $index_2]
    return $number
}

# WORST OF SEVERAL CASES
# A larger setup or hold is the worse one, for every constraint type we build, and a larger delay
# or transition.
proc ::suture::char::worst_case {values} {
    if {[llength $values] == 0} {
        error "no case values to take the worst of"
    }
    set worst {}
    foreach value $values {
        if {![::suture::liberty::is_number $value]} {
            error "case value \"$value\" is not a number"
        }
        if {$worst eq {} || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# The slowest of several cases of a delay point: each table's largest value, taken table by
# table, and the earliest contamination figure, which is the worse one for hold.
proc ::suture::char::slowest_case {points} {
    if {[llength $points] == 0} {
        error "no case points to take the slowest of"
    }
    set first [lindex $points 0]
    set slowest {}
    foreach table [dict keys [dict get $first values]] {
        dict set slowest values $table [worst_case [lmap point $points {dict get $point values $table}]]
    }
    foreach key [dict keys $first contamination_*] {
        set values [lmap point $points {dict get $point $key}]
        foreach value $values {
            if {![::suture::liberty::is_number $value]} {
                error "case value \"$value\" is not a number"
            }
        }
        dict set slowest $key [::tcl::mathfunc::min {*}$values]
    }
    return $slowest
}

proc ::suture::char::range {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

proc ::suture::char::arc_keys {context} {
    set arc [dict get $context arc]
    set keys [dict create timing_type [dict get $arc type] related_pin [dict get $arc related] \
        pin [dict get $arc pin]]
    if {[dict get $arc kind] eq "delay"} {
        dict set keys timing_sense [dict get $arc sense]
    } else {
        dict set keys edge [dict get $context edge]
    }
    return $keys
}

proc ::suture::char::planner_points {points} {
    lmap point $points {list [dict get $point x] [dict get $point y] [dict get $point values]}
}

# The table of the given indices from measured points, which must hold every point of it.
proc ::suture::char::points_table {kind index_1 index_2 points} {
    variable delay_tables_measured
    set lookup {}
    foreach point $points {
        dict set lookup [list [dict get $point x] [dict get $point y]] $point
    }
    set names [expr {$kind eq "delay" ? $delay_tables_measured : {value}}]
    set extra [expr {$kind eq "delay" ? {contamination_rise contamination_fall} : {}}]
    set case_names {}
    if {$kind eq "constraint" && [llength $points] > 0} {
        set case_names [lsort -dictionary [dict keys [dict get [lindex $points 0] values] case_*]]
        lappend names {*}$case_names
    }
    # A clear arc measures its falling tables alone.
    if {$kind eq "delay" && [llength $points] > 0} {
        set first [lindex $points 0]
        set names [lmap name $names {if {![dict exists $first values $name]} continue; set name}]
        set extra [lmap name $extra {if {![dict exists $first $name]} continue; set name}]
    }
    set tables {}
    foreach name [concat $names $extra] {
        set rows {}
        foreach x $index_1 {
            set row {}
            foreach y $index_2 {
                if {![dict exists $lookup [list $x $y]]} {
                    error "no measured point at ($x, $y) for the $name table"
                }
                set point [dict get $lookup [list $x $y]]
                if {$name in $names} {
                    lappend row [dict get $point values $name]
                } else {
                    lappend row [dict get $point $name]
                }
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    set table [dict create index_1 $index_1 index_2 $index_2]
    if {$kind eq "delay"} {
        dict set table values [dict filter $tables key {*}$names]
        dict set table contamination {}
        foreach name $extra {
            dict set table contamination [string range $name [string length contamination_] end] \
                [dict get $tables $name]
        }
        # each case of a delay arc with several, by its side levels
        if {[llength $points] > 0 && [dict exists [lindex $points 0] cases]} {
            dict set table case_values {}
            foreach case [dict get [lindex $points 0] cases] k [range [llength [dict get [lindex $points 0] cases]]] {
                set case_tables {}
                foreach name $names {
                    dict set case_tables $name [lmap x $index_1 {
                        lmap y $index_2 {
                            dict get [lindex [dict get $lookup [list $x $y] cases] $k] values $name
                        }
                    }]
                }
                dict set table case_values case_[expr {$k + 1}] \
                    [dict create side [dict get $case side] values $case_tables]
            }
        }
    } else {
        dict set table values [dict get $tables value]
        if {[llength $case_names] > 0} {
            dict set table case_values [dict filter $tables key {*}$case_names]
        }
    }
    return $table
}
