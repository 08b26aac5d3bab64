lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set root [file dirname [file dirname [file normalize [info script]]]]
set cellname sky130_fd_sc_hd__dfxtp_1
set job setup_rising_D_rise
set work [file join $root build bench]
set report [file join $root reports benchmark.md]
set memory_limit 1e9

if {![file executable /usr/bin/time]} {
    puts stderr "bench: /usr/bin/time not found; install the time package"
    exit 1
}
set ::suture::spice::ngspice [file join $root bench timed_ngspice]

# RUNS
proc time_report {folder} {
    set path [file join $folder time.txt]
    if {![file readable $path]} {
        error "$path: no report from /usr/bin/time"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {Maximum resident set size \(kbytes\): (\d+)$} $text -> peak]} {
        error "$path: no maximum resident set size"
    }
    return [expr {$peak * 1024}]
}

proc sweep {name slew offsets} {
    set cell [::suture::recipe::load [::suture::recipe::path $::root $::cellname]]
    set corner [::suture::corner::load $::root tt]
    lassign [::suture::recipe::job_arc $cell $::job] arcname edge
    set arc [dict merge [dict get $cell arcs $arcname] [list name $arcname]]
    set netlist [::suture::char::netlist_path $::root $::cellname]
    if {![file readable $netlist]} {
        error "$netlist: extracted netlist not found; run make netlist first"
    }
    set text [::suture::spice::constraint_deck $::root $cell $arc $edge $corner $netlist \
        index_1 [list $slew] index_2 [list $slew] offsets $offsets]
    set folder [file join $::work $name]
    set start [clock milliseconds]
    set log [::suture::spice::run_deck $folder $text]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set point [dict get [::suture::spice::read_constraint_log $log] {0 0}]
    set count [llength [dict get $point iterations]]
    if {$count != [llength $offsets]} {
        error "$log: $count transients for [llength $offsets] offsets"
    }
    return [dict create seconds $seconds peak [time_report $folder] transients $count \
        half_ps [dict get $point half_ps] log $log]
}

proc offsets {first step count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$first + $k * $step}]
    }
    return $values
}

# MEMORY
# One hundred transients in one job, each followed by destroy all.
set memory [sweep memory 1e-11 [offsets -200e-12 5e-12 100]]

# TRANSIENT TIME
# The model load and the settling run are common to both decks, so the difference of their
# wall times over the ten extra transients is the time of one transient.
set one [sweep time_1 1.5e-9 [offsets 0 100e-12 1]]
set eleven [sweep time_11 1.5e-9 [offsets 0 100e-12 11]]
set transient [expr {([dict get $eleven seconds] - [dict get $one seconds]) / 10.0}]
set half [expr {[dict get $eleven half_ps] * 1e-12}]
set ramp [expr {1.5e-9 * [::suture::spice::ramp_factor [dict get [::suture::corner::load $root tt] header]]}]
set length [expr {$ramp + 10e-12 + 8 * $half}]

# REPORT
set peak_mb [expr {[dict get $memory peak] / 1e6}]
set date [exec date -u "+%Y-%m-%d %H:%M UTC"]
set load [lindex [split [exec cat /proc/loadavg]] 0]
set cores [exec nproc]
puts [format "peak memory, 100 transients at (10 ps, 10 ps): %.1f MB (limit 1000 MB)" $peak_mb]
puts [format "one four-edge transient at (1.5 ns, 1.5 ns): %.2f s for %.1f ns of transient, half period %.2f ns" \
    $transient [expr {$length * 1e9}] [expr {$half * 1e9}]]

set lines [list \
    "# Benchmark of the constraint deck" \
    "" \
    "We measure two figures of the budget table, the memory of DR13 and the transient time of DR9 in doc/design_review.rst, on the dfxtp_1 setup rise deck at tt. `make bench` runs bench/run.tcl, and the figures below come from its run of $date on a machine with $cores cores and a one-minute load average of $load at the end of the run." \
    "" \
    "## Results" \
    "" \
    "| figure | deck | measured | budget |" \
    "|---|---|---|---|" \
    [format "| peak memory of one ngspice job | 100 offsets at (10 ps, 10 ps) in sweep mode, with the settling run | %.1f MB | under 1 GB (DR13) |" $peak_mb] \
    [format "| wall time of one four-edge transient | (1.5 ns, 1.5 ns), half period %.2f ns, %.1f ns of transient | %.2f s | 0.3 to 0.9 s in the budget table (DR9) |" \
        [expr {$half * 1e9}] [expr {$length * 1e9}] $transient] \
    "" \
    [format "The transient at the largest slews is %.1f ns long against the 27 ns that DR9 assumed, because its half period holds a %.1f ns clock ramp, two data ramps and the settling margin. It runs at %.1f ms per ns of transient against the 33.6 ms per ns of the budget basis." \
        [expr {$length * 1e9}] [expr {$ramp * 1e9}] [expr {$transient / ($length * 1e9) * 1e3}]] \
    "" \
    "## Method" \
    "" \
    "- Peak memory is the maximum resident set size that GNU time reports for the ngspice process of the whole job." \
    "- The transient time is the wall time of a sweep deck of eleven offsets less that of a deck of one offset at the same point, divided by ten. The model load and the settling run cancel in the difference." \
    "- The half period is the one the deck chose from its settling run, and the transient runs to the fifth active edge, eight half periods after the first." \
    [format "- The memory deck took %.1f s for %d transients, the one-offset deck %.1f s and the eleven-offset deck %.1f s." \
        [dict get $memory seconds] [dict get $memory transients] [dict get $one seconds] [dict get $eleven seconds]] \
    ""]
file mkdir [file dirname $report]
set channel [open $report w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "wrote $report"

if {[dict get $memory peak] >= $memory_limit} {
    puts stderr [format "bench: peak memory %.1f MB is over the 1 GB limit" $peak_mb]
    exit 1
}
