set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suture
source [file join $root synth check_stat.tcl]

proc fail {message} {
    puts stderr "check_mapping.tcl: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh synth/check_mapping.tcl FOLDER OUR_LIBERTY OTHER_LIBERTY..."
}
set others [lassign $argv folder our_liberty]

# CELL ROLES
# A cell of another library is sequential when it has an ff, latch or statetable group. A name
# in our library and another is ours.
proc cell_roles {path ours} {
    if {![file isfile $path]} {
        error "$path: Liberty file not found"
    }
    set library [::suture::liberty::read_library $path -name $path]
    set roles [dict create]
    try {
        foreach cell [::suture::liberty::get_cells $library] {
            set name [lindex [::suture::liberty::get_arguments $cell] 0]
            set role logic
            if {$ours} {
                set role ours
            } else {
                foreach group {ff latch ff_bank latch_bank statetable} {
                    if {[llength [::suture::liberty::get_groups $cell $group]] > 0} {
                        set role sequential
                    }
                }
            }
            dict set roles $name $role
        }
    } finally {
        ::suture::liberty::remove_library $library
    }
    if {[dict size $roles] == 0} {
        error "$path: no cell"
    }
    return $roles
}

# CHECK
set start [clock milliseconds]
if {[catch {
    set roles [cell_roles $our_liberty 1]
    foreach path $others {
        set roles [dict merge [cell_roles $path 0] $roles]
    }
    set synthesised [::mapping::read_stat [file join $folder synth_stat.json]]
    set mapped [::mapping::read_stat [file join $folder mapped_stat.json]]
    set offers [::mapping::offered_kinds [file join $folder offers.txt]]
    set used [::mapping::check_mapping $synthesised $mapped $offers $roles]
} message]} {
    fail $message
}
set total [tcl::mathop::+ {*}[dict values $used]]
set counts [lmap {type count} $used { string cat $count " " $type }]
puts [format "check_mapping.tcl: %d flops and latches, all on our cells (%s), %.1f s" $total [join $counts {, }] \
    [expr {([clock milliseconds] - $start) / 1e3}]]
