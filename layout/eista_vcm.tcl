# resistor columns from the left, with the head each net takes at the top and bottom
set columns {
  dummy {}
  R4 {top3 vcm}
  R5 {vcm bottom1}
  R3 {top2 top3}
  R6 {bottom1 bottom2}
  R7 {bottom2 bottom3}
  R2 {top1 top2}
  R8 {bottom3 bottom4}
  R1 {string top1}
  dummy {}
}

# metal2 line of each link, by the ring side it runs on (side k lies left of column k)
set gap_lines {vcm 2 top3 3 bottom1 4 bottom2 5 top2 6 bottom3 7 top1 8}

# metal3 track of each head: a, the outer one, where jogs would overlap
set top_track {top1 a top2 a top3 a}
set bottom_track {bottom1 a bottom3 a bottom4 a}

# decoupling units, columns by rows
set mim_columns 2
set mim_rows 2

# floor plan, um
set array_x 0.5
set ring_bottom 7.0
set track_pitch 0.8
set string_x 23.0
set vss_x 24.5
set vcm_x 26.3
set mim_x 26.0
set switch_x 28.0
set switch_bottom 7.0

# switch row from the left: cell, the net of each strip from the first, gate net
set switches {
  eista_vcm_hold     {vss vcm}                 pd
  eista_vcm_switch_n {vss bottom4 vss}         pdb
  eista_vcm_inv_n    {vss pdb}                 pd
  eista_vcm_inv_p    {vdd pdb}                 pd
  eista_vcm_switch_p {vdd string vdd string vdd} pd
}
set switch_gap {1.5 1.5 4.0 2.5}

proc vcm_device {name kind params} {
  device $name $kind $params
  save $name
  readback $name
}

# Labels and the ring outline (FIXED_BBOX) are read back from the saved cell, in um.
proc readback {name} {
  set file [open $name.mag]
  set text [read $file]
  close $file
  set scale 0.01
  if {[regexp {magscale (\d+) (\d+)} $text - numerator denominator]} {
    set scale [expr {0.01 * $numerator / $denominator}]
  }
  set cell [dict create labels {}]
  foreach {- x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
    dict set cell labels $label [list [expr {$x * $scale}] [expr {$y * $scale}]]
  }
  regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2
  dict set cell bbox [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
  set ::cell($name) $cell
}

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

proc place {cell x y} {
  box 0 0 0 0
  getcell $cell child 0 0 parent [um $x] [um $y]
  select clear
}

proc via1 {x y} {
  rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
  rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc via3 {x y} {
  square via3 $x $y 0.1
  square metal3 $x $y 0.2
  square metal4 $x $y 0.2
}

proc via4 {x y} {
  square metal4 $x $y 0.5
  square via4 $x $y 0.5
  square metal5 $x $y 0.85
}

# metal2 from a terminal to a metal3 track
proc stub {x y track} {
  rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track > $y ? $track + 0.145 : $track - 0.145}]
  via2 $x $track
}

