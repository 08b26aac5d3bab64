namespace eval ::suture::liberty {
    # UNIT TABLE
    # The unit attribute of the library group that sets each kind. Energy, the unit of internal
    # power, has no attribute of its own: it is capacitive_load_unit times voltage_unit squared.
    variable unit_attributes {
        time        time_unit
        capacitance capacitive_load_unit
        voltage     voltage_unit
        current     current_unit
        resistance  pulling_resistance_unit
        power       leakage_power_unit
    }

    # Units Liberty allows, each with its power of ten of the SI unit
    variable unit_exponents {
        time_unit {1ps -12 10ps -11 100ps -10 1ns -9}
        voltage_unit {1mV -3 10mV -2 100mV -1 1V 0}
        current_unit {1uA -6 10uA -5 100uA -4 1mA -3 10mA -2 100mA -1 1A 0}
        pulling_resistance_unit {1ohm 0 10ohm 1 100ohm 2 1kohm 3}
        leakage_power_unit {
            1pW -12 10pW -11 100pW -10 1nW -9 10nW -8 100nW -7 1uW -6 10uW -5 100uW -4 1mW -3
        }
        capacitive_load_unit {ff -15 pf -12}
    }

    # Simple attributes in any group
    variable attribute_kinds {
        default_max_transition time
        max_transition time
        min_transition time
        min_pulse_width_high time
        min_pulse_width_low time
        min_period time
        reference_time time

        capacitance capacitance
        rise_capacitance capacitance
        fall_capacitance capacitance
        max_capacitance capacitance
        min_capacitance capacitance
        default_input_pin_cap capacitance
        default_output_pin_cap capacitance
        default_inout_pin_cap capacitance
        default_max_capacitance capacitance
        miller_cap_rise capacitance
        miller_cap_fall capacitance

        nom_voltage voltage
        vih voltage
        vil voltage
        vimax voltage
        vimin voltage
        voh voltage
        vol voltage
        vomax voltage
        vomin voltage

        cell_leakage_power power
        default_cell_leakage_power power
        default_leakage_power_density power

        area none
        revision none
        default_fanout_load none
        fanout_load none
        max_fanout none
        min_fanout none
        nom_process none
        nom_temperature none
        input_threshold_pct_rise none
        input_threshold_pct_fall none
        output_threshold_pct_rise none
        output_threshold_pct_fall none
        slew_lower_threshold_pct_rise none
        slew_lower_threshold_pct_fall none
        slew_upper_threshold_pct_rise none
        slew_upper_threshold_pct_fall none
        slew_derate_from_library none
        violation_delay_degrade_pct none
        clk_width none
    }

    # Simple attributes whose kind depends on their group
    variable group_attribute_kinds {
        operating_conditions {voltage voltage process none temperature none}
        wire_load {capacitance capacitance resistance resistance area none slope none}
        leakage_power {value power}
    }

    # Complex attributes, a kind for each argument; the last kind serves any further argument
    variable complex_kinds {
        voltage_map {none voltage}
        input_voltage_range {voltage}
        output_voltage_range {voltage}
        rise_capacitance_range {capacitance}
        fall_capacitance_range {capacitance}
        fanout_length {none}
    }

    # Tables by group type; the kind is that of their values
    variable table_kinds {
        cell_rise time
        cell_fall time
        rise_transition time
        fall_transition time
        rise_constraint time
        fall_constraint time
        retaining_rise time
        retaining_fall time
        cell_degradation time
        rise_propagation time
        fall_propagation time
        normalized_driver_waveform time
        rise_power energy
        fall_power energy
        power energy
        dc_current current
    }

    # A vector table takes the kind of the group that holds it
    variable vector_kinds {
        output_current_rise current
        output_current_fall current
        output_voltage_rise voltage
        output_voltage_fall voltage
        propagated_noise_high voltage
        propagated_noise_low voltage
    }

    variable template_types {lu_table_template power_lut_template output_current_template}

    # Template variables
    variable variable_kinds {
        input_net_transition time
        constrained_pin_transition time
        related_pin_transition time
        input_transition_time time
        input_noise_width time
        output_pin_transition time
        driver_slew time
        connect_delay time
        time time

        total_output_net_capacitance capacitance
        equal_or_opposite_output_net_capacitance capacitance
        related_out_total_output_net_capacitance capacitance
        output_net_wire_cap capacitance
        output_net_pin_cap capacitance
        related_out_output_net_wire_cap capacitance
        related_out_output_net_pin_cap capacitance
        fanout_pin_capacitance capacitance

        input_voltage voltage
        output_voltage voltage
        input_noise_height voltage

        normalized_voltage none
        output_net_length none
        related_out_output_net_length none
        fanout_number none
    }

    # Blanks around a number may hold a line continuation, which is kept as it is
    variable number_pattern {^((?:\s|\\\r?\n)*)([-+]?)(\d*)(?:(\.)(\d*))?(?:([eE])([-+]?)(\d+))?((?:\s|\\\r?\n)*)$}

    # Rules as arrays for the walk: simple_rule(NAME) and simple_rule(GROUP,NAME)
    variable function_attributes
    variable simple_rule
    variable shift
    variable templates
    variable scaling_tree
    array set simple_rule $attribute_kinds

    # A function string such as "1" is logic, not a number
    foreach name $function_attributes {
        set simple_rule($name) none
    }
    dict for {type rules} $group_attribute_kinds {
        dict for {name kind} $rules {
            set simple_rule($type,$name) $kind
        }
    }
    unset type rules name kind
}

