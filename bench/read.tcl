set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join $root build bench-read]
set report [file join $root reports liberty-read-benchmark.md]
set rounds 3
set pair_rounds 15 ;# ours and OpenSTA on the tt file and its licence copy
set readers {ours opensta parser}
set names {ours ours opensta OpenSTA parser liberty-parser}
set calls {ours read_tree opensta read_liberty parser parse_liberty}
set goals {opensta 2.0 parser 0.2}
set python build/venv/bin/python

proc fail {message} {
    puts stderr "bench-read: $message"
    exit 1
}

# TOOLS AND KIT FILES
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time not found; install the time package"
}
foreach tool {tclsh sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![file executable $python]} {
    fail "$python not found; run python3 -m venv build/venv && build/venv/bin/pip install liberty-parser==0.0.29"
}
if {[catch {exec $python -c "import liberty.parser" 2>@1} message]} {
    fail "liberty-parser does not import in build/venv: [lindex [split [string trim $message] \n] end]"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set files {}
foreach name {sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise} {
    set path [file join $kit $name.lib]
    if {![file readable $path] || ![file isfile $path]} {
        fail "\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$name.lib not found"
    }
    lappend files $name
    dict set paths $name $path
    dict set sizes $name [expr {[file size $path] / 1e6}]
}

# LICENCE COPY
# The tt file with a licence comment in front of it, whose quotes once sent the whole file to
# our line reader. The copy is read right after the plain file in every round, so that both
# meet the same load.
file delete -force $work
file mkdir $work
set licence {/*
 * Licensed under the Apache License, Version 2.0 (the "License");
 * you may not use this file except in compliance with the License.
 * You may obtain a copy of the License at
 *
 *     http://www.apache.org/licenses/LICENSE-2.0
 *
 * Unless required by applicable law or agreed to in writing, software
 * distributed under the License is distributed on an "AS IS" BASIS,
 * WITHOUT WARRANTIES OR CONDITIONS OF ANY KIND, either express or implied.
 * See the License for the specific language governing permissions and
 * limitations under the License.
 */
}
set plain_tt sky130_fd_sc_hd__tt_025C_1v80
set licensed_tt ${plain_tt}_licence
set path [file join $work $licensed_tt.lib]
set channel [open $path wb]
puts -nonewline $channel $licence
set source [open [dict get $paths $plain_tt] rb]
fcopy $source $channel
close $source
close $channel
set files [linsert $files 1 $licensed_tt]
dict set paths $licensed_tt $path
dict set sizes $licensed_tt [expr {[file size $path] / 1e6}]

# SCRIPTS
# Every read prints the number of cell groups it holds, so that a reader which stops early
# shows up as a count unlike the others.
set scripts [dict create \
    ours,start.tcl {lappend auto_path lib
package require suture
} \
    ours,read.tcl {lappend auto_path lib
package require suture
set library [::suture::liberty::read_tree [lindex $argv 0]]
set count 0
foreach item [lindex $library 3] {
    if {[lindex $item 0] eq "group" && [lindex $item 1] eq "cell"} {
        incr count
    }
}
puts $count
} \
    opensta,start.tcl {} \
    opensta,read.tcl {read_liberty $env(LIBERTY)
puts [llength [get_lib_cells */*]]
} \
    parser,start.py {import liberty.parser
} \
    parser,read.py {import sys
import liberty.parser
library = liberty.parser.parse_liberty(open(sys.argv[1]).read())
print(len(library.get_groups("cell")))
}]
dict for {key text} $scripts {
    lassign [split $key ,] reader name
    set channel [open [file join $work $reader-$name] w]
    puts -nonewline $channel $text
    close $channel
}

proc command {reader task path} {
    set script [file join $::work $reader-$task]
    switch -- $reader {
        ours { return [list {*}[auto_execok tclsh] $script.tcl {*}$path] }
        opensta { return [list {*}[auto_execok sta] -no_init -no_splash -exit $script.tcl] }
        parser { return [list $::python $script.py {*}$path] }
    }
}

# RUNS
proc trimmed_text {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

proc last_line {path} {
    return [lindex [split [trimmed_text $path] \n] end]
}

proc measure {reader file} {
    global run_number run_count
    incr run_number
    set name [dict get $::names $reader]
    if {$file eq ""} {
        set task start
        set what "$name, start alone"
        set path {}
    } else {
        set task read
        set what "$name on $file.lib"
        set path [dict get $::paths $file]
        set ::env(LIBERTY) $path
    }
    set stem [file join $::work [format %02d $run_number]-$reader-[expr {$file eq "" ? "start" : $file}]]
    puts "bench-read: run $run_number of $run_count started, $what"
    if {[catch {
        exec /usr/bin/time -f "%e %U %M" -o $stem.time {*}[command $reader $task $path] \
            < /dev/null > $stem.out 2> $stem.err
    } message]} {
        switch -- [lindex $::errorCode 0] {
            CHILDSTATUS { set status "exited with status [lindex $::errorCode 2]" }
            CHILDKILLED { set status "was killed by [lindex $::errorCode 2]" }
            default { set status "did not run ($message)" }
        }
        if {[file exists $stem.time] && [regexp -line {^Command terminated by signal (\d+)} [trimmed_text $stem.time] -> signal]} {
            set status "was killed by signal $signal"
        }
        # Tcl puts its message first and the trace after it, Python the other way round.
        set detail ""
        if {[file exists $stem.err]} {
            set detail [lindex [split [trimmed_text $stem.err] \n] [expr {$reader eq "parser" ? "end" : 0}]]
        }
        if {$detail eq ""} {
            set detail "nothing on stderr"
        }
        fail "$what $status: $detail (see build/bench-read/[file tail $stem].err)"
    }
    unset -nocomplain ::env(LIBERTY)
    if {![regexp {^([\d.]+) ([\d.]+) (\d+)$} [last_line $stem.time] -> wall user peak]} {
        fail "$what: no wall time, user time and peak memory from /usr/bin/time in build/bench-read/[file tail $stem].time"
    }
    set figures [dict create wall $wall user $user peak [expr {$peak * 1024 / 1e6}]]
    if {$task eq "read"} {
        set count [last_line $stem.out]
        if {![string is integer -strict $count] || $count <= 0} {
            fail "$what printed no cell count (see build/bench-read/[file tail $stem].out)"
        }
        dict set figures cells $count
    }
    puts [format "bench-read: run %d of %d ended, %s, %.2f s wall" $run_number $run_count $what $wall]
    return $figures
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# The files are read once before the first run so that no reader pays for the disk.
foreach file $files {
    set channel [open [dict get $paths $file] r]
    while {[read $channel 1048576] ne ""} {}
    close $channel
}

# The licence goal compares two ratios within 10%, which three runs on a shared machine cannot
# settle, so ours and OpenSTA go on reading the tt file and its copy for the extra rounds.
set paired [list ours,$plain_tt opensta,$plain_tt ours,$licensed_tt opensta,$licensed_tt]
set run_number 0
set run_count [expr {$rounds * [llength $readers] * (1 + [llength $files])
    + ($pair_rounds - $rounds) * [llength $paired]}]
set load_before [lindex [split [exec cat /proc/loadavg]] 0]
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set started [clock milliseconds]
puts "bench-read: $run_count runs started, one at a time, $rounds rounds and $pair_rounds for the licence goal"
set samples [dict create]
for {set round 1} {$round <= max($rounds, $pair_rounds)} {incr round} {
    foreach file [list "" {*}$files] {
        foreach reader $readers {
            if {$round > $rounds && "$reader,$file" ni $paired} {
                continue
            }
            dict lappend samples $reader,$file [measure $reader $file]
        }
    }
}
set total [expr {([clock milliseconds] - $started) / 1000.0}]
set load_after [lindex [split [exec cat /proc/loadavg]] 0]
puts [format "bench-read: %d runs ended in %.1f s" $run_count $total]

# MEDIANS
foreach key [dict keys $samples] {
    foreach figure {wall user peak} {
        set values {}
        foreach sample [dict get $samples $key] {
            lappend values [dict get $sample $figure]
        }
        dict set result $key $figure [median $values]
    }
}
foreach file $files {
    set counts {}
    foreach reader $readers {
        foreach sample [dict get $samples $reader,$file] {
            lappend counts [dict get $sample cells]
        }
    }
    if {[llength [lsort -unique $counts]] != 1} {
        fail "$file.lib: the readers count different numbers of cells ([join $counts {, }])"
    }
    dict set cells $file [lindex $counts 0]
    foreach reader $readers {
        set less [expr {[dict get $result $reader,$file wall] - [dict get $result $reader, wall]}]
        if {$less <= 0} {
            fail "$file.lib: [dict get $names $reader] reads in no more time than its start alone"
        }
        dict set result $reader,$file less $less
    }
}

# RATIOS AND GOALS
foreach file $files {
    foreach {reader limit} $goals {
        foreach measure {wall less} {
            set ratio [expr {[dict get $result ours,$file $measure] / [dict get $result $reader,$file $measure]}]
            dict set ratios $file,$reader,$measure $ratio
            dict set verdicts $file,$reader,$measure [expr {$ratio <= $limit ? "met" : "missed"}]
        }
    }
}

# The licence copy's ratio to OpenSTA over the plain tt file's, which must be within 10% of 1
set licence_limit 0.1
foreach measure {wall less} {
    set drift [expr {[dict get $ratios $licensed_tt,opensta,$measure] / [dict get $ratios $plain_tt,opensta,$measure]}]
    dict set drifts $measure $drift
    dict set drift_verdicts $measure [expr {abs($drift - 1) <= $licence_limit ? "met" : "missed"}]
}

# TABLE
set rows [list [format "%-40s %-15s %8s %8s %9s %12s" file reader "wall s" "user s" "peak MB" "less start s"]]
foreach file [list "" {*}$files] {
    foreach reader $readers {
        set figures [dict get $result $reader,$file]
        set label "(start alone)"
        set less ""
        if {$file ne ""} {
            set label $file.lib
            set less [format %.2f [dict get $figures less]]
        }
        lappend rows [format "%-40s %-15s %8.2f %8.2f %9.1f %12s" $label [dict get $names $reader] \
            [dict get $figures wall] [dict get $figures user] [dict get $figures peak] $less]
    }
}
puts [join $rows \n]
foreach file $files {
    foreach {reader limit} $goals {
        puts [format "%s: ours / %s %.2f whole, %.2f less start, at most %.1f: %s, %s" $file \
            [dict get $names $reader] [dict get $ratios $file,$reader,wall] [dict get $ratios $file,$reader,less] \
            $limit [dict get $verdicts $file,$reader,wall] [dict get $verdicts $file,$reader,less]]
    }
}
puts [format "%s: ratio to OpenSTA over the plain file's %.3f whole, %.3f less start, within %.0f%%: %s, %s" \
    $licensed_tt [dict get $drifts wall] [dict get $drifts less] [expr {$licence_limit * 100}] \
    [dict get $drift_verdicts wall] [dict get $drift_verdicts less]]

# REPORT
proc versions {} {
    set tcl [exec {*}[auto_execok tclsh] << {puts [info patchlevel]}]
    set sta [string trim [exec {*}[auto_execok sta] -version < /dev/null]]
    set python [exec $::python -c \
        {import sys, importlib.metadata as m; print(sys.version.split()[0], m.version("liberty-parser"))}]
    lassign $python python parser
    return "tclsh $tcl, OpenSTA $sta, and Python $python with liberty-parser $parser"
}

proc judged {reader} {
    set found [dict create met {} missed {}]
    foreach file $::files {
        foreach measure {wall less} {
            dict lappend found [dict get $::verdicts $file,$reader,$measure] \
                "the [dict get $::labels $file] file [dict get {wall {as a whole process} less {less start}} $measure]"
        }
    }
    foreach verdict {met missed} {
        if {[dict get $found $verdict] eq ""} {
            set other [expr {$verdict eq "met" ? "missed" : "met"}]
            return "$other on every file, both as a whole process and less start"
        }
    }
    return "met on [join [dict get $found met] { and }], and missed on [join [dict get $found missed] { and }]"
}

set labels [dict create sky130_fd_sc_hd__tt_025C_1v80 tt sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise ccsnoise \
    $licensed_tt "tt with licence"]
set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
set machine_cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc --all]
if {![regexp -line {^MemTotal:\s+(\d+) kB} [exec cat /proc/meminfo] -> memory]} {
    fail "no MemTotal line in /proc/meminfo"
}
if {![regexp -line {^model name\s*:\s*(.*)$} [exec cat /proc/cpuinfo] -> processor]} {
    fail "no model name line in /proc/cpuinfo"
}

set lines [list \
    "# Liberty reading benchmark" \
    "" \
    "We time our reader `::suture::liberty::read_tree` against OpenSTA's `read_liberty` and liberty-parser's `parse_liberty` on two files of the sky130_fd_sc_hd kit, the tt file and the ss ccsnoise file, and on a copy of the tt file with a licence comment in front of it. Every reader runs in a process of its own under GNU time, which gives the wall time, the user time and the peak resident memory. The start of each tool is timed alone in the same way (the interpreter with its package loaded and no file read), so every reader has a time for the whole process and a time less its start. Every figure is the median of its own values, and the runs go one at a time in a fixed order. There are $rounds values a figure, and $pair_rounds for ours and OpenSTA on the tt file and its licence copy, because the licence goal below compares two ratios within a narrow band." \
    "" \
    "The licence copy is written to build/bench-read at the start of each run and is never committed. Its comment is the Apache licence header, whose quotes (\"AS IS\") once sent the whole file to our slower line reader. Our ratio to OpenSTA's time on the copy must be within [format %.0f [expr {$licence_limit * 100}]]% of the ratio on the plain tt file." \
    ""]
foreach file $files {
    lappend lines [format "On %s our reader takes %.2f s less start, against %.2f s for OpenSTA and %.2f s for liberty-parser, which is %.2f times OpenSTA's time and %.2f times liberty-parser's." \
        $file.lib [dict get $result ours,$file less] [dict get $result opensta,$file less] [dict get $result parser,$file less] \
        [dict get $ratios $file,opensta,less] [dict get $ratios $file,parser,less]]
}
lappend lines \
    "" \
    "- The goal of at most 2 times OpenSTA's time is [judged opensta]." \
    "- The goal of at most a fifth of liberty-parser's time is [judged parser]." \
    [format "- On the licence copy our ratio to OpenSTA's time is %.2f times the plain tt file's as a whole process and %.2f times less start, so the goal of at most %.0f%% apart is %s as a whole process and %s less start." \
        [dict get $drifts wall] [dict get $drifts less] [expr {$licence_limit * 100}] \
        [dict get $drift_verdicts wall] [dict get $drift_verdicts less]] \
    ""
foreach file $files {
    lappend lines \
        "## $file.lib" \
        "" \
        [format "The file holds %.1f MB and %d cells, and every reader counted the same cells in every run." [dict get $sizes $file] [dict get $cells $file]] \
        "" \
        "| reader | wall s | user s | peak MB | less start s |" \
        "|---|---|---|---|---|"
    foreach reader $readers {
        set figures [dict get $result $reader,$file]
        lappend lines [format "| %s (`%s`) | %.2f | %.2f | %.1f | %.2f |" [dict get $names $reader] [dict get $calls $reader] \
            [dict get $figures wall] [dict get $figures user] [dict get $figures peak] [dict get $figures less]]
    }
    lappend lines ""
}
lappend lines \
    "## Start alone" \
    "" \
    "Our start is tclsh with the suture package loaded, OpenSTA's is sta with an empty script, and liberty-parser's is Python importing liberty.parser." \
    "" \
    "| reader | wall s | user s | peak MB |" \
    "|---|---|---|---|"
foreach reader $readers {
    set figures [dict get $result $reader,]
    lappend lines [format "| %s | %.2f | %.2f | %.1f |" [dict get $names $reader] \
        [dict get $figures wall] [dict get $figures user] [dict get $figures peak]]
}
lappend lines \
    "" \
    "## Ratios" \
    "" \
    "Each ratio is our wall time over the other reader's, so a figure under 1 means that ours is faster." \
    "" \
    "| file | measure | ours / OpenSTA | ours / liberty-parser |" \
    "|---|---|---|---|"
foreach file $files {
    foreach measure {wall less} {
        lappend lines [format "| %s | %s | %.2f | %.2f |" [dict get $labels $file] \
            [dict get {wall {whole process} less {less start}} $measure] \
            [dict get $ratios $file,opensta,$measure] [dict get $ratios $file,parser,$measure]]
    }
}
lappend lines \
    "" \
    "## Goals" \
    "" \
    "| goal | file | whole process | less start |" \
    "|---|---|---|---|"
foreach {reader limit} $goals {
    set goal [expr {$reader eq "opensta" ? "ours at most 2 times OpenSTA" : "ours at most a fifth of liberty-parser"}]
    foreach file $files {
        lappend lines [format "| %s | %s | %.2f, %s | %.2f, %s |" $goal [dict get $labels $file] \
            [dict get $ratios $file,$reader,wall] [dict get $verdicts $file,$reader,wall] \
            [dict get $ratios $file,$reader,less] [dict get $verdicts $file,$reader,less]]
    }
}
lappend lines [format "| ours / OpenSTA on the licence copy within %.0f%% of the plain tt file's | tt with licence | %.2f, %s | %.2f, %s |" \
    [expr {$licence_limit * 100}] [dict get $drifts wall] [dict get $drift_verdicts wall] \
    [dict get $drifts less] [dict get $drift_verdicts less]]
lappend lines \
    "" \
    "## Run" \
    "" \
    "- `make bench-read` runs bench/read.tcl. The figures above come from its run of $date, whose $run_count runs took [format %.0f $total] s in all." \
    [format "- The machine has %d cores (%s), of which the run could use %d, and %.1f GiB of memory. The one-minute load average was %s before the first run and %s after the last." \
        $machine_cores [string trim $processor] $cores [expr {$memory / 1048576.0}] $load_before $load_after] \
    "- The tools were [versions]." \
    "- The kit files and the licence copy are read once before the first run, so every reader finds them in the page cache. The time less start is the median wall time of the read less the median wall time of the start alone." \
    ""
set channel [open $report w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "bench-read: wrote reports/liberty-read-benchmark.md"
