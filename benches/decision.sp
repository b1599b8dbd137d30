dash-thermo slice decision time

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
* Only taps 1 and 15 are wired. Any other tap leaves no node tap, so the run stops.
.param tap_index = {tap}
vrefp refp_src 0 {vrefp}
rrefp refp_src l16 10
vrefn refn_src 0 {vrefn}
rrefn refn_src l0 10
xs16 l15 l16 VSS segment
.if (tap_index == 1)
xdut vin l0 l1 clk clkb t tb VDD VSS slice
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
vtap tap l1 0
.elseif (tap_index == 15)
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
xdut vin l14 l15 clk clkb t tb VDD VSS slice
vtap tap l15 0
.endif

* INPUT
* 1.5 kohm gives one slice the kick area and time constant of fifteen behind 100 ohm.
vbase vbase 0 0.85
vstep vin_src vbase pwl(0 -100m 8n -100m 8.1n 12.5m 18n 12.5m 18.1n 100m 28n 100m 28.1n -12.5m)
rin vin_src vin 1.5k

* OUTPUT LOADS
ct t VSS 10f
ctb tb VSS 10f

.control
op
let vhalf = v(vdd) / 2
set half = "$&vhalf"
let vtap = v(tap)
alter vbase dc = $&vtap

save clk t vin tap
tran 20p 37n

* DECISIONS
meas tran clk_up when v(clk)=$half rise=2
meas tran clk_down when v(clk)=$half rise=4

* A decision that is still open when clk falls is lost, so it counts as the whole 5 ns phase.
let t_up = clk_up + 5n
let t_down = clk_down + 5n
meas tran t_up when v(t)=$half rise=1 td=12n
meas tran t_down when v(t)=$half fall=1 td=32n
let delay = min(max(t_up - clk_up, t_down - clk_down), 5n) * 1e9
echo "delay_ns = $&delay"

* KICKBACK
meas tran vin_a find v(vin) at=11.9n
meas tran vin_a_max max v(vin) from=12n to=17n
meas tran vin_a_min min v(vin) from=12n to=17n
meas tran vin_b find v(vin) at=31.9n
meas tran vin_b_max max v(vin) from=32n to=37n
meas tran vin_b_min min v(vin) from=32n to=37n
meas tran tap_a find v(tap) at=11.9n
meas tran tap_a_max max v(tap) from=12n to=17n
meas tran tap_a_min min v(tap) from=12n to=17n
meas tran tap_b find v(tap) at=31.9n
meas tran tap_b_max max v(tap) from=32n to=37n
meas tran tap_b_min min v(tap) from=32n to=37n
let vin_up = max(vin_a_max - vin_a, vin_b_max - vin_b) * 1e3
let vin_down = min(vin_a_min - vin_a, vin_b_min - vin_b) * 1e3
let tap_up = max(tap_a_max - tap_a, tap_b_max - tap_b) * 1e3
let tap_down = min(tap_a_min - tap_a, tap_b_min - tap_b) * 1e3
let kick_vin = vin_down
if abs(vin_up) > abs(vin_down)
  let kick_vin = vin_up
end
let kick_tap = tap_down
if abs(tap_up) > abs(tap_down)
  let kick_tap = tap_up
end
echo "kick_vin_mv = $&kick_vin"
echo "kick_tap_mv = $&kick_tap"
.endc

.end
