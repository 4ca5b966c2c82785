package ifneeded lubra 0.1 [list source [file join $dir lubra.tcl]]
