package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases mapping]
set work [file join [temporaryDirectory] mapping]
file delete -force $work
file mkdir $work

source [file join $root synth check_stat.tcl]

set our_cells {sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlclkp_1
    sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1}

# TOOLS
# A tool that is not installed fails the test; it never counts as a pass.
proc tool {name} {
    set command [auto_execok $name]
    if {$command eq {}} {
        error "$name is not on PATH"
    }
    return $command
}

# Runs a command with some variables of the environment set, and restores them after it.
proc exec_with {settings args} {
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    catch {exec {*}$args 2>@1} output options
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return -options $options $output
}

# Returns the exit status of a command and its output.
proc run {settings args} {
    set failed [catch {exec_with $settings {*}$args} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc kit_liberty {} {
    return [::suture::pdk_path libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a canned case with each FROM replaced by TO, which must all be found.
proc edited_case {case name args} {
    set text [read_text [file join $::cases $case]]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "$case has no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    return [write_case $name $text]
}

# CELL ROLES
# Our six cells, and three kit cells: a flop, an inverter and a NAND.
proc roles {} {
    set roles [dict create sky130_fd_sc_hd__dfxtp_2 sequential]
    foreach cell $::our_cells {
        dict set roles $cell ours
    }
    foreach cell {a31oi_1 and4_1 clkinv_1 nand2_1 nand3_1 nand4_1 nor2_1 xnor2_1 xor2_1} {
        dict set roles sky130_fd_sc_hd__$cell logic
    }
    return $roles
}

proc synthesised {} {
    return [::mapping::read_stat [file join $::cases synth_stat.json]]
}

proc offers {} {
    return [::mapping::offered_kinds [file join $::cases offers.txt]]
}

# LIBRARIES
# Our library is merged from the committed cell files into the test's own folder.
proc our_liberty {} {
    set path [file join $::work ours.lib]
    if {![file exists $path]} {
        set cells [lsort [glob [file join $::root liberty tt *.lib]]]
        lassign [run {} [file join $::root bin suture] merge tt $path {*}$cells] status output
        if {$status != 0} {
            error "bin/suture merge failed: $output"
        }
    }
    return $path
}

proc kit_remainder {} {
    set path [file join $::work kit_remainder.lib]
    if {![file exists $path]} {
        lassign [run {} [file join $::root bin suture] [file join $::root sta kit_remainder.tcl] \
            [kit_liberty] [our_liberty] $path] status output
        if {$status != 0} {
            error "sta/kit_remainder.tcl failed: $output"
        }
    }
    return $path
}

# YOSYS RUNS
# Maps a design with synth/map_ours.tcl into its own folder, and returns the exit status, the
# output and the folder.
proc map_design {name our_liberty {design {}} {top {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    set settings [dict create OUR_LIBERTY $our_liberty KIT_LIBERTY [kit_liberty] \
        NETLIST [file join $folder netlist.v]]
    if {$design ne ""} {
        dict set settings DESIGN $design
        dict set settings TOP $top
    }
    set yosys [tool yosys]
    lassign [run $settings {*}$yosys -q -l [file join $::work $name.log] -c [file join $::root synth map_ours.tcl]] \
        status output
    return [list $status $output $folder]
}

proc check_run {folder} {
    return [run {} [info nameofexecutable] [file join $::root synth check_mapping.tcl] $folder \
        [our_liberty] [kit_liberty]]
}

proc mapped_design {} {
    if {![info exists ::mapped_design]} {
        lassign [map_design design [our_liberty]] status output folder
        if {$status != 0} {
            error "synth/map_ours.tcl failed on synth/sequential.v: $output"
        }
        set ::mapped_design $folder
    }
    return $::mapped_design
}

# STA RUNS
proc mapped_sta {libraries {settings {}}} {
    dict set settings LIBERTY $libraries
    dict set settings NETLIST [file join [mapped_design] netlist.v]
    return [run $settings {*}[tool sta] -no_init -no_splash -exit [file join $::root sta mapped.tcl]]
}

# STAT FILES
test mapping-1 {the stat after synth gives each cell kind with its count} -body {
    synthesised
} -result {{$_AND_} 5 {$_DFFE_PN0P_} 8 {$_DFFE_PP_} 4 {$_DFF_P_} 4 {$_DLATCH_P_} 4 {$_NAND_} 1 {$_NOT_} 5 {$_XNOR_} 1 {$_XOR_} 6}

test mapping-2 {a missing stat file fails, naming the file} -body {
    set path [file join $work nostat.json]
    list [catch {::mapping::read_stat $path} message] $message
} -match glob -result "1 {*nostat.json: stat file not found}"

test mapping-3 {a stat file cut off inside its cell counts fails, naming the file} -body {
    set text [read_text [file join $cases mapped_stat.json]]
    set path [write_case cut.json [string range $text 0 [string first {"sky130_fd_sc_hd__dlxtp_1"} $text]]]
    list [catch {::mapping::read_stat $path} message] $message
} -match glob -result "1 {*cut.json: garbled JSON at character *}"

test mapping-4 {counts that do not add up to the design's cell total fail} -body {
    set path [edited_case synth_stat.json miscount.json {"$_DFF_P_": 4} {"$_DFF_P_": 5}]
    list [catch {::mapping::read_stat $path} message] $message
} -match glob -result "1 {*miscount.json: the design's num_cells is 38, but its cell types add up to 39}"

test mapping-5 {a stat without the design's totals fails} -body {
    set path [edited_case synth_stat.json nodesign.json {"design"} {"other"}]
    list [catch {::mapping::read_stat $path} message] $message
} -match glob -result "1 {*nodesign.json: no design cell counts*}"

# DFFLIBMAP OFFERS
test mapping-6 {dfflibmap -info gives one cell of ours for each of four kinds} -body {
    offers
} -result {{$_DFF_P_} sky130_fd_sc_hd__dfxtp_1 {$_DFF_PN0_} sky130_fd_sc_hd__dfrtp_4 {$_DFFE_PP_} sky130_fd_sc_hd__edfxtp_1 {$_DLATCH_P_} sky130_fd_sc_hd__dlxtp_1}

test mapping-7 {a line that dfflibmap is not known to write fails with its line number} -body {
    set path [edited_case offers.txt odd_offers.txt "  final dff/dlatch cell mappings:" "  final mappings"]
    list [catch {::mapping::offered_kinds $path} message] $message
} -match glob -result "1 {*odd_offers.txt:6: unexpected line \"  final mappings\"}"

test mapping-8 {a missing dfflibmap file fails, naming the file} -body {
    list [catch {::mapping::offered_kinds [file join $work nooffers.txt]} message] $message
} -match glob -result "1 {*nooffers.txt: dfflibmap -info output not found}"

# FIT BEFORE MAPPING
test mapping-9 {every kind of the design fits a cell of ours} -body {
    ::mapping::check_fit [synthesised] [offers]
} -result {}

test mapping-10 {a negative-edge flop fits no cell of ours, and the check names its kind} -body {
    ::mapping::check_fit [dict create {$_DFF_N_} 1 {$_NOT_} 1] [offers]
} -result {{$_DFF_N_: 1 in the design, and no cell of ours has the clock edge and asynchronous pins of $_DFF_N_}}

test mapping-11 {an enable and a synchronous reset are built from logic, an inverted asynchronous reset is not} -body {
    set design [dict create {$_SDFFE_PP0P_} 2 {$_DFFE_PN_} 1 {$_DFF_PP0_} 3 {$_DFFE_PN0N_} 1]
    ::mapping::check_fit $design [offers]
} -result {{$_DFF_PP0_: 3 in the design, and no cell of ours has the clock edge and asynchronous pins of $_DFF_PP0_}}

test mapping-12 {a coarse cell left after synth and a design without flops fail} -body {
    ::mapping::check_fit [dict create {$dff} 1 {$_AND_} 2] [offers]
} -result {{$dff: 1 in the design, a cell type that is neither a gate nor a flop or latch} {the design has no flop or latch after synth}}

# CHECK AFTER MAPPING
test mapping-13 {the mapped design passes and gives our cells with their counts} -body {
    set mapped [::mapping::read_stat [file join $cases mapped_stat.json]]
    ::mapping::check_mapping [synthesised] $mapped [offers] [roles]
} -result {sky130_fd_sc_hd__dfrtp_4 8 sky130_fd_sc_hd__dfxtp_1 4 sky130_fd_sc_hd__dlxtp_1 4 sky130_fd_sc_hd__edfxtp_1 4}

test mapping-14 {an internal flop left unmapped fails, naming its kind} -body {
    set path [edited_case mapped_stat.json unmapped.json {"sky130_fd_sc_hd__dfrtp_4"} {"$_DFF_PN0_"}]
    set mapped [::mapping::read_stat $path]
    list [catch {::mapping::check_mapping [synthesised] $mapped [offers] [roles]} message] $message
} -result {1 {the mapping check fails:
  $_DFF_PN0_: 8 left unmapped
  20 flops and latches after synth, but 12 cells of ours after mapping}}

test mapping-15 {a flop on a kit cell that is not in our library fails, naming the cell} -body {
    set path [edited_case mapped_stat.json foreign.json {"sky130_fd_sc_hd__dfxtp_1"} {"sky130_fd_sc_hd__dfxtp_2"}]
    set mapped [::mapping::read_stat $path]
    list [catch {::mapping::check_mapping [synthesised] $mapped [offers] [roles]} message] $message
} -result {1 {the mapping check fails:
  sky130_fd_sc_hd__dfxtp_2: 4 flops or latches on a cell that is not in our library
  20 flops and latches after synth, but 16 cells of ours after mapping}}

test mapping-16 {one cell of ours more or fewer than the flops and latches of synth fails} -body {
    set outcome {}
    foreach count {3 5} {
        set mapped [dict replace [::mapping::read_stat [file join $cases mapped_stat.json]] sky130_fd_sc_hd__dlxtp_1 $count]
        lappend outcome [::mapping::check_mapped [synthesised] $mapped [roles]]
    }
    return $outcome
} -result {{{20 flops and latches after synth, but 19 cells of ours after mapping}} {{20 flops and latches after synth, but 21 cells of ours after mapping}}}

test mapping-17 {a cell that is in no library read fails} -body {
    set mapped [dict replace [::mapping::read_stat [file join $cases mapped_stat.json]] blackbox 1]
    ::mapping::check_mapped [synthesised] $mapped [roles]
} -result {{blackbox: 1 of a cell that is in no library read}}

# YOSYS
test mapping-18 {the design maps with every flop and latch on our four cells} -body {
    lassign [check_run [mapped_design]] status output
    list $status [regexp {20 flops and latches, all on our cells \(8 sky130_fd_sc_hd__dfrtp_4, 4 sky130_fd_sc_hd__dfxtp_1,\
        4 sky130_fd_sc_hd__dlxtp_1, 4 sky130_fd_sc_hd__edfxtp_1\)} $output]
} -result {0 1}

test mapping-19 {our library without dfrtp_4 fails the mapping, naming the counter's kind} -body {
    set copy [file join $work without_dfrtp_4.lib]
    set kept [lsearch -all -inline -not $our_cells sky130_fd_sc_hd__dfrtp_4]
    lassign [run {} [file join $root bin suture] subset_library [our_liberty] $copy {*}$kept] status output
    if {$status != 0} {
        error "bin/suture subset_library failed: $output"
    }
    lassign [map_design without_dfrtp_4 $copy] status output folder
    list [expr {$status != 0}] [string match {*$_DFFE_PN0P_: 8 in the design, and no cell of ours*} $output] \
        [file exists [file join $folder netlist.v]]
} -result {1 1 0}

test mapping-20 {a design whose only flop has a negative clock fails the mapping, naming its kind} -body {
    lassign [map_design negative_clock [our_liberty] [file join $cases negative_clock.v] negative_clock] \
        status output folder
    list [expr {$status != 0}] [string match {*$_DFF_N_: 1 in the design, and no cell of ours*} $output] \
        [file exists [file join $folder netlist.v]]
} -result {1 1 0}

test mapping-21 {left alone, dfflibmap puts the negative-edge flop on dfxtp_1 with a clock inverter} -body {
    set stat [file join $work negative_alone.json]
    set script [join [list \
        "read_verilog [file join $cases negative_clock.v]" \
        "synth -top negative_clock" \
        "dfflibmap -liberty [our_liberty]" \
        "abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty [kit_liberty]" \
        "opt_clean" \
        "tee -q -o $stat stat -json"] "; "]
    lassign [run {} {*}[tool yosys] -q -p $script] status output
    if {$status != 0} {
        error "yosys failed: $output"
    }
    set mapped [::mapping::read_stat $stat]
    list $mapped [::mapping::check_mapped [dict create {$_DFF_N_} 1] $mapped [roles]]
} -result {{sky130_fd_sc_hd__clkinv_1 1 sky130_fd_sc_hd__dfxtp_1 1} {}}

# OPENSTA
test mapping-22 {our delivered library times the netlist with every register from our file} -body {
    lassign [mapped_sta [list [our_liberty] [kit_remainder]]] status output
    list $status [string match "*Registers: 20, every one from suture_sky130_fd_sc_hd__tt_025C_1v80 in [our_liberty]\n*" $output] \
        [regexp {\nWorst slack: max -?[0-9]+\.[0-9]{6}, min -?[0-9]+\.[0-9]{6}\n} $output]
} -result {0 1 1}

test mapping-23 {a missing Liberty file fails, naming the file} -body {
    set path [file join $work nokit_tt.lib]
    lassign [mapped_sta [list [our_liberty] $path]] status output
    list [expr {$status != 0}] [string match "*mapped.tcl: cannot read $path*" $output]
} -result {1 1}

test mapping-24 {a garbled SDC fails, naming the file} -body {
    set path [file join $cases garbled.sdc]
    lassign [mapped_sta [list [kit_liberty]] [dict create CONSTRAINTS $path]] status output
    list [expr {$status != 0}] [string match "*mapped.tcl: read_sdc $path: *" $output]
} -result {1 1}

test mapping-25 {our library read beside the whole kit fails} -body {
    lassign [mapped_sta [list [our_liberty] [kit_liberty]]] status output
    list [expr {$status != 0}] [string match "*mapped.tcl: read_liberty [kit_liberty]: Warning*" $output]
} -result {1 1}

test mapping-26 {registers that link to another file than the one named fail} -body {
    lassign [mapped_sta [list [kit_liberty]] [dict create REGISTER_LIBERTY [our_liberty]]] status output
    list [expr {$status != 0}] [regexp {mapped.tcl: register \S+ \(sky130_fd_sc_hd__\w+\) links to sky130_fd_sc_hd__tt_025C_1v80 in } $output]
} -result {1 1}

# NOTE
proc note_folder {name delivered_pins} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {mapped_stat.json offers.txt} {
        file copy [file join $::cases $file] $folder
    }
    set channel [open [file join $folder check.txt] w]
    puts $channel "check_mapping.tcl: 20 flops and latches, all on our cells (8 sky130_fd_sc_hd__dfrtp_4), 1.0 s"
    close $channel
    foreach {run pins max min slack} [list \
            delivered $delivered_pins none none "2.451240, min 0.355454" \
            refined 24 "4 latch setup, 20 setup" "24 hold" "1.992316, min 0.238844" \
            kit 32 "4 latch setup, 8 recovery, 20 setup" "24 hold, 8 removal" "1.993033, min 0.232848"] {
        set channel [open [file join $folder $run.rpt] w]
        puts $channel "Register data pins: $pins\nRegister checks max: $max\nRegister checks min: $min"
        puts $channel "Worst slack: max $slack\nOpenSTA 3.1.0"
        close $channel
    }
    return $folder
}

proc write_note {folder} {
    set out [file join $folder note.md]
    lassign [run {} [info nameofexecutable] [file join $::root sta mapping_report.tcl] $folder $out] status output
    if {$status == 0} {
        set output [read_text $out]
    }
    return [list $status $output]
}

test mapping-27 {the note gives each library's slacks and says when the delivered library has no register checks} -body {
    set outcome {}
    foreach pins {0 24} {
        lassign [write_note [note_folder note_$pins $pins]] status text
        lappend outcome $status [string match "*| delivered library | 2.451 | 0.355 | none | none |*" $text] \
            [string match "*| kit tt library | 1.993 | 0.233 |*" $text] \
            [string match "*The delivered library carries no setup or hold table*" $text] \
            [string match "*also makes 8 recovery and 8 removal checks*" $text]
    }
    return $outcome
} -result {0 1 1 1 1 0 1 1 0 1}

test mapping-28 {a timing report without its slack line or with it twice fails, naming the file} -body {
    set line "Worst slack: max 1.992316, min 0.238844\n"
    set outcome {}
    foreach {name replacement} [list noslack "" twice $line$line] {
        set folder [note_folder $name 0]
        set path [file join $folder refined.rpt]
        write_case $name/refined.rpt [string map [list $line $replacement] [read_text $path]]
        lassign [write_note $folder] status output
        lappend outcome $status [string match "*$path: * \"^Worst slack:*" $output]
    }
    return $outcome
} -result {1 1 1 1}

cleanupTests
