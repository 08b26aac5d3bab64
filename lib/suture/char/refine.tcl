namespace eval ::suture::refine {
    variable tolerance 1e-5                ;# relative, covers a coordinate read back after %.6g
    variable check_level 3                 ;# lines of this level are measured but never join
}

# BOUND
proc ::suture::refine::check_bound {bound} {
    if {[catch {dict size $bound}] || [lsort [dict keys $bound]] ne {kind limit}} {
        error "bound \"$bound\" is not a dict of kind and limit"
    }
    set kind [dict get $bound kind]
    if {$kind ni {absolute relative}} {
        error "bound kind \"$kind\" is neither absolute nor relative"
    }
    set limit [dict get $bound limit]
    if {![::suture::liberty::is_number $limit] || $limit <= 0} {
        error "bound limit \"$limit\" is not a positive number"
    }
}

# MIDPOINT
# Slew and load curves bend most at the small end, so an interval that spans more than a factor
# of 4 is split at its geometric mean. Four times a value is exact in binary, so a factor of
# exactly 4 stays arithmetic.
proc ::suture::refine::midpoint {low high} {
    if {$low > 0 && $high > 4.0 * $low} {
        return [format %.6g [expr {sqrt(double($low) * $high)}]]
    }
    return [format %.6g [expr {($low + $high) / 2.0}]]
}

# RESIDUAL
# Returns {residual name} of the worst value of a point. A relative residual is taken against
# the measured value.
proc ::suture::refine::residual {bound measured interpolated} {
    set worst {}
    dict for {name value} $measured {
        set difference [expr {abs($value - [dict get $interpolated $name])}]
        if {[dict get $bound kind] eq "relative"} {
            if {$value == 0} {
                error "$name is zero, so it has no relative residual"
            }
            set difference [expr {$difference / abs($value)}]
        }
        if {$worst eq {} || $difference > [lindex $worst 0]} {
            set worst [list $difference $name]
        }
    }
    return $worst
}

# TABLE
# The axis that follows index_1 is index_2, and index_1 follows every other.
proc ::suture::refine::other {axis} {
    return [expr {$axis eq "index_1" ? "index_2" : "index_1"}]
}

proc ::suture::refine::point_on {axis position value} {
    if {$axis eq "index_1"} {
        return [list $position $value]
    }
    return [list $value $position]
}

proc ::suture::refine::table {state} {
    set table {}
    foreach name [dict get $state names] {
        set rows {}
        foreach x [dict get $state index index_1] {
            set row {}
            foreach y [dict get $state index index_2] {
                lappend row [dict get $state points [list $x $y] $name]
            }
            lappend rows $row
        }
        dict set table $name $rows
    }
    return $table
}

proc ::suture::refine::interpolate {state table x y} {
    set values {}
    dict for {name rows} $table {
        dict set values $name [::suture::liberty::table_lookup [dict get $state index index_1] \
            [dict get $state index index_2] $rows $x $y]
    }
    return $values
}

# COORDINATES
# Maps a coordinate to the nearest grid value or line position of its axis, or to {}.
proc ::suture::refine::coordinate {state axis text} {
    variable tolerance
    if {![::suture::liberty::is_number $text]} {
        error "coordinate \"$text\" is not a number"
    }
    set known [dict keys [dict get $state levels $axis]]
    foreach key [dict keys [dict get $state lines] "$axis *"] {
        lappend known [lindex $key 1]
    }
    set best {}
    foreach value $known {
        set distance [expr {abs($value - $text)}]
        if {$distance <= $tolerance * max(abs($value), abs($text))
                && ($best eq {} || $distance < $best_distance)} {
            set best $value
            set best_distance $distance
        }
    }
    return $best
}

# NEW
# bound is {kind absolute limit SECONDS} or {kind relative limit FRACTION}; judged names the
# values that decide whether a line joins, every value where it is empty. The first grid is
# requested here and comes in with the first add. The state is a plain dict, returned anew by
# new and add:
#   index     index_1 and index_2 to the grid's values, as given or as formatted here
#   levels    axis, then grid value, to its split level (0 for the first grid)
#   lines     {axis position} to a line dict
#   points    {x y} to its measured values
#   pending   {x y} of the round in flight that are not measured yet
#   requests  {positions needs} of each block of the round in flight
#   round     the round in flight (0 for the first grid)
#   axis      axis of the round in flight
#   quiet     rounds in a row that added nothing
#   rounds    record of every judged round
#   done      set once a round of each axis has added nothing
proc ::suture::refine::new {index_1 index_2 bound {judged {}}} {
    foreach axis {index_1 index_2} index [list $index_1 $index_2] {
        ::suture::liberty::check_index $axis $index
        if {[llength $index] < 2} {
            error "$axis has a single point and no interval to refine"
        }
    }
    check_bound $bound
    set state [dict create index [dict create index_1 $index_1 index_2 $index_2] bound $bound \
        names {} judged $judged levels {} lines {} points {} pending {} requests {} round 0 axis {} quiet 0 \
        rounds {} done 0]
    foreach axis {index_1 index_2} index [list $index_1 $index_2] {
        foreach value $index {
            dict set state levels $axis $value 0
        }
    }
    foreach x $index_1 {
        foreach y $index_2 {
            dict set state pending [list $x $y] 1
        }
    }
    return $state
}