# metal3 track from x1 to x2, with via2 points at both ends
proc track {y x1 x2} {
  rect m3 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# metal4 line from y1 to y2, with via3 points onto the metal3 tracks at vias
proc riser {x y1 y2 vias} {
  rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
  foreach y $vias {
    via3 $x $y
  }
}

proc stack {x y} {
  via4 $x $y
  topvia $x $y
}

# TopMetal1 port square on metal4, through Metal5
proc pad {net x y} {
  stack $x $y
  port_square $net $x $y
}

# devices
vcm_device eista_vcm_rppd rppd {w 1 l 105 bar 0 guard 1}
vcm_device eista_vcm_cmim cap_cmim {w 40.8 l 40.8 guard 0}
# The ring is set 0.42 um off the core, as in the conveyor, because the generator's
# 0.22 um on the side without a gate contact breaks pSD.i1 and pSD.j1.
set ring {guard 1 viagl 100 botc 0 set_y_to_guard 0.42}
vcm_device eista_vcm_switch_p sg13_hv_pmos [dict merge $ring {w 5 l 0.5 nf 4}]
vcm_device eista_vcm_switch_n sg13_hv_nmos [dict merge $ring {w 3 l 0.5 nf 2}]
vcm_device eista_vcm_inv_p sg13_hv_pmos [dict merge $ring {w 2 l 0.5 nf 1}]
vcm_device eista_vcm_inv_n sg13_hv_nmos [dict merge $ring {w 1 l 0.5 nf 1}]
vcm_device eista_vcm_hold sg13_hv_nmos [dict merge $ring {w 1 l 0.5 nf 1}]

file delete -force eista_vcm.mag
load eista_vcm -silent

# resistor array, rings abutting
lassign [dict get $cell(eista_vcm_rppd) bbox] x1 y1 x2 y2
set pitch [expr {$x2 - $x1}]
set middle [expr {$ring_bottom - $y1}]
set ring_top [expr {$middle + $y2}]
set head [lindex [dict get $cell(eista_vcm_rppd) labels R1] 1]
set tracks(top) [dict create b [expr {$ring_top + 1.0}] a [expr {$ring_top + 1.0 + $track_pitch}]]
set tracks(bottom) [dict create b [expr {$ring_bottom - 1.0}] a [expr {$ring_bottom - 1.0 - $track_pitch}]]
set vcm_y [expr {$ring_bottom - 1.0 - 2 * $track_pitch}]
set index 0
foreach {name nets} $columns {
  set x [expr {$array_x + ($index + 0.5) * $pitch}]
  place eista_vcm_rppd $x $middle
  if {$name eq "dummy"} {
    rect m1 [expr {$x - 0.3}] [expr {$middle - $head}] [expr {$x + 0.3}] $ring_bottom
    rect m1 [expr {$x - 0.3}] [expr {$middle + $head}] [expr {$x + 0.3}] $ring_top
  } else {
    foreach end {top bottom} net $nets sign {1 -1} overlap {top_track bottom_track} {
      set level [expr {[dict exists [set $overlap] $net] ? "a" : "b"}]
      set y [dict get $tracks($end) $level]
      stub $x [expr {$middle + $sign * $head}] $y
      if {[dict exists $gap_lines $net]} {
        set line [expr {$array_x + [dict get $gap_lines $net] * $pitch}]
        via2 $line $y
        track $y $x $line
        lappend line_ends($net) $y
      } else {
        set exits($net) [list $x $y]
      }
    }
  }
  incr index
}

# link lines on the ring sides; vcm goes on down to its exit track
lappend line_ends(vcm) $vcm_y
dict for {net side} $gap_lines {
  set x [expr {$array_x + $side * $pitch}]
  set ends $line_ends($net)
  rect m2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ends] - 0.145}] \
    [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.145}]
}
set vcm_line [expr {$array_x + [dict get $gap_lines vcm] * $pitch}]
via2 $vcm_line $vcm_y

# Decoupling block. Units abut, so their top plates would sit 1.6 um apart, under
# TM1.b, and are joined into one TopMetal1 plate. The bottom plates merge into one vss plate.
lassign [dict get $cell(eista_vcm_cmim) bbox] x1 y1 x2 y2
set unit [expr {$x2 - $x1}]
set mim_top [expr {[dict get $tracks(top) a] + 0.3}]
set mim_bottom [expr {$mim_top - $mim_rows * $unit}]
set mim_right [expr {$mim_x + $mim_columns * $unit}]
for {set column 0} {$column < $mim_columns} {incr column} {
  for {set row 0} {$row < $mim_rows} {incr row} {
    place eista_vcm_cmim [expr {$mim_x + ($column + 0.5) * $unit}] [expr {$mim_bottom + ($row + 0.5) * $unit}]
  }
}
set plate_inset 0.8
rect metal6 [expr {$mim_x + $plate_inset}] [expr {$mim_bottom + $plate_inset}] \
  [expr {$mim_right - $plate_inset}] [expr {$mim_top - $plate_inset}]

# switch row on a common ring bottom, ring ties on the left side
set row_tracks [dict create vss [dict get $tracks(bottom) b] vdd [dict get $tracks(bottom) b] \
  bottom4 [dict get $tracks(bottom) a] pdb [dict get $tracks(bottom) a] string [dict get $tracks(bottom) a] vcm $vcm_y]
set x $switch_x
set gate_y 0
foreach {name nets gate} $switches gap [concat $switch_gap 0] {
  lassign [dict get $cell($name) bbox] x1 y1 x2 y2
  set origin_x [expr {$x - $x1}]
  set origin_y [expr {$switch_bottom - $y1}]
  place $name $origin_x $origin_y
  set switch_at($name) [list [expr {$x}] [expr {$x + $x2 - $x1}]]
  set gate_y [expr {max($gate_y, $origin_y + $y2)}]
  set body [expr {[lindex $nets 0] eq "vdd" ? "vdd" : "vss"}]
  stub $x $origin_y [dict get $row_tracks $body]
  lappend spans($body) $x

  # strips alternate from the first label; the last one carries no label when nf is even
  set strips {}
  set labels [dict get $cell($name) labels]
  foreach label [dict keys $labels] {
    if {[string index $label 0] in {D S}} {
      lappend strips [dict get $labels $label]
    }
  }
  set strips [lsort -real -index 0 $strips]
  lassign [lindex $strips 0] first strip_y
  set step [expr {[lindex $strips 1 0] - $first}]
  foreach net $nets {
    set strip_x [expr {$origin_x + $first}]
    stub $strip_x [expr {$origin_y + $strip_y}] [dict get $row_tracks $net]
    lappend spans($net) $strip_x
    set first [expr {$first + $step}]
  }
  dict for {label position} $labels {
    if {[string index $label 0] eq "G"} {
      lappend gates($gate) [list [expr {$origin_x + [lindex $position 0]}] [expr {$origin_y + [lindex $position 1]}]]
    }
  }
  set x [expr {$x + $x2 - $x1 + $gap}]
}

