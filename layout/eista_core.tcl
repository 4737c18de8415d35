# capacitor units, top row first
set units {
  d d d d d
  d a b a d
  d a b a d
  d a b a d
  d a b a d
  d d d d d
}
set plate_net {a a b b d vss}

# conveyor pins
set wiring {
  1 vdd vdd
  1 vss vss
  1 y   in
  1 x   a
  1 zn  vdd
  1 zp  vss
  1 ib  ib1
  2 vdd vdd
  2 vss vss
  2 y   a
  2 x   b
  2 zn  a
  2 zp  a
  2 ib  ib2
}

# core pins and their side
set pins {vdd left vss right in left b right ib1 left ib2 right pd right}

# TopMetal1 trunks, top first, with vdd between a and b
set trunks {vss a vdd b in ib1 ib2 pd}

# array and channel, um
set unit 28.87
set line_width 3.0
set shield_width 2.0
set trunk_width 3.0
set trunk_pitch 5.5
set conveyor_gap 10.0

# A row or column with no live unit is a dummy strip, as narrow as its TopVia2 tie
# to vss allows (a 0.9 um cut in 0.5 um of TopMetal1, inside the generator's 0.2 um
# plate inset). A live unit only sees the facing edge of its neighbour.
set strip 2.3

# Gaps between unit edges. A column gap keeps its shield 0.765 um clear of the plates
# on either side, and a row gap leaves TM1.b (1.64 um) between the plates, which the
# generator insets 0.2 um into the unit.
set column_gap 3.13
set row_gap 1.24

# line offsets from the column centre, used only where a column holds both nets
set track {a -6 b 6}

# The supply pads are rails across the cell, so their risers are set back from the
# rail's right end, clear of the signal pads and of each other.
set rail_riser {vss 1.0 vdd 3.0}

# drawing helpers shared by the layout scripts, each run in build/gds/<cell>/
source ../../../layout/draw.tcl

proc bbox {cell} {
  load $cell
  select top cell
  return [select bbox]
}

# conveyor cell

proc cccii_via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# landing pads and rails for the assembly, checked by draw_cccii
set cccii_size {37.560 84.480}
set cccii_pins {
    vdd {metal3 0.000 1.900 37.560 3.400}
    vss {metal3 0.000 0.000 37.560 1.500}
    ib {metal3 2.000 83.280 3.200 84.480}
    y {metal3 3.600 83.280 4.800 84.480}
    x {metal3 5.200 83.280 6.400 84.480}
    zn {metal3 6.800 83.280 8.000 84.480}
    zp {metal3 8.400 83.280 9.600 84.480}
}

# device cells

# Every device gets a guard ring with a via column on its left side.  The ring
# is set 0.42 um off the core, because the generator's 0.22 um on the side
# without a gate contact breaks the thick-oxide implant rules pSD.i1 and pSD.j1.
set cccii_common {guard 1 viagl 100 set_y_to_guard 0.42}

# Port labels and the ring outline (FIXED_BBOX, on the ring's centre line) are
# read back from the saved cell rather than recomputed from the generator's rules.
proc cccii_device {name kind params} {
    set params [dict merge $::cccii_common $params]
    device $name $kind $params
    save $name

    set file [open $name.mag]
    set text [read $file]
    close $file
    set cell [dict create nf [dict get $params nf]]
    foreach {- x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
        set terminal [string index $label 0]
        if {![dict exists $cell $terminal]} {
            dict set cell $terminal [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
        if {$label eq "S1"} {
            dict set cell strip [expr {$x * 0.005 - [lindex [dict get $cell D] 0]}]
        }
    }
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text - x1 y1 x2 y2
    dict set cell bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    set ::cccii_cell($name) $cell
}

# The same device without vias and with every terminal tied to its ring in
# metal1.  Its contacts sit where they sit in the active cell.
proc cccii_dummy {name active kind params} {
    device $name $kind [dict merge $::cccii_common $params {viasrc 0 viadrn 0 viagate 0}]
    set cell $::cccii_cell($active)
    lassign [dict get $cell bbox] left bottom right top
    lassign [dict get $cell D] x y
    rect m1 $left [expr {$y - 0.1}] $x [expr {$y + 0.1}]
    lassign [dict get $cell S] x y
    rect m1 $x [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    lassign [dict get $cell G] x y
    rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y > 0 ? $top : $bottom}]
    save $name
    set ::cccii_cell($name) $cell
}

proc cccii_place {cell x y {flip 0}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y] {*}[expr {$flip ? "h" : ""}]
    select clear
}

