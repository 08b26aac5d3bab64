package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture
namespace import ::suture::liberty::*

set cases [file join [file dirname [file normalize [info script]]] cases edit]
set work [file join [temporaryDirectory] edit]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    return [file join $::cases $name]
}

proc load {name {as {}}} {
    if {$as eq {}} {
        set as [file rootname $name]
    }
    return [read_library [case $name] -name $as]
}

# Writes a loaded library and compares it with an expected file byte for byte.
proc written_as {library expected} {
    set path [file join $::work [file tail $expected]]
    write_library $library $path
    if {[read_text $path] ne [read_text [case $expected]]} {
        return "$path differs from [case $expected]"
    }
    return same
}

proc cell_names {library} {
    return [lmap cell [get_cells $library] { get_arguments $cell }]
}

proc clear {} {
    foreach library [get_libraries] {
        remove_library $library
    }
}

# SUBSET
test subset-1 {two cells and the whole header} -setup clear -body {
    load small.lib
    set subset [subset_library small -cells {small_dfrtp_1 small_inv_1} -name subset]
    list $subset [written_as subset subset.lib] [llength [cell_names small]]
} -result {subset same 5}

test subset-2 {the default name of the new library} -setup clear -body {
    load small.lib
    subset_library small -cells {}
} -result small_subset

test subset-3 {an unknown cell fails and is named} -setup clear -body {
    load small.lib
    subset_library small -cells {small_inv_1 small_nand_9} -name subset
} -returnCodes error -result {subset_library: small has no cell small_nand_9}

test subset-4 {a cell listed twice fails} -setup clear -body {
    load small.lib
    subset_library small -cells {small_inv_1 small_inv_1}
} -returnCodes error -result {subset_library: cell small_inv_1 is listed twice}

test subset-5 {-cells is required} -setup clear -body {
    load small.lib
    subset_library small
} -returnCodes error -result {subset_library: -cells is required}

test subset-6 {a library that is not loaded fails} -setup clear -body {
    subset_library nothing -cells {}
} -returnCodes error -result {no library nothing is loaded}

test subset-7 {an unknown option fails} -setup clear -body {
    load small.lib
    subset_library small -cell small_inv_1
} -returnCodes error -result {subset_library: unknown option "-cell"; expected -cells, -name}

test subset-8 {the new name may not be taken} -setup clear -body {
    load small.lib
    load subset.lib
    subset_library small -cells small_inv_1 -name subset
} -returnCodes error -result {subset_library: a library subset is loaded already; give -name or remove_library it first}

# MERGE
test merge-1 {two libraries with their own templates, headers equal by value} -setup clear -body {
    load merge_a.lib
    load merge_b.lib
    set merged [merge_library -name merged merge_a merge_b]
    list $merged [written_as merged merged.lib]
} -result {merged same}

test merge-2 {a header attribute that differs fails and is named, in both orders} -setup clear -body {
    load merge_a.lib
    load merge_b_slew.lib
    list [catch {merge_library merge_a merge_b_slew} first] $first \
        [catch {merge_library merge_b_slew merge_a} second] $second
} -result {1 {merge_library: header attribute slew_derate_from_library differs: "1.0000000000" in merge_a, "0.7500000000" in merge_b_slew} 1 {merge_library: header attribute slew_derate_from_library differs: "0.7500000000" in merge_b_slew, "1.0000000000" in merge_a}}

test merge-3 {a cell in two inputs fails and is named} -setup clear -body {
    load merge_a.lib
    load merge_b_twice.lib
    merge_library merge_a merge_b_twice
} -returnCodes error -result {merge_library: cell small_inv_1 is in both merge_a and merge_b_twice}

test merge-4 {a header attribute in one input only fails, in both orders} -setup clear -body {
    load merge_a.lib
    load merge_b.lib
    set_attribute [get_library merge_b] default_max_transition 1.5
    list [catch {merge_library merge_a merge_b} first] $first \
        [catch {merge_library merge_b merge_a} second] $second
} -result {1 {merge_library: header attribute default_max_transition is in merge_b but not in merge_a} 1 {merge_library: header attribute default_max_transition is in merge_b but not in merge_a}}

