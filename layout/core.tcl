# DEVICE SIZES
# One line a device, in um. Each input device is drawn as one multi-finger device with a
# dummy beside each end, so its fingers column counts the real fingers of that side.
set sizes {
  XMP    nfet_01v8_lvt  3     0.5   2
  XMN    nfet_01v8_lvt  3     0.5   2
  XMT1   nfet_01v8      0.5   0.5   1
  XMT2   nfet_01v8      0.42  0.5   1
  XMTS   nfet_01v8      2     0.15  1
  XMRP   pfet_01v8      0.5   0.15  1
  XMRN   pfet_01v8      0.5   0.15  1
  XMRT   pfet_01v8      0.42  0.15  1
  XMLIM  nfet_01v8      0.42  0.15  1
  XMLI   nfet_01v8      0.42  0.15  1
  XMLIP  pfet_01v8      0.42  0.15  1
  XMSPN  nfet_01v8      0.5   0.15  1
  XMSPP  pfet_01v8      0.5   0.15  1
  XMSNN  nfet_01v8      0.5   0.15  1
  XMSNP  pfet_01v8      0.5   0.15  1
  XMCP   nfet_01v8      2     2     1
  XMCN   nfet_01v8      2     2     1
  XMLT   pfet_01v8      2     0.15  1
  XMPP   pfet_01v8      2     0.15  1
  XMPN   pfet_01v8      2     0.15  1
  XMNP   nfet_01v8      1     0.15  1
  XMNN   nfet_01v8      1     0.15  1
  XMDP   nfet_01v8      0.6   0.15  1
  XMDN   nfet_01v8      0.6   0.15  1
  XMSELP nfet_01v8      4     0.15  1
  XMGNDP nfet_01v8      4     0.15  1
  XMSELN nfet_01v8      4     0.15  1
  XMGNDN nfet_01v8      4     0.15  1
  XCP    cap_mim_m3_1   15    15    1
  XCN    cap_mim_m3_1   15    15    1
}

set size [dict create]
foreach {name model w l fingers} $sizes { dict set size $name [list $model $w $l $fingers] }

# COMPARATOR FLOORPLAN
# Rows from the top. A group entry {group NET devices} puts devices of one kind in one guard
# ring on NET. A device is {name strips gate}: the nets of its diffusion strips from left to
# right (repeated across the fingers) and its gate net. The pair entry draws both input devices in
# their own p-wells inside one deep n-well, and a space entry keeps room for risers. The last
# item of a row names the device on the symmetry axis, and "flipped" turns the gates down.
# The reset devices XMRP and XMRN stand in the tail row, so CLKC has one track beside the other
# CLKC gates and no riser across the pair row (that riser and a second 19 um track were 4.7 fF).
# XMLI stands outside them, so they mirror about the axis like DIP and DIN.
set comparator_rows {
  {
    {group VSS {XMNP {VSS OP} ON}  {XMDP {OP VSS} DIP}}
    {group VDD {XMPP {OP LT} ON}   {XMLT {LT VDD} CLKCB} {XMPN {LT ON} OP}}
    {group VSS {XMDN {VSS ON} DIN} {XMNN {ON VSS} OP}}
    {XMLT flipped}
  }
  {
    {group VSS {XMCP {VSS VSS} CAPP} {XMSPN {CAPP DIP} LP}}
    {group VDD {XMSPP {CAPP DIP} LPB}}
    {pair  {XMP {TAIL DIP} GP BP} {XMN {TAIL DIN} GN BN}}
    {group VDD {XMSNP {DIN CAPN} LPB}}
    {group VSS {XMSNN {DIN CAPN} LP} {XMCN {VSS VSS} CAPN}}
    pair
  }
  {
    {group VSS {XMLI {LPB VSS} LP}}
    {group VDD {XMRP {DIP VDD} CLKC} {XMLIP {VDD LPB} LP}}
    {group VSS {XMTS {VSS FTAIL} LPB} {XMT2 {FTAIL TAIL} CLKC}}
    {space 0.6}
    {group VSS {XMT1 {VSS TAIL} CLKC} {XMLIM {TAIL TPRE} VDD}}
    {group VDD {XMRT {TPRE VDD} CLKC} {XMRN {VDD DIN} CLKC}}
    {space flipped}
  }
}