# Instances sit ring to ring, so neighbours share a guard ring side.  The right
# half of a row is mirrored, so the halves of a split device face each other.
proc cccii_row {row cell dummy roles x0 y0} {
    lassign [dict get $::cccii_cell($cell) bbox] left bottom right
    set count [llength $roles]
    set ::cccii_row($row) {}
    for {set i 0} {$i < $count} {incr i} {
        set role [lindex $roles $i]
        set name [expr {$role eq "dum" ? $dummy : $cell}]
        set x [expr {$x0 + ($i + 0.5) * ($right - $left)}]
        set y [expr {$y0 - $bottom}]
        set flip [expr {2 * $i >= $count}]
        cccii_place $name $x $y $flip
        lappend ::cccii_row($row) [list $role $name $x $y $flip]
    }
}

# wiring

# metal3 tracks, one per net and channel, each grown to span its vias
proc cccii_track {channel net x} {
    set key [list $channel $net]
    if {[info exists ::cccii_span($key)]} {
        lassign $::cccii_span($key) low high
        set ::cccii_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::cccii_span($key) [list $x $x]
    }
    return [dict get $::cccii_channel($channel) $net]
}

# metal2 from a terminal to its track, then via2
proc cccii_stub {x y channel net} {
    set track [cccii_track $channel $net $x]
    set end [expr {$track > $y ? $track + 0.145 : $track - 0.145}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    cccii_via2 $x $track
}

proc cccii_wire {row role terminal channel net} {
    foreach instance $::cccii_row($row) {
        lassign $instance name cell x y flip
        if {$name ne $role} continue
        lassign [dict get $::cccii_cell($cell) $terminal] dx dy
        cccii_stub [expr {$flip ? $x - $dx : $x + $dx}] [expr {$y + $dy}] $channel $net
    }
}

# a row's guard ring, from the via column on its left side
proc cccii_ring {row channel net} {
    lassign [lindex $::cccii_row($row) 0] - cell x y
    cccii_stub [expr {$x + [lindex [dict get $::cccii_cell($cell) bbox] 0]}] $y $channel $net
}

# Strips of a multi-finger device alternate drain and source from the left, and
# each finger's gate contact gets a via2 onto the gate track.
proc cccii_fingers {cell x y drain source gate} {
    set params $::cccii_cell($cell)
    lassign [dict get $params D] dx dy
    lassign [dict get $params G] - gy
    set step [dict get $params strip]
    set nf [dict get $params nf]
    for {set k 0} {$k <= $nf} {incr k} {
        cccii_stub [expr {$x + $dx + $k * $step}] [expr {$y + $dy}] {*}[expr {$k % 2 ? $source : $drain}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + $dx + ($k + 0.5) * $step}]
        cccii_via2 $gx [cccii_track {*}$gate $gx]
    }
}

# multi-finger devices side by side from x, with the supply track tied at the row's left end
proc cccii_tail_row {x y channel cells drains supply gate} {
    cccii_via2 $x [cccii_track $channel $supply $x]
    foreach cell $cells drain $drains {
        lassign [dict get $::cccii_cell($cell) bbox] x1 y1
        set x [expr {$x - $x1}]
        cccii_place $cell $x [expr {$y - $y1}]
        cccii_fingers $cell $x [expr {$y - $y1}] [list $channel $drain] [list $channel $supply] [list ${channel}_gate $gate]
        set x [expr {$x - $x1}]
    }
    return $x
}

# metal2 trunk joining a net's tracks, with extra via2 points at ends
proc cccii_trunk {net x channels {ends {}}} {
    set ys $ends
    foreach channel $channels {
        lappend ys [cccii_track $channel $net $x]
    }
    foreach y $ys {
        cccii_via2 $x $y
    }
    rect m2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
}

