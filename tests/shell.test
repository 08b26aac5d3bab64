package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set shell [file join [file dirname $here] bin suture]
set work [file join [temporaryDirectory] shell]
file delete -force $work
file mkdir $work

# Runs the shell in its own process and returns its exit code, stdout and stderr.
proc shell {args} {
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::shell {*}$args 2> $errors} out options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $out
        }
        set code $status
        regsub {\n?child process exited abnormally$} $out {} out
    }
    set channel [open $errors r]
    set err [string trimright [read $channel] \n]
    close $channel
    return [dict create code $code out $out err $err]
}

proc mentions_internals {text} {
    return [expr {[string match *::suture* $text] || [string match *root* $text]}]
}

# HELP
test shell-1 {help lists every command with its summary} -body {
    set run [shell help]
    set listed {}
    foreach line [split [dict get $run out] \n] {
        if {[regexp {^  (\S+) +(.*)$} $line -> name summary]} {
            dict set listed $name $summary
        }
    }
    set missing {}
    foreach name [::suture::commands::names] {
        if {![dict exists $listed $name]
            || [dict get $listed $name] ne [dict get $::suture::help::commands $name summary]} {
            lappend missing $name
        }
    }
    list [dict get $run code] $missing [dict get $run err]
} -result {0 {} {}}

test shell-2 {help of one command gives its usage and summary} -body {
    set run [shell help extract]
    list [dict get $run code] [split [dict get $run out] \n]
} -result {0 {{usage: suture extract CELL ?-stress cdl|none? ?-output PATH?} {netlist of the cell's layout extracted by Magic, with the CDL's stress values unless -stress none}}}

test shell-3 {help of an unknown command fails} -body {
    set run [shell help nosuch]
    list [dict get $run code] [dict get $run out] [dict get $run err]
} -result {2 {} {suture: no command "nosuch"; run "suture help" for the commands}}

test shell-4 {the shell alone gives the short usage and points to help} -body {
    set run [shell]
    list [dict get $run code] [lindex [split [dict get $run err] \n] 0] [lindex [split [dict get $run err] \n] end]
} -result {2 {usage: suture SCRIPT.tcl ?ARG ...?} {run "suture help" for the commands}}

test shell-5 {an unknown command fails and points to help} -body {
    set run [shell nosuch]
    list [dict get $run code] [dict get $run err]
} -result {2 {suture: unknown command "nosuch"; run "suture help" for the commands}}

test shell-6 {a missing script fails} -body {
    set run [shell nosuch.tcl]
    list [dict get $run code] [dict get $run err]
} -result {2 {suture: nosuch.tcl: script not found}}

# ARGUMENT COUNT
test shell-7 {extract without a cell gives its usage, not the proc's} -body {
    set run [shell extract]
    list [dict get $run code] [dict get $run out] [dict get $run err] \
        [mentions_internals [dict get $run out][dict get $run err]]
} -result {2 {} {usage: suture extract CELL ?-stress cdl|none? ?-output PATH?} 0}

test shell-8 {too many arguments to a command of fixed count give its usage} -body {
    set run [shell library_name tt extra]
    list [dict get $run code] [dict get $run out] [dict get $run err] \
        [mentions_internals [dict get $run out][dict get $run err]]
} -result {2 {} {usage: suture library_name CORNER} 0}

test shell-9 {a command of the right count that fails gives its own message} -body {
    set outfile [file join $work merged.lib]
    set run [shell merge_library $outfile]
    list [dict get $run code] [dict get $run err] [file exists $outfile]
} -result {1 {suture: merge_library: no Liberty file given} 0}

test shell-10 {an option error of a command stays as the command gives it, and exits as a usage error} -body {
    set run [shell extract sky130_fd_sc_hd__dfxtp_1 -colour red]
    list [dict get $run code] [dict get $run err]
} -result {2 {suture: extract: unknown option "-colour"; expected -stress, -output}}

test shell-11 {an argument with a default value may be left out} -setup {
    proc ::suture::commands::probe {root first {second {}} {third {}}} {}
} -body {
    lmap words {{} a {a b} {a b c} {a b c d}} {::suture::help::fits probe $words}
} -cleanup {
    rename ::suture::commands::probe {}
} -result {0 1 1 1 0}

# COMMAND TABLE
test shell-12 {every command has an entry in the table} -body {
    lmap name [lsort [::suture::commands::names]] {
        expr {[dict exists $::suture::help::commands $name] ? [continue] : $name}
    }
} -result {}

test shell-13 {every entry of the table names a command} -body {
    lmap name [dict keys $::suture::help::commands] {
        expr {$name in [::suture::commands::names] ? [continue] : $name}
    }
} -result {}

test shell-14 {a command of fixed count has as many words in its usage as arguments} -body {
    set wrong {}
    foreach name [::suture::commands::names] {
        set formals [lrange [info args ::suture::commands::$name] 1 end]
        if {"args" ni $formals
            && [regexp -all {\S+} [dict get $::suture::help::commands $name usage]] != [llength $formals]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test shell-15 {no usage or summary shows the root argument} -body {
    lmap name [dict keys $::suture::help::commands] {
        expr {[mentions_internals [::suture::help::describe $name]] ? $name : [continue]}
    }
} -result {}

file delete -force $work
cleanupTests
