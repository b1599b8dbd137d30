# Draws the comparator slice and the end segment cell with the kit's device
# generators and writes both as .mag and GDS into $LAYOUT_DIR. Run with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# DEVICES
# Rows from bottom to top, each as {name model gate drain source gap} and its
# devices. gate, drain and source say whether those contacts and stubs go to
# the channel below the row or above it, and a device may give its own three
# after its nets. gap is one space for the row or one for each pair of
# neighbours. The rows that meet at fn and fp (input pair and first-stage
# loads) face one channel from either side, so those nets stay local.
# Each row is centred on the cell's axis and the devices right of it are
# mirrored, so the two halves of the comparator are images of each other.
# Nets are {drain gate source} for one finger and {outer gate middle} for two.
# Devices with all nets on VSS are dummies. The input pair is one
# common-centroid row, ABBA BAAB, which the mirror maps onto itself with A
# and B exchanged. The second tail is drawn as two halves at the ends of the
# switch row, beside the clk track, so that the row keeps its mirror.
set rows {
  {switches nmos above above below {0.6 1.4 1.4 2.025 2.025 0.6}} {
    {xmlt1   0.3 0.13 1 {tl clk VSS} {below below below}}
    {xmswn   4.0 0.3  2 {sn sw tail}}
    {xmdumn1 1.5 0.13 1 {clk tap clk} {above below below}}
    {xmtail  0.85 1.0 1 {tail clk VSS} {below below below}}
    {xmdumn2 1.5 0.13 1 {clk tap clk} {above below below}}
    {xmswp   4.0 0.3  2 {sp sw tail}}
    {xmlt2   0.3 0.13 1 {tl clk VSS} {below below below}}
  }
  {pair nmos below above below} {
    {xd1    2.5 0.5 1 {VSS VSS VSS} {below below below}}
    {xminp1 2.5 0.5 1 {fn vin sn}}
    {xminn1 2.5 0.5 1 {fp tap_in sp}}
    {xminn2 2.5 0.5 1 {fp tap_in sp}}
    {xminp2 2.5 0.5 1 {fn vin sn}}
    {xminn3 2.5 0.5 1 {fp tap_in sp}}
    {xminp3 2.5 0.5 1 {fn vin sn}}
    {xminp4 2.5 0.5 1 {fn vin sn}}
    {xminn4 2.5 0.5 1 {fp tap_in sp}}
    {xd2    2.5 0.5 1 {VSS VSS VSS} {below below below}}
  }
  {first_load pmos below below above {0.3 1.2 0.5 0.5 1.2 0.3}} {
    {xmrstn 1.0 0.13 1 {fn clk VDD} {above below above}}
    {xmctn  3.0 0.3  2 {VDD fp fn} {above above below}}
    {xmstn  6.0 0.2  2 {outp fn xn} {below above above}}
    {xmeq   0.5 0.13 1 {sp clk sn} {above above above}}
    {xmstp  6.0 0.2  2 {outn fp xp} {below above above}}
    {xmctp  3.0 0.3  2 {VDD fn fp} {above above below}}
    {xmrstp 1.0 0.13 1 {fp clk VDD} {above below above}}
  }
  {second_load pmos above above below {0.3 0.45 0.7 0.6 0.7 0.45 0.3}} {
    {xmqbp1 2.0 0.13 1 {xqb outp VDD} {above below below}}
    {xmqbp2 2.0 0.13 1 {qb q xqb}}
    {xmswdp1 3.0 0.13 1 {swq outp VDD} {above below below}}
    {xmlpp  2.0 0.13 2 {VDD outn xn}}
    {xmlpn  2.0 0.13 2 {VDD outp xp}}
    {xmswdp2 3.0 0.13 1 {sw outn swq}}
    {xmqp2  2.0 0.13 1 {q qb xq}}
    {xmqp1  2.0 0.13 1 {xq outn VDD} {above below below}}
  }
  {second_stage nmos above below above} {
    {xmqbn1 1.0 0.13 1 {qb outp VSS}}
    {xmqbn2 1.0 0.13 1 {qb q VSS}}
    {xmlnp  1.0 0.3  1 {outp outn tl}}
    {xmrop  0.3 0.13 1 {outp clkb VSS}}
    {xmswdn1 0.7 0.13 1 {sw outp VSS}}
    {xmswdn2 0.7 0.13 1 {sw outn VSS}}
    {xmron  0.3 0.13 1 {outn clkb VSS}}
    {xmlnn  1.0 0.3  1 {outn outp tl}}
    {xmqn2  1.0 0.13 1 {q qb VSS}}
    {xmqn1  1.0 0.13 1 {q outn VSS}}
  }
}

