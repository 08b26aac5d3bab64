namespace eval ::suture::corner {
    variable corner {}
}

# CORNER COMMAND
proc ::suture::corner::define_corner {name args} {
    variable corner
    if {$corner ne {}} {
        error "more than one define_corner"
    }
    set options [dict create]
    foreach {option value} $args {
        if {$option ni {-process -models -vdd -temperature -kit -liberty}} {
            error "corner $name: unknown option $option"
        }
        dict set options [string range $option 1 end] $value
    }
    foreach required {process models vdd temperature kit liberty} {
        if {![dict exists $options $required]} {
            error "corner $name: -$required is missing"
        }
    }
    foreach key {vdd temperature} {
        if {[catch {::suture::si_value [dict get $options $key]} value]} {
            error "corner $name: -$key is not a number: [dict get $options $key]"
        }
        dict set options $key $value
    }
    set corner [dict create name $name {*}$options]
}

# LOADING
proc ::suture::corner::path {root name} {
    return [file join $root corners $name.tcl]
}

proc ::suture::corner::load {root name} {
    variable corner
    set path [path $root $name]
    if {![file readable $path]} {
        error "$path: corner file not found"
    }
    set corner {}
    ::suture::source_recipe $path {define_corner ::suture::corner::define_corner}
    if {$corner eq {}} {
        error "$path: no define_corner"
    }
    set result $corner
    set corner {}
    if {[dict get $result name] ne $name} {
        error "$path: defines corner [dict get $result name], not $name"
    }

    # Kit files
    if {[catch {::suture::pdk_path libs.ref [dict get $result kit]} kit_folder]} {
        error "$path: $kit_folder"
    }
    set kit [dict get $result kit]
    if {![file isdirectory $kit_folder]} {
        error "$path: kit $kit is not installed, $kit_folder does not exist"
    }
    set models [::suture::pdk_path libs.tech [dict get $result models]]
    if {![file readable $models]} {
        error "$path: model file $models not found"
    }
    if {![has_section $models [dict get $result process]]} {
        error "$path: model file $models has no .lib section [dict get $result process]"
    }
    set liberty [file join $kit_folder lib [dict get $result liberty]]
    if {![file readable $liberty]} {
        error "$path: kit Liberty file $liberty not found"
    }
    if {[catch {::suture::liberty::read_header $liberty} header]} {
        error "$path: $header"
    }

    # The corner and the header it borrows must describe the same operating point.
    foreach {key nominal} {vdd voltage temperature temperature} {
        set ours [dict get $result $key]
        set theirs [dict get $header nominal $nominal]
        if {abs($ours - $theirs) > 1e-6 * max(1.0, abs($theirs))} {
            error "$path: -$key is $ours, but $liberty has nom_$nominal $theirs"
        }
    }

    return [dict create name $name process [dict get $result process] models $models \
        vdd [dict get $result vdd] temperature [dict get $result temperature] kit $kit \
        liberty $liberty header $header path $path]
}

proc ::suture::corner::has_section {models process} {
    set channel [open $models r]
    try {
        while {[gets $channel line] >= 0} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section] && $section eq $process} {
                return 1
            }
        }
    } finally {
        close $channel
    }
    return 0
}
