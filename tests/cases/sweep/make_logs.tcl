# Writes the synthetic sweep logs of this folder: tclsh tests/cases/sweep/make_logs.tcl
set folder [file dirname [file normalize [info script]]]

# LOG TEXT
# Only the lines that the log reader needs: one transient line per run, the point line, one
# iteration line per offset, the sweep line and the end line.
proc log_text {offsets reference captures} {
    set lines [list "suture transient stop_ps 2649.35" \
        "suture point 0 0 slew_related_ps 70.7107 slew_constrained_ps 70.7107 half_ps 880 settle_ps 420.065 seed_ps 1E+30"]
    set n 0
    foreach offset $offsets capture $captures {
        set verdict [expr {$capture >= 0 && double($capture) / $reference <= 1.10 ? 1 : 0}]
        lappend lines "suture transient stop_ps 7138.3" \
            [format "suture iteration 0 0 %d offset_ps %.6g reference_ps %.6g capture_ps %.6g excursion 0.05 verdict %d" \
                $n $offset $reference $capture $verdict]
        incr n
    }
    lappend lines "suture sweep 0 0 offsets $n" "suture end" "ngspice-45 done"
    return [join $lines \n]\n
}

proc write_log {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc coarse {value} {
    set offsets {}
    for {set k -8} {$k <= 8} {incr k} {
        lappend offsets [expr {$value + 16 * $k}]
    }
    return $offsets
}

# A passing offset captures at 1.05 times a 100 ps reference, a failing one at 1.20 times.
proc pattern_log {name offsets verdicts} {
    set captures [lmap verdict $verdicts { expr {$verdict ? 105 : 120} }]
    write_log $name [log_text $offsets 100 $captures]
}

# COARSE WINDOWS AROUND 100 PS
set offsets [coarse 100]
pattern_log coarse_two.log $offsets {0 0 0 0 0 1 1 0 1 1 1 1 1 1 1 1 1}
pattern_log coarse_all_pass.log $offsets [lrepeat 17 1]
pattern_log coarse_all_fail.log $offsets [lrepeat 17 0]
pattern_log coarse_inverted.log $offsets {1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0}

# TEN RATIOS
write_log fine_ten.log [log_text {90.5 91.5 92.5 93.5 94.5 95.5 96.5 97.5 98.5 99.5} 200 \
    {280 266 254 244 228 216 212 210 209 208}]

# PLANTED TABLE VALUE
# The cell crosses the pushout limit at 100.3 ps, and the table value is planted at 120.3 ps.
# The capture is 110 ps plus the distance below the crossing, and never less than 100 ps.
proc planted_captures {offsets} {
    lmap offset $offsets { expr {max(110 + (100.3 - $offset), 100)} }
}
set offsets [coarse 120.3]
write_log coarse_planted.log [log_text $offsets 100 [planted_captures $offsets]]

# The fine window: the midpoint of the coarse interval where the verdict changes, rounded down
# to whole picoseconds, plus 0.5 ps and m ps for m = -16 to 16.
set previous {}
foreach offset $offsets {
    set passes [expr {max(110 + (100.3 - $offset), 100) <= 110}]
    if {$previous ne {} && $passes && ![lindex $previous 1]} {
        set centre [expr {([lindex $previous 0] + $offset) / 2.0}]
    }
    set previous [list $offset $passes]
}
set fine {}
for {set m -16} {$m <= 16} {incr m} {
    lappend fine [expr {floor($centre) + 0.5 + $m}]
}
write_log fine_planted.log [log_text $fine 100 [planted_captures $fine]]

# The ten ratios again, run from the highest offset down.
write_log fine_ten_reversed.log [log_text {99.5 98.5 97.5 96.5 95.5 94.5 93.5 92.5 91.5 90.5} 200 \
    {208 209 210 212 216 228 244 254 266 280}]