test merge-5 {a template defined two ways fails and names the item that differs} -setup clear -body {
    load merge_a.lib
    load merge_a.lib other
    set template [lindex [get_groups [get_library other] lu_table_template] 0]
    set_attribute $template variable_2 total_output_pin_capacitance
    subset_library other -cells {} -name templates
    merge_library merge_a templates
} -returnCodes error -result {merge_library: header group lu_table_template (del_1_2_2) differs between merge_a and templates: variable_2 is "total_output_net_capacitance" in merge_a, "total_output_pin_capacitance" in templates}

test merge-6 {one input gives the same library} -setup clear -body {
    load small.lib
    merge_library -name copy small
    written_as copy small.lib
} -result same

test merge-7 {no input fails} -setup clear -body {
    merge_library -name nothing
} -returnCodes error -result {merge_library: no library given}

test merge-8 {an input that is not loaded fails} -setup clear -body {
    load merge_a.lib
    merge_library merge_a merge_c
} -returnCodes error -result {no library merge_c is loaded}

test merge-9 {a library given twice fails} -setup clear -body {
    load merge_a.lib
    merge_library merge_a merge_a
} -returnCodes error -result {merge_library: merge_a is given twice}

test merge-10 {a cell twice in one input fails, first input or later} -setup clear -body {
    set text [read_text [case merge_b_twice.lib]]
    set path [file join $::work twice.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map {small_inv_1 small_dfxtp_1} $text]
    close $channel
    read_library $path -name twice
    load merge_a.lib
    list [catch {merge_library twice merge_a} first] $first [catch {merge_library merge_a twice} second] $second
} -result {1 {merge_library: cell small_dfxtp_1 appears twice in twice} 1 {merge_library: cell small_dfxtp_1 appears twice in twice}}

# RENAME
test rename-1 {one cell} -setup clear -body {
    load small.lib
    list [rename_cell small small_inv_1 small_inv_2] [written_as small renamed_cell.lib]
} -result {small_inv_2 same}

test rename-2 {a family by its prefix, and the library} -setup clear -body {
    load small.lib
    set names [rename_cell small -prefix small_ nokit_]
    list [llength $names] [rename_library small nokit_tt_025C_1v80] [written_as nokit_tt_025C_1v80 renamed_prefix.lib]
} -result {5 nokit_tt_025C_1v80 same}

test rename-3 {a prefix there and back gives the original} -setup clear -body {
    load small.lib
    rename_cell small -prefix small_ nokit_
    rename_cell small -prefix nokit_ small_
    written_as small small.lib
} -result same

test rename-4 {a new name that exists fails} -setup clear -body {
    load small.lib
    rename_cell small small_inv_1 small_dfxtp_1
} -returnCodes error -result {rename_cell: small already has a cell small_dfxtp_1, so small_inv_1 cannot take its name}

test rename-5 {a cell that does not exist fails} -setup clear -body {
    load small.lib
    rename_cell small small_nand_9 small_nand_8
} -returnCodes error -result {rename_cell: small has no cell small_nand_9}

test rename-6 {a prefix no cell has fails} -setup clear -body {
    load small.lib
    rename_cell small -prefix nokit_ small_
} -returnCodes error -result {rename_cell: small has no cell whose name begins with nokit_}

test rename-7 {a prefix rename onto a cell that keeps its name fails} -setup clear -body {
    load small.lib
    rename_cell small small_inv_1 dfxtp_1
    rename_cell small -prefix small_ {}
} -returnCodes error -result {rename_cell: small already has a cell dfxtp_1, so small_dfxtp_1 cannot take its name}