proc draw_cccii {} {
    global cccii_cell cccii_channel cccii_span
    array unset cccii_span
    array unset cccii_channel
    set pitch 0.6

    cccii_device cccii_npair sg13_hv_nmos {w 0.5 l 1.15 nf 1 botc 0}
    cccii_dummy cccii_npair_dummy cccii_npair sg13_hv_nmos {w 0.5 l 1.15 nf 1 botc 0}
    cccii_device cccii_pload sg13_hv_pmos {w 0.75 l 1.5 nf 1 botc 0 viagate 10}
    cccii_dummy cccii_pload_dummy cccii_pload sg13_hv_pmos {w 0.75 l 1.5 nf 1 botc 0}
    cccii_device cccii_nload sg13_hv_nmos {w 0.75 l 1.5 nf 1 topc 0 viagate 10}
    cccii_dummy cccii_nload_dummy cccii_nload sg13_hv_nmos {w 0.75 l 1.5 nf 1 topc 0}
    cccii_device cccii_ppair sg13_hv_pmos {w 1.5 l 1 nf 1 topc 0}
    cccii_dummy cccii_ppair_dummy cccii_ppair sg13_hv_pmos {w 1.5 l 1 nf 1 topc 0}
    # tail strips carry metal2 only where the tracks cross them, to keep the
    # strip-to-strip coupling of sp, sn and ib low
    cccii_device cccii_pbias sg13_hv_pmos {w 20 l 1 nf 10 topc 0 viasrc 12 viadrn 12}
    cccii_device cccii_pbias_leg sg13_hv_pmos {w 20 l 1 nf 2 topc 0 viasrc 12 viadrn 12}
    cccii_device cccii_ptail sg13_hv_pmos {w 20 l 1 nf 8 topc 0 viasrc 12 viadrn 12}
    # 4 um gates leave no room between full gate pads, so the pads are cut to 20%
    # for the trunks that cross the n tail row
    cccii_device cccii_nbias sg13_hv_nmos {w 32 l 4 nf 2 topc 0 viasrc 21 viadrn 21 viagate 20}
    cccii_device cccii_ntail sg13_hv_nmos {w 32 l 4 nf 8 topc 0 viasrc 21 viadrn 21 viagate 20}
    foreach cell [array names cccii_cell] {
        lassign [dict get $cccii_cell($cell) bbox] x1 y1 x2 y2
        set width($cell) [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }

    file delete -force eista_cccii.mag
    load eista_cccii -silent

    # floor plan, bottom up (ring centre lines)
    set trunk {vss 0.5 vdd 1.1 sp 1.7 ib 2.3 y 2.9 x 3.5 zn 4.1 zp 4.7}
    set left 5.8
    set ptail_y 3.7
    set ptail_top [expr {$ptail_y + $height(cccii_pbias)}]
    # NW.b1 (1.8 um) plus two ring-to-well surrounds between the sp and vdd wells
    set ppair_y [expr {$ptail_top + 3.4}]
    set ppair_top [expr {$ppair_y + $height(cccii_ppair)}]
    set nload_y [expr {$ppair_top + 8 * $pitch}]
    set nload_top [expr {$nload_y + $height(cccii_nload)}]
    # NW.f1 (0.62 um) plus the ring-to-well surround
    set pload_y [expr {$nload_top + 1.64}]
    set pload_top [expr {$pload_y + $height(cccii_pload)}]
    set npair_y [expr {$pload_top + 9 * $pitch}]
    set npair_top [expr {$npair_y + $height(cccii_npair)}]
    set ntail_y [expr {$npair_top + 2 * $pitch}]
    set ntail_top [expr {$ntail_y + $height(cccii_nbias)}]
    # clear of the pads and of the nmos pair's gate stubs, with the sn and vss
    # trunks at link between a strip and its gate pad
    set ntail_left 15.25
    set top [expr {$ntail_top + 0.5}]

    set ptail_mid [expr {($ptail_y + $ptail_top) / 2}]
    lassign [dict get $cccii_cell(cccii_pbias) D] - strip
    lassign [dict get $cccii_cell(cccii_pbias) G] - gate
    set cccii_channel(ptail_gate) [dict create ib [expr {$ptail_mid + $gate}]]
    foreach net {vdd ib sp bn} k {-1.5 -0.5 0.5 1.5} {
        dict set cccii_channel(ptail) $net [expr {$ptail_mid + $strip + $k * $pitch}]
    }
    set cccii_channel(ef) [dict create x [expr {$ppair_y - 2 * $pitch}] y [expr {$ppair_y - $pitch}]]
    # the mirror nodes dpn and dnp get extra clearance to their neighbours
    foreach net {sp zp x dnp zn vss} k {1 2 3 4.5 6 7} {
        dict set cccii_channel(de) $net [expr {$ppair_top + $k * $pitch}]
    }
    foreach net {vdd zp dpn x vss zn sn} k {1 2 3.5 5 6 7 8} {
        dict set cccii_channel(bc) $net [expr {$pload_top + $k * $pitch}]
    }
    set cccii_channel(ab) [dict create x [expr {$npair_top + $pitch}] y [expr {$npair_top + 2 * $pitch}]]
    set ntail_mid [expr {($ntail_y + $ntail_top) / 2}]
    lassign [dict get $cccii_cell(cccii_nbias) D] - strip
    lassign [dict get $cccii_cell(cccii_nbias) G] - gate
    set cccii_channel(ntail_gate) [dict create bn [expr {$ntail_mid + $gate}]]
    foreach net {vss sn bn} k {-1 0 1} {
        dict set cccii_channel(ntail) $net [expr {$ntail_mid + $strip + $k * $pitch}]
    }

    # matched rows, centred on the load row
    set centre [expr {$left + 4 * $width(cccii_pload)}]
    cccii_row npair cccii_npair cccii_npair_dummy {dum y x z z x y dum} \
        [expr {$centre - 4 * $width(cccii_npair)}] $npair_y
    cccii_row pload cccii_pload cccii_pload_dummy {dum l3 l1 l2 l2 l1 l3 dum} $left $pload_y
    cccii_row nload cccii_nload cccii_nload_dummy {dum l2 l1 l3 dum} \
        [expr {$centre - 2.5 * $width(cccii_nload)}] $nload_y
    cccii_row ppair cccii_ppair cccii_ppair_dummy {dum y x z z x y dum} \
        [expr {$centre - 4 * $width(cccii_ppair)}] $ppair_y

    # nmos pair
    foreach role {y x z} drain {dpn x zn} gate {y x x} {
        cccii_wire npair $role D bc $drain
        cccii_wire npair $role S bc sn
        cccii_wire npair $role G ab $gate
    }
    cccii_ring npair bc vss

    # pmos load of the nmos pair
    foreach role {l1 l2 l3} {
        cccii_wire pload $role S bc vdd
        cccii_wire pload $role G bc dpn
    }
    cccii_wire pload l1 D bc dpn
    cccii_wire pload l2 D bc x
    cccii_ring pload bc vdd

    # nmos load of the pmos pair
    foreach role {l1 l2 l3} {
        cccii_wire nload $role S de vss
        cccii_wire nload $role G de dnp
    }
    cccii_wire nload l1 D de dnp
    cccii_wire nload l2 D de x
    cccii_ring nload de vss

    # y-side copy legs to the z outputs
    cccii_wire pload l3 D bc zp
    cccii_wire nload l3 D de zn

    # pmos pair, own well on sp
    foreach role {y x z} drain {dnp x zp} gate {y x x} {
        cccii_wire ppair $role D de $drain
        cccii_wire ppair $role S de sp
        cccii_wire ppair $role G ef $gate
    }
    cccii_ring ppair de sp

    # tail mirrors, tracks over the fingers
    set right [expr {[cccii_tail_row $left $ptail_y ptail {cccii_pbias cccii_pbias_leg cccii_ptail} {ib bn sp} vdd ib] + 1.1}]
    cccii_tail_row $ntail_left $ntail_y ntail {cccii_ntail cccii_nbias} {sn bn} vss bn

    # rails
    rect m3 0 0 $right 1.5
    rect m3 0 1.9 $right 3.4

    # trunks
    cccii_trunk vss [dict get $trunk vss] {de bc} {0.75}
    cccii_trunk vdd [dict get $trunk vdd] {ptail bc} {2.65}
    cccii_trunk sp [dict get $trunk sp] {ptail de}
    set link [expr {$left + 8 * $width(cccii_pload) - 0.7}]
    cccii_trunk sn $link {ntail bc}
    cccii_trunk vss [expr {$link - 0.6}] {ntail bc}
    cccii_trunk bn [expr {$right - 0.5}] {ptail ntail ntail_gate}

    # signal pads on the top edge
    set pins [dict create vdd [list metal3 0 1.9 $right 3.4] vss [list metal3 0 0 $right 1.5]]
    foreach net {ib y x zn zp} channels {{ptail_gate ptail} {ef ab} {ef de bc ab} {de bc} {de bc}} k {0 1 2 3 4} {
        set x [dict get $trunk $net]
        set jog [expr {$npair_top + (7 - $k) * $pitch}]
        set pad [expr {2.6 + 1.6 * $k}]
        cccii_trunk $net $x $channels [list $jog]
        rect m3 [expr {$x - 0.145}] [expr {$jog - 0.1}] [expr {$pad + 0.15}] [expr {$jog + 0.1}]
        rect m3 [expr {$pad - 0.15}] $jog [expr {$pad + 0.15}] $top
        set landing [list [expr {$pad - 0.6}] [expr {$top - 1.2}] [expr {$pad + 0.6}] $top]
        rect m3 {*}$landing
        dict set pins $net [list metal3 {*}$landing]
    }

    # tracks
    foreach key [array names cccii_span] {
        lassign $key channel net
        lassign $cccii_span($key) low high
        set y [dict get $cccii_channel($channel) $net]
        rect m3 [expr {$low - 0.145}] [expr {$y - 0.1}] [expr {$high + 0.145}] [expr {$y + 0.1}]
    }

    save eista_cccii

    set size [lmap value [list $right $top] {format %.3f $value}]
    foreach net [dict keys $::cccii_pins] {
        lassign [dict get $pins $net] layer
        set drawn [list $layer {*}[lmap value [lrange [dict get $pins $net] 1 end] {format %.3f $value}]]
        if {$drawn ne [dict get $::cccii_pins $net] || $size ne $::cccii_size} {
            error "eista_cccii: drawn $net $drawn and size $size disagree with cccii_pins and cccii_size"
        }
    }
}

# cells
device eista_cmim cap_cmim [list w $unit l $unit guard 0]
save eista_cmim
lassign [bbox eista_cmim] unit_x1 - unit_x2
set surround [expr {($unit_x2 - $unit_x1 - $unit) / 2}]

draw_cccii
cccii_device eista_hold sg13_hv_nmos {w 0.5 l 2 nf 1 botc 0}
lassign [bbox eista_cccii] cell_x1 cell_y1 cell_x2 cell_y2
set cell_width [expr {$cell_x2 - $cell_x1}]
set pad_top $cell_y2
dict for {pin pad} $cccii_pins {
  set pad_top [expr {max($pad_top, [lindex $pad 4])}]
}

# array grid: live columns and rows take a whole unit, the others a dummy strip
set grid [lmap line [split [string trim $units] \n] {string trim $line}]
set columns [llength [lindex $grid 0]]
foreach line $grid {
  if {[llength $line] != $columns} {
    error "units: row '$line' is not $columns wide"
  }
}
for {set column 0} {$column < $columns} {incr column} {
  set nets {}
  foreach line $grid {
    set net [dict get $plate_net [lindex $line $column]]
    if {$net ne "vss" && $net ni $nets} {
      lappend nets $net
    }
  }
  set column_nets($column) $nets
  lappend widths [expr {[llength $nets] ? $unit : $strip}]
}
foreach line $grid {
  set nets [lmap letter $line {dict get $plate_net $letter}]
  lappend heights [expr {[llength [lsearch -all -not -exact $nets vss]] ? $unit : $strip}]
}
set array_width [expr {[tcl::mathop::+ {*}$widths] + ($columns - 1) * $column_gap + 2 * $surround}]
set array_height [expr {[tcl::mathop::+ {*}$heights] + ([llength $grid] - 1) * $row_gap + 2 * $surround}]

# dummy strip cells
foreach height $heights {
  foreach width $widths {
    if {$width != $unit || $height != $unit} {
      set cell [string map {. p} eista_cmim_${width}x$height]
      if {![info exists cells($cell)]} {
        device $cell cap_cmim [list w $width l $height guard 0]
        save $cell
        set cells($cell) 1
      }
    }
  }
}

# floorplan
set center [expr {ceil(max($cell_width + $conveyor_gap / 2, $array_width / 2 + 2))}]
set core_right [expr {2 * $center}]
set origin1 [expr {$center - $conveyor_gap / 2 - $cell_width}]
set origin2 [expr {$center + $conveyor_gap / 2}]
set index 0
foreach net [lreverse $trunks] {
  set trunk_y($net) [expr {$pad_top - $cell_y1 + 4 + $trunk_width / 2 + $index * $trunk_pitch}]
  incr index
}
set array_bottom [expr {$trunk_y(vss) + $trunk_width / 2 + 3}]
set array_top [expr {$array_bottom + $array_height}]
set array_x1 [expr {$center - $array_width / 2}]
set array_x2 [expr {$center + $array_width / 2}]

# unit centres, columns from the left and rows from the top
set x [expr {$array_x1 + $surround}]
foreach width $widths {
  lappend column_x [expr {$x + $width / 2}]
  lappend gap_x [expr {$x + $width + $column_gap / 2}]
  set x [expr {$x + $width + $column_gap}]
}
set gap_x [lrange $gap_x 0 end-1]
set y [expr {$array_top - $surround}]
foreach height $heights {
  lappend row_y [expr {$y - $height / 2}]
  set y [expr {$y - $height - $row_gap}]
}

file delete -force eista_core.mag
load eista_core -silent

# conveyors, the second one mirrored
box [um $origin1] 0 [um $origin1] 0
getcell eista_cccii
box [um $origin2] 0 [um $origin2] 0
getcell eista_cccii
sideways

# Metal4 from y up to the net's trunk. One TopVia1 column, as pads 1.6 um apart can
# land on the same trunk.
proc riser {x y net} {
  global trunk_y taps
  rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$trunk_y($net) + 0.6}]
  square via4 $x $trunk_y($net) 0.5
  square metal5 $x $trunk_y($net) 0.85
  rect via5 [expr {$x - 0.35}] [expr {$trunk_y($net) - 0.8}] [expr {$x + 0.35}] [expr {$trunk_y($net) + 0.8}]
  lappend taps($net) $x
}

