# Draws the comparator slice and the end segment cell, then writes both as
# .mag and GDS into $LAYOUT_DIR. Run with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# DEVICES
# Each row is drawn left to right. Terminal nets are {drain gate source} for one
# finger and {outer gate middle} for two, where the outer strips are joined.
# Devices whose nets are all VSS are matching dummies.
set rows {
  pair_a nmos {
    {xda1 2.5 0.5 1 {VSS VSS VSS}}
    {xc1  2.5 0.5 1 {fn inp sn}}
    {xc5  2.5 0.5 1 {fp inn sp}}
    {xc6  2.5 0.5 1 {fp inn sp}}
    {xc2  2.5 0.5 1 {fn inp sn}}
    {xda2 2.5 0.5 1 {VSS VSS VSS}}
  }
  pair_b nmos {
    {xdb1 2.5 0.5 1 {VSS VSS VSS}}
    {xc7  2.5 0.5 1 {fp inn sp}}
    {xc3  2.5 0.5 1 {fn inp sn}}
    {xc4  2.5 0.5 1 {fn inp sn}}
    {xc8  2.5 0.5 1 {fp inn sp}}
    {xdb2 2.5 0.5 1 {VSS VSS VSS}}
  }
  first_stage nmos {
    {xc23 3.0 0.13 1 {clk inp clk}}
    {xc9  2.0 0.13 2 {sn fp tail}}
    {xc11 0.5 1.0  1 {tail clk VSS}}
    {xc10 2.0 0.13 2 {sp fn tail}}
    {xc24 3.0 0.13 1 {clk inn clk}}
  }
  second_stage nmos {
    {xc21 1.2 0.25 1 {outp fn VSS}}
    {xc19 0.6 0.13 1 {outp outn VSS}}
    {xc20 0.6 0.13 1 {outn outp VSS}}
    {xc22 1.2 0.25 1 {outn fp VSS}}
    {xl3  0.5 0.13 1 {q outn VSS}}
    {xl4  0.5 0.13 1 {q qb VSS}}
    {xl8  0.5 0.13 1 {qb q VSS}}
    {xl7  0.5 0.13 1 {qb outp VSS}}
  }
  first_load pmos {
    {xc12 1.0 0.13 1 {fn clk VDD}}
    {xc14 1.5 0.3  1 {fn fp VDD}}
    {xc25 0.5 0.13 1 {sn clk sp}}
    {xc15 1.5 0.3  1 {fp fn VDD}}
    {xc13 1.0 0.13 1 {fp clk VDD}}
    {xc16 0.3 0.3  2 {VDD clkb lt}}
  }
  second_load pmos {
    {xc17 1.5 0.13 1 {outp outn lt}}
    {xc18 1.5 0.13 1 {outn outp lt}}
    {xl1  2.0 0.13 1 {xq outn VDD}}
    {xl2  2.0 0.13 1 {q qb xq}}
    {xl6  2.0 0.13 1 {qb q xqb}}
    {xl5  2.0 0.13 1 {xqb outp VDD}}
  }
}

# Nets that run along the array, and the ties drawn in the channel below each row
set global_nets {VSS VDD inp clk clkb}
set ties {pair_a ptap first_stage ptap second_stage ptap second_load ntap top ntap}

# Ports and the nets they sit on
set ports {vin inp tap_lo tap_lo tap inn clk clk clkb clkb t q tb qb VDD VDD VSS VSS}

# GEOMETRY, in um
set margin 1.2           ;# left edge to the first device
set device_gap 0.6
set pitch 0.55           ;# track pitch in a channel
set track_width 0.3
set spine_pitch 0.6
set row_clearance 0.45   ;# device box to the nearest track centre
set nwell_overlap 0.6    ;# nwell beyond the pMOS boxes
set gate_via_rise 0.45   ;# gate contact to its Via1, clear of the drain and source pads

# DRAWING HELPERS
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
             [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
  paint $layer
}

# Vias are painted last, each on pads of both metals, because Magic's via
# area is the cut plus 5 nm and both metals must reach 50 nm past the cut.
set vias {}
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}