# Metal3 tracks of each channel, from the top. Nets that share a line never overlap (checked).
# Channel k lies above row k: its upper lines serve row k-1 and its lower lines row k. A net on
# the lowest upper line (TAIL) serves both rows. The latch and first-stage outputs take the
# lines nearest their devices, so their stubs are the shortest.
set comparator_channels {
  { {} {{VDD} {VSS} {LT} {OP} {ON}} }
  { {{ON OP} {DIP DIN} {CLKCB}}
    {{CAPP CAPN} {LP} {LPB} {GP GN}} }
  { {{DIP DIN} {CAPP CAPN} {BP BN} {VDD} {TAIL}}
    {{FTAIL TPRE} {LPB} {VSS}} }
  { {{CLKC} {LPB} {LP VDD}} {} }
}

# Metal4 risers join the tracks of a net in several channels: {net device offset}. The latch
# nets cross on their risers, OP right of the axis and ON left of it. LP and LPB rise beyond the
# end of the DIP tracks, since a riser across them loaded DIP alone and moved the trip by 2 mV.
set comparator_risers {
  {OP    {} 0.7}   {ON   {} -0.7}
  {DIP   XMDP 0}   {DIN  XMDN 0}
  {CAPP  XMSPN 0}  {CAPN XMSNN 0}
  {LPB   XMCP -0.9}
  {LP    XMCP 0.9}
  {VDD   XMCN 0}
  {VSS   XMCP 0}
}

set comparator_ports {VDD VSS GP GN BP BN CLKC CLKCB LP OP ON}

# SIDE SELECT FLOORPLAN
set side_select_rows {
  {
    {group VSS {XMSELP {VTRIM BP} SELP} {XMGNDP {BP VRETURN} GNDP}}
    {group VSS {XMGNDN {VRETURN BN} GNDN} {XMSELN {BN VTRIM} SELN}}
    {}
  }
}
set side_select_channels {
  { {} {{SELP GNDN} {GNDP SELN}} }
  { {{VSS} {VRETURN} {VTRIM} {BP BN}} {} }
}
set side_select_ports {VDD VSS VTRIM VRETURN BP BN SELP SELN GNDP GNDN}

# RULES
# Pads are the kit's via sizes with their one-sided end overlaps.
set pitch 0.66         ;# metal3 track pitch
set track_width 0.34
set stub_width 0.28    ;# metal2
set riser_width 0.34   ;# metal4
set nfet_gap 0.6       ;# between the p-wells of two guard rings
set pfet_gap 0         ;# n-wells of neighbouring pfets merge, narrower gaps break nwell.2a
set mixed_gap 1.4      ;# between an n-well and a p-well
set dnw_gap 1.2        ;# between the deep n-well's ring and the next nfet; a pfet shares its n-well
set well_stripe 1.2    ;# n-well between the two p-wells
set channel_margin 0.3
set inner_gap 0.34     ;# between the diffusions of two devices in one ring
set cap_gap 3.0

set build [file normalize build/layout]
set flipped 0
set made [dict create]
file delete -force $build
file mkdir $build
cd $build
snap internal

# GEOMETRY HELPERS
proc um {value} { return [expr {round($value * 200.0)}] }

