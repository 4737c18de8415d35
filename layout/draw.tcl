# Delete a stale .mag first, because load would read it and the generator would paint over it.
proc device {name kind params} {
  file delete -force $name.mag
  load $name -silent
  box 0 0 0 0
  sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

proc um {value} {
  return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# TopVia1 from a Metal5 pad up to a 3 um TopMetal1 square
proc topvia {x y} {
  square metal5 $x $y 0.85
  rect via5 [expr {$x - 0.35}] [expr {$y - 0.8}] [expr {$x + 0.35}] [expr {$y + 0.8}]
  square metal6 $x $y 1.5
}

# port on a labelled 3 um TopMetal1 square, numbered in the order of the calls
proc port_square {net x y} {
  square metal6 $x $y 1.5
  label $net FreeSans 0.1 0 0 0 c metal6
  port make
}

# metal2 to metal3 at a point
proc via2 {x y} {
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
  rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}
