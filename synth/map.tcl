set root [file dirname [file dirname [file normalize [info script]]]]

if {![info exists ::env(LIBERTY)] || $::env(LIBERTY) eq ""} {
    error "map.tcl: LIBERTY must name the kit Liberty file"
}
set liberty $::env(LIBERTY)
if {![file readable $liberty]} {
    error "map.tcl: cannot read Liberty file $liberty"
}
if {[info exists ::env(NETLIST)] && $::env(NETLIST) ne ""} {
    set netlist $::env(NETLIST)
} else {
    set netlist [file join $root build synth counter.v]
}

# SYNTHESIS
yosys read_verilog [file join $root synth counter.v]
yosys synth -top counter

# MAPPING
# The lpflow cells carry a power-gating pin, so they are kept out of a plain logic netlist.
yosys dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
yosys abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
yosys opt_clean

# CHECKS
yosys select -assert-count 8 t:sky130_fd_sc_hd__dfrtp_*
yosys select -assert-none {t:$*}
yosys stat -liberty $liberty

file mkdir [file dirname $netlist]
yosys write_verilog -noattr $netlist
