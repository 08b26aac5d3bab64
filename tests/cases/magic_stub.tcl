# Stands in for Magic in the extraction tests. The first argument picks the failure.
set mode [lindex $argv 0]
set script [lindex $argv end]
set channel [open $script r]
regexp {ext2spice -o (\S+)} [read $channel] -> output
close $channel
switch -- $mode {
    fail {
        puts stderr "extraction failed: stand-in refused"
        exit 1
    }
    silent {
        exit 0
    }
    other_cell {
        set channel [open $output w]
        puts $channel ".subckt other A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
        close $channel
    }
}
