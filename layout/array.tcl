# Tiles fifteen slices and the end cell into the slice array, reading the
# cells that layout/slice.tcl saved in $LAYOUT_DIR. Run with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $out
set slices 15

# Pitch and port places of the tiles, which layout/slice.tcl stores
load slice
set pitch [property pitch]
set points [property port_points]
if {$pitch eq "" || $points eq ""} { error "slice.mag lacks its pitch or port places; run layout/slice.tcl first" }
foreach {label x y layer} $points { set at($label) [list $x $y] }
load slice_end
foreach {label x y layer} [property port_points] { set at($label) [list $x $y] }

# Tiles abut on the ladder, the rails and the array lines
file delete -force slice_array.mag
load slice_array
for {set k 1} {$k <= $slices} {incr k} {
  box position 0 0
  getcell slice child 0 0 parent [expr {($k - 1) * $pitch}] 0
  identify xslice$k
}
box position 0 0
getcell slice_end child 0 0 parent [expr {$slices * $pitch}] 0
identify xend

# Ports, each on a patch of its metal in the top cell
proc port_label {name x y layer index} {
  box values [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  paint $layer
  box values $x $y $x $y
  label $name c $layer
  port make $index
}
set index 1
lassign $at(vin) x y
port_label vin $x $y metal3 $index; incr index
lassign $at(tap_lo) x y
port_label refn $x $y metal3 $index; incr index
lassign $at(b) x y
port_label refp [expr {$x + $slices * $pitch}] $y metal3 $index; incr index
# The clock buffer feeds clk and clkb at the middle tile, so that the far ends
# of the 0.3 um Metal3 lines see half the line's resistance.
foreach label {clk clkb} {
  lassign $at($label) x y
  port_label $label [expr {$x + 7 * $pitch}] $y metal3 $index; incr index
}
foreach label {t tb} {
  for {set k 1} {$k <= $slices} {incr k} {
    lassign $at($label) x y
    port_label $label$k [expr {$x + ($k - 1) * $pitch}] $y metal4 $index
    incr index
  }
}
foreach label {VDD VSS} {
  lassign $at($label) x y
  port_label $label $x $y metal3 $index; incr index
}

select top cell
puts "cell slice_array: [box values]"
save slice_array
gds write slice_array.gds
quit -noprompt