# power-down hold of node a between the conveyors, each terminal on Metal3 to its own riser
set hold_x $center
set hold_y [expr {$pad_top - $cell_y1 - 4 - [lindex [dict get $cccii_cell(eista_hold) bbox] 3]}]
cccii_place eista_hold $hold_x $hold_y
foreach {terminal net offset} {D a -3 S vss 3 G pd 0} {
  lassign [dict get $cccii_cell(eista_hold) $terminal] dx dy
  set x [expr {$hold_x + $dx}]
  set y [expr {$hold_y + $dy}]
  set riser_x [expr {$hold_x + $offset}]
  cccii_via2 $x $y
  # M2.d: the landing alone is below the minimum area
  rect m2 [expr {$x - 0.1}] [expr {$y - 0.7}] [expr {$x + 0.1}] [expr {$y + 0.145}]
  rect metal3 $x [expr {$y - 0.1}] $riser_x [expr {$y + 0.1}]
  square metal3 $riser_x $y 0.5
  square via3 $riser_x $y 0.4
  riser $riser_x $y $net
}

# pad risers on Metal4
foreach {conveyor pin net} $wiring {
  lassign [dict get $cccii_pins $pin] layer x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2 - $cell_x1}]
  if {[dict exists $rail_riser $pin]} {
    set x [expr {$x2 - [dict get $rail_riser $pin] - $cell_x1}]
  }
  set x [expr {$conveyor == 1 ? $origin1 + $x : $origin2 + $cell_width - $x}]
  set y [expr {($y1 + $y2) / 2 - $cell_y1}]
  if {[string match *3 $layer]} {
    square via3 $x $y 0.4
  }
  riser $x $y $net
}

