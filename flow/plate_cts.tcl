# The clock tree synthesis drives the plate clock buffer as one of its sinks, so it must be free
# to connect it; its output net stays dont_touch.
set buffer [[ord::get_db_block] findInst plate_clock]
if {$buffer eq "NULL"} {
  error "no plate clock buffer"
}
$buffer setDoNotTouch 0
