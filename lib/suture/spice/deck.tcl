# A 20 ps step bound with ngspice's default trtol moved dfxtp_1 setup by 1.7 ps and small output
# slews by 7%. With trtol=0.2 both stayed within 0.6 ps of runs at a 1 ps step, in a third of the
# time, so we bound the step loosely and tighten the truncation error instead.
namespace eval ::suture::spice {
    variable settings {
        pushout 1.10
        held 0.10
        resolution 1e-12
        max_iterations 24
        max_widenings 4
        seed_width 32e-12
        max_doublings 2
        no_seed 1e30
        settle_band 0.001
        settle_margin 1.25
        settle_guess 5e-9
        tstep 5e-12
        max_step 20e-12
        constraint_load 0.5e-15
        options {reltol=1e-4 method=gear trtol=0.2}
    }
}

# TEMPLATES
proc ::suture::spice::template_path {root name} {
    set path [file join $root decks $name.sp]
    if {![file readable $path]} {
        error "$path: deck template not found"
    }
    return $path
}

proc ::suture::spice::fill_template {path map} {
    set text [::suture::read_text $path "deck template"]
    set pairs {}
    dict for {key value} $map {
        lappend pairs @$key@ $value
    }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "$path: placeholder $left is not filled"
    }
    return $text
}

proc ::suture::spice::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# NUMBERS
# Times and capacitances go into decks as plain SI numbers with enough digits for 0.01 ps.
proc ::suture::spice::number {value} {
    return [format %.9g $value]
}

# A vector of one element reads as a scalar in ngspice and cannot be indexed, so every index
# vector holds at least two elements and its length is passed separately.
proc ::suture::spice::index_vectors {name values} {
    set count [llength $values]
    if {$count == 0} {
        error "index $name is empty"
    }
    set padded $values
    if {$count == 1} {
        lappend padded [lindex $values 0]
    }
    set lines [list "let $name = unitvec([llength $padded])" "let ${name}_count = $count"]
    set k 0
    foreach value $padded {
        lappend lines "let $name\[$k\] = [number $value]"
        incr k
    }
    return [join $lines \n]
}

# CIRCUIT PIECES
# A corner without models is for decks of ideal and behavioural elements only.
proc ::suture::spice::models_line {corner} {
    if {[dict get $corner models] eq ""} {
        return ""
    }
    return ".lib \"[dict get $corner models]\" [dict get $corner process]"
}

proc ::suture::spice::supplies {cell corner} {
    set lines {}
    dict for {pin type} [dict get $cell pg_pins] {
        set node [string tolower $pin]
        switch -- $type {
            primary_power - nwell { set level [dict get $corner vdd] }
            primary_ground - pwell { set level 0 }
        }
        lappend lines "V$node $node 0 $level"
    }
    return [join $lines \n]
}

# Pins are renamed to the roles of the deck: related, constrained, output; side inputs keep
# their own names and get DC sources.
proc ::suture::spice::instance {cell roles} {
    set nodes {}
    foreach port [dict get $cell ports] {
        if {[dict exists $roles $port]} {
            lappend nodes [dict get $roles $port]
        } elseif {[dict exists $cell pg_pins $port]} {
            lappend nodes [string tolower $port]
        } elseif {[dict exists $cell pins $port]} {
            lappend nodes [string tolower $port]
        } else {
            error "[dict get $cell name]: port $port is neither a pin nor a pg_pin"
        }
    }
    return "Xcell [join $nodes] [dict get $cell name]"
}

proc ::suture::spice::side_sources {cell corner roles side} {
    set lines {}
    dict for {pin value} $side {
        if {$value ni {0 1}} {
            error "[dict get $cell name]: side input $pin must be 0 or 1"
        }
        set node [string tolower $pin]
        lappend lines "Vside_$node $node 0 [expr {$value * [dict get $corner vdd]}]"
    }
    foreach pin [dict get $cell pin_order] {
        set direction [dict get $cell pins $pin direction]
        if {$direction eq "input" && ![dict exists $roles $pin] && ![dict exists $side $pin]} {
            error "[dict get $cell name]: input $pin has no role and no side state"
        }
    }
    return [join $lines \n]
}