proc via {type x y} {
  lappend ::vias [list $type $x $y]
}

proc paint_vias {} {
  foreach v $::vias {
    lassign $v type x y
    foreach metal [dict get $::via_metals $type] {
      rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
  }
  foreach v $::vias {
    lassign $v type x y
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
  set ::vias {}
}

proc hline {layer x1 x2 y width} {
  set h [expr {$width / 2.0}]
  rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Generates a device cell and returns its name, box and terminal points
# (relative to its origin). The cell is centred on its origin.
proc make_device {model w l nf} {
  set params [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0 conn_gates 1]
  if {$model eq "nmos"} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params]
  } else {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$params]
  }
  load $cell
  select top cell
  set bbox [box values]
  if {$nf == 1} {
    set labels {D G S}
  } else {
    set labels {D0 G S1}
  }
  set points {}
  foreach label $labels {
    findlabel $label
    lappend points $label [lrange [box values] 0 1]
  }
  return [list $cell $bbox $points]
}

# Terminal stubs: {net x y kind}, kind sd (drawn down) or gate (drawn up)
proc device_terminals {nets nf points x y} {
  set xy {}
  dict for {label point} $points {
    dict set xy $label [list [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]]
  }
  lassign $nets outer gate inner
  if {$nf == 1} {
    return [list [list $outer {*}[dict get $xy D] sd] \
                 [list $inner {*}[dict get $xy S] sd] \
                 [list $gate {*}[dict get $xy G] gate]]
  }
  lassign [dict get $xy D0] xd yd
  lassign [dict get $xy S1] xs ys
  return [list [list $outer $xd $yd sd] \
               [list $outer [expr {2 * $xs - $xd}] $yd sd] \
               [list $inner $xs $ys sd] \
               [list $gate {*}[dict get $xy G] gate]]
}

# Adds net to a list once
proc add_net {listname net} {
  upvar $listname nets
  if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}

# RESISTOR BAND
# The segment is drawn vertically: tap_lo enters on the left edge at the
# height of the lower head and tap leaves on the right edge at the same height,
# so that neighbouring slices join on one line.
proc draw_segment {x_center y_bottom width_cell} {
  set cell [magic::gencell_makecell sg13g2::rppd w 4 l 1.27 bar 0 guard 0]
  load $cell
  select top cell
  lassign [box values] rx1 ry1 rx2 ry2
  load $::current
  set y_center [expr {$y_bottom - $ry1}]
  box position 0 0
  getcell $cell child 0 0 parent $x_center $y_center
  identify xr1

  set half [expr {($rx2 - $rx1) / 2.0 - 0.07}]
  set low [expr {$y_center - 0.875}]
  set high [expr {$y_center + 0.875}]
  set jog [expr {$width_cell - 0.7}]
  foreach y [list $low $high] {
    foreach dx {-1.2 0 1.2} { via via2 [expr {$x_center + $dx}] $y }
  }
  hline metal3 0 [expr {$x_center + $half}] $low 0.37
  hline metal3 [expr {$x_center - $half}] [expr {$jog + 0.15}] $high 0.37
  vline metal3 $jog $low $high 0.3
  hline metal3 [expr {$jog - 0.15}] $width_cell $low 0.37
  return [list $low $high [expr {$y_bottom + $ry2 - $ry1}]]
}

# Tie strip: diffusion, contacts and Metal1 across the whole cell, joined to
# the supply track above by a via stack in the left margin.
proc draw_tie {kind y width_cell supply_y} {
  if {$kind eq "ptap"} {
    set diff psd
    set contact psc
  } else {
    set diff nsd
    set contact nsc
  }
  # N+ taps stay 0.25 um inside the cell edges so that the well encloses them
  set inset [expr {$kind eq "ptap" ? 0 : 0.25}]
  rect $diff $inset [expr {$y - 0.2}] [expr {$width_cell - $inset}] [expr {$y + 0.2}]
  rect $contact 0.4 [expr {$y - 0.09}] [expr {$width_cell - 0.4}] [expr {$y + 0.09}]
  hline metal1 0 $width_cell $y 0.3
  via via1 0.45 $y
  vline metal2 0.45 $y $supply_y 0.3
  via via2 0.45 $supply_y
}

