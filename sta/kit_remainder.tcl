if {[llength $argv] != 3} {
    error "usage: bin/suture sta/kit_remainder.tcl KIT_LIBERTY OUR_LIBERTY OUT"
}
lassign $argv kit_path our_path out
set start [clock milliseconds]
foreach path [list $kit_path $our_path] {
    if {![file isfile $path]} {
        error "$path: Liberty file not found"
    }
}

# CELLS
set ours [read_library $our_path -name ours]
set our_cells [lmap cell [get_cells $ours] { lindex [get_arguments $cell] 0 }]
set kit [read_library $kit_path -name kit]
set kept {}
foreach cell [get_cells $kit] {
    set name [lindex [get_arguments $cell] 0]
    if {$name ni $our_cells} {
        lappend kept $name
    }
}
set missing {}
foreach name $our_cells {
    if {[llength [get_cells $kit $name]] == 0} {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    error "$kit_path has no cell [join $missing {, }]"
}

# REMAINDER
file mkdir [file dirname $out]
write_library [subset_library $kit -cells $kept -name remainder] $out
puts [format "kit_remainder.tcl: %d kit cells, less our %d, written to %s, %.1f s" [llength $kept] \
    [llength $our_cells] $out [expr {([clock milliseconds] - $start) / 1e3}]]
