# matched devices: drain, gate and source of each role
set roles {
  m1   {d1 gn vss}
  m2   {d2 gn src}
  nc1  {gn cn d1}
  nc2  {cp cn d2}
  mp1  {f1 gp vdd}
  mp2  {f2 gp vdd}
  mp3  {f3 gp vdd}
  mpc1 {h1 cp f1}
  mpc2 {gp cp f2}
  mpc3 {dout cp f3}
}

# the other devices, one cell each: kind, w, l, drain, gate, source
set devices {
  MI1N   n 1   0.5 refselb refsel  vss
  MO1N   n 1   0.5 on      refselb vss
  MO2N   n 1   0.5 on      pd      vss
  MI2N   n 1   0.5 onb     on      vss
  MS1N   n 1   0.5 pin_on  refsel  vss
  MS2N   n 1   0.5 pin_on  pd      vss
  MPD    n 1   0.5 iout    pd      vss
  MSC    n 1   0.5 cn      onb     vss
  MSF    n 1   0.5 sense   onb     vss
  MSI    n 1   2   gp      sense   vss
  MTN    n 4   0.5 iout    pin_on  iref
  MSO    n 4   0.5 iout    on      dout
  MSL    n 4   0.5 h1      on      cn
  MSD    n 4   0.5 sense   gn      vss
  MHD1   n 0.5 2   d1      onb     vss
  MHD2   n 0.5 2   d2      onb     vss
  MHSUP  n 0.5 2   sup     onb     vss
  MCN    n 10  10  vss     gn      vss
  MO1P   p 4   0.5 on_mid  refselb vdd
  MO2P   p 4   0.5 on      pd      on_mid
  MS1P   p 4   0.5 pin_mid refsel  vdd
  MS2P   p 4   0.5 pin_on  pd      pin_mid
  MCL    p 4   0.5 vdd     vdd     iref
  MI1P   p 2   0.5 refselb refsel  vdd
  MI2P   p 2   0.5 onb     on      vdd
  MSE    p 0.5 0.5 sup     onb     vdd
  MSU    p 0.5 40  sense   vss     sup
  MHON   p 0.5 2   on_mid  pin_on  vdd
  MHPIN  p 0.5 2   pin_mid on      vdd
  MHGP   p 0.5 2   gp      on      vdd
  MHF1   p 0.5 2   f1      on      vdd
  MHF2   p 0.5 2   f2      on      vdd
  MHF3   p 0.5 2   f3      on      vdd
  MHH1   p 0.5 2   h1      on      vdd
  MHDOUT p 0.5 2   dout    on      vdd
  MCP    p 10  10  vdd     gp      vdd
}

# rppd sections, left to right: dummies at the ends, the rn and rp chains
# interleaved about rs
set sections {d n p n p s p n p n d}
set chains {n {cn gn} p {gp cp} s {rmid src}}

# Rows, bottom first, each a list of groups set 2.5 um apart. The resistor column
# stands at the left of the rows below row beside, with a channel of its own above.
set rows {
  {pair}
  {ncascode {MI1N MO1N MO2N MI2N MS1N MS2N MPD MSC MSF MSI}}
  {{MCN} {MTN MSO MSL MSD}}
  {mirror pcascode {MHD1 MHD2 MHSUP}}
  {{MO1P MO2P MS1P MS2P MCL} {MI1P MI2P} {MSU}}
  {{MCP} {MSE MHON MHPIN MHGP MHF1 MHF2 MHF3 MHH1 MHDOUT}}
}
set beside 3

# the gate capacitors in two fingers, to keep their rows low
set fingers {MCN 2 MCP 2}

# matched groups: type, unit w and l, and roles from the left
set groups {
  pair     {n 1.25 1.15 {dum m2 m2 m1 m2 m2 m2 m2 m1 m2 m2 m2 m2 m1 m2 m2 dum}}
  ncascode {n 3.75 1 {dum nc1 nc2 nc2 nc1 dum}}
  mirror   {p 5 2 {dum mp1 mp2 mp3 mp3 mp2 mp1 dum}}
  pcascode {p 5 1 {dum mpc1 mpc2 mpc3 mpc3 mpc2 mpc1 dum}}
}

