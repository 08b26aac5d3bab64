namespace eval ::suture::liberty {
    variable header_attributes {
        time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_voltage nom_temperature delay_model
    }
    variable unit_prefixes {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6}
}

# HEADER READER
# Reads the library group's attributes up to the first cell group, so the 13 MB tt file
# costs a few hundred lines.
proc ::suture::liberty::read_header {path} {
    if {![file readable $path]} {
        error "$path: Liberty file not found"
    }
    set channel [open $path r]
    if {[string match *.gz $path]} {
        zlib push gunzip $channel
    }
    set found [dict create]
    set library ""
    try {
        set depth 0
        set statement ""
        set start 0
        set ended 0
        set comment 0
        set number 0
        set stopped 0
        while {!$stopped && [gets $channel line] >= 0} {
            incr number
            set line [strip_comments $line comment]
            while {[string index $line end] eq "\\"} {
                if {[gets $channel more] < 0} {
                    error "$path:$number: continuation at the end of the file"
                }
                incr number
                set line "[string range $line 0 end-1] [strip_comments $more comment]"
            }
            foreach token [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{};]|[^{};"]+} $line] {
                set blank [expr {[string trim $token] eq ""}]
                # A statement may end at the end of its line without a semicolon.
                if {$ended && !$blank && $token ne "\{"} {
                    header_attribute $path $start $depth [string trim $statement] found
                    set statement ""
                }
                if {!$blank} {
                    set ended 0
                }
                if {$token ni {; "\{" "\}"}} {
                    if {[string trim $statement] eq ""} {
                        set start $number
                    }
                    append statement $token
                    continue
                }
                set text [string trim $statement]
                set statement ""
                switch -- $token {
                    ";" {
                        header_attribute $path $start $depth $text found
                    }
                    "\}" {
                        if {$text ne ""} {
                            error "$path:$start: \"$text\" has no ending"
                        }
                        if {$depth == 0} {
                            error "$path:$number: unbalanced \"\}\""
                        }
                        incr depth -1
                    }
                    "\{" {
                        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$} $text -> group argument]} {
                            error "$path:$start: bad group \"$text\""
                        }
                        if {$depth == 0} {
                            if {$library ne ""} {
                                error "$path:$start: a second group after the library group"
                            }
                            if {$group ne "library"} {
                                error "$path:$start: file does not start with a library group"
                            }
                            set library [string trim [string trim $argument] \"]
                        } elseif {$depth == 1 && $group eq "cell"} {
                            set stopped 1
                            break
                        }
                        incr depth
                    }
                }
            }
            if {[string trim $statement] ne "" && [balanced $statement]} {
                set ended 1
            }
        }
        if {$ended} {
            header_attribute $path $start $depth [string trim $statement] found
        }
        if {$library eq ""} {
            error "$path: file does not start with a library group"
        }
        if {!$stopped && $depth > 0} {
            error "$path:$number: library group has no ending"
        }
    } finally {
        close $channel
    }
    return [header_values $path $library $found]
}

# Only the library group's own attributes count, and only those in the list.
proc ::suture::liberty::header_attribute {path number depth text variable} {
    variable header_attributes
    upvar 1 $variable found
    if {$text eq ""} {
        return
    }
    if {$depth == 0} {
        error "$path:$number: file does not start with a library group"
    }
    if {$depth > 1} {
        return
    }
    lassign [parse_attribute $path $number $text] name value
    if {$name in $header_attributes} {
        dict set found $name [list $value $number]
    }
}

