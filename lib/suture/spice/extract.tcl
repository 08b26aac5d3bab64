namespace eval ::suture::spice {
    variable magic magic
    variable mosfet_keys {name drain gate source bulk model line}
}

# KIT PATHS
proc ::suture::spice::kit_netlist {kit} {
    return [::suture::pdk_path libs.ref $kit spice $kit.spice]
}

# EXTRACTION
proc ::suture::spice::extract_cell {cell outfile args} {
    variable magic
    lassign [::suture::liberty::edit_options extract_cell $args {kit stress cdl}] given rest
    if {[llength $rest] > 0} {
        error "extract_cell: unexpected arguments \"$rest\""
    }
    set options [dict merge [dict create kit sky130_fd_sc_hd stress cdl cdl {}] $given]
    set kit [dict get $options kit]
    set outfile [file normalize $outfile]
    set layout [::suture::pdk_path libs.ref $kit mag $cell.mag]
    set rcfile [::suture::pdk_path libs.tech magic $::suture::pdk.magicrc]
    set reference [kit_netlist $kit]

    # Remove the old netlist first, so that a failed run leaves none behind for make.
    file delete -force $outfile $outfile.partial
    if {![file readable $layout]} {
        error "$layout: layout of $cell not found"
    }
    if {![file readable $rcfile]} {
        error "$rcfile: Magic setup file not found"
    }
    if {![file readable $reference]} {
        error "$reference: kit netlist not found, so the port order of $cell cannot be checked"
    }
    # The stress values are read before Magic runs, so that a CDL fault stops the extraction early.
    switch -- [dict get $options stress] {
        cdl {
            set cdl [dict get $options cdl]
            if {$cdl eq {}} {
                set cdl [::suture::spice::kit_cdl $kit]
            }
            set stress [cdl_stress $cdl $cell]
        }
        none {
            set stress {}
        }
        default {
            error "extract_cell: -stress is cdl or none, not \"[dict get $options stress]\""
        }
    }

    set run $outfile.run
    file delete -force $run
    file mkdir $run
    set raw [file join $run $cell.spice]
    set script [file join $run extract.tcl]
    set log [file join $run magic.log]

    # Magic returns 0 after a Tcl error in its script, so the script exits 1 itself.
    set channel [open $script w]
    puts $channel [join [list \
        "if \{\[catch \{" \
        "    [list load $layout]" \
        "    extract do local" \
        "    extract no resistance" \
        "    extract all" \
        "    ext2spice lvs" \
        "    ext2spice cthresh 0" \
        "    [list ext2spice -o $raw]" \
        "\} message\]\} \{" \
        "    puts stderr \"extraction failed: \$message\"" \
        "    exit 1" \
        "\}" \
        "quit -noprompt"] \n]
    close $channel

    set here [pwd]
    cd $run
    try {
        exec {*}$magic -dnull -noconsole -rcfile $rcfile $script << {} >& $log
    } trap CHILDSTATUS {} {
        error "$layout: Magic failed, see $log\n[log_tail $log]"
    } trap CHILDKILLED {} {
        error "$layout: Magic was killed, see $log\n[log_tail $log]"
    } on error {message} {
        error "$layout: Magic did not run: $message"
    } finally {
        cd $here
    }
    if {![file exists $raw]} {
        error "$raw: Magic wrote no netlist for $cell, see $log"
    }

    # STRESS
    # Magic writes no sa, sb or sd. They go into the raw netlist, so the checks read what is published.
    if {$stress ne {}} {
        add_stress $raw $cell $stress [file tail $cdl]
    } else {
        add_comment $raw "no sa, sb or sd: the extracted comparison view without stress"
    }

    # Checks before the netlist is published
    set extracted [read_netlist $raw $cell]
    check_ports $extracted [read_netlist $reference $cell]
    if {[llength [dict get $extracted devices]] == 0} {
        error "$raw: $cell has no devices"
    }

    set channel [open $outfile.partial w]
    puts -nonewline $channel [sorted_capacitors $raw]
    close $channel
    set written [read_netlist $outfile.partial $cell]
    if {[dict get $written devices] ne [dict get $extracted devices]
        || [llength [dict get $written capacitors]] != [llength [dict get $extracted capacitors]]} {
        file delete $outfile.partial
        error "$raw: devices or capacitors of $cell changed while sorting the capacitors"
    }
    file rename -force $outfile.partial $outfile
    return $outfile
}

