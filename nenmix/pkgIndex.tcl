package ifneeded nenmix 0.1 [list source [file join $dir nenmix.tcl]]