# block pins on the top edge, in the subcircuit's order
set pins {vdd vss iref refsel pd iout}
set pin_pitch 6.0
set probes {gp gn sense}

# um
set pitch 0.5
set margin 0.7
set group_gap 2.5
set row_gap 1.0
set bar_gap 0.75
set section_length 28.75
set rs_length 30

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

proc via3 {x y} {
  rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
  rect m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# device cells

# Guard rings as in the core, set 0.42 um off the device for pSD.i1 and pSD.j1,
# with the gate contact on top only.
set mos_common {guard 1 viagl 100 set_y_to_guard 0.42 botc 0}

# Labels and outline are read back from the saved cell. The ring's FIXED_BBOX
# is the outline of a transistor, the drawn extent that of a resistor.
proc ref_device {name kind params} {
  device $name $kind $params
  save $name
  set file [open $name.mag]
  set text [read $file]
  close $file
  set cell [dict create ring [string match sg13_* $kind]]
  foreach {- x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
    dict set cell $label [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
  }
  if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2]} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
  } else {
    select top cell
    set box [select bbox]
  }
  dict set cell bbox $box
  set ::cell($name) $cell
}

# A dummy has no vias, and metal1 ties its drain, source and gate to its ring.
proc ref_dummy {name active kind params} {
  device $name $kind [dict merge $params {viasrc 0 viadrn 0 viagate 0}]
  set cell $::cell($active)
  lassign [dict get $cell bbox] left bottom right top
  lassign [dict get $cell D] x y
  rect m1 $left [expr {$y - 0.1}] $x [expr {$y + 0.1}]
  lassign [dict get $cell S] x y
  rect m1 $x [expr {$y - 0.1}] $right [expr {$y + 0.1}]
  lassign [dict get $cell G] x y
  rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
  save $name
  set ::cell($name) [dict remove $cell D S G]
}