# Magic lists coupling capacitors in a different order on every run. We sort them by their
# nodes and number them again, so that one layout always gives the same netlist file.
proc ::suture::spice::sorted_capacitors {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set capacitors {}
    set place -1
    set number 0
    set after_capacitor 0
    foreach line $lines {
        incr number
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            if {$place < 0} {
                set place [llength $kept]
            }
            lappend capacitors [list {*}[lsort [list $a $b]] $value]
            set after_capacitor 1
            continue
        }
        if {$after_capacitor && [string index $line 0] eq "+"} {
            error "$path:$number: continuation of a capacitor line"
        }
        set after_capacitor 0
        lappend kept $line
    }
    if {$place < 0} {
        return [join $lines \n]
    }
    set index 0
    set sorted [lmap capacitor [lsort -dictionary $capacitors] {
        lassign $capacitor a b value
        set line "C$index $a $b $value"
        incr index
        set line
    }]
    return [join [linsert $kept $place {*}$sorted] \n]
}

# Decks connect the cell by position, so the extracted order must be the kit's order.
proc ::suture::spice::check_ports {netlist reference} {
    set ours [dict get $netlist ports]
    set theirs [dict get $reference ports]
    if {$ours ne $theirs} {
        error "[dict get $netlist path]: ports of [dict get $netlist cell] are \"$ours\", the kit netlist [dict get $reference path] has \"$theirs\""
    }
}

proc ::suture::spice::log_tail {path {count 5}} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# NETLIST READER
proc ::suture::spice::read_netlist {file cell} {
    if {![file readable $file]} {
        error "$file: netlist not found"
    }
    set state [scan_lines $file [dict create file $file cell $cell found 0 done 0 \
        ports {} devices {} capacitors {} names {}] netlist_line]
    if {![dict get $state found]} {
        error "$file: no .subckt $cell"
    }
    if {![dict get $state done]} {
        error "$file:[dict get $state found]: .subckt $cell has no .ends"
    }
    return [dict create path $file cell $cell ports [dict get $state ports] \
        devices [dict get $state devices] capacitors [dict get $state capacitors]]
}

# Logical lines of a netlist, continuations joined, each handed with the reader state to
# LINE_PROC, which returns the state; the scan stops once the state is done.
proc ::suture::spice::scan_lines {file state line_proc} {
    set channel [open $file r]
    try {
        set pending {}
        set number 0
        while {[gets $channel text] >= 0} {
            incr number
            if {[string index $text 0] eq "+"} {
                if {$pending eq {}} {
                    error "$file:$number: continuation line with nothing to continue"
                }
                lset pending 1 "[lindex $pending 1] [string range $text 1 end]"
                continue
            }
            if {$pending ne {}} {
                set state [$line_proc $state {*}$pending]
                if {[dict get $state done]} {
                    return $state
                }
            }
            set pending [list $number $text]
        }
        if {$pending ne {}} {
            set state [$line_proc $state {*}$pending]
        }
    } finally {
        close $channel
    }
    return $state
}

