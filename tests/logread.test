package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set logs [file join $here cases logs]

proc read_case {name args} {
    set path [file join $::logs $name]
    list [catch {::suture::spice::read_constraint_log $path {*}$args} message] $message
}

proc names_file {name message pattern} {
    string match "[file join $::logs $name]$pattern" $message
}

# A GOOD SEARCH
# The point is the first one of a dfxtp_1 setup rise run. Both failing ends print ngspice's
# failed measure pair for t_capture and t_rail.
test logread-1 {failed capture measures give fail verdicts and a good job} -body {
    set points [::suture::spice::read_constraint_log [file join $logs setup_point.log]]
    set point [dict get $points {0 0}]
    set verdicts {}
    set captures {}
    foreach iteration [dict get $point iterations] {
        lappend verdicts [dict get $iteration verdict]
        lappend captures [dict get $iteration capture_ps]
    }
    list [dict keys $points] [dict get $point half_ps] $verdicts [lrange $captures 0 3] \
        [dict get $point bracket]
} -result {{{0 0}} 490 {0 1 0 1 1 0 1 1 0 0 1 1} {-1 271.126 -1 271.119} {low_ps 72.7344 high_ps 73.6914 iterations 12 widenings 0 doublings 0 fallback 0}}

test logread-2 {a failed measure of a figure that is not named as a capture fails} -body {
    lassign [read_case setup_point.log {t_rail q_worst}] code message
    list $code [names_file setup_point.log $message ":*: measure t_capture failed, and it is not a capture figure"]
} -result {1 1}

# FAILED RUNS
test logread-3 {a failed reference measure fails and names the file} -body {
    lassign [read_case reference_failed.log] code message
    list $code [names_file reference_failed.log $message ":*: measure t_reference failed, and it is not a capture figure"]
} -result {1 1}

test logread-4 {an unknown subckt fails} -body {
    lassign [read_case unknown_subckt.log] code message
    list $code [names_file unknown_subckt.log $message ":1: ngspice reports: Error: unknown subckt: xcell *"]
} -result {1 1}

test logread-5 {a capture measure on a misspelled node fails} -body {
    lassign [read_case capture_node.log] code message
    list $code [names_file capture_node.log $message ":*: ngspice reports: Error: measure  t_capture  when(WHEN) : no such vector as 'v(outptu)'"]
} -result {1 1}

test logread-6 {a point without its bracket line fails} -body {
    lassign [read_case no_bracket.log] code message
    list $code [names_file no_bracket.log $message ": point 0 0 has no bracket line"]
} -result {1 1}

test logread-7 {a log cut short fails} -body {
    lassign [read_case no_end.log] code message
    list $code [names_file no_end.log $message ": log has no end line; the deck did not finish"]
} -result {1 1}

test logread-8 {an unparsed line fails} -body {
    lassign [read_case unparsed.log] code message
    list $code [names_file unparsed.log $message ":3: unparsed line: Note: can't find the initialization file spinit."]
} -result {1 1}

test logread-9 {an ngspice warning fails} -body {
    lassign [read_case warning.log] code message
    list $code [names_file warning.log $message ":*: ngspice reports: Warning: command 'plot' is not available during batch simulation, ignored!"]
} -result {1 1}

test logread-10 {an error printed by the deck fails} -body {
    lassign [read_case deck_error.log] code message
    list $code [names_file deck_error.log $message ":*: deck stopped: point 0 0 output not settled before edge 4"]
} -result {1 1}

test logread-11 {a pass printed with an empty capture figure is rejected} -body {
    lassign [read_case empty_capture.log] code message
    list $code [names_file empty_capture.log $message ":*: odd number of fields"]
} -result {1 1}

test logread-12 {a missing log fails} -body {
    lassign [read_case nolog.log] code message
    list $code [names_file nolog.log $message ": log not found"]
} -result {1 1}

# SWEEP LOGS
test logread-13 {a sweep log reads its offsets in order} -body {
    set point [dict get [::suture::spice::read_constraint_log [file join $logs sweep.log]] {0 0}]
    set offsets {}
    foreach iteration [dict get $point iterations] {
        lappend offsets [dict get $iteration offset_ps] [dict get $iteration verdict]
    }
    list $offsets [dict get $point sweep] [dict exists $point bracket]
} -result {{2.5 1 1.5 0 30 1} {offsets 3} 0}

test logread-14 {a sweep that lost an iteration fails} -body {
    lassign [read_case sweep_short.log] code message
    list $code [names_file sweep_short.log $message ":*: sweep of 3 offsets printed 2 iterations"]
} -result {1 1}

