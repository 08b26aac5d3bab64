namespace eval ::suture::liberty {
    # Header attributes that may repeat, keyed by name and this many leading arguments.
    variable keyed_attributes {define 2 voltage_map 1}
    # Groups (by their first argument) and attributes other than a cell's own group that name a cell
    variable cell_reference_groups {scaled_cell}
    variable cell_reference_attributes {single_bit_degenerate}
    # Names written without quotes
    variable bare_name_pattern {^[A-Za-z_][A-Za-z0-9_.]*$}
}

# ARGUMENTS
proc ::suture::liberty::edit_options {command arguments names} {
    set options {}
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] eq "-" && ![string is double -strict $word]} {
            set option [string range $word 1 end]
            if {$option ni $names} {
                return -code error -errorcode {SUTURE USAGE} \
                    "$command: unknown option \"$word\"; expected [join [lmap name $names {string cat - $name}] {, }]"
            }
            if {[llength $arguments] == 0} {
                return -code error -errorcode {SUTURE USAGE} "$command: $word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $option $value
        } else {
            lappend rest $word
        }
    }
    return [list $options $rest]
}

proc ::suture::liberty::new_library_name {command options default} {
    variable libraries
    set name $default
    if {[dict exists $options name]} {
        set name [dict get $options name]
    }
    if {$name eq ""} {
        error "$command: the new library needs a name"
    }
    if {[info exists libraries($name)]} {
        error "$command: a library $name is loaded already; give -name or remove_library it first"
    }
    return $name
}

