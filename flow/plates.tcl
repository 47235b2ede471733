# PLATE DRIVERS
# Every UP and DN port leaves its own dfrtp_1 through a NAND2, whose other input is tied high, and
# an inverter. The NAND's series NMOS slows the port's rising edge about as much as the flop's Q
# falls later than it rises, at every corner, so both edges of a line leave together. The sizes
# are chosen so that every line has about the same clock-to-output both in Liberty and on the
# kit's transistors (the drivers bench), which disagree by more than the lines' budget at ss.
# Only the two heaviest loads differ from the default pair. LSB bit 3 (S = 8) takes nand2_1 and
# inv_4: the light NAND lets its flop's Q leave early, and the small inverter into the S = 8 gate
# brings the line back among the others in both views. With a nand2_8, Liberty times that line
# late by more than the budget.
proc plate_cells {k} {
  set cells [dict create 34 {nand2_1 inv_4} 35 {nand2_4 inv_16}]
  if {[dict exists $cells $k]} {
    return [dict get $cells $k]
  }
  return {nand2_8 inv_16}
}

# Lines in pin order along the top edge: UP[0], DN[0], UP[1] ...
proc plate_lines {} {
  set lines {}
  for {set k 0} {$k < 42} {incr k} {
    lappend lines [list UP $k] [list DN $k]
  }
  return $lines
}

proc plate_master {name} {
  set master [[ord::get_db] findMaster sky130_fd_sc_hd__$name]
  if {$master eq "NULL"} {
    error "no cell sky130_fd_sc_hd__$name"
  }
  return $master
}

proc plate_connect {inst pin net} {
  set iterm [$inst findITerm $pin]
  if {$iterm eq "NULL"} {
    error "[$inst getName] has no pin $pin"
  }
  $iterm connect $net
}

proc plate_flop {name} {
  set net [[ord::get_db_block] findNet plate_q_$name]
  if {$net ne "NULL"} {
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} {
        return [$iterm getInst]
      }
    }
  }
  return NULL
}

# NETLIST
proc plate_build {} {
  set block [ord::get_db_block]
  foreach line [plate_lines] {
    lassign $line side k
    set port "$side\[$k\]"
    set bterm [$block findBTerm $port]
    if {$bterm eq "NULL"} {
      error "no port $port"
    }
    set line_net [$bterm getNet]

    # the flop that drives the port after synthesis
    set drivers {}
    foreach iterm [$line_net getITerms] {
      if {[$iterm isOutputSignal]} {
        lappend drivers $iterm
      }
    }
    if {[llength $drivers] != 1 || [llength [$line_net getITerms]] != 1} {
      error "$port must be driven by one flop and feed nothing inside the block"
    }
    set q [lindex $drivers 0]
    set flop [$q getInst]
    set master [[$flop getMaster] getName]
    if {![string match sky130_fd_sc_hd__dfrtp_* $master] || [[$q getMTerm] getName] ne "Q"} {
      error "$port is not driven by the Q of a dfrtp flop"
    }
    $flop swapMaster [plate_master dfrtp_1]

    lassign [plate_cells $k] nand_cell inv_cell
    set name [string tolower $side]_$k
    set flop_net [odb::dbNet_create $block plate_q_$name]
    set high_net [odb::dbNet_create $block plate_high_$name]
    set nand_net [odb::dbNet_create $block plate_n_$name]
    set tie [odb::dbInst_create $block [plate_master conb_1] plate_tie_$name]
    set nand [odb::dbInst_create $block [plate_master $nand_cell] plate_nand_$name]
    set inv [odb::dbInst_create $block [plate_master $inv_cell] plate_inv_$name]
    $q disconnect
    $q connect $flop_net
    plate_connect $tie HI $high_net
    plate_connect $nand A $flop_net
    plate_connect $nand B $high_net
    plate_connect $nand Y $nand_net
    plate_connect $inv A $nand_net
    plate_connect $inv Y $line_net

    foreach net [list $flop_net $high_net $nand_net $line_net] {
      $net setDoNotTouch 1
    }
  }
  plate_clock
}

# CLOCK
# The plate flops take CLK through one clock buffer of their own in the middle of the band, so
# that their clock arrives nearly together and early. The clock tree is built for the other flops.
proc plate_clock {} {
  set block [ord::get_db_block]
  set net [odb::dbNet_create $block plate_clk]
  set buffer [odb::dbInst_create $block [plate_master clkbuf_16] plate_clock]
  set clock_net ""
  foreach line [plate_lines] {
    lassign $line side k
    set clock [[plate_flop [string tolower $side]_$k] findITerm CLK]
    if {$clock_net eq ""} {
      set clock_net [$clock getNet]
      plate_connect $buffer A $clock_net
    } elseif {[$clock getNet] ne $clock_net} {
      error "the plate flops do not share one clock net"
    }
    $clock disconnect
    $clock connect $net
  }
  plate_connect $buffer X $net
  $net setSigType CLOCK
  $net setDoNotTouch 1
}