proc paint_box {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
             [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

proc mag_rects {file} {
  set rects [dict create]
  set layer ""
  set handle [open $file]
  foreach line [split [read $handle] "\n"] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
      dict lappend rects $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                      [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
  }
  close $handle
  return $rects
}

proc layer_rects {rects names} {
  set found {}
  foreach name $names {
    if {[dict exists $rects $name]} { lappend found {*}[dict get $rects $name] }
  }
  return [lsort -real -index 0 $found]
}

proc bounds {rectangles} {
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach r $rectangles {
    lassign $r a b c d
    set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
    set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
  }
  return [list $x1 $y1 $x2 $y2]
}

# DEVICES
# Gate contacts are on one side only, so strips and gates leave a device in opposite directions
# without crossing.
proc make_device {name fingers {guard 1} {guard_x ""}} {
  global size made flipped
  set key $name/$fingers/$flipped/$guard/$guard_x
  if {[dict exists $made $key]} { return [dict get $made $key] }
  lassign [dict get $size $name] model w l
  set options [list w $w l $l nf $fingers guard $guard topc [expr {!$flipped}] botc $flipped]
  if {$guard_x ne ""} { lappend options set_x_to_guard $guard_x }
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$options]
  load $cell
  save $cell
  set rects [mag_rects $cell.mag]

  set gates {}
  foreach gate [layer_rects $rects {nmos nmoslvt pmos}] {
    lassign $gate gx1 gy1 gx2 gy2
    set contacts {}
    foreach contact [layer_rects $rects polycont] {
      set cx [expr {([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
      if {$cx > $gx1 && $cx < $gx2} { lappend contacts $contact }
    }
    lassign [bounds $contacts] cx1 cy1 cx2 cy2
    lappend gates [list [expr {($gx1 + $gx2) / 2.0}] [expr {($cy1 + $cy2) / 2.0}]]
  }
  set strips {}
  foreach strip [layer_rects $rects {ndiffc pdiffc}] {
    lassign $strip sx1 sy1 sx2 sy2
    lappend strips [list [expr {($sx1 + $sx2) / 2.0}] [expr {($sy1 + $sy2) / 2.0}]]
  }
  set ring [layer_rects $rects {psubdiffcont nsubdiffcont}]
  lassign [bounds $ring] rx1 ry1 rx2 ry2
  set well [bounds [layer_rects $rects {pwell nwell}]]
  set diffusion [bounds [layer_rects $rects {ndiff pdiff ndiffc pdiffc}]]
  set contacts [bounds [layer_rects $rects polycont]]
  set info [dict create cell $cell gates $gates strips $strips diffusion $diffusion \
              contacts $contacts \
              ring [list [expr {$rx1 + 0.085}] [expr {$ry1 + 0.085}] [expr {$rx2 - 0.085}] \
                         [expr {$ry2 - 0.085}]] \
              well $well]
  dict set made $key $info
  return $info
}

proc make_capacitor {name} {
  global size
  lassign [dict get $size $name] model w l
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l]
  load $cell
  save $cell
  set rects [mag_rects $cell.mag]
  set top [bounds [layer_rects $rects mimcapcontact]]
  set bottom [bounds [layer_rects $rects via3]]
  set plate [bounds [layer_rects $rects metal3]]
  return [dict create cell $cell top $top bottom $bottom well $plate]
}

# ROUTING
# Connections are collected as {channel half net x y}, then every net gets one metal3 track a
# channel, and a metal4 riser where it has tracks in several channels.
proc via_stack {x y} {
  paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ring_tap {x y} {
  paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  via_stack $x $y
}

proc connect {side half net x y} {
  global pins row_now
  set channel [expr {$side eq "above" ? $row_now : $row_now + 1}]
  lappend pins [list $channel $half $net $x $y]
}

# GROUPS
# Devices of one kind stand side by side inside one guard ring, drawn here with the spacings of
# the kit's own rings. In a flipped row the gate contacts are at the bottom, so the strips leave
# upwards and the gates downwards.
proc make_group {entry} {
  global made flipped inner_gap
  set key group/$flipped/$entry
  if {[dict exists $made $key]} { return [dict get $made $key] }
  set members {}
  set x 0.0
  set low 1e9; set high -1e9; set contact_low 1e9; set contact_high -1e9
  foreach member [lrange $entry 2 end] {
    lassign $member name strips gate
    lassign [dict get $::size $name] model w l fingers
    set info [make_device $name $fingers 0]
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $info contacts] cx1 cy1 cx2 cy2
    set ox [expr {$x - $dx1}]
    set oy [expr {-($dy1 + $dy2) / 2.0}]
    lappend members [list $name $strips $gate $info $ox $oy]
    set low [expr {min($low, $dy1 + $oy)}]
    set high [expr {max($high, $dy2 + $oy)}]
    set contact_low [expr {min($contact_low, $cy1 + $oy)}]
    set contact_high [expr {max($contact_high, $cy2 + $oy)}]
    set x [expr {$x + $dx2 - $dx1 + $inner_gap}]
  }
  set half [expr {($x - $inner_gap) / 2.0}]
  set centred {}
  foreach member $members {
    lset member 4 [expr {[lindex $member 4] - $half}]
    lappend centred $member
  }
  if {$flipped} {
    set ring [list [expr {-$half - 0.43}] [expr {$contact_low - 0.43}] \
                   [expr {$half + 0.43}] [expr {$high + 0.48}]]
  } else {
    set ring [list [expr {-$half - 0.43}] [expr {$low - 0.48}] \
                   [expr {$half + 0.43}] [expr {$contact_high + 0.43}]]
  }
  lassign $ring x1 y1 x2 y2
  set well [list [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]]
  set kind [string range [lindex [dict get $::size [lindex $entry 2 0]] 0] 0 3]
  set group [dict create members $centred ring $ring well $well kind $kind net [lindex $entry 1]]
  dict set made $key $group
  return $group
}

proc draw_ring {kind x1 y1 x2 y2} {
  if {$kind eq "pfet"} {
    lassign {nsd nsc nwell} tap contact well
  } else {
    lassign {psd psc pwell} tap contact well
  }
  paint_box $well [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
  set h 0.085
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    paint_box li [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    paint_box $tap [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
  }
  foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
    if {$c - $a > 1.2} {
      paint_box $contact [expr {$a + 0.48}] [expr {$b - $h}] [expr {$c - 0.48}] [expr {$d + $h}]
    }
  }
  foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    if {$d - $b > 1.2} {
      paint_box $contact [expr {$a - $h}] [expr {$b + 0.48}] [expr {$c + $h}] [expr {$d - 0.48}]
    }
  }
}

proc draw_group {entry x y} {
  global device_at flipped
  set group [make_group $entry]
  set outward [expr {$flipped ? "above lower" : "below upper"}]
  set inward [expr {$flipped ? "below upper" : "above lower"}]
  set placed {}
  load $::top
  foreach member [dict get $group members] {
    lassign $member name strips gate info ox oy
    set dx [expr {$x + $ox}]; set dy [expr {$y + $oy}]
    box values 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    dict set device_at $name [expr {$dx + ($dx1 + $dx2) / 2.0}]

    set index 0
    foreach strip [dict get $info strips] {
      lassign $strip sx sy
      set net [lindex $strips [expr {$index % [llength $strips]}]]
      lappend placed [list $net [expr {$sx + $dx}] [expr {$sy + $dy}] $name]
      incr index
    }
    foreach g [dict get $info gates] {
      lassign $g gx gy
      via_stack [expr {$gx + $dx}] [expr {$gy + $dy}]
      connect {*}$inward $gate [expr {$gx + $dx}] [expr {$gy + $dy}]
    }
  }

  # Facing strips of two devices on one net are joined on metal1, and only the one nearer the
  # axis takes a stub.
  set skip {}
  for {set i 1} {$i < [llength $placed]} {incr i} {
    lassign [lindex $placed [expr {$i - 1}]] net1 x1 y1 name1
    lassign [lindex $placed $i] net2 x2 y2 name2
    if {$net1 eq $net2 && $name1 ne $name2} {
      paint_box metal1 $x1 [expr {$y1 - 0.13}] $x2 [expr {$y2 + 0.13}]
      lappend skip [expr {abs($x1) > abs($x2) ? $i - 1 : $i}]
    }
  }
  set index 0
  foreach strip $placed {
    lassign $strip net sx sy
    paint_box metal1 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
    if {$index ni $skip} {
      paint_box via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
      connect {*}$outward $net $sx $sy
    }
    incr index
  }

  lassign [dict get $group ring] rx1 ry1 rx2 ry2
  set rx1 [expr {$rx1 + $x}]; set rx2 [expr {$rx2 + $x}]
  set ry1 [expr {$ry1 + $y}]; set ry2 [expr {$ry2 + $y}]
  draw_ring [dict get $group kind] $rx1 $ry1 $rx2 $ry2
  set tx [expr {$x < 0 ? $rx1 : $rx2}]
  set ty [expr {$flipped ? $ry2 : $ry1}]
  ring_tap $tx $ty
  connect {*}$outward [dict get $group net] $tx $ty
}

# The pair: one device a side, each with its guard ring in its own p-well, and both p-wells in
# one deep n-well whose n-well ring is tied to VDD. A dummy finger of the same size stands at
# each end of each device, one diffusion space away, with gate and strips on the body net.
# Dummies that shared the end strips put their own junctions on TAIL.
proc pair_device {name} {
  lassign [dict get $::size $name] model w l fingers
  set dummy [make_device $name 1 0]
  set plain [make_device $name $fingers]
  lassign [dict get $plain diffusion] px1
  lassign [dict get $plain ring] rx1
  lassign [dict get $dummy diffusion] dx1 dy1 dx2 dy2
  set reach [expr {$px1 - $rx1 + [dict get $::sky130::ruleset diff_spacing] + $dx2 - $dx1}]
  return [list [make_device $name $fingers 1 $reach] $dummy]
}

proc pair_width {left right} {
  global well_stripe
  lassign [pair_device [lindex $left 0]] info
  lassign [dict get $info well] x1 y1 x2 y2
  return [expr {2 * ($x2 - $x1) + $well_stripe + 2 * (1.03 + 0.4)}]
}

proc draw_pair {left right x y} {
  global size well_stripe
  lassign [pair_device [lindex $left 0]] info
  lassign [dict get $info well] wx1 wy1 wx2 wy2
  set offset [expr {($wx2 - $wx1 + $well_stripe) / 2.0}]

  foreach entry [list $left $right] side {-1 1} {
    lassign $entry name strips gate ring
    lassign [dict get $size $name] model w l count
    set expanded {}
    for {set i 0} {$i <= $count} {incr i} { lappend expanded [lindex $strips [expr {$i % 2}]] }
    if {$side > 0} { set expanded [lreverse $expanded] }
    draw_pair_side $name $expanded $gate $ring [expr {$x + $side * $offset}] $y
  }

  # deep n-well and its ring
  load $::top
  set px1 [expr {$x - $offset + $wx1}]
  set px2 [expr {$x + $offset + $wx2}]
  set dx1 [expr {$px1 - 1.03}]; set dx2 [expr {$px2 + 1.03}]
  set dy1 [expr {$y + $wy1 - 1.03}]; set dy2 [expr {$y + $wy2 + 1.03}]
  box values [um $dx1] [um $dy1] [um $dx2] [um $dy2]
  sky130::deep_nwell_draw

  # n-well stripe between the p-wells
  paint_box nwell [expr {$x - $offset + $wx2}] [expr {$y + $wy1}] [expr {$x + $offset + $wx1}] [expr {$y + $wy2}]

  set tap_x $x   ;# on the axis, clear of the DIP and DIN stubs
  set tap_y [expr {$dy1 - 0.03}]
  ring_tap $tap_x $tap_y
  connect below upper VDD $tap_x $tap_y
}

proc draw_pair_side {name strips gate ring x y} {
  global device_at stub_width
  lassign [pair_device $name] info dummy
  load $::top
  box values 0 0 0 0
  getcell [dict get $info cell] child 0 0 parent [um $x] [um $y]
  dict set device_at $name $x
  # Source strips are joined by a metal1 bar below the diffusion, so one stub serves them.
  lassign [dict get $info diffusion] px1 py1 px2 py2
  set source [lindex $strips 0]
  set xs {}
  set index 0
  foreach strip [dict get $info strips] {
    if {[lindex $strips $index] eq $source} { lappend xs [expr {[lindex $strip 0] + $x}] }
    incr index
  }
  set xs [lsort -real $xs]
  set kept [expr {$x < 0 ? [lindex $xs end] : [lindex $xs 0]}]
  set bar_top [expr {$y + $py1 - 0.16}]
  paint_box metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$bar_top - 0.14}] \
                   [expr {[lindex $xs end] + 0.115}] $bar_top
  set index 0
  foreach strip [dict get $info strips] {
    lassign $strip sx sy
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
    set net [lindex $strips $index]
    paint_box metal1 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
    if {$net eq $source} {
      paint_box metal1 [expr {$sx - 0.115}] [expr {$bar_top - 0.14}] [expr {$sx + 0.115}] $sy
    }
    if {$net ne $source || $sx == $kept} {
      paint_box via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
      connect below upper $net $sx $sy
    }
    incr index
  }
  foreach g [dict get $info gates] {
    lassign $g gx gy
    via_stack [expr {$gx + $x}] [expr {$gy + $y}]
    connect above lower $gate [expr {$gx + $x}] [expr {$gy + $y}]
  }
  lassign [dict get $info ring] rx1 ry rx2
  set rx [expr {$x < 0 ? $rx1 + $x : $rx2 + $x}]
  ring_tap $rx [expr {$ry + $y}]
  connect below upper $ring $rx [expr {$ry + $y}]

  # dummies, strips and gate strapped on metal2 and taken to the body
  lassign [dict get $dummy diffusion] dx1 dy1 dx2 dy2
  set space [dict get $::sky130::ruleset diff_spacing]
  set h [expr {$stub_width / 2.0}]
  foreach side {-1 1} {
    set cx [expr {$side < 0 ? $x + $px1 - $space - $dx2 : $x + $px2 + $space - $dx1}]
    set cy [expr {$y + ($py1 + $py2 - $dy1 - $dy2) / 2.0}]
    box values 0 0 0 0
    getcell [dict get $dummy cell] child 0 0 parent [um $cx] [um $cy]
    lassign [lindex [dict get $dummy gates] 0] gx gy
    set gx [expr {$gx + $cx}]; set gy [expr {$gy + $cy}]
    via_stack $gx $gy
    set xs {}
    foreach strip [dict get $dummy strips] {
      lassign $strip sx sy
      set sx [expr {$sx + $cx}]; set sy [expr {$sy + $cy}]
      paint_box metal1 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
      paint_box via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
      paint_box metal2 [expr {$sx - $h}] [expr {$sy - 0.16}] [expr {$sx + $h}] [expr {$gy + 0.16}]
      lappend xs $sx
    }
    paint_box metal2 [expr {[lindex $xs 0] - $h}] [expr {$gy - 0.16}] [expr {[lindex $xs end] + $h}] [expr {$gy + 0.16}]
    set outer [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    connect below upper $ring $outer $sy
  }
}

proc entry_width {entry} {
  set name [lindex $entry 0]
  if {$name eq "pair"} { return [pair_width [lindex $entry 1] [lindex $entry 2]] }
  if {$name eq "space"} { return [lindex $entry 1] }
  lassign [dict get [make_group $entry] well] x1 y1 x2 y2
  return [expr {$x2 - $x1}]
}

proc entry_height {entry} {
  set name [lindex $entry 0]
  if {$name eq "space"} { return {0 0} }
  if {$name eq "pair"} {
    lassign [pair_device [lindex $entry 1 0]] info
    lassign [dict get $info well] x1 y1 x2 y2
    return [list [expr {$y1 - 1.43}] [expr {$y2 + 1.43}]]
  }
  lassign [dict get [make_group $entry] well] x1 y1 x2 y2
  return [list $y1 $y2]
}

proc entry_kind {entry} {
  set name [lindex $entry 0]
  if {$name in {pair space}} { return $name }
  return [dict get [make_group $entry] kind]
}

proc entry_names {entry} {
  switch -- [lindex $entry 0] {
    space { return space }
    pair { return [list pair [lindex $entry 1 0] [lindex $entry 2 0]] }
    group { return [lmap member [lrange $entry 2 end] { lindex $member 0 }] }
  }
}

proc entry_gap {left right} {
  global nfet_gap pfet_gap mixed_gap dnw_gap
  set kinds [list [entry_kind $left] [entry_kind $right]]
  if {"space" in $kinds} { return 0 }
  if {"pair" in $kinds && "pfet" in $kinds} { return 0 }
  if {"pair" in $kinds} { return $dnw_gap }
  if {$kinds eq {nfet nfet}} { return $nfet_gap }
  if {$kinds eq {pfet pfet}} { return $pfet_gap }
  return $mixed_gap
}

# Channel lines: y of each {channel half net}, top to bottom.
proc channel_lines {channel halves ytop} {
  global pitch lines
  set y [expr {$ytop - $pitch / 2.0}]
  foreach half {upper lower} rows $halves {
    foreach row $rows {
      foreach net $row { dict set lines [list $channel $half $net] $y }
      set y [expr {$y - $pitch}]
    }
    if {[llength $rows] > 0} { set y [expr {$y - $pitch}] }
  }
  return [expr {$y + $pitch / 2.0}]
}

proc draw_tracks {risers} {
  global pins lines pitch track_width stub_width riser_width device_at
  set spans [dict create]
  set landed [dict create]

  # stubs
  foreach pin $pins {
    lassign $pin channel half net x y
    set key [list $channel $half $net]
    if {![dict exists $lines $key]} {
      set key [list $channel [expr {$half eq "upper" ? "lower" : "upper"}] $net]
    }
    if {![dict exists $lines $key]} { error "no track for $net in channel $channel" }
    set ty [dict get $lines $key]
    dict lappend spans $key $x
    if {$y eq ""} { continue }
    set h [expr {$stub_width / 2.0}]
    if {$ty < $y} {
      paint_box metal2 [expr {$x - $h}] [expr {$ty - 0.185}] [expr {$x + $h}] [expr {$y + 0.16}]
    } else {
      paint_box metal2 [expr {$x - $h}] [expr {$y - 0.16}] [expr {$x + $h}] [expr {$ty + 0.185}]
    }
    # stubs of one net that land close together share one via2 area
    set from $x
    if {[dict exists $landed $key]} {
      foreach other [dict get $landed $key] {
        if {abs($other - $x) < 0.7} { set from $other }
      }
    }
    dict lappend landed $key $x
    paint_box metal2 [expr {min($from, $x) - 0.14}] [expr {$ty - 0.185}] \
                     [expr {max($from, $x) + 0.14}] [expr {$ty + 0.185}]
    paint_box via2 [expr {min($from, $x) - 0.14}] [expr {$ty - 0.14}] \
                   [expr {max($from, $x) + 0.14}] [expr {$ty + 0.14}]
  }

  # risers
  set used {}
  foreach riser $risers {
    lassign $riser net device offset
    set x $offset
    if {$device ne ""} { set x [expr {[dict get $device_at $device] + $offset}] }
    set ys {}
    dict for {key ty} $lines {
      if {[lindex $key 2] eq $net && [dict exists $spans $key]} {
        lappend ys $ty
        dict lappend spans $key $x
        paint_box via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
      }
    }
    if {[llength $ys] < 2} { error "riser of $net joins fewer than two tracks" }
    set h [expr {$riser_width / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $h}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $h}]
    foreach other $used {
      lassign $other ox oy1 oy2 onet
      if {abs($ox - $x) < 2 * $h + 0.3 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
        error "risers of $net and $onet too close"
      }
    }
    lappend used [list $x $y1 $y2 $net]
    paint_box metal4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - $h}] \
                     [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + $h}]
  }

  # tracks, with a check that lines shared by two nets keep apart
  set drawn [dict create]
  dict for {key xs} $spans {
    set ty [dict get $lines $key]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$x2 - $x1 < 0.8} { set x2 [expr {$x1 + 0.8}] }
    dict for {other span} $drawn {
      lassign $span oy ox1 ox2
      if {$oy == $ty && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
        error "tracks of [lindex $key 2] and [lindex $other 2] overlap"
      }
    }
    dict set drawn $key [list $ty $x1 $x2]
    set h [expr {$track_width / 2.0}]
    paint_box metal3 $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
  }
  return $drawn
}

