# Hebsplit capacitor array, both sides, drawn flat in Magic (sky130A, cap_mim_m3_1).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl
# writes build/layout/cdac_array.gds and .mag and prints "drc_errors = N".
#
# Floor plan, bottom to top: a ring row of dummies; eleven rows of 64 fF units (four of the MSB
# side, a dummy row, six of the LSB side); a band of C/8 rows (an edge row of dummies, four rows of
# trim squares, the two sized cells of the dummy, four rows, an edge row); the eleven rows mirrored;
# a ring row. Every row holds one top-plate net: its met4 strap runs over the units' contacts and
# out to that net's met5 spine on the right. Each net's rows sit point-symmetric about the array's
# centre, P and N rows alternating on the MSB side, so each group below is laid out in pairs of
# mirror slots and its centroid is the array's centre.
# Bottom plates leave on met3 tabs at each unit's left edge and drop to met2 tracks that run the
# row's whole length under its own plates (shielded from the top plates by them) to the left edge,
# where shared nets join on met1 buses. The bridge's bottom plate leaves to the right and climbs to
# its LSB-side spine. No top-plate metal lies over a bottom-plate wire but the straps' crossings of
# the bridge's met1 (MSB-side straps over the LSB-side net).
# Dummies have both plates tied to VSS: the ring and the dummy rows, the left and right columns and
# the unused ends of rows (LVS drops them as shorted). A substrate tap under the left column ties
# the substrate to VSS.

# Dummy of the LSB-side node, per side: NDB units, NDS C/8 squares and one square cell of side SD.
# They equal the schematic's CDP, CDTP and CDX. The C/8 squares (the trim's 63 and these) follow the
# MIM's edge bias (sw_cap_mim_dw) more than a unit does, and the node's wiring does not follow the
# MIM at all; one large square, which follows the edge bias least, balances the two, so that the
# MSB/LSB ratio holds at ss and ff as well as at tt (design notes, Layout). SD is set from
# the array's own row (signoff run signoff/cdac_array.toml), whose run is recorded here: with 11
# units, 5 C/8 and SD = 16.8 um, one MSB unit against 32 LSBs on the extracted array is
# -0.114 / -0.105 / -0.004 % (P) and +0.045 / +0.034 / +0.180 % (N) at tt / ss / ff. With 21 units
# and 5 C/8, as drawn first, it was -0.09 / +0.41 / -0.53 %; SD = 17.7 gave +1.46 / +1.42 / +1.62 %
# and 16.7 gave -0.25 / -0.24 / -0.14 % (P).
set NDB 11
set NDS 5
set SD 16.8

set A 5.5 ;   # unit side: 64 fF
set AS 1.85 ; # C/8 side
set PX 7.7 ;  # unit pitch: 2.2 um gap keeps a neighbour's tab 1.52 um from the plate (capm.11: 1.34)
set PY 7.7
set PXS 4.1 ; # C/8 pitch
set PYS 5.7 ; # C/8 row pitch: tracks under a C/8 row hang 2.45 um below it
set NCB 9 ;   # active units per big row (cols 1..9; col 0 and col 10 are dummies)
set NCS [expr {max(17, int(ceil((63 + $NDS) / 4.0)))}]
set NCL 7 ;   # LSB-side rows use cols 2..8: their end slots are dummies on VSS
set XC [expr {($NCB + 1) / 2.0 * $PX + $A / 2.0}] ; # x of the actives' centre