# gate tracks above the row, pdb on the upper one
set gate_tracks [dict create pd [expr {$gate_y + 0.8}] pdb [expr {$gate_y + 0.8 + $track_pitch}]]
foreach net {pd pdb} {
  foreach position $gates($net) {
    lassign $position gate_x y
    stub $gate_x $y [dict get $gate_tracks $net]
    lappend gate_spans($net) $gate_x
  }
}

# risers between the row's devices: pdb up to the n switch's gates, pd and vdd down to their pads
proc between {left right} {
  return [expr {([lindex $::switch_at($left) 1] + [lindex $::switch_at($right) 0]) / 2}]
}
set rail_y 1.5
set pdb_x [between eista_vcm_switch_n eista_vcm_inv_n]
set pd_x [between eista_vcm_inv_n eista_vcm_inv_p]
set vdd_x [between eista_vcm_inv_p eista_vcm_switch_p]
if {$vdd_x - $pd_x < 4.7 || $pd_x - $vss_x < 4.7} {
  error "eista_vcm: the pads of vss, pd and vdd would sit closer than TM1.b"
}
riser $pdb_x [dict get $row_tracks pdb] [dict get $gate_tracks pdb] [list [dict get $row_tracks pdb] [dict get $gate_tracks pdb]]
lappend spans(pdb) $pdb_x
lappend gate_spans(pdb) $pdb_x
riser $pd_x [dict get $gate_tracks pd] $rail_y [dict get $gate_tracks pd]
lappend gate_spans(pd) $pd_x
riser $vdd_x [dict get $row_tracks vdd] $rail_y [dict get $row_tracks vdd]
lappend spans(vdd) $vdd_x

# string from the array's top down the channel, then across to the p switch
set string_y [expr {[dict get $gate_tracks pdb] + 1.5}]
lassign $exits(string) x y
track $y $x $string_x
riser $string_x $y $string_y [list $y $string_y]
lassign $switch_at(eista_vcm_switch_p) left right
set string_drop [expr {($left + $right) / 2}]
track $string_y $string_x $string_drop
riser $string_drop $string_y [dict get $row_tracks string] [list $string_y [dict get $row_tracks string]]
lappend spans(string) $string_drop

# vss: rail under the array, channel line under the bottom plates' tab, array ring at its lower left corner
rect metal4 [expr {$vss_x - 0.5}] [expr {$rail_y - 0.75}] [expr {$vss_x + 0.5}] [expr {$mim_top - 2}]
rect metal4 [expr {$array_x - 0.5}] [expr {$rail_y - 0.75}] $vss_x [expr {$rail_y + 0.75}]
via3 $vss_x [dict get $row_tracks vss]
lappend spans(vss) $vss_x
rect metal5 [expr {$vss_x - 0.85}] $mim_bottom $mim_x $mim_top
for {set y [expr {$mim_bottom + 3}]} {$y < $mim_top - 3} {set y [expr {$y + 10}]} {
  via4 $vss_x $y
}
via1 $array_x $ring_bottom
stub $array_x $ring_bottom $rail_y
via3 $array_x $rail_y

# vcm from the array's exit to the hold and up to the top plates, below the bottom plates' edge
lassign $exits(bottom4) x
lappend spans(bottom4) $x
lappend spans(vcm) $vcm_line $vcm_x
set stack_y [expr {$mim_bottom - 1.5}]
riser $vcm_x $vcm_y $stack_y $vcm_y
stack $vcm_x $stack_y
rect metal6 [expr {$vcm_x - 1.5}] $stack_y [expr {$vcm_x + 1.5}] [expr {$mim_bottom + $plate_inset + 1.5}]

# row and gate tracks
dict for {net y} $row_tracks {
  track $y [tcl::mathfunc::min {*}$spans($net)] [tcl::mathfunc::max {*}$spans($net)]
}
dict for {net y} $gate_tracks {
  track $y [tcl::mathfunc::min {*}$gate_spans($net)] [tcl::mathfunc::max {*}$gate_spans($net)]
}

# ports in the order of the subcircuit, on the bottom edge and, for vcm, the right one
pad vdd $vdd_x $rail_y
pad vss $vss_x $rail_y
port_square vcm [expr {$mim_right + 0.5}] [expr {($mim_bottom + $mim_top) / 2}]
pad pd $pd_x $rail_y

save eista_vcm
gds write eista_vcm.gds
exec python3 ../../../layout/resistor_marks.py eista_vcm.gds
quit -noprompt
