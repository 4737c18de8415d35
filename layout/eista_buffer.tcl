# metal3 tracks below and above the row, um from its floor and ceiling
set bottom_tracks {vss -1.2 out -2.4 vdd -3.6 ib -4.8}
set top_tracks {in 1.2 pd 2.4}

# pins and their side
set pins {vdd bottom vss bottom in top out bottom ib bottom pd top}

# Gaps between rings. Wells of different nets (the follower's own well is out) need
# NW.b1 (1.8 um) plus the ring-to-well surround on each side. Rings of cells with
# different heights are kept apart, because their contacts would merge into bars.
set gaps {0 0 well 3.4 apart 1.0}

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

# Terminals and the ring outline (FIXED_BBOX, on the ring's centre line) are read
# back from the saved cell. Strip k sits at D0 plus k strip pitches.
proc buffer_device {name kind params} {
  device $name $kind [dict merge {guard 1 viagl 100 set_y_to_guard 0.42} $params]
  save $name
  set file [open $name.mag]
  set text [read $file]
  close $file
  set cell [dict create nf [dict get $params nf]]
  # a single finger is labelled D, S and G, more are numbered from D0, S1 and G0
  foreach {- x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
    if {[string length $label] == 1} {
      set label [dict get {D D0 S S1 G G0 B B} $label]
    }
    dict set cell $label [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
  }
  dict set cell pitch [expr {[lindex [dict get $cell S1] 0] - [lindex [dict get $cell D0] 0]}]
  regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2
  dict set cell bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
  set ::cell($name) $cell
}

# devices, one per cell, each finger as in the schematic
buffer_device eista_buffer_follower sg13_hv_pmos {w 10 l 0.5 nf 8 botc 0}
buffer_device eista_buffer_source sg13_hv_pmos {w 6 l 3 nf 3 botc 0}
buffer_device eista_buffer_mirror sg13_hv_pmos {w 6 l 3 nf 1 botc 0}
buffer_device eista_buffer_hold sg13_hv_nmos {w 1 l 0.5 nf 1 botc 0}
buffer_device eista_buffer_hold_in sg13_hv_nmos {w 0.5 l 2 nf 1 botc 0}

file delete -force eista_buffer.mag
load eista_buffer -silent

# The row, left to right: cell, gap before it, then drain, source, gate and ring nets.
# The follower sits in a well of its own, tied to out, so its body follows its source.
set row {
  eista_buffer_follower 0 vss out in out
  eista_buffer_source well vdd out ib vdd
  eista_buffer_mirror 0 ib vdd ib vdd
  eista_buffer_hold well out vss pd vss
  eista_buffer_hold_in apart in vss pd vss
}

set x 0
set floor 0
set ceiling 0
foreach {name gap drain source gate ring} $row {
  lassign [dict get $cell($name) bbox] x1 y1 x2 y2
  set x [expr {$x + [dict get $gaps $gap] - $x1}]
  set y [expr {-$y1}]
  box 0 0 0 0
  getcell $name child 0 0 parent [um $x] [um $y]
  select clear
  set placed($name) [list $x $y]
  set ceiling [expr {max($ceiling, $y2 - $y1)}]
  set x [expr {$x + $x2}]
}
set right $x

# metal2 from a point down or up to its net's track, then via2
proc stub {x y net} {
  global track span
  set end [expr {$track($net) > $y ? $track($net) + 0.145 : $track($net) - 0.145}]
  rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
  via2 $x $track($net)
  if {[info exists span($net)]} {
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
  } else {
    set span($net) [list $x $x]
  }
}

foreach {net height} $bottom_tracks {
  set track($net) [expr {$floor + $height}]
}
foreach {net height} $top_tracks {
  set track($net) [expr {$ceiling + $height}]
}

# strips down to the bottom channel, gates up to the top one, ring by its via column
foreach {name gap drain source gate ring} $row {
  lassign $placed($name) x y
  set params $cell($name)
  lassign [dict get $params D0] dx dy
  lassign [dict get $params bbox] x1 y1
  set pitch [dict get $params pitch]
  set nf [dict get $params nf]
  for {set k 0} {$k <= $nf} {incr k} {
    set strip_net [expr {$k % 2 ? $source : $drain}]
    set strip_x [expr {$x + $dx + $k * $pitch}]
    if {$track($strip_net) > $y + $dy} {
      # an end strip run up past the gate pad is moved out, for M2.b
      set strip_x [expr {$strip_x + ($k == 0 ? -0.05 : 0.05)}]
    }
    stub $strip_x [expr {$y + $dy}] $strip_net
  }
  for {set k 0} {$k < $nf} {incr k} {
    lassign [dict get $params G$k] gx gy
    stub [expr {$x + $gx}] [expr {$y + $gy}] $gate
  }
  stub [expr {$x + $x1}] $y $ring
}

# tracks, each run out to its pin
set pin_pitch 5.0
set bottom_pin 2.0
set top_pin 2.0
foreach {net side} $pins {
  lassign $span($net) low high
  if {$side eq "bottom"} {
    set pin_x($net) [expr {$bottom_pin}]
    set bottom_pin [expr {$bottom_pin + $pin_pitch}]
  } else {
    set pin_x($net) [expr {$top_pin}]
    set top_pin [expr {$top_pin + $pin_pitch}]
  }
  set low [expr {min($low, $pin_x($net))}]
  set high [expr {max($high, $pin_x($net))}]
  rect m3 [expr {$low - 0.5}] [expr {$track($net) - 0.1}] [expr {$high + 0.5}] [expr {$track($net) + 0.1}]
}

# pins: via stack up to a TopMetal1 square on the cell's edge
set edge_low [expr {$floor - 4.8 - 4.0}]
set edge_high [expr {$ceiling + 2.4 + 4.0}]
foreach {net side} $pins {
  set x $pin_x($net)
  set y $track($net)
  set pin_y [expr {$side eq "bottom" ? $edge_low + 1.5 : $edge_high - 1.5}]
  square metal3 $x $y 0.4
  square via3 $x $y 0.3
  rect metal4 [expr {$x - 0.5}] [expr {min($y, $pin_y) - 0.5}] [expr {$x + 0.5}] [expr {max($y, $pin_y) + 0.5}]
  square via4 $x $pin_y 0.5
  topvia $x $pin_y
  port_square $net $x $pin_y
}

save eista_buffer
gds write eista_buffer.gds
quit -noprompt
