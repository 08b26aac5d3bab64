namespace eval ::mapping {
    # Gates of Yosys's internal cell library that hold no state
    variable gate_kinds {BUF NOT AND NAND OR NOR XOR XNOR ANDNOT ORNOT MUX NMUX MUX4 MUX8 MUX16 AOI3 OAI3 AOI4 OAI4 TBUF}
    # Lines of dfflibmap -info besides its matches
    variable info_lines {
        {^\s*$}
        {^\d+(?:\.\d+)*\. Executing DFFLIBMAP pass }
        {^\s*final dff/dlatch cell mappings:$}
        {^\s*unmapped dff/dlatch cell: \$_\S+_$}
        {^\s*\\\S+ _\S+_ \(.*\);$}
        {^dfflegalize command line: }
        {^<suppressed ~\d+ debug messages>$}
    }
}

# JSON
# A small reader for what stat -json writes. It takes any JSON text and refuses anything else.
proc ::mapping::json_error {source position expected} {
    error "$source: garbled JSON at character $position, expected $expected"
}

proc ::mapping::json_space {text position_name} {
    upvar 1 $position_name position
    if {[regexp -start $position -indices {\A[ \t\r\n]+} $text span]} {
        set position [expr {[lindex $span 1] + 1}]
    }
}

proc ::mapping::json_string {text position_name source} {
    upvar 1 $position_name position
    if {![regexp -start $position -indices {\A"((?:[^"\\\x00-\x1f]|\\(?:["\\/bfnrt]|u[0-9A-Fa-f]{4}))*)"} $text span inner]} {
        json_error $source $position "a string"
    }
    set position [expr {[lindex $span 1] + 1}]
    set body [string range $text {*}$inner]
    set value ""
    set start 0
    foreach {escape code other} [regexp -all -inline -indices {\\(?:u([0-9A-Fa-f]{4})|(.))} $body] {
        append value [string range $body $start [expr {[lindex $escape 0] - 1}]]
        if {[lindex $code 0] >= 0} {
            append value [format %c 0x[string range $body {*}$code]]
        } else {
            append value [string map {b \b f \f n \n r \r t \t} [string range $body {*}$other]]
        }
        set start [expr {[lindex $escape 1] + 1}]
    }
    return [string cat $value [string range $body $start end]]
}

proc ::mapping::json_value {text position_name source} {
    upvar 1 $position_name position
    json_space $text position
    switch -- [string index $text $position] {
        "\{" {
            incr position
            set object [dict create]
            json_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $object
            }
            while 1 {
                json_space $text position
                set key [json_string $text position $source]
                json_space $text position
                if {[string index $text $position] ne ":"} {
                    json_error $source $position "\":\""
                }
                incr position
                dict set object $key [json_value $text position $source]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\}"} {
                    return $object
                }
                if {$next ne ","} {
                    json_error $source [expr {$position - 1}] "\",\" or \"\}\""
                }
            }
        }
        "\[" {
            incr position
            set items {}
            json_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            while 1 {
                lappend items [json_value $text position $source]
                json_space $text position
                set next [string index $text $position]
                incr position
                if {$next eq "\]"} {
                    return $items
                }
                if {$next ne ","} {
                    json_error $source [expr {$position - 1}] "\",\" or \"\]\""
                }
            }
        }
        "\"" {
            return [json_string $text position $source]
        }
        default {
            set number {\A(?:-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false|null)}
            if {![regexp -start $position -indices $number $text span]} {
                json_error $source $position "a value"
            }
            set position [expr {[lindex $span 1] + 1}]
            return [string range $text {*}$span]
        }
    }
}

proc ::mapping::parse_json {text source} {
    set position 0
    set value [json_value $text position $source]
    json_space $text position
    if {$position != [string length $text]} {
        json_error $source $position "the end of the text"
    }
    return $value
}

# STAT
# Returns the design's cell counts by type from a file of stat -json. The counts must add up to
# the design's own cell total.
proc ::mapping::read_stat {path} {
    if {![file isfile $path]} {
        error "$path: stat file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set stat [parse_json $text $path]
    if {[catch {dict exists $stat design num_cells_by_type} found] || !$found || ![dict exists $stat design num_cells]} {
        error "$path: no design cell counts (stat -json of a design whose top module is set)"
    }
    set counts [dict get $stat design num_cells_by_type]
    if {[catch {dict size $counts}]} {
        error "$path: the design's num_cells_by_type is not an object"
    }
    set total 0
    dict for {type count} $counts {
        if {![string is digit -strict $count]} {
            error "$path: cell type $type has the count \"$count\""
        }
        incr total $count
    }
    set cells [dict get $stat design num_cells]
    if {![string is digit -strict $cells] || $cells != $total} {
        error "$path: the design's num_cells is $cells, but its cell types add up to $total"
    }
    return $counts
}

# DFFLIBMAP OFFERS
# Returns the internal kinds that dfflibmap -info finds a cell for, as a dict of kind and cell.
# Every line must be one that the pass is known to write.
proc ::mapping::offered_kinds {path} {
    variable info_lines
    if {![file isfile $path]} {
        error "$path: dfflibmap -info output not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set offers [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*cell (\S+) \((?:non)?inv, pins=\d+, area=[0-9.]+\) is a direct match for cell type (\$_\S+_)\.$} \
                $line -> cell kind]} {
            if {[dict exists $offers $kind]} {
                error "$path:$number: a second cell for $kind"
            }
            dict set offers $kind $cell
        } elseif {![regexp [join $info_lines |] $line]} {
            error "$path:$number: unexpected line \"$line\""
        }
    }
    if {[dict size $offers] == 0} {
        error "$path: dfflibmap finds no flop or latch cell"
    }
    return $offers
}

