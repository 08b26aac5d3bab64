package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

# Captures what the progress commands print.
proc captured {script} {
    set saved $::suture::progress::channel
    set ::suture::progress::channel [file tempfile path]
    try {
        uplevel 1 $script
    } finally {
        close $::suture::progress::channel
        set ::suture::progress::channel $saved
    }
    set text [::tcltest::viewFile $path]
    file delete $path
    return $text
}

proc progress_folder {name total} {
    set folder [makeDirectory $name]
    if {$total ne ""} {
        ::tcltest::makeFile $total total $folder
    }
    return $folder
}

# JOB COUNT
test progress-1 {jobs take numbers in the order they start, out of the counted total} -setup {
    set folder [progress_folder progress-1 3]
} -body {
    set lines {}
    foreach job {first second third} {
        lappend lines [captured {::suture::progress::begin "cell $job" $folder}]
        captured {::suture::progress::finish ok}
    }
    set lines
} -cleanup {
    removeDirectory progress-1
} -match glob -result {{cell first: job 1 of 3 started} {cell second: job 2 of 3 started} {cell third: job 3 of 3 started}}

test progress-2 {without a progress folder a job prints no count} -body {
    set saved [array get ::env SUTURE_PROGRESS]
    unset -nocomplain ::env(SUTURE_PROGRESS)
    try {
        captured {::suture::progress::begin "cell job"}
    } finally {
        array set ::env $saved
        captured {::suture::progress::finish ok}
    }
} -result {cell job: job started}

test progress-3 {the end line gives the outcome and the wall time} -setup {
    set folder [progress_folder progress-3 2]
} -body {
    captured {::suture::progress::begin "cell job" $folder}
    list [captured {::suture::progress::finish ok}] \
        [captured {::suture::progress::begin "cell other" $folder}] \
        [captured {::suture::progress::finish failed}]
} -cleanup {
    removeDirectory progress-3
} -result {{cell job: job 1 of 2 done in 0 s} {cell other: job 2 of 2 started} {cell other: job 2 of 2 failed after 0 s}}

test progress-4 {a progress folder without its count fails} -setup {
    set folder [progress_folder progress-4 ""]
} -body {
    ::suture::progress::begin "cell job" $folder
} -cleanup {
    removeDirectory progress-4
} -returnCodes error -match glob -result {*progress-4/total: job count not found}

test progress-5 {a garbled count fails} -setup {
    set folder [progress_folder progress-5 "six"]
} -body {
    ::suture::progress::begin "cell job" $folder
} -cleanup {
    removeDirectory progress-5
} -returnCodes error -match glob -result {*progress-5/total: job count "six" is not a positive whole number}

# DECK LINES
test progress-6 {a constraint deck reports each grid point as its bracket line comes} -body {
    captured {
        ::suture::progress::begin "cell setup" ""
        ::suture::progress::expect 2 2
        foreach line {
            "suture point 0 0 slew_related_ps 10"
            "suture iteration 0 0 0 offset_ps 1"
            "suture bracket 0 0 low_ps 1 high_ps 2 iterations 12 widenings 0"
            "suture bracket 0 1 low_ps 1 high_ps 2 iterations 12 widenings 0"
        } {
            ::suture::progress::deck_line $line
        }
        ::suture::progress::finish ok
    }
} -result {cell setup: job started
cell setup: point 1 of 4 done (0 0), 0 s
cell setup: point 2 of 4 done (0 1), 0 s
cell setup: job done in 0 s}

test progress-7 {a delay deck reports a row at its last column} -body {
    captured {
        ::suture::progress::begin "cell clk_q" ""
        ::suture::progress::expect 2 3
        foreach j {0 1 2} {
            ::suture::progress::deck_line "suture delay 0 $j slew_ps 10"
        }
        ::suture::progress::deck_line "suture delay 1 0 slew_ps 10"
        ::suture::progress::finish ok
    }
} -result {cell clk_q: job started
cell clk_q: row 1 of 2 done, 0 s
cell clk_q: job done in 0 s}

# RUN FOLDER
# A stand-in for ngspice prints lines with carriage returns and exits with the status given.
proc stand_in {folder status} {
    set path [file join $folder ngspice]
    ::tcltest::makeFile "#!/bin/sh\nprintf 'start\\n10%%\\r20%%\\r\\nsuture bracket 0 0 low_ps 1\\nlast'\nexit $status" ngspice $folder
    file attributes $path -permissions 0755
    return $path
}

test progress-8 {run_deck passes every line to its command and keeps the bytes in the log} -setup {
    set folder [makeDirectory progress-8]
    set saved $::suture::spice::ngspice
    set ::suture::spice::ngspice [stand_in $folder 0]
} -body {
    set ::seen {}
    set log [::suture::spice::run_deck [file join $folder run] "* deck\n" [list lappend ::seen]]
    set channel [open $log rb]
    set bytes [read $channel]
    close $channel
    list $::seen $bytes
} -cleanup {
    set ::suture::spice::ngspice $saved
    removeDirectory progress-8
} -result [list [list start "10%\r20%" "suture bracket 0 0 low_ps 1" last] \
    "start\n10%\r20%\r\nsuture bracket 0 0 low_ps 1\nlast"]

test progress-9 {a deck whose ngspice exits with an error fails and keeps its log} -setup {
    set folder [makeDirectory progress-9]
    set saved $::suture::spice::ngspice
    set ::suture::spice::ngspice [stand_in $folder 1]
} -body {
    list [catch {::suture::spice::run_deck [file join $folder run] "* deck\n"} message] \
        [string match "*deck.log: ngspice failed: exit status not zero" $message] \
        [file exists [file join $folder run deck.log]]
} -cleanup {
    set ::suture::spice::ngspice $saved
    removeDirectory progress-9
} -result {1 1 1}

cleanupTests