# CAPACITANCE LOGS
test logread-15 {a capacitance log reads both pins} -body {
    ::suture::spice::read_capacitance_log [file join $logs capacitance.log]
} -result {CLK {rise_ff 2.03438 fall_ff 2.03692} D {rise_ff 1.82604 fall_ff 1.82947}}

test logread-16 {a capacitance log cut short fails} -body {
    set path [file join $logs capacitance_no_end.log]
    list [catch {::suture::spice::read_capacitance_log $path} message] \
        [names_file capacitance_no_end.log $message ": log has no end line; the deck did not finish"]
} -result {1 1}

# LAST STEP OF A TRANSIENT
# Variants of setup_point.log with ngspice's failure of a last step after iteration 0.
set work [file join [temporaryDirectory] logread]
file mkdir $work

proc abort_lines {stop at {after {tran simulation(s) aborted}}} {
    set lines {}
    if {$stop ne ""} {
        lappend lines "suture transient stop_ps $stop"
    }
    lappend lines " Reference value :  4.00368e-08\r Reference value :  6.10786e-08\rdoAnalyses: TRAN:  Timestep too small; time = $at, timestep = 2.5e-23: trouble with node \"vvpwr#branch\"" "" ""
    if {$after ne ""} {
        lappend lines $after
    }
    return [join $lines \n]
}

proc step_case {name text {reader read_constraint_log}} {
    set source [::suture::read_text [file join $::logs setup_point.log] log]
    set marker "suture iteration 0 0 0 "
    set place [string first $marker $source]
    set place [string first \n $source $place]
    set path [file join $::work $name.log]
    ::suture::write_text $path "[string range $source 0 $place]$text\n[string range $source $place+1 end]"
    list [catch {::suture::spice::$reader $path} message] [string map [list $path LOG] $message]
}

test laststep-1 {a failed last step at the printed stop time reads as the same points} -body {
    lassign [step_case at_stop [abort_lines 81080 8.108e-08]] code points
    list $code [expr {$points eq [::suture::spice::read_constraint_log [file join $logs setup_point.log]]}]
} -result {0 1}

test laststep-2 {within half a printed unit of the stop time is accepted, just past it fails} -body {
    list [lindex [step_case inside [abort_lines 81084.9 8.108e-08]] 0] \
        [step_case past [abort_lines 81085.1 8.108e-08]]
} -result {0 {1 {LOG:99: timestep failure at 8.108e-08 s, not at the stop time 8.10851e-08 s: doAnalyses: TRAN:  Timestep too small; time = 8.108e-08, timestep = 2.5e-23: trouble with node "vvpwr#branch"}}}

test laststep-3 {a failure after the stop time fails too, so a later stop in the log is no cover} -body {
    lindex [step_case later [abort_lines 81060 8.108e-08]] 0
} -result 1

test laststep-4 {a failure with no stop time printed before it fails} -body {
    lindex [step_case no_stop [abort_lines "" 8.108e-08]] 1
} -match glob -result {LOG:*: timestep failure with no stop time printed before it: *}

test laststep-5 {a failure not followed by ngspice's aborted line fails} -body {
    lindex [step_case no_abort_line [abort_lines 81080 8.108e-08 "q_before_2          =  4.962677e-09"]] 1
} -match glob -result {LOG:*: unexpected line after the failed last step: q_before_2 *}

test laststep-6 {a garbled failure time fails} -body {
    lindex [step_case garbled [abort_lines 81080 8.1o8e-08]] 1
} -match glob -result {LOG:*: unreadable timestep failure: *}

test laststep-7 {a stop line without its figure fails} -body {
    lindex [step_case no_figure "suture transient stop 81080"] 1
} -match glob -result {LOG:*: field stop_ps is missing}

test laststep-8 {a delay log takes the same rule} -body {
    set path [file join $work delay.log]
    ::suture::write_text $path [join [list \
        "suture row 0 slew_ps 10 half_ps 4870 settle_ps 1861.86" \
        [abort_lines 81080 8.108e-08] \
        "suture delay 0 0 slew_ps 10 load_ff 0.5 cell_rise_ps 1 cell_fall_ps 1 rise_transition_ps 1 fall_transition_ps 1 contamination_rise_ps 1 contamination_fall_ps 1" \
        [abort_lines 81080 8.100e-08] \
        "suture end" ""] \n]
    list [catch {::suture::spice::read_delay_log $path} message] [string map [list $path LOG] $message]
} -result {1 {LOG:9: timestep failure at 8.1e-08 s, not at the stop time 8.108e-08 s: doAnalyses: TRAN:  Timestep too small; time = 8.100e-08, timestep = 2.5e-23: trouble with node "vvpwr#branch"}}