# SLICE
proc draw_slice {name} {
  global rows ties global_nets ports margin device_gap pitch track_width \
         spine_pitch row_clearance nwell_overlap gate_via_rise
  set ::current $name
  load $name
  box values 0 0 0 0

  # Device cells
  set row_names {}
  set devices {}
  foreach {row model list} $rows {
    lappend row_names $row
    set row_devices($row) $list
    foreach device $list {
      lassign $device inst w l nf nets
      set made [make_device $model $w $l $nf]
      dict set devices $inst [list $row $model $nf $nets {*}$made]
    }
  }
  load $name

  # Channels: channel k lies below row k and holds the gates of row k-1 in
  # its lower half and the sources and drains of row k in its upper half.
  set channel_count [expr {[llength $row_names] + 1}]
  for {set k 0} {$k < $channel_count} {incr k} {
    set lower($k) {}
    set upper($k) {}
    set tie($k) ""
  }
  dict for {inst info} $devices {
    lassign $info row model nf nets
    set k [lsearch -exact $row_names $row]
    lassign $nets outer gate inner
    add_net upper($k) $outer
    add_net upper($k) $inner
    add_net lower([expr {$k + 1}]) $gate
  }
  dict for {row kind} $ties {
    set k [expr {$row eq "top" ? $channel_count - 1 : [lsearch -exact $row_names $row]}]
    set tie($k) $kind
    set supply [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
    if {[lsearch -exact $lower($k) $supply] < 0 && [lsearch -exact $upper($k) $supply] < 0} {
      lappend upper($k) $supply
    }
  }

  # Row and track heights
  set segment_top 2.9
  set y $segment_top
  for {set k 0} {$k < $channel_count} {incr k} {
    set y [expr {$y + $row_clearance}]
    foreach net [lsort $lower($k)] {
      lappend tracks($k) [list $net $y gate]
      set y [expr {$y + $pitch}]
    }
    if {$tie($k) ne ""} {
      set tie_y($k) [expr {$y + 0.1}]
      set y [expr {$y + $pitch + 0.2}]
    }
    foreach net [lsort $upper($k)] {
      lappend tracks($k) [list $net $y sd]
      set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + $row_clearance}]
    if {$k == $channel_count - 1} { break }

    set row [lindex $row_names $k]
    set height 0
    dict for {inst info} $devices {
      lassign $info r model nf nets cell bbox
      if {$r eq $row} {
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
      }
    }
    set row_y($k) $y
    puts "row $row at y = $y um"
    set y [expr {$y + $height}]
  }
  set cell_height [snap [expr {$y + 0.4}]]

  # Place devices and collect terminals
  set terminals {}
  set width 0
  set nwell_bottom $cell_height
  for {set k 0} {$k < $channel_count - 1} {incr k} {
    set row [lindex $row_names $k]
    set x $margin
    foreach device $row_devices($row) {
      set inst [lindex $device 0]
      lassign [dict get $devices $inst] r model nf nets cell bbox points
      lassign $bbox bx1 by1 bx2 by2
      set ox [snap [expr {$x - $bx1}]]
      set oy [snap [expr {$row_y($k) - $by1}]]
      box position 0 0
      getcell $cell child 0 0 parent $ox $oy
      identify $inst
      foreach t [device_terminals $nets $nf $points $ox $oy] {
        lappend terminals [list $k {*}$t]
      }
      if {$model eq "pmos"} {
        set nwell_bottom [expr {min($nwell_bottom, $row_y($k) - $nwell_overlap)}]
      }
      set x [expr {$x + $bx2 - $bx1 + $device_gap}]
    }
    set width [expr {max($width, $x)}]
  }

  # Spines on Metal4 join the tracks of a net across channels
  set spine_nets {}
  for {set k 0} {$k < $channel_count} {incr k} {
    if {![info exists tracks($k)]} { set tracks($k) {} }
    foreach track $tracks($k) {
      lassign $track net ty
      lappend track_list($net) [list $k $ty]
    }
  }
  foreach net [lsort [array names track_list]] {
    if {[llength $track_list($net)] > 1 || $net eq "inn"} { lappend spine_nets $net }
  }
  set x [expr {$margin + 0.3}]
  foreach net $spine_nets {
    set spine($net) $x
    set x [expr {$x + $spine_pitch}]
  }
  set width [snap [expr {max($width, $x, $margin + 6.0) + 0.2}]]

  # Ladder segment
  lassign [draw_segment [expr {$margin + 2.1}] 0.4 $width] tap_lo_y tap_y
  set spine_bottom(inn) $tap_y
  via via3 $spine(inn) $tap_y
  hline metal3 $spine(inn) [expr {$margin + 2.1}] $tap_y 0.37

  # Tracks on Metal3
  for {set k 0} {$k < $channel_count} {incr k} {
    foreach track $tracks($k) {
      lassign $track net ty half
      set xs {}
      foreach t $terminals {
        lassign $t tk tnet tx tty kind
        set here [expr {$kind eq $half && (($kind eq "sd" && $tk == $k) || ($kind eq "gate" && $tk == $k - 1))}]
        if {$here && $tnet eq $net} {
          lappend xs $tx
          if {$kind eq "gate"} {
            set tty [expr {$tty + $gate_via_rise}]
            vline metal1 $tx [expr {$tty - $gate_via_rise}] $tty 0.2
            via via1 $tx $tty
          }
          if {$kind eq "sd"} {
            vline metal1 $tx [expr {$tty - 0.3}] $tty 0.2
          }
          vline metal2 $tx $tty $ty 0.2
          if {abs($ty - $tty) < 0.4} {
            vline metal2 $tx [expr {($ty + $tty) / 2.0 - 0.3}] [expr {($ty + $tty) / 2.0 + 0.3}] 0.3
          }
          via via2 $tx $ty
        }
      }
      if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via via3 $spine($net) $ty
      }
      if {[lsearch -exact $global_nets $net] >= 0} {
        lappend xs 0 $width
      }
      set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
      set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
      if {$x2 - $x1 < 0.6} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]
        set x2 [expr {$x1 + 0.6}]
      }
      hline metal3 [expr {max(0, $x1)}] [expr {min($width, $x2)}] $ty $track_width
    }
    if {$tie($k) ne ""} {
      set supply [expr {$tie($k) eq "ptap" ? "VSS" : "VDD"}]
      foreach track $tracks($k) {
        if {[lindex $track 0] eq $supply} { set supply_y [lindex $track 1] }
      }
      draw_tie $tie($k) $tie_y($k) $width $supply_y
    }
  }
  foreach net $spine_nets {
    set ys {}
    foreach entry $track_list($net) { lappend ys [lindex $entry 1] }
    if {[info exists spine_bottom($net)]} { lappend ys $spine_bottom($net) }
    vline metal4 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
  }

  paint_vias

  # Wells
  rect nwell 0 $nwell_bottom $width $cell_height

  # Ports
  set index 1
  foreach {port net} $ports {
    switch $net {
      tap_lo { set px 0.3; set py $tap_lo_y; set layer metal3 }
      inn { set px [expr {$width - 0.3}]; set py $tap_lo_y; set layer metal3 }
      q - qb { set px $spine($net); set py [lindex [lindex $track_list($net) end] 1]; set layer metal4 }
      default {
        set px 0.3
        set py [lindex [lindex $track_list($net) 0] 1]
        set layer metal3
      }
    }
    box values [snap $px] [snap $py] [snap $px] [snap $py]
    label $port c $layer
    port make $index
    incr index
  }
  box values 0 0 $width $cell_height
  puts "slice $name: $width um x $cell_height um"
  return [list $width $cell_height]
}

draw_slice slice
writeall force
gds write slice.gds
quit -noprompt
