package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join [temporaryDirectory] sta_roundtrip]
file delete -force $work
file mkdir $work

# TOOLS
# A tool that is not installed fails the test; it never counts as a pass.
proc tool {name} {
    set command [auto_execok $name]
    if {$command eq {}} {
        error "$name is not on PATH"
    }
    return $command
}

# Runs a command with some variables of the environment set, and restores them after it.
proc exec_with {settings args} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    catch {exec {*}$args 2>@1} output options
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return -options $options $output
}

proc kit_liberty {} {
    return [::suture::pdk_path libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

# MAPPED NETLIST
# The netlist of `make synth` is used while it is newer than its sources, else the test maps
# the counter into its own folder.
proc mapped_netlist {} {
    set netlist [file join $::root build synth counter.v]
    set sources [list [file join $::root synth counter.v] [file join $::root synth map.tcl]]
    if {[file exists $netlist]} {
        set current 1
        foreach source $sources {
            if {[file mtime $source] > [file mtime $netlist]} {
                set current 0
            }
        }
        if {$current} {
            return $netlist
        }
    }
    set netlist [file join $::work counter.v]
    if {![file exists $netlist]} {
        set yosys [tool yosys]
        set settings [dict create LIBERTY [kit_liberty] NETLIST $netlist]
        set log [file join $::work yosys.log]
        if {[catch {exec_with $settings {*}$yosys -q -e {.+} -l $log -c [file join $::root synth map.tcl]} output]} {
            error "yosys failed on synth/map.tcl: $output"
        }
    }
    return $netlist
}

# STA RUNS
# Returns the exit status of sta/report.tcl and its output.
proc report {liberty} {
    set sta [tool sta]
    set settings [dict create LIBERTY $liberty NETLIST [mapped_netlist]]
    set script [file join $::root sta report.tcl]
    set failed [catch {exec_with $settings {*}$sta -no_init -no_splash -exit $script} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sta did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc kit_report {} {
    if {![info exists ::kit_report]} {
        set ::kit_report [report [kit_liberty]]
    }
    return $::kit_report
}

# First max path, up to its slack line.
proc first_path {text} {
    if {![regexp {Startpoint:.*?slack \((?:MET|VIOLATED)\)} $text path]} {
        error "no path in the report"
    }
    return $path
}

# TABLE EDIT
# The worst max path runs from CLK of a dfrtp_1 through a rising Q, with a clock slew of 0.1 ns
# and a Q load near 0.029 pF. These fall between rows 3 and 4 and columns 5 and 6 of the
# cell_rise table, and row 4 column 5 has the largest interpolation weight.
set edit_row 4
set edit_column 5

# Returns the start and end index of one number in the CLK to Q cell_rise values of dfrtp_1.
proc clock_to_q_entry {text row column} {
    set cell [string first {cell ("sky130_fd_sc_hd__dfrtp_1")} $text]
    if {$cell < 0} {
        error "no cell sky130_fd_sc_hd__dfrtp_1"
    }
    set cell_end [string first "\n    cell (" $text [expr {$cell + 1}]]
    set pin [string first {pin ("Q")} $text $cell]
    set timing_type [string first {timing_type : "rising_edge";} $text $pin]
    if {$pin < 0 || $timing_type < 0 || $timing_type > $cell_end} {
        error "dfrtp_1 has no rising_edge timing on Q"
    }
    set timing [string last "timing ()" $text $timing_type]
    set table [string first "cell_rise (" $text $timing]
    if {$table < 0 || $table > $timing_type} {
        error "the rising_edge timing of dfrtp_1 Q has no cell_rise"
    }
    set values [string first "values(" $text $table]
    set values_end [string first ");" $text $values]
    set rows [regexp -all -inline -indices {"[^"]*"} [string range $text $values $values_end]]
    if {[llength $rows] != 7} {
        error "dfrtp_1 Q cell_rise has [llength $rows] rows, not 7"
    }
    lassign [lindex $rows [expr {$row - 1}]] row_start row_end
    set offset [expr {$values + $row_start}]
    set numbers [regexp -all -inline -indices {[-+0-9.eE]+} [string range $text $offset [expr {$values + $row_end}]]]
    if {[llength $numbers] != 7} {
        error "row $row of dfrtp_1 Q cell_rise has [llength $numbers] values, not 7"
    }
    lassign [lindex $numbers [expr {$column - 1}]] start end
    return [list [expr {$offset + $start}] [expr {$offset + $end}]]
}

# Writes the kit file with the one entry scaled, and returns the new path and both numbers.
proc scaled_copy {factor} {
    set text [::suture::read_text [kit_liberty] "kit Liberty"]
    lassign [clock_to_q_entry $text $::edit_row $::edit_column] start end
    set old [string range $text $start $end]
    set new [format %.10f [expr {$old * $factor}]]
    set path [file join $::work scaled_[string map {. _} $factor].lib]
    ::suture::write_text $path [string replace $text $start $end $new]
    return [list $path $old $new]
}

proc changed_lines {first second} {
    set old [split [::suture::read_text $first Liberty] \n]
    set new [split [::suture::read_text $second Liberty] \n]
    if {[llength $old] != [llength $new]} {
        return "line counts [llength $old] and [llength $new]"
    }
    set changed 0
    foreach a $old b $new {
        if {$a ne $b} {
            incr changed
        }
    }
    return $changed
}

# WORST PATH
test sta-1 {the kit report's worst max path starts at a dfrtp_1 whose Q rises} -body {
    lassign [kit_report] status text
    set path [first_path $text]
    list $status \
        [regexp {Startpoint: (\S+) \(rising edge-triggered flip-flop} $path -> flop] \
        [regexp "\\^ $flop/Q \\(sky130_fd_sc_hd__dfrtp_1\\)" $path]
} -result {0 1 1}

test sta-2 {the edited entry is the kit's value and the copy differs from the kit in one line} -body {
    lassign [scaled_copy 1.01] path old new
    list $old $new [changed_lines [kit_liberty] $path]
} -result {0.4820307000 0.4868510070 1}

# COMPARISON
test sta-3 {two runs on the kit file give the same text} -body {
    lassign [kit_report] first_status first
    lassign [report [kit_liberty]] second_status second
    list $first_status $second_status [expr {$first eq $second}]
} -result {0 0 1}

test sta-4 {a 1% change up or down in that entry changes the text of the first max path} -body {
    lassign [kit_report] kit_status kit_text
    set outcome [list $kit_status]
    foreach factor {1.01 0.99} {
        lassign [scaled_copy $factor] path
        lassign [report $path] status text
        lappend outcome $factor $status [expr {[first_path $kit_text] eq [first_path $text]}]
    }
    return $outcome
} -result {0 1.01 0 0 0.99 0 0}

# BAD LIBERTY
test sta-5 {a missing Liberty file fails, naming the file} -body {
    set path [file join $::work nokit_tt.lib]
    lassign [report $path] status text
    list [expr {$status != 0}] [string match "*cannot read $path*" $text]
} -result {1 1}

test sta-6 {a Liberty file cut off inside dfrtp_1 fails} -body {
    set text [::suture::read_text [kit_liberty] "kit Liberty"]
    lassign [clock_to_q_entry $text $::edit_row $::edit_column] start
    set path [file join $::work truncated.lib]
    ::suture::write_text $path [string range $text 0 $start]
    lassign [report $path] status text
    list [expr {$status != 0}] [string match "*read_liberty $path*" $text]
} -result {1 1}

test sta-7 {an unset LIBERTY fails} -body {
    lassign [report {}] status text
    list [expr {$status != 0}] [string match "*LIBERTY must name*" $text]
} -result {1 1}

cleanupTests
