namespace eval ::suture::recipe {
    variable cell {}
    # Wall seconds of one job of each kind in sample run C; they only order the jobs of a make
    # run, so that the longest start first.
    variable job_seconds {constraint 160 delay 70 capacitance 12}
    variable criteria {pushout held latch gated_clock}
}

# RECIPE COMMANDS
proc ::suture::recipe::require_cell {command} {
    variable cell
    if {$cell eq {}} {
        error "$command before define_cell"
    }
}

proc ::suture::recipe::define_cell {name args} {
    variable cell
    set options [dict merge {-kit sky130_fd_sc_hd -footprint {} -ports {}} $args]
    set cell [dict create name $name kit [dict get $options -kit] \
        footprint [dict get $options -footprint] ports [dict get $options -ports] \
        pins {} pin_order {} pg_pins {} storage {} arcs {} arc_order {}]
}

proc ::suture::recipe::define_pg_pin {name type} {
    variable cell
    require_cell define_pg_pin
    if {$type ni {primary_power primary_ground nwell pwell}} {
        error "pg_pin $name: unknown pg_type \"$type\""
    }
    dict set cell pg_pins $name $type
}

proc ::suture::recipe::define_pin {name args} {
    variable cell
    require_cell define_pin
    set pin [dict create direction {}]
    foreach {option value} $args {
        switch -- $option {
            -direction { dict set pin direction $value }
            -clock { dict set pin clock $value }
            -function { dict set pin function $value }
            -max_load { dict set pin max_capacitance [::suture::si_value $value] }
            default { error "pin $name: unknown option $option" }
        }
    }
    if {[dict get $pin direction] ni {input output}} {
        error "pin $name: direction must be input or output"
    }
    dict set cell pins $name $pin
    dict lappend cell pin_order $name
}

proc ::suture::recipe::define_ff {state inverted args} {
    variable cell
    require_cell define_ff
    dict set cell storage [dict create kind ff names [list $state $inverted] {*}[string map {- {}} $args]]
}

proc ::suture::recipe::define_latch {state inverted args} {
    variable cell
    require_cell define_latch
    dict set cell storage [dict create kind latch names [list $state $inverted] {*}[string map {- {}} $args]]
}

# An integrated clock gate: output = clock & state, where the state is a latch of enable that is
# transparent while the clock is low.
proc ::suture::recipe::define_clock_gate {args} {
    variable cell
    require_cell define_clock_gate
    set gate [dict create kind clock_gate type latch_posedge]
    foreach {option value} $args {
        switch -- $option {
            -clock - -enable - -output - -state - -type { dict set gate [string range $option 1 end] $value }
            default { error "clock gate: unknown option $option" }
        }
    }
    foreach required {clock enable output state} {
        if {![dict exists $gate $required]} {
            error "clock gate: -$required is missing"
        }
    }
    if {[dict get $gate type] ne "latch_posedge"} {
        error "clock gate: type [dict get $gate type] is not built, only latch_posedge"
    }
    foreach {role direction} {clock input enable input output output} {
        set pin [dict get $gate $role]
        if {![dict exists $cell pins $pin] || [dict get $cell pins $pin direction] ne $direction} {
            error "clock gate: -$role $pin is not an $direction pin of the cell"
        }
    }
    dict set cell storage $gate
}

