package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sta]
set work [file join [temporaryDirectory] clock_gate]
file delete -force $work
file mkdir $work

set gate_cell sky130_fd_sc_hd__dlclkp_1

# Our refined views of the two cells in the netlist. The dlclkp_1 file is written once the
# cell is characterised, and until then its cases fail on the missing file.
set our_gate_liberty [file join $root liberty tt refined sky130_fd_sc_hd__dlclkp_1.lib]
set our_flop_liberty [file join $root liberty tt refined sky130_fd_sc_hd__dfxtp_1.lib]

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

proc kit_liberty {} {
    return [::suture::pdk_path libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

# STA RUNS
# Returns the exit status of sta/clock_gate.tcl and its output.
proc gate_report {libraries {settings {}}} {
    set sta [tool sta]
    dict set settings LIBERTY $libraries
    set script [file join $::root sta clock_gate.tcl]
    set failed [catch {exec_with $settings {*}$sta -no_init -no_splash -exit $script} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sta did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# REPORT PARSING
# The path of one delay type to GATE, from its Startpoint line to its slack line.
proc gate_path {text delay} {
    foreach path [regexp -all -inline {Startpoint:.*?slack \((?:MET|VIOLATED)\)} $text] {
        if {[regexp "\nPath Type: $delay\n" $path] && [regexp {/GATE \(} $path]} {
            return $path
        }
    }
    error "no $delay path to GATE in the report"
}

# Endpoint text, margin line and the two slews of a path. The capture clock slew is taken from
# its source line, which ideal clocks carry unchanged to CLK.
proc path_terms {path margin_label} {
    set number {-?[0-9]+\.[0-9]+}
    if {![regexp {\nEndpoint: (\S+ \([^)]*\))} $path -> endpoint]} {
        error "no Endpoint line"
    }
    if {![regexp "($number)\\s+$number\\s+$number (\[\\^v\]) \\S+/GATE \\(" $path -> gate_slew gate_edge]} {
        error "no GATE line with a slew"
    }
    set capture [string range $path [string first "data arrival time" $path] end]
    if {![regexp "($number)\\s+$number\\s+$number\\s+clock \\S+ \\((rise|fall) edge\\)" $capture -> clock_slew clock_edge]} {
        error "no capture clock line with a slew"
    }
    if {![regexp "($number)\\s+$number\\s+$margin_label\n" $path -> margin]} {
        error "no \"$margin_label\" line"
    }
    return [dict create endpoint $endpoint gate_edge [expr {$gate_edge eq "^" ? "rise" : "fall"}] \
        gate_slew $gate_slew clock_edge $clock_edge clock_slew $clock_slew margin $margin]
}

# LIBERTY TABLES
proc numbers {arguments} {
    return [lmap word [split [join $arguments ,] ,] { string trim $word }]
}

proc only {what found} {
    if {[llength $found] != 1} {
        error "expected one $what, found [llength $found]"
    }
    return [lindex $found 0]
}

# The constraint of GATE against CLK at two slews, in ns, from the package's own reader and
# lookup. The template's variables decide which slew goes on which axis.
proc gate_constraint {liberty timing_type table related_slew constrained_slew} {
    set library [::suture::liberty::read_library $liberty -name clock_gate_check]
    try {
        set header [::suture::liberty::get_library $library]
        set scale [expr {[::suture::liberty::unit_value $liberty time_unit \
            [::suture::liberty::get_attribute $header time_unit] s] / 1e-9}]
        set cell [only "cell $::gate_cell" [::suture::liberty::get_cells $library $::gate_cell]]
        set pin [only "GATE pin" [::suture::liberty::get_pins $cell GATE]]
        set arc [only "$timing_type arc" [::suture::liberty::get_timing_arcs $pin -type $timing_type -related_pin CLK]]
        set group [only $table [::suture::liberty::get_groups $arc $table]]
        set template [only "template" [::suture::liberty::get_groups $header lu_table_template \
            [lindex [::suture::liberty::get_arguments $group] 0]]]
        set axes [dict create]
        foreach axis {1 2} {
            set variable [::suture::liberty::get_attribute $template variable_$axis]
            switch -- $variable {
                related_pin_transition { dict set axes $axis [expr {$related_slew / $scale}] }
                constrained_pin_transition { dict set axes $axis [expr {$constrained_slew / $scale}] }
                default { error "$table of $::gate_cell GATE has variable_$axis $variable" }
            }
        }
        set indices {}
        foreach axis {1 2} {
            set source [expr {[::suture::liberty::has_attribute $group index_$axis] ? $group : $template}]
            lappend indices [numbers [::suture::liberty::get_attribute $source index_$axis]]
        }
        set rows [lmap row [::suture::liberty::get_attribute $group values] { numbers [list $row] }]
        set value [::suture::liberty::table_lookup {*}$indices $rows [dict get $axes 1] [dict get $axes 2]]
    } finally {
        ::suture::liberty::remove_library $library
    }
    return [expr {$value * $scale}]
}

# GATING CHECK CASE
# Several Liberty files are merged into one first, as make library-refined does, because
# OpenSTA refuses a second library of the same name.
proc gate_liberty {libraries} {
    foreach liberty $libraries {
        if {![file isfile $liberty]} {
            error "$liberty: Liberty file not found, so the gating check cannot be run on it"
        }
    }
    if {[llength $libraries] == 1} {
        return [lindex $libraries 0]
    }
    set loaded {}
    try {
        foreach liberty $libraries {
            lappend loaded [::suture::liberty::read_library $liberty -name $liberty]
        }
        set merged [::suture::liberty::merge_library -name clock_gate_merged {*}$loaded]
        lappend loaded $merged
        set path [file join $::work merged_[incr ::merge_count].lib]
        ::suture::liberty::write_library $merged $path
    } finally {
        foreach library $loaded {
            ::suture::liberty::remove_library $library
        }
    }
    return $path
}

# The merged file and the report of one list of Liberty files, made once.
proc gate_run {libraries} {
    if {![info exists ::gate_runs($libraries)]} {
        set liberty [gate_liberty $libraries]
        set ::gate_runs($libraries) [list $liberty {*}[gate_report [list $liberty]]]
    }
    return $::gate_runs($libraries)
}

# Compares the margin of the max or min path to GATE with the library's table. The report
# gives slews and margins to 1 fs, and the GATE tables change by less than 0.5 ps per ps of
# either slew, so the two agree within 1 fs. A setup margin is printed with its sign turned, a
# hold margin as it is.
proc gate_check {libraries delay} {
    lassign [gate_run $libraries] liberty status text
    if {$status != 0} {
        error "sta/clock_gate.tcl failed on $liberty:\n$text"
    }
    if {$delay eq "max"} {
        lassign {"library setup time" setup -1.0} label check sign
    } else {
        lassign {"library hold time" hold 1.0} label check sign
    }
    set terms [path_terms [gate_path $text $delay] $label]
    set timing_type ${check}_[dict get {rise rising fall falling} [dict get $terms clock_edge]]
    set expected [expr {$sign * [gate_constraint $liberty $timing_type [dict get $terms gate_edge]_constraint \
        [dict get $terms clock_slew] [dict get $terms gate_slew]]}]
    set agrees [expr {abs([dict get $terms margin] - $expected) <= 1e-6}]
    if {!$agrees} {
        puts "$delay margin [dict get $terms margin] ns, table [format %.7f $expected] ns"
    }
    return [list [dict get $terms endpoint] $label $agrees]
}

# KIT LIBRARY
test clock_gate-1 {the kit library gives a gating check with the setup table's value on the max path} -body {
    gate_check [list [kit_liberty]] max
} -result {{gate (rising clock gating-check end-point clocked by clk)} {library setup time} 1}

test clock_gate-2 {the kit library gives a gating check with the hold table's value on the min path} -body {
    gate_check [list [kit_liberty]] min
} -result {{gate (rising clock gating-check end-point clocked by clk)} {library hold time} 1}

test clock_gate-3 {the kit run names the kit file as the source of the clock gate} -body {
    lassign [gate_run [list [kit_liberty]]] liberty status text
    list $status [string match "*Clock gate gate ($gate_cell) from [kit_liberty]\n*" $text]
} -result {0 1}

# OUR LIBRARY
test clock_gate-4 {our refined dlclkp_1 gives a gating check with its setup table's value on the max path} -body {
    gate_check [list $our_gate_liberty $our_flop_liberty] max
} -result {{gate (rising clock gating-check end-point clocked by clk)} {library setup time} 1}

test clock_gate-5 {our refined dlclkp_1 gives a gating check with its hold table's value on the min path} -body {
    gate_check [list $our_gate_liberty $our_flop_liberty] min
} -result {{gate (rising clock gating-check end-point clocked by clk)} {library hold time} 1}

# BAD INPUTS
test clock_gate-6 {a missing Liberty file fails, naming the file} -body {
    set path [file join $work nokit_tt.lib]
    lassign [gate_report [list $path]] status text
    list [expr {$status != 0}] [string match "*cannot read $path*" $text]
} -result {1 1}

test clock_gate-7 {a garbled SDC fails, naming the file} -body {
    set path [file join $cases clock_gate_garbled.sdc]
    lassign [gate_report [list [kit_liberty]] [dict create CONSTRAINTS $path]] status text
    list [expr {$status != 0}] [string match "*read_sdc $path:*" $text]
} -result {1 1}

test clock_gate-8 {a clock gate defined in two of the files read fails} -body {
    set kit [::suture::liberty::read_library [kit_liberty] -name kit]
    set subset [::suture::liberty::subset_library $kit -cells $gate_cell -name gate_only]
    ::suture::liberty::remove_library $kit
    ::suture::liberty::rename_library $subset gate_only
    set path [file join $work gate_only.lib]
    ::suture::liberty::write_library gate_only $path
    ::suture::liberty::remove_library gate_only
    lassign [gate_report [list $path [kit_liberty]]] status text
    list [expr {$status != 0}] [string match "*cell $gate_cell is defined in more than one library read*" $text]
} -result {1 1}

cleanupTests
