# PLATE SIDE
# UP[k] and DN[k] sit side by side along the top edge, in index order.
set plate_pins {}
for {set k 0} {$k < 42} {incr k} {
  lappend plate_pins "UP\[$k\]" "DN\[$k\]"
}
lappend plate_pins LSB_RST RF_OFF CF_RST
set_io_pin_constraint -region top:* -group -order -pin_names $plate_pins

# CONTROL SIDE
set control_pins {CLK RST_N PARK TRIM_MODE TRIM_WE}
for {set k 0} {$k < 10} {incr k} { lappend control_pins "CODE\[$k\]" }
for {set k 0} {$k < 5} {incr k} { lappend control_pins "TRIM_ADDR\[$k\]" }
for {set k 0} {$k < 6} {incr k} { lappend control_pins "TRIM_DATA\[$k\]" }
set_io_pin_constraint -region bottom:* -pin_names $control_pins
