package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

# GRIDS AND BOUNDS
set slews {1e-11 5e-10 1.5e-9}
set delay_slews [::suture::char::geometric 1e-11 1.5e-9 7]
set delay_loads [::suture::char::geometric 0.5e-15 0.162e-12 7]
set absolute {kind absolute limit 1e-12}
set relative {kind relative limit 0.025}
set delay_peak [::suture::refine::midpoint {*}[lrange $delay_slews 0 1]]

# The first level-1 and level-2 lines of index_1 and the two level-3 lines beside the level-2
# one, as the planner places them.
set level_1 [::suture::refine::midpoint 1e-11 5e-10]
set level_2 [::suture::refine::midpoint 1e-11 $level_1]
set check_low [::suture::refine::midpoint 1e-11 $level_2]
set check_high [::suture::refine::midpoint $level_2 $level_1]

# TEST LOOP
# Coordinates go to the planner as %.6g text, as the log reader gives them back.
proc measure {function index_1 index_2} {
    set points {}
    foreach x $index_1 {
        foreach y $index_2 {
            lappend points [list [format %.6g $x] [format %.6g $y] [{*}$function $x $y]]
        }
    }
    return $points
}

proc start {function index_1 index_2 bound} {
    set state [::suture::refine::new $index_1 $index_2 $bound]
    return [::suture::refine::add $state [measure $function $index_1 $index_2]]
}

proc step {function state} {
    foreach block [::suture::refine::request $state] {
        set state [::suture::refine::add $state \
            [measure $function [dict get $block index_1] [dict get $block index_2]]]
    }
    return $state
}

proc refine {function index_1 index_2 bound} {
    set state [start $function $index_1 $index_2 $bound]
    while {[llength [::suture::refine::request $state]] > 0} {
        set state [step $function $state]
    }
    return [::suture::refine::summary $state]
}

proc line {summary axis position} {
    foreach line [dict get $summary lines] {
        if {[dict get $line axis] eq $axis && [dict get $line position] eq $position} {
            return $line
        }
    }
    error "no line at $axis $position"
}

proc picoseconds {seconds} {
    format %.2f [expr {$seconds * 1e12}]
}

# SYNTHETIC TABLES
# A hat is zero outside (low, high) and linear on either side of its peak, so a line at the
# peak sees exactly the height and lines between grid points of one side see nothing.
proc hat {x low peak high height} {
    if {$x <= $low || $x >= $high} {
        return 0.0
    }
    if {$x <= $peak} {
        return [expr {$height * (($x - $low) / ($peak - $low))}]
    }
    return [expr {$height * (($high - $x) / ($high - $peak))}]
}

proc bump_1 {height x y} {
    dict create constraint [hat $x 1e-11 $::level_1 5e-10 $height]
}

proc bumps_1_2 {height x y} {
    dict create constraint [expr {[hat $x 1e-11 $::level_1 5e-10 $height] + [hat $y 1e-11 $::level_1 5e-10 $height]}]
}

# Bends along index_1 only where index_2 sits at its first midpoint, which the first grid lacks.
proc hidden_bend {x y} {
    set column [hat $y 1e-11 $::level_1 5e-10 1.0]
    dict create constraint [expr {[hat $x 1e-11 $::level_1 5e-10 1.5e-12] * $column + 5e-12 * $column}]
}

# Joins the level-1 and level-2 lines of the first index_1 interval and leaves the given
# residuals at the two check lines beside the level-2 line.
proc nested {low_residual high_residual x y} {
    dict create constraint [expr {[hat $x 1e-11 $::level_1 5e-10 10e-12] + [hat $x 1e-11 $::level_2 $::level_1 5e-12]
        + [hat $x 1e-11 $::check_low $::level_2 $low_residual]
        + [hat $x $::level_2 $::check_high $::level_1 $high_residual]}]
}

proc wavy {x y} {
    dict create constraint [expr {40e-12 * sin($x / 23e-12) * cos($y / 31e-12)}]
}

# Rounded to 1 ps, as a search of 1 ps resolution would give it.
proc quantised {x y} {
    set value [expr {300e-12 * sqrt($x / 1.5e-9) + 200e-12 * sqrt($y / 1.5e-9)}]
    dict create constraint [expr {round($value / 1e-12) * 1e-12}]
}

