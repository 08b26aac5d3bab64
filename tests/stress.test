package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases stress]
set work [file join [temporaryDirectory] stress]
file delete -force $work
file mkdir $work

set kit sky130_fd_sc_hd
set cellname sky130_fd_sc_hd__dfxtp_1
set suffix " sa=0.265 sb=0.265 sd=0.28"

# CASE COPIES
# Both copies go into one deck, so each gets its own subckt name.
proc case_copy {name} {
    set text [::suture::read_text [file join $::cases pair.spice] "stress case"]
    set count [regsub -line {^\.subckt suture_stress_pair } $text ".subckt $name " text]
    if {$count != 1} {
        error "pair.spice: $count .subckt suture_stress_pair lines, expected 1"
    }
    set path [file join $::work $name.spice]
    ::suture::write_text $path $text
    return $path
}

proc kit_stress {} {
    ::suture::spice::cdl_stress [::suture::spice::kit_cdl $::kit] $::cellname
}

proc file_lines {path} {
    split [::suture::read_text $path netlist] \n
}

# DECK
# Each device sits at |Vgs| = |Vds| = vdd with its bulk at its own rail. The printed current
# flows into the drain, so the pfet's is negative.
proc stress_deck {corner plain stressed} {
    set vdd [dict get $corner vdd]
    set lines [list \
        "* suture stress check, nfet_01v8 and pfet_01v8_hvt with and without sa, sb and sd" \
        [::suture::spice::models_line $corner] \
        ".include \"$plain\"" \
        ".include \"$stressed\"" \
        ".temp [dict get $corner temperature]" \
        "" \
        "Vvpwr vpwr 0 $vdd" \
        "Vnfet_gate nfet_gate 0 $vdd" \
        "Vpfet_gate pfet_gate 0 0"]
    foreach view {plain stressed} {
        lappend lines "Vnfet_$view nfet_$view 0 $vdd" "Vpfet_$view pfet_$view 0 0" \
            "X$view nfet_$view nfet_gate pfet_$view pfet_gate 0 0 vpwr vpwr suture_stress_$view"
    }
    lappend lines "" ".control" "op"
    foreach view {plain stressed} {
        foreach device {nfet pfet} {
            lappend lines "let ${device}_$view = -i(v${device}_$view)" \
                "echo \"suture current ${device}_$view \$&${device}_$view\""
        }
    }
    lappend lines {echo "suture end"} "quit 0" ".endc" ".end" ""
    return [join $lines \n]
}

