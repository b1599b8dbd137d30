dash-thermo decision time, slice under test inside the whole converter

* Edges every 10 ns from 5 ns. Two samples at the low end of the range, then
* tap + 12.5 mV (edge 3, T rises); two at the high end, then tap - 12.5 mV
* (edge 6, T falls). The presets are the full-scale ends, so each decision
* follows the opposite one with the largest input step the converter sees.
.param period=10n first_edge=5n
.param tap_index = {tap}
.param overdrive = 12.5m
.param vtap = {vrefn + tap_index*(vrefp - vrefn)/16}
.param vlow = {vrefn} vhigh = {vrefp}
vin vin_src 0 pwl(0 {vlow} 20n {vlow} 20.1n {vtap + overdrive} 30n {vtap + overdrive}
+ 30.1n {vhigh} 50n {vhigh} 50.1n {vtap - overdrive})

.include $ROOT/benches/common/converter.spice

* SLICE UNDER TEST
* A zero-volt source names the output of the slice under test.
.if (tap_index == 1)
vprobe t1 t_dut 0
.elseif (tap_index == 2)
vprobe t2 t_dut 0
.elseif (tap_index == 3)
vprobe t3 t_dut 0
.elseif (tap_index == 4)
vprobe t4 t_dut 0
.elseif (tap_index == 5)
vprobe t5 t_dut 0
.elseif (tap_index == 6)
vprobe t6 t_dut 0
.elseif (tap_index == 7)
vprobe t7 t_dut 0
.elseif (tap_index == 8)
vprobe t8 t_dut 0
.elseif (tap_index == 9)
vprobe t9 t_dut 0
.elseif (tap_index == 10)
vprobe t10 t_dut 0
.elseif (tap_index == 11)
vprobe t11 t_dut 0
.elseif (tap_index == 12)
vprobe t12 t_dut 0
.elseif (tap_index == 13)
vprobe t13 t_dut 0
.elseif (tap_index == 14)
vprobe t14 t_dut 0
.elseif (tap_index == 15)
vprobe t15 t_dut 0
.endif

.csparam supply = {vdd}

.control
save v(xdut.clk) v(t_dut)
* The 20 ps print step no longer caps the step, so the quiet part of each
* cycle runs at up to 200 ps. Six settings at tt took 227 s against 416 s
* with the cap, and every delay moved by 4 ps or less (converter notes,
* Two cores).
tran 20p 60n 0 200p
let vhalf = supply / 2
set half = "$&vhalf"

* DECISIONS
meas tran clk_up when v(xdut.clk)=$half rise=3
meas tran clk_down when v(xdut.clk)=$half rise=6
meas tran level_before_up find v(t_dut) at=24n
meas tran level_before_down find v(t_dut) at=54n

* A decision still open when clk falls is lost, so it counts as the whole 5 ns phase.
let t_up = clk_up + 5n
let t_down = clk_down + 5n
meas tran t_up when v(t_dut)=$half rise=1 td=24n
meas tran t_down when v(t_dut)=$half fall=1 td=54n
if level_before_up > vhalf
  echo "decision: T was high before the rising decision, the preset failed"
  let t_up = clk_up + 5n
end
if level_before_down < vhalf
  echo "decision: T was low before the falling decision, the preset failed"
  let t_down = clk_down + 5n
end
let delay = min(max(t_up - clk_up, t_down - clk_down), 5n) * 1e9
echo "delay_ns = $&delay"
.endc

.end