# every edge on the 5 nm grid
proc g {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc r {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# ---------------------------------------------------------------- rows, bottom to top
# row: {kind topnet y0}; kind is ring (big dummies on VSS), big, edge (C/8 dummies) or small.
# The upper half, top down: the MSB side's rows at the outside, a row of dummies on VSS, then the
# LSB side's rows. No MSB-side top plate borders an LSB-side one: their coupling would add to the
# bridge (or, across sides, subtract from it). The LSB-side rows of a side sit together: each
# border of LSBN_P with LSBN_N adds a fixed metal capacitance to both nodes, which does not follow
# the MIM's corners and so moves the MSB/LSB ratio at ss and ff.
set half [list TP TN TP TN S LP LP LP LN LN LN]
proc row {t y} { return [expr {$t eq "S" ? [list ring VSS $y] : [list big $t $y]}] }
set rows {}
set y 0.0
lappend rows [list ring VSS $y]
# the lower half is the upper half's mirror: row i from the bottom equals row i from the top
foreach t $half { set y [expr {$y + $PY}]; lappend rows [row $t $y] }
set y [expr {$y + $PY}] ; lappend rows [list edge VSS $y]
foreach t {P P N N} { set y [expr {$y + $PYS}]; lappend rows [list small $t $y] }
# the two sized cells of the dummy, N below P, at the centre; 4 um clear of the C/8 rows, whose
# tabs hang 2.45 um below them
set y [expr {$y + $AS + 4.0}] ; lappend rows [list sized N $y]
set y [expr {$y + $SD + 2.2}] ; lappend rows [list sized P $y]
set y [expr {$y + $SD + 4.0 - $PYS}]
foreach t {N N P P} { set y [expr {$y + $PYS}]; lappend rows [list small $t $y] }
set y [expr {$y + $PYS}] ; lappend rows [list edge VSS $y]
set y [expr {$y + $AS + 2.2}]
foreach t [lreverse $half] { lappend rows [row $t $y]; set y [expr {$y + $PY}] }
lappend rows [list ring VSS $y]
set NR [llength $rows]
set YC [expr {([lindex $rows end 2] + $A) / 2.0}]

proc topnet {t} {
    switch $t { TP {return TOP_P} TN {return TOP_N} LP {return LSBN_P} LN {return LSBN_N}
                P {return LSBN_P} N {return LSBN_N} default {return VSS} }
}

# ---------------------------------------------------------------- slots and their pairs
# slot key "row,col" -> bottom net, or "short"
proc side {t} { return [expr {[string index $t end] eq "P" ? "P" : "N"}] }
proc fill {kind group order} {
    # group: rows whose tag is in it; order: the labels, two by two, from the centre out
    global rows NR NCB NCS XC YC PX PXS A AS slot
    set pairs {}
    for {set i 0} {$i < $NR} {incr i} {
        lassign [lindex $rows $i] k t y0
        if {$k ne $kind || [lsearch -exact $group $t] < 0} continue
        set n [expr {$kind eq "big" ? $NCB : $NCS}]
        for {set c 1} {$c <= $n} {incr c} {
            if {$kind eq "big" && [string index $t 0] eq "L" && ($c == 1 || $c == $n)} { set slot($i,$c) short; continue }
            set mi [expr {$NR - 1 - $i}] ; set mc [expr {$n + 1 - $c}]
            if {$i > $mi} continue
            if {$kind eq "big"} {
                set x [expr {$c * $PX + $A / 2.0}] ; set yy [expr {$y0 + $A / 2.0}]
            } else {
                set x [expr {$XC + ($c - ($n + 1) / 2.0) * $PXS}] ; set yy [expr {$y0 + $AS / 2.0}]
            }
            set d [expr {hypot($x - $XC, $yy - $YC)}]
            lappend pairs [list $d "$i,$c" "$mi,$mc"]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    if {2 * [llength $pairs] != [llength $order]} { error "$group: [llength $order] labels for [expr {2 * [llength $pairs]}] slots" }
    set j 0
    foreach p $pairs {
        set slot([lindex $p 1]) [lindex $order $j] ; incr j
        set slot([lindex $p 2]) [lindex $order $j] ; incr j
    }
}
proc rep {n x} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $x }; return $l }

# MSB side's thermometer order: {row col} per unit, the row inner (i) or outer (o), in the lower (L)
# or upper (U) half. Consecutive units alternate between the inner rows and the outer ones beside the
# ring, whose wiring to the summing nodes differs by about 170 aF a unit: in this order that stays
# each unit's own error and does not build up over the levels. Each four units are one common-
# centroid group: inner c and outer 10-c in one half, then their mirrors.
set thermo {}
foreach c {4 6 3 7 2 8} {
    set m [expr {$NCB + 1 - $c}]
    lappend thermo "iL $c" "oU $m" "iU $m" "oL $c"
}
lappend thermo {iL 1} {oU 5} {iU 9} {oL 1} {iL 9} {oL 5} {iU 1}
if {[llength $thermo] != 31} { error "[llength $thermo] thermometer units" }

foreach s {P N} {
    # MSB side: the bridge's two units at the inner rows' centre, the ends left over as dummies
    set lower {}
    for {set i 0} {$i < $NR / 2} {incr i} { if {[lindex $rows $i 1] eq "T$s"} { lappend lower $i } }
    lassign $lower row(oL) row(iL)
    set row(oU) [expr {$NR - 1 - $row(oL)}] ; set row(iU) [expr {$NR - 1 - $row(iL)}]
    foreach r {oL iL iU oU} { for {set c 1} {$c <= $NCB} {incr c} { set slot($row($r),$c) short } }
    set slot($row(iL),5) LSBN_$s ; set slot($row(iU),5) LSBN_$s
    set k 0
    foreach u $thermo {
        lassign $u r c
        if {$slot($row($r),$c) ne "short"} { error "MSB slot $r $c taken twice" }
        set slot($row($r),$c) "MSB_${s}\[$k\]" ; incr k
    }
    # LSB side: each binary bit in whole pairs, then LSB0 with the first dummy, then dummies
    set order {}
    foreach b {1 2 3 4} { lappend order {*}[rep [expr {1 << $b}] "LSB_${s}\[$b\]"] }
    lappend order "LSB_${s}\[0\]" {*}[rep $NDB DUMB]
    lappend order {*}[rep [expr {6 * $NCL - 31 - $NDB}] short]
    fill big [list L$s] $order
    # C/8 rows: the trim bits and the small dummies
    set order {}
    foreach b {5 4 3 2 1} { lappend order {*}[rep [expr {1 << $b}] "TRIM_${s}\[$b\]"] }
    lappend order "TRIM_${s}\[0\]" {*}[rep $NDS DUMB]
    if {4 * $NCS != 63 + $NDS} { error "the C/8 rows hold [expr {4 * $NCS}] squares for [expr {63 + $NDS}]" }
    fill small [list $s] $order
}

# ---------------------------------------------------------------- drawing
load cdac_array -force
set SPX0 [expr {($NCB + 1) * $PX + $A + 2.0}] ;     # first spine's left edge
# LSB-side spines next to the array, over the middle rows only; MSB-side spines outside them, whole
# height: no strap crosses a spine of the other top net
set spines {LSBN_P LSBN_N VSS TOP_P TOP_N} ; # VSS shields the two groups' spines from each other
set XV [expr {($NCB + 1) * $PX + 1.95}] ;          # met5 VSS line over the right-hand dummies
foreach n $spines { set ylo($n) 1e9; set yhi($n) -1e9 }
set tracks {} ; # {net y x_from x_to}

proc unit {x0 y0 a kind ty} {
    # kind short: both plates on the strap through a via3 tab; vss: both plates on the met5 VSS line,
    # with the contact kept below the row's strap, which passes over; else a via2 tab at track y ty
    global XV
    set bt [expr {$y0 + $a - 0.195}]
    set bb [expr {$bt - ($a > 3 ? 0.755 : 0.455)}]
    if {$kind eq "vss"} {
        # its MIM stops below the strap band that passes over it
        set ct [expr {$a > 3 ? $y0 + 4.0 : $y0 + 0.8}]
        r mimcap $x0 $y0 [expr {$x0 + $a}] [expr {$ct + 0.2}]
        r m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x0 + $a + 0.2}] [expr {$ct + 0.4}]
        r mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + $a - 0.2}] $ct
        r m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x0 + $a - 0.195}] [expr {$ct + 0.005}]
        r m3 [expr {$x0 - 0.68}] [expr {$ct - 0.7}] [expr {$x0 - 0.2}] [expr {$ct - 0.1}]
        r m4 [expr {$x0 - 0.68}] [expr {$ct - 0.7}] [expr {$x0 + 0.2}] [expr {$ct + 0.005}]
        r via3 [expr {$x0 - 0.6}] [expr {$ct - 0.56}] [expr {$x0 - 0.28}] [expr {$ct - 0.24}]
        return [list $bb $bt]
    }
    r mimcap $x0 $y0 [expr {$x0 + $a}] [expr {$y0 + $a}]
    r m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x0 + $a + 0.2}] [expr {$y0 + $a + 0.2}]
    r m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x0 + $a - 0.195}] [expr {$y0 + $a - 0.195}]
    r mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + $a - 0.2}] [expr {$y0 + $a - 0.2}]
    if {$kind eq "short"} {
        r m3 [expr {$x0 - 0.68}] $bb [expr {$x0 - 0.2}] $bt
        set ym [expr {round(($bb + $bt) / 2 / 0.005) * 0.005}]
        r via3 [expr {$x0 - 0.6}] [expr {$ym - 0.16}] [expr {$x0 - 0.28}] [expr {$ym + 0.16}]
    } else {
        r m3 [expr {$x0 - 0.68}] [expr {min($ty - 0.2, $y0)}] [expr {$x0 - 0.2}] [expr {max($ty + 0.2, $y0 + 0.3)}]
        r via2 [expr {$x0 - 0.63}] [expr {$ty - 0.14}] [expr {$x0 - 0.35}] [expr {$ty + 0.14}]
    }
    return [list $bb $bt]
}

