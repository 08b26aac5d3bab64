namespace eval ::suture::spice {
    variable ngspice ngspice
}

# RUN FOLDER
# One deck, one folder, one ngspice thread. The log is kept whatever the outcome, so a
# failed job can be read afterwards. ngspice flushes each line, so reading it through a pipe
# lets the caller's command see every line as it comes; the bytes go to the log unchanged.
proc ::suture::spice::run_deck {folder text {on_line {}}} {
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
    set output [open $log w]
    fconfigure $output -translation binary
    set pipe [open |[list sh -c {cd "$1" && exec "$2" -b deck.sp 2>&1} sh $folder $ngspice] r]
    fconfigure $pipe -translation binary
    set status [catch {
        while {[gets $pipe line] >= 0} {
            if {[eof $pipe]} {
                puts -nonewline $output $line
            } else {
                puts $output $line
            }
            if {$on_line ne {}} {
                {*}$on_line [string trimright $line \r]
            }
        }
    } message]
    set exit_status [catch {close $pipe} exit_message]
    close $output
    if {$status} {
        error "$log: reading ngspice's output failed: $message"
    }
    if {$exit_status} {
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
