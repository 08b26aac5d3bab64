package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sweep]
set work [file join [temporaryDirectory] sweep]
file delete -force $work
file mkdir $work
unset -nocomplain ::env(SUTURE_PROGRESS)

set cellname sky130_fd_sc_hd__dfxtp_1
set library_name [::suture::commands::library_name $root tt]
set corner [::suture::corner::load $root tt]
set progress [open [file join $work progress.txt] w]
set ::suture::progress::channel $progress

# SCRATCH ROOTS
# A project root with the planted library, the record of this folder and an empty netlist,
# which is never simulated because the decks go to the canned runner below.
proc scratch {name {parts {library record netlist}}} {
    set scratch [file join $::work $name]
    file delete -force $scratch
    file mkdir $scratch
    foreach folder {cells corners decks} {
        file link -symbolic [file join $scratch $folder] [file join $::root $folder]
    }
    if {"library" in $parts} {
        file mkdir [file join $scratch build lib tt refined]
        file copy [file join $::cases planted.lib] [file join $scratch build lib tt refined $::library_name.lib]
    }
    if {"record" in $parts} {
        file mkdir [file join $scratch liberty tt refinement]
        file copy [file join $::cases record.tcl] [file join $scratch liberty tt refinement $::cellname.tcl]
    }
    if {"netlist" in $parts} {
        file mkdir [file join $scratch build netlist]
        close [open [file join $scratch build netlist $::cellname.spice] w]
    }
    return $scratch
}

proc point {timing_type table cell} {
    return $::cellname/D/CLK/$timing_type/$table/$cell
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# CANNED RUNNER
# Writes the deck and takes the log of the window from this folder instead of running ngspice.
proc canned_run {folder text} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $folder deck.log]
    file copy -force [file join $::cases [dict get $::canned_logs [file tail $folder]]] $log
    return $log
}

proc with_logs {coarse fine script} {
    set ::canned_logs [dict create coarse $coarse fine $fine]
    set saved $::suture::sweep::runner
    set ::suture::sweep::runner canned_run
    try {
        uplevel 1 $script
    } finally {
        set ::suture::sweep::runner $saved
    }
}

# PWL READING
proc evaluate {expression values} {
    set substituted [regsub -all {\m[A-Za-z_]\w*} $expression {[dict get $values &]}]
    return [expr [subst $substituted]]
}

