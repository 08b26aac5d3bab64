package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set cases [file join [file dirname [file normalize [info script]]] cases]
set cell sky130_fd_sc_hd__dfxtp_1
set work [file join [temporaryDirectory] netlist]
file delete -force $work
file mkdir $work

# Kit files are looked up inside the tests, so that a missing kit fails them instead of the file.
proc kit_netlist {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc view {name} {
    if {![info exists ::views($name)]} {
        switch -- $name {
            extracted { set path [file join $::work dfxtp_1.spice] }
            kit { set path [kit_netlist] }
        }
        set ::views($name) [::suture::spice::read_netlist $path $::cell]
    }
    return $::views($name)
}

proc stub {mode} {
    return [list [info nameofexecutable] [file join $::cases magic_stub.tcl] $mode]
}

proc find_device {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

proc without_device {devices name} {
    return [lmap device $devices {
        if {[dict get $device name] eq $name} continue
        set device
    }]
}

proc replace_device {devices name key value} {
    return [lmap device $devices {
        if {[dict get $device name] eq $name} {
            dict set device $key $value
        }
        set device
    }]
}

# EXTRACTION
test extract-1 {dfxtp_1 extracts with the kit's port order} -body {
    set path [::suture::spice::extract_cell $cell [file join $work dfxtp_1.spice]]
    set netlist [::suture::spice::read_netlist $path $cell]
    list [file tail $path] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [expr {[llength [dict get $netlist capacitors]] > 0}] \
        [file exists [file join $work dfxtp_1.spice.run magic.log]]
} -result {dfxtp_1.spice {CLK D VGND VNB VPB VPWR Q} 24 1 1}

test extract-2 {every extracted device carries diffusion areas and perimeters} -body {
    set missing {}
    foreach device [dict get [view extracted] devices] {
        foreach key {ad as pd ps} {
            if {![dict exists $device $key] || [dict get $device $key] <= 0.0} {
                lappend missing [dict get $device name].$key
            }
        }
    }
    set missing
} -result {}

test extract-3 {the kit's plain netlist carries none} -body {
    set found {}
    foreach device [dict get [view kit] devices] {
        foreach key {ad as pd ps} {
            if {[dict exists $device $key]} {
                lappend found [dict get $device name].$key
            }
        }
    }
    list [llength [dict get [view kit] devices]] $found
} -result {24 {}}

test extract-4 {extracted and kit netlists have the same devices and connections} -body {
    set report [::suture::spice::compare_devices [dict get [view extracted] devices] \
        [dict get [view kit] devices]]
    list [dict get $report differences] [dict get $report matched] [dict get $report unnamed] \
        [dict get $report counts]
} -result {{} 24 0 {extracted 24 kit 24}}

test extract-5 {a second extraction writes the same file} -body {
    set again [::suture::spice::extract_cell $cell [file join $work dfxtp_1_again.spice]]
    set first [open [file join $work dfxtp_1.spice] r]
    set second [open $again r]
    set same [expr {[read $first] eq [read $second]}]
    close $first
    close $second
    set same
} -result 1

test extract-6 {a missing layout fails, names the file and removes a stale netlist} -body {
    set stale [file join $work nocell.spice]
    set channel [open $stale w]
    puts $channel "* stale"
    close $channel
    list [catch {::suture::spice::extract_cell sky130_fd_sc_hd__nocell $stale} message] \
        [string match "*sky130_fd_sc_hd__nocell.mag: layout of sky130_fd_sc_hd__nocell not found" $message] \
        [file exists $stale]
} -result {1 1 0}

test extract-7 {a Magic run that exits with an error fails and names the layout} -setup {
    set saved $::suture::spice::magic
    set ::suture::spice::magic [stub fail]
} -body {
    set out [file join $work stub_fail.spice]
    list [catch {::suture::spice::extract_cell $cell $out} message] \
        [string match "*/$cell.mag: Magic failed*stand-in refused*" $message] [file exists $out]
} -cleanup {
    set ::suture::spice::magic $saved
} -result {1 1 0}

test extract-8 {a Magic run that writes no netlist fails} -setup {
    set saved $::suture::spice::magic
    set ::suture::spice::magic [stub silent]
} -body {
    set out [file join $work stub_silent.spice]
    list [catch {::suture::spice::extract_cell $cell $out} message] \
        [string match "*stub_silent.spice.run/$cell.spice: Magic wrote no netlist*" $message] \
        [file exists $out]
} -cleanup {
    set ::suture::spice::magic $saved
} -result {1 1 0}

test extract-9 {an extracted netlist without the cell's subckt fails} -setup {
    set saved $::suture::spice::magic
    set ::suture::spice::magic [stub other_cell]
} -body {
    set out [file join $work stub_other.spice]
    list [catch {::suture::spice::extract_cell $cell $out} message] \
        [string match "*stub_other.spice.run/$cell.spice: no .subckt $cell" $message] \
        [file exists $out]
} -cleanup {
    set ::suture::spice::magic $saved
} -result {1 1 0}

test extract-10 {ports in another order than the kit's fail and name both files} -body {
    set swapped [::suture::spice::read_netlist [file join $cases netlist_port_order.spice] $cell]
    list [catch {::suture::spice::check_ports $swapped [view kit]} message] \
        [string match "*netlist_port_order.spice: ports of $cell are \"D CLK *\", the kit netlist *sky130_fd_sc_hd.spice has \"CLK D *\"" $message]
} -result {1 1}

test extract-11 {every extracted device carries the stress values of the kit's CDL} -body {
    set channel [open [file join $work dfxtp_1.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set devices [lsearch -all -inline -regexp $lines {^X}]
    set stressed [lsearch -all -inline -regexp $devices { sa=0\.265 sb=0\.265 sd=0\.28$}]
    set values [lsort -unique [lmap device [dict get [view extracted] devices] {
        list [dict get $device sa] [dict get $device sb] [dict get $device sd]
    }]]
    list [llength $devices] [llength $stressed] $values \
        [string match "* sa, sb and sd of every device from the kit's CDL: sa=0.265 sb=0.265 sd=0.28 (sky130_fd_sc_hd.cdl, .SUBCKT $cell)" [lindex $lines 1]]
} -result {24 24 {{0.265 0.265 0.28}} 1}

test extract-12 {the view without stress holds the same devices and no stress values} -body {
    set path [::suture::spice::extract_cell $cell [file join $work dfxtp_1_nostress.spice] -stress none]
    set plain [dict get [::suture::spice::read_netlist $path $cell] devices]
    set stripped [lmap device [dict get [view extracted] devices] {
        dict remove $device sa sb sd
    }]
    set carrying [lmap device $plain {
        if {![dict exists $device sa] && ![dict exists $device sb] && ![dict exists $device sd]} continue
        dict get $device name
    }]
    list [llength $plain] $carrying [expr {$plain eq $stripped}]
} -result {24 {} 1}

test extract-13 {a stress option other than cdl or none fails} -body {
    list [catch {::suture::spice::extract_cell $cell [file join $work bad_option.spice] -stress kit} message] \
        $message
} -result {1 {extract_cell: -stress is cdl or none, not "kit"}}

test extract-14 {the shell command keeps the view without stress off the delivered netlist's path} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    list [catch {::suture::commands::extract $root $cell -stress none} first] $first \
        [catch {::suture::commands::extract $root $cell -output} second] $second \
        [catch {::suture::commands::extract $root $cell -view none} third] $third
} -result {1 {extract: the view without stress needs its own -output, not the delivered netlist's path} 1 {extract: -output needs a value} 1 {extract: unknown option "-view"; expected -stress, -output}}

# CDL
test cdl-1 {a cell whose CDL devices carry two sets of stress values stops the extraction} -body {
    set out [file join $work two_sets.spice]
    list [catch {::suture::spice::extract_cell $cell $out -cdl [file join $cases cdl two_sets.cdl]} message] \
        [string match "*two_sets.cdl: the devices of $cell carry 2 sets of sa, sb and sd: sa=0.265, sb=0.265, sd=0.28 on 2 (MN0 first); sa=0.3, sb=0.265, sd=0.28 on 1 (MP0 first)*" $message] \
        [file exists $out]
} -result {1 1 0}

test cdl-2 {a CDL without the cell stops the extraction and names the cell} -body {
    list [catch {::suture::spice::extract_cell $cell [file join $work no_cell.spice] \
        -cdl [file join $cases cdl no_cell.cdl]} message] \
        [string match "*no_cell.cdl: no .SUBCKT $cell in the CDL netlist" $message]
} -result {1 1}

test cdl-3 {a missing CDL file stops the extraction and names its path} -body {
    list [catch {::suture::spice::extract_cell $cell [file join $work no_file.spice] \
        -cdl [file join $cases cdl nofile.cdl]} message] \
        [string match "*/cdl/nofile.cdl: CDL netlist not found" $message]
} -result {1 1}

test cdl-4 {a device without sd is a second set} -body {
    list [catch {::suture::spice::cdl_stress [file join $cases cdl no_sd.cdl] $cell} message] \
        [string match "*no_sd.cdl: the devices of $cell carry 2 sets*sa=0.265, sb=0.265, no sd on 1 (MP0 first)*" $message]
} -result {1 1}

test cdl-5 {text parameters are kept, and the four numbers are read in any case and across lines} -body {
    set netlist [::suture::spice::read_cdl [file join $cases cdl one_set.cdl] $cell]
    set devices [dict get $netlist devices]
    list [dict get $netlist ports] [llength $devices] \
        [dict get [lindex $devices 1] other topography] [dict get [lindex $devices 1] other corner] \
        [lindex [dict get [lindex $devices 1] numbers m] 1] \
        [lindex [dict get [lindex $devices 2] numbers sa] 0] \
        [::suture::spice::cdl_stress [file join $cases cdl one_set.cdl] $cell]
} -result {{CLK D VGND VNB VPB VPWR Q} 3 normal {$odd} 2.0 0.2650 {sa 0.265 sb 0.265 sd 0.28}}

test cdl-6 {an extraction from a CDL with text parameters writes its stress values} -body {
    set path [::suture::spice::extract_cell $cell [file join $work one_set.spice] \
        -cdl [file join $cases cdl one_set.cdl]]
    lsort -unique [lmap device [dict get [::suture::spice::read_netlist $path $cell] devices] {
        list [dict get $device sa] [dict get $device sb] [dict get $device sd]
    }]
} -result {{0.265 0.265 0.28}}

test cdl-7 {an sa that is not a number fails with the file and line} -body {
    list [catch {::suture::spice::read_cdl [file join $cases cdl bad_sa.cdl] $cell} message] \
        [string match "*bad_sa.cdl:5: parameter sa of MP0 is not a number: \"wide\"" $message]
} -result {1 1}

test cdl-8 {a subcircuit instance and a missing .ENDS fail} -body {
    list [catch {::suture::spice::read_cdl [file join $cases cdl instance.cdl] $cell} first] \
        [string match "*instance.cdl:5: unsupported line \"XI0 *\" in .SUBCKT $cell*" $first] \
        [catch {::suture::spice::read_cdl [file join $cases cdl no_ends.cdl] $cell} second] \
        [string match "*no_ends.cdl:3: .SUBCKT $cell has no .ENDS" $second]
} -result {1 1 1 1}

test cdl-9 {each kit has its own CDL path, and an unknown kit fails} -body {
    list [::suture::spice::kit_cdl sky130_fd_sc_hd] [::suture::spice::kit_cdl sky130_fd_sc_hdll] \
        [catch {::suture::spice::kit_cdl nokit} message] $message
} -result [list [file join [file normalize $::env(PDK_ROOT)] sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl] \
    [file join [file normalize $::env(PDK_ROOT)] sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl] \
    1 {no CDL netlist is known for kit nokit}]

test cdl-10 {each of the six cells carries one set of stress values in the kit's CDL} -body {
    set cdl [::suture::spice::kit_cdl sky130_fd_sc_hd]
    lsort -unique [lmap name {dfxtp_1 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_1} {
        ::suture::spice::cdl_stress $cdl sky130_fd_sc_hd__$name
    }]
} -result {{sa 0.265 sb 0.265 sd 0.28}}

test cdl-11 {a stress value with a unit suffix fails, because it is copied as text into a micron netlist} -body {
    list [catch {::suture::spice::cdl_stress [file join $cases cdl suffix.cdl] $cell} message] \
        [string match "*suffix.cdl:4: sa of MN0 in $cell is \"0.265u\", not a plain number in microns" $message]
} -result {1 1}

# READER
test read-1 {the kit's micron suffix reads in the netlist's own scale} -body {
    set device [find_device [dict get [view kit] devices] X9]
    list [dict get $device model] [dict get $device w] [dict get $device l] \
        [dict get [find_device [dict get [view kit] devices] X1] w]
} -result {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15 0.65}

test read-2 {continuation lines join their device} -body {
    set netlist [::suture::spice::read_netlist [file join $cases netlist_parallel.spice] parallel]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get [lindex [dict get $netlist capacitors] 0] value]
} -result {{A Y VGND VNB VPB VPWR} 5 5e-16}

test read-3 {a garbled line fails with the file and line} -body {
    list [catch {::suture::spice::read_netlist [file join $cases netlist_garbled.spice] garbled} message] \
        [string match "*netlist_garbled.spice:7: parameter w of X2 is not a number: \"wide\"" $message]
} -result {1 1}

test read-4 {a missing netlist file fails with its name} -body {
    list [catch {::suture::spice::read_netlist [file join $cases nofile.spice] garbled} message] \
        [string match "*nofile.spice: netlist not found" $message]
} -result {1 1}

test read-5 {a cell that is not in the netlist fails with the file} -body {
    list [catch {::suture::spice::read_netlist [file join $cases netlist_parallel.spice] nocell} message] \
        [string match "*netlist_parallel.spice: no .subckt nocell" $message]
} -result {1 1}

# PARALLEL DEVICES
test merge-1 {parallel fingers merge in either orientation, other lengths stay apart} -body {
    set netlist [::suture::spice::read_netlist [file join $cases netlist_parallel.spice] parallel]
    lmap device [::suture::spice::merge_parallel [dict get $netlist devices]] {
        list [dict get $device parts] [dict get $device w] [dict get $device l] \
            [expr {[dict exists $device ad] ? [format %.3g [dict get $device ad]] : "-"}] \
            [expr {[dict exists $device ps] ? [format %.3g [dict get $device ps]] : "-"}]
    }
} -result {{{X0 X1} 0.84 0.15 0.5 5.2} {{X2 X3} 2.0 0.15 0.2 4.2} {X4 0.42 0.3 - -}}

test merge-2 {the kit's dfrtp_4 output fingers merge} -body {
    set netlist [::suture::spice::read_netlist [kit_netlist] sky130_fd_sc_hd__dfrtp_4]
    set merged [::suture::spice::merge_parallel [dict get $netlist devices]]
    list [llength [dict get $netlist devices]] [llength $merged]
} -result {34 28}

# COMPARISON
test compare-1 {an extra extracted device is reported} -body {
    set report [::suture::spice::compare_devices [dict get [view extracted] devices] \
        [without_device [dict get [view kit] devices] X11]]
    dict get $report differences
} -result [list \
    {sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15: extracted has 2, kit has 1} \
    {extracted X4 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=Q g=a_1059_315# s=VPWR b=VPB): no device with these connections in kit}]

test compare-2 {an extra kit device is reported} -body {
    set report [::suture::spice::compare_devices [without_device [dict get [view extracted] devices] X4] \
        [dict get [view kit] devices]]
    dict get $report differences
} -result [list \
    {sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15: extracted has 1, kit has 2} \
    {kit X11 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=VPWR g=a_1059_315# s=Q b=VPB): no device with these connections in extracted}]

test compare-3 {a device on another gate net is reported from both sides} -body {
    set report [::suture::spice::compare_devices [dict get [view extracted] devices] \
        [replace_device [dict get [view kit] devices] X11 gate a_891_413#]]
    dict get $report differences
} -result [list \
    {extracted X4 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=Q g=a_1059_315# s=VPWR b=VPB): no device with these connections in kit} \
    {kit X11 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=VPWR g=a_891_413# s=Q b=VPB): no device with these connections in extracted}]

test compare-4 {a wider kit device is reported by size and by connection} -body {
    set report [::suture::spice::compare_devices [dict get [view extracted] devices] \
        [replace_device [dict get [view kit] devices] X11 w 1.01]]
    dict get $report differences
} -result [list \
    {sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15: extracted has 2, kit has 1} \
    {sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.15: extracted has 0, kit has 1} \
    {extracted X4 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=Q g=a_1059_315# s=VPWR b=VPB): kit has X11 (sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.15 d=VPWR g=a_1059_315# s=Q b=VPB)} \
    {kit X11 (sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.15 d=VPWR g=a_1059_315# s=Q b=VPB): extracted has X4 (sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 d=Q g=a_1059_315# s=VPWR b=VPB)}]

test compare-5 {devices on nets the other view does not name are counted, not matched} -body {
    set report [::suture::spice::compare_devices \
        [replace_device [dict get [view extracted] devices] X4 gate a_9_9#] [dict get [view kit] devices]]
    list [dict get $report matched] [dict get $report unnamed] [llength [dict get $report differences]]
} -result {23 1 1}

cleanupTests
