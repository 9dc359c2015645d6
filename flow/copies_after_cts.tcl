# Clock inverters cloned next to the falling-edge registers join their copy's fence
source [file join [file dirname [info script]] copies.tcl]
detailed_placement
check_placement -verbose