proc ::suture::liberty::checked_cell_name {command name} {
    if {$name eq "" || [regexp {["\\\s\x00-\x1f\x7f]} $name]} {
        error "$command: \"$name\" is not a cell name"
    }
    return $name
}

# Writes NAME in the quoting of TEXT. A name that is not bare is quoted, so that a comma or a
# parenthesis in it reads back as part of the one name.
proc ::suture::liberty::requoted {text name} {
    variable bare_name_pattern
    if {[string index $text 0] eq "\"" || ![regexp $bare_name_pattern $name]} {
        return "\"$name\""
    }
    return $name
}

# Liberty text is held as bytes, read as iso8859-1, so a name typed in the shell is turned into
# the bytes of the system encoding before it is looked up or written.
proc ::suture::liberty::typed_name {text} {
    return [encoding convertto [encoding system] $text]
}

# SUBSET
proc ::suture::liberty::subset_library {library args} {
    variable libraries
    lassign [edit_options subset_library $args {cells name}] options rest
    if {[llength $rest] > 0} {
        error "subset_library: unexpected argument \"[lindex $rest 0]\""
    }
    if {![dict exists $options cells]} {
        error "subset_library: -cells is required"
    }
    set tree [library_tree $library]
    set name [new_library_name subset_library $options ${library}_subset]

    set wanted {}
    foreach cell [dict get $options cells] {
        if {[dict exists $wanted $cell]} {
            error "subset_library: cell $cell is listed twice"
        }
        dict set wanted $cell 0
    }
    set items {}
    foreach item [lindex $tree 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell"} {
            set cell [unquote [lindex $item 2 0]]
            if {![dict exists $wanted $cell]} {
                continue
            }
            dict set wanted $cell 1
        }
        lappend items $item
    }
    set missing [dict keys [dict filter $wanted value 0]]
    if {[llength $missing] > 0} {
        error "subset_library: $library has no cell [join $missing {, }]"
    }
    set libraries($name) [lreplace $tree 3 3 $items]
    return $name
}

# HEADER COMPARISON
# Numbers compare by value, so 1.8 and 1.8000000000 agree; any other text compares as written.
proc ::suture::liberty::canonical_value {text} {
    set text [unquote $text]
    if {[string first , $text] >= 0} {
        set parts [split $text ,]
        set numbers {}
        foreach part $parts {
            set part [string trim $part]
            if {![string is double -strict $part]} {
                return [list text $text]
            }
            lappend numbers [expr {double($part)}]
        }
        return [list numbers $numbers]
    }
    if {[string is double -strict $text]} {
        return [list numbers [list [expr {double($text)}]]]
    }
    return [list text $text]
}

proc ::suture::liberty::canonical_node {node} {
    lassign $node kind name value
    switch -- $kind {
        simple {
            return [list simple $name [canonical_value $value]]
        }
        complex {
            return [list complex $name [lmap part $value { canonical_value $part }]]
        }
        group {
            return [list group $name [lmap part $value { canonical_value $part }] \
                [lmap item [lindex $node 3] { canonical_node $item }]]
        }
    }
    error "cannot compare a $kind node"
}

proc ::suture::liberty::shown_value {node} {
    lassign $node kind name value
    if {$kind eq "complex"} {
        return [join [lmap part $value { unquote $part }] ", "]
    }
    return [unquote $value]
}

# The first item in which two groups differ, for an error message.
proc ::suture::liberty::group_difference {first first_source second second_source} {
    if {[canonical_value [lindex $first 2]] ne [canonical_value [lindex $second 2]]} {
        return "its arguments differ"
    }
    set first_items [lindex $first 3]
    set second_items [lindex $second 3]
    set count [expr {max([llength $first_items], [llength $second_items])}]
    for {set index 0} {$index < $count} {incr index} {
        set left [lindex $first_items $index]
        set right [lindex $second_items $index]
        if {$left eq {} || $right eq {} || [lrange $left 0 1] ne [lrange $right 0 1]} {
            set left_name [expr {$left eq {} ? "nothing" : [lindex $left 1]}]
            set right_name [expr {$right eq {} ? "nothing" : [lindex $right 1]}]
            return "item [expr {$index + 1}] is $left_name in $first_source, $right_name in $second_source"
        }
        if {[canonical_node $left] ne [canonical_node $right]} {
            if {[lindex $left 0] eq "group"} {
                return "[header_key $left]: [group_difference $left $first_source $right $second_source]"
            }
            return "[lindex $left 1] is \"[shown_value $left]\" in $first_source,\
                \"[shown_value $right]\" in $second_source"
        }
    }
    return "they differ"
}

proc ::suture::liberty::header_key {node} {
    variable keyed_attributes
    lassign $node kind name value
    if {$kind eq "group"} {
        return "$name ([join [lmap part $value { unquote $part }] {, }])"
    }
    if {$kind eq "complex" && [dict exists $keyed_attributes $name]} {
        set count [dict get $keyed_attributes $name]
        return "$name ([join [lmap part [lrange $value 0 $count-1] { unquote $part }] {, }])"
    }
    return $name
}

# The header of a tree: its attributes and its groups other than cells, each by key.
proc ::suture::liberty::header_entries {tree source} {
    set attributes {}
    set groups {}
    foreach item [lindex $tree 3] {
        set kind [lindex $item 0]
        if {$kind eq "group" && [lindex $item 1] eq "cell"} {
            continue
        }
        if {$kind ni {simple complex group}} {
            continue
        }
        set key [header_key $item]
        if {$kind eq "group"} {
            if {[dict exists $groups $key]} {
                error "$source: header group $key appears twice"
            }
            dict set groups $key $item
        } else {
            if {[dict exists $attributes $key]} {
                error "$source: header attribute $key appears twice"
            }
            dict set attributes $key $item
        }
    }
    return [list $attributes $groups]
}

# Attributes must agree both ways. A group in both headers must be equal; a group in one only is
# left to the caller, which merges it.
proc ::suture::liberty::compare_headers {first first_source second second_source} {
    lassign [header_entries $first $first_source] first_attributes first_groups
    lassign [header_entries $second $second_source] second_attributes second_groups
    dict for {key item} $first_attributes {
        if {![dict exists $second_attributes $key]} {
            error "header attribute $key is in $first_source but not in $second_source"
        }
        set other [dict get $second_attributes $key]
        if {[canonical_node $item] ne [canonical_node $other]} {
            error "header attribute $key differs: \"[shown_value $item]\" in $first_source,\
                \"[shown_value $other]\" in $second_source"
        }
    }
    dict for {key item} $second_attributes {
        if {![dict exists $first_attributes $key]} {
            error "header attribute $key is in $second_source but not in $first_source"
        }
    }
    dict for {key item} $first_groups {
        if {[dict exists $second_groups $key]} {
            set other [dict get $second_groups $key]
            if {[canonical_node $item] ne [canonical_node $other]} {
                error "header group $key differs between $first_source and $second_source:\
                    [group_difference $item $first_source $other $second_source]"
            }
        }
    }
    return [dict keys $second_groups]
}

# MERGE
# The first library gives the header and its order. A header group of a later library that the
# merged header lacks is placed after the last group of its type, else before the first cell.
proc ::suture::liberty::merge_library {args} {
    variable libraries
    lassign [edit_options merge_library $args {name}] options inputs
    if {[llength $inputs] == 0} {
        error "merge_library: no library given"
    }
    set given {}
    foreach library $inputs {
        library_tree $library
        if {$library in $given} {
            error "merge_library: $library is given twice"
        }
        lappend given $library
    }
    set name [new_library_name merge_library $options [lindex $inputs 0]_merged]

    set merged [library_tree [lindex $inputs 0]]
    set cell_source {}
    set header_source {}
    foreach item [lindex $merged 3] {
        if {[lindex $item 0] eq "group"} {
            if {[lindex $item 1] eq "cell"} {
                set cell [unquote [lindex $item 2 0]]
                if {[dict exists $cell_source $cell]} {
                    error "merge_library: cell $cell appears twice in [lindex $inputs 0]"
                }
                dict set cell_source $cell [lindex $inputs 0]
            } else {
                dict set header_source [header_key $item] [list [lindex $inputs 0] $item]
            }
        }
    }
    header_entries $merged [lindex $inputs 0]

    foreach library [lrange $inputs 1 end] {
        set tree [library_tree $library]
        dict for {key item} [lindex [header_entries $tree $library] 1] {
            if {[dict exists $header_source $key]} {
                lassign [dict get $header_source $key] source other
                if {[canonical_node $other] ne [canonical_node $item]} {
                    error "merge_library: header group $key differs between $source and $library:\
                        [group_difference $other $source $item $library]"
                }
            }
        }
        if {[catch {compare_headers $merged [lindex $inputs 0] $tree $library} message]} {
            error "merge_library: $message"
        }
        set items [lindex $merged 3]
        foreach item [lindex $tree 3] {
            if {[lindex $item 0] ne "group"} {
                continue
            }
            if {[lindex $item 1] eq "cell"} {
                set cell [unquote [lindex $item 2 0]]
                if {[dict exists $cell_source $cell]} {
                    set source [dict get $cell_source $cell]
                    if {$source eq $library} {
                        error "merge_library: cell $cell appears twice in $library"
                    }
                    error "merge_library: cell $cell is in both $source and $library"
                }
                dict set cell_source $cell $library
                set items [linsert $items [last_cell_place $items] $item]
                continue
            }
            set key [header_key $item]
            if {[dict exists $header_source $key]} {
                continue
            }
            dict set header_source $key [list $library $item]
            set items [linsert $items [header_place $items [lindex $item 1]] $item]
        }
        lset merged 3 $items
    }
    set libraries($name) $merged
    return $name
}

proc ::suture::liberty::last_cell_place {items} {
    for {set index [expr {[llength $items] - 1}]} {$index >= 0} {incr index -1} {
        set item [lindex $items $index]
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell"} {
            return [expr {$index + 1}]
        }
    }
    return [llength $items]
}

proc ::suture::liberty::header_place {items type} {
    set place -1
    set first_cell -1
    set index 0
    foreach item $items {
        if {[lindex $item 0] eq "group"} {
            if {[lindex $item 1] eq "cell"} {
                if {$first_cell < 0} {
                    set first_cell $index
                }
            } elseif {[lindex $item 1] eq $type && $first_cell < 0} {
                set place [expr {$index + 1}]
            }
        }
        incr index
    }
    if {$place >= 0} {
        return $place
    }
    if {$first_cell >= 0} {
        return $first_cell
    }
    return [llength $items]
}

# RENAME
# rename_cell LIB OLD NEW renames one cell; rename_cell LIB -prefix OLD NEW renames every cell
# whose name begins with OLD. Returns the new names.
proc ::suture::liberty::rename_cell {library args} {
    variable libraries
    set prefix 0
    if {[lindex $args 0] eq "-prefix"} {
        set prefix 1
        set args [lrange $args 1 end]
    }
    if {[llength $args] != 2} {
        error "rename_cell: expected LIBRARY OLD NEW or LIBRARY -prefix OLD NEW"
    }
    lassign $args old new
    set tree [library_tree $library]

    set names {}
    foreach index [node_groups $tree cell] {
        dict set names [unquote [lindex $tree 3 $index 2 0]] $index
    }
    set renames {}
    if {$prefix} {
        if {$old eq ""} {
            error "rename_cell: the old prefix is empty"
        }
        if {$old eq $new} {
            error "rename_cell: the old and new prefix are both $old"
        }
        foreach name [dict keys $names] {
            if {[string equal -length [string length $old] $old $name]} {
                dict set renames $name [checked_cell_name rename_cell $new[string range $name [string length $old] end]]
            }
        }
        if {[dict size $renames] == 0} {
            error "rename_cell: $library has no cell whose name begins with $old"
        }
    } else {
        if {![dict exists $names $old]} {
            error "rename_cell: $library has no cell $old"
        }
        dict set renames $old [checked_cell_name rename_cell $new]
    }
    dict for {from to} $renames {
        if {[dict exists $names $to] && ![dict exists $renames $to]} {
            error "rename_cell: $library already has a cell $to, so $from cannot take its name"
        }
    }
    if {!$prefix && [dict exists $names $new]} {
        error "rename_cell: $library already has a cell $new"
    }

    set libraries($library) [renamed_tree $tree $renames]
    return [dict values $renames]
}

# Cell names are referenced only by groups of the library and attributes of a cell, so the walk
# goes no deeper.
proc ::suture::liberty::renamed_tree {tree renames} {
    variable cell_reference_groups
    variable cell_reference_attributes
    set items {}
    foreach item [lindex $tree 3] {
        if {[lindex $item 0] eq "group" && ([lindex $item 1] eq "cell" || [lindex $item 1] in $cell_reference_groups)} {
            set first [lindex $item 2 0]
            set name [unquote $first]
            if {[dict exists $renames $name]} {
                lset item 2 0 [requoted $first [dict get $renames $name]]
            }
        }
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell"} {
            set index 0
            foreach attribute [lindex $item 3] {
                if {[lindex $attribute 0] eq "simple" && [lindex $attribute 1] in $cell_reference_attributes} {
                    set name [unquote [lindex $attribute 2]]
                    if {[dict exists $renames $name]} {
                        lset item 3 $index 2 [requoted [lindex $attribute 2] [dict get $renames $name]]
                    }
                }
                incr index
            }
        }
        lappend items $item
    }
    return [lreplace $tree 3 3 $items]
}

