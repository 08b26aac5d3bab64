# EXTRACTED NETLIST
# Tests that simulate a kit cell extract it into their own folder, so that they never depend on
# what build/ holds.
proc extracted_netlist {folder cellname} {
    set netlist [file join $folder build netlist $cellname.spice]
    if {![file exists $netlist]} {
        ::suture::spice::extract_cell $cellname $netlist
    }
    return $netlist
}
