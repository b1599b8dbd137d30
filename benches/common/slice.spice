* One slice in the array's environment. The including deck sets tap_index
* and drives vin_src against vbase, which its .control block sets to the tap.

.include $ROOT/spice/slice.spice
.option method=gear reltol=1e-4

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0

* CLOCK
* One slice draws 26 fC from clk over a rising edge and its evaluation, and 2.2 fC from clkb (tt,
* taps 1 and 15, dummies included), so 22 fF and 1.9 fF at 1.2 V. The other fourteen slices are
* 300 fF and 26 fF.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk_pin 100
xclock clk_pin clk clkb VDD VSS clock_buffer
cclk clk VSS 300f
cclkb clkb VSS 26f

* LADDER
* Sixteen segments set the taps. The slice under test sits on the selected
* tap with its own segment shorted, so the device lines stay the same at
* every tap and a seed draws the same mismatch wherever it is placed.
vrefp refp_src 0 {vrefp}
rrefp refp_src l16 10
vrefn refn_src 0 {vrefn}
rrefn refn_src l0 10
xs1 l0 l1 VSS segment
xs2 l1 l2 VSS segment
xs3 l2 l3 VSS segment
xs4 l3 l4 VSS segment
xs5 l4 l5 VSS segment
xs6 l5 l6 VSS segment
xs7 l6 l7 VSS segment
xs8 l7 l8 VSS segment
xs9 l8 l9 VSS segment
xs10 l9 l10 VSS segment
xs11 l10 l11 VSS segment
xs12 l11 l12 VSS segment
xs13 l12 l13 VSS segment
xs14 l13 l14 VSS segment
xs15 l14 l15 VSS segment
xs16 l15 l16 VSS segment
xdut vin tap tap clk clkb t tb VDD VSS slice

* TAP SELECTION
.if (tap_index == 1)
vtap l1 tap 0
.elseif (tap_index == 2)
vtap l2 tap 0
.elseif (tap_index == 3)
vtap l3 tap 0
.elseif (tap_index == 4)
vtap l4 tap 0
.elseif (tap_index == 5)
vtap l5 tap 0
.elseif (tap_index == 6)
vtap l6 tap 0
.elseif (tap_index == 7)
vtap l7 tap 0
.elseif (tap_index == 8)
vtap l8 tap 0
.elseif (tap_index == 9)
vtap l9 tap 0
.elseif (tap_index == 10)
vtap l10 tap 0
.elseif (tap_index == 11)
vtap l11 tap 0
.elseif (tap_index == 12)
vtap l12 tap 0
.elseif (tap_index == 13)
vtap l13 tap 0
.elseif (tap_index == 14)
vtap l14 tap 0
.elseif (tap_index == 15)
vtap l15 tap 0
.endif

* INPUT
* 1.5 kohm gives one slice the kick area and time constant of fifteen behind 100 ohm.
vbase vbase 0 0.85
rin vin_src vin 1.5k

* OUTPUT LOADS
ct t VSS 10f
ctb tb VSS 10f