# ADD
# points is a list of {x y VALUES}, VALUES a dict of name and seconds. Every point must belong
# to the round in flight, once, with the names of the first grid.
proc ::suture::refine::add {state points} {
    if {[dict size [dict get $state pending]] == 0} {
        set state [advance $state]
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "point \"$point\" is not a list of x, y and values"
        }
        lassign $point x y values
        if {[catch {
            set key [list [coordinate $state index_1 $x] [coordinate $state index_2 $y]]
        } message]} {
            error "point ($x, $y): $message"
        }
        if {[dict exists $state points $key]} {
            error "point ($x, $y) was given twice"
        }
        if {![dict exists $state pending $key]} {
            error "point ($x, $y) was not requested"
        }

        if {[catch {dict size $values} size] || 2 * $size != [llength $values] || $size == 0} {
            error "point ($x, $y): \"$values\" is not a dict of names and values"
        }
        set names [lsort [dict keys $values]]
        if {[dict get $state names] eq {}} {
            dict set state names $names
        } elseif {$names ne [dict get $state names]} {
            error "point ($x, $y) has the values [join $names {, }], the first grid has\
                [join [dict get $state names] {, }]"
        }
        dict for {name value} $values {
            if {![::suture::liberty::is_number $value]} {
                error "point ($x, $y): $name \"$value\" is not a number"
            }
        }

        dict unset state pending $key
        dict set state points $key $values
    }
    return $state
}

# REQUEST
# Judges the round whose points are all in and returns the blocks of the next one, each a dict
# of index_1, index_2 and seeds. seeds holds a row for every index_1 value of the block, with the
# interpolated values of the current table at every index_2 value. An empty list ends the
# refinement.
proc ::suture::refine::request {state} {
    set state [advance $state]
    if {[dict get $state done]} {
        return {}
    }
    set table [table $state]
    set blocks {}
    foreach request [dict get $state requests] {
        lassign $request positions needs
        if {[dict get $state axis] eq "index_1"} {
            set index_1 $positions
            set index_2 $needs
        } else {
            set index_1 $needs
            set index_2 $positions
        }
        set seeds {}
        foreach x $index_1 {
            set row {}
            foreach y $index_2 {
                lappend row [interpolate $state $table $x $y]
            }
            lappend seeds $row
        }
        lappend blocks [dict create index_1 $index_1 index_2 $index_2 seeds $seeds]
    }
    return $blocks
}

# ROUNDS
# request, add and summary all call advance, so the caller's state never holds a judged round.
# The judgement is the same every time because it depends on the measured points only.
proc ::suture::refine::advance {state} {
    if {[dict get $state done]} {
        return $state
    }
    set pending [dict get $state pending]
    if {[dict size $pending] > 0} {
        lassign [lindex [dict keys $pending] 0] x y
        error "round [dict get $state round] has [dict size $pending] points not measured yet,\
            the first ($x, $y)"
    }
    if {[dict get $state round] > 0} {
        set state [judge $state]
    }
    while {[dict get $state quiet] < 2} {
        set axis [other [dict get $state axis]]
        dict set state axis $axis
        set state [plan $state $axis]
        if {[dict size [dict get $state pending]] > 0} {
            return $state
        }
        dict incr state quiet
    }
    dict set state done 1
    return $state
}

# Every interval of the axis gets its midpoint line once. A line that has not joined is measured
# at every value of the other axis that it lacks, and lines with the same needs share a block.
proc ::suture::refine::plan {state axis} {
    set index [dict get $state index $axis]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        set position [midpoint $low $high]
        if {![dict exists $state lines [list $axis $position]]} {
            set level [expr {max([dict get $state levels $axis $low], [dict get $state levels $axis $high]) + 1}]
            dict set state lines [list $axis $position] [dict create axis $axis position $position \
                level $level status new residual {} at {} name {} round {} measured {} fresh {}]
        }
    }

    set groups [dict create]
    foreach key [lsort -real -index 1 [dict keys [dict get $state lines] "$axis *"]] {
        set line [dict get $state lines $key]
        if {[dict get $line status] eq "joined"} {
            continue
        }
        set needs {}
        foreach value [dict get $state index [other $axis]] {
            if {$value ni [dict get $line measured]} {
                lappend needs $value
            }
        }
        if {[llength $needs] > 0} {
            dict set state lines $key fresh $needs
            dict lappend groups $needs [lindex $key 1]
        }
    }

    set requests {}
    dict for {needs positions} $groups {
        lappend requests [list $positions $needs]
        foreach position $positions {
            foreach value $needs {
                dict set state pending [point_on $axis $position $value] 1
            }
        }
    }
    if {[llength $requests] > 0} {
        dict incr state round
    }
    dict set state requests $requests
    return $state
}

