set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth check_stat.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# INPUTS
set our_liberty [setting OUR_LIBERTY {}]
set kit_liberty [setting KIT_LIBERTY {}]
if {$our_liberty eq "" || $kit_liberty eq ""} {
    error "map_ours.tcl: OUR_LIBERTY must name our merged library and KIT_LIBERTY the kit's"
}
set design [setting DESIGN [file join $root synth sequential.v]]
set top [setting TOP sequential]
set netlist [setting NETLIST [file join $root build mapping sequential.v]]
foreach file [list $our_liberty $kit_liberty $design] {
    if {![file isfile $file] || ![file readable $file]} {
        error "map_ours.tcl: cannot read $file"
    }
}
set folder [file dirname $netlist]
file mkdir $folder
set synth_stat [file join $folder synth_stat.json]
set offers [file join $folder offers.txt]
set mapped_stat [file join $folder mapped_stat.json]
file delete $synth_stat $offers $mapped_stat $netlist

# WARNINGS
# Every warning is an error, except the inference of the latch that the design asks for.
yosys logger -werror .+
yosys logger -nowarn [format {^Latch inferred for signal .\\%s\.\\latched'} $top]

# SYNTHESIS
yosys read_verilog $design
yosys synth -top $top
yosys tee -q -o $synth_stat stat -json
yosys tee -q -o $offers dfflibmap -info -liberty $our_liberty

# FIT
# dfflibmap puts an inverter on a clock or on an asynchronous pin that has no cell of its own
# edge, so a negative-edge flop would still land on dfxtp_1. The kinds are checked before it runs.
set problems [::mapping::check_fit [::mapping::read_stat $synth_stat] [::mapping::offered_kinds $offers]]
if {[llength $problems] > 0} {
    error "map_ours.tcl: $design has flops or latches that no cell of ours fits:\n  [join $problems "\n  "]"
}

# MAPPING
# The lpflow cells carry a power-gating pin, so they are kept out of a plain logic netlist.
yosys dfflibmap -liberty $our_liberty
yosys abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty $kit_liberty
yosys opt_clean
yosys tee -q -o $mapped_stat stat -json
yosys write_verilog -noattr $netlist
