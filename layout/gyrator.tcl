# gyrator core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gyrator.tcl
# It writes build/gds/gyrator.gds, build/mag/*.mag and the extracted netlists in build/layout.
#
# Each vdta stage is a block of four rows with a short channel between each pair:
#   P   PMOS with bulk at vdd in one n-well, an n-tap rail on top
#   Wt  isolated NMOS (followers and quad), each in a deep n-well whose ring goes to vdd
#   Wb  bulk-at-source PMOS in wells of their own, and the NMOS sinks and clamps
#   N   NMOS with bulk at vss on the substrate, a p-tap rail below
# A channel holds one Metal3 track a net, as long as that net's pins in the stage, and every pin
# drops to it on Metal2. Only the ports and the bias lines run on to the Metal4 spine at the left.

if {[catch {set root [pwd]}]} { set root . }
set out_gds [file join $root build gds gyrator.gds]
set out_mag [file join $root build mag]
file mkdir [file dirname $out_gds] $out_mag

drc off
snap internal
cellname create gyrator
load gyrator
units microns

# grid, pitches and gaps, in um
set grid 0.005
set track_pitch 0.56
set track_width 0.24
set track_margin 0.7
set spine_pitch 0.6
set rail_height 0.5
set drop_space 0.41

proc snapv {v} { return [expr {round($v / $::grid) * $::grid}] }

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
  set x1 [snapv $x1]; set y1 [snapv $y1]; set x2 [snapv $x2]; set y2 [snapv $y2]
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# stack vias from one metal up to another at a point, pads long in y
# The centre is snapped first, so that every width is an exact multiple of the grid.
proc vstack {x y from to} {
  set x [snapv $x]; set y [snapv $y]
  set levels {m1 m2 m3 m4 m5}
  set vias {via1 via2 via3 via4}
  set i [lsearch $levels $from]
  set j [lsearch $levels $to]
  for {set k $i} {$k <= $j} {incr k} {
    set layer [lindex $levels $k]
    if {$k == $i} {
      if {$layer eq "m1"} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}] }
    } elseif {$k < $j} {
      rect $layer [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
  }
  for {set k $i} {$k < $j} {incr k} {
    rect [lindex $vias $k] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
}

# read a label of a generated cell, in the cell's own um
proc labelpos {cell name} {
  load $cell
  box values -999um -999um -999um -999um
  findlabel $name
  set b [box values]
  load gyrator
  if {[lindex $b 0] <= -998} { error "no label $name in $cell" }
  return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc cellbox {cell} {
  load $cell
  select top cell
  set b [box values]
  select clear
  load gyrator
  return $b
}

# margins round a generated cell: deep n-well box, its ring outside the box
set generated 0
set well_nets {}
set iso_margin 1.09
set iso_ring 0.805

# outer size of a device, for the placement
proc devsize {inst kind w l nf} {
  global geometry iso_margin iso_ring
  set w_finger [expr {double($w) / $nf}]
  set device [expr {$kind in {p pw} ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
  set guard [expr {$kind in {pw nr iso} ? 1 : 0}]
  # Both gate contacts and no via on them: with the bottom one left out the generator's pSD falls
  # short of a PMOS gate end (pSD.i).
  set options [list w $w_finger l $l nf $nf guard $guard full_metal 1 topc 1 botc 1 viagate 0]
  if {$nf > 1} { lappend options conn_gates 1 }
  # Generate each device at a spot of its own: Magic places no cell on an exact copy of itself.
  incr ::generated
  box values [expr {-1000 - 40 * $::generated}]um -1000um [expr {-1000 - 40 * $::generated}]um -1000um
  magic::gencell sg13g2::$device $inst {*}$options
  set cell [instance list celldef $inst]
  set cb [cellbox $cell]
  set margin 0.0
  if {$kind eq "iso"} { set margin [expr {$iso_margin + $iso_ring}] }
  set geometry($inst) [list $cell $cb $margin]
  return [list [expr {[lindex $cb 2] - [lindex $cb 0] + 2 * $margin}] [expr {[lindex $cb 3] - [lindex $cb 1] + 2 * $margin}]]
}

# record a pin of net toward the channel above (up) or below (down)
proc pin {net direction x y layer} {
  global pins row_up row_down rail_pins
  if {$direction eq "r"} {
    lappend rail_pins [list $x $y $layer]
    return
  }
  set channel [expr {$direction eq "u" ? $row_up : $row_down}]
  if {$channel eq ""} { error "pin of $net points $direction, where the row has no channel" }
  lappend pins($channel,$net) [list $x $y $layer [expr {$direction eq "u" ? "below" : "above"}]]
}

# place a generated device with its outer lower left corner at x y and record its pins
# kind: p or n, plain device in a shared well or on the substrate
#       pw, PMOS with its guard ring in a well of its own
#       nr, NMOS with its guard ring to vss
#       iso, NMOS with its guard ring in a deep n-well whose ring goes to vdd
# columns: net of each source or drain column, left to right; routes: net direction pairs, with
# direction u (channel above), d (channel below), ud (both) or r (the row's rail)
proc place {inst kind w l nf x y columns gate ring routes} {
  global geometry iso_margin
  lassign $geometry($inst) cell cb margin
  set w_finger [expr {double($w) / $nf}]
  set x0 [snapv [expr {$x + $margin}]]
  set y0 [snapv [expr {$y + $margin}]]
  select cell $inst
  box values ${x0}um ${y0}um ${x0}um ${y0}um
  select cell $inst
  move to ${x0}um ${y0}um
  select clear
  set dx [expr {$x0 - [lindex $cb 0]}]
  set dy [expr {$y0 - [lindex $cb 1]}]
  set top [expr {$y0 + [lindex $cb 3] - [lindex $cb 1]}]
  set right [expr {$x0 + [lindex $cb 2] - [lindex $cb 0]}]
  array set route $routes

  # source and drain columns
  if {$nf == 1} {
    set positions [list [labelpos $cell D] [labelpos $cell S]]
  } else {
    set first [labelpos $cell D0]
    set second [labelpos $cell S1]
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set positions {}
    for {set i 0} {$i <= $nf} {incr i} {
      lappend positions [list [expr {[lindex $first 0] + $i * $pitch}] [lindex $first 1]]
    }
  }
  if {[llength $columns] != [llength $positions]} { error "$inst: [llength $columns] nets for [llength $positions] columns" }
  foreach net $columns position $positions {
    lassign $position cx cy
    if {![info exists route($net)]} { error "$inst: no route for column net $net" }
    foreach direction [split [string map {ud "u d"} $route($net)]] {
      pin $net $direction [expr {$cx + $dx}] [expr {$cy + $dy}] m2
    }
  }

  # gate contacts at both ends, the pin between the first two columns
  # A lone contact's Metal1 is under the minimum area (M1.d), so it grows to 0.45 um.
  set gate_label [labelpos $cell G]
  set gx [expr {([lindex $positions 0 0] + [lindex $positions 1 0]) / 2.0 + $dx}]
  set gy_top [expr {[lindex $gate_label 1] + $dy}]
  set gy_bottom [expr {[lindex $cb 1] + [lindex $cb 3] - [lindex $gate_label 1] + $dy}]
  if {$nf == 1} {
    foreach gy [list $gy_top $gy_bottom] {
      rect m1 [expr {$gx - 0.225}] [expr {$gy - 0.105}] [expr {$gx + 0.225}] [expr {$gy + 0.105}]
    }
  }
  if {![info exists route($gate)]} { error "$inst: no route for gate net $gate" }
  foreach direction [split [string map {ud "u d"} $route($gate)]] {
    pin $gate $direction $gx [expr {$direction eq "u" ? $gy_top : $gy_bottom}] m1
  }

  # guard ring, at its left end
  if {$ring ne ""} {
    set ring_label [labelpos $cell B]
    set inset [expr {[lindex $ring_label 1] - [lindex $cb 1]}]
    set rx [expr {$x0 + $inset - 0.07}]
    foreach direction [split [string map {ud "u d"} $route($ring)]] {
      pin $ring $direction $rx [expr {$direction eq "u" ? $top - $inset : $y0 + $inset}] m1
    }
    # name the net of an own well, so that its junction can be added to the extracted netlist
    if {$kind in {pw iso}} {
      # The text sits on a pad of the top cell, or Magic moves it off the ring onto space.
      set ly [snapv [expr {$top - $inset}]]
      rect m1 [expr {$rx - 0.15}] [expr {$ly - 0.105}] [expr {$rx + 0.15}] [expr {$ly + 0.105}]
      box values [snapv $rx]um ${ly}um [snapv $rx]um ${ly}um
      label well_$ring c metal1
      lappend ::well_nets $ring
    }
  }

  # deep n-well round an isolated device, its ring to vdd
  if {$kind eq "iso"} {
    set bx1 [expr {$x0 - $iso_margin}]
    set by1 [expr {$y0 - $iso_margin}]
    set bx2 [expr {$right + $iso_margin}]
    set by2 [expr {$top + $iso_margin}]
    box values ${bx1}um ${by1}um ${bx2}um ${by2}um
    sg13g2::hvdeep_nwell_draw
    foreach direction [split [string map {ud "u d"} $route(vdd)]] {
      pin vdd $direction [expr {$bx1 + 0.5}] [expr {$direction eq "u" ? $by2 + 0.03 : $by1 - 0.03}] m1
    }
  }
}

# lay out one row: devices left to right from row_x0 with the given gaps, aligned on y
# align: bottom (lower edge on y), top (upper edge on y) or centre; returns the row's y extent
proc row {devices y align} {
  global row_x0 row_right
  set sizes {}
  set height 0.0
  foreach device $devices {
    lassign $device inst kind w l nf
    set size [devsize $inst $kind $w $l $nf]
    lappend sizes $size
    set height [expr {max($height, [lindex $size 1])}]
  }
  set x $row_x0
  foreach device $devices size $sizes {
    lassign $device inst kind w l nf columns gate ring routes gap
    lassign $size width tall
    switch $align {
      bottom { set yd $y }
      top { set yd [expr {$y - $tall}] }
      centre { set yd [expr {$y + ($height - $tall) / 2.0}] }
    }
    place $inst $kind $w $l $nf $x $yd $columns $gate $ring $routes
    set x [expr {$x + $width + $gap}]
  }
  set row_right [expr {max($row_right, $x)}]
  switch $align {
    bottom { return [list $y [expr {$y + $height}]] }
    top { return [list [expr {$y - $height}] $y] }
    centre { return [list $y [expr {$y + $height}]] }
  }
}

# the nets that a row sends to the channel above and below
proc row_nets {devices} {
  set up {}
  set down {}
  foreach device $devices {
    foreach {net direction} [lindex $device 8] {
      if {[string match *u* $direction] && $net ni $up} { lappend up $net }
      if {[string match *d* $direction] && $net ni $down} { lappend down $net }
    }
  }
  return [list $up $down]
}

# order the tracks of a channel from the bottom up
# A pin from the row above drops to its track, a pin from below rises to its own, so where two
# such drops of different nets share an x, the net from above must take the higher track. The
# preferred order is kept wherever that allows.
proc track_order {channel nets} {
  global pins drop_space
  set below_of {}
  foreach a $nets {
    set must_below($a) {}
  }
  foreach a $nets {
    foreach b $nets {
      if {$a eq $b} continue
      foreach pa $pins($channel,$a) {
        foreach pb $pins($channel,$b) {
          if {abs([lindex $pa 0] - [lindex $pb 0]) >= $drop_space} continue
          if {[lindex $pa 3] eq [lindex $pb 3]} {
            error "channel $channel: drops of $a and $b from the same side at x [lindex $pa 0] and [lindex $pb 0]"
          }
          # pa from above, pb from below: b lies under a
          if {[lindex $pa 3] eq "above" && $b ni $must_below($a)} { lappend must_below($a) $b }
        }
      }
    }
  }
  set order {}
  set left $nets
  while {[llength $left] > 0} {
    set picked ""
    foreach net $left {
      set ready 1
      foreach other $must_below($net) {
        if {$other ni $order} { set ready 0; break }
      }
      if {$ready} { set picked $net; break }
    }
    if {$picked eq ""} { error "channel $channel: the drops of $left cross whatever the track order" }
    lappend order $picked
    set left [lsearch -all -inline -not -exact $left $picked]
  }
  return $order
}

# draw a channel whose lowest track lies track_margin above y; returns the channel's top
proc channel {name y nets} {
  global pins track_pitch track_width track_margin spine_x spine_y
  foreach net $nets {
    if {![info exists pins($name,$net)]} { set pins($name,$net) {} }
  }
  set order [track_order $name $nets]
  set ty [snapv [expr {$y + $track_margin}]]
  foreach net $order {
    set xs {}
    foreach pin [lsort -real -index 0 $pins($name,$net)] {
      lassign $pin px py layer side
      set px [snapv $px]
      if {$layer eq "m1"} { vstack $px $py m1 m2 }
      rect m2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $ty) + 0.15}]
      # join a drop to its neighbour of the same net where the two are closer than the via space
      if {[llength $xs] > 0 && $px - [lindex $xs end] < $::drop_space} {
        rect m2 [lindex $xs end] [expr {$ty - 0.15}] $px [expr {$ty + 0.15}]
      } else {
        vstack $px $ty m2 m3
      }
      lappend xs $px
    }
    if {[llength $xs] == 0} { error "channel $name: net $net has no pin" }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {[info exists spine_x($net)]} {
      set left $spine_x($net)
      vstack $left $ty m3 m4
      lappend spine_y($net) $ty
    } elseif {[llength $xs] < 2} {
      error "channel $name: net $net has a single pin"
    }
    rect m3 [expr {$left - 0.15}] [expr {$ty - $track_width / 2}] [expr {$right + 0.15}] [expr {$ty + $track_width / 2}]

    # name a stage's own net on its track, unless its well's text already names it
    if {![info exists spine_x($net)] && $net ni $::well_nets} {
      box values [snapv $right]um ${ty}um [snapv $right]um ${ty}um
      label $net c metal3
    }
    set ty [snapv [expr {$ty + $track_pitch}]]
  }
  puts "gyrator: channel $name, [llength $order] tracks: $order"
  return [expr {$ty - $track_pitch + $track_margin}]
}

# tap rail along a row: contacts on a Metal1 line, the rail's net on the spine
proc rail {kind net x1 y} {
  global rail_pins rail_height row_right spine_x spine_y
  set x2 [expr {$row_right - 1.0}]
  if {$kind eq "n"} { set contact hvnsc; set implant hvnsd } else { set contact hvpsc; set implant hvpsd }
  rect $implant [expr {$x1 - 0.155}] [expr {$y - 0.155}] [expr {$x2 + 0.155}] [expr {$y + 0.155}]
  rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
  rect m1 [expr {$spine_x($net) - 0.15}] [expr {$y - $rail_height / 2}] $x2 [expr {$y + $rail_height / 2}]
  vstack $spine_x($net) $y m1 m4
  lappend spine_y($net) $y
  foreach pin $rail_pins {
    lassign $pin px py layer
    set px [snapv $px]
    rect m2 [expr {$px - 0.1}] [expr {min($py, $y) - 0.15}] [expr {$px + 0.1}] [expr {max($py, $y) + 0.15}]
    vstack $px $y m1 m2
  }
  set rail_pins {}
}

# spine nets: the ports of the core and the cascode biases that every stage takes
# Their order puts a quiet net on each side of a, b and c, so that the ladder nodes couple to
# ground and not to each other.
set ports {vdd vss a b c vr ib en en_n bn}
set spine_nets {a vss c vr b vdd ib bn bnc bpc en en_n}
set i 0
foreach net $spine_nets {
  set spine_x($net) [expr {0.5 + $i * $spine_pitch}]
  incr i
}
set row_x0 [expr {0.5 + [llength $spine_nets] * $spine_pitch + 1.5}]
set row_right 0.0
set rail_pins {}
set y 0.0

# one vdta stage: inputs p and n, output o, stage tag s
proc stage {s p n o} {
  global y row_up row_down row_x0 rail_height

  set nrow [list \
    [list ${s}_ba n 4 1 4 [list vss ba$s vss ba$s vss] ba$s {} [list vss r ba$s u] 0.6] \
    [list ${s}_bo n 9 1 9 [list vss bbc$s vss on$s vss bbc$s vss on$s vss on$s] bb$s {} [list vss r bbc$s u on$s u bb$s u] 0.6] \
    [list ${s}_bbc n 2 0.5 2 [list bbc$s bb$s bbc$s] bnc {} [list bbc$s u bb$s u bnc u] 0.6] \
    [list ${s}_onc n 5 0.5 5 [list on$s $o on$s $o on$s $o] bnc {} [list on$s u $o u bnc u] 0.6] \
  ]
  set wb [list \
    [list ${s}_cpu nr 0.5 0.45 1 [list pu$s vss] en_n vss [list pu$s u vss d en_n d] 1.2] \
    [list ${s}_spd nr 2.3 2 1 [list pd$s vss] bn vss [list pd$s u vss d bn d] 1.6] \
    [list ${s}_fpu pw 4 0.5 1 [list vss pu$s] $p pu$s [list vss d pu$s u $p u] 1.9] \
    [list ${s}_ap1 pw 5 0.5 1 [list ba$s sa$s] nd$s sa$s [list ba$s d sa$s u nd$s u] 1.9] \
    [list ${s}_bp pw 10 0.5 2 [list bb$s sb$s bb$s] pd$s sb$s [list bb$s d sb$s u pd$s u] 1.9] \
    [list ${s}_ap2 pw 5 0.5 1 [list ba$s sa$s] nd$s sa$s [list ba$s d sa$s u nd$s u] 1.9] \
    [list ${s}_fnu pw 4 0.5 1 [list vss nu$s] $n nu$s [list vss d nu$s u $n u] 1.2] \
    [list ${s}_snd nr 2.3 2 1 [list nd$s vss] bn vss [list nd$s u vss d bn d] 1.2] \
    [list ${s}_cnu nr 0.5 0.45 1 [list nu$s vss] en_n vss [list nu$s u vss d en_n d] 1.2] \
  ]
  set wt [list \
    [list ${s}_fpd iso 2 0.5 1 [list vdd pd$s] $p pd$s [list vdd u pd$s ud $p d] 1.5] \
    [list ${s}_an1 iso 2 0.5 1 [list ta$s sa$s] pu$s sa$s [list ta$s u sa$s d pu$s ud vdd u] 1.5] \
    [list ${s}_bn iso 4 0.5 2 [list tb$s sb$s tb$s] nu$s sb$s [list tb$s u sb$s d nu$s ud vdd u] 1.5] \
    [list ${s}_an2 iso 2 0.5 1 [list ta$s sa$s] pu$s sa$s [list ta$s u sa$s d pu$s ud vdd u] 1.5] \
    [list ${s}_fnd iso 2 0.5 1 [list vdd nd$s] $n nd$s [list vdd u nd$s ud $n d] 1.5] \
  ]
  set prow [list \
    [list ${s}_spu p 4 2 1 [list pu$s vdd] ib {} [list pu$s d ib d vdd r] 0] \
    [list ${s}_cpd p 0.5 0.45 1 [list pd$s vdd] en {} [list pd$s d en d vdd r] 0] \
    [list ${s}_to p 9 0.6 9 [list vdd tac$s vdd op$s vdd tac$s vdd op$s vdd op$s] ta$s {} [list vdd r tac$s d op$s d ta$s d] 0] \
    [list ${s}_tac p 3 0.45 2 [list tac$s ta$s tac$s] bpc {} [list tac$s d ta$s d bpc d] 0] \
    [list ${s}_opc p 7.5 0.45 5 [list op$s $o op$s $o op$s $o] bpc {} [list op$s d $o d bpc d] 0] \
    [list ${s}_tb p 4 0.6 4 [list vdd tb$s vdd tb$s vdd] tb$s {} [list vdd r tb$s d] 0] \
    [list ${s}_cnd p 0.5 0.45 1 [list nd$s vdd] en {} [list nd$s d en d vdd r] 0] \
    [list ${s}_snu p 4 2 1 [list nu$s vdd] ib {} [list nu$s d ib d vdd r] 0] \
  ]

  # N row over its p-tap rail
  set row_up ch2$s; set row_down ""
  set rail_y [expr {$y + 0.6}]
  lassign [row $nrow [expr {$rail_y + 0.7}] bottom] bottom top
  rail p vss [expr {$row_x0 - 0.3}] $rail_y

  # Wb over the channel
  lassign [row_nets $wb] mid_up wb_down
  lassign [row_nets $nrow] n_up
  set nets2 [lsort -unique [concat $wb_down $n_up]]
  set ch2_height [expr {2 * $::track_margin + ([llength $nets2] - 1) * $::track_pitch}]
  set row_up mid$s; set row_down ch2$s
  lassign [row $wb [expr {$top + $ch2_height}] centre] wb_bottom wb_top
  channel ch2$s $top $nets2

  # Wt over the middle channel
  lassign [row_nets $wt] ch1_from_wt wt_down
  set nets_mid [lsort -unique [concat $mid_up $wt_down]]
  set mid_height [expr {2 * $::track_margin + ([llength $nets_mid] - 1) * $::track_pitch}]
  set row_up ch1$s; set row_down mid$s
  lassign [row $wt [expr {$wb_top + $mid_height}] centre] wt_bottom wt_top
  channel mid$s $wb_top $nets_mid

  # P row under its n-tap rail
  lassign [row_nets $prow] p_up p_down
  set nets1 [lsort -unique [concat $ch1_from_wt $p_down]]
  set ch1_height [expr {2 * $::track_margin + ([llength $nets1] - 1) * $::track_pitch}]
  set row_up ""; set row_down ch1$s
  lassign [row $prow [expr {$wt_top + $ch1_height}] bottom] p_bottom p_top
  channel ch1$s $wt_top $nets1
  set rail_y [expr {$p_top + 0.7}]
  rail n vdd [expr {$row_x0 - 0.3}] $rail_y
  rect nwell [expr {$row_x0 - 0.3 - 0.155 - 0.62}] [expr {$p_bottom}] [expr {$::row_right}] [expr {$rail_y + 0.155 + 0.62}]

  puts "gyrator: stage $s from y $y to [expr {$rail_y + 0.5}] um"
  set y [expr {$rail_y + 0.155 + 0.62 + 1.5}]
}

# vdta a senses a and returns current into it; vdta b senses b
stage a1 vr c a
stage a2 a vr c
stage b1 c vr b
stage b2 vr b c

# local bias mirror: PMOS row over a channel over an NMOS row
set nrow [list \
  [list m_dn n 4 2 1 {bn vss} bn {} {bn u vss r} 0.6] \
  [list m_cpn n 1 2 1 {bpc vss} bn {} {bpc u vss r bn u} 0.6] \
  [list m_sn1 n 1.3 0.5 1 {bncm vss} bncm {} {bncm u vss r} 0.6] \
  [list m_sn2 n 1.3 0.5 1 {bnc bncm} bnc {} {bnc u bncm u} 0.6] \
]
set prow [list \
  [list m_dp p 8 2 1 {ib vdd} ib {} {ib d vdd r} 0] \
  [list m_cp p 8 2 1 {bn vdd} ib {} {bn d ib d vdd r} 0] \
  [list m_cn p 2 2 1 {bnc vdd} ib {} {bnc d ib d vdd r} 0] \
  [list m_sp1 p 2 0.45 1 {bpcm vdd} bpcm {} {bpcm d vdd r} 0] \
  [list m_sp2 p 2 0.45 1 {bpc bpcm} bpc {} {bpc d bpcm d} 0] \
]
set row_up chm; set row_down ""
set rail_y [expr {$y + 0.6}]
lassign [row $nrow [expr {$rail_y + 0.7}] bottom] bottom top
rail p vss [expr {$row_x0 - 0.3}] $rail_y
set nets {ib bn bnc bpc bpcm bncm}
set height [expr {2 * $track_margin + ([llength $nets] - 1) * $track_pitch}]
set row_up ""; set row_down chm
lassign [row $prow [expr {$top + $height}] bottom] p_bottom p_top
channel chm $top $nets
set rail_y [expr {$p_top + 0.7}]
rail n vdd [expr {$row_x0 - 0.3}] $rail_y
rect nwell [expr {$row_x0 - 0.3 - 0.155 - 0.62}] $p_bottom $row_right [expr {$rail_y + 0.155 + 0.62}]

# spine lines with their port labels
foreach net $spine_nets {
  if {![info exists spine_y($net)]} { error "spine net $net meets no row" }
  set x $spine_x($net)
  set y1 [tcl::mathfunc::min {*}$spine_y($net)]
  set y2 [tcl::mathfunc::max {*}$spine_y($net)]
  if {$y2 - $y1 < 1.0} { set y2 [expr {$y1 + 1.0}] }
  rect m4 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
  if {[lsearch $ports $net] >= 0} {
    box values [expr {$x - 0.1}]um [expr {$y2 - 0.15}]um [expr {$x + 0.1}]um [expr {$y2 + 0.15}]um
    label $net c metal4
    port make
  }
}

select top cell
puts "gyrator: size [box width] x [box height] um"
cd $out_mag
save gyrator
writeall force
gds write $out_gds
puts "gyrator: wrote $out_gds"

# extract a flat copy, devices only for LVS and with capacitance for simulation
# Keep Magic's default extract options: with "extract no all" the coupling adjustment is off, and
# the capacitances came out 100 to 200 times too large (about 0.2 pF between the gate and the
# well of a single 8u/1u PMOS).
set out_net [file join $root build layout]
file mkdir $out_net
load gyrator
select top cell
flatten gyrator_flat
load gyrator_flat
extract path $out_net
extract all
ext2spice lvs
ext2spice -p $out_net -o [file join $out_net gyrator_lvs.spice]
# leave out couplings under 0.1 fF: about 4 fF of the 2.8 pF, and half the elements
ext2spice cthresh 0.1
ext2spice -p $out_net -o [file join $out_net gyrator_pex.spice]
puts "gyrator: wrote $out_net/gyrator_lvs.spice and gyrator_pex.spice"
quit -noprompt
