# gyrator core layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gyrator.tcl
# It writes build/gds/gyrator.gds, build/mag/*.mag and the extracted netlists in build/layout.
#
# Every device is an island of its own from the kit's generator, with its guard ring: a plain
# device's ring ties its bulk to a rail, a bulk-at-source PMOS's ring ties its own n-well to its
# source, and an isolated NMOS sits in a deep n-well whose ring goes to vdd. Each vdta stage is
# one row of islands with a wiring channel above it. Every pin rises on Metal4 into the channel
# and meets its net's Metal5 track there. Tracks of the nets that leave a row run left to a
# Metal4 spine, one line a net, where the ports are labelled.

if {[catch {set root [pwd]}]} { set root . }
set out_gds [file join $root build gds gyrator.gds]
set out_mag [file join $root build mag]
file mkdir [file dirname $out_gds] $out_mag

drc off
snap internal
cellname create gyrator
load gyrator
units microns

# grid and pitches, in um
set grid 0.005
set gap 1.2
set track_pitch 0.5
set track_width 0.24
set spine_pitch 0.6
set row_space 2.0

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

# place one device island with its lower left corner at x y and record its pins
# kind: n (ring to vss), p (ring to vdd or to the source), iso (n in a deep n-well)
proc island {inst kind w l nf nets x {slot ""}} {
  global pins island_top island_right row_y
  set w_finger [expr {double($w) / $nf}]
  set device [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
  # Draw both gate contacts with no via on them: with the bottom one left out the generator's pSD
  # falls short of a PMOS gate end (pSD.i), and its Metal2 pads on the gates break M2.b and M2.d.
  set options [list w $w_finger l $l nf $nf guard 1 full_metal 1 topc 1 botc 1 viagate 0]
  if {$nf > 1} { lappend options conn_gates 1 }

  # margin of the deep n-well box round the guarded device, and its ring outside the box
  set margin 0.0
  if {$kind eq "iso"} { set margin [expr {1.09 + 0.805}] }

  box values 0 0 0 0
  magic::gencell sg13g2::$device $inst {*}$options
  select cell $inst
  set cell [instance list celldef $inst]
  set cb [cellbox $cell]
  # centre the island in a slot of fixed width, for the common centroid of the quad
  if {$slot ne ""} {
    set x [expr {$x + ($slot - 2 * $margin - ([lindex $cb 2] - [lindex $cb 0])) / 2.0}]
  }
  set x0 [snapv [expr {$x + $margin}]]
  set y0 [snapv [expr {$row_y + $margin}]]
  select cell $inst
  box values ${x0}um ${y0}um ${x0}um ${y0}um
  select cell $inst
  move to ${x0}um ${y0}um
  select clear
  set dx [expr {$x0 - [lindex $cb 0]}]
  set dy [expr {$y0 - [lindex $cb 1]}]
  set top [expr {$y0 + [lindex $cb 3] - [lindex $cb 1]}]
  set right [expr {$x0 + [lindex $cb 2] - [lindex $cb 0]}]

  lassign $nets net_d net_g net_s net_b

  # source and drain columns alternate from the left, drain first
  if {$nf == 1} {
    set columns [list [labelpos $cell D] [labelpos $cell S]]
  } else {
    set first [labelpos $cell D0]
    set second [labelpos $cell S1]
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
      lappend columns [list [expr {[lindex $first 0] + $i * $pitch}] [lindex $first 1]]
    }
  }
  set i 0
  foreach column $columns {
    set net [expr {$i % 2 == 0 ? $net_d : $net_s}]
    lassign $column cx cy
    lappend pins($net) [list [expr {$cx + $dx}] [expr {$cy + $dy}] m2]

    # a short finger's Metal2 stripe is under the minimum area (M2.d), so it grows away from the gate
    if {$w_finger < 0.8} {
      set px [snapv [expr {$cx + $dx}]]
      set py [snapv [expr {$cy + $dy}]]
      set outward [expr {$i == 0 ? -1 : 1}]
      rect m2 [expr {$px - 0.1 + min(0, $outward) * 0.3}] [expr {$py - 0.2}] [expr {$px + 0.1 + max(0, $outward) * 0.3}] [expr {$py + 0.2}]
    }
    incr i
  }

  # gate contacts at both ends
  # A lone contact's Metal1 is under the minimum area (M1.d), so it grows to 0.45 um.
  set gate [labelpos $cell G]
  set gx1 [expr {[lindex $gate 0] + $dx}]
  if {$nf == 1} { set gx1 [expr {[lindex $columns 0 0] + $dx + ([lindex $columns 1 0] - [lindex $columns 0 0]) / 2.0}] } else { set gx1 [expr {[lindex $first 0] + $dx + $pitch / 2.0}] }
  set gy_top [expr {[lindex $gate 1] + $dy}]
  set gy_bottom [expr {[lindex $cb 1] + [lindex $cb 3] - [lindex $gate 1] + $dy}]
  if {$nf == 1} {
    foreach gy [list $gy_top $gy_bottom] {
      rect m1 [expr {$gx1 - 0.225}] [expr {$gy - 0.105}] [expr {$gx1 + 0.225}] [expr {$gy + 0.105}]
    }
  }
  lappend pins($net_g) [list $gx1 $gy_top m1]

  # guard ring, at its top left corner, the via pad overhanging outward
  set ring [labelpos $cell B]
  set inset [expr {[lindex $ring 1] - [lindex $cb 1]}]
  set rx [expr {$x0 + $inset - 0.07}]
  set ry [expr {$top - $inset}]
  lappend pins($net_b) [list $rx $ry m1]


  # deep n-well round an isolated device, its ring to vdd
  if {$kind eq "iso"} {
    set bx1 [expr {$x0 - 1.09}]
    set by1 [expr {$y0 - 1.09}]
    set bx2 [expr {$right + 1.09}]
    set by2 [expr {$top + 1.09}]
    box values ${bx1}um ${by1}um ${bx2}um ${by2}um
    sg13g2::hvdeep_nwell_draw
    set vx [expr {$bx1 + 0.5}]
    lappend pins(vdd) [list $vx $by2 m1]
    set top [expr {$by2 + 0.805}]
    set right [expr {$bx2 + 0.805}]
  }

  # name the net of an own well, so that its junction can be added to the extracted netlist
  if {$kind eq "iso" || ($kind eq "p" && $net_b ne "vdd")} {
    box values [snapv $rx]um [snapv $ry]um [snapv $rx]um [snapv $ry]um
    label well_$net_b c metal1
  }

  set island_top [expr {max($island_top, $top)}]
  set island_right $right
  return $right
}

