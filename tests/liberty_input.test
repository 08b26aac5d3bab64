package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require suture

set cases [file join $root tests cases liberty]
set work [file join [temporaryDirectory] liberty_input]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case {name} {
    return [file join $::cases $name]
}

# Reads a file with the whole-file reader alone, fails if it gives up, and returns the tree with
# the line reader's tree of the same text.
proc both_readers {path} {
    set text [::suture::liberty::liberty_text $path]
    if {[catch {::suture::liberty::whole_text $text} whole]} {
        error "[file tail $path]: the whole-file reader gave up"
    }
    return [list $whole [::suture::liberty::parse_lines $path $text]]
}

# Reads a case and writes it into the test folder. Gives two flags, that the line reader was not
# needed and that the copy equals the case byte for byte.
proc written_back {name} {
    set before $::suture::liberty::line_reads
    set tree [::suture::liberty::read_tree [case $name]]
    set copy [::suture::liberty::write_tree $tree [file join $::work $name]]
    list [expr {$::suture::liberty::line_reads == $before}] [expr {[read_text $copy] eq [read_text [case $name]]}]
}

proc names {objects} {
    lmap object $objects {::suture::liberty::get_object_name $object}
}

# Liberty tokens without comments: strings, punctuation and words, and a backslash that
# continues a line.
proc liberty_tokens {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+} $text]
}

# CONTINUED STRINGS
test continued-1 {a statetable table over three lines keeps its text and is written back byte for byte} -body {
    set tree [::suture::liberty::read_tree [case input_statetable.lib]]
    set cell [lsearch -inline -index 1 [lindex $tree 3] cell]
    set table [lindex [lsearch -inline -index 1 [lindex $cell 3] statetable] 3 0]
    list $table [written_back input_statetable.lib]
} -result [list [list simple table "\"L L : - : L, \\\n                     L H : - : H, \\\n                     H - : - : N\""] {1 1}]

test continued-2 {an index string continued on the next line stays one inline argument} -body {
    set tree [::suture::liberty::read_tree [case input_statetable.lib]]
    set template [lsearch -inline -index 1 [lindex $tree 3] lu_table_template]
    lindex $template 3 1
} -result [list complex index_1 [list "\"0.1, \\\n            0.2\""] inline]

test continued-6 {scale_units moves each number of a continued index and keeps the continuation} -body {
    set library [::suture::liberty::read_library [case input_statetable.lib] -name continued_scaled]
    ::suture::liberty::scale_units $library -time 1ps
    set tree [::suture::liberty::library_tree $library]
    set template [lsearch -inline -index 1 [lindex $tree 3] lu_table_template]
    set index [lindex $template 3 1]
    ::suture::liberty::remove_library $library
    set index
} -result [list complex index_1 [list "\"100, \\\n            200\""] inline]

test continued-3 {the whole-file and the line reader give the same tree} -body {
    lassign [both_readers [case input_statetable.lib]] whole lines
    expr {$whole eq $lines}
} -result 1

test continued-4 {the rows of a continued table} -body {
    set library [::suture::liberty::read_library [case input_statetable.lib] -name continued_rows]
    set cell [lindex [::suture::liberty::get_cells $library] 0]
    ::suture::liberty::get_statetable_rows [lindex [::suture::liberty::get_groups $cell statetable] 0]
} -cleanup {
    catch {::suture::liberty::remove_library continued_rows}
} -result {{{L L} - L} {{L H} - H} {{H -} - N}}

test continued-5 {the rows of a table on one line, as the kit writes it} -body {
    set library [::suture::liberty::read_library [case small.lib] -name continued_small]
    set cell [lindex [::suture::liberty::get_cells $library small_dlclkp_1] 0]
    ::suture::liberty::get_statetable_rows [lindex [::suture::liberty::get_groups $cell statetable] 0]
} -cleanup {
    catch {::suture::liberty::remove_library continued_small}
} -result {{{L L} - L} {{L H} - H} {{H -} - N}}

test continued-6 {a continued string that never closes fails at its first line} -body {
    ::suture::liberty::read_tree [case input_unterminated_table.lib]
} -returnCodes error -result "[case input_unterminated_table.lib]:5: string \"L L : - : L, \\ has no closing quote"

test continued-7 {a continued string cut off by the end of the file fails at its first line} -body {
    set path [write_case cut_table.lib "library (a) \{\n    cell (b) \{\n        statetable (\"A\", \"M\") \{\n            table : \"L : - : L, \\\n                     H : - : H, \\\n"]
    ::suture::liberty::read_tree $path
} -returnCodes error -result "[file join $work cut_table.lib]:4: string \"L : - : L, \\ has no closing quote"