proc pwl_points {text values} {
    if {![regexp {Vconstrained \S+ 0 pwl\(([^)]*)\)} $text -> body]} {
        error "no data source in the text"
    }
    set points {}
    foreach token [regexp -all -inline {'[^']*'|[^\s+']+} [string map {\n+ " "} $body]] {
        lappend points [evaluate [string trim $token '] $values]
    }
    return $points
}

# The deck's parameters for one slew, half period and offset.
proc deck_values {slew half offset} {
    set ramp [expr {$slew * [::suture::spice::ramp_factor [dict get $::corner header]]}]
    return [dict create ramp_related $ramp ramp_constrained $ramp half $half offset $offset \
        t1 [expr {$ramp / 2 + $ramp + 10e-12}] period [expr {2 * $half}] quarter [expr {$half / 2}]]
}

# Times in order, first and last level, number of edges and the centre of the last edge.
proc waveform {points} {
    set increasing 1
    set previous -1
    set edges 0
    foreach {time value} $points {
        if {$time <= $previous} {
            set increasing 0
        }
        set previous $time
    }
    foreach {- value} [lrange $points 0 end-2] {- next} [lrange $points 2 end] {
        if {$value != $next} {
            incr edges
        }
    }
    set centre [expr {([lindex $points end-3] + [lindex $points end-1]) / 2.0}]
    return [list $increasing [lindex $points 1] [lindex $points end] $edges $centre]
}

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

# OWN MAPPING
test sweep-1 {setup_rising rise_constraint is a rising data edge and a rising output} -body {
    set stimulus [::suture::sweep::stimulus setup_rising rise_constraint 1.8]
    dict with stimulus {}
    list $edge $direction $test_sign
} -result {rise 1 1}

test sweep-2 {setup_rising fall_constraint is a falling data edge and a falling output} -body {
    set stimulus [::suture::sweep::stimulus setup_rising fall_constraint 1.8]
    dict with stimulus {}
    list $edge $direction $test_sign
} -result {fall -1 1}

test sweep-3 {hold_rising rise_constraint is a rising data edge while the output falls to the captured 0} -body {
    set stimulus [::suture::sweep::stimulus hold_rising rise_constraint 1.8]
    dict with stimulus {}
    list $edge $direction $test_sign
} -result {rise -1 -1}

test sweep-4 {hold_rising fall_constraint is a falling data edge while the output rises} -body {
    set stimulus [::suture::sweep::stimulus hold_rising fall_constraint 1.8]
    dict with stimulus {}
    list $edge $direction $test_sign
} -result {fall 1 -1}

test sweep-5 {a table name the sweep does not know fails} -body {
    failure {::suture::sweep::stimulus setup_rising rise_transition 1.8}
} -result {1 {the sweep has no stimulus for table rise_transition of setup_rising}}

test sweep-6 {a timing_type the sweep does not know fails} -body {
    failure {::suture::sweep::stimulus recovery_rising rise_constraint 1.8}
} -result {1 {the sweep has no stimulus for timing_type recovery_rising}}

# DATA WAVEFORM
# At the shortest half period of a 70.7 ps slew (360 ps) and at the deck's own choice there
# (880 ps), with the extreme offsets of a window. Setup data flips twice before its test edge,
# hold data three times; the test edge is centred at t4 - offset for setup and t4 + offset for hold.
test sweep-7 {the data sources keep their PWL times in order and end at the level of their edge} -body {
    set report {}
    foreach {timing_type table} {setup_rising rise_constraint setup_rising fall_constraint
            hold_rising rise_constraint hold_rising fall_constraint} {
        set sign [expr {$timing_type eq "setup_rising" ? -1 : 1}]
        set text [dict get [::suture::sweep::stimulus $timing_type $table 1.8] data_source]
        set rows {}
        foreach half {360e-12 880e-12} {
            foreach offset {-150e-12 250e-12} {
                set values [deck_values 70.7107e-12 $half $offset]
                lassign [waveform [pwl_points $text $values]] increasing first last edges centre
                set t4 [expr {[dict get $values t1] + 3 * [dict get $values period]}]
                lappend rows [list $increasing $first $last $edges [near $centre [expr {$t4 + $sign * $offset}]]]
            }
        }
        lappend report [lsort -unique $rows]
    }
    set report
} -result {{{1 0.0 1.8 3 1}} {{1 1.8 0.0 3 1}} {{1 1.8 1.8 4 1}} {{1 0.0 0.0 4 1}}}

# CENTRES
test sweep-8 {the centre of a cell is geometric} -body {
    near [::suture::sweep::centre {1e-11 5e-10 1.5e-9} 0 {}] [expr {sqrt(1e-11 * 5e-10)}] 1e-22
} -result 1

test sweep-9 {a centre 0.9e-5 from a seen line moves to the centre of the part below the line} -body {
    set line [expr {sqrt(1e-11 * 5e-10) * (1 + 0.9e-5)}]
    near [::suture::sweep::centre {1e-11 5e-10 1.5e-9} 0 [list $line]] [expr {sqrt(1e-11 * $line)}] 1e-22
} -result 1

test sweep-10 {a centre 1.1e-5 from a seen line stays} -body {
    set line [expr {sqrt(1e-11 * 5e-10) * (1 + 1.1e-5)}]
    near [::suture::sweep::centre {1e-11 5e-10 1.5e-9} 0 [list $line]] [expr {sqrt(1e-11 * 5e-10)}] 1e-22
} -result 1

# record.tcl puts seen lines at 866.025 ps and at 658.037 ps on index_1 of setup fall, so the
# centre of the last cell moves twice; its line at 200 ps on index_2 is not near the centre.
test sweep-11 {a centre that lands on a second seen line moves again} -body {
    set located [::suture::sweep::locate [scratch sweep-11] tt [point setup_rising fall_constraint 1_1]]
    list [near [dict get $located x] [expr {sqrt(5e-10 * 6.580370e-10)}] 1e-22] \
        [near [dict get $located y] [expr {sqrt(5e-10 * 1.5e-9)}] 1e-22]
} -result {1 1}

# Hold rise has index_1 (10, 500, 1500) ps and index_2 (20, 400, 1600) ps. Its last cell has its
# centre at x = sqrt(500 * 1500) = 866.025 ps and y = sqrt(400 * 1600) = 800 ps, so
# dx = (866.025 - 500) / 1000 = 0.366025 and dy = (800 - 400) / 1200 = 1/3, and
# V = 0.422650 * -64.5 + 0.244017 * -30.1 + 0.211325 * -131.1 + 0.122008 * -97.1 = -74.158 ps.
test sweep-12 {the last cell is interpolated in the last interval of both axes} -body {
    set located [::suture::sweep::locate [scratch sweep-12] tt [point hold_rising rise_constraint 1_1]]
    list [format %.3f [expr {[dict get $located x] * 1e12}]] [format %.3f [expr {[dict get $located y] * 1e12}]] \
        [format %.3f [expr {[dict get $located value] * 1e12}]]
} -result {866.025 800.000 -74.158}

# The first cell of hold rise has its centre at x = sqrt(10 * 500) = 70.711 ps and
# y = sqrt(20 * 400) = 89.443 ps, so dx = 60.711 / 490 = 0.123899 and dy = 69.443 / 380 = 0.182744,
# and V = 0.715999 * -26.5 + 0.101258 * 37.5 + 0.160102 * -137.6 + 0.022642 * -64.5 = -38.667 ps.
test sweep-13 {the first cell is interpolated off the grid in both axes} -body {
    set located [::suture::sweep::locate [scratch sweep-13] tt [point hold_rising rise_constraint 0_0]]
    list [format %.3f [expr {[dict get $located x] * 1e12}]] [format %.3f [expr {[dict get $located y] * 1e12}]] \
        [format %.3f [expr {[dict get $located value] * 1e12}]]
} -result {70.711 89.443 -38.667}

test sweep-14 {a library in ps gives the same point in seconds} -body {
    set scratch [scratch sweep-14]
    set path [file join $scratch build lib tt refined $library_name.lib]
    set before [::suture::sweep::locate $scratch tt [point hold_rising rise_constraint 1_1]]
    set library [::suture::liberty::read_library $path -name scaled]
    ::suture::liberty::scale_units $library -time 1ps
    ::suture::liberty::write_library $library $path
    ::suture::liberty::remove_library $library
    set after [::suture::sweep::locate $scratch tt [point hold_rising rise_constraint 1_1]]
    list [string match {*time_unit : "1ps"*} [::suture::read_text $path library]] \
        [near [dict get $before value] [dict get $after value] 1e-18] \
        [near [dict get $before x] [dict get $after x] 1e-18]
} -result {1 1 1}

# RECORD AND LIBRARY
test sweep-15 {a missing refinement record fails} -body {
    set scratch [scratch sweep-15 {library netlist}]
    failure {::suture::sweep::locate $scratch tt [point setup_rising rise_constraint 0_0]}
} -match glob -result {1 {*liberty/tt/refinement/sky130_fd_sc_hd__dfxtp_1.tcl: refinement record not found; make lib writes it}}

test sweep-16 {a table missing from the record fails} -body {
    failure {::suture::sweep::locate [scratch sweep-16] tt [point hold_rising fall_constraint 0_0]}
} -match glob -result {1 {*: no entry for the table "D CLK hold_rising fall_constraint"}}

test sweep-17 {a missing library fails} -body {
    set scratch [scratch sweep-17 {record netlist}]
    failure {::suture::sweep::locate $scratch tt [point setup_rising rise_constraint 0_0]}
} -match glob -result {1 {*build/lib/tt/refined/suture_sky130_fd_sc_hd__tt_025C_1v80.lib: refined library not found; run make library-refined first}}

test sweep-18 {a record entry without seen lines of index_2 fails} -body {
    set scratch [scratch sweep-18]
    ::suture::write_text [file join $scratch liberty tt refinement $cellname.tcl] \
        "{D CLK setup_rising rise_constraint} {seen {index_1 {}}}\n"
    failure {::suture::sweep::locate $scratch tt [point setup_rising rise_constraint 0_0]}
} -match glob -result {1 {*: "D CLK setup_rising rise_constraint" has no seen lines of index_2}}

test sweep-19 {a garbled seen line fails} -body {
    set scratch [scratch sweep-19]
    ::suture::write_text [file join $scratch liberty tt refinement $cellname.tcl] \
        "{D CLK setup_rising rise_constraint} {seen {index_1 {0.5ns} index_2 {}}}\n"
    failure {::suture::sweep::locate $scratch tt [point setup_rising rise_constraint 0_0]}
} -match glob -result {1 {*: seen line "0.5ns" of index_1 is not a positive number}}

test sweep-20 {a cell outside the table fails} -body {
    failure {::suture::sweep::locate [scratch sweep-20] tt [point setup_rising rise_constraint 2_0]}
} -match glob -result {1 {*: the table has 2 by 2 cells}}

test sweep-21 {a point name of the wrong form fails} -body {
    failure {::suture::sweep::parse_point $cellname/D/CLK/setup_rising/rise_constraint}
} -result {1 {sweep point "sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint": expected CELL/PIN/RELATED/TIMING_TYPE/TABLE/I_J}}

# POINT LISTS
test sweep-22 {the CI list holds the first and the last cell of each table} -body {
    set path [file join [scratch sweep-22] build lib tt refined $library_name.lib]
    lmap point [::suture::sweep::points $path [list $cellname] ci] {
        join [lrange [split $point /] 3 end] /
    }
} -result {setup_rising/rise_constraint/0_0 setup_rising/rise_constraint/1_1 setup_rising/fall_constraint/0_0 setup_rising/fall_constraint/1_1 hold_rising/rise_constraint/0_0 hold_rising/rise_constraint/1_1 hold_rising/fall_constraint/0_0 hold_rising/fall_constraint/2_1}

test sweep-23 {the release list holds every cell of every table} -body {
    set path [file join [scratch sweep-23] build lib tt refined $library_name.lib]
    set points [::suture::sweep::points $path [list $cellname] release]
    list [llength $points] [lindex $points end]
} -result {18 sky130_fd_sc_hd__dfxtp_1/D/CLK/hold_rising/fall_constraint/2_1}

test sweep-24 {a cell that the library lacks fails} -body {
    set path [file join [scratch sweep-24] build lib tt refined $library_name.lib]
    failure {::suture::sweep::points $path {nokit__dfxtp_1} ci}
} -match glob -result {1 {no cell nokit__dfxtp_1 in *}}

test sweep-25 {a list other than ci and release fails} -body {
    failure {::suture::sweep::points [file join $cases planted.lib] [list $cellname] all}
} -result {1 {sweep list "all": expected ci or release}}

test sweep-25a {a constraint table of a timing_type the sweep does not know fails the list} -body {
    set path [file join $work recovery.lib]
    ::suture::write_text $path [string map {hold_rising recovery_rising} [::suture::read_text [file join $cases planted.lib] library]]
    failure {::suture::sweep::points $path [list $cellname] release}
} -result {1 {sky130_fd_sc_hd__dfxtp_1 pin D: the sweep has no stimulus for recovery_rising}}

# WINDOWS
# The coarse logs run at 100 ps + 16 k ps, k = -8 to 8, with a passing capture at 1.05 times the
# reference and a failing one at 1.20 times.
set coarse_100 [::suture::sweep::coarse_offsets 100e-12]
set slew 70.7107e-12

test sweep-26 {a window with two crossings fails} -body {
    failure {::suture::sweep::read_window [file join $cases coarse_two.log] $coarse_100 $slew $slew}
} -match glob -result {1 {*coarse_two.log: more than one boundary in the window: the verdict changes 3 times, near 44.0, 76.0, 92.0 ps}}

test sweep-27 {a window that passes everywhere fails} -body {
    failure {::suture::sweep::read_window [file join $cases coarse_all_pass.log] $coarse_100 $slew $slew}
} -match glob -result {1 {*coarse_all_pass.log: no boundary in the window: every offset from -28.0 to 228.0 ps passes}}

test sweep-28 {a window that fails everywhere fails} -body {
    failure {::suture::sweep::read_window [file join $cases coarse_all_fail.log] $coarse_100 $slew $slew}
} -match glob -result {1 {*coarse_all_fail.log: no boundary in the window: every offset from -28.0 to 228.0 ps fails}}

test sweep-29 {a pass below a fail fails} -body {
    failure {::suture::sweep::read_window [file join $cases coarse_inverted.log] $coarse_100 $slew $slew}
} -match glob -result {1 {*coarse_inverted.log: a pass below a fail: 100.0 ps passes and 116.0 ps fails}}

# fine_ten.log holds ten offsets from 90.5 to 99.5 ps against a 200 ps reference, with ratios
# 1.40 1.33 1.27 1.22 1.14 | 1.08 1.06 1.05 1.045 1.04. The highest failing offset is 94.5 ps
# (1.14) and the lowest passing one 95.5 ps (1.08), so
# crossing = 95.5 + (94.5 - 95.5) * (1.10 - 1.08) / (1.14 - 1.08) = 95.5 - 1/3 = 95.1667 ps.
set ten {}
foreach offset {90.5 91.5 92.5 93.5 94.5 95.5 96.5 97.5 98.5 99.5} {
    lappend ten [expr {$offset * 1e-12}]
}

test sweep-30 {the crossing of a fine window matches the worked calculation} -body {
    set window [::suture::sweep::read_window [file join $cases fine_ten.log] $ten $slew $slew]
    list [dict get $window boundary] [format %.4f [expr {[::suture::sweep::window_crossing $window] * 1e12}]]
} -result {4 95.1667}

test sweep-30a {the crossing is the same with the window run from its highest offset down} -body {
    set window [::suture::sweep::read_window [file join $cases fine_ten_reversed.log] [lreverse $ten] $slew $slew]
    list [dict get $window boundary] [format %.4f [expr {[::suture::sweep::window_crossing $window] * 1e12}]]
} -result {4 95.1667}

test sweep-31 {a log that ran other offsets than its window fails} -body {
    failure {::suture::sweep::read_window [file join $cases coarse_planted.log] $coarse_100 $slew $slew}
} -match glob -result {1 {*coarse_planted.log: ran at -7.7 ps, the window asks for -28 ps}}

test sweep-32 {a printed verdict that its figures contradict fails} -body {
    set text [::suture::read_text [file join $cases fine_ten.log] log]
    set path [file join $work flipped.log]
    ::suture::write_text $path [string map {"capture_ps 228 excursion 0.05 verdict 0" "capture_ps 228 excursion 0.05 verdict 1"} $text]
    failure {::suture::sweep::read_window $path $ten $slew $slew}
} -match glob -result {1 {*flipped.log: at 94.5 ps the printed verdict is 1, its figures give 0}}

test sweep-33 {a log with fewer offsets than its window fails} -body {
    failure {::suture::sweep::read_window [file join $cases fine_ten.log] [linsert $ten 0 89.5e-12] $slew $slew}
} -match glob -result {1 {*fine_ten.log: 10 offsets for a window of 11}}

test sweep-34 {a log of another point fails} -body {
    failure {::suture::sweep::read_window [file join $cases fine_ten.log] $ten $slew 866.025e-12}
} -match glob -result {1 {*fine_ten.log: slew_constrained_ps is 70.7107, the point asks for 866.025}}

# A coarse boundary between 88.3 and 104.3 ps has its centre at 96.3 ps, so the fine window
# runs from 96.5 - 16 = 80.5 ps to 96.5 + 16 = 112.5 ps.
test sweep-35 {the fine window lies on the 0.5 ps lattice around the coarse boundary} -body {
    set coarse [dict create offsets [::suture::sweep::coarse_offsets 120.3e-12] boundary 6]
    set offsets [lmap offset [::suture::sweep::fine_offsets $coarse] { format %.4f [expr {$offset * 1e12}] }]
    list [llength $offsets] [lindex $offsets 0] [lindex $offsets 16] [lindex $offsets end]
} -result {33 80.5000 96.5000 112.5000}

# DECKS
# sweep_job on the planted setup rise table, with the canned planted logs in place of ngspice.
proc deck_offsets {path} {
    set text [::suture::read_text $path deck]
    regexp -line {^let offsets_count = (\d+)$} $text -> count
    set offsets {}
    foreach {- value} [regexp -all -line -inline {^let offsets\[\d+\] = (\S+)$} $text] {
        lappend offsets $value
    }
    return [list $count [lrange $offsets 0 [expr {$count - 1}]]]
}

proc planted_job {name} {
    set scratch [scratch $name]
    with_logs coarse_planted.log fine_planted.log {
        ::suture::sweep::sweep_job $scratch tt [point setup_rising rise_constraint 0_0]
    }
    return [file join $scratch build sweep tt {*}[split [point setup_rising rise_constraint 0_0] /]]
}

test sweep-36 {the coarse and fine decks hold 17 and 33 offsets on their lattices} -body {
    set folder [planted_job sweep-36]
    lassign [deck_offsets [file join $folder coarse deck.sp]] coarse_count coarse
    lassign [deck_offsets [file join $folder fine deck.sp]] fine_count fine
    set coarse_steps [lmap offset $coarse { expr {round(($offset - 120.3e-12) / 16e-12)} }]
    set coarse_on [lsort -unique [lmap offset $coarse { near [expr {($offset - 120.3e-12) / 16e-12}] [expr {round(($offset - 120.3e-12) / 16e-12)}] 1e-6 }]]
    set fine_on [lsort -unique [lmap offset $fine { near [expr {$offset * 1e12 - 0.5}] [expr {round($offset * 1e12 - 0.5)}] 1e-6 }]]
    list $coarse_count $coarse_steps $coarse_on $fine_count $fine_on \
        [format %.1f [expr {[lindex $fine 0] * 1e12}]] [format %.1f [expr {[lindex $fine end] * 1e12}]]
} -result {17 {-8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8} 1 33 1 80.5 112.5}

test sweep-37 {the decks carry the sweep's own stimulus, with PWL times in order at the window's ends} -body {
    set folder [planted_job sweep-37]
    set report {}
    foreach window {coarse fine} {
        set text [::suture::read_text [file join $folder $window deck.sp] deck]
        lassign [deck_offsets [file join $folder $window deck.sp]] count offsets
        set orders {}
        foreach offset [list [lindex $offsets 0] [lindex $offsets end]] {
            lappend orders [lindex [waveform [pwl_points $text [deck_values 70.7107e-12 880e-12 $offset]]] 0]
        }
        lappend report [string first [dict get [::suture::sweep::stimulus setup_rising rise_constraint 1.8] data_source] $text] \
            [regexp -line {^let direction = 1$} $text] [regexp -line {^let test_sign = 1$} $text] $orders
    }
    list [expr {[lindex $report 0] > 0 && [lindex $report 4] > 0}] [lrange $report 1 3] [lrange $report 5 7]
} -result {1 {1 1 {1 1}} {1 1 {1 1}}}

test sweep-38 {the deck's own mapping stays when no stimulus is given} -body {
    set recipe [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set arc [dict merge [dict get $recipe arcs hold_rising_D] {name hold_rising_D}]
    set text [::suture::spice::constraint_deck $root $recipe $arc rise $corner netlist.spice \
        index_1 {1e-11} index_2 {1e-11}]
    set data "Vconstrained constrained 0 pwl(0 1.8\n+ 't1+0*period+quarter-ramp_constrained/2' 1.8\n+ 't1+0*period+quarter+ramp_constrained/2' 0.0\n+ 't1+1*period+quarter-ramp_constrained/2' 0.0\n+ 't1+1*period+quarter+ramp_constrained/2' 1.8\n+ 't1+2*period+quarter-ramp_constrained/2' 1.8\n+ 't1+2*period+quarter+ramp_constrained/2' 0.0\n+ 't1+3*period+offset-ramp_constrained/2' 0.0\n+ 't1+3*period+offset+ramp_constrained/2' 1.8)"
    list [expr {[string first $data $text] > 0}] \
        [regexp -line {^let direction = -1$} $text] [regexp -line {^let test_sign = -1$} $text]
} -result {1 1 1}

test sweep-39 {a stimulus without a frame field fails} -body {
    set recipe [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set arc [dict merge [dict get $recipe arcs setup_rising_D] {name setup_rising_D}]
    set stimulus [dict remove [::suture::sweep::stimulus setup_rising rise_constraint 1.8] edge frame_clock]
    failure {::suture::spice::constraint_deck $root $recipe $arc rise $corner netlist.spice \
        index_1 {1e-11} index_2 {1e-11} offsets {0 1e-12} stimulus $stimulus}
} -result {1 {stimulus has no frame_clock}}

# PLANTED VALUE
# planted.lib holds 120.3 ps at all four corners of the first cell of setup rise, and the
# canned cell crosses at 100.3 ps.
proc result_of {folder} {
    ::suture::read_dict_file [file join $folder result.tcl]
}

test sweep-40 {a table value planted 20 ps off gives a sweep value 20 ps away} -body {
    set result [result_of [planted_job sweep-40]]
    list [format %.3f [expr {[dict get $result value] * 1e12}]] [format %.3f [expr {[dict get $result crossing] * 1e12}]] \
        [format %.3f [expr {[dict get $result difference] * 1e12}]] [dict get $result transients]
} -result {120.300 100.300 -20.000 52}

test sweep-41 {the check fails the planted table (DR8)} -body {
    planted_job sweep-41
    set scratch [file join $work sweep-41]
    set report [file join $scratch report.md]
    list [catch {::suture::sweep::check $scratch tt $report [list [point setup_rising rise_constraint 0_0]]} message] \
        [lindex [split $message \n] end] [llength [lsearch -all [split [::suture::read_text $report report] \n] "*| -20.00 | fail |"]]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0: the sweep lies -20.00 ps from the table} 1}

test sweep-42 {a job whose fine log does not fit its window leaves no result} -body {
    set scratch [scratch sweep-42]
    set code [catch {
        with_logs coarse_planted.log coarse_planted.log {
            ::suture::sweep::sweep_job $scratch tt [point setup_rising rise_constraint 0_0]
        }
    } message]
    list $code [string match "*fine/deck.log: 17 offsets for a window of 33" $message] \
        [file exists [file join $scratch build sweep tt {*}[split [point setup_rising rise_constraint 0_0] /] result.tcl]]
} -result {1 1 0}

# CHECK
# Result files with a table value of 100 ps and the given differences in ps.
proc write_results {scratch differences} {
    set points {}
    set k 0
    foreach difference $differences {
        set point [point setup_rising rise_constraint ${k}_0]
        set folder [file join $scratch build sweep tt {*}[split $point /]]
        ::suture::write_dict_file [file join $folder result.tcl] [dict create point $point \
            x 7.07107e-11 y 7.07107e-11 value 1e-10 crossing [expr {1e-10 + $difference * 1e-12}] \
            difference [expr {$difference * 1e-12}]]
        lappend points $point
        incr k
    }
    return $points
}

proc check_case {name differences} {
    set scratch [scratch $name]
    set points [write_results $scratch $differences]
    set report [file join $scratch report.md]
    set code [catch {::suture::sweep::check $scratch tt $report $points} message]
    return [list $code $message [split [::suture::read_text $report report] \n]]
}

test sweep-43 {a difference of 2.9 ps passes} -body {
    lassign [check_case sweep-43 2.9] code message lines
    list $code [lsearch -inline -glob $lines "| *"] [lindex $lines end-1]
} -match glob -result {0 {| point | clock slew (ps) | data slew (ps) | table value (ps) | sweep value (ps) | difference (ps) | verdict |} {1 of 1 points pass. The largest difference is +2.90 ps, at *}}

test sweep-44 {a difference of 3.1 ps fails} -body {
    lassign [check_case sweep-44 3.1] code message
    list $code [lindex [split $message \n] end]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0: the sweep lies +3.10 ps from the table}}

test sweep-45 {a difference of -3.1 ps fails} -body {
    lassign [check_case sweep-45 -3.1] code message
    list $code [lindex [split $message \n] end]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0: the sweep lies -3.10 ps from the table}}