# DECIMAL SHIFT
# Moves the decimal point of every number in a list of values by POWER places, to the right when
# POWER is positive. A value is text, quoted or not, and may be a comma-separated list of
# numbers. Returns the new texts, with "" for a value that is not all numbers.
#
# Values in the plain layout of the kit are joined and moved in one pass of split and string
# map, because a regsub or a loop for each number takes several times as long on 13 MB.
proc ::suture::liberty::shift_values {texts power} {
    if {$power == 0} {
        return $texts
    }
    lassign [shift_forms $power] batch single
    set joined \x02[join $texts \x02]
    if {[regexp $batch $joined]} {
        return [lrange [split [move_points $joined $power] \x02] 1 end]
    }
    return [lmap text $texts {
        if {[regexp $single $text]} {
            string range [move_points \x02$text $power] 1 end
        } else {
            shift_each $text $power
        }
    }]
}

proc ::suture::liberty::shift_value {text power} {
    return [lindex [shift_values [list $text] $power] 0]
}

# Every value is in the plain layout, each after a \x02. A piece between two points ends with
# the integer part of the next number. An index such as end-3 is parsed again on every use, so
# cuts are counted from the length of the piece.
proc ::suture::liberty::move_points {joined power} {
    lassign [shift_forms $power] - - strip zeros
    set pieces [split $joined .]
    if {$power > 0} {
        set last [expr {$power - 1}]
        set joined [lindex $pieces 0]
        foreach piece [lrange $pieces 1 end] {
            append joined [string range $piece 0 $last] . [string range $piece $power end]
        }
        return [string map $strip $joined]
    }

    # A move to the left takes the last digits of each integer part, or all of them and zeros
    set places [expr {-$power}]
    set joined ""
    foreach piece [lrange $pieces 0 end-1] {
        set length [string length $piece]
        set digits [expr {$length - [string length [string trimright $piece 0123456789]]}]
        set cut [expr {$length - $places}]
        if {$digits > $places} {
            append joined [string range $piece 0 $cut-1] . [string range $piece $cut end]
        } else {
            set cut [expr {$length - $digits}]
            append joined [string range $piece 0 $cut-1] 0. [lindex $zeros $digits] \
                [string range $piece $cut end]
        }
    }
    return $joined[lindex $pieces end]
}