test continued-8 {a CRLF file continues a string as well, read with LF line ends} -body {
    set path [write_case crlf_table.lib "library (a) \{\r\n    index_1 (\"0.1, \\\r\n        0.2\");\r\n\}\r\n"]
    lassign [both_readers $path] whole lines
    list [expr {$whole eq $lines}] [lindex $whole 3 0]
} -result [list 1 [list complex index_1 [list "\"0.1, \\\n        0.2\""] inline]]

test continued-9 {CRLF text from elsewhere than a file keeps its carriage returns in a continued string} -body {
    set text "library (a) \{\r\n    index_1 (\"0.1, \\\r\n        0.2\");\r\n\}\r\n"
    set whole [::suture::liberty::whole_text $text]
    list [expr {$whole eq [::suture::liberty::parse_lines crlf $text]}] [lindex $whole 3 0]
} -result [list 1 [list complex index_1 [list "\"0.1, \\\r\n        0.2\""] inline]]

test continued-10 {rows that do not fit the statetable's nodes fail with the statetable and the row} -body {
    set path [write_case bad_rows.lib "library (bad_rows) \{\n    cell (c) \{\n        statetable (\"A B\", \"M\") \{\n            table : \"L L : - : L, \\\n                     H : - : H\";\n        \}\n        statetable (\"A B\", \"M\") \{\n            table : \"L L : - : L : H\";\n        \}\n    \}\n\}\n"]
    set library [::suture::liberty::read_library $path -name bad_rows]
    set tables [::suture::liberty::get_groups [lindex [::suture::liberty::get_cells $library] 0] statetable]
    set messages {}
    foreach table $tables {
        catch {::suture::liberty::get_statetable_rows $table} message
        lappend messages $message
    }
    catch {::suture::liberty::get_statetable_rows [lindex [::suture::liberty::get_cells $library] 0]} message
    lappend messages $message
} -cleanup {
    catch {::suture::liberty::remove_library bad_rows}
} -result {{bad_rows/c/A B: row 2 of the table has 1 input values for 2 input nodes: "H : - : H"} {bad_rows/c/A B: row 1 of the table has 4 fields, not 3: "L L : - : L : H"} {bad_rows/c is a cell group, not a statetable}}

# BUS AND BUNDLE PINS
test bus-1 {a bus with a range pin and a one-bit pin, and a bundle, are written back byte for byte} -body {
    written_back input_bus.lib
} -result {1 1}

test bus-2 {the whole-file and the line reader give the same tree, ranges as written} -body {
    lassign [both_readers [case input_bus.lib]] whole lines
    set cell [lsearch -inline -index 1 [lindex $whole 3] cell]
    set bus [lsearch -inline -index 1 [lindex $cell 3] bus]
    list [expr {$whole eq $lines}] [lmap item [lindex $bus 3] {
        if {[lindex $item 0] ne "group"} continue
        lindex $item 2
    }]
} -result {1 {{{D[7:0]}} {{D[3]}}}}

test bus-3 {get_pins gives each bus and bundle with its pins, and finds a pin by its range} -body {
    set library [::suture::liberty::read_library [case input_bus.lib] -name bus_pins]
    set cell [lindex [::suture::liberty::get_cells $library] 0]
    list [names [::suture::liberty::get_pins $cell]] [names [::suture::liberty::get_pins $cell {D[3]}]] \
        [names [::suture::liberty::get_pins $cell {D[7:0]}]] [names [::suture::liberty::get_pins $cell Q*]] \
        [lmap pin [::suture::liberty::get_pins $cell D*] {::suture::liberty::get_object_type $pin}]
} -cleanup {
    catch {::suture::liberty::remove_library bus_pins}
} -result {{bus_pins/nokit_register_8/D {bus_pins/nokit_register_8/D/D[7:0]} {bus_pins/nokit_register_8/D/D[3]} bus_pins/nokit_register_8/CLK bus_pins/nokit_register_8/Q bus_pins/nokit_register_8/Q/Q0 bus_pins/nokit_register_8/Q/Q1} {{bus_pins/nokit_register_8/D/D[3]}} {{bus_pins/nokit_register_8/D/D[7:0]}} {bus_pins/nokit_register_8/Q bus_pins/nokit_register_8/Q/Q0 bus_pins/nokit_register_8/Q/Q1} {bus pin pin}}

test bus-4 {a pin takes the direction of its bus or bundle unless it has its own} -body {
    set library [::suture::liberty::read_library [case input_bus.lib] -name bus_directions]
    set cell [lindex [::suture::liberty::get_cells $library] 0]
    lmap direction {input output inout internal} {
        lmap pin [::suture::liberty::get_pins $cell -direction $direction] {
            lindex [split [::suture::liberty::get_object_name $pin] /] end
        }
    }
} -cleanup {
    catch {::suture::liberty::remove_library bus_directions}
} -result {{D {D[7:0]} {D[3]} CLK} {Q Q0} Q1 {}}

