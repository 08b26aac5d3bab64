namespace eval ::suture::liberty {
    variable libraries
    array set libraries {}
}

# An object is {LIBRARY PATH}, the name a library was loaded under and the index path of a group
# in its tree, so that [lindex $tree {*}$PATH] is the group. A group keeps its items at index 3.

# LOADED LIBRARIES
proc ::suture::liberty::read_library {path args} {
    variable libraries
    set name ""
    set options {}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -name {
                if {[llength $args] == 0} {
                    error "read_library: -name needs a value"
                }
                set args [lassign $args name]
            }
            -header { lappend options -header }
            default { error "read_library: unknown option \"$option\"" }
        }
    }
    set tree [read_tree $path {*}$options]
    if {$name eq ""} {
        set name [unquote [lindex $tree 2 0]]
    }
    if {[info exists libraries($name)]} {
        error "read_library: library $name is loaded already; remove_library it first or give -name"
    }
    set libraries($name) $tree
    return $name
}

proc ::suture::liberty::write_library {library path args} {
    return [write_tree [library_tree $library] $path {*}$args]
}

proc ::suture::liberty::remove_library {library} {
    variable libraries
    library_tree $library
    unset libraries($library)
}

proc ::suture::liberty::get_libraries {{pattern *}} {
    variable libraries
    return [lsort [array names libraries $pattern]]
}

proc ::suture::liberty::library_tree {library} {
    variable libraries
    if {![info exists libraries($library)]} {
        error "no library $library is loaded"
    }
    return $libraries($library)
}

# OBJECTS
proc ::suture::liberty::get_library {library} {
    library_tree $library
    return [list $library {}]
}

proc ::suture::liberty::object_node {object} {
    if {[llength $object] != 2} {
        error "not a Liberty object: \"$object\""
    }
    lassign $object library path
    set node [lindex [library_tree $library] {*}$path]
    if {[lindex $node 0] ne "group"} {
        error "not a Liberty object: \"$object\""
    }
    return $node
}

proc ::suture::liberty::unquote {text} {
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\"" && [string length $text] > 1} {
        return [string range $text 1 end-1]
    }
    return $text
}

# NODES
# The item indices of the child groups of one type whose first argument matches the pattern.
proc ::suture::liberty::node_groups {node type {pattern *}} {
    set found {}
    set index 0
    foreach item [lindex $node 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type
            && [string match $pattern [unquote [lindex $item 2 0]]]} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# The simple and complex attributes of one name, in file order.
proc ::suture::liberty::node_attributes {node name} {
    set found {}
    foreach item [lindex $node 3] {
        if {[lindex $item 0] in {simple complex} && [lindex $item 1] eq $name} {
            lappend found $item
        }
    }
    return $found
}

proc ::suture::liberty::get_groups {object type {pattern *}} {
    lassign $object library path
    return [lmap index [node_groups [object_node $object] $type $pattern] {
        list $library [concat $path 3 $index]
    }]
}

proc ::suture::liberty::get_arguments {object} {
    return [lmap argument [lindex [object_node $object] 2] { unquote $argument }]
}

proc ::suture::liberty::get_object_type {object} {
    return [lindex [object_node $object] 1]
}

# The name the library was loaded under, then the first argument of each group, or TYPE[N] for
# a group without one, joined along the path.
proc ::suture::liberty::get_object_name {object} {
    lassign $object library path
    set tree [library_tree $library]
    set names {}
    for {set depth 0} {$depth <= [llength $path]} {incr depth 2} {
        set node [lindex $tree {*}[lrange $path 0 [expr {$depth - 1}]]]
        set arguments [lindex $node 2]
        if {$depth == 0} {
            lappend names $library
        } elseif {[llength $arguments] > 0} {
            lappend names [unquote [lindex $arguments 0]]
        } else {
            lappend names [lindex $node 1]\[[lindex $path [expr {$depth - 1}]]\]
        }
    }
    return [join $names /]
}

# ATTRIBUTES
# A simple attribute gives its value without quotes, a complex one the list of its arguments.
proc ::suture::liberty::get_attribute {object name} {
    set found [node_attributes [object_node $object] $name]
    if {[llength $found] == 0} {
        error "[get_object_name $object] has no attribute $name"
    }
    lassign [lindex $found 0] kind - value
    if {$kind eq "simple"} {
        return [unquote $value]
    }
    return [lmap argument $value { unquote $argument }]
}

proc ::suture::liberty::has_attribute {object name} {
    return [expr {[llength [node_attributes [object_node $object] $name]] > 0}]
}

# Replaces the value of a simple attribute, kept quoted if it was, or adds the attribute at
# the end of the group, quoted unless it is a number. A function string must parse.
proc ::suture::liberty::set_attribute {object name value} {
    variable libraries
    variable function_attributes
    variable name_pattern
    lassign $object library path
    set node [object_node $object]
    if {![regexp $name_pattern $name]} {
        error "set_attribute: \"$name\" is not an attribute name"
    }
    if {[string first \" $value] >= 0 || [string first \n $value] >= 0} {
        error "set_attribute: $name: a value may hold no quote and no line break"
    }
    if {$name in $function_attributes} {
        if {[catch {parse_function $value} message]} {
            error "set_attribute: [get_object_name $object]: $name: $message"
        }
    }
    set index 0
    foreach item [lindex $node 3] {
        if {[lindex $item 1] eq $name} {
            if {[lindex $item 0] ne "simple"} {
                error "set_attribute: $name of [get_object_name $object] is not a simple attribute"
            }
            if {[string index [lindex $item 2] 0] eq "\""} {
                set value "\"$value\""
            }
            lset libraries($library) {*}$path 3 $index 2 $value
            return $value
        }
        incr index
    }
    if {![string is double -strict $value]} {
        set value "\"$value\""
    }
    lset libraries($library) {*}$path 3 end+1 [list simple $name $value]
    return $value
}

# CELLS, PINS AND ARCS
proc ::suture::liberty::get_cells {library {pattern *}} {
    return [get_groups [get_library $library] cell $pattern]
}

# Pins of a cell, internal pins included, with each bus and bundle followed by the pin groups
# it holds, in file order. A name matches the pattern or equals it, so that D[3] finds the pin
# of that name. -direction keeps one direction, which a pin in a bus or bundle takes from the
# bus or bundle unless it has its own.
proc ::suture::liberty::get_pins {cell args} {
    set pattern *
    set direction ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -glob -- $option {
            -direction {
                if {[llength $args] == 0} {
                    error "get_pins: -direction needs a value"
                }
                set args [lassign $args direction]
            }
            -* { error "get_pins: unknown option \"$option\"" }
            default { set pattern $option }
        }
    }
    lassign $cell library path
    set pins {}
    set index 0
    foreach item [lindex [object_node $cell] 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] in {pin bus bundle}} {
            set own [pin_direction $item ""]
            if {[pin_matches $item $pattern $direction $own]} {
                lappend pins [list $library [concat $path 3 $index]]
            }
            if {[lindex $item 1] ne "pin"} {
                set member 0
                foreach child [lindex $item 3] {
                    if {[lindex $child 0] eq "group" && [lindex $child 1] eq "pin"
                            && [pin_matches $child $pattern $direction [pin_direction $child $own]]} {
                        lappend pins [list $library [concat $path 3 $index 3 $member]]
                    }
                    incr member
                }
            }
        }
        incr index
    }
    return $pins
}