# The patterns and maps of one power, made once: the plain layout of many joined values and of
# one value, the leading zeros to strip after a move to the right, and the zeros that fill the
# fraction after a move to the left, by the number of digits of the integer part.
proc ::suture::liberty::shift_forms {power} {
    variable forms
    if {[info exists forms($power)]} {
        return $forms($power)
    }
    set places [expr {abs($power)}]
    set fraction [expr {$power > 0 ? "\\d{[expr {$power + 1}],}" : "\\d+"}]
    set number "-?(?:0|\[1-9\]\\d*)\\.$fraction"
    set value "(?:\" *${number}(?:, +${number})* *\"|${number})"
    set strip {}
    set zeros {}
    if {$power > 0} {
        foreach before [list " " - \x02 \"] {
            lappend strip $before[string repeat 0 [expr {$places + 1}]]. ${before}0.
            for {set count $places} {$count > 0} {incr count -1} {
                lappend strip $before[string repeat 0 $count] $before
            }
        }
    } else {
        for {set digits 0} {$digits <= $places} {incr digits} {
            lappend zeros [string repeat 0 [expr {$places - $digits}]]
        }
    }
    set forms($power) [list "^\x02${value}(?:\x02${value})*\$" "^${value}\$" $strip $zeros]
    return $forms($power)
}

# Any other layout, one number at a time
proc ::suture::liberty::shift_each {text power} {
    if {[string index $text 0] eq "\""} {
        if {[string length $text] < 2 || [string index $text end] ne "\""} {
            return ""
        }
        set inner [string range $text 1 end-1]
        set quote \"
    } else {
        set inner $text
        set quote ""
    }
    if {[string trim $inner] eq ""} {
        return ""
    }
    set shifted {}
    foreach token [split $inner ,] {
        set token [shift_number $token $power]
        if {$token eq ""} {
            return ""
        }
        lappend shifted $token
    }
    return $quote[join $shifted ,]$quote
}

# One number, with the blanks around it kept
proc ::suture::liberty::shift_number {token power} {
    variable number_pattern
    if {![regexp $number_pattern $token -> before sign whole point fraction e exponent_sign exponent after]
        || ($whole eq "" && $fraction eq "")} {
        return ""
    }
    if {$e ne ""} {
        set value [expr {[scan $exponent_sign$exponent %d] + $power}]
        if {$value < 0} {
            set exponent_sign -
        } elseif {$exponent_sign ne ""} {
            set exponent_sign +
        }
        set exponent [format %0*d [string length $exponent] [expr {abs($value)}]]
        return $before$sign$whole$point$fraction$e$exponent_sign$exponent$after
    }
    set digits $whole$fraction
    set places [expr {[string length $fraction] - $power}]
    if {$places <= 0} {
        set whole $digits[string repeat 0 [expr {-$places}]]
        set fraction ""
    } else {
        set missing [expr {$places + 1 - [string length $digits]}]
        if {$missing > 0} {
            set digits [string repeat 0 $missing]$digits
        }
        set whole [string range $digits 0 end-$places]
        set fraction .[string range $digits end-[expr {$places - 1}] end]
    }
    set whole [string trimleft $whole 0]
    if {$whole eq ""} {
        set whole 0
    }
    return $before$sign$whole$fraction$after
}

