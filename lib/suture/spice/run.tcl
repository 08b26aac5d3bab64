namespace eval ::suture::spice {
    variable ngspice ngspice
}

# RUN FOLDER
# One deck, one folder, one ngspice thread. The log is kept whatever the outcome, so a
# failed job can be read afterwards.
proc ::suture::spice::run_deck {folder text} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    file mkdir $folder
    foreach {name content} [list deck.sp $text .spiceinit [spiceinit]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $content
        close $channel
    }
    set log [file join $folder deck.log]
    file delete -force $log
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && exec "$2" -b deck.sp >deck.log 2>&1} sh $folder $ngspice
    } message options]
    if {![file exists $log]} {
        error "$folder: ngspice left no log ($message)"
    }
    if {$status} {
        set reason [last_error $log]
        error "$log: ngspice failed: $reason"
    }
    return $log
}

proc ::suture::spice::last_error {log} {
    set reason "exit status not zero"
    foreach {number line} [read_lines $log] {
        if {[regexp {^suture error (.*)$} $line -> message]} {
            set reason $message
        } elseif {[regexp {^(Error|Fatal).*} $line] && $reason eq "exit status not zero"} {
            set reason $line
        }
    }
    return $reason
}