test sweep-46 {the report gives each point in ps} -body {
    lassign [check_case sweep-46 -1.25] code message lines
    list $code [lsearch -inline -glob $lines "| sky130*"]
} -result {0 {| sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0 | 70.7 | 70.7 | 100.00 | 98.75 | -1.25 | pass |}}

test sweep-47 {the largest difference is found with the larger one first} -body {
    lindex [check_case sweep-47 {-2.5 1.0}] 2 end-1
} -result {2 of 2 points pass. The largest difference is -2.50 ps, at sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0.}

test sweep-48 {the largest difference is found with the larger one last} -body {
    lindex [check_case sweep-48 {1.0 -2.5}] 2 end-1
} -result {2 of 2 points pass. The largest difference is -2.50 ps, at sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/1_0.}

test sweep-49 {a missing result fails the check and shows in the report} -body {
    set scratch [scratch sweep-49]
    set points [write_results $scratch 1.0]
    lappend points [point hold_rising rise_constraint 0_0]
    set report [file join $scratch report.md]
    set code [catch {::suture::sweep::check $scratch tt $report $points} message]
    list $code [lindex [split $message \n] end] [lindex [split [::suture::read_text $report report] \n] end-1]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/hold_rising/rise_constraint/0_0: result missing} {1 of 2 points pass. The largest difference is +1.00 ps, at sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0.}}

