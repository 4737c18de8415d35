# unit array, live part, um
set columns 6
set rows 48
set unit_l 24
set half_w 0.535
set column_gap 0.8
set row_pitch 1.74
set end_l 2
set slot_pitch 0.7
set track_pitch 0.5
set bus_pitch 0.5

# drain lines in every live column, iref in the middle
set slots {n1_7 n2_7 n1_6 n2_6 n1_5 n2_5 n1_4 n2_4 iref n1_3 n2_3 n1_2 n2_2 n1_1 n2_1 n1_0 n2_0}
set buses [concat $slots vss]
set upper_tracks {n1_7 n2_7 n1_6 n2_6 n1_5 n2_5 n1_4 n2_4 n1_3 n2_3 n1_2 n2_2 n1_1 n2_1 n1_0 n2_0 vss vdd ib1 ib2 ibuf pdb}
set lower_tracks {pdb pd b0 b1 b2 b3 b4 b5 b6 b7 iref}
set ports {vdd vss iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf pd}

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

proc place {cell x y {flip 0}} {
  box 0 0 0 0
  getcell $cell child 0 0 parent [um $x] [um $y] {*}[expr {$flip ? "h" : ""}]
  select clear
}

# terminal labels and ring outline read back from the saved cell
proc terminals {name} {
  set file [open $name.mag]
  set text [read $file]
  close $file
  set cell {}
  foreach {- x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
    set terminal [string index $label 0]
    if {![dict exists $cell $terminal]} {
      dict set cell $terminal [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
    }
    dict lappend cell all [list $terminal [expr {$x * 0.005}] [expr {$y * 0.005}]]
  }
  if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2]} {
    dict set cell bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
  }
  return $cell
}

proc cut2 {x y} {
  square via2 $x $y 0.1
}

# metal3 down to metal4
proc via3 {x y} {
  rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
  square via3 $x $y 0.1
  rect m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# metal2 line between two via2 points on metal3
proc trunk {x y1 y2} {
  via2 $x $y1
  via2 $x $y2
  rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
}

# metal2 from a device terminal to its track
proc stub {x y track} {
  via2 $x $track
  rect m2 [expr {$x - 0.1}] [expr {min($y, $track - 0.145)}] [expr {$x + 0.1}] [expr {max($y, $track + 0.145)}]
}

# substrate tie strip along x or y
proc tap {x1 y1 x2 y2} {
  if {$x2 - $x1 > $y2 - $y1} {
    set y [expr {($y1 + $y2) / 2}]
    rect hvpsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect hvpsubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.25}] [expr {$x2 - 0.15}] [expr {$y + 0.25}]
  } else {
    set x [expr {($x1 + $x2) / 2}]
    rect hvpsubdiff [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect hvpsubdiffcont [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.105}] [expr {$y1 + 0.15}] [expr {$x + 0.105}] [expr {$y2 - 0.15}]
  }
}

# unit sink of two LSBs, the half unit of bit 0, and dummies whose drain and source are tied to the gate in metal2
device eista_dac_unit sg13_hv_nmos [list w 1 l $unit_l nf 1 topc 0]
save eista_dac_unit
set unit [terminals eista_dac_unit]
lassign [dict get $unit S] source_x pad_y
lassign [dict get $unit G] - gate_y
set half_length [expr {$source_x + 0.15}]

# Half of a unit's width would carry 6.8% less than half its current (narrow-width effect), so
# the bit-0 device is drawn 0.535 um wide.
device eista_dac_half sg13_hv_nmos [list w $half_w l $unit_l nf 1 topc 0]
save eista_dac_half
lassign [dict get [terminals eista_dac_half] G] - half_gate_y

