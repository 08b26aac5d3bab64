package require Tcl 8.6

# LOAD ORDER
foreach part {
    util.tcl
    liberty/function.tcl
    liberty/reader.tcl
    liberty/writer.tcl
    liberty/library.tcl
    liberty/edit.tcl
    liberty/units.tcl
    liberty/header.tcl
    liberty/lookup.tcl
    liberty/lef.tcl
    spice/cdl.tcl
    spice/extract.tcl
    spice/deck.tcl
    spice/stimulus.tcl
    spice/run.tcl
    spice/logread.tcl
    char/progress.tcl
    char/search.tcl
    char/refine.tcl
    char/sweep.tcl
    char/recipe.tcl
    char/corner.tcl
    char/assemble.tcl
    char/job.tcl
    char/record.tcl
    char/commands.tcl
    report/compare.tcl
    report/sta.tcl
    report/refinement.tcl
    shell.tcl
} {
    source [file join [file dirname [info script]] $part]
}
unset part

package provide suture 0.1
