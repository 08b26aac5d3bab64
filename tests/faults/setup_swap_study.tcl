set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require suture

set cell sky130_fd_sc_hd__sdfxtp_1
set corner tt
set arcname setup_rising_D
set folder [file join $root build swap-study]
# (clock slew, data slew) in seconds: the smallest grid point, and the point where signoff's arcs
# check simulated sdfxtp_1 D setup on the first grid
set points {{1e-11 1e-11} {1e-11 5e-10}}

# FIRST-GRID RESULTS
set results {}
foreach edge {rise fall} {
    set path [file join $root build char-first $corner $cell ${arcname}_$edge result.tcl]
    if {![file readable $path]} {
        error "$path: first-grid result missing; run make sample first"
    }
    dict set results $edge [::suture::read_dict_file $path]
}

# SECOND SIMULATION
# The sweep's own stimulus and windows, without bisection, around each table value.
file delete -force $folder
set loaded [::suture::corner::load $root $corner]
set recipe [::suture::recipe::load [::suture::recipe::path $root $cell]]
set arc [dict merge [dict get $recipe arcs $arcname] [list name $arcname]]
set netlist [::suture::char::netlist_path $root $cell]
set rows {}
foreach point $points {
    lassign $point x y
    foreach edge {rise fall} {
        set result [dict get $results $edge]
        set i [lsearch -real [dict get $result index_1] $x]
        set j [lsearch -real [dict get $result index_2] $y]
        if {$i < 0 || $j < 0} {
            error "($x, $y) is not a grid point of the $edge result"
        }
        set value [lindex [dict get $result values] $i $j]
        set table ${edge}_constraint
        set stimulus [::suture::sweep::stimulus setup_rising $table [dict get $loaded vdd]]
        set deck_stimulus [dict remove $stimulus edge]
        set place [file join $folder [format %.0f_%.0f [expr {$x * 1e12}] [expr {$y * 1e12}]] $edge]
        set coarse [::suture::sweep::run_window $root coarse $place $recipe $arc $edge $loaded $netlist \
            $x $y [::suture::sweep::coarse_offsets $value] $deck_stimulus]
        set fine [::suture::sweep::run_window $root fine $place $recipe $arc $edge $loaded $netlist \
            $x $y [::suture::sweep::fine_offsets $coarse] $deck_stimulus]
        dict set rows [list $x $y] $edge [dict create value $value \
            crossing [::suture::sweep::window_crossing $fine]]
        puts [format "swap study: %s at (%.0f ps, %.0f ps): search %.2f ps, second simulation %.2f ps" \
            $table [expr {$x * 1e12}] [expr {$y * 1e12}] [expr {$value * 1e12}] \
            [expr {[dict get $rows [list $x $y] $edge crossing] * 1e12}]]
    }
}

# REPORT
set lines {}
lappend lines "# Rise and fall setup of sdfxtp_1 D" ""
lappend lines "The swap fault of tests/faults/sdfxtp_1_setup_swap.patch writes the rise_constraint of sdfxtp_1 D setup_rising under the name fall_constraint and the other way round. signoff's rebuilt check can only catch it where the two tables differ by more than its tolerance of 1% or 0.5 ps, and we ask for more than 3 ps at (10 ps, 10 ps) and at (10 ps, 500 ps). The second point is where signoff's arcs check simulated both tables of the first grid (signoff run --only arcs of 2026-12-20 17:33 UTC on the first-grid sdfxtp_1 with clk_q, setup_rising_D and pin_capacitance, items setup/CLK-D/rise and setup/CLK-D/fall at slews CLK 10 ps, D 500 ps)." ""
lappend lines "Made by `make swap-study` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC. The search values are the first-grid results in build/char-first/$corner/$cell, as `make sample` writes them. The second simulation runs each point again at fixed offsets without bisection, with the sweep's own stimulus (a coarse window of 17 offsets at 16 ps steps and a fine one of 33 offsets at 1 ps steps), and takes the crossing of the pushout limit." ""
lappend lines "| clock slew (ps) | data slew (ps) | rise, search (ps) | fall, search (ps) | fall - rise, search (ps) | rise, second simulation (ps) | fall, second simulation (ps) | fall - rise, second simulation (ps) |"
lappend lines "|---|---|---|---|---|---|---|---|"
set smallest {}
foreach point $points {
    set rise [dict get $rows $point rise]
    set fall [dict get $rows $point fall]
    set search [expr {([dict get $fall value] - [dict get $rise value]) * 1e12}]
    set second [expr {([dict get $fall crossing] - [dict get $rise crossing]) * 1e12}]
    foreach difference [list $search $second] {
        if {$smallest eq {} || abs($difference) < $smallest} {
            set smallest [expr {abs($difference)}]
        }
    }
    lappend lines [format "| %.0f | %.0f | %.2f | %.2f | %+.2f | %.2f | %.2f | %+.2f |" \
        [expr {[lindex $point 0] * 1e12}] [expr {[lindex $point 1] * 1e12}] \
        [expr {[dict get $rise value] * 1e12}] [expr {[dict get $fall value] * 1e12}] $search \
        [expr {[dict get $rise crossing] * 1e12}] [expr {[dict get $fall crossing] * 1e12}] $second]
}
lappend lines "" [format "The smallest difference of the four is %.2f ps, so the swap moves both points by more than 3 ps." $smallest]
if {$smallest <= 3.0} {
    set lines [lreplace $lines end end [format "The smallest difference of the four is %.2f ps, within 3 ps, so the swap does not move both points by more than 3 ps." $smallest]]
}
set channel [open [file join $root reports sdfxtp_1-setup-swap.md] w]
puts $channel [join $lines \n]
close $channel
if {$smallest <= 3.0} {
    puts stderr [format "rise and fall setup differ by only %.2f ps" $smallest]
    exit 1
}