# The end columns of the ring are short dummies, because the live units only see the
# diffusion across the source gap and a full-length dummy there costs 22 um of width.
foreach {cell length} [list eista_dac_dummy $unit_l eista_dac_end $end_l] {
  device $cell sg13_hv_nmos [list w 1 l $length nf 1 topc 0]
  save $cell
  set terminal [terminals $cell]
  set x [expr {[lindex [dict get $terminal S] 0] + 0.1}]
  foreach side {-1 1} {
    rect m2 [expr {$side * $x}] [expr {$gate_y - 0.145}] [expr {$side * ($length / 2 - 0.3)}] [expr {$pad_y + 0.22}]
  }
  save $cell
  set dummy_half($cell) [expr {$x + 0.05}]
}

# peripheral devices, each in its own ring
set ring {guard 1 viagl 100 set_y_to_guard 0.42 topc 0}
# the buffer sink in four fingers, to keep the row low
foreach {cell kind w l fingers} [list \
  eista_dac_switch0 sg13_hv_nmos 0.5 0.45 1 eista_dac_switch1 sg13_hv_nmos 1 0.45 1 \
  eista_dac_switch2 sg13_hv_nmos 2 0.45 1 eista_dac_switch3 sg13_hv_nmos 4 0.45 1 \
  eista_dac_buffer sg13_hv_nmos 3.875 12 4 eista_dac_pdn sg13_hv_nmos 1 0.5 1 \
  eista_dac_hold sg13_hv_pmos 0.5 2 1 eista_dac_pdp sg13_hv_pmos 2 0.5 1] {
  device $cell $kind [dict merge $ring [list w $w l $l nf $fingers]]
  save $cell
  set cells($cell) [terminals $cell]

  # the generator labels every strip but the last
  if {$fingers > 1} {
    lassign [dict get $cells($cell) D] drain_x strip_y
    set step [expr {[lindex [dict get $cells($cell) S] 0] - $drain_x}]
    dict lappend cells($cell) all [list [expr {$fingers % 2 ? "S" : "D"}] [expr {$drain_x + $fingers * $step}] $strip_y]
  }
}

# array assignment: the upper half in sequence from the centre out, the lower half its point mirror
# Within the sequence every ninth unit is the reference diode, and the outputs alternate. Unit u of an
# output (1 to 63) belongs to bit 7 - (trailing zeros of u), so every bit is spread evenly. The last
# pair of the sequence is bit 1 of ib1 and the half unit of bit 0 of ib2, whose mirrors are bit 1 of
# ib2 and bit 0 of ib1, so the two single devices of each output sit in opposite corners.
proc trailing_zeros {value} {
  set count 0
  while {$value % 2 == 0} {
    set value [expr {$value / 2}]
    incr count
  }
  return $count
}

set sequence {}
for {set index 0} {$index < $columns * $rows / 2} {incr index} {
  if {$index % 9 == 0} {
    lappend sequence iref
    continue
  }
  set slot [expr {$index / 9 * 8 + $index % 9 - 1}]
  set output [expr {$slot % 2 + 1}]
  set u [expr {$slot / 2 + 1}]
  if {$u < 64} {
    lappend sequence n${output}_[expr {7 - [trailing_zeros $u]}]
  } elseif {$output == 1} {
    lappend sequence n1_1
  } else {
    lappend sequence n2_0
  }
}

# columns from the centre out
set order {2 3 1 4 0 5}
set index 0
for {set r [expr {$rows / 2}]} {$r < $rows} {incr r} {
  foreach c $order {
    set net [lindex $sequence $index]
    set assign($c,$r) $net
    set mirror [string map {n1_1 n2_1 n2_0 n1_0} $net]
    set assign([expr {$columns - 1 - $c}],[expr {$rows - 1 - $r}]) $mirror
    incr index
  }
}

