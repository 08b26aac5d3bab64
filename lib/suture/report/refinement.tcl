namespace eval ::suture::refinement {}

# RECORD
proc ::suture::refinement::load_record {path} {
    if {![file isfile $path]} {
        error "$path: refinement record not found; make lib writes it"
    }
    set record [::suture::read_dict_file $path]
    if {![dict exists $record generated]} {
        error "$path: not a refinement record (no generated key)"
    }
    return [dict remove $record generated]
}

# One entry per job: the record holds the four delay tables of a job under four keys.
proc ::suture::refinement::jobs {record} {
    set jobs {}
    dict for {key entry} $record {
        foreach name {job kind first index_1 index_2 measured decks transients refinement} {
            if {![dict exists $entry $name]} {
                error "refinement record: table $key has no $name"
            }
        }
        set job [dict get $entry job]
        if {![dict exists $jobs $job]} {
            dict set jobs $job [dict merge $entry [dict create tables [list [lindex $key end]]]]
        } else {
            dict with jobs $job {
                lappend tables [lindex $key end]
            }
        }
    }
    return $jobs
}

# FORMATS
proc ::suture::refinement::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc ::suture::refinement::position {kind axis value} {
    if {$kind eq "delay" && $axis eq "index_2"} {
        return "[format %.3g [expr {$value * 1e15}]] fF"
    }
    return "[ps $value] ps"
}

proc ::suture::refinement::residual {kind value} {
    if {$kind eq "delay"} {
        return [format %.2f%% [expr {$value * 100}]]
    }
    return "[format %.2f [expr {$value * 1e12}]] ps"
}

proc ::suture::refinement::axis_name {kind axis} {
    if {$axis eq "index_1"} {
        return [expr {$kind eq "delay" ? "input slew" : "clock slew"}]
    }
    return [expr {$kind eq "delay" ? "load" : "data slew"}]
}

# REPORT
proc ::suture::refinement::report {cellname corner record_path record sweep} {
    set jobs [jobs $record]
    set lines [list "# Index refinement of $cellname at $corner" ""]
    lappend lines "`make lib` measures every table on its first grid (3 by 3 for constraints, 7 by 7 for delays) and then on candidate lines at the midpoints of its intervals. A line joins the table when one of its points lies more than 1.0 ps (constraints) or 2.5% (delays) from the table interpolated without it. The axes alternate until no line joins, and each first interval is split at most twice. Where a second split joins, the midpoints beside it are measured as check lines, which never join, and a check point off by more than the bound is a miss at the cap. Dropped and check lines count as seen, so the sweep never takes a point on them." ""
    lappend lines "Made by `make refinement-report` from $record_path, written by `make lib` from results that finished [dict get $sweep made_from]. [dict get $sweep source]" ""

    # Grids
    lappend lines "## Grids" ""
    lappend lines "Transients are counted from the iteration lines of the decks, without the settling run of each row."
    lappend lines ""
    lappend lines "| job | tables | first grid | final grid | measured points | decks | transients | transients per point | miss |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {job entry} $jobs {
        set refinement [dict get $entry refinement]
        set miss [dict get $refinement miss]
        set missed [expr {$miss eq {} ? "none" : "[residual [dict get $entry kind] [dict get $miss residual]] at [position [dict get $entry kind] [dict get $miss axis] [dict get $miss position]]"}]
        set measured [dict get $entry measured]
        lappend lines [format "| %s | %s | %d by %d | %d by %d | %d | %d | %d | %.1f | %s |" $job \
            [join [dict get $entry tables] ", "] \
            [llength [dict get $entry first index_1]] [llength [dict get $entry first index_2]] \
            [llength [dict get $entry index_1]] [llength [dict get $entry index_2]] \
            $measured [dict get $entry decks] [dict get $entry transients] \
            [expr {double([dict get $entry transients]) / $measured}] $missed]
    }
    lappend lines ""

    # Candidate lines
    lappend lines "## Candidate lines" ""
    lappend lines "Residuals are the largest over each line's points, against the table without the line."
    lappend lines ""
    lappend lines "| job | axis | position | level | round | status | largest residual | at |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {job entry} $jobs {
        set kind [dict get $entry kind]
        foreach line [dict get $entry refinement lines] {
            lassign [dict get $line at] x y
            lappend lines [format "| %s | %s | %s | %d | %d | %s | %s | %s, %s |" $job \
                [axis_name $kind [dict get $line axis]] [position $kind [dict get $line axis] [dict get $line position]] \
                [dict get $line level] [dict get $line round] [dict get $line status] \
                [residual $kind [dict get $line residual]] \
                [position $kind index_1 $x] [position $kind index_2 $y]]
        }
    }
    lappend lines ""

    # Sweep
    lappend lines "## Sweep" ""
    if {[llength [dict get $sweep rows]] == 0} {
        lappend lines "No sweep result was given, so this report holds no sweep point."
    } else {
        lappend lines "Each point is the geometric centre of a final grid cell of the refined view, moved off any seen line, simulated by ngspice at fixed offsets without bisection. The difference is the sweep value less the table value, and the bound is 3 ps."
        lappend lines ""
        lappend lines "| table | points | over 3 ps | largest difference (ps) |"
        lappend lines "|---|---|---|---|"
        lappend lines {*}[dict get $sweep summary]
        lappend lines ""
        lappend lines "| table | cell | clock slew (ps) | data slew (ps) | table value (ps) | sweep value (ps) | difference (ps) |"
        lappend lines "|---|---|---|---|---|---|---|"
        lappend lines {*}[dict get $sweep rows]
    }
    return [join $lines \n]\n
}