# A value that holds a number among its blank- or comma-separated tokens
proc ::suture::liberty::has_number {text} {
    variable number_pattern
    if {![regexp {\d} $text]} {
        return 0
    }
    foreach token [split [string map {\" " " , " "} $text]] {
        if {$token ne "" && [regexp $number_pattern $token -> - - whole - fraction]
            && ($whole ne "" || $fraction ne "")} {
            return 1
        }
    }
    return 0
}

# UNITS
# A unit text as {ATTRIBUTE-SPECIFIC TEXT, EXPONENT}: for capacitive_load_unit the number and
# its unit, for the others the text itself.
proc ::suture::liberty::unit_exponent {attribute text} {
    variable unit_exponents
    set allowed [dict get $unit_exponents $attribute]
    if {$attribute ne "capacitive_load_unit"} {
        if {![dict exists $allowed $text]} {
            error "unknown unit \"$text\" for $attribute, which takes [join [dict keys $allowed] {, }]"
        }
        return [dict get $allowed $text]
    }
    if {![regexp {^((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(ff|pf)$} $text -> number unit]} {
        error "unknown unit \"$text\" for $attribute, which takes a positive number with ff or pf"
    }
    lassign [decimal_parts $number] digits exponent
    if {$digits eq "0"} {
        error "unknown unit \"$text\" for $attribute, which takes a positive number with ff or pf"
    }
    return [list $digits [expr {$exponent + [dict get $allowed $unit]}]]
}

# A positive decimal as its significant digits and a power of ten, 2.50e-3 as {25 -4}
proc ::suture::liberty::decimal_parts {number} {
    regexp {^(\d*)\.?(\d*)(?:[eE]([-+]?\d+))?$} $number -> whole fraction exponent
    set exponent [expr {($exponent eq "" ? 0 : [scan $exponent %d]) - [string length $fraction]}]
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        return {0 0}
    }
    while {[string index $digits end] eq "0"} {
        set digits [string range $digits 0 end-1]
        incr exponent
    }
    return [list $digits $exponent]
}

# Reads the unit attributes of the library group. Returns a dict by kind of
# {INDEX NODE UNIT EXPONENT DIGITS}, where UNIT is the unit as an option would give it.
proc ::suture::liberty::library_units {library} {
    variable unit_attributes
    set found {}
    set index 0
    set name [unquote [lindex $library 2 0]]
    foreach item [lindex $library 3] {
        set kind [lsearch -exact [dict values $unit_attributes] [lindex $item 1]]
        if {$kind >= 0 && [lindex $item 0] in {simple complex}} {
            set kind [lindex [dict keys $unit_attributes] $kind]
            set attribute [lindex $item 1]
            if {[dict exists $found $kind]} {
                error "library $name has two $attribute attributes"
            }
            if {$attribute eq "capacitive_load_unit"} {
                set arguments [lindex $item 2]
                if {[lindex $item 0] ne "complex" || [llength $arguments] != 2} {
                    error "library $name: capacitive_load_unit must be a number and ff or pf"
                }
                set unit [unquote [lindex $arguments 0]][unquote [lindex $arguments 1]]
            } else {
                if {[lindex $item 0] ne "simple"} {
                    error "library $name: $attribute must be a simple attribute"
                }
                set unit [unquote [lindex $item 2]]
            }
            if {[catch {unit_exponent $attribute $unit} exponent]} {
                error "library $name: $exponent"
            }
            if {$attribute eq "capacitive_load_unit"} {
                lassign $exponent digits exponent
            } else {
                set digits 1
            }
            dict set found $kind [list $index $item $unit $exponent $digits]
        }
        incr index
    }
    return $found
}

# The unit attribute rewritten for a new unit, in the layout and quoting it had. The number of
# capacitive_load_unit keeps its text when it is equal to the new one.
proc ::suture::liberty::unit_node {node text} {
    if {[lindex $node 1] ne "capacitive_load_unit"} {
        set old [lindex $node 2]
        if {[string index $old 0] eq "\""} {
            set text \"$text\"
        }
        return [lreplace $node 2 2 $text]
    }
    regexp {^(.*)(ff|pf)$} $text -> number unit
    lassign [lindex $node 2] old_number old_unit
    if {[decimal_parts [unquote $old_number]] eq [decimal_parts $number]} {
        set number $old_number
    } elseif {[string index $old_number 0] eq "\""} {
        set number \"$number\"
    }
    if {[string index $old_unit 0] eq "\""} {
        set unit \"$unit\"
    }
    return [lreplace $node 2 2 [list $number $unit]]
}

# TREE
proc ::suture::liberty::scale_tree {tree units} {
    variable unit_attributes
    variable shift
    variable templates
    variable scaling_tree
    if {[lindex $tree 0] ne "group" || [lindex $tree 1] ne "library"} {
        error "scale_tree: the tree is not a library group"
    }
    set name [unquote [lindex $tree 2 0]]

    # OLD AND NEW UNITS
    set found [library_units $tree]
    array unset shift
    foreach kind [dict keys $unit_attributes] {
        set shift($kind) 0
    }
    set shift(none) 0
    set items [lindex $tree 3]
    dict for {kind text} $units {
        if {![dict exists $unit_attributes $kind]} {
            error "scale_tree: unknown kind \"$kind\", the kinds are [join [dict keys $unit_attributes] {, }]"
        }
        set attribute [dict get $unit_attributes $kind]
        set exponent [unit_exponent $attribute $text]
        set digits 1
        if {$attribute eq "capacitive_load_unit"} {
            lassign $exponent digits exponent
        }
        if {![dict exists $found $kind]} {
            error "library $name has no $attribute, so it cannot be scaled to $text"
        }
        lassign [dict get $found $kind] index node - old_exponent old_digits
        if {$digits ne $old_digits} {
            error "unknown unit \"$text\" for capacitive_load_unit, whose ratio to [lindex [dict get $found $kind] 2] is not a power of ten"
        }
        set shift($kind) [expr {$old_exponent - $exponent}]
        if {$shift($kind) != 0} {
            lset items $index [unit_node $node $text]
        }
    }
    set shift(energy) [expr {$shift(capacitance) + 2 * $shift(voltage)}]

    # TEMPLATES AND THE WALK
    set scaling_tree $tree
    array unset templates
    try {
        collect_templates $items
        set items [scale_items $items library {} {} [dict values $unit_attributes]]
    } finally {
        unset scaling_tree
        array unset templates
    }
    return [lreplace $tree 3 3 $items]
}

# Template variables by template name, from the groups of the library
proc ::suture::liberty::collect_templates {items} {
    variable template_types
    variable variable_kinds
    variable templates
    set index 0
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] in $template_types} {
            set name [unquote [lindex $item 2 0]]
            set variables {}
            foreach attribute [lindex $item 3] {
                if {[lindex $attribute 0] eq "simple"
                    && [regexp {^variable_(\d+)$} [lindex $attribute 1] -> number]} {
                    set variable [unquote [lindex $attribute 2]]
                    if {![dict exists $variable_kinds $variable]} {
                        scale_error [list $index] "template variable $variable has no unit rule"
                    }
                    dict set variables $number [dict get $variable_kinds $variable]
                }
            }
            if {[info exists templates($name)] && $templates($name) ne $variables} {
                scale_error [list $index] "template $name is defined twice with other variables"
            }
            set templates($name) $variables
        }
        incr index
    }
}

