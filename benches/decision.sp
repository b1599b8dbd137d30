dash-thermo slice decision time

.param tap_index = {tap}
.include $ROOT/benches/common/slice.spice

* INPUT STEPS
vstep vin_src vbase pwl(0 -100m 8n -100m 8.1n 12.5m 18n 12.5m 18.1n 100m 28n 100m 28.1n -12.5m)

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
