source [file join [file dirname [info script]] protect.tcl]
geslice_protect