proc ::suture::spice::ramp_factor {header} {
    return [::suture::liberty::full_ramp $header 1.0]
}

# SHARED DECK FIELDS
proc ::suture::spice::timing_map {cell arc job corner netlist options roles} {
    set header [dict get $corner header]
    check_input_thresholds $header
    set override {}
    if {[dict exists $options half_period]} {
        set override "let half_point = [number [dict get $options half_period]]"
    }
    return [dict create \
        CELL [dict get $cell name] \
        JOB $job \
        CORNER [dict get $corner name] \
        MODELS [models_line $corner] \
        NETLIST $netlist \
        TEMPERATURE [dict get $corner temperature] \
        OPTIONS [dict get $options options] \
        VDD [dict get $corner vdd] \
        SUPPLIES [supplies $cell $corner] \
        SIDE_SOURCES [side_sources $cell $corner $roles [dict get $arc side]] \
        INSTANCE [instance $cell $roles] \
        INDEX_VECTORS [join [list [index_vectors index_1 [dict get $options index_1]] \
            [index_vectors index_2 [dict get $options index_2]]] \n] \
        SETTLE_BAND [dict get $options settle_band] \
        SETTLE_MARGIN [dict get $options settle_margin] \
        SETTLE_GUESS [number [dict get $options settle_guess]] \
        TSTEP [number [dict get $options tstep]] \
        MAX_STEP [number [dict get $options max_step]] \
        RAMP_FACTOR [number [ramp_factor $header]] \
        HALF_OVERRIDE $override]
}

# side holds the levels of the other inputs at the test edge (one case of the arc); the plan sets
# them at the earlier edges. A given stimulus replaces the plan, for the sweep's own mapping of
# type and edge to data and output.
proc ::suture::spice::constraint_deck {root cell arc edge corner netlist args} {
    variable settings
    set options [dict merge $settings $args]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    set type [dict get $arc type]
    set side [dict get $arc side]
    set criterion pushout
    if {[dict exists $options stimulus]} {
        set stimulus [dict get $options stimulus]
        foreach key {data_source direction test_sign frame_previous frame_clock} {
            if {![dict exists $stimulus $key]} {
                error "stimulus has no $key"
            }
            set $key [dict get $stimulus $key]
        }
        if {$direction ni {1 -1}} {
            error "stimulus direction must be 1 or -1, not \"$direction\""
        }
        set side_sources [side_sources $cell $corner [list [dict get $arc related] related \
            [dict get $arc pin] constrained [dict get $arc output] output] $side]
    } else {
        switch -- $type {
            setup_rising - setup_falling {
                set test_sign 1
                set frame_clock 1
                set test_time {t1+3*period-offset}
            }
            hold_rising - hold_falling {
                set test_sign -1
                set frame_clock 0
                set test_time {t1+3*period+offset}
            }
            default {
                error "constraint type $type is not built"
            }
        }
        set plan [constraint_plan $cell $arc $edge $side]
        set latch [expr {[dict get $cell storage kind] eq "latch"}]
        set criterion [dict get $plan criterion]
        set direction [dict get $plan direction]
        set levels [dict get $plan levels]
        set frame_previous [last_change $levels]
        set phase [expr {$latch ? "half+quarter" : "quarter"}]
        set data_source [level_source Vconstrained constrained [dict get $levels [dict get $arc pin]] \
            $vdd $test_time $phase]
        set lines {}
        foreach pin [dict keys $side] {
            set node [string tolower $pin]
            set sequence [dict get $levels $pin]
            if {[llength [lsort -unique $sequence]] == 1} {
                lappend lines "Vside_$node $node 0 [expr {[lindex $sequence 0] * $vdd}]"
            } else {
                lappend lines [level_source Vside_$node $node $sequence $vdd {} $phase]
            }
        }
        set side_sources [join $lines \n]
    }
    set roles [dict create [dict get $arc related] related [dict get $arc pin] constrained \
        [dict get $arc output] output]
    set sweep 0
    set offset_vectors {}
    if {[dict exists $options offsets]} {
        set sweep 1
        set offset_vectors [index_vectors offsets [dict get $options offsets]]
    }
    set seeds [seed_list [expr {[dict exists $options seeds] ? [dict get $options seeds] : {}}] \
        [llength [dict get $options index_1]] [llength [dict get $options index_2]]]
    if {$sweep && [lsearch -exact -not $seeds {}] >= 0} {
        error "seeds and offsets exclude each other: a sweep has no search to seed"
    }
    set output_threshold [threshold $header [expr {$direction > 0 ? "output_rise" : "output_fall"}]]
    set map [timing_map $cell $arc [dict get $arc name]_$edge $corner $netlist $options $roles]
    dict set map SIDE_SOURCES $side_sources
    dict set map LOAD [number [dict get $options constraint_load]]
    # The active edges of a falling type are the falling edges of the related pin.
    set falling [string match *_falling $type]
    dict set map RELATED_LOW [expr {$falling ? $vdd : 0}]
    dict set map RELATED_HIGH [expr {$falling ? 0 : $vdd}]
    dict set map DATA_SOURCE $data_source
    dict set map CRITERION $criterion
    set latch_hold [expr {$criterion eq "latch" && $test_sign < 0}]
    dict set map HELD [expr {$criterion eq "held" || $latch_hold}]
    dict set map LATCH [expr {$criterion eq "latch"}]
    dict set map GATE [expr {[dict size [dict get $cell storage]] > 0 && [dict get $cell storage kind] eq "clock_gate"}]
    dict set map HELD_LIMIT [dict get $options held]
    dict set map PUSHOUT [dict get $options pushout]
    dict set map RESOLUTION [number [dict get $options resolution]]
    dict set map MAX_ITERATIONS [dict get $options max_iterations]
    dict set map MAX_WIDENINGS [dict get $options max_widenings]
    dict set map SEED_WIDTH [number [dict get $options seed_width]]
    dict set map MAX_DOUBLINGS [dict get $options max_doublings]
    dict set map NO_SEED [number [dict get $options no_seed]]
    dict set map SEED_VECTOR [index_vectors seeds [lmap seed $seeds {
        expr {$seed eq {} ? [dict get $options no_seed] : $seed}
    }]]
    dict set map OUTPUT_THRESHOLD $output_threshold
    dict set map OUTPUT_DIRECTION $direction
    dict set map TEST_SIGN $test_sign
    dict set map FRAME_PREVIOUS $frame_previous
    dict set map FRAME_CLOCK $frame_clock
    dict set map SWEEP $sweep
    dict set map OFFSET_VECTORS $offset_vectors
    return [fill_template [template_path $root constraint] $map]
}

