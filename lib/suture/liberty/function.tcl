namespace eval ::suture::liberty {
    variable function_operators "!'&*|+^()"
    variable function_name_start abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ_
    variable function_name_rest abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ_0123456789
    variable function_digits 0123456789
}

# TOKENS
# Each token is {kind text position}, the position 1-based. The list ends with an end token
# placed one past the last character.
proc ::suture::liberty::function_tokens {text} {
    variable function_operators
    variable function_name_start
    variable function_name_rest
    variable function_digits

    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set character [string index $text $index]
        set position [expr {$index + 1}]

        if {[string is space $character]} {
            incr index
            continue
        }

        if {[string first $character $function_operators] >= 0} {
            lappend tokens [list operator $character $position]
            incr index
            continue
        }

        # names and constants
        set letter [expr {[string first $character $function_name_start] >= 0}]
        if {$letter || [string first $character $function_digits] >= 0} {
            set last $index
            while {$last + 1 < $length
                    && [string first [string index $text $last+1] $function_name_rest] >= 0} {
                incr last
            }
            set word [string range $text $index $last]
            set index [expr {$last + 1}]
            if {!$letter} {
                if {$word ni {0 1}} {
                    function_error "bad constant \"$word\" at character $position" $text
                }
                lappend tokens [list constant $word $position]
                continue
            }
            if {[string index $text $index] eq "\["} {
                append word [function_subscript $text $index]
                set index [expr {$position - 1 + [string length $word]}]
            }
            lappend tokens [list name $word $position]
            continue
        }

        if {[string is print $character] && [string is ascii $character]} {
            function_error "unknown operator \"$character\" at character $position" $text
        }
        set code [format %04x [scan $character %c]]
        function_error "bad character \"\\u$code\" at character $position" $text
    }
    lappend tokens [list end "" [expr {$length + 1}]]
    return $tokens
}

# The bus subscript of a name, [N] or [N:M], starting at index.
proc ::suture::liberty::function_subscript {text index} {
    set position [expr {$index + 1}]
    set close [string first "\]" $text $index]
    if {$close < 0} {
        set rest [string range $text $index end]
        function_error "unterminated bus subscript \"$rest\" at character $position" $text
    }
    set subscript [string range $text $index $close]
    set bits [split [string range $subscript 1 end-1] :]
    if {[llength $bits] > 2} {
        function_error "bad bus subscript \"$subscript\" at character $position" $text
    }
    foreach bit $bits {
        if {![string is digit -strict $bit] || ![string is ascii $bit]} {
            function_error "bad bus subscript \"$subscript\" at character $position" $text
        }
    }
    return $subscript
}

proc ::suture::liberty::function_error {message text} {
    return -code error -errorcode {SUTURE FUNCTION} "$message of \"$text\""
}

# PARSER
# Recursive descent over the token list. Precedence from loosest to tightest is OR, AND,
# XOR, inversion, and juxtaposed operands are ANDed.
proc ::suture::liberty::parse_function {text} {
    if {[string trim $text] eq ""} {
        return -code error -errorcode {SUTURE FUNCTION} "empty function string"
    }
    set parse(text) $text
    set parse(tokens) [function_tokens $text]
    set parse(next) 0

    set tree [function_or parse]
    lassign [lindex $parse(tokens) $parse(next)] kind symbol position
    if {$kind ne "end"} {
        # Only ")" can stop the OR level before the end.
        function_error "unexpected \"$symbol\" at character $position" $text
    }
    return $tree
}

proc ::suture::liberty::function_or {state} {
    upvar 1 $state parse
    set tree [function_and parse]
    while {[lindex $parse(tokens) $parse(next) 1] in {| +}} {
        incr parse(next)
        set tree [list or $tree [function_and parse]]
    }
    return $tree
}