# BAND
# The lines fill four columns across the core, each column a stack of rows from the top edge
# down, one line a row, in pin order.
proc plate_columns {} {
  return 4
}

proc plate_rows {} {
  set rows [[ord::get_db_block] getRows]
  set by_height {apply {{a b} {expr {[lindex [$b getOrigin] 1] - [lindex [$a getOrigin] 1]}}}}
  return [lsort -command $by_height $rows]
}

proc plate_slot {index} {
  set columns [plate_columns]
  set per_column [expr {int(ceil([llength [plate_lines]] / double($columns)))}]
  set core [[ord::get_db_block] getCoreArea]
  set width [expr {([$core xMax] - [$core xMin]) / $columns}]
  set column [expr {$index / $per_column}]
  set row [expr {$index % $per_column}]
  set left [expr {[$core xMin] + $column * $width}]
  return [list $row $left $width $per_column]
}

# PINS
# Each line's pin sits on the top edge above its column, in pin order, on a met2 track.
proc plate_pins {} {
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set dbu [$block getDbUnitsPerMicron]
  set index 0
  foreach line [plate_lines] {
    lassign $line side k
    lassign [plate_slot $index] row left width per_column
    set x [expr {$left + ($row + 0.5) * $width / $per_column}]
    set track [expr {round(($x / double($dbu) - 0.23) / 0.46)}]
    set x [expr {0.23 + 0.46 * $track}]
    set y [expr {[$die yMax] / double($dbu)}]
    place_pin -pin_name "$side\[$k\]" -layer met2 -location [list $x $y] -pin_size {0.14 0.485} \
      -force_to_die_boundary
    incr index
  }
}

# PLACEMENT
# Every cell of a line goes into the same row, left to right from its column's edge and around the
# tap cells: flop, NAND, tie cell, inverter, so that the flop's own output net stays short. The
# cells are marked FIRM so that placement and legalization keep them there.

# Put a cell into a row at the first free site from x on; returns the x after it.
proc plate_put {inst row x limit} {
  set block [ord::get_db_block]
  set y [lindex [$row getOrigin] 1]
  set row_x [lindex [$row getOrigin] 0]
  set site [[$row getSite] getWidth]
  set cell_width [[$inst getMaster] getWidth]
  set x [expr {$row_x + int(ceil(($x - $row_x) / double($site))) * $site}]
  set moved 1
  while {$moved} {
    set moved 0
    foreach other [$block getInsts] {
      if {![$other isFixed] || [lindex [$other getLocation] 1] != $y} {
        continue
      }
      set box [$other getBBox]
      if {$x < [$box xMax] && $x + $cell_width > [$box xMin]} {
        set x [expr {$row_x + int(ceil(([$box xMax] - $row_x) / double($site))) * $site}]
        set moved 1
      }
    }
  }
  if {$x + $cell_width > $limit} {
    error "[$inst getName] does not fit its place in the band"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  return [expr {$x + $cell_width}]
}

proc plate_place {} {
  set block [ord::get_db_block]
  set rows [plate_rows]
  set ends {}
  set index 0
  foreach line [plate_lines] {
    lassign $line side k
    lassign [plate_slot $index] row left width
    set name [string tolower $side]_$k
    set flop [plate_flop $name]
    set x $left
    foreach inst [list $flop [$block findInst plate_nand_$name] [$block findInst plate_tie_$name] \
                       [$block findInst plate_inv_$name]] {
      if {$inst eq "NULL"} {
        error "line $side\[$k\] lacks a cell"
      }
      set x [plate_put $inst [lindex $rows $row] $x [expr {$left + $width}]]
      # Set only once the PDN has tied the supplies, which global connection skips on such cells.
      # The flop stays open to the resizer, which must be free to buffer its reset and data nets.
      if {$inst ne $flop} {
        $inst setDoNotTouch 1
      }
    }
    dict set ends $index $x
    incr index
  }

  # the clock buffer after the line in the middle row of the band, left of its centre
  set per_column [lindex [plate_slot 0] 3]
  set index [expr {([plate_columns] / 2 - 1) * $per_column + $per_column / 2}]
  lassign [plate_slot $index] row left width
  set buffer [$block findInst plate_clock]
  plate_put $buffer [lindex $rows $row] [dict get $ends $index] [expr {$left + $width}]
  $buffer setDoNotTouch 1
}