# GROUPS
# Items of a group of TYPE at TRAIL, the item indices down from the library. In a table or a
# template, TABLE is {KIND VARIABLES NAME}: the kind of its values, the kinds of its variables by
# number, and the template name. SKIP names attributes that are in their new units already.
proc ::suture::liberty::scale_items {items type trail {table {}} {skip {}}} {
    variable simple_rule
    variable shift
    variable table_kinds
    variable vector_kinds
    variable template_types
    variable complex_kinds
    set index -1
    foreach item $items {
        incr index
        switch -- [lindex $item 0] {
            simple {
                set name [lindex $item 1]
                if {[info exists simple_rule($type,$name)]} {
                    set kind $simple_rule($type,$name)
                } elseif {[info exists simple_rule($name)]} {
                    set kind $simple_rule($name)
                } else {
                    if {[has_number [lindex $item 2]] && $name ni $skip} {
                        scale_error $trail "attribute $name ([lindex $item 2]) has no unit rule"
                    }
                    continue
                }
                if {$shift($kind) != 0} {
                    lset items $index 2 [scale_value [lindex $item 2] $kind $trail $name]
                }
            }
            complex {
                set name [lindex $item 1]
                if {$table ne "" && ($name eq "values" || [regexp {^index_\d+$} $name])} {
                    lassign $table kind variables template
                    if {$name ne "values"} {
                        set number [string range $name 6 end]
                        if {![dict exists $variables $number]} {
                            scale_error $trail "$name has no variable_$number in template $template"
                        }
                        set kind [dict get $variables $number]
                    } elseif {$kind eq ""} {
                        scale_error $trail "template $template holds values, which only a table may hold"
                    }
                    if {$shift($kind) != 0} {
                        lset items $index 2 [scale_values [lindex $item 2] $kind $trail $name]
                    }
                    continue
                }
                if {![dict exists $complex_kinds $name]} {
                    if {[has_number [lindex $item 2]] && $name ni $skip} {
                        if {$name eq "values" || [regexp {^index_\d+$} $name]} {
                            scale_error $trail "table type $type has no unit rule"
                        }
                        scale_error $trail "attribute $name has no unit rule"
                    }
                    continue
                }
                set kinds [dict get $complex_kinds $name]
                set last [expr {[llength $kinds] - 1}]
                set arguments {}
                set position 0
                foreach argument [lindex $item 2] {
                    set kind [lindex $kinds [expr {min($position, $last)}]]
                    if {$shift($kind) != 0} {
                        set argument [scale_value $argument $kind $trail $name]
                    }
                    lappend arguments $argument
                    incr position
                }
                lset items $index 2 $arguments
            }
            group {
                set child [lindex $item 1]
                set path [linsert $trail end $index]
                if {[dict exists $table_kinds $child]} {
                    set context [table_context $item [dict get $table_kinds $child] $path]
                } elseif {$child eq "vector"} {
                    if {![dict exists $vector_kinds $type]} {
                        scale_error $path "table type vector in $type has no unit rule"
                    }
                    set context [table_context $item [dict get $vector_kinds $type] $path]
                } elseif {$child in $template_types} {
                    set context [table_context $item "" $path]
                } else {
                    set context {}
                }
                lset item 3 [scale_items [lindex $item 3] $child $path $context]
                lset items $index $item
            }
        }
    }
    return $items
}

