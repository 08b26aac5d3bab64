namespace eval ::suture::progress {
    variable job {}
    variable channel stdout
}

# JOB LINES
# A make run of lib or sample counts its jobs first and names a folder holding that count in
# SUTURE_PROGRESS. Each job takes the first free number there: opening start.N with EXCL is
# atomic, so jobs that start together never share a number.
proc ::suture::progress::begin {label {folder {}}} {
    variable job
    if {$folder eq "" && [info exists ::env(SUTURE_PROGRESS)]} {
        set folder $::env(SUTURE_PROGRESS)
    }
    set count ""
    if {$folder ne ""} {
        set total [job_total $folder]
        set number 1
        while {[catch {close [open [file join $folder start.$number] {WRONLY CREAT EXCL}]} message]} {
            if {![file exists [file join $folder start.$number]]} {
                error "$folder: cannot count jobs: $message"
            }
            incr number
        }
        set count " $number of $total"
    }
    set job [dict create label $label count $count start [clock milliseconds] done 0]
    say "job$count started"
}

proc ::suture::progress::job_total {folder} {
    set path [file join $folder total]
    if {![file readable $path]} {
        error "$path: job count not found"
    }
    set total [string trim [::suture::read_text $path "job count"]]
    if {![string is digit -strict $total] || $total == 0} {
        error "$path: job count \"$total\" is not a positive whole number"
    }
    return $total
}

proc ::suture::progress::finish {status} {
    variable job
    if {$job eq {}} {
        return
    }
    set seconds [elapsed]
    if {$status eq "ok"} {
        say "job[dict get $job count] done in $seconds s"
    } else {
        say "job[dict get $job count] failed after $seconds s"
    }
    set job {}
}

# DECK LINES
# A constraint deck prints a bracket line as each grid point ends, and a delay deck a delay line
# for each point, so a row ends with its last column.
proc ::suture::progress::expect {rows columns} {
    variable job
    if {$job ne {}} {
        dict set job rows $rows
        dict set job columns $columns
    }
}

# A job of several decks names each one as it starts; its point and row lines count within it.
proc ::suture::progress::deck {number rows columns} {
    variable job
    if {$job eq {}} {
        return
    }
    dict set job done 0
    expect $rows $columns
    if {$number > 1} {
        say "deck $number, $rows by $columns points, [elapsed] s"
    }
}

proc ::suture::progress::deck_line {line} {
    variable job
    if {$job eq {} || ![dict exists $job rows]} {
        return
    }
    if {[regexp {^suture bracket (\d+) (\d+) } $line -> i j]} {
        dict incr job done
        set points [expr {[dict get $job rows] * [dict get $job columns]}]
        say "point [dict get $job done] of $points done ($i $j), [elapsed] s"
    } elseif {[regexp {^suture delay (\d+) (\d+) } $line -> i j] && $j + 1 == [dict get $job columns]} {
        dict incr job done
        say "row [dict get $job done] of [dict get $job rows] done, [elapsed] s"
    }
}

proc ::suture::progress::elapsed {} {
    variable job
    return [expr {([clock milliseconds] - [dict get $job start]) / 1000}]
}

proc ::suture::progress::say {text} {
    variable job
    variable channel
    puts $channel "[dict get $job label]: $text"
    flush $channel
}
