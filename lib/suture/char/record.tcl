# REFINEMENT RECORD
# What make lib's refinement saw, per Liberty table, for the sweep and the reports: the final
# indices, the candidate lines with their residuals, the lines the search saw but did not add,
# and the cost. It is committed beside the cell's Liberty.
proc ::suture::char::refinement_record {root cellname corner} {
    set cell [::suture::recipe::load [::suture::recipe::path $root $cellname]]
    set folder [results_folder $root $corner $cellname refined]
    set record {}
    foreach job [::suture::recipe::jobs $cell] {
        lassign [::suture::recipe::job_arc $cell $job] arcname edge
        set arc [dict get $cell arcs $arcname]
        set kind [dict get $arc kind]
        if {$kind eq "capacitance"} {
            continue
        }
        set path [file join $folder $job result.tcl]
        set result [::suture::read_dict_file $path]
        foreach key {grid refinement first index_1 index_2 points decks finished} {
            if {![dict exists $result $key]} {
                error "$path: no $key; the record needs a refined result"
            }
        }
        if {[dict get $result grid] ne "refined"} {
            error "$path: a result of the [dict get $result grid] grid, not a refined one"
        }
        set transients 0
        foreach point [dict get $result points] {
            incr transients [point_transients $point]
        }
        set entry [dict create job $job kind $kind \
            first [dict create index_1 [dict get $result first index_1] index_2 [dict get $result first index_2]] \
            index_1 [dict get $result index_1] index_2 [dict get $result index_2] \
            measured [llength [dict get $result points]] decks [dict get $result decks] \
            transients $transients finished [dict get $result finished] seen [dict get $result refinement seen] \
            refinement [dict remove [dict get $result refinement] rows]]
        if {$kind eq "constraint"} {
            set tables [list ${edge}_constraint]
        } else {
            set tables [::suture::recipe::delay_tables $arc]
        }
        foreach table $tables {
            dict set record "[dict get $arc pin] [dict get $arc related] [dict get $arc type] $table" $entry
        }
    }
    return $record
}

# A constraint point counts its iterations, over all its cases, and a delay point one transient a case.
proc ::suture::char::point_transients {point} {
    if {[dict exists $point iterations]} {
        return [dict get $point iterations]
    }
    if {[dict exists $point cases]} {
        return [llength [dict get $point cases]]
    }
    return 1
}
