set root [file dirname [file dirname [file normalize [info script]]]]

set script_name report.tcl
source [file join $root sta checked.tcl]

# INPUTS
set liberty [setting LIBERTY {}]
if {$liberty eq ""} {
    fail "LIBERTY must name the Liberty file to read"
}
set netlist [setting NETLIST [file join $root build synth counter.v]]
set constraints [setting CONSTRAINTS [file join $root sta counter.sdc]]
foreach file [list $liberty $netlist $constraints] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# DESIGN
checked "read_liberty $liberty" read_liberty $liberty
# Commands and reports take the kit's units whatever the library's own, so a library in other
# units gives the same text.
checked "set_cmd_units" set_cmd_units -time ns -capacitance pF -resistance kohm -voltage V -current mA
checked "read_verilog $netlist" read_verilog $netlist
checked "link_design counter" link_design -no_black_boxes counter
checked "read_sdc $constraints" read_sdc $constraints

fully_constrained

# PATHS
# The worst path to every endpoint is printed, so the text carries the tables of every cell in
# the netlist and not only those of the worst path.
foreach delay {max min} {
    report_paths $delay
}

# POWER
# Internal power and leakage come from the library's energy and power units.
checked "report_power" report_power -digits 6