# Four delay values of 100 ps, and a bump along index_1 that leaves a residual of the given
# fraction of the measured value in each value named.
proc delay_bump {fraction names x y} {
    set values {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set value 100e-12
        if {$name in $names} {
            set value [expr {$value + [hat $x [lindex $::delay_slews 0] $::delay_peak [lindex $::delay_slews 1] \
                [expr {100e-12 * $fraction / (1 - $fraction)}]]}]
        }
        dict set values $name $value
    }
    return $values
}

proc zero_rise {x y} {
    set values [delay_bump 0 {} $x $y]
    if {$x == $::level_1} {
        dict set values cell_rise 0.0
    }
    return $values
}

# MIDPOINTS
test midpoint-1 {the midpoint of 10 ps to 500 ps is geometric} -body {
    ::suture::refine::midpoint 1e-11 5e-10
} -result 7.07107e-11

test midpoint-2 {the midpoint of 500 ps to 1.5 ns is arithmetic} -body {
    ::suture::refine::midpoint 5e-10 1.5e-9
} -result 1e-09

test midpoint-3 {an interval of exactly a factor of 4 is arithmetic} -body {
    ::suture::refine::midpoint 1e-10 4e-10
} -result 2.5e-10

test midpoint-4 {an interval just over a factor of 4 is geometric} -body {
    ::suture::refine::midpoint 1e-10 4.0001e-10
} -result 2.00002e-10

# ABSOLUTE BOUND
test refine-1 {a candidate line 0.99 ps off stays out} -body {
    set summary [refine {bump_1 0.99e-12} $slews $slews $absolute]
    list [dict get [line $summary index_1 $level_1] status] [dict get $summary index_1]
} -result {dropped {1e-11 5e-10 1.5e-9}}

test refine-2 {a candidate line 1.01 ps off joins} -body {
    set summary [refine {bump_1 1.01e-12} $slews $slews $absolute]
    list [dict get [line $summary index_1 $level_1] status] [dict get $summary index_1]
} -result {joined {1e-11 7.07107e-11 5e-10 1.5e-9}}

test refine-3 {a candidate line exactly 1.0 ps off stays out} -body {
    set line [line [refine {bump_1 1e-12} $slews $slews $absolute] index_1 $level_1]
    list [dict get $line status] [expr {[dict get $line residual] == 1e-12}]
} -result {dropped 1}

# Four 0.99 ps residuals of one sign on the edges of the first cell add up at its centre.
test refine-4 {a cell whose four edge residuals are dropped stays within 2 ps at its centre} -body {
    set summary [refine {bumps_1_2 0.99e-12} $slews $slews $absolute]
    set table [::suture::liberty::table_lookup [dict get $summary index_1] [dict get $summary index_2] \
        [dict get $summary rows constraint] $level_1 $level_1]
    set error [expr {abs([dict get [bumps_1_2 0.99e-12 $level_1 $level_1] constraint] - $table)}]
    list [dict get [line $summary index_1 $level_1] status] [dict get [line $summary index_2 $level_1] status] \
        [llength [dict get $summary index_1]] [llength [dict get $summary index_2]] [expr {$error < 2e-12}]
} -result {dropped dropped 3 3 1}

# JUDGED AGAIN
test refine-5 {a dropped index_1 line joins once index_2 gains the value where it bends} -body {
    set summary [refine hidden_bend $slews $slews $absolute]
    set line [line $summary index_1 $level_1]
    list [dict get [lindex [dict get $summary rounds] 0] joined] [dict get [lindex [dict get $summary rounds] 1] joined] \
        [dict get $line status] [dict get $line round] [dict get $line at] [picoseconds [dict get $line residual]]
} -result {{} 7.07107e-11 joined 3 {7.07107e-11 7.07107e-11} 1.50}

# Round 3 measures the new level-2 lines at every index_2 value, and the dropped line at 1 ns
# only at the value that index_2 gained.
test refine-6 {lines with the same needs share a block and only new points are requested} -body {
    set state [start {bumps_1_2 5e-12} $slews $slews $absolute]
    set state [step {bumps_1_2 5e-12} [step {bumps_1_2 5e-12} $state]]
    set blocks [::suture::refine::request $state]
    set indices {}
    foreach block $blocks {
        lappend indices [dict get $block index_1] [dict get $block index_2]
    }
    set seed [dict get [lindex [dict get [lindex $blocks 1] seeds] 0 0] constraint]
    list $indices [picoseconds $seed]
} -result {{{2.65915e-11 1.8803e-10} {1e-11 7.07107e-11 5e-10 1.5e-9} 1e-09 7.07107e-11} 5.00}