proc ::suture::liberty::function_and {state} {
    upvar 1 $state parse
    set tree [function_xor parse]
    while 1 {
        lassign [lindex $parse(tokens) $parse(next)] kind symbol
        if {$symbol in {& *} && $kind eq "operator"} {
            incr parse(next)
        } elseif {$kind ni {name constant} && $symbol ni {( !}} {
            return $tree
        }
        set tree [list and $tree [function_xor parse]]
    }
}

proc ::suture::liberty::function_xor {state} {
    upvar 1 $state parse
    set tree [function_unary parse]
    while {[lindex $parse(tokens) $parse(next) 1] eq "^"} {
        incr parse(next)
        set tree [list xor $tree [function_unary parse]]
    }
    return $tree
}

proc ::suture::liberty::function_unary {state} {
    upvar 1 $state parse
    lassign [lindex $parse(tokens) $parse(next)] kind symbol position

    if {$kind eq "operator" && $symbol eq "!"} {
        incr parse(next)
        return [list not [function_unary parse]]
    }

    switch -- $kind {
        name {
            incr parse(next)
            set tree [list var $symbol]
        }
        constant {
            incr parse(next)
            set tree [list const $symbol]
        }
        default {
            if {$symbol ne "("} {
                function_missing parse
            }
            incr parse(next)
            set tree [function_or parse]
            lassign [lindex $parse(tokens) $parse(next)] kind symbol
            if {$kind eq "end"} {
                function_error "missing \")\" at the end" $parse(text)
            }
            incr parse(next)
        }
    }

    while {[lindex $parse(tokens) $parse(next) 1] eq "'"} {
        incr parse(next)
        set tree [list not $tree]
    }
    return $tree
}

# An operand was due at the current token. The message names the operator before it, or the
# current token when the string starts without an operand.
proc ::suture::liberty::function_missing {state} {
    upvar 1 $state parse
    if {$parse(next) == 0} {
        lassign [lindex $parse(tokens) 0] kind symbol position
        function_error "operand expected before \"$symbol\" at character $position" $parse(text)
    }
    lassign [lindex $parse(tokens) $parse(next)-1] kind symbol position
    function_error "operand expected after \"$symbol\" at character $position" $parse(text)
}

# TREES
proc ::suture::liberty::function_variables {tree} {
    set names {}
    set pending [list $tree]
    while {[llength $pending]} {
        set node [lindex $pending end]
        set pending [lrange $pending 0 end-1]
        switch -- [lindex $node 0] {
            var { lappend names [lindex $node 1] }
            const {}
            not { lappend pending [lindex $node 1] }
            and - or - xor { lappend pending [lindex $node 1] [lindex $node 2] }
            default { error "bad function node \"$node\"" }
        }
    }
    return [lsort -dictionary -unique $names]
}

proc ::suture::liberty::evaluate_function {tree values} {
    lassign $tree type first second
    switch -- $type {
        var {
            if {![dict exists $values $first]} {
                error "function variable \"$first\" has no value"
            }
            set value [dict get $values $first]
            if {$value ni {0 1}} {
                error "function variable \"$first\" has value \"$value\", not 0 or 1"
            }
            return $value
        }
        const { return $first }
        not { return [expr {![evaluate_function $first $values]}] }
        and {
            return [expr {[evaluate_function $first $values] & [evaluate_function $second $values]}]
        }
        or {
            return [expr {[evaluate_function $first $values] | [evaluate_function $second $values]}]
        }
        xor {
            return [expr {[evaluate_function $first $values] ^ [evaluate_function $second $values]}]
        }
        default { error "bad function node \"$tree\"" }
    }
}

proc ::suture::liberty::function_text {tree} {
    lassign $tree type first second
    switch -- $type {
        var - const { return $first }
        not { return "![function_text $first]" }
        and { return "([function_text $first]&[function_text $second])" }
        or { return "([function_text $first]|[function_text $second])" }
        xor { return "([function_text $first]^[function_text $second])" }
        default { error "bad function node \"$tree\"" }
    }
}
