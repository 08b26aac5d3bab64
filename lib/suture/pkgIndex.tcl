package ifneeded suture 0.1 [list source [file join $dir suture.tcl]]
