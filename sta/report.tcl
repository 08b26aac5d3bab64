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

# DESIGN
read_design [list $liberty] $netlist counter $constraints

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