# capacitor array, each cell drawn centred on its origin
set shield_half [expr {$shield_width / 2}]
set strip_columns {}
foreach line $grid y $row_y height $heights {
  set column 0
  foreach letter $line x $column_x width $widths {
    set net [dict get $plate_net $letter]
    set cell eista_cmim
    if {$width != $unit || $height != $unit} {
      set cell [string map {. p} eista_cmim_${width}x$height]
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    select clear

    if {$net ne "vss"} {
      # live unit, onto its net's line
      set line_x $x
      if {[llength $column_nets($column)] > 1} {
        set line_x [expr {$x + [dict get $track $net]}]
      }
      rect via6 [expr {$line_x - 0.95}] [expr {$y - 1.93}] [expr {$line_x + 0.95}] [expr {$y + 1.93}]
      set key $column,$net
      if {![info exists line_top($key)] || $line_top($key) < $y} {
        set line_top($key) $y
        set line_at($key) $line_x
      }
    } elseif {$width != $unit} {
      # dummy in a strip column, under its vss line
      square via6 $x $y 0.95
      if {$column ni $strip_columns} {
        lappend strip_columns $column
      }
    } elseif {$height != $unit} {
      # dummy strip in a live column, tied at both ends to the shields beside it
      foreach side {-1 1} {
        set end [expr {$x + $side * ($width / 2 - 1.65)}]
        set shield [expr {$x + $side * ($width + $column_gap) / 2}]
        square via6 $end $y 0.95
        rect metal7 [expr {$end - $side * 0.95}] [expr {$y - $shield_half}] $shield [expr {$y + $shield_half}]
      }
    } else {
      error "units: a whole dummy unit in row '$line' has no tie to vss"
    }
    incr column
  }
}

# bottom plates, tied along the vss trunk
rect metal5 $array_x1 [expr {$trunk_y(vss) - $trunk_width / 2}] $array_x2 $array_top
rect via5 [expr {$array_x1 + 1}] [expr {$trunk_y(vss) - 0.75}] [expr {$array_x2 - 1}] [expr {$trunk_y(vss) + 0.75}]
lappend taps(vss) $array_x1 $array_x2

# vss shields on TopMetal2 between the columns, each strip column's line joined to the
# shield beside it because the two would sit closer than TM2.b
set shield_top [expr {[lindex $row_y 0] + $shield_half}]
set shield_bottom [expr {$trunk_y(vss) - $trunk_width / 2}]
foreach x $gap_x {
  set shields($x) [list [expr {$x - $shield_half}] [expr {$x + $shield_half}]]
}
foreach column $strip_columns {
  set x [lindex $column_x $column]
  set left [expr {$x - $shield_half}]
  set right [expr {$x + $shield_half}]
  if {$column > 0} {
    set left [expr {[lindex $gap_x $column-1] - $shield_half}]
    unset shields([lindex $gap_x $column-1])
  }
  if {$column < $columns - 1} {
    set right [expr {[lindex $gap_x $column] + $shield_half}]
    unset shields([lindex $gap_x $column])
  }
  set shields($x) [list $left $right]
}
foreach x [array names shields] {
  lassign $shields($x) left right
  rect metal7 $left $shield_bottom $right $shield_top
  square via6 $x $trunk_y(vss) 0.95
  lappend taps(vss) $x
}

# top plate lines on TopMetal2, each over its own units from its trunk
foreach key [array names line_top] {
  set net [lindex [split $key ,] 1]
  set x $line_at($key)
  rect metal7 [expr {$x - $line_width / 2}] [expr {$trunk_y($net) - $trunk_width / 2}] \
    [expr {$x + $line_width / 2}] [expr {$line_top($key) + 2.5}]
  square via6 $x $trunk_y($net) 0.95
  lappend taps($net) $x
}

# trunks
foreach {net side} $pins {
  set pin_x($net) [expr {$side == "left" ? 1.5 : $core_right - 1.5}]
  lappend taps($net) $pin_x($net)
}
foreach net $trunks {
  set x1 [expr {[tcl::mathfunc::min {*}$taps($net)] - 1.5}]
  set x2 [expr {[tcl::mathfunc::max {*}$taps($net)] + 1.5}]
  rect metal6 $x1 [expr {$trunk_y($net) - $trunk_width / 2}] $x2 [expr {$trunk_y($net) + $trunk_width / 2}]
}

# pins
foreach {net side} $pins {
  port_square $net $pin_x($net) $trunk_y($net)
}

save eista_core
gds write eista_core.gds
quit -noprompt