proc ::suture::liberty::pin_direction {node inherited} {
    set found [node_attributes $node direction]
    if {[llength $found] == 0} {
        return $inherited
    }
    return [unquote [lindex $found 0 2]]
}

proc ::suture::liberty::pin_matches {node pattern direction actual} {
    if {$direction ne "" && $actual ne $direction} {
        return 0
    }
    foreach argument [lindex $node 2] {
        set name [unquote $argument]
        if {$name eq $pattern || [string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

proc ::suture::liberty::get_pg_pins {cell {pattern *}} {
    return [get_groups $cell pg_pin $pattern]
}

# Timing groups of a pin, by timing_type, related_pin, timing_sense and when. A group without a
# timing_type is combinational, as Liberty defines it.
proc ::suture::liberty::get_timing_arcs {pin args} {
    set filters {}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -type { set key timing_type }
            -related_pin { set key related_pin }
            -sense { set key timing_sense }
            -when { set key when }
            default { error "get_timing_arcs: unknown option \"$option\"" }
        }
        if {[llength $args] == 0} {
            error "get_timing_arcs: $option needs a value"
        }
        set args [lassign $args value]
        dict set filters $key $value
    }
    set arcs {}
    foreach arc [get_groups $pin timing] {
        set keep 1
        dict for {key value} $filters {
            if {[has_attribute $arc $key]} {
                set actual [get_attribute $arc $key]
            } elseif {$key eq "timing_type"} {
                set actual combinational
            } else {
                set actual ""
            }
            if {$key eq "related_pin"} {
                set match [expr {$value in [split $actual " "]}]
            } else {
                set match [expr {$actual eq $value}]
            }
            if {!$match} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend arcs $arc
        }
    }
    return $arcs
}

# The rows of a statetable's table, each a list of its three fields (input values, current
# internal values, next internal values) and each field a list of its values. Lines continued
# with a backslash are read as one.
proc ::suture::liberty::get_statetable_rows {statetable} {
    set node [object_node $statetable]
    set name [get_object_name $statetable]
    if {[lindex $node 1] ne "statetable"} {
        error "$name is a [lindex $node 1] group, not a statetable"
    }
    lassign [lmap argument [lindex $node 2] {unquote $argument}] inputs internals
    set widths [list [llength $inputs] [llength $internals] [llength $internals]]
    regsub -all {\\[ \t]*\r?\n} [get_attribute $statetable table] " " text
    set rows {}
    foreach row [split $text ,] {
        set fields [lmap field [split $row :] {regexp -all -inline {\S+} $field}]
        set number [expr {[llength $rows] + 1}]
        if {[llength $fields] != 3} {
            error "$name: row $number of the table has [llength $fields] fields, not 3: \"[string trim $row]\""
        }
        foreach field $fields width $widths part {input current next} nodes {input internal internal} {
            if {[llength $field] != $width} {
                error "$name: row $number of the table has [llength $field] $part values for $width $nodes nodes: \"[string trim $row]\""
            }
        }
        lappend rows $fields
    }
    return $rows
}

# The parsed form of a function string attribute.
proc ::suture::liberty::get_function {object name} {
    return [parse_function [get_attribute $object $name]]
}

# SCRIPT COMMANDS
namespace eval ::suture::liberty {
    namespace export read_library write_library remove_library get_libraries get_library \
        get_cells get_pins get_pg_pins get_timing_arcs get_groups get_attribute has_attribute \
        set_attribute get_arguments get_object_name get_object_type get_function get_statetable_rows
}
namespace eval ::suture::shell {
    namespace import ::suture::liberty::*
}