# Sweep rows from result files, and the times of the runs behind the report.
proc ::suture::refinement::sweep_rows {results} {
    set rows {}
    set times {}
    set tables {}
    foreach path $results {
        set result [::suture::read_dict_file $path]
        foreach key {pin related_pin timing_type table cell_index x y value crossing difference} {
            if {![dict exists $result $key]} {
                error "$path: sweep result without $key"
            }
        }
        lappend times [file mtime $path]
        set table "[dict get $result pin] [dict get $result related_pin] [dict get $result timing_type] [dict get $result table]"
        set difference [expr {[dict get $result difference] * 1e12}]
        dict lappend tables $table $difference
        lappend rows [format "| %s %s %s %s | %s | %s | %s | %s | %s | %+.2f |" \
            [dict get $result pin] [dict get $result related_pin] [dict get $result timing_type] \
            [dict get $result table] [join [dict get $result cell_index] " "] \
            [ps [dict get $result x]] [ps [dict get $result y]] \
            [format %.2f [expr {[dict get $result value] * 1e12}]] \
            [format %.2f [expr {[dict get $result crossing] * 1e12}]] \
            [expr {[dict get $result difference] * 1e12}]]
    }
    set summary {}
    dict for {table differences} $tables {
        set over 0
        set largest 0.0
        foreach difference $differences {
            if {abs($difference) > 3.0} {
                incr over
            }
            if {abs($difference) > abs($largest)} {
                set largest $difference
            }
        }
        lappend summary [format "| %s | %d | %d | %+.2f |" $table [llength $differences] $over $largest]
    }
    return [list $rows $times $summary]
}

proc ::suture::refinement::utc {seconds} {
    return "[clock format $seconds -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
}

# SHELL COMMAND
proc ::suture::commands::refinement_report {root cellname corner outfile args} {
    set record_path [file join $root liberty $corner refinement $cellname.tcl]
    set record [::suture::refinement::load_record $record_path]
    lassign [::suture::refinement::sweep_rows $args] rows times summary
    set source "The sweep section lists [llength $rows] points."
    if {[llength $times] > 0} {
        set times [lsort -integer $times]
        append source " Their results were written by `make sweep-release` between [::suture::refinement::utc [lindex $times 0]] and [::suture::refinement::utc [lindex $times end]]."
    }
    set finished {}
    dict for {key entry} $record {
        if {[dict exists $entry finished]} {
            lappend finished [dict get $entry finished]
        }
    }
    if {[llength $finished] == 0} {
        error "$record_path: no finished time in the record"
    }
    set finished [lsort -integer $finished]
    set made "between [::suture::refinement::utc [lindex $finished 0]] and [::suture::refinement::utc [lindex $finished end]]"
    ::suture::write_text $outfile [::suture::refinement::report $cellname $corner \
        [::suture::compare::relative_path $root $record_path] $record \
        [dict create rows $rows summary $summary source $source made_from $made]]
    return $outfile
}