# Ports are labelled on the left end of their first metal3 track.
proc label_ports {drawn ports} {
  global track_width
  set index 1
  foreach port $ports {
    set found 0
    dict for {key span} $drawn {
      if {[lindex $key 2] eq $port} {
        lassign $span ty x1 x2
        set h [expr {$track_width / 2.0}]
        box values [um $x1] [um [expr {$ty - $h}]] [um [expr {$x1 + 0.34}]] [um [expr {$ty + $h}]]
        label $port c metal3
        port make $index
        set found 1
        break
      }
    }
    if {!$found} { error "port $port has no track" }
    incr index
  }
}

# Rows and channels from the top down; device origins sit on the row's centre line.
proc draw_rows {rows channels} {
  global channel_margin lines pins row_now flipped
  set lines [dict create]
  set pins {}
  set y 0.0
  set row_index 0
  foreach row $rows {
    set row_now $row_index
    set y [channel_lines $row_index [lindex $channels $row_index] $y]
    lassign [lindex $row end] anchor orientation
    set flipped [expr {$orientation eq "flipped"}]
    set row [lrange $row 0 end-1]

    # x of each entry, then the anchor entry moved onto the axis
    set low 0; set high 0
    set x 0.0
    set centres {}
    set shift 0.0
    set previous {}
    foreach entry $row {
      lassign [entry_height $entry] y1 y2
      set low [expr {min($low, $y1)}]; set high [expr {max($high, $y2)}]
      if {$previous ne ""} { set x [expr {$x + [entry_gap $previous $entry]}] }
      set w [entry_width $entry]
      lappend centres [expr {$x + $w / 2.0}]
      if {$anchor in [entry_names $entry]} { set shift [expr {$x + $w / 2.0}] }
      set x [expr {$x + $w}]
      set previous $entry
    }
    if {$anchor eq ""} { set shift [expr {$x / 2.0}] }

    set ry [expr {$y - $channel_margin - $high}]
    foreach entry $row centre $centres {
      set cx [expr {$centre - $shift}]
      switch -- [lindex $entry 0] {
        space {}
        pair { draw_pair [lindex $entry 1] [lindex $entry 2] $cx $ry }
        group {
          lassign [dict get [make_group $entry] well] wx1 wy1 wx2 wy2
          draw_group $entry [expr {$cx - ($wx1 + $wx2) / 2.0}] $ry
        }
      }
    }
    set y [expr {$ry + $low - $channel_margin}]
    incr row_index
  }
  channel_lines $row_index [lindex $channels $row_index] $y
}

