# Vertical wires run on Metal4 in the two channels beside the core, horizontal ones on
# Metal5 (or on TopMetal1 where they leave a core pin), so a wire only ever crosses
# wires on another layer. Leaf pins are TopMetal1 squares on the leaves' edges.

set leaves {eista_core eista_dac eista_ref eista_vcm eista_buffer}

# channels and gaps, um
set west_channel 9.0
set ib1_x -2.5
set vdd_x -5.0
# out, iref and refsel lie three tracks apart, so their ports on the top edge keep TM1.b
set east_tracks {out pd vdd iref vss ib2 refsel ibuf iout b}
set track_pitch 2.0
set channel_margin 1.5
set stub 3.5
set line_pitch 2.0
set leaf_gap 3.0

set line_width 1.0
set port_half 1.5

# lines in the channel above the DAC, lowest first, and in the one above the reference
set dac_channel {vdd vss pd iout iref refsel}
set buffer_channel {vdd vss out ibuf}
set above_buffer {b pd}

# the low band under the core's trunks, free of Metal5 and TopMetal1
set band_top 85.0
set pd_port_y 15.0

foreach leaf $leaves {
  addpath ../$leaf
}

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

# leaf outline and its pins (TopMetal1 squares), in the leaf's own um
proc leaf_view {leaf} {
  load $leaf
  select top cell
  set view [dict create bbox [select bbox]]
  set file [open ../$leaf/$leaf.mag]
  set text [read $file]
  close $file
  foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^flabel metal6 (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
    dict set view pin $name [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
  }
  return $view
}

# Place a leaf with its outline's lower left corner at x y, flipped upside down if asked.
proc place {leaf x y {flip 0}} {
  global view origin
  lassign [dict get $view($leaf) bbox] x1 y1 x2 y2
  set ox [expr {$x - $x1}]
  set oy [expr {$flip ? $y + $y2 : $y - $y1}]
  box 0 0 0 0
  getcell $leaf child 0 0 parent [um $ox] [um $oy] {*}[expr {$flip ? "v" : ""}]
  select clear
  set origin($leaf) [list $ox $oy $flip]
}

proc pin {leaf net} {
  global view origin
  lassign $origin($leaf) ox oy flip
  lassign [dict get $view($leaf) pin $net] x y
  return [list [expr {$ox + $x}] [expr {$flip ? $oy - $y : $oy + $y}]]
}

proc outline {leaf} {
  global view origin
  lassign $origin($leaf) ox oy flip
  lassign [dict get $view($leaf) bbox] x1 y1 x2 y2
  if {$flip} {
    return [list [expr {$ox + $x1}] [expr {$oy - $y2}] [expr {$ox + $x2}] [expr {$oy - $y1}]]
  }
  return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# wires

proc hline {layer y x1 x2} {
  set half [expr {$::line_width / 2}]
  if {$layer eq "metal6"} {
    set half $::port_half
  }
  rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {x y1 y2} {
  set half [expr {$::line_width / 2}]
  rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stacks between Metal4, Metal5 and TopMetal1 at one point
proc via45 {x y} {
  square metal4 $x $y 0.5
  square via4 $x $y 0.5
  square metal5 $x $y 0.85
}

proc via46 {x y} {
  via45 $x $y
  topvia $x $y
}

# a leaf pin carried out of its leaf on TopMetal1, then down to Metal5
proc pin_out {leaf net dx dy} {
  lassign [pin $leaf $net] x y
  set ex [expr {$x + $dx}]
  set ey [expr {$y + $dy}]
  rect metal6 [expr {min($x, $ex) - $::port_half}] [expr {min($y, $ey) - $::port_half}] \
    [expr {max($x, $ex) + $::port_half}] [expr {max($y, $ey) + $::port_half}]
  topvia $ex $ey
  return [list $ex $ey]
}

# leaf views, then the cell
foreach leaf $leaves {
  set view($leaf) [leaf_view $leaf]
}
file delete -force eista.mag
load eista -silent

# floor plan: the core at the origin, the DAC beside it, the reference with the buffer
# above it and the divider in one row over the DAC
place eista_core 0 0
lassign [outline eista_core] - - core_right core_top
set east_x [expr {$core_right + 2 * $channel_margin + [llength $east_tracks] * $track_pitch + $stub}]

# The DAC is lifted until none of its lines passes within M5.b of a junction pad that
# a core pin's TopMetal1 stub has on its track.
set core_joints {}
foreach net {pd ib2 b vss} {
  lappend core_joints [lindex [pin eista_core $net] 1]
}
lassign [dict get $view(eista_dac) bbox] - dac_bottom
set dac_lift 0.0
foreach attempt [lrepeat 40 0] {
  set clear 1
  dict for {net position} [dict get $view(eista_dac) pin] {
    set y [expr {[lindex $position 1] - $dac_bottom + $dac_lift}]
    foreach joint $core_joints {
      if {abs($y - $joint) < $line_width / 2 + 0.85 + 0.3} {
        set clear 0
      }
    }
  }
  if {$clear} break
  set dac_lift [expr {$dac_lift + 0.25}]
}
if {!$clear} {
  error "no lift of the DAC up to 10 um clears the core's junctions"
}
place eista_dac $east_x $dac_lift
lassign [outline eista_dac] - - dac_right dac_top
# the channel's lines cross the east tracks, so they stay clear of the core's junction pads too
set dac_channel_y [expr {max($dac_top + $leaf_gap, [tcl::mathfunc::max {*}$core_joints] + 0.85 + 0.3 - $line_width / 2)}]
set row_y [expr {$dac_channel_y + [llength $dac_channel] * $line_pitch + $stub}]
place eista_ref $east_x $row_y 1
lassign [outline eista_ref] - - ref_right ref_top
set buffer_channel_y [expr {$ref_top + $leaf_gap}]
set buffer_y [expr {$buffer_channel_y + [llength $buffer_channel] * $line_pitch + $stub}]
place eista_buffer $east_x $buffer_y
lassign [outline eista_buffer] - - buffer_right buffer_top
set buffer_top_y [expr {$buffer_top + $stub}]
set vcm_x [expr {max($ref_right, $buffer_right) + $leaf_gap}]
place eista_vcm $vcm_x $row_y
lassign [outline eista_vcm] - - vcm_right vcm_top

set right [expr {max($dac_right, $vcm_right)}]
set top [expr {max($core_top, $vcm_top, $buffer_top_y + [llength $above_buffer] * $line_pitch) + $channel_margin + $port_half}]
set left [expr {-$west_channel}]
set port_x [expr {$left + $port_half}]
set top_port_y [expr {$top - $port_half}]

# east channel tracks, one per net
set x [expr {$core_right + $channel_margin}]
foreach net $east_tracks {
  set track($net) $x
  set x [expr {$x + $track_pitch}]
}

# DAC pins: Metal5 lines, west across the core's low band or to their track
set crossing {vdd vss iref b0 b1 b2 b3 b4 b5 b6 b7 ib1 ib2 ibuf pd}
foreach net $crossing {
  lassign [pin_out eista_dac $net -$stub 0] x y
  set dac_y($net) $y
  if {$net eq "iref"} {
    set end $track(iout)
  } elseif {$net eq "ib1"} {
    set end $ib1_x
  } elseif {$net eq "vdd"} {
    set end $vdd_x
  } elseif {$net eq "vss" || [string match b? $net]} {
    set end $port_x
  } else {
    set end $track($net)
  }
  if {$y > $band_top - $line_width && $end < $core_right} {
    error "DAC pin $net at y $y lies above the core's free band"
  }
  hline metal5 $y $x $end
}

# ports of the low band and the west channel
foreach net {vss b0 b1 b2 b3 b4 b5 b6 b7} {
  topvia $port_x $dac_y($net)
  port_square $net $port_x $dac_y($net)
}

# core pins on the west side: in and vdd to the edge, ib1 from its channel line
foreach net {in vdd ib1} {
  lassign [pin eista_core $net] x y
  set core_y($net) $y
}
hline metal6 $core_y(in) $port_x 0
port_square in $port_x $core_y(in)
hline metal6 $core_y(vdd) $port_x 0
port_square vdd $port_x $core_y(vdd)
vline $vdd_x $dac_y(vdd) $core_y(vdd)
via45 $vdd_x $dac_y(vdd)
via46 $vdd_x $core_y(vdd)
hline metal6 $core_y(ib1) $ib1_x 0
vline $ib1_x $dac_y(ib1) $core_y(ib1)
via45 $ib1_x $dac_y(ib1)
via46 $ib1_x $core_y(ib1)

# core pins on the east side, on TopMetal1 to their tracks
foreach net {pd ib2 b vss} {
  lassign [pin eista_core $net] x y
  hline metal6 $y $core_right $track($net)
  if {$net eq "b"} {
    # named, so that a testbench can probe node b in the extraction
    label b FreeSans 0.1 0 0 0 c metal6
  }
  via46 $track($net) $y
  set core_east($net) $y
}

# lines of the channel above the DAC and of the one above the reference
proc channel_lines {nets y0 name} {
  global line_y
  set y $y0
  foreach net $nets {
    set line_y($name,$net) $y
    set y [expr {$y + $::line_pitch}]
  }
}
channel_lines $dac_channel [expr {$dac_channel_y + $line_width}] dac
channel_lines $buffer_channel [expr {$buffer_channel_y + $line_width}] buffer
channel_lines $above_buffer $buffer_top_y top

proc channel_pins {name leaf nets} {
  global line_y track span
  foreach net $nets {
    lassign [pin $leaf $net] x y
    set y_line $line_y($name,$net)
    set dy [expr {$y_line - $y}]
    pin_out $leaf $net 0 $dy
    set track_net [expr {$net eq "ib" ? "ibuf" : $net eq "in" ? "b" : $net}]
    lappend span($name,$track_net) $x
  }
}
channel_pins dac eista_ref {vdd vss pd iout iref refsel}
channel_pins dac eista_vcm {vdd vss pd}
set line_y(buffer,ib) $line_y(buffer,ibuf)
channel_pins buffer eista_buffer {vdd vss out ib}
set line_y(top,in) $line_y(top,b)
channel_pins top eista_buffer {in pd}

foreach key [array names span] {
  lassign [split $key ,] name net
  set y $line_y($name,$net)
  set far [tcl::mathfunc::max {*}$span($key)]
  hline metal5 $y $track($net) $far
  via45 $track($net) $y
  lappend reach($net) $y
}

# east tracks from their lowest to their highest joint
foreach net {vdd vss pd ib2 ibuf b} {
  lappend reach($net) [expr {[info exists dac_y($net)] ? $dac_y($net) : $core_east($net)}]
}
foreach net {pd ib2 b vss} {
  lappend reach($net) $core_east($net)
}
foreach net {vdd vss pd ib2 ibuf} {
  via45 $track($net) $dac_y($net)
}
lappend reach(iout) $dac_y(iref)
via45 $track(iout) $dac_y(iref)

# ports on the top edge, and pd's on the west edge through the low band
foreach net {out iref refsel} {
  lappend reach($net) $top_port_y
  via46 $track($net) $top_port_y
  port_square $net $track($net) $top_port_y
}
lappend reach(pd) $pd_port_y
via45 $track(pd) $pd_port_y
hline metal5 $pd_port_y $port_x $track(pd)
topvia $port_x $pd_port_y
port_square pd $port_x $pd_port_y

foreach net [array names reach] {
  vline $track($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
}

# divider output to the east edge
lassign [pin eista_vcm vcm] x y
hline metal6 $y $x $right
port_square vcm [expr {$right - $port_half}] $y

save eista
gds write eista.gds
exec python3 ../../../layout/resistor_marks.py eista.gds --rhigh eista_ref_rhigh
lef write eista.lef -hide
quit -noprompt