# One arc is one or more deck jobs; a constraint arc is searched once for each data edge.
# -side gives the level of every input other than the arc's own pins while it is measured, and
# -cases a list of such levels, one for each case of a constraint or clear arc whose written
# table is the worst of several; a case's levels add to those of -side. -criterion names one
# criterion for both data edges, or a dict of rise and fall.
proc ::suture::recipe::define_arc {name args} {
    variable cell
    variable criteria
    require_cell define_arc
    set arc [dict create side {}]
    foreach {option value} $args {
        switch -- $option {
            -kind - -type - -related - -pin - -data - -output - -criterion - -sense - -side - -pins - -cases {
                dict set arc [string range $option 1 end] $value
            }
            default { error "arc $name: unknown option $option" }
        }
    }
    foreach required {kind} {
        if {![dict exists $arc $required]} {
            error "arc $name: -$required is missing"
        }
    }
    if {[dict exists $arc cases] && [llength [dict get $arc cases]] < 2} {
        error "arc $name: -cases needs two cases or more"
    }
    switch -- [dict get $arc kind] {
        delay {
            # A combinational arc moves its related pin alone; an edge arc also needs the data
            # pin that moves the output.
            set needed {type related pin sense}
            if {[dict exists $arc type] && [dict get $arc type] ni {combinational clear}} {
                lappend needed data
            }
            foreach required $needed {
                if {![dict exists $arc $required]} { error "arc $name: -$required is missing" }
            }
            if {[dict exists $arc cases] && [dict get $arc type] ne "clear"} {
                error "arc $name: -cases is for constraint and clear arcs"
            }
            set own [list [dict get $arc related]]
            if {[dict exists $arc data]} {
                lappend own [dict get $arc data]
            }
            check_levels $name $arc $own
            if {[dict get $arc type] eq "clear"} {
                check_clear $name $arc
            }
        }
        constraint {
            foreach required {type related pin output criterion} {
                if {![dict exists $arc $required]} { error "arc $name: -$required is missing" }
            }
            dict set arc criterion [edge_criteria $name [dict get $arc criterion]]
            check_levels $name $arc [list [dict get $arc related] [dict get $arc pin]]
        }
        capacitance {
            if {![dict exists $arc pins]} { error "arc $name: -pins is missing" }
            check_levels $name $arc {}
        }
        default { error "arc $name: unknown kind [dict get $arc kind]" }
    }
    dict set cell arcs $name $arc
    dict lappend cell arc_order $name
}

# A clear arc loads 1 at a clock edge and then asserts the clear with the related pin. The side
# levels are those at the reset edge, and in every case they must load a 1 and leave the clear to
# the related pin alone. The arc has no when, so STA applies it whatever the clock does, and its
# cases must hold the clock low and high so that the written tables are the slower of the two.
proc ::suture::recipe::check_clear {name arc} {
    variable cell
    set storage [dict get $cell storage]
    if {[dict size $storage] == 0 || [dict get $storage kind] ne "ff" || ![dict exists $storage clear]} {
        error "arc $name: a clear arc needs a define_ff with -clear before it"
    }
    if {[dict get $arc sense] ne "positive_unate"} {
        error "arc $name: a clear arc is positive_unate, not [dict get $arc sense]"
    }
    set clock [dict get $storage clocked_on]
    if {$clock ni [dict get $cell pin_order]} {
        error "arc $name: clear arcs are built for a flop clocked on one pin, not \"$clock\""
    }
    set related [dict get $arc related]
    set state [lindex [dict get $storage names] 0]
    set clear [::suture::liberty::parse_function [dict get $storage clear]]
    set next [::suture::liberty::parse_function [dict get $storage next_state]]
    set clock_levels {}
    set number 0
    foreach side [arc_cases $arc] {
        incr number
        set where [expr {[dict exists $arc cases] ? " in case $number" : ""}]
        lappend clock_levels [dict get $side $clock]
        foreach tree [list $clear $next] {
            foreach variable [::suture::liberty::function_variables $tree] {
                if {$variable ne $related && $variable ne $state && ![dict exists $side $variable]} {
                    error "arc $name: $variable has no level for the clear arc$where"
                }
            }
        }
        set levels [dict merge $side [dict create $state 0]]
        if {[::suture::liberty::evaluate_function $clear [dict merge $levels [dict create $related 1]]] != 0
                || [::suture::liberty::evaluate_function $clear [dict merge $levels [dict create $related 0]]] != 1} {
            error "arc $name: [dict get $storage clear] is not asserted by $related falling alone$where"
        }
        if {[::suture::liberty::evaluate_function $next $levels] != 1} {
            error "arc $name: the side levels load [dict get $storage next_state] = 0$where, and the clear arc needs Q high first"
        }
    }
    set clock_levels [lsort -unique $clock_levels]
    if {$clock_levels ne {0 1}} {
        error "arc $name: a clear arc has no when, so its cases need $clock low and $clock high, not only [join $clock_levels { and }]"
    }
}

# The criterion of each data edge, from one name or a dict of rise and fall.
proc ::suture::recipe::edge_criteria {name value} {
    variable criteria
    if {[llength $value] == 1} {
        set value [dict create rise $value fall $value]
    }
    if {[llength $value] % 2 || [lsort [dict keys $value]] ne {fall rise}} {
        error "arc $name: -criterion is one criterion or a dict of rise and fall, not \"$value\""
    }
    dict for {edge criterion} $value {
        if {$criterion ni $criteria} {
            error "arc $name: criterion $criterion is not built"
        }
    }
    return [dict create rise [dict get $value rise] fall [dict get $value fall]]
}

