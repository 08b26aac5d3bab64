namespace eval ::suture::liberty {}

# KIT LEF
# A per-cell LEF wins over the kit's combined LEF where the kit ships one.
proc ::suture::liberty::kit_lef {kit cell} {
    set folder [::suture::pdk_path libs.ref $kit lef]
    foreach candidate [list [file join $folder $cell.lef] [file join $folder $kit.lef]] {
        if {[file readable $candidate]} {
            return $candidate
        }
    }
    error "no LEF for $cell: neither [file join $folder $cell.lef] nor [file join $folder $kit.lef] exists"
}

# CELL AREA
# The product is taken on the decimal digits of SIZE, so 7.360 BY 2.720 gives 20.0192 and not a
# binary neighbour of it.
proc ::suture::liberty::lef_area {path cell} {
    set text [::suture::read_text $path "LEF file"]
    set start [string first "\nMACRO $cell\n" "\n$text"]
    if {$start < 0} {
        error "$path: no MACRO $cell"
    }
    set end [string first "\nEND $cell" $text $start]
    if {$end < 0} {
        error "$path: MACRO $cell has no END $cell"
    }
    set macro [string range $text $start $end]
    set number {([0-9]+(?:\.[0-9]+)?)}
    if {![regexp -line "^\\s*SIZE\\s+$number\\s+BY\\s+$number\\s*;" $macro -> width height]} {
        error "$path: MACRO $cell has no SIZE"
    }
    return [decimal_product $width $height]
}

proc ::suture::liberty::decimal_product {a b} {
    set places 0
    set digits {}
    foreach factor [list $a $b] {
        set parts [split $factor .]
        set fraction [lindex $parts 1]
        incr places [string length $fraction]
        lappend digits [scan [lindex $parts 0]$fraction %lld]
    }
    set product [expr {[lindex $digits 0] * [lindex $digits 1]}]
    if {$places == 0} {
        return $product
    }
    set text [format %0*lld [expr {$places + 1}] $product]
    set whole [string range $text 0 end-$places]
    set fraction [string trimright [string range $text end-[expr {$places - 1}] end] 0]
    if {$fraction eq {}} {
        return $whole
    }
    return $whole.$fraction
}