# every net its units, and its centroid on the centre but for the single devices of bits 0 and 1
foreach key [array names assign] {
  lassign [split $key ,] c r
  dict incr count $assign($key)
  dict lappend across $assign($key) [expr {2 * $c - $columns + 1}]
  dict lappend along $assign($key) [expr {2 * $r - $rows + 1}]
}
dict for {net weight} $count {
  set bit [string index $net end]
  set expected [expr {$net eq "iref" ? 32 : $bit == 0 ? 1 : 2 ** ($bit - 1)}]
  set x [tcl::mathop::+ 0 {*}[dict get $across $net]]
  set y [tcl::mathop::+ 0 {*}[dict get $along $net]]
  if {$weight != $expected || ($weight > 1 && ($x != 0 || $y != 0))} {
    error "array: $net has $weight units where $expected are expected, centroid off by $x, $y half pitches"
  }
}

# array floor plan: live units inside a ring of dummies, a tie strip in every column gap
set margin 22.2
set trunk_left 13.65
set row_left 28.15
set tap_left [expr {$margin + 0.4}]
set array_bottom 0.0
set first_row [expr {$array_bottom + 1.55}]
set last_column [expr {$columns + 1}]
set gap_x(0) $tap_left
for {set c 0} {$c <= $last_column} {incr c} {
  set column_half($c) [expr {$c == 0 || $c == $last_column ? $dummy_half(eista_dac_end) : $half_length}]
  set column_x($c) [expr {$gap_x($c) + $column_gap / 2 + $column_half($c)}]
  set gap_x([expr {$c + 1}]) [expr {$column_x($c) + $column_half($c) + $column_gap / 2}]
}
for {set r 0} {$r < $rows + 2} {incr r} {
  set row_y($r) [expr {$first_row + $r * $row_pitch}]
}
set tap_right $gap_x([expr {$last_column + 1}])
set array_top [expr {$row_y([expr {$rows + 1}]) + 1.55}]

file delete -force eista_dac.mag
load eista_dac -silent

# ties
tap [expr {$tap_left - 0.3}] [expr {$array_bottom - 0.3}] [expr {$tap_right + 0.3}] [expr {$array_bottom + 0.3}]
tap [expr {$tap_left - 0.3}] [expr {$array_top - 0.3}] [expr {$tap_right + 0.3}] [expr {$array_top + 0.3}]
for {set c 0} {$c <= $last_column + 1} {incr c} {
  tap [expr {$gap_x($c) - 0.15}] [expr {$array_bottom - 0.3}] [expr {$gap_x($c) + 0.15}] [expr {$array_top + 0.3}]
}

# units, odd columns mirrored so that sources face sources across a gap
set live_x {}
for {set c 0} {$c < $columns + 2} {incr c} {
  set flip [expr {$c % 2}]
  set x $column_x($c)
  set side [expr {$flip ? 1 : -1}]
  for {set r 0} {$r < $rows + 2} {incr r} {
    set y $row_y($r)
    set net dummy
    if {$c > 0 && $c <= $columns && $r > 0 && $r <= $rows} {
      set net $assign([expr {$c - 1}],[expr {$r - 1}])
    }
    if {$net eq "dummy"} {
      place [expr {$c == 0 || $c == $last_column ? "eista_dac_end" : "eista_dac_dummy"}] $x $y $flip
      continue
    }
    set net_gate_y $gate_y
    if {[string index $net end] eq "0"} {
      place eista_dac_half $x $y $flip
      set net_gate_y $half_gate_y
    } else {
      place eista_dac_unit $x $y $flip
    }

    # drain jog to the net's line, gate onto the iref line
    set line_x [expr {$x + ([lsearch $slots $net] - 8) * $slot_pitch}]
    set drain_x [expr {$x + $side * ($source_x + 0.1)}]
    rect m2 $drain_x [expr {$y + $pad_y - 0.1}] [expr {$line_x - $side * 0.145}] [expr {$y + $pad_y + 0.1}]
    cut2 $line_x [expr {$y + $pad_y}]
    cut2 $x [expr {$y + $net_gate_y}]
    foreach key [list $c,$net $c,iref] {
      set line_top($key) [expr {$y + $pad_y + 0.145}]
    }
  }
}

