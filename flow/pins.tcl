# PLATE SIDE
# UP[k] and DN[k] sit above their drivers along the top edge, in index order (flow/plates.tcl).
source [file join [file dirname [info script]] plates.tcl]
plate_pins
set_io_pin_constraint -region top:* -group -order -pin_names {LSB_RST RF_OFF CF_RST}

# CONTROL SIDE
set control_pins {CLK RST_N PARK TRIM_MODE TRIM_WE}
for {set k 0} {$k < 10} {incr k} { lappend control_pins "CODE\[$k\]" }
for {set k 0} {$k < 5} {incr k} { lappend control_pins "TRIM_ADDR\[$k\]" }
for {set k 0} {$k < 6} {incr k} { lappend control_pins "TRIM_DATA\[$k\]" }
set_io_pin_constraint -region bottom:* -pin_names $control_pins