# SEEDS
# Given seeds come as rows, one per index_1 value, each a list of seeds in seconds, one per
# index_2 value; an empty element gives the point no seed. The list that comes back is flat,
# row by row, with {} for a point without a given seed.
proc ::suture::spice::seed_list {seeds count_1 count_2} {
    if {[llength $seeds] == 0} {
        return [lrepeat [expr {$count_1 * $count_2}] {}]
    }
    if {[llength $seeds] != $count_1} {
        error "seeds: [llength $seeds] rows for $count_1 index_1 values"
    }
    set flat {}
    set i 0
    foreach row $seeds {
        if {[llength $row] != $count_2} {
            error "seeds: row $i holds [llength $row] seeds for $count_2 index_2 values"
        }
        foreach seed $row {
            if {$seed ne {} && ![string is double -strict $seed]} {
                error "seeds: row $i: seed \"$seed\" is neither a number nor empty"
            }
            lappend flat $seed
        }
        incr i
    }
    return $flat
}

proc ::suture::spice::threshold {header name} {
    return [expr {[dict get $header thresholds $name] / 100.0}]
}

proc ::suture::spice::check_input_thresholds {header} {
    foreach name {input_rise input_fall} {
        if {[dict get $header thresholds $name] != 50} {
            error "[dict get $header path]: input threshold $name is not 50%; the decks centre their ramps on 50%"
        }
    }
}