# source bridges across every source gap, onto a vss line
set bus_y0 [expr {$array_bottom - 1.5}]
set k 0
foreach net $buses {
  set bus_y($net) [expr {$bus_y0 - $k * $bus_pitch}]
  incr k
}
set vss_lines {}
for {set c 0} {$c <= $last_column} {incr c 2} {
  set x $gap_x([expr {$c + 1}])
  for {set r 0} {$r < $rows + 2} {incr r} {
    set y [expr {$row_y($r) + $pad_y}]
    rect m2 [expr {$x - 0.65}] [expr {$y - 0.22}] [expr {$x + 0.65}] [expr {$y + 0.22}]
    cut2 $x $y
  }
  rect m3 [expr {$x - 0.1}] [expr {$bus_y(vss) - 0.145}] [expr {$x + 0.1}] [expr {$array_top + 0.145}]
  via3 $x $bus_y(vss)
  lappend vss_lines $x
}

# tie grid onto the vss lines at the bottom and top strips, which a metal3 rail joins on top
foreach x $vss_lines {
  foreach y [list $array_bottom $array_top] {
    square via1 $x $y 0.1
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut2 $x $y
  }
}
rect m3 [expr {[lindex $vss_lines 0] - 0.1}] [expr {$array_top - 0.1}] [expr {[lindex $vss_lines end] + 0.1}] [expr {$array_top + 0.145}]

# drain lines down to their buses
foreach key [array names line_top] {
  lassign [split $key ,] c net
  set x [expr {$column_x($c) + ([lsearch $slots $net] - 8) * $slot_pitch}]
  rect m3 [expr {$x - 0.1}] [expr {$bus_y($net) - 0.145}] [expr {$x + 0.1}] $line_top($key)
  via3 $x $bus_y($net)
  lappend bus_taps($net) $x
}
foreach x $vss_lines {
  lappend bus_taps(vss) $x
}

# channels below the buses, tracks top first
set y [expr {$bus_y(vss) - 1.2}]
foreach net $upper_tracks {
  set track(upper,$net) $y
  set y [expr {$y - $track_pitch}]
}
set row_top [expr {$y - 0.6}]

# peripheral row, tops aligned: switches by bit, the buffer sink, then the holds
set devices {}
for {set bit 0} {$bit < 8} {incr bit} {
  set size [expr {$bit < 5 ? 0 : $bit - 4}]
  foreach output {1 2} {
    lappend devices eista_dac_switch$size ib$output b$bit n${output}_$bit vss
  }
}
lappend devices eista_dac_buffer ibuf iref vss vss eista_dac_pdn pdb pd vss vss
for {set bit 0} {$bit < 8} {incr bit} {
  foreach output {1 2} {
    lappend devices eista_dac_hold n${output}_$bit pdb vdd vdd
  }
}
lappend devices eista_dac_hold ib1 pdb vdd vdd eista_dac_hold ib2 pdb vdd vdd eista_dac_hold ibuf pdb vdd vdd
lappend devices eista_dac_pdp pdb pd vdd vdd

proc extent {cell} {
  load $cell
  select top cell
  set box [select bbox]
  load eista_dac
  return [lmap value $box {expr {$value}}]
}

proc upper {net x} {
  global track span
  set key upper,$net
  set span($key) [expr {[info exists span($key)] ? [list [expr {min([lindex $span($key) 0], $x)}] [expr {max([lindex $span($key) 1], $x)}]] : [list $x $x]}]
  return $track($key)
}

proc lower {net x} {
  global track span
  set key lower,$net
  set span($key) [expr {[info exists span($key)] ? [list [expr {min([lindex $span($key) 0], $x)}] [expr {max([lindex $span($key) 1], $x)}]] : [list $x $x]}]
  return $track($key)
}