# COMPARATOR
set top comparator
cellname create $top
load $top
set device_at [dict create]
draw_rows $comparator_rows $comparator_channels
load $top
set drawn [draw_tracks $comparator_risers]
label_ports $drawn $comparator_ports
save comparator
gds write comparator.gds

# SIDE SELECT
# The hold capacitors sit side by side above the switch row, and their plates drop on metal4
# into the channel below the switches.
set top side_select
cellname create $top
load $top
set device_at [dict create]
draw_rows $side_select_rows $side_select_channels
load $top
set ytop [expr {[dict get $lines {0 lower SELP}] + $pitch / 2.0 + $cap_gap}]
set h [expr {$riser_width / 2.0}]
foreach name {XCP XCN} side {-1 1} net {BP BN} {
  set info [make_capacitor $name]
  load $top
  lassign [dict get $info well] x1 y1 x2 y2
  set cx [expr {$side * (($x2 - $x1) / 2.0 + $cap_gap / 2.0) - ($x1 + $x2) / 2.0}]
  set cy [expr {$ytop - $y1}]
  box values 0 0 0 0
  getcell [dict get $info cell] child 0 0 parent [um $cx] [um $cy]

  # top plate to the body track, bottom plate to VSS
  lassign [dict get $info top] tx1 ty1 tx2 ty2
  lassign [dict get $info bottom] bx1 by1 bx2 by2
  foreach target [list $net VSS] x [list [expr {$cx + ($tx1 + $tx2) / 2.0}] [expr {$cx + ($bx1 + $bx2) / 2.0}]] \
      ybottom [list [expr {$cy + $ty1}] [expr {$cy + $by1}]] {
    set ty [dict get $lines [list 1 upper $target]]
    paint_box metal4 [expr {$x - $h}] [expr {$ty - $h}] [expr {$x + $h}] [expr {$ybottom + 0.2}]
    paint_box via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    lappend pins [list 1 upper $target $x ""]
  }
}
set drawn [draw_tracks {}]

# No device of side_select uses VDD, so its port is a short unconnected piece of track.
set ty [expr {[dict get $lines {1 upper BP}] - $pitch}]
set x1 [lindex [dict get $drawn {1 upper BP}] 1]
paint_box metal3 $x1 [expr {$ty - $track_width / 2.0}] [expr {$x1 + 0.8}] [expr {$ty + $track_width / 2.0}]
dict set drawn {1 upper VDD} [list $ty $x1 [expr {$x1 + 0.8}]]
label_ports $drawn $side_select_ports
save side_select
gds write side_select.gds
quit -noprompt