proc ::suture::liberty::strip_comments {line variable} {
    upvar 1 $variable comment
    set kept ""
    while {$line ne ""} {
        if {$comment} {
            set end [string first */ $line]
            if {$end < 0} {
                return $kept
            }
            set line [string range $line $end+2 end]
            set comment 0
            continue
        }
        set begin [string first /* $line]
        if {$begin < 0} {
            return "$kept$line"
        }
        # A comment marker inside a string is text.
        set before [string range $line 0 $begin-1]
        if {[regexp -all {"} $before] % 2 == 1} {
            set close [string first \" $line $begin]
            if {$close < 0} {
                return "$kept$line"
            }
            append kept [string range $line 0 $close]
            set line [string range $line $close+1 end]
            continue
        }
        append kept "$before "
        set line [string range $line $begin+2 end]
        set comment 1
    }
    return $kept
}

proc ::suture::liberty::balanced {text} {
    regsub -all {"(?:[^"\\]|\\.)*"} $text {} bare
    return [expr {[regexp -all {\(} $bare] == [regexp -all {\)} $bare]}]
}

proc ::suture::liberty::parse_attribute {path number text} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*)$} $text -> name value]} {
        return [list $name [string trim $value]]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$} $text -> name value]} {
        return [list $name [string trim $value]]
    }
    error "$path:$number: cannot read \"$text\""
}

# HEADER VALUES
proc ::suture::liberty::header_values {path library found} {
    variable header_attributes
    set attributes [dict create]
    foreach name $header_attributes {
        if {![dict exists $found $name]} {
            error "$path: library $library has no $name"
        }
        dict set attributes $name [lindex [dict get $found $name] 0]
    }
    set where [dict map {name entry} $found {
        format %s:%s $path [lindex $entry 1]
    }]

    set units [dict create]
    foreach {key name base} {
        time time_unit s
        voltage voltage_unit V
        current current_unit A
        leakage_power leakage_power_unit W
        resistance pulling_resistance_unit ohm
    } {
        dict set units $key [unit_value [dict get $where $name] $name [dict get $attributes $name] $base]
    }
    set raw [dict get $attributes capacitive_load_unit]
    set parts [split $raw ,]
    if {[llength $parts] != 2} {
        error "[dict get $where capacitive_load_unit]: capacitive_load_unit needs a number and a unit: $raw"
    }
    set scale [header_number [dict get $where capacitive_load_unit] capacitive_load_unit [lindex $parts 0]]
    set unit [unit_value [dict get $where capacitive_load_unit] capacitive_load_unit \
        1[string trim [string trim [lindex $parts 1]] \"] f]
    dict set units capacitance [expr {$scale * $unit}]

    set thresholds [dict create]
    foreach {key name} {
        input_rise input_threshold_pct_rise
        input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise
        output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise
        slew_upper_fall slew_upper_threshold_pct_fall
    } {
        set value [header_number [dict get $where $name] $name [dict get $attributes $name]]
        if {$value <= 0.0 || $value >= 100.0} {
            error "[dict get $where $name]: $name is $value, outside 0 to 100 percent"
        }
        dict set thresholds $key $value
    }
    foreach edge {rise fall} {
        if {[dict get $thresholds slew_lower_$edge] >= [dict get $thresholds slew_upper_$edge]} {
            error "[dict get $where slew_upper_threshold_pct_$edge]: slew_upper_threshold_pct_$edge is not above slew_lower_threshold_pct_$edge"
        }
    }

    set derate [header_number [dict get $where slew_derate_from_library] slew_derate_from_library \
        [dict get $attributes slew_derate_from_library]]
    if {$derate <= 0.0 || $derate > 1.0} {
        error "[dict get $where slew_derate_from_library]: slew_derate_from_library is $derate, outside 0 to 1"
    }

    set nominal [dict create]
    foreach key {process voltage temperature} {
        dict set nominal $key [header_number [dict get $where nom_$key] nom_$key [dict get $attributes nom_$key]]
    }

    return [dict create path $path library $library attributes $attributes units $units \
        thresholds $thresholds slew_derate $derate nominal $nominal]
}

proc ::suture::liberty::header_number {where name raw} {
    set text [string trim [string trim $raw] \"]
    if {![string is double -strict $text]} {
        error "$where: $name is not a number: $raw"
    }
    return [expr {double($text)}]
}

# A unit such as "1ns", "1kohm" or "pf": a multiplier, a prefix and the base unit.
proc ::suture::liberty::unit_value {where name raw base} {
    variable unit_prefixes
    set text [string trim [string trim $raw] \"]
    set length [string length $base]
    if {![regexp {^([0-9]*\.?[0-9]*)\s*([A-Za-z]*)$} $text -> multiplier unit]
        || ![string equal -nocase -length $length [string range $unit end-[expr {$length - 1}] end] $base]} {
        error "$where: $name is not a unit of $base: $raw"
    }
    if {$multiplier eq ""} {
        set multiplier 1
    }
    if {![string is double -strict $multiplier]} {
        error "$where: $name is not a unit of $base: $raw"
    }
    set prefix [string range $unit 0 end-$length]
    if {$prefix ne "M"} {
        set prefix [string tolower $prefix]
    }
    if {![dict exists $unit_prefixes $prefix]} {
        error "$where: $name has an unknown prefix \"$prefix\": $raw"
    }
    return [expr {$multiplier * [dict get $unit_prefixes $prefix]}]
}

# RAMPS
proc ::suture::liberty::full_ramp {header slew {edge rise}} {
    if {$edge ni {rise fall}} {
        error "full_ramp: edge must be rise or fall, not \"$edge\""
    }
    set lower [dict get $header thresholds slew_lower_$edge]
    set upper [dict get $header thresholds slew_upper_$edge]
    return [expr {$slew * [dict get $header slew_derate] / (($upper - $lower) / 100.0)}]
}