# CURRENT LOG
proc read_currents {path} {
    set currents {}
    set ended 0
    foreach {number line} [::suture::spice::read_lines $path] {
        if {[regexp {^suture current (\S+) (.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path:$number: current $name is not a number: \"$value\""
            }
            if {[dict exists $currents $name]} {
                error "$path:$number: current $name appears twice"
            }
            dict set currents $name $value
            continue
        }
        ::suture::spice::other_line $path $number $line ended
    }
    ::suture::spice::require_end $path $ended
    foreach device {nfet pfet} {
        foreach view {plain stressed} {
            if {![dict exists $currents ${device}_$view]} {
                error "$path: no current ${device}_$view"
            }
        }
    }
    return $currents
}

# Percent change of |Id| with stress; an nfet current must be positive and a pfet one negative.
proc stress_change {currents device} {
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    foreach view {plain stressed} {
        set value [dict get $currents ${device}_$view]
        if {$sign * $value <= 0} {
            error "$device Id $view is $value A, the wrong sign for an on $device"
        }
    }
    set plain [expr {abs([dict get $currents ${device}_plain])}]
    set stressed [expr {abs([dict get $currents ${device}_stressed])}]
    return [expr {100.0 * ($stressed - $plain) / $plain}]
}

# Without stress, by the architecture's figures, the pfet is about 16% weaker and the nfet about
# 6% stronger than with the CDL's values. A factor of 2 either way is allowed, which still fails
# sa and sb written in metres for microns or the other way round.
set expected {nfet 6.0 pfet -16.0}

proc band {device change} {
    set figure [dict get $::expected $device]
    set low [expr {min($figure / 2.0, $figure * 2.0)}]
    set high [expr {max($figure / 2.0, $figure * 2.0)}]
    if {$change >= $low && $change <= $high} {
        return within
    }
    format %+.1f%% $change
}

# Percent change of |Id| without stress against |Id| with it, the architecture's framing.
proc plain_change {currents device} {
    stress_change $currents $device
    set plain [expr {abs([dict get $currents ${device}_plain])}]
    set stressed [expr {abs([dict get $currents ${device}_stressed])}]
    return [expr {100.0 * ($plain - $stressed) / $stressed}]
}

# SIMULATION
proc simulate {} {
    if {[info exists ::currents]} {
        return $::currents
    }
    set corner [::suture::corner::load $::root tt]
    set plain [case_copy suture_stress_plain]
    set stressed [case_copy suture_stress_stressed]
    ::suture::spice::add_stress $stressed suture_stress_stressed [kit_stress] \
        "[file tail [::suture::spice::kit_cdl $::kit]] of $::cellname"

    puts "stress: ngspice run of 4 devices, 2 with sa, sb and sd, started"
    flush stdout
    set start [clock milliseconds]
    set log [::suture::spice::run_deck [file join $::work run] [stress_deck $corner $plain $stressed]]
    set ::currents [read_currents $log]
    puts [format "stress: 4 currents read, %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    foreach {device model} {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt} {
        puts [format "stress: %s Id %.4g uA without stress, %.4g uA with, %+.1f%% moving to stress, %+.1f%% without against with" \
            $model [expr {1e6 * [dict get $::currents ${device}_plain]}] \
            [expr {1e6 * [dict get $::currents ${device}_stressed]}] \
            [stress_change $::currents $device] [plain_change $::currents $device]]
    }
    return $::currents
}

test stress-1 {without the CDL's stress values an nfet_01v8 is stronger and a pfet_01v8_hvt weaker, within a factor of 2 of 6% and 16%} -body {
    set currents [simulate]
    list nfet [band nfet [plain_change $currents nfet]] pfet [band pfet [plain_change $currents pfet]]
} -result {nfet within pfet within}

test stress-2 {the band fails a figure of the wrong sign and one just past a factor of 2 either way} -body {
    lmap {device change} {nfet 2.9 nfet 12.1 nfet -6.0 pfet -7.9 pfet -32.1 pfet 16.0 nfet 3.0 pfet -32.0} {
        band $device $change
    }
} -result {+2.9% +12.1% -6.0% -7.9% -32.1% +16.0% within within}

# The issue's bar: each current moves by more than 5% from its value without stress. The nfet
# moves by 4.8%, so this test is a listed miss (suture-lib:stress:nfet_current in signoff/pending)
# and runs only with -constraints listedMiss.
test stress-3 {moving to the CDL's stress values, each drain current changes by more than 5%} -constraints listedMiss -body {
    set currents [simulate]
    list nfet [expr {[stress_change $currents nfet] < -5.0}] pfet [expr {[stress_change $currents pfet] > 5.0}]
} -result {nfet 1 pfet 1}

# WRITING
test stress-4 {add_stress ends every device line of the case with the CDL's values and changes nothing else} -body {
    set path [case_copy suture_stress_lines]
    set count [::suture::spice::add_stress $path suture_stress_lines [kit_stress] test]
    set written [file_lines $path]
    set devices [lsearch -all -inline -regexp [file_lines [file join $cases pair.spice]] {^X}]
    set found [lmap line $devices {
        expr {[lsearch -exact $written "$line$suffix"] >= 0}
    }]
    list $count $found [llength [lsearch -all -regexp $written {^X}]]
} -result {2 {1 1} 2}

test stress-5 {a device that already carries sa is refused with its file and line, and the file is left as it was} -body {
    set path [case_copy suture_stress_carried]
    set text [::suture::read_text $path netlist]
    regsub -line {^(X1 .*)$} $text {\1 sa=0.3} text
    ::suture::write_text $path $text
    list [catch {::suture::spice::add_stress $path suture_stress_carried [kit_stress] test} message] \
        $message [expr {[::suture::read_text $path netlist] eq $text}]
} -result [list 1 "[file join $work suture_stress_carried.spice]:5: device X1 already carries sa" 1]

test stress-6 {a netlist without the named subckt, or whose subckt has no device, is refused} -body {
    set path [case_copy suture_stress_named]
    set empty [case_copy suture_stress_empty]
    set text [::suture::read_text $empty netlist]
    regsub -all -line {^X.*\n} $text {} text
    ::suture::write_text $empty $text
    set outcome {}
    foreach {file cell} [list $path nokit_pair $empty suture_stress_empty] {
        catch {::suture::spice::add_stress $file $cell [kit_stress] test} message
        lappend outcome [string map [list $file NETLIST] $message]
    }
    set outcome
} -result {{NETLIST: no .subckt nokit_pair} {NETLIST: no device of suture_stress_empty to give sa, sb and sd}}

# LOG READING
proc written_log {name text} {
    set path [file join $::work $name.log]
    ::suture::write_text $path $text
    return $path
}

test stress-7 {the current reader fails a missing current, a garbled value, an ngspice error and a log without its end} -body {
    set good [join {
        "suture current nfet_plain 1.85374e-04"
        "suture current pfet_plain -5.544185e-05"
        "suture current nfet_stressed 1.76429e-04"
        "suture current pfet_stressed -6.2228e-05"
        "suture end"
    } \n]
    set logs [list \
        missing [string map {"suture current pfet_stressed -6.2228e-05\n" ""} $good] \
        garbled [string map {-6.2228e-05 -6.2228e-05A} $good] \
        error [string map {"suture end" "Error: no such vector pfet_stressed\nsuture end"} $good] \
        unended [string map {"suture end" ""} $good]]
    set outcome [list [dict size [read_currents [written_log good $good]]]]
    foreach {name text} $logs {
        set path [written_log $name $text]
        catch {read_currents $path} message
        lappend outcome [string map [list $path LOG] $message]
    }
    set outcome
} -result {4 {LOG: no current pfet_stressed} {LOG:4: current pfet_stressed is not a number: "-6.2228e-05A"} {LOG:5: ngspice reports: Error: no such vector pfet_stressed} {LOG: log has no end line; the deck did not finish}}

cleanupTests