# lay out one row of islands, then its channel; returns the channel's top
proc row {name devices} {
  global pins island_top island_right row_y gap spine_nets track_pitch track_width spine_x row_tracks
  array unset pins
  set island_top $row_y
  set x $::row_x0
  set previous n
  foreach device $devices {
    lassign $device inst kind w l nf nets slot

    # keep 1.9 um of p-well between two wells, which may be on different nets (NW.b1)
    if {$kind ne "n" && $previous ne "n"} { set x [expr {$x + 0.7}] }
    set previous $kind
    if {$slot ne ""} {
      island $inst $kind $w $l $nf $nets $x $slot
      set x [expr {$x + $slot + $gap}]
    } else {
      set x [expr {[island $inst $kind $w $l $nf $nets $x] + $gap}]
    }
  }

  # one track a net, the stage's own nets nearest the islands, the spine nets above them
  # Mirror and follower nodes go lowest: their drops are the shortest, and their capacitance sets
  # the excess phase of the stage.
  set nets {}
  foreach prefix {ta tb ba bb pu pd nu nd sa sb tac bbc op on} {
    foreach net [lsort [array names pins]] {
      if {[regexp "^${prefix}\[ab\]\[12\]\$" $net] && [lsearch $nets $net] < 0} {
        lappend nets $net
      }
    }
  }
  foreach net [lsort [array names pins]] {
    if {[lsearch $spine_nets $net] < 0 && [lsearch $nets $net] < 0} { lappend nets $net }
  }
  foreach net $spine_nets { if {[info exists pins($net)]} { lappend nets $net } }
  set y [snapv [expr {$island_top + 1.0}]]
  foreach net $nets {
    set xs {}
    foreach pin $pins($net) {
      lassign $pin px py layer
      set px [snapv $px]
      lappend xs $px
      vstack $px $py $layer m4
      rect m4 [expr {$px - 0.1}] [expr {$py - 0.4}] [expr {$px + 0.1}] [expr {$y + 0.15}]
      vstack $px $y m4 m5
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {[info exists spine_x($net)]} {
      set left $spine_x($net)
      vstack $left $y m4 m5
      lappend row_tracks($net) $y
    }
    rect m5 [expr {$left - 0.15}] [expr {$y - $track_width / 2}] [expr {$right + 0.15}] [expr {$y + $track_width / 2}]
    set y [snapv [expr {$y + $track_pitch}]]
  }
  puts "gyrator: row $name, [llength $devices] islands, [llength $nets] tracks, right edge $island_right um"
  set row_y [expr {$y + $::row_space}]
}

# spine nets: the ports of the core and the cascode biases that every row takes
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
set row_y 0.0

# one vdta stage: inputs p and n, output o, stage tag k, vdta tag v
proc stage {v k p n o} {
  set s "$v$k"
  set devices [list \
    [list ${s}_cpu n 0.5 0.45 1 [list pu$s en_n vss vss] {}] \
    [list ${s}_spu p 4 1 1 [list pu$s ib vdd vdd] {}] \
    [list ${s}_fpu p 4 0.5 1 [list vss $p pu$s pu$s] {}] \
    [list ${s}_fpd iso 2 0.5 1 [list vdd $p pd$s pd$s] {}] \
    [list ${s}_spd n 2 1 1 [list pd$s bn vss vss] {}] \
    [list ${s}_cpd p 0.5 0.45 1 [list pd$s en vdd vdd] {}] \
    [list ${s}_ta p 6 0.45 4 [list tac$s ta$s vdd vdd] {}] \
    [list ${s}_tac p 6 0.45 4 [list ta$s bpc tac$s vdd] {}] \
    [list ${s}_op p 7.5 0.45 5 [list op$s ta$s vdd vdd] {}] \
    [list ${s}_opc p 7.5 0.45 5 [list $o bpc op$s vdd] {}] \
    [list ${s}_tb p 6 0.45 4 [list tb$s tb$s vdd vdd] {}] \
    [list ${s}_dn0 n 4 0.5 1 [list vss vss vss vss] {}] \
    [list ${s}_an iso 4 0.5 1 [list ta$s pu$s sa$s sa$s] {}] \
    [list ${s}_bn iso 4 0.5 1 [list tb$s nu$s sb$s sb$s] {}] \
    [list ${s}_bp p 10 0.5 1 [list bb$s pd$s sb$s sb$s] 6.61] \
    [list ${s}_ap p 10 0.5 1 [list ba$s nd$s sa$s sa$s] 6.61] \
    [list ${s}_dp0 p 10 0.5 1 [list vdd vdd vdd vdd] {}] \
    [list ${s}_ba n 4 0.5 4 [list ba$s ba$s vss vss] {}] \
    [list ${s}_bb n 4 0.5 4 [list bbc$s bb$s vss vss] {}] \
    [list ${s}_bbc n 4 0.5 4 [list bb$s bnc bbc$s vss] {}] \
    [list ${s}_on n 5 0.5 5 [list on$s bb$s vss vss] {}] \
    [list ${s}_onc n 5 0.5 5 [list $o bnc on$s vss] {}] \
    [list ${s}_cnd p 0.5 0.45 1 [list nd$s en vdd vdd] {}] \
    [list ${s}_snd n 2 1 1 [list nd$s bn vss vss] {}] \
    [list ${s}_fnd iso 2 0.5 1 [list vdd $n nd$s nd$s] {}] \
    [list ${s}_fnu p 4 0.5 1 [list vss $n nu$s nu$s] {}] \
    [list ${s}_snu p 4 1 1 [list nu$s ib vdd vdd] {}] \
    [list ${s}_cnu n 0.5 0.45 1 [list nu$s en_n vss vss] {}] \
  ]
  row $s $devices
}

# vdta a senses a and returns current into it; vdta b senses b
stage a 1 vr c a
stage a 2 a vr c
stage b 1 c vr b
stage b 2 vr b c

# local bias mirror
row mirror [list \
  [list m_dp p 8 1 1 {ib ib vdd vdd} {}] \
  [list m_cp p 8 1 1 {bn ib vdd vdd} {}] \
  [list m_cn p 2 1 1 {bnc ib vdd vdd} {}] \
  [list m_sp1 p 2 0.45 1 {bpcm bpcm vdd vdd} {}] \
  [list m_sp2 p 2 0.45 1 {bpc bpc bpcm vdd} {}] \
  [list m_dn n 4 1 1 {bn bn vss vss} {}] \
  [list m_cpn n 1 1 1 {bpc bn vss vss} {}] \
  [list m_sn1 n 1.3 0.5 1 {bncm bncm vss vss} {}] \
  [list m_sn2 n 1.3 0.5 1 {bnc bnc bncm vss} {}] \
]

# spine lines with their port labels
foreach net $spine_nets {
  if {![info exists row_tracks($net)]} { error "spine net $net meets no row" }
  set x $spine_x($net)
  set ys $row_tracks($net)
  set y1 [tcl::mathfunc::min {*}$ys]
  set y2 [tcl::mathfunc::max {*}$ys]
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