# CAP AND MISS
test refine-7 {on a table that bends everywhere no axis passes 9 points and no level above 2 joins} -body {
    set summary [refine wavy $slews $slews $absolute]
    set joined_levels {}
    set check_statuses {}
    foreach line [dict get $summary lines] {
        if {[dict get $line status] eq "joined"} {
            lappend joined_levels [dict get $line level]
        }
        if {[dict get $line level] == 3} {
            lappend check_statuses [dict get $line status]
        }
    }
    list [llength [dict get $summary index_1]] [llength [dict get $summary index_2]] \
        [lsort -unique $joined_levels] [lsort -unique $check_statuses] [expr {[dict get $summary miss] ne {}}]
} -result {9 9 {1 2} check 1}

test refine-8 {a table quantised to 1 ps stays within the cap and reports its miss} -body {
    set summary [refine quantised $slews $slews $absolute]
    set largest 0
    foreach line [dict get $summary lines] {
        if {[dict get $line status] eq "check"} {
            set largest [expr {max($largest, [dict get $line residual])}]
        }
    }
    set miss [dict get $summary miss]
    list [expr {[llength [dict get $summary index_1]] <= 9 && [llength [dict get $summary index_2]] <= 9}] \
        [expr {[dict get $miss residual] == $largest}] [dict get $miss axis] [dict get $miss position] \
        [picoseconds [dict get $miss residual]]
} -result {1 1 index_1 3.44015e-10 4.50}

test refine-9 {the miss is the larger check residual, the lower check line first} -body {
    set miss [dict get [refine {nested 3e-12 2e-12} $slews $slews $absolute] miss]
    list [dict get $miss position] [picoseconds [dict get $miss residual]]
} -result {1.82957e-11 3.00}

test refine-10 {the miss is the larger check residual, the upper check line first} -body {
    set miss [dict get [refine {nested 2e-12 3e-12} $slews $slews $absolute] miss]
    list [dict get $miss position] [picoseconds [dict get $miss residual]]
} -result {4.86511e-11 3.00}

test refine-11 {check lines 0.99 ps off are seen and make no miss} -body {
    set summary [refine {nested 0.99e-12 0.5e-12} $slews $slews $absolute]
    list [dict get $summary miss] [dict get $summary seen index_1] \
        [dict get [line $summary index_1 $check_low] status] [llength [dict get $summary index_1]]
} -result {{} {1.82957e-11 4.86511e-11 1.8803e-10 1e-09} check 5}

test refine-12 {a check line 1.01 ps off makes a miss} -body {
    set miss [dict get [refine {nested 1.01e-12 0.5e-12} $slews $slews $absolute] miss]
    list [dict get $miss position] [picoseconds [dict get $miss residual]]
} -result {1.82957e-11 1.01}

# RELATIVE BOUND
test refine-13 {a delay line 2.49% off in all four values stays out} -body {
    set summary [refine {delay_bump 0.0249 {cell_rise cell_fall rise_transition fall_transition}} \
        $delay_slews $delay_loads $relative]
    list [dict get [line $summary index_1 $delay_peak] status] [llength [dict get $summary index_1]]
} -result {dropped 7}

test refine-14 {a delay line 2.51% off in one value of four joins} -body {
    set summary [refine {delay_bump 0.0251 fall_transition} $delay_slews $delay_loads $relative]
    set line [line $summary index_1 $delay_peak]
    list [dict get $line status] [dict get $line name] [format %.4f [dict get $line residual]]
} -result {joined fall_transition 0.0251}

test refine-15 {the residual of a point is its worst value, in either order} -body {
    set interpolated {cell_rise 100e-12 cell_fall 100e-12}
    list [::suture::refine::residual $relative {cell_rise 103e-12 cell_fall 105e-12} $interpolated] \
        [::suture::refine::residual $relative {cell_rise 105e-12 cell_fall 103e-12} $interpolated]
} -match regexp -result {^\{0\.0476\d* cell_fall\} \{0\.0476\d* cell_rise\}$}

