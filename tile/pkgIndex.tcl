package ifneeded strand_tile 0.1 [list source [file join $dir strand_tile.tcl]]