# Equal neighbours share a ring side, which saves a ring and a gap per device.
set x $row_left
set row_bottom $row_top
set previous ""
set previous_cell ""
foreach {cell drain gate source ring} $devices {
  lassign [extent $cell] x1 y1 x2 y2
  set kind [expr {[string match *hold $cell] || [string match *pdp $cell] ? "p" : "n"}]
  if {$previous ne "" && $previous ne $kind} {
    set x [expr {$x + 2}]
  }
  set previous $kind
  set origin_x [expr {$x - $x1}]
  if {$cell eq $previous_cell} {
    lassign [dict get $cells($cell) bbox] ring_x1 - ring_x2
    set origin_x [expr {$origin_x - ($x2 - $x1 + ($kind eq "p" ? 0.8 : 0.6)) + $ring_x2 - $ring_x1}]
    set x [expr {$origin_x + $x1}]
  }
  set previous_cell $cell
  set origin_y [expr {$row_top - $y2}]
  place $cell $origin_x $origin_y
  lappend placed [list $cell $origin_x $origin_y $drain $gate $source $ring]
  set row_bottom [expr {min($row_bottom, $origin_y + $y1)}]
  set x [expr {$x + $x2 - $x1 + ($kind eq "p" ? 0.8 : 0.6)}]
}
set row_right $x

set y [expr {$row_bottom - 1.0}]
foreach net $lower_tracks {
  set track(lower,$net) $y
  set y [expr {$y - $track_pitch}]
}
set bottom [expr {$y - 0.6}]

# terminals: drain and source up, gate down, ring up from its via column
foreach device $placed {
  lassign $device cell x y drain gate source ring
  set terminals $cells($cell)
  foreach terminal [dict get $terminals all] {
    lassign $terminal letter dx dy
    switch $letter {
      D {stub [expr {$x + $dx}] [expr {$y + $dy}] [upper $drain [expr {$x + $dx}]]}
      S {stub [expr {$x + $dx}] [expr {$y + $dy}] [upper $source [expr {$x + $dx}]]}
      G {stub [expr {$x + $dx}] [expr {$y + $dy}] [lower $gate [expr {$x + $dx}]]}
    }
  }
  set left [expr {$x + [lindex [dict get $terminals bbox] 0]}]
  stub $left $y [upper $ring $left]
}

# bus to track
set x $trunk_left
foreach net $buses {
  set channel [expr {[info exists track(upper,$net)] ? "upper" : "lower"}]
  trunk $x $bus_y($net) [$channel $net $x]
  via3 $x $bus_y($net)
  square m3 $x $bus_y($net) 0.2
  lappend bus_taps($net) $x
  set x [expr {$x + $slot_pitch}]
}
trunk [expr {$row_right + 0.5}] [upper pdb [expr {$row_right + 0.5}]] [lower pdb [expr {$row_right + 0.5}]]

foreach net $buses {
  set xs $bus_taps($net)
  rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$bus_y($net) - 0.1}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$bus_y($net) + 0.1}]
}

# pins on the left edge, each riser on metal2 from its track
set index 0
foreach net $ports {
  set channel [expr {[info exists track(upper,$net)] ? "upper" : "lower"}]
  set riser_x [expr {4 + $index * $track_pitch}]
  set pin_y [expr {$bus_y(vss) + 1.5 + $index * 5.0}]
  trunk $riser_x [$channel $net $riser_x] $pin_y
  rect m3 1.5 [expr {$pin_y - 0.1}] $riser_x [expr {$pin_y + 0.1}]
  set pin($net) $pin_y
  incr index
}

foreach key [array names span] {
  lassign $span($key) low high
  rect m3 [expr {$low - 0.145}] [expr {$track($key) - 0.1}] [expr {$high + 0.145}] [expr {$track($key) + 0.1}]
}

foreach net $ports {
  set y $pin($net)
  square m3 1.5 $y 0.5
  square via3 1.5 $y 0.4
  square metal4 1.5 $y 0.6
  square via4 1.5 $y 0.5
  topvia 1.5 $y
  port_square $net 1.5 $y
}

save eista_dac
gds write eista_dac.gds
quit -noprompt
