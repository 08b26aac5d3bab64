namespace eval ::suture::spice {
    variable cdl_numbers {sa sb sd m}
    variable stress_keys {sa sb sd}
    # One CDL per kit, below PDK_ROOT. The hdll kit lies beside sky130A, not under its libs.ref.
    variable kit_cdl_paths {
        sky130_fd_sc_hd {sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl}
        sky130_fd_sc_hdll {sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl}
    }
}

# KIT PATH
proc ::suture::spice::kit_cdl {kit} {
    variable kit_cdl_paths
    if {![dict exists $kit_cdl_paths $kit]} {
        error "no CDL netlist is known for kit $kit"
    }
    return [::suture::kit_root_path {*}[dict get $kit_cdl_paths $kit]]
}

# CDL READER
# One subcircuit of the kit's CDL. Every line of it must be a MOS device; sa, sb, sd and m
# are read as numbers, and every other parameter stays text (the kit writes topography=normal).
proc ::suture::spice::read_cdl {file cell} {
    if {![file readable $file]} {
        error "$file: CDL netlist not found"
    }
    set state [scan_lines $file [dict create file $file cell $cell found 0 done 0 \
        ports {} devices {} names {}] cdl_line]
    if {![dict get $state found]} {
        error "$file: no .SUBCKT $cell in the CDL netlist"
    }
    if {![dict get $state done]} {
        error "$file:[dict get $state found]: .SUBCKT $cell has no .ENDS"
    }
    return [dict create path $file cell $cell ports [dict get $state ports] \
        devices [dict get $state devices]]
}

# One logical line, continuations joined; returns the updated reader state.
proc ::suture::spice::cdl_line {state number text} {
    variable cdl_numbers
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
            dict set state ports [lrange $tokens 2 end]
            dict set state found $number
        }
        return $state
    }
    if {$first eq ".ends"} {
        dict set state done 1
        return $state
    }
    if {[string index $first 0] ne "m"} {
        error "$where: unsupported line \"$text\" in .SUBCKT $cell, the CDL reader takes MOS devices only"
    }
    set name [lindex $tokens 0]
    if {[dict exists $state names $name]} {
        error "$where: device $name appears twice"
    }
    set positional {}
    set numbers {}
    set other {}
    foreach token [lrange $tokens 1 end] {
        set equals [string first = $token]
        if {$equals < 0} {
            if {[llength $numbers] + [llength $other] > 0} {
                error "$where: device $name has \"$token\" after its parameters"
            }
            lappend positional $token
            continue
        }
        set key [string tolower [string range $token 0 $equals-1]]
        set raw [string range $token $equals+1 end]
        if {$key eq "" || $raw eq ""} {
            error "$where: device $name has a bad parameter \"$token\""
        }
        if {[dict exists $numbers $key] || [dict exists $other $key]} {
            error "$where: device $name gives $key twice"
        }
        if {$key ni $cdl_numbers} {
            dict set other $key $raw
            continue
        }
        if {[catch {::suture::si_value $raw} value]} {
            error "$where: parameter $key of $name is not a number: \"$raw\""
        }
        dict set numbers $key [list $raw $value]
    }
    if {[llength $positional] != 5} {
        error "$where: device $name has [expr {[llength $positional] - 1}] terminals, a MOSFET has 4"
    }
    lassign $positional drain gate source bulk model
    dict lappend state devices [dict create name $name drain $drain gate $gate source $source \
        bulk $bulk model $model line $number numbers $numbers other $other]
    dict set state names $name 1
    return $state
}

# STRESS
# The one set of sa, sb and sd that every device of the cell's CDL subcircuit carries, as
# written there. A per-device match with the extracted layout is not built, so a cell whose
# devices differ, or that carries none, stops here.
proc ::suture::spice::cdl_stress {file cell} {
    variable stress_keys
    set netlist [read_cdl $file $cell]
    set devices [dict get $netlist devices]
    if {[llength $devices] == 0} {
        error "$file: .SUBCKT $cell has no MOS devices, so it gives no sa, sb and sd"
    }
    set sets [dict create]
    foreach device $devices {
        set key {}
        foreach stress $stress_keys {
            if {[dict exists $device numbers $stress]} {
                lappend key $stress=[format %.6g [lindex [dict get $device numbers $stress] 1]]
            } else {
                lappend key "no $stress"
            }
        }
        dict lappend sets $key [dict get $device name]
    }
    if {[dict size $sets] > 1} {
        set described [lmap {key names} $sets {
            format "%s on %d (%s first)" [join $key {, }] [llength $names] [lindex $names 0]
        }]
        error "$file: the devices of $cell carry [dict size $sets] sets of sa, sb and sd: [join $described {; }]; the extraction needs one set for the whole cell"
    }
    set first [lindex $devices 0]
    set stress [dict create]
    foreach key $stress_keys {
        if {![dict exists $first numbers $key]} {
            error "$file: the devices of $cell carry no $key"
        }
        # The value is copied as text into a netlist that ngspice scales to microns, so a unit
        # suffix would give another length.
        set text [lindex [dict get $first numbers $key] 0]
        if {![string is double -strict $text]} {
            error "$file:[dict get $first line]: $key of [dict get $first name] in $cell is \"$text\", not a plain number in microns"
        }
        dict set stress $key $text
    }
    return $stress
}

# Every device line of the cell's subckt in an extracted netlist gets the stress values at the
# end of its last physical line, and a comment names their source.
proc ::suture::spice::add_stress {path cell stress source} {
    set lines [split [::suture::read_text $path netlist] \n]
    set addition [join [lmap {key value} $stress {string cat $key = $value}]]

    # Logical lines, each a list of physical line indices
    set logical {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[string index [lindex $lines $index] 0] eq "+" && [llength $logical] > 0} {
            lset logical end [list {*}[lindex $logical end] $index]
        } else {
            lappend logical [list $index]
        }
    }

    set inside 0
    set found 0
    set count 0
    foreach group $logical {
        set text [join [lmap index $group {lindex $lines $index}]]
        set tokens [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $tokens 0]]
        if {!$inside} {
            set inside [expr {$first eq ".subckt" && [lindex $tokens 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ni {x m}} {
            continue
        }
        foreach key [dict keys $stress] {
            if {[regexp -nocase "\\m$key\\s*=" $text]} {
                error "$path:[expr {[lindex $group 0] + 1}]: device [lindex $tokens 0] already carries $key"
            }
        }
        set last [lindex $group end]
        lset lines $last "[string trimright [lindex $lines $last]] $addition"
        incr count
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {$count == 0} {
        error "$path: no device of $cell to give sa, sb and sd"
    }
    ::suture::write_text $path [join [with_comment $lines "sa, sb and sd of every device from the kit's CDL: $addition ($source, .SUBCKT $cell)"] \n]
    return $count
}

# A comment line under the leading comments of a netlist.
proc ::suture::spice::with_comment {lines text} {
    set place 0
    while {$place < [llength $lines] && [string index [lindex $lines $place] 0] eq "*"} {
        incr place
    }
    return [linsert $lines $place "* $text"]
}

proc ::suture::spice::add_comment {path text} {
    set lines [split [::suture::read_text $path netlist] \n]
    ::suture::write_text $path [join [with_comment $lines $text] \n]
}
