package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# README AND CI
# The README's two set-up commands are the lines of the first fenced block under "## Set-up".
proc readme_setup {} {
    global root
    set text [::tcltest::viewFile [file join $root README.md]]
    if {![regexp {\n## Set-up\n.*?\n```\n(.*?)\n```\n} $text -> block]} {
        error "README.md: no fenced block under ## Set-up"
    }
    set lines [split $block \n]
    if {[llength $lines] != 2} {
        error "README.md: the set-up block holds [llength $lines] lines, not two"
    }
    return $lines
}

proc ci_line {pattern} {
    global root
    set found {}
    foreach line [split [::tcltest::viewFile [file join $root .ci run]] \n] {
        if {[regexp -- $pattern $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error ".ci/run: [llength $found] lines match \"$pattern\", expected one"
    }
    return [lindex $found 0]
}

proc pins {line} {
    return [lsort [regexp -all -inline {[A-Za-z0-9_.-]+==[0-9][A-Za-z0-9.]*} $line]]
}

test setup-1 {the README installs exactly the apt packages of .ci/run, with the same command} -body {
    set readme [lindex [readme_setup] 0]
    expr {$readme eq [ci_line {apt-get install}]}
} -result 1

test setup-2 {the README pins the same Python packages as .ci/run} -body {
    set readme [pins [lindex [readme_setup] 1]]
    set ci [pins [ci_line {pip install}]]
    list [expr {$readme eq $ci}] [llength $readme]
} -result {1 2}

test setup-3 {the apt command never upgrades and asks nothing} -body {
    set words [lindex [readme_setup] 0]
    list [expr {"--no-upgrade" in $words}] [expr {"-y" in $words}]
} -result {1 1}

# SUDO
# The command runs through stand-ins for apt-get and sudo that print their arguments, with a
# PATH that holds only them, once with sudo and once without.
proc run_setup_line {with_sudo} {
    set folder [makeDirectory setup-bin]
    set apt [file join $folder apt-get]
    ::tcltest::makeFile "#!/bin/sh\necho apt-get \"\$@\"" apt-get $folder
    file attributes $apt -permissions 0755
    file delete -force [file join $folder sudo]
    if {$with_sudo} {
        ::tcltest::makeFile "#!/bin/sh\necho sudo\nexec \"\$@\"" sudo $folder
        file attributes [file join $folder sudo] -permissions 0755
    }
    set line [lindex [readme_setup] 0]
    return [exec /bin/sh -c $line 2>@1]
}

test setup-4 {with no sudo on PATH, as for root, apt-get runs directly} -body {
    set env_path $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] setup-bin]
    try {
        run_setup_line 0
    } finally {
        set ::env(PATH) $env_path
    }
} -cleanup {
    removeDirectory setup-bin
} -result {apt-get install -y --no-install-recommends --no-upgrade tcl make patch python3 python3-venv}

test setup-5 {with sudo on PATH, apt-get runs through it} -body {
    set env_path $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] setup-bin]
    try {
        run_setup_line 1
    } finally {
        set ::env(PATH) $env_path
    }
} -cleanup {
    removeDirectory setup-bin
} -result "sudo\napt-get install -y --no-install-recommends --no-upgrade tcl make patch python3 python3-venv"

cleanupTests