proc mos_kind {type} {
  return [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
}

proc supply {type} {
  return [expr {$type eq "n" ? "vss" : "vdd"}]
}

dict for {group spec} $groups {
  lassign $spec type w l
  set params [dict merge $mos_common [list w $w l $l nf 1]]
  ref_device eista_ref_$group [mos_kind $type] $params
  ref_dummy eista_ref_${group}_dummy eista_ref_$group [mos_kind $type] $params
}

foreach {name type w l drain gate source} $devices {
  if {[dict exists $fingers $name]} {
    set w [expr {$w / [dict get $fingers $name]}]
  }
  set unit [string map {. p} eista_ref_${type}_${w}_$l]
  if {![info exists cell($unit)]} {
    ref_device $unit [mos_kind $type] [dict merge $mos_common [list w $w l $l nf 1]]
  }
  set device($name) [list $unit [list D $drain G $gate S $source] [supply $type]]
}

ref_device eista_ref_section rppd [list w 1 l $section_length guard 0 bar 0]
ref_device eista_ref_rs rppd [list w 1 l $rs_length guard 0 bar 0]
ref_device eista_ref_rhigh rhigh {w 1 l 1.7 guard 0 bar 0}

# slots: cell, mirrored, nets of its terminals, and the net of its ring if it starts one

# Chain sections alternate their ends, so the joints sit on the top and the
# bottom channel in turn.
proc resistor_slots {} {
  set slots {}
  foreach letter $::sections {
    if {$letter eq "d"} {
      lappend slots [list eista_ref_section 0 {R1 vss R2 vss} {}]
      continue
    }
    lassign [dict get $::chains $letter] first last
    set count [llength [lsearch -all $::sections $letter]]
    set k [expr {[incr used($letter)] - 1}]
    set start [expr {$k ? "${first}_$k" : $first}]
    set end [expr {$k == $count - 1 ? $last : "${first}_[expr {$k + 1}]"}]
    set nets [expr {$k % 2 ? [list R1 $start R2 $end] : [list R2 $start R1 $end]}]
    set cell [expr {$letter eq "s" ? "eista_ref_rs" : "eista_ref_section"}]
    lappend slots [list $cell 0 $nets {}]
  }
  lappend slots gap [list eista_ref_rhigh 0 {R1 vss R2 rmid} {}]
  return $slots
}

proc group_slots {group} {
  if {$group eq "resistors"} {
    return [resistor_slots]
  }
  set slots {}
  if {[dict exists $::groups $group]} {
    lassign [dict get $::groups $group] type - - roles
    set count [llength $roles]
    for {set i 0} {$i < $count} {incr i} {
      set role [lindex $roles $i]
      set ring [expr {$i ? "" : [supply $type]}]
      set flip [expr {2 * $i >= $count}]
      if {$role eq "dum"} {
        lappend slots [list eista_ref_${group}_dummy $flip {} $ring]
      } else {
        lassign [dict get $::roles $role] drain gate source
        lappend slots [list eista_ref_$group $flip [list D $drain G $gate S $source] $ring]
      }
    }
    return $slots
  }
  foreach name $group {
    lassign $::device($name) unit nets supply
    set count [expr {[dict exists $::fingers $name] ? [dict get $::fingers $name] : 1}]
    for {set i 0} {$i < $count} {incr i} {
      lappend slots [list $unit 0 $nets [expr {[llength $slots] ? "" : $supply}]]
    }
  }
  return $slots
}

# Placement: every instance as cell, x, row and height above the row's bottom,
# mirrored; every stub as x, row and height of its terminal, and the row and
# side of its channel.
proc place {slots x row {column 0}} {
  set height 0
  foreach slot $slots {
    if {$slot eq "gap"} {
      set x [expr {$x + $::group_gap}]
      continue
    }
    lassign $slot name flip nets ring
    set cell $::cell($name)
    lassign [dict get $cell bbox] x1 y1 x2 y2
    set origin [expr {$flip ? $x + $x2 : $x - $x1}]
    lappend ::placed [list $name $origin $row [expr {-$y1}] $flip]
    set height [expr {max($height, $y2 - $y1)}]
    dict for {terminal net} $nets {
      lassign [dict get $cell $terminal] dx dy
      set channel [list $row down]
      if {$terminal in {G R1}} {
        set channel [expr {$column ? {column up} : [list $row up]}]
      }
      lappend ::stubs [list [expr {$flip ? $origin - $dx : $origin + $dx}] $row [expr {$dy - $y1}] {*}$channel $net]
    }
    if {$ring ne ""} {
      lappend ::stubs [list $x $row [expr {-$y1}] $row down $ring]
    }
    set x [expr {$x + $x2 - $x1 + ([dict get $cell ring] ? 0 : $::bar_gap)}]
  }
  return [list $x $height]
}

set placed {}
set stubs {}
lassign [place [resistor_slots] 0 0 1] column_width column_height
set width 0
for {set r 0} {$r < [llength $rows]} {incr r} {
  set x [expr {$r < $beside ? $column_width - $bar_gap + $group_gap : 0}]
  set height($r) 0
  foreach group [lindex $rows $r] {
    lassign [place [group_slots $group] $x $r] x group_height
    set height($r) [expr {max($height($r), $group_height)}]
    set x [expr {$x + $group_gap}]
  }
  set width [expr {max($width, $x - $group_gap)}]
}

# Metal4 trunks join a net's channels, each trunk at an x of its own near the
# middle of the net's stubs. Pins are spread along the top edge.
foreach net $pins {
  lappend channels($net) pin
}
foreach stub $stubs {
  lassign $stub x - - r side net
  lappend span($r,$side,$net) $x
  lappend net_x($net) $x
  if {![info exists channels($net)] || "$r,$side" ni $channels($net)} {
    lappend channels($net) $r,$side
  }
}
set first_pin [expr {round(($width - ([llength $pins] - 1) * $pin_pitch) / 2 / $pitch) * $pitch}]
set k 0
foreach net $pins {
  set trunk_x($net) [expr {$first_pin + $k * $pin_pitch}]
  set taken([expr {round($trunk_x($net) / $pitch)}]) $net
  incr k
}
foreach net [lsort [array names channels]] {
  if {[llength $channels($net)] < 2 || [info exists trunk_x($net)]} continue
  set stubs_x [lsort -real $net_x($net)]
  set slot [expr {round([lindex $stubs_x [expr {[llength $stubs_x] / 2}]] / $pitch)}]
  for {set step 0} {[info exists taken($slot)]} {incr step} {
    set slot [expr {$slot + ($step % 2 ? $step : -$step)}]
  }
  set taken($slot) $net
  set trunk_x($net) [expr {$slot * $pitch}]
}

# Tracks are packed from the row outwards, nets whose spans keep 0.6 um apart
# sharing one.
foreach key [lsort [array names span]] {
  lassign [split $key ,] r side net
  set xs $span($key)
  if {[info exists trunk_x($net)]} {
    lappend xs $trunk_x($net)
  }
  set low [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
  set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.4, $low + 0.8)}]
  set span($key) [list $low $high]
  lappend spans($r,$side) [list $low $high $net]
}
foreach key [array names spans] {
  set ends {}
  foreach item [lsort -real -index 0 $spans($key)] {
    lassign $item low high net
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] + 0.6 > $low} {
      incr index
    }
    lset ends $index $high
    set track_index($key,$net) $index
  }
  set track_count($key) [llength $ends]
}