# Tokens of one logical line with "key = value" closed up, none for a blank or comment line.
proc ::suture::spice::line_tokens {text} {
    set text [string trim $text]
    if {$text eq "" || [string index $text 0] eq "*"} {
        return {}
    }
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# One logical line, continuations joined; returns the updated reader state.
proc ::suture::spice::netlist_line {state number text} {
    variable mosfet_keys
    set file [dict get $state file]
    set cell [dict get $state cell]
    set where "$file:$number"
    set tokens [line_tokens $text]
    if {[llength $tokens] == 0} {
        return $state
    }
    set text [join $tokens]
    set first [string tolower [lindex $tokens 0]]

    if {![dict get $state found]} {
        if {$first eq ".subckt" && [lindex $tokens 1] eq $cell} {
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string match -nocase params:* $token] || [string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            dict set state ports $ports
            dict set state found $number
        }
        return $state
    }

    set name [lindex $tokens 0]
    if {[string index $first 0] ni {. x m c}} {
        error "$where: unsupported line \"$text\" in .subckt $cell"
    }
    if {[string index $first 0] ne "." && [dict exists $state names $name]} {
        error "$where: device $name appears twice"
    }
    switch -glob -- $first {
        .ends {
            dict set state done 1
        }
        .* {
            error "$where: unsupported statement \"$text\" in .subckt $cell"
        }
        x* - m* {
            set positional {}
            set parameters {}
            foreach token [lrange $tokens 1 end] {
                set equals [string first = $token]
                if {$equals < 0} {
                    if {[llength $parameters] > 0} {
                        error "$where: device $name has \"$token\" after its parameters"
                    }
                    lappend positional $token
                    continue
                }
                set key [string tolower [string range $token 0 $equals-1]]
                set raw [string range $token $equals+1 end]
                if {$key eq "" || $key in $mosfet_keys} {
                    error "$where: device $name has a bad parameter \"$token\""
                }
                if {[catch {::suture::si_value $raw} value]} {
                    error "$where: parameter $key of $name is not a number: \"$raw\""
                }
                lappend parameters $key $value
            }
            if {[llength $positional] != 5} {
                error "$where: device $name has [expr {[llength $positional] - 1}] terminals, a MOSFET has 4"
            }
            lassign $positional drain gate source bulk model
            set device [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model line $number {*}$parameters]
            foreach key {w l} {
                if {![dict exists $device $key]} {
                    error "$where: device $name has no $key"
                }
            }
            dict lappend state devices $device
            dict set state names $name 1
        }
        c* {
            if {[llength $tokens] != 4} {
                error "$where: capacitor $name needs two nodes and a value"
            }
            lassign $tokens - a b raw
            if {[catch {::suture::si_value $raw} value]} {
                error "$where: value of $name is not a number: \"$raw\""
            }
            dict lappend state capacitors [dict create name $name a $a b $b value $value]
            dict set state names $name 1
        }
    }
    return $state
}

# PARALLEL DEVICES
# Devices in parallel have one model, gate, bulk and length and the same channel ends in either order.
proc ::suture::spice::connection_key {device} {
    dict with device {
        return [list $model $gate $bulk [lsort [list $drain $source]]]
    }
}

proc ::suture::spice::parallel_key {device} {
    return [list {*}[connection_key $device] [format %.6g [dict get $device l]]]
}

proc ::suture::spice::merge_parallel {devices} {
    set merged [dict create]
    foreach device $devices {
        set key [parallel_key $device]
        if {![dict exists $merged $key]} {
            dict set device parts [list [dict get $device name]]
            dict set merged $key $device
            continue
        }
        set first [dict get $merged $key]
        dict set first w [expr {[dict get $first w] + [dict get $device w]}]
        # A finger turned round has its drain area on the first device's source side.
        set turned [expr {[dict get $device drain] ne [dict get $first drain]}]
        foreach {own turned_key} {ad as as ad pd ps ps pd} {
            set other [expr {$turned ? $turned_key : $own}]
            if {[dict exists $first $own] && [dict exists $device $other]} {
                dict set first $own [expr {[dict get $first $own] + [dict get $device $other]}]
            } else {
                dict unset first $own
            }
        }
        dict lappend first parts [dict get $device name]
        dict set merged $key $first
    }
    return [dict values $merged]
}

# COMPARISON
proc ::suture::spice::size_key {device} {
    return [list [dict get $device model] [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
}

proc ::suture::spice::describe {device} {
    dict with device {
        return "$name ($model w=[format %.6g $w] l=[format %.6g $l] d=$drain g=$gate s=$source b=$bulk)"
    }
}

proc ::suture::spice::net_names {devices} {
    set nets [dict create]
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            dict set nets [dict get $device $terminal] 1
        }
    }
    return $nets
}

# Devices are compared as multisets of {model w l} after merging, then by connection where
# every net of a device also exists in the other view. Both views use the a_X_Y# net names
# that Magic gives internal nets. Matched counts devices of the first view; unnamed counts
# devices of either view that could not be looked up by name.
proc ::suture::spice::compare_devices {first second {first_label extracted} {second_label kit}} {
    set views [dict create $first_label [merge_parallel $first] $second_label [merge_parallel $second]]
    set differences {}

    # Sizes
    set counts [dict create]
    foreach label [list $first_label $second_label] {
        foreach device [dict get $views $label] {
            dict update counts [size_key $device] entry {
                dict incr entry $label
            }
        }
    }
    foreach key [lsort [dict keys $counts]] {
        set entry [dict get $counts $key]
        set a [expr {[dict exists $entry $first_label] ? [dict get $entry $first_label] : 0}]
        set b [expr {[dict exists $entry $second_label] ? [dict get $entry $second_label] : 0}]
        if {$a != $b} {
            lassign $key model w l
            lappend differences "$model w=$w l=$l: $first_label has $a, $second_label has $b"
        }
    }

    # Connections
    set matched 0
    set unnamed 0
    foreach {label other} [list $first_label $second_label $second_label $first_label] {
        set nets [net_names [dict get $views $other]]
        set connections [dict create]
        foreach device [dict get $views $other] {
            dict lappend connections [connection_key $device] $device
        }
        foreach device [dict get $views $label] {
            set comparable 1
            foreach terminal {drain gate source bulk} {
                if {![dict exists $nets [dict get $device $terminal]]} {
                    set comparable 0
                }
            }
            if {!$comparable} {
                incr unnamed
                continue
            }
            set key [connection_key $device]
            if {![dict exists $connections $key]} {
                lappend differences "$label [describe $device]: no device with these connections in $other"
                continue
            }
            set twins [dict get $connections $key]
            if {[lsearch -exact [lmap twin $twins {size_key $twin}] [size_key $device]] < 0} {
                lappend differences "$label [describe $device]: $other has [describe [lindex $twins 0]]"
                continue
            }
            if {$label eq $first_label} {
                incr matched
            }
        }
    }
    return [dict create differences $differences matched $matched unnamed $unnamed \
        counts [dict create $first_label [llength [dict get $views $first_label]] \
            $second_label [llength [dict get $views $second_label]]]]
}