# The kinds of a table's index_N, from the variable_N of the template its argument names
proc ::suture::liberty::table_context {node kind trail} {
    variable templates
    set type [lindex $node 1]
    if {[llength [lindex $node 2]] == 0} {
        scale_error $trail "$type names no template"
    }
    set template [unquote [lindex $node 2 0]]
    if {$template eq "scalar" && $kind ne ""} {
        return [list $kind {} scalar]
    }
    if {![info exists templates($template)]} {
        scale_error $trail "template $template is not defined"
    }
    return [list $kind $templates($template) $template]
}

proc ::suture::liberty::scale_values {texts kind trail name} {
    variable shift
    set scaled [shift_values $texts $shift($kind)]
    set position [lsearch -exact $scaled ""]
    if {$position >= 0} {
        scale_error $trail "$name [lindex $texts $position] is a $kind that is not a number"
    }
    return $scaled
}

proc ::suture::liberty::scale_value {text kind trail name} {
    return [lindex [scale_values [list $text] $kind $trail $name] 0]
}

# ERRORS
# Names the group at TRAIL as TYPE NAME or TYPE[INDEX] for each group down from the library.
proc ::suture::liberty::scale_error {trail message} {
    variable scaling_tree
    set node $scaling_tree
    set names [list "library [unquote [lindex $node 2 0]]"]
    set path {}
    foreach index $trail {
        lappend path 3 $index
        set node [lindex $scaling_tree {*}$path]
        set arguments [lindex $node 2]
        if {[llength $arguments] > 0} {
            lappend names "[lindex $node 1] [join [lmap argument $arguments {unquote $argument}] {, }]"
        } else {
            lappend names [lindex $node 1]\[$index\]
        }
    }
    error "[join $names /]: $message"
}

# LOADED LIBRARIES
proc ::suture::liberty::scale_units {library args} {
    variable libraries
    variable unit_attributes
    set units {}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        set kind [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $unit_attributes $kind]} {
            return -code error -errorcode {SUTURE USAGE} \
                "scale_units: unknown option \"$option\", the options are -[join [dict keys $unit_attributes] {, -}]"
        }
        if {[llength $args] == 0} {
            error "scale_units: $option needs a unit"
        }
        set args [lassign $args unit]
        dict set units $kind $unit
    }
    set libraries($library) [scale_tree [library_tree $library] $units]
    return $library
}

# SCRIPT COMMANDS
namespace eval ::suture::liberty {
    namespace export scale_units
}
namespace eval ::suture::shell {
    namespace import ::suture::liberty::scale_units
}
