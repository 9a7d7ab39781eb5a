package ifneeded blest 0.1 [list source [file join $dir blest.tcl]]
