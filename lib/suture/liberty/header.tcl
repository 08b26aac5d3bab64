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

# HEADER
# Only the library group's own attributes count, and only those in the list.
proc ::suture::liberty::read_header {path} {
    variable header_attributes
    set library [read_tree $path -header -lines]
    set found [dict create]
    foreach item [lindex $library 3] {
        lassign $item kind name value
        if {$kind ni {simple complex} || $name ni $header_attributes || [dict exists $found $name]} {
            continue
        }
        if {$kind eq "complex"} {
            set value [join $value ", "]
        }
        dict set found $name [list $value [lindex $item end]]
    }
    return [header_values $path [unquote [lindex $library 2 0]] $found]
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
