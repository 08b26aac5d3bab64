package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# PROJECT COPY
# Each test runs make in a copy of the parts that make reads, so that nothing here can write to
# the project's own liberty/ or build/.
proc project_copy {name} {
    global root
    set copy [makeDirectory $name]
    foreach part {Makefile bin lib cells corners decks liberty} {
        file copy [file join $root $part] [file join $copy $part]
    }
    return $copy
}

# Runs make in the copy with the environment changed as given (NAME VALUE, or NAME {} to unset),
# and returns the exit status and the output.
proc run_make {copy environment args} {
    set command [list env]
    foreach {name value} $environment {
        if {$value eq ""} {
            lappend command -u $name
        } else {
            lappend command $name=$value
        }
    }
    set status [catch {exec {*}$command make --no-print-directory -C $copy {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc liberty_digest {copy} {
    set digest {}
    foreach path [lsort [glob -nocomplain [file join $copy liberty * *.lib]]] {
        set channel [open $path rb]
        lappend digest [file tail $path] [read $channel]
        close $channel
    }
    return $digest
}

# A built tree: a cell Liberty file in build/ that make lib would copy into liberty/.
proc built_tree {copy} {
    set cells [file join $copy build lib tt cells]
    file mkdir $cells
    set channel [open [file join $cells sky130_fd_sc_hd__dfxtp_1.lib] w]
    puts $channel "library (stale) { }"
    close $channel
}

# KIT AND CORNER
test make-1 {make lib with PDK_ROOT unset stops before any rule and leaves liberty/ untouched} -setup {
    set copy [project_copy make-1]
    built_tree $copy
    set before [liberty_digest $copy]
} -body {
    lassign [run_make $copy {PDK_ROOT {}} lib] code output
    list [expr {$code != 0}] [llength [split [string trim $output] \n]] \
        [string match "*PDK_ROOT is not set*" $output] [expr {[liberty_digest $copy] eq $before}] \
        [file exists [file join $copy build lib tt .lib]] [file exists [file join $copy build progress]]
} -cleanup {
    removeDirectory make-1
} -result {1 1 1 1 0 0}

test make-2 {make lib with PDK_ROOT naming a folder without the kit stops with one line} -setup {
    set copy [project_copy make-2]
    built_tree $copy
    set before [liberty_digest $copy]
    set nokit [makeDirectory make-2-nokit]
} -body {
    lassign [run_make $copy [list PDK_ROOT $nokit] lib] code output
    list [expr {$code != 0}] [llength [split [string trim $output] \n]] \
        [string match "*sky130_fd_sc_hd__tt_025C_1v80.lib not found; PDK_ROOT must name the folder that holds sky130A*" $output] \
        [expr {[liberty_digest $copy] eq $before}]
} -cleanup {
    removeDirectory make-2
    removeDirectory make-2-nokit
} -result {1 1 1 1}

test make-3 {a corner without a corner file stops make library before the merge} -setup {
    set copy [project_copy make-3]
} -body {
    lassign [run_make $copy {} library CORNER=nokit] code output
    list [expr {$code != 0}] [llength [split [string trim $output] \n]] \
        [string match "*corner nokit: corners/nokit.tcl not found*" $output] [string match "*merge*" $output]
} -cleanup {
    removeDirectory make-3
} -result {1 1 1 0}

# RECIPES AND TOOLS
test make-4 {a recipe with an unclosed brace stops make with its file and line, once} -setup {
    set copy [project_copy make-4]
    set recipe [file join $copy cells sky130_fd_sc_hd__dfxtp_1.tcl]
    set channel [open $recipe a]
    puts $channel "define_arc broken -kind delay \{"
    close $channel
    set line [llength [split [string trimright [::tcltest::viewFile $recipe] \n] \n]]
} -body {
    lassign [run_make $copy {} -n sample] code output
    list [expr {$code != 0}] [llength [regexp -all -inline {missing close-brace} $output]] \
        [string match "*cells/sky130_fd_sc_hd__dfxtp_1.tcl:$line: missing close-brace*" $output]
} -cleanup {
    removeDirectory make-4
} -result {1 1 1}

test make-5 {a tool that the goal needs stops make before its first rule} -setup {
    set copy [project_copy make-5]
} -body {
    # PATH keeps only the folders of the tools that make itself runs. Where ngspice shares one
    # of them, the test cannot leave it out, and fails.
    set folders {}
    foreach tool {tclsh make sh env grep nproc} {
        lappend folders [file dirname [auto_execok $tool]]
    }
    set path [join [lsort -unique $folders] :]
    if {[auto_execok ngspice] ne "" && [file dirname [auto_execok ngspice]] in $folders} {
        error "ngspice lies beside tclsh, so this PATH cannot leave it out"
    }
    lassign [run_make $copy [list PATH $path] -n sample] code output
    list [expr {$code != 0}] [string match "*make sample needs ngspice, which is not on PATH*" $output] \
        [file exists [file join $copy build]]
} -cleanup {
    removeDirectory make-5
} -result {1 1 0}

cleanupTests
