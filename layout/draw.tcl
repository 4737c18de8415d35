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

# metal2 to metal3 at a point
proc via2 {x y} {
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
  rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}
