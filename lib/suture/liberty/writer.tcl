namespace eval ::suture::liberty {
    variable indent "    "
}

# NODES
# A node is a list: {group TYPE ARGS ITEMS}, {simple NAME VALUE}, {complex NAME VALUES ?lines?}
# or {raw TEXT}. Values are Liberty text and are written as given.
proc ::suture::liberty::group {type arguments args} {
    return [list group $type $arguments $args]
}

proc ::suture::liberty::simple {name value} {
    return [list simple $name $value]
}

proc ::suture::liberty::complex {name values {layout inline}} {
    if {$layout ni {inline lines}} {
        error "complex attribute $name: layout must be inline or lines, not $layout"
    }
    return [list complex $name $values $layout]
}

proc ::suture::liberty::raw {text} {
    return [list raw $text]
}

# VALUES
proc ::suture::liberty::quoted {text} {
    return "\"$text\""
}

# Ten significant digits in plain decimal notation, so that no reader meets an exponent.
proc ::suture::liberty::number {value {digits 10}} {
    if {![is_number $value]} {
        error "not a number: \"$value\""
    }
    set text [format %.${digits}g $value]
    if {[string match -nocase *e* $text]} {
        set exponent [expr {int(floor(log10(abs(double($text)))))}]
        set places [expr {max(0, $digits - 1 - $exponent)}]
        set text [format %.${places}f $value]
        if {[string first . $text] >= 0} {
            set text [string trimright [string trimright $text 0] .]
        }
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::suture::liberty::number_list {values {digits 10}} {
    set texts {}
    foreach value $values {
        lappend texts [number $value $digits]
    }
    return [quoted [join $texts {, }]]
}

proc ::suture::liberty::index {name values} {
    return [complex $name [list [number_list $values]]]
}

proc ::suture::liberty::table_values {rows} {
    set texts {}
    foreach row $rows {
        lappend texts [number_list $row]
    }
    return [complex values $texts lines]
}

# EMITTER
proc ::suture::liberty::emit {node {depth 0}} {
    variable indent
    set margin [string repeat $indent $depth]
    set items [lassign $node kind]
    switch -- $kind {
        group {
            lassign $items type arguments children
            set lines [list "$margin$type ([join $arguments {, }]) \{"]
            foreach child $children {
                lappend lines [emit $child [expr {$depth + 1}]]
            }
            lappend lines "$margin\}"
            return [join $lines \n]
        }
        simple {
            lassign $items name value
            return "$margin$name : $value;"
        }
        complex {
            lassign $items name values layout
            if {$layout eq "lines" && [llength $values] > 1} {
                set separator ", \\\n$margin$indent"
            } else {
                set separator {, }
            }
            return "$margin$name ([join $values $separator]);"
        }
        raw {
            set lines {}
            foreach line [split [lindex $items 0] \n] {
                if {$line eq {}} {
                    lappend lines {}
                } else {
                    lappend lines $margin$line
                }
            }
            return [join $lines \n]
        }
        default {
            error "Liberty node of unknown kind \"$kind\""
        }
    }
}

# LIBRARY FILES
proc ::suture::liberty::write_tree {library path args} {
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        error "$path: not written, the tree is not a library group"
    }
    set comment ""
    if {[llength $args] == 2 && [lindex $args 0] eq "-comment"} {
        set comment [lindex $args 1]
    } elseif {[llength $args] > 0} {
        error "write_tree: expected ?-comment TEXT?, got \"$args\""
    }
    if {[catch {comment_line $comment} line]} {
        error "$path: not written, $line"
    }
    ::suture::write_text $path $line[emit $library]\n
    return $path
}

# The one comment a written file may begin with
proc ::suture::liberty::comment_line {comment} {
    if {$comment eq ""} {
        return ""
    }
    if {[string first */ $comment] >= 0 || [string first \n $comment] >= 0} {
        error "a comment must be one line without */"
    }
    return "/* $comment */\n"
}