test rename-8 {a name with a quote or a space fails} -setup clear -body {
    load small.lib
    list [catch {rename_cell small small_inv_1 {small inv}} first] $first \
        [catch {rename_cell small small_inv_1 small\"inv} second] $second
} -result {1 {rename_cell: "small inv" is not a cell name} 1 {rename_cell: "small"inv" is not a cell name}}

test rename-9 {a library name that is loaded fails} -setup clear -body {
    load small.lib
    load subset.lib
    rename_library small subset
} -returnCodes error -result {rename_library: a library subset is loaded already}

test rename-10 {the library is found under its new name only} -setup clear -body {
    load small.lib
    rename_library small other
    list [get_libraries] [get_attribute [get_library other] time_unit] [catch {get_library small} message] $message
} -result {other 1ns 1 {no library small is loaded}}

test rename-11 {scaled_cell groups and single_bit_degenerate follow the cell} -setup clear -body {
    set path [file join $::work references.lib]
    set channel [open $path w]
    puts $channel {library (refs) {
    cell ("a_1") {
        area : 1;
    }
    cell ("a_2") {
        single_bit_degenerate : "a_1";
    }
    scaled_cell ("a_1", "ss") {
        area : 1;
    }
}}
    close $channel
    read_library $path -name refs
    rename_cell refs a_1 b_1
    set out [file join $::work references_out.lib]
    write_library refs $out
    read_text $out
} -result {library (refs) {
    cell ("b_1") {
        area : 1;
    }
    cell ("a_2") {
        single_bit_degenerate : "b_1";
    }
    scaled_cell ("b_1", "ss") {
        area : 1;
    }
}
}

test rename-12 {an unquoted library name stays unquoted} -setup clear -body {
    set path [file join $::work bare.lib]
    set channel [open $path w]
    puts $channel "library (bare) {\n    cell (x) {\n        area : 1;\n    }\n}"
    close $channel
    read_library $path
    rename_library bare plain
    rename_cell plain x y
    set out [file join $::work bare_out.lib]
    write_library plain $out
    read_text $out
} -result "library (plain) {\n    cell (y) {\n        area : 1;\n    }\n}\n"

# SHELL COMMANDS
test command-1 {split_library writes a file a cell and their list, and merge_library joins them} -setup clear -body {
    set folder [file join $::work split]
    file delete -force $folder
    ::suture::commands::split_library {} [case small.lib] $folder
    set paths [split [string trim [read_text [file join $folder cells.list]]] \n]
    set merged [file join $::work split_merged.lib]
    ::suture::commands::merge_library {} $merged {*}$paths
    list [lmap path $paths { file tail $path }] [expr {[read_text $merged] eq [read_text [case small.lib]]}]
} -result {{small_inv_1.lib small_dfxtp_1.lib small_dlxtp_1.lib small_dlclkp_1.lib small_dfrtp_1.lib} 1}

test command-2 {subset_library and rename from files} -setup clear -body {
    set subset [file join $::work command_subset.lib]
    ::suture::commands::subset_library {} [case small.lib] $subset small_dfrtp_1 small_inv_1
    set renamed [file join $::work command_renamed.lib]
    ::suture::commands::rename {} [case small.lib] $renamed -prefix small_ nokit_ -library nokit_tt_025C_1v80
    list [expr {[read_text $subset] eq [read_text [case subset.lib]]}] \
        [expr {[read_text $renamed] eq [read_text [case renamed_prefix.lib]]}]
} -result {1 1}

test command-3 {a missing input file fails and is named} -setup clear -body {
    ::suture::commands::merge_library {} [file join $::work none.lib] [case small.lib] [case nothing.lib]
} -returnCodes error -match glob -result {merge_library: */cases/edit/nothing.lib: Liberty file not found}

test command-4 {rename without an edit, or with an unknown one, fails} -setup clear -body {
    set out [file join $::work none.lib]
    list [catch {::suture::commands::rename {} [case small.lib] $out} first] $first \
        [catch {::suture::commands::rename {} [case small.lib] $out -cells a b} second] $second \
        [catch {::suture::commands::rename {} [case small.lib] $out -prefix a} third] $third
} -result {1 {rename: no edit given; expected -cell OLD NEW, -prefix OLD NEW or -library NAME} 1 {rename: unknown option "-cells"; expected -cell, -prefix or -library} 1 {rename: -prefix needs OLD and NEW}}

test command-5 {a garbled input fails with its file and line} -setup clear -body {
    ::suture::commands::subset_library {} [file join [file dirname $::cases] liberty truncated.lib] \
        [file join $::work none.lib] a
} -returnCodes error -match glob -result {*truncated.lib:6:*}

# COMMENT LINE
test comment-1 {a written file may begin with one comment line} -setup clear -body {
    load small.lib
    set path [file join $::work commented.lib]
    write_library small $path -comment "Generated; do not edit."
    lindex [split [read_text $path] \n] 0
} -result {/* Generated; do not edit. */}

test comment-2 {a comment with */ or a line break is not written} -setup clear -body {
    load small.lib
    set path [file join $::work uncommented.lib]
    list [catch {write_library small $path -comment "a */ b"} first] $first \
        [catch {write_library small $path -comment "a\nb"} second] [file exists $path]
} -match glob -result {1 {*/uncommented.lib: not written, a comment must be one line without \*/} 1 0}

cleanupTests