# NETS
# Order of spines from left to right and of tracks within a channel group.
# Each net of a pair sits at the mirror place of its partner.
set net_order {vin sn fn xn outp qb xqb VDD clk swq VSS sw clkb tap tail tl xq q outn xp fp sp tap_in}
set pairs {vin tap_in sn sp fn fp xn xp outp outn qb q xqb xq}

# Nets that run along the array on full-width tracks. The input has one such
# line of its own below the first row, so that its tracks among the
# comparator's nets stay as short as those of its partner, the tap.
set global_nets {VSS VDD clk clkb}

# The supplies climb the cell's edges, VSS on the left and VDD on the right,
# clear of the comparator's spines.
set supply_spines {VSS VDD}

# The second tail's node climbs beside the VSS spine, clear of the
# comparator's switching spines
set edge_spines {tl}
set array_lines {vin}

# Channels whose nets of both rows share tracks, where few nets meet
set shared_channels {2 3}

# Substrate and well ties, by channel (0 below the first row)
set ties {0 ptap 1 ptap 3 ntap 4 ntap 5 ptap}

# Tap capacitor from tap to VSS over the slice, {w l} in um of the tap_cap
# leaf's cap_cmim, which LVS holds to the schematic, or {} for none
set tap_cap {14 10}

# Ports and the nets they sit on
set ports {vin vin tap_lo tap_lo tap tap clk clk clkb clkb t q tb qb VDD VDD VSS VSS}

# GEOMETRY, in um
set margin 1.2           ;# cell edge to the widest row, room for the supply stacks
set device_gap 0.6
set pitch 0.65           ;# track pitch in a channel
set pair_space 0.35      ;# added between a pair's neighbouring tracks
set tie_space 0.4        ;# added on both sides of a tie
set track_width 0.3
set spine_pitch 1.0
set row_clearance 0.45   ;# device box to the nearest track centre
set nwell_overlap 0.6    ;# nwell beyond the pMOS boxes
set gate_via_rise 0.45   ;# gate contact to its Via1, clear of the drain and source pads
set band_top 2.9         ;# top of the ladder segment's band

# DRAWING HELPERS
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
             [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
  paint $layer
}

