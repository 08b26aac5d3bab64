set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require suture

set cell sky130_fd_sc_hd__dfxtp_1
set corner tt
set patch [file join $root tests faults master_gate_length.patch]
set copy [file join $root build fault-study]
set jobs {setup_rising_D_rise setup_rising_D_fall}

# COPY AND PATCH
file delete -force $copy
file mkdir $copy
# Tracked files and new ones not yet committed, so that the study runs on the tree as it stands
set files [split [string trim [exec git -C $root ls-files --cached --others --exclude-standard]] \n]
foreach file $files {
    file mkdir [file join $copy [file dirname $file]]
    file copy [file join $root $file] [file join $copy $file]
}
exec patch -p1 -s -d $copy -i $patch
exec [file join $copy bin suture] extract $cell

# PATCHED RUNS
foreach job $jobs {
    set clean [file join $root build char-first $corner $cell $job result.tcl]
    if {![file readable $clean]} {
        error "$clean: clean result missing; run make sample first"
    }
    exec [file join $copy bin suture] char_job $cell $job $corner
}

# REPORT
set lines {}
lappend lines "# Setup shift under the master transmission-gate fault" ""
lappend lines "We ran dfxtp_1 D setup_rising with the fault of tests/faults/master_gate_length.patch applied to a copy of the project, and compared each table entry with the clean result. The patch doubles the channel length of the master transmission-gate NMOS as two series devices of l = 0.15 um. signoff's rebuilt check catches the fault once any entry moves by more than 1% or 0.5 ps. We ask for more than 3 ps at every entry, so that the catch does not rest on a single table." ""
lappend lines "Made by `make fault-study` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], from the first-grid results in build/char-first/$corner/$cell and build/fault-study." ""
lappend lines "| table | clock slew (ps) | data slew (ps) | clean (ps) | with the fault (ps) | shift (ps) |"
lappend lines "|---|---|---|---|---|---|"
set largest 0
set smallest {}
set table_smallest [dict create]
set within 0
set count 0
foreach job $jobs {
    set clean [::suture::read_dict_file [file join $root build char-first $corner $cell $job result.tcl]]
    set faulty [::suture::read_dict_file [file join $copy build char-first $corner $cell $job result.tcl]]
    set table [expr {[dict get $clean edge] eq "rise" ? "rise_constraint" : "fall_constraint"}]
    foreach slew_related [dict get $clean index_1] row_clean [dict get $clean values] row_faulty [dict get $faulty values] {
        foreach slew_constrained [dict get $clean index_2] value_clean $row_clean value_faulty $row_faulty {
            set shift [expr {($value_faulty - $value_clean) * 1e12}]
            set largest [expr {max($largest, abs($shift))}]
            incr count
            if {abs($shift) <= 3.0} {
                incr within
            }
            if {![dict exists $table_smallest $table] || abs($shift) < abs([dict get $table_smallest $table])} {
                dict set table_smallest $table $shift
            }
            if {$smallest eq {} || abs($shift) < abs([lindex $smallest 0])} {
                set smallest [list $shift $table [expr {$slew_related * 1e12}] [expr {$slew_constrained * 1e12}]]
            }
            lappend lines [format "| %s | %.0f | %.0f | %.1f | %.1f | %+.1f |" $table \
                [expr {$slew_related * 1e12}] [expr {$slew_constrained * 1e12}] \
                [expr {$value_clean * 1e12}] [expr {$value_faulty * 1e12}] $shift]
        }
    }
}
lappend lines "" [format "The largest shift is %.1f ps. The smallest is %+.1f ps, in %s at a clock slew of %.0f ps and a data slew of %.0f ps." \
    $largest {*}$smallest]
set per_table [lmap {table shift} $table_smallest {format "%+.1f ps in %s" $shift $table}]
lappend lines "" "The smallest shift of each table is [join $per_table { and }]. [expr {$within == 0 ? "Every one of the $count entries moves by more than 3 ps." : "$within of the $count entries [expr {$within == 1 ? "moves" : "move"}] by 3 ps or less."}]"
set channel [open [file join $root reports master-gate-fault.md] w]
puts $channel [join $lines \n]
close $channel
puts [format "largest setup shift %.1f ps" $largest]
if {$largest <= 3.0} {
    puts stderr "the fault moves setup by no more than 3 ps"
    exit 1
}