# KINDS
# Returns the kind of a flop or latch of Yosys's internal library with its clock enable and its
# synchronous reset taken off, or an empty string for any other type. Both are built from logic
# on D, so a cell fits when its clock or gate edge and its asynchronous pins are the same.
proc ::mapping::core_kind {type} {
    foreach {pattern core} {
        {^\$_FF_$}                               {$_FF_}
        {^\$_DFF_([NP])_$}                       {$_DFF_\1_}
        {^\$_DFFE_([NP])[NP]_$}                  {$_DFF_\1_}
        {^\$_DFF_([NP][NP][01])_$}               {$_DFF_\1_}
        {^\$_DFFE_([NP][NP][01])[NP]_$}          {$_DFF_\1_}
        {^\$_SDFF_([NP])[NP][01]_$}              {$_DFF_\1_}
        {^\$_SDFFC?E_([NP])[NP][01][NP]_$}       {$_DFF_\1_}
        {^\$_ALDFF_([NP][NP])_$}                 {$_ALDFF_\1_}
        {^\$_ALDFFE_([NP][NP])[NP]_$}            {$_ALDFF_\1_}
        {^\$_DFFSR_([NP][NP][NP])_$}             {$_DFFSR_\1_}
        {^\$_DFFSRE_([NP][NP][NP])[NP]_$}        {$_DFFSR_\1_}
        {^\$_SR_([NP][NP])_$}                    {$_SR_\1_}
        {^\$_DLATCH_([NP]|[NP][NP][01])_$}       {$_DLATCH_\1_}
        {^\$_DLATCHSR_([NP][NP][NP])_$}          {$_DLATCHSR_\1_}
    } {
        if {[regexp $pattern $type]} {
            return [regsub $pattern $type $core]
        }
    }
    return ""
}

# Returns flop, gate, library (any name without a leading $) or unknown.
proc ::mapping::type_class {type} {
    variable gate_kinds
    if {[string index $type 0] ne "\$"} {
        return library
    }
    if {[core_kind $type] ne ""} {
        return flop
    }
    if {[regexp {^\$_([A-Z0-9]+)_$} $type -> gate] && $gate in $gate_kinds} {
        return gate
    }
    return unknown
}

# CHECKS
# Each check returns a list of problems, one line each.

# Every flop and latch after synth must fit a cell that dfflibmap offers. dfflibmap would
# otherwise put an inverter on a clock or an asynchronous pin, or emulate the pin, and still
# land on our cells.
proc ::mapping::check_fit {synthesised offers} {
    set cores [dict create]
    dict for {kind cell} $offers {
        set core [core_kind $kind]
        if {$core eq ""} {
            error "dfflibmap offers $cell for $kind, which is not a flop or latch kind"
        }
        dict set cores $core $cell
    }
    set problems {}
    set flops 0
    dict for {type count} $synthesised {
        switch -- [type_class $type] {
            flop {
                incr flops $count
                set core [core_kind $type]
                if {![dict exists $cores $core]} {
                    lappend problems "$type: $count in the design, and no cell of ours has the clock edge and\
                        asynchronous pins of $core"
                }
            }
            unknown {
                lappend problems "$type: $count in the design, a cell type that is neither a gate nor a flop or latch"
            }
        }
    }
    if {$flops == 0} {
        lappend problems "the design has no flop or latch after synth"
    }
    return $problems
}

# Every cell after mapping must come from a library read, with no internal cell left, and the
# flops and latches of synth must all be on our cells. CELLS gives each cell name the role ours,
# sequential (a flop, latch or clock gate of another library) or logic.
proc ::mapping::check_mapped {synthesised mapped cells} {
    set flops 0
    dict for {type count} $synthesised {
        if {[type_class $type] eq "flop"} {
            incr flops $count
        }
    }
    set problems {}
    set ours 0
    dict for {type count} $mapped {
        if {[string index $type 0] eq "\$"} {
            lappend problems "$type: $count left unmapped"
            continue
        }
        if {![dict exists $cells $type]} {
            lappend problems "$type: $count of a cell that is in no library read"
            continue
        }
        switch -- [dict get $cells $type] {
            ours {
                incr ours $count
            }
            sequential {
                lappend problems "$type: $count flops or latches on a cell that is not in our library"
            }
            logic {
            }
            default {
                error "cell $type has the role \"[dict get $cells $type]\""
            }
        }
    }
    if {$ours != $flops} {
        lappend problems "$flops flops and latches after synth, but $ours cells of ours after mapping"
    }
    return $problems
}

# Returns the cells of ours in the netlist with their counts.
proc ::mapping::check_mapping {synthesised mapped offers cells} {
    set problems [concat [check_fit $synthesised $offers] [check_mapped $synthesised $mapped $cells]]
    if {[llength $problems] > 0} {
        error "the mapping check fails:\n  [join $problems "\n  "]"
    }
    return [dict filter $mapped script {type count} { expr {[dict get $cells $type] eq "ours"} }]
}
