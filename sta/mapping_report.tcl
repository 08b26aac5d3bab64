set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth check_stat.tcl]

proc fail {message} {
    puts stderr "mapping_report.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh sta/mapping_report.tcl FOLDER OUT"
}
lassign $argv folder out
set runs {
    delivered "delivered library"
    refined "refined view"
    kit "kit tt library"
}

proc read_file {path what} {
    if {![file isfile $path]} {
        error "$path: $what not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns the groups of the one line of TEXT that matches PATTERN.
proc only_line {text pattern source} {
    set all [regexp -all -inline -line -- $pattern $text]
    set first [regexp -inline -line -- $pattern $text]
    if {[llength $first] == 0} {
        error "$source: no line matches \"$pattern\""
    }
    if {[llength $all] != [llength $first]} {
        error "$source: more than one line matches \"$pattern\""
    }
    return [lrange $first 1 end]
}

# TIMING RUNS
proc summary {path} {
    set text [read_file $path "timing report"]
    set number {-?[0-9]+\.[0-9]+}
    set found [dict create]
    foreach {key pattern} [list \
            pins {^Register data pins: ([0-9]+)$} \
            max {^Register checks max: (.+)$} \
            min {^Register checks min: (.+)$} \
            slack "^Worst slack: max ($number), min ($number)\$" \
            version {^OpenSTA (\S+)$}] {
        dict set found $key [only_line $text $pattern $path]
    }
    return $found
}

# Check kinds of one delay as a list of "COUNT KIND", empty for none.
proc check_items {results delay} {
    set text [lindex [dict get $results $delay] 0]
    if {$text eq "none"} {
        return {}
    }
    return [lmap item [split $text ,] { string trim $item }]
}

if {[catch {
    foreach {run label} $runs {
        set results($run) [summary [file join $folder $run.rpt]]
    }
    set check_path [file join $folder check.txt]
    lassign [only_line [read_file $check_path "mapping check"] \
        {^check_mapping.tcl: ([0-9]+) flops and latches, all on our cells} $check_path] flops
    set stat_path [file join $folder mapped_stat.json]
    set mapped [::mapping::read_stat $stat_path]
    lassign [only_line [read_file $stat_path "stat"] {"creator": "Yosys ([^ "]+)} $stat_path] yosys_version
    set our_cells [dict values [::mapping::offered_kinds [file join $folder offers.txt]]]
} message]} {
    fail $message
}

# NOTE
set stamp [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
set lines {}
lappend lines "# Mapping onto our cells" ""
lappend lines "We map synth/sequential.v, which holds an 8-bit counter with count enable and asynchronous\
    reset, a register without reset, a register with load enable and a transparent latch. Yosys\
    maps its flops and latch with dfflibmap onto our delivered library and its logic with abc onto\
    the kit's tt library, and OpenSTA times the netlist. This note comes from the run of `make\
    mapping-report` of $stamp (Yosys $yosys_version, OpenSTA [lindex [dict get $results(kit) version] 0])." ""

lappend lines "## Cells" ""
lappend lines "All $flops flops and latches of the design are placed on cells of ours, and no internal cell is left." ""
lappend lines "| cell | library | count |" "|---|---|---|"
foreach mine {1 0} {
    dict for {type count} $mapped {
        if {($type in $our_cells) == $mine} {
            lappend lines "| $type | [expr {$mine ? "ours" : "kit"}] | $count |"
        }
    }
}
lappend lines ""

lappend lines "## Slack" ""
lappend lines "OpenSTA times the same netlist with the constraints of sta/mapped.sdc (5 ns clock) and each\
    library in turn. Our two views are read beside the kit's tt library less our cells, and every\
    flop and latch must link to our file. The register checks are those on flop and latch data\
    pins, counted by kind." ""
lappend lines "| library | worst setup slack (ns) | worst hold slack (ns) | register checks, max | register checks, min |"
lappend lines "|---|---|---|---|---|"
foreach {run label} $runs {
    lassign [dict get $results($run) slack] max min
    lappend lines [format "| %s | %.3f | %.3f | %s | %s |" $label $max $min \
        [lindex [dict get $results($run) max] 0] [lindex [dict get $results($run) min] 0]]
}
lappend lines ""

if {[lindex [dict get $results(delivered) pins] 0] == 0} {
    lappend lines "The delivered library carries no setup or hold table, because a table that misses its\
        refinement bound is left out of it, so OpenSTA makes no setup or hold check on a register\
        with it. Its worst slacks come from the paths to the output ports alone." ""
}

set our_kinds {}
foreach delay {max min} {
    foreach item [check_items $results(refined) $delay] {
        lappend our_kinds [regsub {^[0-9]+ } $item {}]
    }
}
set kit_only {}
foreach delay {max min} {
    foreach item [check_items $results(kit) $delay] {
        if {[regsub {^[0-9]+ } $item {}] ni $our_kinds} {
            lappend kit_only $item
        }
    }
}
if {[llength $kit_only] > 0} {
    lappend lines "The kit tt library also makes [join $kit_only { and }] checks, which our views do not.\
        Recovery and removal of RESET_B are not characterised in this release." ""
}

file mkdir [file dirname $out]
set channel [open $out w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "mapping_report.tcl: $out written"