test sweep-50 {a garbled result fails the check} -body {
    set scratch [scratch sweep-50]
    set point [lindex [write_results $scratch 1.0] 0]
    ::suture::write_text [file join $scratch build sweep tt {*}[split $point /] result.tcl] "point \{$point\n"
    set code [catch {::suture::sweep::check $scratch tt [file join $scratch report.md] [list $point]} message]
    list $code [lindex [split $message \n] end]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0: unreadable result}}

test sweep-51 {a result whose difference is not a number fails the check} -body {
    set scratch [scratch sweep-51]
    set point [lindex [write_results $scratch 1.0] 0]
    set path [file join $scratch build sweep tt {*}[split $point /] result.tcl]
    ::suture::write_dict_file $path [dict replace [::suture::read_dict_file $path] difference NaN]
    set code [catch {::suture::sweep::check $scratch tt [file join $scratch report.md] [list $point]} message]
    list $code [lindex [split $message \n] end]
} -result {1 {sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/rise_constraint/0_0: result with a difference of "NaN"}}

test sweep-52 {a check of no points fails} -body {
    failure {::suture::sweep::check [scratch sweep-52] tt [file join $work sweep-52 report.md] {}}
} -result {1 {no sweep point given}}

# ONE REAL POINT
# The log pair of dfxtp_1 setup rise at the centre of its last cell (866.025 ps, 866.025 ps),
# where the 3 by 3 table of that run gave 110.626145348 ps.
test sweep-53 {a real point takes 52 transients or fewer and its fine window follows from its coarse one} -body {
    set x 866.0254037844387e-12
    set coarse [::suture::sweep::read_window [file join $cases last_cell_coarse.log] \
        [::suture::sweep::coarse_offsets 110.626145348e-12] $x $x]
    set fine [::suture::sweep::read_window [file join $cases last_cell_fine.log] \
        [::suture::sweep::fine_offsets $coarse] $x $x]
    set transients [expr {[::suture::sweep::transients [file join $cases last_cell_coarse.log]]
        + [::suture::sweep::transients [file join $cases last_cell_fine.log]]}]
    list [expr {$transients <= 52}] $transients [format %.3f [expr {[::suture::sweep::window_crossing $fine] * 1e12}]]
} -result {1 52 113.028}

close $progress
cleanupTests
