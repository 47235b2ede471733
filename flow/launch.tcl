# LAUNCH DELAYS AT THE MACRO'S CORNERS
# The routed controller timed with its final parasitics at the kit's Liberty views nearest to
# the macro's own corners, for the transistor transients: tt (1.80 V, 25 C for 1.8 V, 27 C),
# ss (1.60 V, -40 C for 1.62 V, -40 C), ff (1.95 V, 100 C for 1.98 V, 85 C) and, for the
# crossings' ff corner at 1.62 V, 85 C, ff_1v62 (1.65 V, 100 C).
# benches/flow.py runs it after the flow, with RESULTS_DIR and LAUNCH_FILE set.

set views {tt tt_025C_1v80 ss ss_n40C_1v60 ff ff_100C_1v95 ff_1v62 ff_100C_1v65}
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners {*}[dict keys $views]
dict for {corner view} $views {
  read_liberty -corner $corner $lib_dir/sky130_fd_sc_hd__$view.lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0

set ports {}
for {set k 0} {$k < 42} {incr k} {
  lappend ports "UP\[$k\]"
}
for {set k 0} {$k < 42} {incr k} {
  lappend ports "DN\[$k\]"
}
lappend ports LSB_RST RF_OFF CF_RST

set out [open $::env(LAUNCH_FILE) w]
foreach corner [dict keys $views] {
  foreach port $ports {
    foreach edge {rise fall} {
      # CF_RST is CLK low gated by RF_OFF: its delay runs from the clock edge that moves it,
      # not from RF_OFF, which only changes between modes.
      if {$port eq "CF_RST"} {
        set paths [find_timing_paths -path_delay max -corner $corner -from [get_ports CLK] \
                     -${edge}_to [get_ports $port]]
      } else {
        set paths [find_timing_paths -path_delay max -corner $corner -${edge}_to [get_ports $port]]
      }
      if {[llength $paths] == 0} {
        error "no path to $port ($edge) at corner $corner"
      }
      set points [get_property [lindex $paths 0] points]
      set arrival [get_property [lindex $points end] arrival]
      if {$port eq "CF_RST"} {
        set arrival [expr {$arrival - [get_property [lindex $points 0] arrival]}]
      }
      puts $out [format "launch %s %s %s %.4f" $corner $port $edge $arrival]

      # A plate line's flop reaches the transistors at its NAND's input (flow/plates.tcl): the
      # arrival there, on the same path and so on the same edge, and the slew there at this corner.
      if {[regexp {^(UP|DN)\[([0-9]+)\]$} $port -> side k]} {
        set nand_pin [format "plate_nand_%s_%d/A" [string tolower $side] $k]
        set found 0
        foreach point $points {
          if {[get_full_name [get_property $point pin]] eq $nand_pin} {
            set found 1
            set nand_arrival [get_property $point arrival]
          }
        }
        if {!$found} {
          error "the path to $port ($edge) at corner $corner does not pass $nand_pin"
        }
        set vertex [lindex [[get_pins $nand_pin] vertices] 0]
        set slew [$vertex slew_scenes_string $edge [list [sta::find_scene $corner]] max 0 6]
        puts $out [format "nand %s %s %s %.4f %.4f" $corner $port $edge $nand_arrival $slew]
      }
    }
  }
}

# WIRES OF THE PLATE LINES
# The routed wire capacitance of each line from its inverter to its pin, and of the net from the
# NAND to the inverter, in fF, from the SPEF (one extraction for every corner; coupling counted
# to ground).
set scene [sta::find_scene [lindex [dict keys $views] 0]]
foreach port $ports {
  if {[regexp {^(UP|DN)\[([0-9]+)\]$} $port -> side k]} {
    set inner [get_nets [format "plate_n_%s_%d" [string tolower $side] $k]]
    puts $out [format "wire %s %.3f %.3f" $port \
                 [expr {1e15 * [[get_nets $port] wire_capacitance $scene max]}] \
                 [expr {1e15 * [$inner wire_capacitance $scene max]}]]
  }
}
close $out