test bus-5 {a range without its closing bracket fails with the line} -body {
    ::suture::liberty::read_tree [case input_bus_bracket.lib]
} -returnCodes error -result "[case input_bus_bracket.lib]:6: bus range \"D\[7:0\" has no closing \"\]\""

test bus-6 {a range without its opening bracket fails with the line} -body {
    set path [write_case bus_open.lib "library (a) \{\n    cell (b) \{\n        pin (D7:0\]) \{\n        \}\n    \}\n\}\n"]
    ::suture::liberty::read_tree $path
} -returnCodes error -result "[file join $work bus_open.lib]:3: unexpected \":\" in the arguments of \"pin\""

test bus-7 {a range with spaces is left to the line reader, which keeps it as written} -body {
    set path [write_case bus_spaces.lib "library (a) \{\n    cell (b) \{\n        pin (D\[ 7 : 0 \]) \{\n        \}\n    \}\n\}\n"]
    set before $::suture::liberty::line_reads
    set tree [::suture::liberty::read_tree $path]
    list [expr {$::suture::liberty::line_reads - $before}] [lindex $tree 3 0 3 0 2]
} -result {1 {{D[ 7 : 0 ]}}}

# EXPRESSIONS
test expression-1 {expression values keep their text and are written back byte for byte} -body {
    set tree [::suture::liberty::read_tree [case input_expression.lib]]
    set values {}
    foreach group [lrange [lindex $tree 3] end-1 end] {
        foreach item [lindex $group 3] {
            lappend values [lindex $item 2]
        }
    }
    list $values [written_back input_expression.lib]
} -result {{{0.3 * VDD} {0.7 * VDD} -0.3 {VDD + 0.3} {0.1 * (VDD - VSS)} {VDD -0.1} -0.3 {VDD + 0.3}} {1 1}}

test expression-2 {the whole-file and the line reader give the same tree} -body {
    lassign [both_readers [case input_expression.lib]] whole lines
    expr {$whole eq $lines}
} -result 1

foreach {name value expected} {
    operator    {0.3 *}         {attribute "vil" ends inside the expression "0.3 *"}
    bracket     {(0.3 * VDD}    {attribute "vil" ends inside the expression "( 0.3 * VDD"}
    closing     {0.3 * VDD)}    {unexpected ")" in the value of "vil"}
    operand     {0.3 VDD}       {attribute "vil" has a second value "VDD", or a semicolon is missing}
    leading     {* VDD}         {unexpected "VDD" in the value of "vil"}
} {
    test expression-bad-$name "an expression $value fails with the line" -body {
        set path [write_case expression_$name.lib "library (a) \{\n    input_voltage (CMOS) \{\n        vil : $value;\n    \}\n\}\n"]
        ::suture::liberty::read_tree $path
    } -returnCodes error -result "[file join $work expression_$name.lib]:3: $expected"
}

test expression-3 {scale_units fails on an expression that must scale, naming the group} -body {
    set library [::suture::liberty::read_library [case input_expression.lib] -name expression_volts]
    ::suture::liberty::scale_units $library -voltage 1mV
} -cleanup {
    catch {::suture::liberty::remove_library expression_volts}
} -returnCodes error -result {library nokit_expression/input_voltage CMOS: vil 0.3 * VDD is a voltage that is not a number}

test expression-4 {scale_units leaves an expression whose unit does not change} -body {
    set library [::suture::liberty::read_library [case input_expression.lib] -name expression_time]
    ::suture::liberty::scale_units $library -time 1ps
    ::suture::liberty::get_attribute [lindex [::suture::liberty::get_groups [::suture::liberty::get_library $library] input_voltage] 0] vil
} -cleanup {
    catch {::suture::liberty::remove_library expression_time}
} -result {0.3 * VDD}

# COMMENTS WITH QUOTES
test licence-1 {a licence comment with quotes and a /* in a string keep the whole-file reader} -body {
    set before $::suture::liberty::line_reads
    set tree [::suture::liberty::read_tree [case input_licence.lib]]
    list [expr {$::suture::liberty::line_reads - $before}] [lrange [lindex $tree 3] 1 2]
} -result {0 {{simple comment {"a /* in a string is no comment"}} {simple revision {"1.0"}}}}

test licence-2 {the whole-file and the line reader give the same tree} -body {
    lassign [both_readers [case input_licence.lib]] whole lines
    expr {$whole eq $lines}
} -result 1

test licence-3 {comments with an odd number of quotes in all, and a quoted "*/" outside any comment} -body {
    set path [write_case odd_quote.lib "/* a lone \" quote */\nlibrary (\"a\") \{\n    comment : \"*/\";\n    /* \"*/\n    area : 1; /* \" */\n\}\n"]
    lassign [both_readers $path] whole lines
    list [expr {$whole eq $lines}] [lindex $whole 3]
} -result {1 {{simple comment {"*/"}} {simple area 1}}}

