package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$argv
file mkdir [configure -tmpdir]

# CHILD OPTIONS
# Each test file runs in its own tclsh with our configuration, as runAllTests would run it.
set child_options {}
foreach option [::tcltest::Configure] {
    if {$option eq "-outfile"} {
        continue
    }
    set value [::tcltest::Configure $option]
    if {$value ne $::tcltest::DefaultValue($option)} {
        lappend child_options $option $value
    }
}

# RUN EACH FILE
# runAllTests counts a file that exits before cleanupTests, with status 0, as passing. We count
# it as failed, and so every file must print its own count line.
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set skipped_because [dict create]
set bad_files {}
set files [lsort [::tcltest::GetMatchingFiles]]
puts "Tests began at [clock format [clock seconds] -gmt 1]"
foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout
    set counted 0
    set status [catch {
        set pipe [open |[list [interpreter] $file {*}$child_options 2>@1] r]
        while {[gets $pipe line] >= 0} {
            if {[regexp {^([^:]+):\tTotal\t([0-9]+)\tPassed\t([0-9]+)\tSkipped\t([0-9]+)\tFailed\t([0-9]+)$} \
                    $line -> - total passed skipped failed]} {
                incr counted
                foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
                    dict incr totals $key $value
                }
                if {$failed > 0} {
                    lappend bad_files "$name ($failed failed)"
                }
            } elseif {[regexp {^\t(\d+)\t(.+)$} $line -> count constraint]} {
                dict incr skipped_because $constraint $count
            } elseif {![string match "Number of tests skipped for each constraint:" $line]} {
                puts $line
            }
        }
        close $pipe
    } message]
    if {$status} {
        puts "Test file error: $message"
        lappend bad_files "$name (exited with an error)"
    } elseif {$counted != 1} {
        puts "Test file error: $name ended without its test counts"
        lappend bad_files "$name (no test counts)"
    }
}

# SUMMARY
puts "\nTests ended at [clock format [clock seconds] -gmt 1]"
puts [format "all.tcl:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" {*}[dict values $totals]]
puts "Test files run: [llength $files]"
if {[dict size $skipped_because] > 0} {
    puts "Number of tests skipped for each constraint:"
    dict for {constraint count} $skipped_because {
        puts "\t$count\t$constraint"
    }
}
if {[llength $bad_files] > 0} {
    puts "\nTest files that failed:"
    foreach entry $bad_files {
        puts "  $entry"
    }
    exit 1
}
exit 0
