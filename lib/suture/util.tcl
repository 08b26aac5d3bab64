namespace eval ::suture {
    variable pdk sky130A
}

# KIT PATHS
proc ::suture::pdk_path {args} {
    variable pdk
    return [kit_root_path $pdk {*}$args]
}

# Some kits lie beside sky130A rather than under its libs.ref.
proc ::suture::kit_root_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file normalize [file join $::env(PDK_ROOT) {*}$args]]
}

# ENGINEERING NUMBERS
proc ::suture::si_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?([a-z]*)\s*$} $text -> number prefix unit]} {
        error "not a number: \"$text\""
    }
    if {$prefix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $prefix]]}]
}

# WHOLE FILES
proc ::suture::read_text {path what} {
    if {![file readable $path]} {
        error "$path: $what not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DICT FILES
proc ::suture::read_dict_file {path} {
    set text [read_text $path file]
    if {[catch {dict size $text}]} {
        error "$path: not a Tcl dict"
    }
    return $text
}

# OUTPUT FILES
# A folder would swallow the renamed temporary file, and a read-only file would be replaced
# by a writable one, so both are refused before anything is written. The mode bits are read
# as well, because root may write any file.
proc ::suture::check_output {path} {
    if {[file isdirectory $path]} {
        error "$path: not written, it is a folder"
    }
    if {[file exists $path] && (![file writable $path]
            || ([scan [file attributes $path -permissions] %o] & 0o222) == 0)} {
        error "$path: not written, the file is read-only"
    }
}

# Text is written as bytes (iso8859-1), as the Liberty reader takes it, and through gzip for a
# .gz path. It goes through a temporary name so that a failed write never leaves a partial
# file behind.
proc ::suture::write_text {path text} {
    check_output $path
    if {![string is ascii $text] && [regexp {[^\x00-\xff]} $text character]} {
        error [format "%s: not written, character U+%04X is not one byte" $path [scan $character %c]]
    }
    file mkdir [file dirname $path]
    set temporary $path.partial
    set created 0
    set open 0
    try {
        set channel [open $temporary w]
        set created 1
        set open 1
        if {[string match *.gz $path]} {
            zlib push gzip $channel
        }
        fconfigure $channel -encoding iso8859-1
        puts -nonewline $channel $text
        set open 0
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        if {$open} {
            catch {close $channel}
        }
        if {$created} {
            file delete $temporary
        }
        lassign [dict get $options -errorcode] kind - reason
        if {$kind eq "POSIX"} {
            set message $reason
        }
        error "$path: not written, $message"
    }
}

proc ::suture::write_dict_file {path data} {
    set lines {}
    dict for {key value} $data {
        lappend lines [list $key $value]
    }
    write_text $path [join $lines \n]\n
}

# RECIPE FILES
# Cell recipes and corners are Tcl files run in a safe interpreter that sees only the given
# commands, each an alias of a command of ours. The text runs under eval inside that interpreter,
# because only there does the error trace carry the line of the failing command.
proc ::suture::source_recipe {path aliases} {
    set text [read_text $path recipe]
    set interpreter [interp create -safe]
    try {
        dict for {name target} $aliases {
            interp alias $interpreter $name {} $target
        }
        interp alias $interpreter si {} ::suture::si_value
        if {[$interpreter eval [list ::catch [list ::eval $text] ::message ::options]]} {
            set message [$interpreter eval {set ::message}]
            set trace [dict get [$interpreter eval {set ::options}] -errorinfo]
            error "$path[recipe_line $trace]: $message"
        }
    } finally {
        interp delete $interpreter
    }
}

# The outermost eval frame of the trace holds the line of the top-level command, which is also
# where an unclosed brace or quote begins.
proc ::suture::recipe_line {trace} {
    set lines [regexp -all -inline {\("eval" body line (\d+)\)} $trace]
    if {[llength $lines] == 0} {
        return ""
    }
    return :[lindex $lines end]
}