# DELAY DECK
proc ::suture::spice::delay_deck {root cell arc corner netlist args} {
    variable settings
    set options [dict merge $settings {settle_guess 15e-9} $args]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    if {[dict get $arc type] eq "clear"} {
        return [clear_deck $root $cell $arc $corner $netlist $options]
    }
    switch -- [dict get $arc type] {
        rising_edge {
            set roles [dict create [dict get $arc related] related [dict get $arc data] data \
                [dict get $arc pin] output]
            set related [clock_source $vdd]
            # A latch is transparent while its enable is high, so its data moves while it is low.
            set phase [expr {[dict get $cell storage kind] eq "latch" ? "half+quarter" : "quarter"}]
            set data "Vdata data 0 pwl(0 0\n+ 't1+$phase-ramp_data/2' 0 't1+$phase+ramp_data/2' $vdd\n+ 't1+period+$phase-ramp_data/2' $vdd 't1+period+$phase+ramp_data/2' 0)"
        }
        combinational {
            if {[dict get $arc sense] ne "positive_unate"} {
                error "combinational delay arcs are built for positive_unate, not [dict get $arc sense]"
            }
            set roles [dict create [dict get $arc related] related [dict get $arc pin] output]
            set related "Vrelated related 0 pwl(0 0\n+ 't1+period-ramp_related/2' 0 't1+period+ramp_related/2' $vdd\n+ 't1+2*period-ramp_related/2' $vdd 't1+2*period+ramp_related/2' 0)"
            set data {}
        }
        default {
            error "delay type [dict get $arc type] is not built"
        }
    }
    set map [timing_map $cell $arc [dict get $arc name] $corner $netlist $options $roles]
    dict set map RELATED_SOURCE $related
    dict set map DATA_SOURCE $data
    dict set map DATA_SLEW [number [lindex [dict get $options index_1] 0]]
    dict set map SLEW_DERATE [dict get $header slew_derate]
    dict set map OUTPUT_RISE [threshold $header output_rise]
    dict set map OUTPUT_FALL [threshold $header output_fall]
    dict set map SLEW_LOWER_RISE [threshold $header slew_lower_rise]
    dict set map SLEW_UPPER_RISE [threshold $header slew_upper_rise]
    dict set map SLEW_LOWER_FALL [threshold $header slew_lower_fall]
    dict set map SLEW_UPPER_FALL [threshold $header slew_upper_fall]
    return [fill_template [template_path $root delay] $map]
}

# The clock pulses once, at the first grid's least slew, to load Q high. Its side level is the one
# at the reset edge, so the clock takes its role and no DC source. With the clock high there, it
# rises again a quarter period before the clear. Q must stay high through a low phase first,
# because the slave's internal node between its feedback devices keeps the charge of that phase:
# a clock held high from the loading edge gave a fall_transition 1.1 ps shorter at (0.75 ns, 0.5 fF)
# in a probe of 2026-12-21.
proc ::suture::spice::clear_deck {root cell arc corner netlist options} {
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    set clock [dict get $cell storage clocked_on]
    if {![dict exists $arc side $clock] || [dict get $arc side $clock] ni {0 1}} {
        error "[dict get $cell name] arc [dict get $arc name]: the clear deck needs the level of $clock at the reset edge"
    }
    set again {}
    if {[dict get $arc side $clock] == 1} {
        set again "\n+ 't1+1.5*half-ramp_clock/2' 0 't1+1.5*half+ramp_clock/2' $vdd"
    }
    set roles [dict create [dict get $arc related] related [dict get $arc pin] output $clock clock]
    set deck_arc [dict set arc side [dict remove [dict get $arc side] $clock]]
    set map [timing_map $cell $deck_arc [dict get $arc name] $corner $netlist $options $roles]
    dict set map CLOCK_SLEW [number [dict get [dict merge {clock_slew 1e-11} $options] clock_slew]]
    dict set map CLOCK_AT_CLEAR $again
    dict set map SLEW_DERATE [dict get $header slew_derate]
    dict set map OUTPUT_FALL [threshold $header output_fall]
    dict set map SLEW_LOWER_FALL [threshold $header slew_lower_fall]
    dict set map SLEW_UPPER_FALL [threshold $header slew_upper_fall]
    return [fill_template [template_path $root clear] $map]
}