test licence-4 {a comment that never ends still fails with its line} -body {
    set path [write_case open_comment.lib "/* \"AS IS\"\nlibrary (a) \{\n\}\n"]
    ::suture::liberty::read_tree $path
} -returnCodes error -result "[file join $work open_comment.lib]:1: comment \"/*\" has no ending"

# GZIP
proc gzip_case {name data} {
    set path [file join $::work $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

test gzip-1 {a gzip file reads as its text} -body {
    set data [zlib gzip [read_text [case small.lib]]]
    set path [gzip_case small.lib.gz $data]
    expr {[::suture::liberty::read_tree $path] eq [::suture::liberty::read_tree [case small.lib]]}
} -result 1

test gzip-2 {a truncated gzip file fails with a gzip error naming it} -body {
    set data [zlib gzip [read_text [case small.lib]]]
    set path [gzip_case truncated.lib.gz [string range $data 0 [expr {[string length $data] / 2}]]]
    ::suture::liberty::read_library $path
} -returnCodes error -result "[file join $work truncated.lib.gz]: gzip data is truncated or damaged (zlib: stream error)"

test gzip-3 {a gzip file that lacks only its last byte fails too} -body {
    set data [zlib gzip [read_text [case small.lib]]]
    set path [gzip_case short.lib.gz [string range $data 0 end-1]]
    ::suture::liberty::read_tree $path
} -returnCodes error -match glob -result "[file join $work short.lib.gz]: gzip data is truncated or damaged*"

test gzip-4 {a gzip file of two members fails rather than lose the second} -body {
    set text [read_text [case small.lib]]
    set middle [string first "    cell (" $text]
    set data [zlib gzip [string range $text 0 [expr {$middle - 1}]]][zlib gzip [string range $text $middle end]]
    set path [gzip_case members.lib.gz $data]
    ::suture::liberty::read_tree $path
} -returnCodes error -result "[file join $work members.lib.gz]: gzip data holds more than one member, which the reader does not take"

test gzip-5 {a gzip file of CRLF text reads as the plain file does} -body {
    set text [string map {\n \r\n} [read_text [case input_statetable.lib]]]
    set path [gzip_case crlf.lib.gz [zlib gzip $text]]
    expr {[::suture::liberty::read_tree $path] eq [::suture::liberty::read_tree [case input_statetable.lib]]}
} -result 1

# SRAM MACROS OF THE KIT
proc sram_files {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set files [lsort [glob -nocomplain -directory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_sram_macros lib] *.lib]]
    if {[llength $files] != 10} {
        error "[llength $files] SRAM macro Liberty files found in \$PDK_ROOT/sky130A/libs.ref/sky130_sram_macros/lib, not 10"
    }
    return $files
}

test sram-1 {each SRAM macro file goes through bin/suture roundtrip with the same tokens} -body {
    set folder [file join $work sram]
    file mkdir $folder
    set results {}
    foreach path [sram_files] {
        set copy [file join $folder [file tail $path]]
        exec [info nameofexecutable] [file join $root bin suture] roundtrip $path $copy
        set original [liberty_tokens $path]
        lappend results [expr {[llength $original] > 1000 && $original eq [liberty_tokens $copy]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test sram-2 {the whole-file reader takes every SRAM macro file, and the line reader agrees} -body {
    lmap path [sram_files] {
        lassign [both_readers $path] whole lines
        expr {$whole eq $lines}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test sram-3 {get_pins finds the bus pins of an SRAM macro with their ranges and directions} -body {
    set library [::suture::liberty::read_library [lindex [sram_files] 0] -name sram_pins]
    set cell [lindex [::suture::liberty::get_cells $library] 0]
    list [lmap pin [::suture::liberty::get_pins $cell din0*] {::suture::liberty::get_arguments $pin}] \
        [llength [::suture::liberty::get_pins $cell -direction input]] \
        [lmap pin [::suture::liberty::get_pins $cell -direction output] {::suture::liberty::get_arguments $pin}]
} -cleanup {
    catch {::suture::liberty::remove_library sram_pins}
} -result {{din0 {{din0[31:0]}}} 13 {dout0 {{dout0[31:0]}} dout1 {{dout1[31:0]}}}}

cleanupTests
