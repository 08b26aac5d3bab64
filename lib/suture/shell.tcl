# COMMAND TABLE
# Arguments are given as the user types them after the command name, without the root folder
# that the shell passes first.
namespace eval ::suture::help {
    variable commands {
        extract {
            usage {CELL ?-stress cdl|none? ?-output PATH?}
            summary {netlist of the cell's layout extracted by Magic, with the CDL's stress values unless -stress none}
        }
        jobs {
            usage {CELL...}
            summary {deck jobs of the cells, as CELL/JOB, longest first}
        }
        char_job {
            usage {CELL JOB CORNER ?-grid first|refined?}
            summary {one job of the cell run in ngspice at the corner, at the first grid into build/char-first or refined into build/char}
        }
        assemble {
            usage {CELL CORNER OUT ?-grid first|refined? ?-view full|refined|sample? ?-arcs ARC,...?}
            summary {Liberty file of one cell from its job results at the corner: delivered, every refined table for the sweep, or the sample view at the first grid; -arcs writes only the arcs named}
        }
        refinement_report {
            usage {CELL CORNER OUT ?SWEEP_RESULT ...?}
            summary {note on the refinement of the cell's tables from its committed record, with the sweep results given}
        }
        refinement_record {
            usage {CELL CORNER OUT}
            summary {record of the refinement of every table of the cell: indices, candidate lines, seen lines and cost}
        }
        library_name {
            usage {CORNER}
            summary {name of the corner's characterised library}
        }
        merge {
            usage {CORNER OUT LIB...}
            summary {cell Liberty files merged into the corner's library}
        }
        roundtrip {
            usage {IN OUT}
            summary {Liberty file read and written again, with the time each step took}
        }
        subset_library {
            usage {IN OUT CELL...}
            summary {Liberty file reduced to the cells named}
        }
        split_library {
            usage {IN FOLDER}
            summary {one Liberty file a cell in FOLDER, with their paths in FOLDER/cells.list}
        }
        merge_library {
            usage {OUT IN...}
            summary {Liberty files merged into one}
        }
        scale_units {
            usage {IN OUT ?-time UNIT? ?-capacitance UNIT? ?-voltage UNIT? ?-current UNIT? ?-resistance UNIT? ?-power UNIT?}
            summary {Liberty file with its values rescaled to the units given}
        }
        rename {
            usage {IN OUT {-cell OLD NEW|-prefix OLD NEW|-library NAME}...}
            summary {Liberty file with cells or the library renamed, the edits applied in order}
        }
        compare_sta {
            usage {FIRST SECOND}
            summary {two OpenSTA reports checked to agree within one unit in the last place}
        }
        plain_netlist {
            usage {CELL OUT}
            summary {the cell's subckt copied from the kit's SPICE netlist, for the netlist comparison}
        }
        compare_job {
            usage {CELL JOB CORNER NETLIST FOLDER}
            summary {one deck job of the cell run on another netlist, into FOLDER/JOB}
        }
        compare_report {
            usage {CELL CORNER OUT VIEW NETLIST RESULT ...}
            summary {netlist comparison note, given VIEW NETLIST RESULT for each of plain, nostress and extracted}
        }
        table_i_report {
            usage {CELL CORNER RESULT OUT}
            summary {clock-to-Q note laid out as Table I of the method's paper, from a clk_q result}
        }
        sweep_points {
            usage {CORNER ci|release CELL...}
            summary {constraint sweep points of the cells in the corner's merged library, the first and last cell of each table (ci) or every cell (release)}
        }
        sweep_job {
            usage {CORNER POINT}
            summary {one constraint sweep point run in ngspice without bisection, into build/sweep}
        }
        sweep_check {
            usage {CORNER REPORT POINT...}
            summary {sweep results checked to lie within 3 ps of their tables, with a Markdown report}
        }
    }

    variable forms {
        {SCRIPT.tcl ?ARG ...?}
        {COMMAND ?ARG ...?}
        {help ?COMMAND?}
    }
}

# USAGE TEXT
proc ::suture::help::short {} {
    variable forms
    set lines {}
    foreach form $forms {
        set lead [expr {[llength $lines] == 0 ? "usage:" : ""}]
        lappend lines [format "%-6s suture %s" $lead $form]
    }
    return [join $lines \n]
}

# A command that the table lacks still gets a usage line, made from its own argument names.
proc ::suture::help::usage {name} {
    variable commands
    if {[dict exists $commands $name]} {
        set arguments [dict get $commands $name usage]
    } else {
        set arguments [string toupper [join [lrange [info args ::suture::commands::$name] 1 end]]]
    }
    return "usage: suture $name $arguments"
}

proc ::suture::help::describe {name} {
    variable commands
    set lines [list [usage $name]]
    if {[dict exists $commands $name]} {
        lappend lines [dict get $commands $name summary]
    }
    return [join $lines \n]
}

proc ::suture::help::listing {} {
    variable commands
    set names [::suture::commands::names]
    set width [tcl::mathfunc::max {*}[lmap name $names {string length $name}]]
    set lines [list [short] "" commands:]
    dict for {name entry} $commands {
        if {$name in $names} {
            lappend lines [format "  %-*s  %s" $width $name [dict get $entry summary]]
        }
    }
    foreach name [lsort $names] {
        if {![dict exists $commands $name]} {
            lappend lines "  $name"
        }
    }
    return [join $lines \n]
}

# ARGUMENT COUNT
proc ::suture::help::fits {name words} {
    set command ::suture::commands::$name
    set formals [lrange [info args $command] 1 end]
    set variadic [expr {[lindex $formals end] eq "args"}]
    if {$variadic} {
        set formals [lrange $formals 0 end-1]
    }
    set required 0
    foreach formal $formals {
        if {![info default $command $formal value]} {
            incr required
        }
    }
    set count [llength $words]
    return [expr {$count >= $required && ($variadic || $count <= [llength $formals])}]
}
