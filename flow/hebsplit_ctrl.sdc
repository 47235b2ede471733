current_design hebsplit_ctrl

# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_input_transition 0.2 [get_ports CLK]

# INPUTS
# Codes, trim writes and mode bits come from the baseband's registers on the same clock.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock CLK -max 10 $inputs
set_input_delay -clock CLK -min 1 $inputs

# PLATE DRIVER LOADS
# UP[k] and DN[k] each meet the UP gates of one refsw3 of size S and the DN gates of its
# mirror on the other side, so both lines of a pair carry the same gate. A gate counts 8.3 fF/um2
# of oxide and 0.5 fF per um of width for overlap and fringe, and every line 20 fF of wire.
proc gate_ff {width length} {
  expr {$width * ($length * 8.3 + 0.5)}
}

proc plate_load_pf {size} {
  set up [expr {[gate_ff [expr {max(0.42, 2.0 * $size)}] 0.15] \
              + [gate_ff [expr {max(0.42, 0.5 * $size)}] 0.5] \
              + [gate_ff 0.84 0.15] + [gate_ff 0.42 0.15]}]
  set down [expr {[gate_ff [expr {max(0.42, 0.8 * $size)}] 0.15] \
                + [gate_ff [expr {max(0.42, 0.4 * $size)}] 0.15] \
                + [gate_ff 0.84 0.15] + [gate_ff 0.42 0.15]}]
  expr {($up + $down + 20.0) / 1000.0}
}

set plate_sizes {}
for {set k 0} {$k < 31} {incr k} { lappend plate_sizes 1 }
lappend plate_sizes 1 2 4 8 16 0.125 0.25 0.5 1 2 4
for {set k 0} {$k < 42} {incr k} {
  set load [plate_load_pf [lindex $plate_sizes $k]]
  set_load $load [get_ports "UP\[$k\] DN\[$k\]"]
}

# TIA AND LSBN RESET LOADS
# RF_OFF drives the 240 um PMOS of both Rf switches; it only moves between modes.
set_load [expr {(2 * ([gate_ff 240 0.35] + [gate_ff 2 0.15] + [gate_ff 1 0.15]) + 20.0) / 1000.0}] [get_ports RF_OFF]
set_load [expr {(2 * ([gate_ff 8 0.35] + [gate_ff 1 0.15] + [gate_ff 0.5 0.15]) + 20.0) / 1000.0}] [get_ports CF_RST]
set_load [expr {(2 * [gate_ff 2 0.35] + [gate_ff 0.84 0.15] + [gate_ff 0.42 0.15] + 20.0) / 1000.0}] [get_ports LSB_RST]

# OUTPUTS
# Each step must settle (45 ns) before the next edge, so the charge has 5 ns to land after the
# clock edge. The outputs get 3 ns of that at the pin, and the plate drivers and switches the rest.
set outputs [all_outputs]
set_output_delay -clock CLK -max 47 $outputs
set_output_delay -clock CLK -min 0 $outputs

# RF_OFF only has to settle before CF_RST first closes Cf's reset, at the falling edge.
set_output_delay -clock CLK -max 25 [get_ports RF_OFF]

# CF_RST is CLK low gated by RF_OFF, so it also moves a gate delay after the falling edge. It
# gets the same budget from that edge, and a path that starts on one edge is never checked
# against the other. No register uses the falling edge, so the two exceptions reach CF_RST alone.
set_output_delay -clock CLK -clock_fall -max 47 -add_delay [get_ports CF_RST]
set_output_delay -clock CLK -clock_fall -min 0 -add_delay [get_ports CF_RST]
set_false_path -rise_from [get_clocks CLK] -fall_to [get_clocks CLK]
set_false_path -fall_from [get_clocks CLK] -rise_to [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