# The library group takes the new name, and so does the library's entry among those loaded.
proc ::suture::liberty::rename_library {library name} {
    variable libraries
    set tree [library_tree $library]
    if {$name eq "" || [regexp {["\\\s\x00-\x1f\x7f]} $name]} {
        error "rename_library: \"$name\" is not a library name"
    }
    if {$name ne $library && [info exists libraries($name)]} {
        error "rename_library: a library $name is loaded already"
    }
    lset tree 2 0 [requoted [lindex $tree 2 0] $name]
    unset libraries($library)
    set libraries($name) $tree
    return $name
}

# DUPLICATE CELLS
# The file commands refuse a library with a cell defined twice. The lines are found only then,
# by reading the file again with the line reader, which takes a few seconds on the tt file.
proc ::suture::liberty::check_unique_cells {tree path} {
    set seen {}
    foreach index [node_groups $tree cell] {
        set name [unquote [lindex $tree 3 $index 2 0]]
        if {[dict exists $seen $name]} {
            lassign [cell_lines $path $name] first second
            error "$path: cell $name defined twice, at lines $first and $second"
        }
        dict set seen $name 1
    }
}

proc ::suture::liberty::cell_lines {path name} {
    set lines {}
    foreach item [lindex [read_tree $path -lines] 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell"
                && [unquote [lindex $item 2 0]] eq $name} {
            lappend lines [lindex $item 4]
        }
    }
    return $lines
}

# A cell name that split_library can take as a file name in its folder
proc ::suture::liberty::check_file_name {command name} {
    if {$name in {"" . ..} || [regexp {[/\\]} $name]} {
        error "$command: cell \"$name\" is not a plain file name"
    }
}

# SCRIPT COMMANDS
namespace eval ::suture::liberty {
    namespace export subset_library merge_library rename_cell rename_library
}
namespace eval ::suture::shell {
    namespace import ::suture::liberty::subset_library ::suture::liberty::merge_library \
        ::suture::liberty::rename_cell ::suture::liberty::rename_library
}