test laststep-9 {a log that ends on a failed last step fails} -body {
    set path [file join $work ends.log]
    ::suture::write_text $path "suture transient stop_ps 81080\ndoAnalyses: TRAN:  Timestep too small; time = 8.108e-08, timestep = 2.5e-23: trouble with node \"vvpwr#branch\"\n"
    list [catch {::suture::spice::read_delay_log $path} message] [string map [list $path LOG] $message]
} -result {1 {LOG: log ends after a failed last step, without ngspice's aborted line}}

# SEEDED SEARCH FIELDS
# A log of the deck before the seeded search prints no seed on its point lines and no doublings
# or fallback on its bracket lines; its brackets follow another rule, so it is refused.
proc edited_case {name from to {original setup_point.log}} {
    set source [::suture::read_text [file join $::logs $original] log]
    set path [file join $::work $name.log]
    ::suture::write_text $path [string map [list $from $to] $source]
    list [catch {::suture::spice::read_constraint_log $path} message] [string map [list $path LOG] $message]
}

test logread-17 {a point line without its seed is refused as a log of an older deck} -body {
    edited_case old_point " seed_ps 1E+30" ""
} -match glob -result {1 {LOG:*: field seed_ps is missing; the log comes from a deck older than the seeded search}}

test logread-18 {a bracket line without doublings and fallback is refused as a log of an older deck} -body {
    edited_case old_bracket " doublings 0 fallback 0" ""
} -match glob -result {1 {LOG:*: field doublings is missing; the log comes from a deck older than the seeded search}}

test logread-19 {a fallback flag other than 0 or 1 is refused} -body {
    edited_case bad_fallback "fallback 0" "fallback 2"
} -match glob -result {1 {LOG:*: field fallback is not 0 or 1}}

test logread-20 {a seeded point reads its seed, doublings and fallback} -body {
    set point [dict get [::suture::spice::read_constraint_log [file join $logs seed_fallback.log]] {0 0}]
    list [dict get $point seed_ps] [dict get $point bracket doublings] [dict get $point bracket fallback] \
        [dict get [::suture::spice::read_constraint_log [file join $logs setup_point.log]] {0 0} seed_ps]
} -result {1000 2 1 1E+30}

# HELD CRITERION
# The deck prints its criterion once; every iteration of a held log carries its held figure, and
# a pushout log carries none.
test logread-21 {a held log reads its criterion and a held figure on every iteration} -body {
    set point [dict get [::suture::spice::read_constraint_log [file join $logs edfxtp_1_DE_hold_rise_case1.log]] {0 0}]
    list [dict get $point criterion] [lmap iteration [dict get $point iterations] {dict get $iteration held}] \
        [dict get [::suture::spice::read_constraint_log [file join $logs setup_point.log]] {0 0} criterion]
} -result {held {1.00161 0.000952158 0.00107897 1.00161 1.00161 0.000977256 1.00161 0.000965909 1.00161 1.00161 0.000960143 0.000952835 1.00161} pushout}

test logread-22 {a held iteration without its figure is refused} -body {
    edited_case no_held " held 0.00107897 verdict" " verdict" edfxtp_1_DE_hold_rise_case1.log
} -match glob -result {1 {LOG:*: field held is missing}}

test logread-23 {a held figure in a pushout log is refused} -body {
    edited_case stray_held "suture criterion held" "suture criterion pushout" edfxtp_1_DE_hold_rise_case1.log
} -match glob -result {1 {LOG:*: a held figure in a pushout log}}

# CLEAR LOG
# The dfrtp_4 clear deck at (1.5 ns, 551 fF) prints its falling figures only.
test logread-24 {a clear log reads with its falling tables} -body {
    set data [::suture::spice::read_delay_log [file join $logs dfrtp_4_clear_largest.log] {cell_fall fall_transition}]
    set point [dict get $data points {0 0}]
    list [dict get $data rows 0 half_ps] [dict get $point cell_fall_ps] [dict get $point fall_transition_ps] \
        [dict get $point contamination_fall_ps]
} -result {8750 1439.96 633.27 498.317}

test logread-25 {a clear log read for all four tables fails on the rise figures} -body {
    set path [file join $logs dfrtp_4_clear_largest.log]
    list [catch {::suture::spice::read_delay_log $path} message] [string map [list $path LOG] $message]
} -result {1 {LOG:92: field cell_rise_ps is missing}}

test logread-26 {a clear log without its fall transition fails} -body {
    set path [file join $logs dfrtp_4_clear_no_transition.log]
    list [catch {::suture::spice::read_delay_log $path {cell_fall fall_transition}} message] \
        [string map [list $path LOG] $message]
} -result {1 {LOG:92: field fall_transition_ps is missing}}

file delete -force $work
cleanupTests