set y 0
for {set r 0} {$r < [llength $rows]} {incr r} {
  if {$r == $beside} {
    set y [expr {max($y, $bottom(0) + $column_height)}]
    set column_tracks [expr {$y + $margin}]
    set y [expr {$y + 2 * $margin + ($track_count(column,up) - 1) * $pitch}]
  }
  set bottom($r) [expr {$y + 2 * $margin + ($track_count($r,down) - 1) * $pitch}]
  set top($r) [expr {$bottom($r) + $height($r)}]
  set y [expr {$top($r) + 2 * $margin + ($track_count($r,up) - 1) * $pitch + $row_gap}]
}
set pin_y [expr {$y + 1.5}]

proc track_y {r side net} {
  set index $::track_index($r,$side,$net)
  if {$r eq "column"} {
    return [expr {$::column_tracks + $index * $::pitch}]
  }
  if {$side eq "up"} {
    return [expr {$::top($r) + $::margin + $index * $::pitch}]
  }
  return [expr {$::bottom($r) - $::margin - $index * $::pitch}]
}

file delete -force eista_ref.mag
load eista_ref -silent

# cells
foreach instance $placed {
  lassign $instance name x r dy flip
  box 0 0 0 0
  getcell $name child 0 0 parent [um $x] [um [expr {$bottom($r) + $dy}]] {*}[expr {$flip ? "h" : ""}]
  select clear
}

# stubs in metal2, tracks in metal3
foreach stub $stubs {
  lassign $stub x row dy r side net
  set from [expr {$bottom($row) + $dy}]
  set track [track_y $r $side $net]
  set end [expr {$track > $from ? $track + 0.145 : $track - 0.145}]
  rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $end
  via2 $x $track
  if {$net in $probes && ![info exists probe($net)]} {
    set probe($net) [list $x $track]
  }
}
foreach key [array names span] {
  lassign [split $key ,] r side net
  lassign $span($key) low high
  set track [track_y $r $side $net]
  rect m3 $low [expr {$track - 0.1}] $high [expr {$track + 0.1}]
  lappend tracks($net) $track
}

# trunks
foreach net [array names trunk_x] {
  set x $trunk_x($net)
  set ys $tracks($net)
  if {$net in $pins} {
    lappend ys $pin_y
  }
  rect m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
    [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
  foreach track $tracks($net) {
    via3 $x $track
  }
}

# pins, a TopMetal1 square on a via stack from the trunk
foreach net $pins {
  set x $trunk_x($net)
  rect m4 [expr {$x - 0.5}] [expr {$pin_y - 0.6}] [expr {$x + 0.5}] [expr {$pin_y + 0.6}]
  square via4 $x $pin_y 0.5
  topvia $x $pin_y
  port_square $net $x $pin_y
}

# inner nets that the benches set or probe, labelled so that they keep their names
foreach net $probes {
  lassign $probe($net) x y
  box [um $x] [um $y] [um $x] [um $y]
  label $net FreeSans 0.1 0 0 0 c metal3
}

save eista_ref
gds write eista_ref.gds
exec python3 ../../../layout/resistor_marks.py eista_ref.gds --rhigh eista_ref_rhigh
quit -noprompt