# Three rising edges at t1 + k*period, each high for a half period.
proc ::suture::spice::clock_source {vdd} {
    set points [list "0 0"]
    foreach edge {t1 t1+period t1+2*period} {
        lappend points "'$edge-ramp_related/2' 0 '$edge+ramp_related/2' $vdd" \
            "'$edge+half-ramp_related/2' $vdd '$edge+half+ramp_related/2' 0"
    }
    return "Vrelated related 0 pwl([join $points "\n+ "])"
}

# CAPACITANCE DECK
# The charge that the source delivers over a full edge and the settling after it, divided by
# the swing, is the pin capacitance of that edge.
proc ::suture::spice::capacitance_deck {root cell arc corner netlist args} {
    variable settings
    set options [dict merge $settings {capacitance_slew 5e-11 window 2e-9} $args]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    set ramp [expr {[::suture::liberty::full_ramp $header [dict get $options capacitance_slew]]}]
    set t_rise 1e-9
    set t_fall [expr {$t_rise + $ramp + [dict get $options window]}]
    set side [dict get $arc side]
    set params {}
    set sources {}
    set runs {}
    foreach pin [dict get $cell pin_order] {
        if {[dict get $cell pins $pin direction] ne "input"} {
            continue
        }
        if {![dict exists $side $pin]} {
            error "[dict get $cell name]: input $pin has no side state for the capacitance deck"
        }
        set node [string tolower $pin]
        set base [expr {[dict get $side $pin] * $vdd}]
        if {$pin in [dict get $arc pins]} {
            if {[dict get $side $pin] != 0} {
                error "[dict get $cell name]: measured pin $pin must rest at 0"
            }
            lappend params "active_$node=0"
            lappend sources "Vpin_$node $node 0 pwl(0 0 't_rise' 0 't_rise+ramp' 'vdd*active_$node' 't_fall' 'vdd*active_$node' 't_fall+ramp' 0)"
        } else {
            lappend sources "Vpin_$node $node 0 $base"
        }
    }
    foreach pin [dict get $arc pins] {
        if {![dict exists $cell pins $pin] || [dict get $cell pins $pin direction] ne "input"} {
            error "[dict get $cell name]: $pin is not an input pin"
        }
        set node [string tolower $pin]
        set lines {}
        foreach other [dict get $arc pins] {
            lappend lines "alterparam active_[string tolower $other] = [expr {$other eq $pin}]"
        }
        lappend lines reset "tran \$&tstep \$&tstop 0 \$&max_step" \
            "let t_last = time\[length(time) - 1\]" \
            "if t_last < tstop - tstep" "echo \"suture error pin $pin transient stopped before its end\"" "quit 1" "end" \
            "let charge_rise = -1" "let charge_fall = -1" \
            "let rise_end = t_rise + window" \
            "meas tran charge_rise integ i(vpin_$node) from=\$&t_rise to=\$&rise_end" \
            "meas tran charge_fall integ i(vpin_$node) from=\$&t_fall to=\$&tstop" \
            "let rise_ff = -charge_rise/vdd*1e15" \
            "let fall_ff = charge_fall/vdd*1e15" \
            "echo \"suture capacitance $pin rise_ff \$&rise_ff fall_ff \$&fall_ff\"" \
            "destroy all" "setplot const"
        lappend runs [join $lines \n]
    }
    set roles {}
    set map [dict create \
        CELL [dict get $cell name] \
        JOB [dict get $arc name] \
        CORNER [dict get $corner name] \
        MODELS [models_line $corner] \
        NETLIST $netlist \
        TEMPERATURE [dict get $corner temperature] \
        OPTIONS [dict get $options options] \
        VDD $vdd \
        RAMP [number $ramp] \
        T_RISE [number $t_rise] \
        T_FALL [number $t_fall] \
        WINDOW [number [dict get $options window]] \
        TSTEP [number [dict get $options tstep]] \
        MAX_STEP [number [dict get $options max_step]] \
        ACTIVE_PARAMS [expr {[llength $params] ? ".param [join $params]" : ""}] \
        INPUT_SOURCES [join $sources \n] \
        SUPPLIES [supplies $cell $corner] \
        INSTANCE [instance $cell $roles] \
        PIN_RUNS [join $runs \n]]
    return [fill_template [template_path $root capacitance] $map]
}