# Lines of one round lie in different intervals, so each is judged against the table as it
# stood before the round, and every line over the bound joins.
proc ::suture::refine::judge {state} {
    variable check_level
    set bound [dict get $state bound]
    set axis [dict get $state axis]
    set table [table $state]
    set measured {}
    set joined {}
    set count 0
    foreach key [lsort -real -index 1 [dict keys [dict get $state lines] "$axis *"]] {
        set line [dict get $state lines $key]
        if {[llength [dict get $line fresh]] == 0} {
            continue
        }
        set position [dict get $line position]
        foreach value [dict get $line fresh] {
            set point [point_on $axis $position $value]
            if {[catch {
                set measured [dict get $state points $point]
                if {[llength [dict get $state judged]] > 0} {
                    set measured [dict filter $measured key {*}[dict get $state judged]]
                }
                residual $bound $measured [interpolate $state $table {*}$point]
            } worst]} {
                error "point ([join $point {, }]): $worst"
            }
            lassign $worst difference name
            if {[dict get $line residual] eq {} || $difference > [dict get $line residual]} {
                dict set line residual $difference
                dict set line at $point
                dict set line name $name
            }
            incr count
        }
        dict set line measured [concat [dict get $line measured] [dict get $line fresh]]
        dict set line fresh {}
        dict set line round [dict get $state round]
        if {[dict get $line level] >= $check_level} {
            dict set line status check
        } elseif {[dict get $line residual] > [dict get $bound limit]} {
            dict set line status joined
            lappend joined $position
        } else {
            dict set line status dropped
        }
        dict set state lines $key $line
        lappend measured $position
    }

    foreach position $joined {
        dict set state levels $axis $position [dict get $state lines [list $axis $position] level]
        dict set state index $axis [lsort -real [list {*}[dict get $state index $axis] $position]]
    }
    dict lappend state rounds [dict create axis $axis lines $measured points $count joined $joined]
    if {[llength $joined] == 0} {
        dict incr state quiet
    } else {
        dict set state quiet 0
    }
    return $state
}

# SUMMARY
# A plain dict:
#   index_1, index_2  the final grid
#   bound             as given to new
#   rows              value name to the table rows over the final grid, as measured
#   lines             every candidate line as a dict of axis, position, level, status (joined,
#                     dropped or check), residual with the point (at) and value name where it
#                     is largest, and the round that judged it last
#   seen              index_1 and index_2 to the positions of their dropped and check lines,
#                     each measured at every value of the other axis
#   miss              {} or the largest check residual over the bound, as a dict of residual,
#                     axis, position, at and name
#   points            count of measured points
#   rounds            per judged round, a dict of axis, lines measured, points and lines joined
# Residuals are in seconds for an absolute bound and a fraction for a relative one.
proc ::suture::refine::summary {state} {
    set state [advance $state]
    if {![dict get $state done]} {
        error "refinement is not finished, round [dict get $state round] requests\
            [dict size [dict get $state pending]] points"
    }
    set limit [dict get $state bound limit]
    set lines {}
    set seen [dict create index_1 {} index_2 {}]
    set miss {}
    foreach axis {index_1 index_2} {
        foreach key [lsort -real -index 1 [dict keys [dict get $state lines] "$axis *"]] {
            set line [dict remove [dict get $state lines $key] measured fresh]
            lappend lines $line
            set status [dict get $line status]
            if {$status in {dropped check}} {
                dict lappend seen $axis [dict get $line position]
            }
            set residual [dict get $line residual]
            if {$status eq "check" && $residual > $limit
                    && ($miss eq {} || $residual > [dict get $miss residual])} {
                set miss [dict filter $line key residual axis position at name]
            }
        }
    }
    return [dict create index_1 [dict get $state index index_1] index_2 [dict get $state index index_2] \
        bound [dict get $state bound] rows [table $state] lines $lines seen $seen miss $miss \
        points [dict size [dict get $state points]] rounds [dict get $state rounds]]
}