for {set i 0} {$i < $NR} {incr i} {
    lassign [lindex $rows $i] k t y0
    set net [topnet $t]
    if {$k eq "sized"} {
        # the dummy's sized cell: its bottom plate on the DUMB bus, its top on the node's spine
        set x0 [expr {round(($XC - $SD / 2) / 0.005) * 0.005}]
        set x1 [expr {$x0 + $SD}] ; set y1 [expr {$y0 + $SD}]
        r mimcap $x0 $y0 $x1 $y1
        r m3 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
        r m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
        r mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        set ty [expr {$y0 + 0.5}]
        r m3 [expr {$x0 - 0.68}] [expr {$ty - 0.2}] [expr {$x0 - 0.2}] [expr {$ty + 0.2}]
        r via2 [expr {$x0 - 0.63}] [expr {$ty - 0.14}] [expr {$x0 - 0.35}] [expr {$ty + 0.14}]
        lappend tracks [list DUMB $ty $x0 [expr {$x0 - 0.3}] $y0]
        set bt [expr {$y1 - 0.195}]
        set s [expr {$SPX0 + 3.2 * [lsearch -exact $spines $net]}]
        r m4 [expr {$x1 - 1}] [expr {$bt - 0.755}] [expr {$s + 1.6}] $bt
        r m4 $s [expr {$bt - 1.18}] [expr {$s + 1.6}] $bt
        r via4 [expr {$s + 0.21}] [expr {$bt - 1.18}] [expr {$s + 1.39}] $bt
        set ylo($net) [expr {min($ylo($net), $bt - 1.18)}] ; set yhi($net) [expr {max($yhi($net), $bt)}]
        continue
    }
    set big [expr {$k eq "big" || $k eq "ring"}]
    set a [expr {$big ? $A : $AS}]
    set n [expr {$big ? $NCB : $NCS}]
    # one track per bottom net of the row: the bridge's (LSBN_x) first, then in order of column
    set knets {}
    if {$k eq "big" || $k eq "small"} {
        for {set c 1} {$c <= $n} {incr c} {
            set w $slot($i,$c)
            if {$w eq "short" || [lsearch -exact $knets $w] >= 0} continue
            if {[string match LSBN_* $w]} { set knets [linsert $knets 0 $w] } else { lappend knets $w }
        }
    }
    for {set c 0} {$c <= $n + 1} {incr c} {
        set x0 [expr {$big ? $c * $PX : $XC + ($c - ($n + 1) / 2.0) * $PXS - $AS / 2.0}]
        set what short
        if {($k eq "big" || $k eq "small") && $c >= 1 && $c <= $n} { set what $slot($i,$c) }
        if {$c == $n + 1 && $k ne "edge"} {
            if {$k eq "ring"} {
                unit $x0 $y0 $a short 0
                r via4 [expr {$XV + 0.21}] [expr {$y0 + 1.5}] [expr {$XV + 1.39}] [expr {$y0 + 2.68}]
            } else {
                unit $x0 $y0 $a vss 0
                if {$big} {
                    r via4 [expr {$XV + 0.21}] [expr {$y0 + 1.5}] [expr {$XV + 1.39}] [expr {$y0 + 2.68}]
                } else {
                    r m4 [expr {$x0 + 0.195}] [expr {$y0 - 0.6}] [expr {$XV + 1.45}] [expr {$y0 + 0.755}]
                    r via4 [expr {$XV + 0.21}] [expr {$y0 - 0.5}] [expr {$XV + 1.39}] [expr {$y0 + 0.68}]
                }
            }
            continue
        }
        if {$what eq "short" && $big && ($c == 1 || $c == $n)} {
            # an unused slot at a row's end: a dummy on VSS, joined below the strap to the VSS
            # column on the left or to the right-hand dummy
            unit $x0 $y0 $a vss 0
            if {$c == 1} { r m4 0 [expr {$y0 + 0.195}] [expr {$x0 + 1}] [expr {$y0 + 4.005}]
            } else { r m4 [expr {$x0 + 4}] [expr {$y0 + 0.195}] [expr {$x0 + $PX + 1}] [expr {$y0 + 4.005}] }
            continue
        }
        if {$what eq "short" && ($k eq "big" || $k eq "small") && $c >= 1 && $c <= $n} { error "row $i col $c: an unused slot inside a row" }
        if {$what eq "short"} { set band [unit $x0 $y0 $a short 0]; continue }
        set kk [lsearch -exact $knets $what]
        # a track's width of space beside the bridge's, whose net (LSBN) must not couple to a plate
        if {$kk > 0 && [string match LSBN_* [lindex $knets 0]]} { incr kk }
        set ty [expr {$big ? $y0 + 0.1 + 0.5 * $kk : $y0 + 0.75 - 0.5 * $kk}]
        set band [unit $x0 $y0 $a active $ty]
        # every track of a row runs the row's whole length, so each passes the same gaps
        set xe [expr {$big ? $n * $PX - 0.3 : $XC + ($n - ($n + 1) / 2.0) * $PXS - $AS / 2.0 - 0.3}]
        lappend tracks [list $what $ty $x0 $xe $y0]
    }
    lassign $band bb bt
    # strap: from the first unit's tab over the row and out to the net's spine; a VSS row joins the
    # VSS column on the left, and a ring row also the VSS spine between the two groups' spines
    set xl [expr {$big ? $PX - 0.68 : $XC + (1 - ($n + 1) / 2.0) * $PXS - $AS / 2.0 - 0.68}]
    if {$net eq "VSS"} {
        set xl [expr {$big ? -0.68 : $XC - (($n + 1) / 2.0) * $PXS - $AS / 2.0 - 0.68}]
        if {$k eq "edge"} {
            r m4 $xl $bb [expr {$XC + (($n + 1) / 2.0) * $PXS + $AS / 2.0}] $bt
            continue
        }
    }
    set s [expr {$SPX0 + 3.2 * [lsearch -exact $spines $net]}]
    r m4 $xl $bb [expr {$s + 1.6}] $bt
    r m4 $s [expr {$bt - 1.18}] [expr {$s + 1.6}] $bt
    r via4 [expr {$s + 0.21}] [expr {$bt - 1.18}] [expr {$s + 1.39}] $bt
    set ylo($net) [expr {min($ylo($net), $bt - 1.18)}] ; set yhi($net) [expr {max($yhi($net), $bt)}]
}
# VSS: a met4 column over the left dummies joins the ring rows and the band's edge rows
set ytop [expr {[lindex $rows end 2] + $A}]
r m4 -0.68 0 [expr {$A - 0.195}] [expr {$ytop - 0.195}]
# the substrate: a tap strip under the left dummies' tabs, on VSS at each ring row's dummy
r psd -0.7 0 -0.2 $ytop
r psc -0.535 0.2 -0.365 [expr {$ytop - 0.2}]
r li -0.6 0.1 -0.3 [expr {$ytop - 0.1}]
r mcon -0.535 0.2 -0.365 [expr {$ytop - 0.2}]
r m1 -0.6 0.1 -0.3 [expr {$ytop - 0.1}]
foreach rw $rows {
    lassign $rw k t y0
    if {$k ne "ring"} continue
    r m3 -0.68 [expr {$y0 + 2.1}] -0.2 [expr {$y0 + 3.0}]
    r via2 -0.63 [expr {$y0 + 2.61}] -0.35 [expr {$y0 + 2.89}]
    r m2 -0.68 [expr {$y0 + 2.15}] -0.2 [expr {$y0 + 2.95}]
    r via1 -0.58 [expr {$y0 + 2.2}] -0.32 [expr {$y0 + 2.46}]
}
box values -0.5um 1um -0.5um 1um ; label VSS c m4 ; port make