# COORDINATES
test refine-16 {coordinates written with other digits match the planner's values} -body {
    set state [::suture::refine::new $slews $slews $absolute]
    set points {}
    foreach x {1.00000e-11 5.000000e-10 1.5e-09} {
        foreach y {1e-11 0.5e-9 1500e-12} {
            lappend points [list $x $y {constraint 0}]
        }
    }
    set state [::suture::refine::add $state $points]
    set points {}
    foreach x [list [expr {sqrt(1e-11 * 5e-10)}] 1.0000001e-9] {
        foreach y $slews {
            lappend points [list $x $y {constraint 0}]
        }
    }
    set block [lindex [::suture::refine::request [::suture::refine::add $state $points]] 0]
    list [dict get $block index_1] [dict get $block index_2]
} -result {{1e-11 5e-10 1.5e-9} {7.07107e-11 1e-09}}

# BAD INPUT
test refine-bad-1 {a point that was not requested fails} -body {
    ::suture::refine::add [start {bump_1 0} $slews $slews $absolute] {{1e-10 1e-11 {constraint 0}}}
} -returnCodes error -result {point (1e-10, 1e-11) was not requested}

test refine-bad-2 {a point given twice fails} -body {
    set state [::suture::refine::new $slews $slews $absolute]
    ::suture::refine::add $state [concat [measure {bump_1 0} $slews $slews] {{1e-11 1e-11 {constraint 0}}}]
} -returnCodes error -result {point (1e-11, 1e-11) was given twice}

test refine-bad-3 {a value dict with other names fails} -body {
    ::suture::refine::add [start {bump_1 0} $slews $slews $absolute] {{7.07107e-11 1e-11 {setup 0}}}
} -returnCodes error -result {point (7.07107e-11, 1e-11) has the values setup, the first grid has constraint}

test refine-bad-4 {a value that is not a number fails} -body {
    ::suture::refine::add [::suture::refine::new $slews $slews $absolute] {{1e-11 1e-11 {constraint fast}}}
} -returnCodes error -result {point (1e-11, 1e-11): constraint "fast" is not a number}

test refine-bad-5 {a point without values fails} -body {
    ::suture::refine::add [::suture::refine::new $slews $slews $absolute] {{1e-11 1e-11}}
} -returnCodes error -result {point "1e-11 1e-11" is not a list of x, y and values}

test refine-bad-6 {a coordinate that is not a number fails} -body {
    ::suture::refine::add [::suture::refine::new $slews $slews $absolute] {{1e-11 slow {constraint 0}}}
} -returnCodes error -result {point (1e-11, slow): coordinate "slow" is not a number}

test refine-bad-7 {a request before the round is in fails} -body {
    set state [::suture::refine::new $slews $slews $absolute]
    ::suture::refine::request [::suture::refine::add $state {{1e-11 1e-11 {constraint 0}}}]
} -returnCodes error -result {round 0 has 8 points not measured yet, the first (1e-11, 5e-10)}

test refine-bad-8 {a summary before the end fails} -body {
    ::suture::refine::summary [start {bump_1 0} $slews $slews $absolute]
} -returnCodes error -result {refinement is not finished, round 1 requests 6 points}

test refine-bad-9 {a bound of another kind fails} -body {
    ::suture::refine::new $slews $slews {kind nokind limit 1e-12}
} -returnCodes error -result {bound kind "nokind" is neither absolute nor relative}

test refine-bad-10 {a bound without a positive limit fails} -body {
    ::suture::refine::new $slews $slews {kind absolute limit -1e-12}
} -returnCodes error -result {bound limit "-1e-12" is not a positive number}

test refine-bad-11 {a single-point axis fails} -body {
    ::suture::refine::new $slews 1e-11 $absolute
} -returnCodes error -result {index_2 has a single point and no interval to refine}

test refine-bad-12 {a zero delay under a relative bound fails, naming the point} -body {
    set state [step zero_rise [start zero_rise $slews $slews $relative]]
    ::suture::refine::request $state
} -returnCodes error -result {point (7.07107e-11, 1e-11): cell_rise is zero, so it has no relative residual}

cleanupTests