proc hline {layer x1 x2 y width} {
  set h [expr {$width / 2.0}]
  rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Metal2 of a channel's stubs, kept by net for the spacing check
proc m2 {net x1 y1 x2 y2} {
  rect metal2 $x1 $y1 $x2 $y2
  lappend ::m2_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc m2_line {net x y1 y2 width} {
  set h [expr {$width / 2.0}]
  m2 $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc m2_pad {net x y} {
  m2 $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Vias are painted last, each on pads of both metals, because Magic's via
# area is the cut plus 5 nm and both metals must reach 50 nm past the cut.
set vias {}
set m2_shapes {}
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}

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

proc fresh_cell {name} {
  # Start from an empty cell, not from the one that an earlier run saved
  file delete -force $name.mag
  load $name
  box values 0 0 0 0
}

proc order_nets {nets} {
  set keyed {}
  foreach net $nets {
    set index [lsearch -exact $::net_order $net]
    if {$index < 0} { error "net $net is missing from net_order" }
    lappend keyed [list $index $net]
  }
  set sorted {}
  foreach entry [lsort -integer -index 0 $keyed] { lappend sorted [lindex $entry 1] }
  return $sorted
}

proc add_net {listname net} {
  upvar $listname nets
  if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}

proc is_pair {net} { return [expr {[lsearch -exact $::pairs $net] >= 0}] }

proc partner {net} {
  set index [lsearch -exact $::pairs $net]
  return [lindex $::pairs [expr {$index ^ 1}]]
}

# DEVICE CELLS
# Generates a device and returns its cell, box and terminal points, relative
# to its origin, on which the generator centres it.
proc make_device {model w l nf gate_side} {
  set top [expr {$gate_side eq "above"}]
  # Vias on a fifth of each source and drain, around the stub's start,
  # keep Metal2 off the rest of the finger and its coupling to the neighbours
  set params [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] viagate 0 conn_gates 1 viasrc 20 viadrn 20]
  set cell [magic::gencell_makecell sg13g2::sg13_lv_$model {*}$params]
  load $cell
  select top cell
  set bbox [box values]
  set labels [expr {$nf == 1 ? {D G S} : {D0 G S1}}]
  set points {}
  foreach label $labels {
    findlabel $label
    lappend points $label [lrange [box values] 0 1]
  }
  return [list $cell $bbox $points]
}

# Terminals of a placed device as {net x y kind}, kind drain, source or gate
proc device_terminals {nets nf points x y flip} {
  set sign [expr {$flip ? -1 : 1}]
  set xy {}
  dict for {label point} $points {
    dict set xy $label [list [expr {$x + $sign * [lindex $point 0]}] [expr {$y + [lindex $point 1]}]]
  }
  lassign $nets outer gate inner
  if {$nf == 1} {
    return [list [list $outer {*}[dict get $xy D] drain] \
                 [list $inner {*}[dict get $xy S] source] \
                 [list $gate {*}[dict get $xy G] gate]]
  }
  lassign [dict get $xy D0] xd yd
  lassign [dict get $xy S1] xs ys
  return [list [list $outer $xd $yd drain] \
               [list $outer [expr {2 * $xs - $xd}] $yd drain] \
               [list $inner $xs $ys source] \
               [list $gate {*}[dict get $xy G] gate]]
}

# LADDER SEGMENT
# The rppd is drawn upright: tap_lo enters on the left edge at the height of
# the lower head, and tap leaves on the right edge at the same height, so
# that neighbouring cells join on one line.
proc draw_segment {x_center y_bottom width} {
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
  set jog [expr {$width - 0.7}]
  foreach y [list $low $high] {
    foreach dx {-1.2 0 1.2} { via via2 [expr {$x_center + $dx}] $y }
  }
  hline metal3 0 [expr {$x_center + $half}] $low 0.37
  hline metal3 [expr {$x_center - $half}] [expr {$jog + 0.15}] $high 0.37
  vline metal3 $jog $low $high 0.3
  hline metal3 [expr {$jog - 0.15}] $width $low 0.37
  return [list $low $high]
}

# TAP ISOLATION
# The rppd lies across the band between the segment's two heads. Its left
# head joins the ladder's tap line above it, its right head sits under the
# comparator's tap_in spine.
proc draw_isolation {x_right y tap_y} {
  set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 2.6 bar 0 guard 0]
  load $cell
  findlabel R1
  set head [expr {abs([lindex [box values] 1])}]
  load $::current
  set x_center [expr {$x_right - $head}]
  box position 0 0
  getcell $cell 90 child 0 0 parent $x_center $y
  identify xriso
  set x_left [expr {$x_center - $head}]

  # The generator's heads carry Metal2 already, too little for its area rule
  foreach x [list $x_left $x_right] {
    vline metal2 $x [expr {$y - 0.3}] [expr {$y + 0.3}] 0.3
    via via2 $x $y
  }
  vline metal3 $x_left $y $tap_y 0.3
  vline metal3 $x_right [expr {$y - 0.3}] [expr {$y + 0.3}] 0.3
  via via3 $x_right $y
}

# TIES
# Diffusion, contacts and Metal1 across the cell, joined to a supply track by
# a via stack in the left margin.
proc draw_tie {kind y width supply_y} {
  if {$kind eq "ptap"} {
    set diff psd
    set contact psc
    set inset 0
  } else {
    # N+ taps stay inside the cell so that the well encloses them
    set diff nsd
    set contact nsc
    set inset 0.25
  }
  rect $diff $inset [expr {$y - 0.2}] [expr {$width - $inset}] [expr {$y + 0.2}]
  rect $contact 0.4 [expr {$y - 0.09}] [expr {$width - 0.4}] [expr {$y + 0.09}]
  hline metal1 0 $width $y 0.3
  via via1 0.45 $y
  set supply [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
  m2_line $supply 0.45 $y $supply_y 0.3
  m2_pad $supply 0.45 $supply_y
  via via2 0.45 $supply_y
}

# TAP CAPACITOR
# The MIM sits over the comparator on Metal5 and TopMetal1. Its bottom plate
# reaches VSS through a tab over the VSS spine, and its top plate comes down
# in TopMetal1 to a Metal5 island over the tap spine. Both vias keep 0.81 um
# from the MIM. Returns the heights where the two spines must reach.
proc draw_tap_cap {size axis x_vss x_tap band_top height} {
  lassign $size w l
  set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
  set island_y [expr {$band_top + 1.0}]
  set mim_bottom [expr {$island_y + 2.1}]
  if {$mim_bottom + $l + 1.0 > $height} { error "tap capacitor of $l um does not fit the slice" }
  set y_center [expr {$mim_bottom + $l / 2.0}]
  box position 0 0
  getcell $cell child 0 0 parent $axis $y_center
  identify xctap

  # Bottom plate tab and its via to VSS
  set plate_bottom [expr {$mim_bottom - 0.6}]
  set vss_y [expr {$plate_bottom - 0.6}]
  rect metal5 [expr {$x_vss - 0.5}] [expr {$vss_y - 0.3}] $axis $plate_bottom
  via via4 $x_vss $vss_y

  # Top plate strap, island and its vias to the tap
  rect metal5 [expr {$x_tap - 0.7}] [expr {$island_y - 0.8}] [expr {$x_tap + 0.7}] [expr {$island_y + 0.7}]
  via via4 $x_tap [expr {$island_y - 0.45}]
  rect metal6 [expr {$x_tap - 0.9}] [expr {$island_y - 0.8}] [expr {$x_tap + 0.9}] [expr {$mim_bottom + 2.0}]
  rect via5 [expr {$x_tap - 0.31}] [expr {$island_y - 0.11}] [expr {$x_tap + 0.31}] [expr {$island_y + 0.51}]
  return [list $vss_y [expr {$island_y - 0.45}]]
}

# SLICE
proc draw_slice {name} {
  global rows ties shared_channels pair_space tie_space global_nets supply_spines edge_spines array_lines tap_cap ports margin device_gap pitch track_width \
         spine_pitch row_clearance nwell_overlap gate_via_rise band_top
  set ::current $name

  # Device cells
  set row_names {}
  set devices {}
  foreach {header list} $rows {
    lassign $header row model gate_side drain_side source_side gap
    lappend row_names $row
    set row_gap($row) [expr {$gap eq "" ? $device_gap : $gap}]
    set row_model($row) $model
    set row_devices($row) $list
    foreach device $list {
      lassign $device inst w l nf nets sides
      if {$sides eq ""} { set sides [list $gate_side $drain_side $source_side] }
      lassign $sides side($inst,gate) side($inst,drain) side($inst,source)
      set long_gate($inst) [expr {$side($inst,gate) in [list $side($inst,drain) $side($inst,source)]}]
      dict set devices $inst [list $nf $nets {*}[make_device $model $w $l $nf $side($inst,gate)]]
    }
  }
  fresh_cell $name

  # Channel k lies below row k. Its lower half takes the nets of the row
  # below, its upper half those of the row above, so that no stub from one
  # side crosses a stub from the other.
  set row_count [llength $row_names]
  set channel_count [expr {$row_count + 1}]
  for {set k 0} {$k < $channel_count} {incr k} {
    set lower($k) {}
    set upper($k) {}
    set tie($k) ""
  }
  for {set k 0} {$k < $row_count} {incr k} {
    set row [lindex $row_names $k]
    foreach half {below above} {
      set sd_nets($half) {}
      set gate_nets($half) {}
    }
    foreach device $row_devices($row) {
      set inst [lindex $device 0]
      lassign [lindex $device 4] drain gate source
      add_net sd_nets($side($inst,drain)) $drain
      add_net sd_nets($side($inst,source)) $source
      add_net gate_nets($side($inst,gate)) $gate
    }
    # Tracks follow net_order, so that the two nets of a pair have mirrored
    # neighbours and no single net runs beside only one of them.
    foreach half {below above} {
      set nets [order_nets [lsort -unique [concat $sd_nets($half) $gate_nets($half)]]]
      if {$half eq "above"} {
        set lower([expr {$k + 1}]) $nets
      } else {
        set upper($k) $nets
      }
    }
  }
  set lower(0) [concat $array_lines $lower(0)]
  dict for {k kind} $ties { set tie($k) $kind }
  for {set k 0} {$k < $channel_count} {incr k} {
    if {$tie($k) ne ""} {
      set supply [expr {$tie($k) eq "ptap" ? "VSS" : "VDD"}]
      if {[lsearch -exact "$lower($k) $upper($k)" $supply] < 0} { set upper($k) [order_nets [concat $upper($k) $supply]] }
    }
  }

  # In the channels listed in shared_channels, a net that both rows reach
  # gets one track between the halves, which stubs from either side share.
  for {set k 0} {$k < $channel_count} {incr k} {
    set shared($k) {}
    foreach net $lower($k) {
      if {$k in $shared_channels && $net in $upper($k)} { lappend shared($k) $net }
    }
    set lower($k) [lmap net $lower($k) { expr {$net in $shared($k) ? [continue] : $net} }]
    set upper($k) [lmap net $upper($k) { expr {$net in $shared($k) ? [continue] : $net} }]
    set shared($k) [order_nets $shared($k)]
  }

  # Heights of tracks and rows
  set y $band_top
  for {set k 0} {$k < $channel_count} {incr k} {
    set tracks($k) {}
    set channel_low($k) $y
    set y [expr {$y + $row_clearance}]
    set previous ""
    foreach {group dir} [list lower 1 tie 0 shared 0 upper -1] {
      if {$group eq "tie"} {
        if {$tie($k) ne ""} {
          set tie_y($k) [expr {$y + 0.1 + $tie_space}]
          set y [expr {$y + $pitch + 0.2 + 2 * $tie_space}]
          set previous ""
        }
        continue
      }
      foreach net [set ${group}($k)] {
        # The two nets of a pair keep further apart where they run side by side
        if {$previous ne "" && [is_pair $net] && [partner $net] eq $previous} {
          set y [expr {$y + $pair_space}]
        }
        lappend tracks($k) [list $net $y $dir]
        set y [expr {$y + $pitch}]
        set previous $net
      }
    }
    set y [expr {$y - $pitch + $row_clearance}]
    set channel_high($k) $y
    if {$k == $row_count} { break }

    set row [lindex $row_names $k]
    set height 0
    foreach device $row_devices($row) {
      set bbox [lindex [dict get $devices [lindex $device 0]] 3]
      set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
    }
    set row_y($k) $y
    set row_top($k) [expr {$y + $height}]
    puts "row $row at y = [format %.2f $y] um"
    set y $row_top($k)
  }
  set height [snap [expr {$y + 0.4}]]

  # Spines on Metal4 join the tracks of a net across channels
  for {set k 0} {$k < $channel_count} {incr k} {
    foreach track $tracks($k) {
      lassign $track net ty dir
      lappend track_ys($net) $ty
      foreach d [expr {$dir == 0 ? {1 -1} : $dir}] { set track_at($k,$d,$net) $ty }
    }
  }
  set spine_nets {}
  set centre_nets {}
  foreach net [order_nets [array names track_ys]] {
    if {[llength $track_ys($net)] > 1 || $net in {tap tap_in}} {
      lappend spine_nets $net
      if {$net ni $supply_spines && $net ni $edge_spines} { lappend centre_nets $net }
    }
  }

  # Width and axis
  set half_width [expr {([llength $centre_nets] - 1) * $spine_pitch / 2.0 + 0.15}]
  foreach row $row_names {
    # A row's gap is one value, or one for each space between its devices
    set count [llength $row_devices($row)]
    if {[llength $row_gap($row)] == 1} { set row_gap($row) [lrepeat [expr {$count - 1}] $row_gap($row)] }
    lappend row_gap($row) 0
    set row_width($row) 0
    foreach device $row_devices($row) gap $row_gap($row) {
      set bbox [lindex [dict get $devices [lindex $device 0]] 3]
      set row_width($row) [expr {$row_width($row) + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
    }
    set half_width [expr {max($half_width, $row_width($row) / 2.0)}]
  }
  set width [snap [expr {2 * ($half_width + $margin)}]]
  set axis [expr {$width / 2.0}]
  set x [expr {$axis - ([llength $centre_nets] - 1) * $spine_pitch / 2.0}]
  foreach net $centre_nets {
    set spine($net) [snap $x]
    set x [expr {$x + $spine_pitch}]
  }
  set spine(VSS) [expr {$margin / 2.0}]
  foreach net $edge_spines { set spine($net) [expr {$margin / 2.0 + $spine_pitch}] }
  set spine(VDD) [expr {$width - $margin / 2.0}]

  # Devices. Each terminal is kept as {channel net x y direction}, with the
  # direction +1 where its stub rises to the channel above.
  set terminals {}
  for {set k 0} {$k < $row_count} {incr k} {
    set row [lindex $row_names $k]
    set x [expr {$axis - $row_width($row) / 2.0}]
    foreach device $row_devices($row) {
      set inst [lindex $device 0]
      lassign [dict get $devices $inst] nf nets cell bbox points
      lassign $bbox bx1 by1 bx2 by2
      set ox [snap [expr {$x - $bx1}]]
      set oy [snap [expr {$row_y($k) - $by1}]]
      set flip [expr {$ox > $axis + 0.01}]
      box position 0 0
      if {$flip} {
        getcell $cell h child 0 0 parent $ox $oy
      } else {
        getcell $cell child 0 0 parent $ox $oy
      }
      identify $inst
      set placed [device_terminals $nets $nf $points $ox $oy $flip]
      foreach t $placed {
        lassign $t net tx ty kind
        set up [expr {$side($inst,$kind) eq "above"}]
        set jog $tx
        if {$kind eq "gate" && $long_gate($inst)} { set kind long_gate }
        set beside_gate [expr {$side($inst,[lindex $t 3]) eq $side($inst,gate)}]
        lappend terminals [list [expr {$k + $up}] $net $tx $ty [expr {$up ? 1 : -1}] $kind $jog $beside_gate $inst]
      }
      set x [expr {$x + $bx2 - $bx1 + [lindex $row_gap($row) [lsearch -exact -index 0 $row_devices($row) $inst]]}]
    }
  }

  # Stubs that cross a long gate's track (its own device's, a pair net's
  # reaching its partner, those of a shared channel) would touch its via, so
  # the via steps sideways to the first place, mirrored on the right half,
  # that keeps clear of every such stub of another net.
  set stepped {}
  foreach t $terminals {
    lassign $t tk tnet tx tty dir kind
    if {$kind eq "long_gate"} {
      set outward [expr {$tx > $axis ? 1 : -1}]
      set pad_y $track_at($tk,$dir,$tnet)
      # A stub of its own net on the same device takes the via, else the
      # nearest clear step
      set candidates {}
      foreach u $terminals {
        lassign $u uk unet ux uy udir ukind ujog ubeside uinst
        if {$uinst eq [lindex $t 8] && $udir == $dir && $unet eq $tnet && $ukind ne "long_gate"} { lappend candidates $ux }
      }
      # The outer one first, so that the jog turns away from the neighbours
      set candidates [lsort -real [expr {$outward > 0 ? "-decreasing" : "-increasing"}] $candidates]
      foreach step {0 0.45 -0.45 0.6 -0.6 0.75 -0.75 0.9 -0.9 1.05 -1.05 1.2 -1.2} {
        lappend candidates [expr {$tx + $outward * $step}]
      }
      foreach candidate $candidates {
        set clear [expr {$candidate > 1.0 && $candidate < $width - 1.0}]
        foreach u $terminals {
          lassign $u uk unet ux uy udir ukind ujog ubeside uinst
          if {$uk != $tk || abs($ux - $candidate) >= 0.52 || ($unet eq $tnet && abs($ux - $candidate) < 0.01)} { continue }
          if {$uinst eq [lindex $t 8] && $ukind eq "long_gate"} { continue }
          set end $track_at($uk,$udir,$unet)
          if {[is_pair $unet] && [info exists track_at($uk,$udir,[partner $unet])]} {
            set other $track_at($uk,$udir,[partner $unet])
            set end [expr {$udir > 0 ? max($end, $other) : min($end, $other)}]
          }
          set pad_low [expr {$pad_y - ($dir > 0 ? 0.15 : 0.75)}]
          set pad_high [expr {$pad_y + ($dir > 0 ? 0.75 : 0.15)}]
          if {min($uy, $end) < $pad_high + 0.21 && max($uy, $end) > $pad_low - 0.21} { set clear 0 }
        }
        if {$clear} { break }
      }
      if {!$clear} { error "no place for the gate via of $tnet at [format %.2f $tx]" }
      lset t 6 $candidate
    }
    lappend stepped $t
  }
  set terminals $stepped

  # Ladder segment, its tap joined to the tap spine
  lassign [draw_segment [expr {$margin + 2.1}] 0.4 $width] tap_lo_y tap_y
  via via3 $spine(tap) $tap_y
  hline metal3 [expr {$margin + 2.1}] [expr {$spine(tap) + 0.15}] $tap_y 0.37
  lappend track_ys(tap) $tap_y
  set isolation_y [expr {($tap_lo_y + $tap_y) / 2.0}]
  draw_isolation $spine(tap_in) $isolation_y $tap_y
  lappend track_ys(tap_in) $isolation_y

  # Stubs on Metal2 and tracks on Metal3. The stub of a pair net reaches as
  # far as its partner's track, so that it crosses the same tracks as its
  # mirror image.
  for {set k 0} {$k < $channel_count} {incr k} {
    foreach track $tracks($k) {
      lassign $track net ty half
      set xs {}
      foreach t $terminals {
        lassign $t tk tnet tx tty dir kind
        if {$tk != $k || $tnet ne $net || ($half != 0 && $dir != $half)} { continue }
        lappend xs $tx
        if {$kind eq "long_gate"} {
          # Metal1 passes under the source and drain tracks of its own row
          set jog [lindex $t 6]
          if {$jog != $tx} {
            set bend [expr {$tty + $dir * 0.55}]
            vline metal1 $tx $tty $bend 0.2
            hline metal1 [expr {min($tx, $jog) - 0.1}] [expr {max($tx, $jog) + 0.1}] $bend 0.2
            # A track close above the bend leaves a notch between the bend
            # and the via's pad, which Metal1 fills
            if {$dir * ($ty - $bend) - 0.25 < 0.18} {
              rect metal1 [expr {$jog - 0.15}] $bend [expr {$jog + 0.15}] $ty
            }
            set tx $jog
            set tty $bend
            lappend xs $tx
          }
          vline metal1 $tx $tty $ty 0.2
          via via1 $tx $ty
          via via2 $tx $ty
          # The stacked pad is too small for Metal2 alone, so it grows away
          # from the row.
          # It stays inside the channel, clear of the devices' own Metal2.
          m2_pad $net $tx $ty
          set grown [expr {$ty + $dir * 0.6}]
          set grown [expr {min(max($grown, $channel_low($k) + 0.3), $channel_high($k) - 0.3)}]
          set short [expr {0.6 - abs($grown - $ty)}]
          m2_line $net $tx [expr {$ty - $dir * (0.15 + $short)}] $grown 0.2
          continue
        }
        if {$kind eq "gate"} {
          set rise [expr {$dir * $gate_via_rise}]
          vline metal1 $tx $tty [expr {$tty + $rise}] 0.2
          set tty [expr {$tty + $rise}]
          via via1 $tx $tty
          m2_pad $net $tx $tty
        } else {
          # Metal1 for the pad's area, turned away from a gate contact on the
          # stub's side
          set reach [expr {[lindex $t 7] ? -0.3 : 0.3}]
          vline metal1 $tx $tty [expr {$tty + $dir * $reach}] 0.2
        }
        set end $ty
        if {[is_pair $net] && [info exists track_at($k,$dir,[partner $net])]} {
          set other $track_at($k,$dir,[partner $net])
          set end [expr {$dir > 0 ? max($ty, $other) : min($ty, $other)}]
          m2_line $net $tx $tty $end 0.2
        } else {
          m2_line $net $tx $tty $ty 0.2
          if {abs($ty - $tty) < 0.6} {
            m2_line $net $tx [expr {($ty + $tty) / 2.0 - 0.3}] [expr {($ty + $tty) / 2.0 + 0.3}] 0.3
          }
        }
        via via2 $tx $ty
        m2_pad $net $tx $ty
      }
      if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via via3 $spine($net) $ty
      }
      set line [expr {$k == 0 && [lsearch -exact $array_lines $net] >= 0}]
      if {$line || [lsearch -exact $global_nets $net] >= 0} {
        hline metal3 0 $width $ty $track_width
        continue
      }
      set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
      set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
      if {$x2 - $x1 < 0.6} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]
        set x2 [expr {$x1 + 0.6}]
      }
      hline metal3 $x1 $x2 $ty $track_width
    }
    if {$tie($k) ne ""} {
      set supply [expr {$tie($k) eq "ptap" ? "VSS" : "VDD"}]
      set supply_y [expr {[info exists track_at($k,-1,$supply)] ? $track_at($k,-1,$supply) : $track_at($k,1,$supply)}]
      draw_tie $tie($k) $tie_y($k) $width $supply_y
      if {$k == 0} { set ::first_tie [list $tie_y(0) $supply_y] }
    }
    # Stubs of two nets must keep apart, which the table's order and the
    # device gaps have to ensure.
    foreach a $::m2_shapes {
      foreach b $::m2_shapes {
        lassign $a net_a ax1 ay1 ax2 ay2
        lassign $b net_b bx1 by1 bx2 by2
        set x_gap [expr {max($ax1, $bx1) - min($ax2, $bx2)}]
        set y_gap [expr {max($ay1, $by1) - min($ay2, $by2)}]
        set notch [expr {$net_a eq $net_b && (($x_gap > 0.001 && $x_gap < 0.205 && $y_gap < 0) || ($y_gap > 0.001 && $y_gap < 0.205 && $x_gap < 0))}]
        if {($net_a ne $net_b && $x_gap < 0.21 && $y_gap < 0.21) || $notch} {
          lappend ::collisions "$k $net_a [format %.2f $ax1] $net_b [format %.2f $bx1]"
        }
      }
    }
    set ::m2_shapes {}
  }

  if {$tap_cap ne ""} {
    lassign [draw_tap_cap $tap_cap $axis $spine(VSS) $spine(tap) $band_top $height] vss_y tap_cap_y
    lappend track_ys(VSS) $vss_y
    lappend track_ys(tap) $tap_cap_y
  }

  # Spines, a pair's two spanning the same height
  foreach net $spine_nets {
    set ys $track_ys($net)
    if {[is_pair $net]} { lappend ys {*}$track_ys([partner $net]) }
    vline metal4 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.3
  }
  paint_vias
  if {[info exists ::collisions]} { error "stubs collide: [join $::collisions {, }]" }

  # Wells, one for each run of pMOS rows with the N+ ties of its channels
  set bottom ""
  for {set k 0} {$k < $row_count} {incr k} {
    if {$row_model([lindex $row_names $k]) ne "pmos"} { continue }
    if {$bottom eq ""} {
      set bottom [expr {$row_y($k) - $nwell_overlap}]
      if {$tie($k) eq "ntap"} { set bottom [expr {min($bottom, $tie_y($k) - 0.2 - $nwell_overlap)}] }
    }
    set next [expr {$k + 1}]
    if {$next < $row_count && $row_model([lindex $row_names $next]) eq "pmos"} { continue }
    set top [expr {$row_top($k) + $nwell_overlap}]
    if {$tie($next) eq "ntap"} { set top [expr {max($top, $tie_y($next) + 0.2 + $nwell_overlap)}] }
    rect nwell 0 $bottom $width [expr {min($top, $height)}]
    set bottom ""
  }

  # Ports
  set index 1
  set points {}
  foreach {port net} $ports {
    set layer metal3
    switch $net {
      tap_lo { set px 0.3; set py $tap_lo_y }
      tap { set px [expr {$width - 0.3}]; set py $tap_lo_y }
      q - qb { set px $spine($net); set py [tcl::mathfunc::max {*}$track_ys($net)]; set layer metal4 }
      default { set px 0.3; set py [lindex $track_ys($net) 0] }
    }
    box values [snap $px] [snap $py] [snap $px] [snap $py]
    label $port c $layer
    port make $index
    lappend points $port [snap $px] [snap $py] $layer
    incr index
  }
  # The array reads its tile pitch and port places from here
  property pitch $width
  property port_points $points
  puts "cell $name: [format %.2f $width] um x [format %.2f $height] um"
  return [list $width $height]
}

# END CELL
# Segment 16 with the slice's band and first tie, so that every segment of the
# ladder has the same surroundings.
proc draw_end {name width} {
  global margin
  set ::current $name
  fresh_cell $name
  lassign [draw_segment [expr {$margin + 2.1}] 0.4 $width] low high
  lassign $::first_tie tie_y supply_y
  hline metal3 0 $width $supply_y 0.3
  draw_tie ptap $tie_y $width $supply_y
  paint_vias
  set index 1
  set points {}
  foreach {port x y} [list a 0.3 $low b [expr {$width - 0.3}] $low VSS 0.3 $supply_y] {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c metal3
    port make $index
    lappend points $port [snap $x] [snap $y] metal3
    incr index
  }
  property port_points $points
  puts "cell $name: [format %.2f $width] um x [format %.2f [expr {$supply_y + 0.6}]] um"
}

lassign [draw_slice slice] slice_width slice_height
draw_end slice_end $slice_width
writeall force
foreach cell {slice slice_end} {
  load $cell
  gds write $cell.gds
}
quit -noprompt
