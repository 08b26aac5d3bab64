namespace eval ::suture::liberty {
    variable function_attributes {
        function next_state clocked_on clocked_on_also enable data_in clear preset when state_function
    }
    variable token_pattern {"(?:[^"\\]|\\.)*"|"(?:[^"\\]|\\.)*$|[{}();:,]|[^\s{}();:,"\\]+|\S}
    # A line that holds a "[" may name a bus range such as A[31:0], which is one token
    variable range_pattern {"(?:[^"\\]|\\.)*"|"(?:[^"\\]|\\.)*$|[{}();:,]|[A-Za-z_][\w.]*\[[\d \t:]*\]?|[^\s{}();:,"\\]+|\S}
    variable name_pattern {^[A-Za-z_][\w.]*$}
    variable line_reads 0 ;# files read by the line reader, for the tests
}

# READER
# Returns the library as a group node. With -header, reading stops at the first cell group and
# the library group holds the header only. With -lines, every node ends with the line it starts
# on: {group TYPE ARGUMENTS ITEMS LINE}, {simple NAME VALUE LINE}, {complex NAME VALUES LAYOUT
# LINE}.
#
# A whole-file reader handles the regular text that the kit and our own writer produce, at a
# few seconds for 13 MB. It gives up on anything else, errors included, and the line reader
# then reads the file again and names the line of the first error.
proc ::suture::liberty::read_tree {path args} {
    set header 0
    set lines 0
    foreach option $args {
        switch -- $option {
            -header { set header 1 }
            -lines { set lines 1 }
            default { error "read_tree: unknown option \"$option\"" }
        }
    }
    set text [liberty_text $path]
    set cut 0
    if {$header && [regexp -indices {\n[ \t]*cell[ \t]*\(} $text where]} {
        set text [string range $text 0 [lindex $where 0]]
        set cut 1
    }
    if {$header || $lines} {
        return [parse_lines $path $text $cut $lines]
    }
    return [parse_tree $text $path]
}

# Liberty text from elsewhere than a file; SOURCE names it in errors.
proc ::suture::liberty::parse_tree {text source} {
    if {![catch {whole_text $text} library]} {
        return $library
    }
    return [parse_lines $source $text]
}

proc ::suture::liberty::liberty_text {path} {
    if {![file exists $path]} {
        error "$path: Liberty file not found"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "$path: Liberty file cannot be read"
    }
    set channel [open $path r]
    try {
        if {[string match *.gz $path]} {
            fconfigure $channel -translation binary
        } else {
            fconfigure $channel -encoding iso8859-1
        }
        set text [read $channel]
    } on error message {
        error "$path: $message"
    } finally {
        close $channel
    }

    # Line ends of a gzip file are made LF, as a text channel reads them from a plain file
    if {[string match *.gz $path]} {
        set text [string map {\r\n \n \r \n} [encoding convertfrom iso8859-1 [gunzip_text $path $text]]]
    }
    return $text
}

# A gunzip channel ends quietly at the end of a truncated file, so the whole file is inflated at
# once, which fails on it. The length in the trailer then catches a file of several members, of
# which zlib inflates only the first.
proc ::suture::liberty::gunzip_text {path data} {
    if {[catch {zlib gunzip $data} text]} {
        error "$path: gzip data is truncated or damaged (zlib: $text)"
    }
    binary scan [string range $data end-3 end] iu size
    if {[string length $text] % 4294967296 != $size % 4294967296} {
        error "$path: gzip data holds more than one member, which the reader does not take"
    }
    return $text
}

# WHOLE-FILE READER
# Strings are cut out at their quotes, and the rest becomes a Tcl list in which each group body
# is a braced element. Fails, with no message worth showing, on any text it does not expect.
#
# In the list a string stands as the token (s), a continued line as (c) and any other backslash
# as (b). None of them can come from Liberty text, where every parenthesis becomes a token of
# its own. The colon of a bus range such as A[31:0] stands as \x06 until its argument is read.
proc ::suture::liberty::whole_text {text} {
    if {[string first "\\\"" $text] >= 0 || [regexp {[\x00-\x08\x0b\x0c\x0e-\x1f\x7f]} $text]} {
        error irregular
    }
    set quoted_comments {}
    if {[string first /* $text] >= 0} {
        set quoted_comments [quoted_comments $text]
    }
    set parts [split $text \"]

    # A comment that holds quotes is put together again from the parts the split made of it.
    foreach {inside first} [lreverse $quoted_comments] {
        set last [expr {$first + $inside}]
        set comment [join [lrange $parts $first $last] \"]
        set parts [lreplace $parts[set parts {}] $first $last $comment]
    }
    if {[llength $parts] % 2 == 0} {
        error irregular
    }
    set strings [lrange [lmap {plain string} $parts {set string}] 0 end-1]
    set plain [join [lmap {plain string} $parts {set plain}] \x05]

    # CONTINUED STRINGS
    # A line break in a string must follow a backslash, and the string keeps both.
    if {[newlines $text] != [newlines $plain]} {
        foreach string [lsearch -all -inline -glob $strings *\n*] {
            if {[string first \n [string map {"\\\r\n" {} "\\\n" {}} $string]] >= 0} {
                error irregular
            }
        }
    }

    # COMMENTS
    set start 0
    while {[set open [string first /* $plain $start]] >= 0} {
        set close [string first */ $plain [expr {$open + 2}]]
        if {$close < 0 || [string first \x05 [string range $plain $open $close]] >= 0} {
            error irregular
        }
        set plain [string replace $plain $open [expr {$close + 1}] " "]
        set start $open
    }

    # BUS RANGES
    set buses 0
    if {[string first \[ $plain] >= 0} {
        set buses [regsub -all {\[(\d+):(\d+)\]} $plain "\[\\1\x06\\2\]" plain]
    }

    set mapped [string map {
        ( " ( " ) " ) " , " , " ; " ; " : " : " \{ "\{ " \} " \}"
        \x05 " (s) " "\\\r\n" " (c) " "\\\n" " (c) " \\ " (b) "
    } $plain]
    if {[llength $mapped] != 5 || [lindex $mapped 0] ne "library" || [lindex $mapped 1] ne "("
        || [lindex $mapped 3] ne ")"} {
        error irregular
    }
    set position 0
    set arguments [lindex $mapped 2]
    if {$arguments eq "(s)"} {
        set arguments [list "\"[lindex $strings 0]\""]
        incr position
    }
    set items [whole_body [lindex $mapped 4] $strings position $buses]
    if {$position != [llength $strings]} {
        error irregular
    }
    return [list group library $arguments $items]
}

# The comments that hold quotes, each as the index of the part that the split at quotes starts
# it in, then the number of its quotes. A "/*" starts a comment where the quotes before it,
# outside comments, are even in number, so that a "/*" in a string stays text.
proc ::suture::liberty::quoted_comments {text} {
    set found {}
    set quotes 0
    set commented 0
    set counted 0
    set start 0
    while {[set open [string first /* $text $start]] >= 0} {
        incr quotes [quote_count $text $counted $open]
        set counted $open
        set start [expr {$open + 2}]
        if {($quotes - $commented) % 2 == 1} {
            continue
        }
        set close [string first */ $text $start]
        if {$close < 0} {
            error irregular
        }
        set inside [quote_count $text $open $close]
        if {$inside > 0} {
            lappend found $quotes $inside
        }
        incr quotes $inside
        incr commented $inside
        set counted $close
        set start [expr {$close + 2}]
    }
    return $found
}

proc ::suture::liberty::quote_count {text from to} {
    set range [string range $text $from [expr {$to - 1}]]
    return [expr {[string length $range] - [string length [string map {\" {}} $range]]}]
}

proc ::suture::liberty::newlines {text} {
    return [expr {[string length $text] - [string length [string map {\n {}} $text]]}]
}

proc ::suture::liberty::whole_body {body strings variable {buses 0}} {
    variable function_attributes
    variable name_pattern
    upvar 1 $variable position
    if {[string index $body 0] ne " "} {
        error irregular
    }
    set items {}
    set state start
    foreach token $body {
        switch -- $state {
            start {
                switch -- $token {
                    ";" { continue }
                    "(s)" - "(c)" - "(b)" { error irregular }
                }
                if {!([string is wordchar -strict $token] || [regexp $name_pattern $token])
                    || [string is digit [string index $token 0]]} {
                    error irregular
                }
                set name $token
                set state name
            }
            name {
                switch -- $token {
                    ":" { set state value }
                    "(" {
                        set arguments {}
                        set current {}
                        set layout inline
                        set state arguments
                    }
                    default { error irregular }
                }
            }
            value {
                switch -- $token {
                    "(s)" {
                        set value "\"[lindex $strings $position]\""
                        incr position
                    }
                    "(" {
                        set expression [list $token]
                        set state expression
                        continue
                    }
                    ";" - ")" - "," - ":" - "(c)" - "(b)" {
                        error irregular
                    }
                    default {
                        if {[string first " " $token] >= 0} {
                            error irregular
                        }
                        if {$buses && [string first \x06 $token] >= 0} {
                            set token [string map {\x06 :} $token]
                        }
                        set value $token
                    }
                }
                set state semicolon
            }
            semicolon {
                if {$token ne ";"} {
                    if {[string first " " $token] >= 0 || [string index $value 0] eq "\""} {
                        error irregular
                    }
                    set expression [list $value $token]
                    set state expression
                    continue
                }
                if {$name in $function_attributes} {
                    check_function_text [string trim $value \"]
                }
                lappend items [list simple $name $value]
                set state start
            }
            expression {
                switch -- $token {
                    ";" {
                        if {[expression_check $expression] ne ""} {
                            error irregular
                        }
                        set value [expression_text $expression]
                        if {$name in $function_attributes} {
                            check_function_text $value
                        }
                        lappend items [list simple $name $value]
                        set state start
                    }
                    "(c)" {}
                    "(s)" - "(b)" - "," - ":" {
                        error irregular
                    }
                    default {
                        if {[string first " " $token] >= 0} {
                            error irregular
                        }
                        lappend expression $token
                    }
                }
            }
            arguments {
                switch -- $token {
                    "(s)" {
                        lappend current "\"[lindex $strings $position]\""
                        incr position
                    }
                    "," {
                        lappend arguments [join $current " "]
                        set current {}
                    }
                    ")" {
                        if {[llength $current] > 0 || [llength $arguments] > 0} {
                            lappend arguments [join $current " "]
                        }
                        set state closed
                    }
                    "(c)" {
                        set layout lines
                    }
                    "(" - ";" - ":" - "(b)" {
                        error irregular
                    }
                    default {
                        if {[string first " " $token] >= 0} {
                            error irregular
                        }
                        if {$buses && [string first \x06 $token] >= 0} {
                            set token [string map {\x06 :} $token]
                        }
                        lappend current $token
                    }
                }
            }
            closed {
                if {$token eq ";"} {
                    lappend items [list complex $name $arguments $layout]
                } elseif {[string index $token 0] eq " "} {
                    lappend items [list group $name $arguments [whole_body $token $strings position $buses]]
                } else {
                    error irregular
                }
                set state start
            }
        }
    }
    if {$state ne "start"} {
        error irregular
    }
    return $items
}

# LINE READER
# Reads a statement, a part of one, or the end of one left open by an earlier line. A simple
# attribute may end at the end of its line without a semicolon, and a group's "{" may stand on
# the next line. A string whose line ends in a backslash goes on over the next line, and is
# read as one token on the line where it closes.
proc ::suture::liberty::parse_lines {path text {cut 0} {lines 0}} {
    variable line_reads
    incr line_reads
    set state [dict create path $path depth 0 stack {} items {} library {} cell {} \
        partial {} partial_line 0 continued 0 comment 0 comment_line 0 lines $lines]
    set number 0
    set pending ""
    set pending_line 0
    foreach line [split $text \n] {
        incr number

        # CONTINUED STRING
        set head ""
        if {$pending ne ""} {
            if {![regexp -indices {\A(?:[^"\\]|\\.)*"} $line where]} {
                if {[string index [string trimright $line] end] eq "\\"} {
                    append pending $line \n
                    continue
                }
                error "$path:$pending_line: string [string trimright [lindex [split $pending \n] 0]] has no closing quote"
            }
            set close [lindex $where 1]
            set head $pending[string range $line 0 $close]
            set line [string range $line [expr {$close + 1}] end]
            set pending ""
        }

        if {[dict get $state comment] || [string first /* $line] >= 0} {
            set line [strip_comment $line state $number]
        }
        set trimmed [string trimright $line]
        set continues [expr {[string index $trimmed end] eq "\\"}]
        if {$continues && ([llength [split $line \"]] % 2 == 0 || [string first "\\\"" $line] >= 0)
                && [set quote [open_string $line]] >= 0} {
            read_tokens state $head[string range $line 0 [expr {$quote - 1}]] $number
            set pending [string range $line $quote end]\n
            set pending_line $number
            continue
        }
        if {$continues} {
            set line [string range $trimmed 0 end-1]
        }
        read_tokens state $head$line $number
        if {$continues} {
            if {[llength [dict get $state partial]] > 0} {
                dict set state continued 1
            }
        } else {
            end_of_line state $number
        }
    }

    # END OF FILE
    if {$pending ne ""} {
        error "$path:$pending_line: string [string trimright [lindex [split $pending \n] 0]] has no closing quote"
    }
    if {[dict get $state comment]} {
        error "$path:[dict get $state comment_line]: comment \"/*\" has no ending"
    }
    end_partial state $number
    if {$cut} {
        while {[dict get $state depth] > 0} {
            close_group state $number
        }
    }
    if {[dict get $state depth] > 0} {
        lassign [lindex [dict get $state stack] end] type arguments - opened
        error "$path:$opened: group $type ([join $arguments {, }]) has no closing \"\}\""
    }
    if {[dict get $state library] eq ""} {
        error "$path:[expr {max($number, 1)}]: end of file where a library group must start"
    }
    return [dict get $state library]
}

# The index of the quote that opens a string left open at the end of the line, or -1
proc ::suture::liberty::open_string {line} {
    set start 0
    while {[set quote [string first \" $line $start]] >= 0} {
        if {![regexp -start $quote -indices {\A"(?:[^"\\]|\\.)*"} $line where]} {
            return $quote
        }
        set start [expr {[lindex $where 1] + 1}]
    }
    return -1
}

proc ::suture::liberty::read_tokens {variable text number} {
    variable token_pattern
    variable range_pattern
    variable name_pattern
    upvar 1 $variable state
    set path [dict get $state path]
    set ranges [expr {[string first \[ $text] >= 0}]
    foreach token [regexp -all -inline [expr {$ranges ? $range_pattern : $token_pattern}] $text] {
        set partial [dict get $state partial]
        set first [string index $token 0]
        if {$first eq "\"" && ![regexp {^"(?:[^"\\]|\\.)*"$} $token]} {
            error "$path:$number: string $token has no closing quote"
        }
        if {$first eq "\\"} {
            error "$path:$number: unexpected \"\\\" before the end of the line"
        }
        if {$ranges && [regexp {^[A-Za-z_][\w.]*\[[\d \t:]*$} $token]} {
            error "$path:$number: bus range \"$token\" has no closing \"\]\""
        }
        if {[regexp {[\x00-\x08\x0b\x0c\x0e-\x1f\x7f]} $token control]} {
            error "$path:$number: unexpected character [format {\x%02x} [scan $control %c]], which Liberty text never holds"
        }
        if {[llength $partial] == 0} {
            switch -- $token {
                ";" { continue }
                "\}" { close_group state $number; continue }
            }
            if {![regexp $name_pattern $token]} {
                error "$path:$number: unexpected \"$token\" where a statement must start"
            }
            dict set state partial [list $token]
            dict set state partial_line $number
            dict set state continued 0
            continue
        }
        set name [lindex $partial 0]
        if {[llength $partial] == 1} {
            switch -- $token {
                ":" - "(" {
                    dict lappend state partial $token
                    continue
                }
            }
            error "$path:$number: unexpected \"$token\" after \"$name\""
        }
        switch -- [lindex $partial 1] {
            ":" {
                switch -- $token {
                    ";" - "\}" {
                        finish_simple state $number
                        if {$token eq "\}"} {
                            close_group state $number
                        }
                    }
                    "\{" - ":" - "," {
                        error "$path:$number: unexpected \"$token\" in the value of \"$name\""
                    }
                    default {
                        if {[llength $partial] > 2 || $token in {( )}} {
                            switch -- [expression_check [lrange [linsert $partial end $token] 2 end]] {
                                second {
                                    error "$path:$number: attribute \"$name\" has a second value \"$token\", or a semicolon is missing"
                                }
                                unexpected {
                                    error "$path:$number: unexpected \"$token\" in the value of \"$name\""
                                }
                            }
                        }
                        dict lappend state partial $token
                    }
                }
            }
            "(" {
                if {[lindex $partial end] ne ")"} {
                    switch -- $token {
                        "\{" - "\}" - ";" - ":" - "(" {
                            error "$path:$number: unexpected \"$token\" in the arguments of \"$name\""
                        }
                        default { dict lappend state partial $token }
                    }
                    continue
                }
                switch -- $token {
                    "\{" {
                        lassign [partial_arguments state] type arguments
                        open_group state $type $arguments [dict get $state partial_line]
                    }
                    ";" {
                        finish_complex state
                    }
                    "\}" {
                        finish_complex state
                        close_group state $number
                    }
                    default {
                        # An attribute without its semicolon, and a new statement after it.
                        finish_complex state
                        if {![regexp $name_pattern $token]} {
                            error "$path:$number: unexpected \"$token\" after the arguments of \"$name\""
                        }
                        dict set state partial [list $token]
                        dict set state partial_line $number
                    }
                }
            }
        }
    }
}

proc ::suture::liberty::end_of_line {variable number} {
    upvar 1 $variable state
    set partial [dict get $state partial]
    if {[lindex $partial 1] eq ":" && [llength $partial] > 2} {
        finish_simple state $number
    }
}

proc ::suture::liberty::finish_simple {variable number} {
    variable function_attributes
    upvar 1 $variable state
    set partial [dict get $state partial]
    set name [lindex $partial 0]
    if {[llength $partial] < 3} {
        error "[dict get $state path]:$number: attribute \"$name\" has no value"
    }
    set value [lindex $partial 2]
    if {[llength $partial] > 3} {
        set tokens [lrange $partial 2 end]
        if {[expression_check $tokens] ne ""} {
            error "[dict get $state path]:$number: attribute \"$name\" ends inside the expression \"[join $tokens { }]\""
        }
        set value [expression_text $tokens]
    }
    if {$name in $function_attributes} {
        if {[catch {check_function_text [string trim $value \"]} message]} {
            set cell [dict get $state cell]
            set where [expr {$cell eq "" ? "library" : "cell $cell"}]
            error "[dict get $state path]:[dict get $state partial_line]: $where: $name $value: $message"
        }
    }
    dict set state partial {}
    add_item state [list simple $name $value]
}

proc ::suture::liberty::partial_arguments {variable} {
    upvar 1 $variable state
    set partial [dict get $state partial]
    set arguments {}
    set current {}
    foreach token [lrange $partial 2 end-1] {
        if {$token eq ","} {
            lappend arguments [join $current " "]
            set current {}
        } else {
            lappend current $token
        }
    }
    if {[llength $current] > 0 || [llength $arguments] > 0} {
        lappend arguments [join $current " "]
    }
    dict set state partial {}
    return [list [lindex $partial 0] $arguments]
}

proc ::suture::liberty::finish_complex {variable} {
    upvar 1 $variable state
    set layout [expr {[dict get $state continued] ? "lines" : "inline"}]
    lassign [partial_arguments state] name arguments
    add_item state [list complex $name $arguments $layout]
}

# A complex attribute left open by the last line is ended by the end of the file; anything else
# there is a truncated file.
proc ::suture::liberty::end_partial {variable number} {
    upvar 1 $variable state
    set partial [dict get $state partial]
    if {[llength $partial] == 0} {
        return
    }
    if {[lindex $partial 1] eq "(" && [lindex $partial end] eq ")"} {
        finish_complex state
        return
    }
    error "[dict get $state path]:[dict get $state partial_line]: the file ends inside \"[join $partial { }]\""
}

# GROUPS
proc ::suture::liberty::open_group {variable type arguments number} {
    upvar 1 $variable state
    if {[dict get $state depth] == 0} {
        if {[dict get $state library] ne ""} {
            error "[dict get $state path]:$number: group $type after the end of the library group"
        }
        if {$type ne "library"} {
            error "[dict get $state path]:$number: the file starts with $type, not a library group"
        }
    }
    if {$type eq "cell"} {
        dict set state cell [string trim [lindex $arguments 0] \"]
    }
    set items [dict get $state items]
    dict set state items {}
    dict lappend state stack [list $type $arguments $items $number]
    dict incr state depth
}

proc ::suture::liberty::close_group {variable number} {
    upvar 1 $variable state
    if {[dict get $state depth] == 0} {
        error "[dict get $state path]:$number: unexpected \"\}\" outside any group"
    }
    set stack [dict get $state stack]
    dict set state stack {}
    lassign [lindex $stack end] type arguments parent opened
    set node [list group $type $arguments [dict get $state items]]
    if {[dict get $state lines]} {
        lappend node $opened
    }
    dict set state stack [lreplace $stack[set stack {}] end end]
    dict set state items $parent
    unset parent
    dict incr state depth -1
    if {$type eq "cell"} {
        dict set state cell {}
    }
    if {[dict get $state depth] == 0} {
        dict set state library $node
    } else {
        dict lappend state items $node
    }
}

proc ::suture::liberty::add_item {variable node} {
    upvar 1 $variable state
    if {[dict get $state depth] == 0} {
        error "[dict get $state path]:[dict get $state partial_line]: attribute [lindex $node 1] before the library group"
    }
    if {[dict get $state lines]} {
        lappend node [dict get $state partial_line]
    }
    dict lappend state items $node
}

# EXPRESSIONS
# A simple attribute may hold an arithmetic expression of numbers and names (0.3 * VDD), which
# is kept as text. The check gives "" for a whole expression, "open" for the start of one, and
# for a token out of place "second" where a second value follows the first and "unexpected"
# otherwise.
proc ::suture::liberty::expression_check {tokens} {
    set depth 0
    set operand 0
    set first 1
    foreach token $tokens {
        if {$token in {+ - * /}} {
            if {!$operand} {
                return unexpected
            }
            set operand 0
        } elseif {$token eq "("} {
            if {$operand} {
                return unexpected
            }
            incr depth
        } elseif {$token eq ")"} {
            if {!$operand || $depth == 0} {
                return unexpected
            }
            incr depth -1
        } elseif {$operand} {
            # A sign or an operator against the operand after it, as in VDD -0.2
            if {![regexp {^[-+*/][\w.]+(?:[-+*/][\w.]+)*$} $token]} {
                return second
            }
        } elseif {[regexp {^[-+]?[\w.]+(?:[-+*/][\w.]+)*$} $token]} {
            set operand 1
        } elseif {$first} {
            return [expr {[llength $tokens] > 1 ? "second" : "unexpected"}]
        } else {
            return unexpected
        }
        set first 0
    }
    if {!$operand || $depth > 0} {
        return open
    }
    return ""
}

proc ::suture::liberty::expression_text {tokens} {
    return [string map {"( " ( " )" )} [join $tokens " "]]
}

# FUNCTION STRINGS
# Parsed once per distinct text.
proc ::suture::liberty::check_function_text {text} {
    variable checked_functions
    if {[info exists checked_functions($text)]} {
        return
    }
    parse_function $text
    set checked_functions($text) 1
}

# COMMENTS
# Blanks every comment of the line, and remembers one that goes on to the next line.
proc ::suture::liberty::strip_comment {line variable number} {
    upvar 1 $variable state
    set kept ""
    while {$line ne ""} {
        if {[dict get $state comment]} {
            set end [string first */ $line]
            if {$end < 0} {
                return $kept
            }
            set line [string range $line $end+2 end]
            dict set state comment 0
            append kept " "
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
        append kept $before
        set line [string range $line $begin+2 end]
        dict set state comment 1
        dict set state comment_line $number
    }
    return $kept
}
