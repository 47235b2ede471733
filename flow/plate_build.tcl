source [file join [file dirname [info script]] plates.tcl]
plate_build
