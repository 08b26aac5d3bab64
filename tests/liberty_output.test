package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require suture

set here [file dirname [file normalize [info script]]]
set shell [file join [file dirname $here] bin suture]
set cases [file join $here cases liberty]
set work [file join [temporaryDirectory] liberty_output]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {name} {
    return [file join $::work $name]
}

# Runs the shell in its own process, after PREFIX if one is given, and returns its exit code,
# stdout and stderr.
proc run {prefix args} {
    set errors [scratch stderr.txt]
    set code 0
    if {[catch {exec {*}$prefix [info nameofexecutable] $::shell {*}$args 2> $errors} out options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $out
        }
        set code $status
        regsub {\n?child process exited abnormally$} $out {} out
    }
    set channel [open $errors r]
    set err [string trimright [read $channel] \n]
    close $channel
    return [dict create code $code out $out err $err]
}

proc shell {args} {
    return [run {} {*}$args]
}

proc code_and_error {result} {
    return [list [dict get $result code] [dict get $result err]]
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc cell_names {path} {
    set library [::suture::liberty::read_library $path -name $path]
    set names [lmap cell [::suture::liberty::get_cells $library] {
        ::suture::liberty::get_arguments $cell
    }]
    ::suture::liberty::remove_library $library
    return $names
}

proc group_lines {path} {
    return [lmap line [split [bytes $path] \n] {
        expr {[regexp {^\s*(?:library|cell) \(} $line] ? [string trim $line " \{"] : [continue]}
    }]
}

proc fresh {name} {
    set path [scratch $name]
    file delete -force $path $path.partial
    return $path
}

# OUTPUT PATHS
test output-1 {a folder as output is refused and left as it was} -body {
    set folder [fresh folder]
    file mkdir $folder
    set run [shell subset_library [case output_small.lib] $folder inv_1]
    list {*}[code_and_error $run] [glob -nocomplain -tails -directory $folder *]
} -result [list 1 "suture: [scratch folder]: not written, it is a folder" {}]

test output-2 {a read-only output is refused and keeps its text and mode} -body {
    set outfile [fresh readonly.lib]
    write_bytes $outfile keep\n
    file attributes $outfile -permissions 0444
    set run [shell subset_library [case output_small.lib] $outfile inv_1]
    list {*}[code_and_error $run] [bytes $outfile] [file attributes $outfile -permissions] \
        [file exists $outfile.partial]
} -cleanup {
    file attributes $outfile -permissions 0644
} -result [list 1 "suture: [scratch readonly.lib]: not written, the file is read-only" keep\n 00444 0]

test output-3 {an output with only its owner's write bit is replaced} -body {
    set outfile [fresh owner.lib]
    write_bytes $outfile keep\n
    file attributes $outfile -permissions 0200
    set run [shell subset_library [case output_small.lib] $outfile inv_1]
    file attributes $outfile -permissions 0644
    list [dict get $run code] [cell_names $outfile]
} -result {0 inv_1}

test output-4 {a .gz output is gzip and reads back as the plain output} -body {
    set plain [fresh subset.lib]
    set packed [fresh subset.lib.gz]
    set first [shell subset_library [case output_small.lib] $plain inv_1]
    set second [shell subset_library [case output_small.lib] $packed inv_1]
    set channel [open $packed rb]
    zlib push gunzip $channel
    set unpacked [read $channel]
    close $channel
    list [dict get $first code] [dict get $second code] [string range [bytes $packed] 0 1] \
        [expr {$unpacked eq [bytes $plain]}] [cell_names $packed]
} -result [list 0 0 \x1f\x8b 1 inv_1]

# sh ignores SIGXFSZ before it sets the limit, so that a write past the limit fails with EFBIG
# instead of killing the process. The limit is counted in blocks of 512 or 1024 bytes, and output_small.lib is
# over 1500 bytes.
set limited {sh -c {trap '' XFSZ; ulimit -f 1; exec "$@"} sh}

test output-5 {a write past the file size limit leaves no partial file and names the path} -body {
    set outfile [fresh limited.lib]
    set run [run $limited roundtrip [case output_small.lib] $outfile]
    list {*}[code_and_error $run] [file exists $outfile] [file exists $outfile.partial]
} -result [list 1 "suture: [scratch limited.lib]: not written, file too large" 0 0]

test output-6 {a file under the same limit is written} -body {
    set outfile [fresh under_limit.lib]
    set input [fresh small_input.lib]
    write_bytes $input [string map {NAME buf_1} [bytes [case output_split_name.lib]]]
    set run [run $limited roundtrip $input $outfile]
    list [dict get $run code] [expr {[file size $outfile] < 512}] [cell_names $outfile]
} -result {0 1 {inv_1 buf_1}}

test output-7 {write_text refuses a character beyond one byte} -body {
    set outfile [fresh wide.txt]
    list [catch {::suture::write_text $outfile "1 \u03a9\n"} message] $message [file exists $outfile]
} -result [list 1 "[scratch wide.txt]: not written, character U+03A9 is not one byte" 0]

# SPLIT FILE NAMES
test split-1 {a cell name that is not a plain file name stops split_library before any file} -body {
    set results {}
    foreach name {../x a/b . .. {}} {
        set input [fresh split_input.lib]
        write_bytes $input [string map [list NAME $name] [bytes [case output_split_name.lib]]]
        set folder [fresh split_bad]
        set run [shell split_library $input $folder]
        lappend results [dict get $run code] [dict get $run err] [file exists $folder] \
            [file exists [scratch x.lib]]
    }
    set results
} -result {1 {suture: split_library: cell "../x" is not a plain file name} 0 0 1 {suture: split_library: cell "a/b" is not a plain file name} 0 0 1 {suture: split_library: cell "." is not a plain file name} 0 0 1 {suture: split_library: cell ".." is not a plain file name} 0 0 1 {suture: split_library: cell "" is not a plain file name} 0 0}

test split-2 {three dots and a non-ASCII name are file names} -body {
    set input [fresh split_input.lib]
    write_bytes $input [string map [list NAME ...] [bytes [case output_split_name.lib]]]
    set folder [fresh split_dots]
    set first [shell split_library $input $folder]
    write_bytes $input [string map [list NAME inv_\xc3\xa9] [bytes [case output_split_name.lib]]]
    set folder [fresh split_accent]
    set second [shell split_library $input $folder]
    list [dict get $first code] [file exists [file join [scratch split_dots] ....lib]] \
        [dict get $second code] [lsort [glob -tails -directory $folder *]] \
        [encoding convertfrom utf-8 [bytes [file join $folder cells.list]]]
} -result [list 0 1 0 [list cells.list inv_1.lib inv_\u00e9.lib] \
    "[scratch split_accent]/inv_1.lib\n[scratch split_accent]/inv_\u00e9.lib\n"]

test split-3 {a file in place of the folder is refused} -body {
    set folder [fresh split_file]
    write_bytes $folder keep\n
    list {*}[code_and_error [shell split_library [case output_small.lib] $folder]] [bytes $folder]
} -result [list 1 "suture: split_library: [scratch split_file] is not a folder" keep\n]

# BYTES
test bytes-1 {a comment in UTF-8 comes back byte for byte} -body {
    set outfile [fresh bytes.lib]
    set run [shell roundtrip [case output_small.lib] $outfile]
    list [dict get $run code] [expr {[bytes $outfile] eq [bytes [case output_small.lib]]}] \
        [regexp -inline {comment : "[^"]*"} [bytes $outfile]]
} -result [list 0 1 [list "comment : \"caf\xc3\xa9 \xc2\xb5A\""]]

test bytes-2 {a cell renamed to a non-ASCII name is found again by a second rename} -body {
    set first [fresh accent.lib]
    set second [fresh accent_back.lib]
    set one [shell rename [case output_small.lib] $first -cell inv_1 inv_\u00e9]
    set two [shell rename $first $second -cell inv_\u00e9 inv_2]
    list [dict get $one code] [lindex [group_lines $first] 1] [dict get $two code] [cell_names $second]
} -result [list 0 "cell (\"inv_\xc3\xa9\")" 0 {inv_2 buf_1}]

test bytes-3 {a non-ASCII cell name is printed as the bytes of the file} -body {
    set source [fresh accent_twice.lib]
    set channel [open $source w]
    fconfigure $channel -encoding utf-8
    puts $channel "library (x) {\n  cell (\"caf\u00e9\") {\n    area : 1;\n  }\n  cell (\"caf\u00e9\") {\n    area : 1;\n  }\n}"
    close $channel
    code_and_error [shell subset_library $source [fresh accent_subset.lib] caf\u00e9]
} -result [list 1 "suture: [scratch accent_twice.lib]: cell caf\u00e9 defined twice, at lines 2 and 5"]

# NAMES
test names-1 {a name that is not bare is quoted and reads back as one name} -body {
    set results {}
    foreach name {inv,x inv(x) 2inv} {
        set outfile [fresh quoted.lib]
        set run [shell rename [case output_small.lib] $outfile -cell inv_1 $name]
        set library [::suture::liberty::read_library $outfile -name quoted]
        set cell [lindex [::suture::liberty::get_cells $library] 0]
        lappend results [dict get $run code] [lindex [group_lines $outfile] 1] \
            [::suture::liberty::get_arguments $cell]
        ::suture::liberty::remove_library $library
    }
    set results
} -result {0 {cell ("inv,x")} inv,x 0 {cell ("inv(x)")} inv(x) 0 {cell ("2inv")} 2inv}

test names-2 {a bare name is written as it was} -body {
    set outfile [fresh bare.lib]
    set run [shell rename [case output_small.lib] $outfile -cell inv_1 inv.2 -library output_x]
    list [dict get $run code] [group_lines $outfile]
} -result {0 {{library (output_x)} {cell (inv.2)} {cell (buf_1)}}}

test names-3 {a quoted name keeps its quotes when renamed} -body {
    set input [fresh split_input.lib]
    write_bytes $input [string map [list NAME buf_1] [bytes [case output_split_name.lib]]]
    set outfile [fresh requoted.lib]
    set run [shell rename $input $outfile -cell buf_1 buf_2]
    list [dict get $run code] [lrange [group_lines $outfile] 1 end]
} -result {0 {{cell (inv_1)} {cell ("buf_2")}}}

# DUPLICATE CELLS
set duplicate "suture: [case output_duplicate.lib]: cell nand2_1 defined twice, at lines 7 and 13"

test duplicate-1 {every command refuses a cell defined twice with the same message} -body {
    set input [case output_duplicate.lib]
    set outfile [fresh duplicate.lib]
    set folder [fresh duplicate_split]
    set results {}
    foreach command [list \
        [list subset_library $input $outfile nor2_1] \
        [list rename $input $outfile -cell nor2_1 nor2_2] \
        [list split_library $input $folder] \
        [list scale_units $input $outfile -time 1ps] \
        [list roundtrip $input $outfile]] {
        set run [shell {*}$command]
        lappend results [expr {[dict get $run code] == 1 && [dict get $run err] eq $duplicate
            && ![file exists $outfile] && ![file exists $folder]}]
    }
    set results
} -result {1 1 1 1 1}

test duplicate-2 {merge_library refuses a cell defined twice in the first input or a later one} -body {
    set outfile [fresh merged.lib]
    set later [shell merge_library $outfile [case output_small.lib] [case output_duplicate.lib]]
    set first [shell merge_library $outfile [case output_duplicate.lib] [case output_small.lib]]
    list {*}[code_and_error $later] {*}[code_and_error $first] [file exists $outfile]
} -result [list 1 $duplicate 1 $duplicate 0]

test duplicate-3 {a cell in two inputs is still the merge error} -body {
    set outfile [fresh merged.lib]
    set copy [fresh copy.lib]
    file copy [case output_small.lib] $copy
    code_and_error [shell merge_library $outfile [case output_small.lib] $copy]
} -result [list 1 "suture: merge_library: cell inv_1 is in both [case output_small.lib] and [scratch copy.lib]"]

# SUBSET USAGE
test usage-1 {subset_library without a cell is a usage error} -body {
    set outfile [fresh empty.lib]
    list {*}[code_and_error [shell subset_library [case output_small.lib] $outfile]] \
        [file exists $outfile]
} -result {2 {usage: suture subset_library IN OUT CELL...} 0}

test usage-2 {an unknown option of subset_library is not taken as a cell} -body {
    set outfile [fresh option.lib]
    set results {}
    foreach words {{-cells inv_1} {inv_1 -name}} {
        lappend results {*}[code_and_error [shell subset_library [case output_small.lib] $outfile {*}$words]]
    }
    lappend results [file exists $outfile]
} -result {2 {suture: subset_library: unknown option "-cells"; usage: suture subset_library IN OUT CELL...} 2 {suture: subset_library: unknown option "-name"; usage: suture subset_library IN OUT CELL...} 0}

test usage-3 {an unknown option of scale_units and of rename exits as a usage error} -body {
    set outfile [fresh option.lib]
    list [dict get [shell scale_units [case output_small.lib] $outfile -length 1um] code] \
        [dict get [shell rename [case output_small.lib] $outfile -cells inv_1 inv_2] code] [file exists $outfile]
} -result {2 2 0}

file delete -force $work
cleanupTests