# ---------------------------------------------------------------- bottom-plate tracks
# shared nets on met1 buses left of the array; a net of one unit ends at the left edge
set bused {DUMB}
foreach s {P N} {
    foreach b {0 1 2 3 4} { lappend bused "LSB_${s}\[$b\]" }
    foreach b {0 1 2 3 4 5} { lappend bused "TRIM_${s}\[$b\]" }
}
set XB0 -1.68
set XL [expr {$XB0 - 0.7 * [llength $bused] - 0.6}]
foreach tr $tracks {
    lassign $tr net ty x0 xe y0
    if {[string match LSBN_* $net]} {
        # the bridge's bottom plate: met2 right to its LSB-side spine's column, met1 along it to the
        # nearest row of that node, and there up to the spine (via1, via2, via3, via4)
        set s [expr {$SPX0 + 3.2 * [lsearch -exact $spines $net]}]
        set yt 1e9
        foreach rw $rows {
            if {[topnet [lindex $rw 1]] eq $net && abs([lindex $rw 2] - $y0) < abs($yt - $y0)} { set yt [lindex $rw 2] }
        }
        set yt [expr {$yt + 0.1}]
        r m2 [expr {$x0 - 0.68}] [expr {$ty - 0.16}] [expr {$s + 0.6}] [expr {$ty + 0.16}]
        r via1 [expr {$s + 0.27}] [expr {$ty - 0.13}] [expr {$s + 0.53}] [expr {$ty + 0.13}]
        r m1 [expr {$s + 0.2}] [expr {min($ty, $yt) - 0.2}] [expr {$s + 0.6}] [expr {max($ty, $yt) + 0.2}]
        r via1 [expr {$s + 0.27}] [expr {$yt - 0.13}] [expr {$s + 0.53}] [expr {$yt + 0.13}]
        r m2 $s [expr {$yt - 0.59}] [expr {$s + 1.6}] [expr {$yt + 0.59}]
        r m3 $s [expr {$yt - 0.59}] [expr {$s + 1.6}] [expr {$yt + 0.59}]
        r via2 [expr {$s + 0.75}] [expr {$yt - 0.14}] [expr {$s + 1.03}] [expr {$yt + 0.14}]
        r via3 [expr {$s + 1.1}] [expr {$yt - 0.16}] [expr {$s + 1.42}] [expr {$yt + 0.16}]
        r m4 $s [expr {$yt - 0.59}] [expr {$s + 1.6}] [expr {$yt + 0.59}]
        r via4 [expr {$s + 0.21}] [expr {$yt - 0.59}] [expr {$s + 1.39}] [expr {$yt + 0.59}]
        set ylo($net) [expr {min($ylo($net), $yt - 0.59)}] ; set yhi($net) [expr {max($yhi($net), $yt + 0.59)}]
        continue
    }
    set b [lsearch -exact $bused $net]
    if {$b < 0} {
        r m2 $XL [expr {$ty - 0.16}] $xe [expr {$ty + 0.16}]
        box values [format %.3fum [expr {$XL + 0.15}]] [format %.3fum $ty] [format %.3fum [expr {$XL + 0.15}]] [format %.3fum $ty]
        label $net c m2 ; port make
        continue
    }
    set bx [expr {$XB0 - 0.7 * $b - 0.4}]
    r m2 $bx [expr {$ty - 0.16}] $xe [expr {$ty + 0.16}]
    r via1 [expr {$bx + 0.07}] [expr {$ty - 0.13}] [expr {$bx + 0.33}] [expr {$ty + 0.13}]
    if {![info exists blo($net)]} { set blo($net) $ty; set bhi($net) $ty }
    set blo($net) [expr {min($blo($net), $ty)}] ; set bhi($net) [expr {max($bhi($net), $ty)}]
}
foreach net $bused {
    set bx [expr {$XB0 - 0.7 * [lsearch -exact $bused $net] - 0.4}]
    r m1 $bx [expr {$blo($net) - 0.2}] [expr {$bx + 0.4}] [expr {$bhi($net) + 0.2}]
    set yl [expr {$bhi($net) + 0.18}]
    box values [format %.3fum [expr {$bx + 0.2}]] [format %.3fum $yl] [format %.3fum [expr {$bx + 0.2}]] [format %.3fum $yl]
    label $net c m1 ; port make
}
r m5 $XV 0 [expr {$XV + 1.6}] $ytop
foreach net $spines {
    set s [expr {$SPX0 + 3.2 * [lsearch -exact $spines $net]}]
    r m5 $s [expr {$ylo($net) - 0.2}] [expr {$s + 1.6}] [expr {$yhi($net) + 1.6}]
    set yl [expr {$yhi($net) + 0.8}]
    box values [format %.3fum [expr {$s + 0.8}]] [format %.3fum $yl] [format %.3fum [expr {$s + 0.8}]] [format %.3fum $yl]
    if {$net ne "VSS"} { label $net c m5 ; port make }
}

# ---------------------------------------------------------------- check and write
select top cell
drc style drc(full)
drc check
drc catchup
set errs [drc list count total]
puts "drc_errors = $errs"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lindex $boxes 0]" }
file mkdir build/layout
cd build/layout
save cdac_array
gds write cdac_array
cd ../..
# a layout with DRC errors is written for inspection, and the run fails
if {$errs != 0} { exit 1 }
quit -noprompt