# Every input but the arc's own pins needs a level of 0 or 1 in -side or in every case, and a
# level is given to an input port only.
proc ::suture::recipe::check_levels {name arc own} {
    variable cell
    set side [dict get $arc side]
    set cases [expr {[dict exists $arc cases] ? [dict get $arc cases] : [list {}]}]
    set number 0
    foreach case $cases {
        incr number
        set where [expr {[dict exists $arc cases] ? " in case $number" : ""}]
        if {[llength $case] % 2 || [llength $side] % 2} {
            error "arc $name: side levels$where are not pairs of input and level"
        }
        set levels [dict merge $side $case]
        dict for {pin level} $levels {
            if {$pin ni [dict get $cell ports]} {
                error "arc $name: side input $pin$where is not a port of [dict get $cell name]"
            }
            if {![dict exists $cell pins $pin] || [dict get $cell pins $pin direction] ne "input"} {
                error "arc $name: side input $pin$where is not an input pin"
            }
            if {$pin in $own} {
                error "arc $name: side input $pin$where is a pin of the arc itself"
            }
            if {$level ni {0 1}} {
                error "arc $name: side input $pin$where has level \"$level\", not 0 or 1"
            }
        }
        foreach pin [dict get $cell pin_order] {
            if {[dict get $cell pins $pin direction] eq "input" && $pin ni $own
                    && ![dict exists $levels $pin]} {
                error "arc $name: input $pin has no level$where"
            }
        }
    }
}

# The side levels of each case of an arc, -side merged into each; one case for an arc without -cases.
proc ::suture::recipe::arc_cases {arc} {
    if {![dict exists $arc cases]} {
        return [list [dict get $arc side]]
    }
    return [lmap case [dict get $arc cases] {dict merge [dict get $arc side] $case}]
}

# The delay tables of an arc: a clear arc only falls.
proc ::suture::recipe::delay_tables {arc} {
    if {[dict get $arc type] eq "clear"} {
        return {cell_fall fall_transition}
    }
    return {cell_rise cell_fall rise_transition fall_transition}
}

proc ::suture::recipe::delay_edges {arc} {
    return [lmap table [delay_tables $arc] {
        if {![regexp {^cell_(rise|fall)$} $table -> edge]} continue
        set edge
    }]
}

# LOADING
proc ::suture::recipe::load {path} {
    variable cell
    if {![file readable $path]} {
        error "$path: cell recipe not found"
    }
    set cell {}
    set aliases {}
    foreach command {define_cell define_pg_pin define_pin define_ff define_latch define_clock_gate define_arc} {
        dict set aliases $command ::suture::recipe::$command
    }
    ::suture::source_recipe $path $aliases
    if {$cell eq {}} {
        error "$path: no define_cell"
    }
    return $cell
}

proc ::suture::recipe::path {root cellname} {
    return [file join $root cells $cellname.tcl]
}

# Jobs of one arc: a delay or capacitance arc is one deck, a constraint arc one deck per data edge.
proc ::suture::recipe::jobs {cell} {
    set jobs {}
    foreach name [dict get $cell arc_order] {
        set arc [dict get $cell arcs $name]
        if {[dict get $arc kind] eq "constraint"} {
            foreach edge {rise fall} {
                lappend jobs ${name}_$edge
            }
        } else {
            lappend jobs $name
        }
    }
    return $jobs
}

# Jobs of several cells as CELL/JOB, longest first; jobs of one kind keep the cell and recipe order.
proc ::suture::recipe::ordered_jobs {cells} {
    variable job_seconds
    set entries {}
    foreach cell $cells {
        foreach job [jobs $cell] {
            set arc [dict get $cell arcs [lindex [job_arc $cell $job] 0]]
            set seconds [expr {[dict get $job_seconds [dict get $arc kind]] * [llength [arc_cases $arc]]}]
            lappend entries [list $seconds [dict get $cell name]/$job]
        }
    }
    # lsort is a merge sort, so equal costs keep their order
    set ordered {}
    foreach entry [lsort -integer -decreasing -index 0 $entries] {
        lappend ordered [lindex $entry 1]
    }
    return $ordered
}

proc ::suture::recipe::job_arc {cell job} {
    if {[dict exists $cell arcs $job]} {
        return [list $job {}]
    }
    if {[regexp {^(.*)_(rise|fall)$} $job -> name edge] && [dict exists $cell arcs $name]} {
        return [list $name $edge]
    }
    error "[dict get $cell name]: no arc for job $job"
}
