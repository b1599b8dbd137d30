Clock buffer testbench, fifteen slices on the array line

.csparam supply = {vdd}

VDD vdd 0 {vdd}
VSLICES vdd_slices 0 {vdd}  $ comparators on their own supply, so power_uw is the buffer alone
VSS vss 0 0

* CLK PIN
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_source clk_pin 100

xdut clk_pin clk_8 clkb_8 vdd vss clock_buffer

* ARRAY LINES
* The drawn line is a 0.3 um Metal3 track, 6.7 ohm over the 19.6 um slice
* pitch at 0.103 ohm/sq. Its capacitance is extracted with each slice. The
* buffer feeds both lines at slice 8.
rclk1 clk_1 clk_2 6.7
rclk2 clk_2 clk_3 6.7
rclk3 clk_3 clk_4 6.7
rclk4 clk_4 clk_5 6.7
rclk5 clk_5 clk_6 6.7
rclk6 clk_6 clk_7 6.7
rclk7 clk_7 clk_8 6.7
rclk9 clk_8 clk_9 6.7
rclk10 clk_9 clk_10 6.7
rclk11 clk_10 clk_11 6.7
rclk12 clk_11 clk_12 6.7
rclk13 clk_12 clk_13 6.7
rclk14 clk_13 clk_14 6.7
rclk15 clk_14 clk_15 6.7

rclkb1 clkb_1 clkb_2 6.7
rclkb2 clkb_2 clkb_3 6.7
rclkb3 clkb_3 clkb_4 6.7
rclkb4 clkb_4 clkb_5 6.7
rclkb5 clkb_5 clkb_6 6.7
rclkb6 clkb_6 clkb_7 6.7
rclkb7 clkb_7 clkb_8 6.7
rclkb9 clkb_8 clkb_9 6.7
rclkb10 clkb_9 clkb_10 6.7
rclkb11 clkb_10 clkb_11 6.7
rclkb12 clkb_11 clkb_12 6.7
rclkb13 clkb_12 clkb_13 6.7
rclkb14 clkb_13 clkb_14 6.7
rclkb15 clkb_14 clkb_15 6.7

* SLICES
* Real slices load the line. VIN sits half an LSB above tap 8, so the
* slices decide both ways. Each tap is a source, and each slice's segment
* draws its current from the sources, not from either supply.
vin vin 0 {vrefn + 8.5*(vrefp - vrefn)/16}
vtap0 tap0 0 {vrefn + 0*(vrefp - vrefn)/16}
vtap1 tap1 0 {vrefn + 1*(vrefp - vrefn)/16}
vtap2 tap2 0 {vrefn + 2*(vrefp - vrefn)/16}
vtap3 tap3 0 {vrefn + 3*(vrefp - vrefn)/16}
vtap4 tap4 0 {vrefn + 4*(vrefp - vrefn)/16}
vtap5 tap5 0 {vrefn + 5*(vrefp - vrefn)/16}
vtap6 tap6 0 {vrefn + 6*(vrefp - vrefn)/16}
vtap7 tap7 0 {vrefn + 7*(vrefp - vrefn)/16}
vtap8 tap8 0 {vrefn + 8*(vrefp - vrefn)/16}
vtap9 tap9 0 {vrefn + 9*(vrefp - vrefn)/16}
vtap10 tap10 0 {vrefn + 10*(vrefp - vrefn)/16}
vtap11 tap11 0 {vrefn + 11*(vrefp - vrefn)/16}
vtap12 tap12 0 {vrefn + 12*(vrefp - vrefn)/16}
vtap13 tap13 0 {vrefn + 13*(vrefp - vrefn)/16}
vtap14 tap14 0 {vrefn + 14*(vrefp - vrefn)/16}
vtap15 tap15 0 {vrefn + 15*(vrefp - vrefn)/16}
xslice1 vin tap0 tap1 clk_1 clkb_1 t1 tb1 vdd_slices vss slice
xslice2 vin tap1 tap2 clk_2 clkb_2 t2 tb2 vdd_slices vss slice
xslice3 vin tap2 tap3 clk_3 clkb_3 t3 tb3 vdd_slices vss slice
xslice4 vin tap3 tap4 clk_4 clkb_4 t4 tb4 vdd_slices vss slice
xslice5 vin tap4 tap5 clk_5 clkb_5 t5 tb5 vdd_slices vss slice
xslice6 vin tap5 tap6 clk_6 clkb_6 t6 tb6 vdd_slices vss slice
xslice7 vin tap6 tap7 clk_7 clkb_7 t7 tb7 vdd_slices vss slice
xslice8 vin tap7 tap8 clk_8 clkb_8 t8 tb8 vdd_slices vss slice
xslice9 vin tap8 tap9 clk_9 clkb_9 t9 tb9 vdd_slices vss slice
xslice10 vin tap9 tap10 clk_10 clkb_10 t10 tb10 vdd_slices vss slice
xslice11 vin tap10 tap11 clk_11 clkb_11 t11 tb11 vdd_slices vss slice
xslice12 vin tap11 tap12 clk_12 clkb_12 t12 tb12 vdd_slices vss slice
xslice13 vin tap12 tap13 clk_13 clkb_13 t13 tb13 vdd_slices vss slice
xslice14 vin tap13 tap14 clk_14 clkb_14 t14 tb14 vdd_slices vss slice
xslice15 vin tap14 tap15 clk_15 clkb_15 t15 tb15 vdd_slices vss slice

.control
save clk_pin clk_1 clk_8 clk_15 clkb_1 clkb_8 clkb_15 i(VDD)
tran 5p 31n 0 20p

* EDGE TIMES IN THE THIRD CYCLE
* First crossing of 10, 50 and 90% in each direction, from 21 to 31 ns
let window_start = 20n
let window_end = 30n
let n = length(time)
let time_left = time[0,n-2]
let time_right = time[1,n-1]
let late = time_left ge window_start
let early = time_right lt window_end
foreach signal clk_pin clk_1 clk_8 clk_15 clkb_1 clkb_8 clkb_15
  let left = v($signal)[0,n-2]
  let right = v($signal)[1,n-1]
  foreach percent 10 50 90
    let level = supply*$percent/100
    let crossing = time_left + (level - left)*(time_right - time_left)/(right - left + (right eq left))
    let rising = late and early and (left lt level) and (right ge level)
    let falling = late and early and (left gt level) and (right le level)
    let rise_{$signal}_{$percent} = vecmin(rising*crossing + (1 - rising)*1)
    let fall_{$signal}_{$percent} = vecmin(falling*crossing + (1 - falling)*1)
  end
end

* FIGURES
let edges = vector(4)
let edges[0] = rise_clk_15_90 - rise_clk_15_10
let edges[1] = fall_clk_15_10 - fall_clk_15_90
let edges[2] = rise_clkb_15_90 - rise_clkb_15_10
let edges[3] = fall_clkb_15_10 - fall_clkb_15_90
let edge = vecmax(edges)*1e12

let skews = vector(8)
let skews[0] = abs(rise_clk_15_50 - rise_clk_8_50)
let skews[1] = abs(fall_clk_15_50 - fall_clk_8_50)
let skews[2] = abs(rise_clkb_15_50 - rise_clkb_8_50)
let skews[3] = abs(fall_clkb_15_50 - fall_clkb_8_50)
let skews[4] = abs(rise_clk_1_50 - rise_clk_8_50)
let skews[5] = abs(fall_clk_1_50 - fall_clk_8_50)
let skews[6] = abs(rise_clkb_1_50 - rise_clkb_8_50)
let skews[7] = abs(fall_clkb_1_50 - fall_clkb_8_50)
let skew = vecmax(skews)*1e12

let delays = vector(2)
let delays[0] = rise_clk_15_50 - rise_clk_pin_50
let delays[1] = fall_clk_15_50 - fall_clk_pin_50
let delay = vecmax(delays)*1e9

* clkb falls as clk rises and the other way round
let offsets = vector(2)
let offsets[0] = abs(fall_clkb_15_50 - rise_clk_15_50)
let offsets[1] = abs(rise_clkb_15_50 - fall_clk_15_50)
let offset = vecmax(offsets)*1e12

let current_left = i(VDD)[0,n-2]
let current_right = i(VDD)[1,n-1]
let cycle = late and early
let charge = mean(cycle*(current_left + current_right)/2*(time_right - time_left))*(n - 1)
let power = -supply*charge/(window_end - window_start)*1e6

echo "edge_ps = $&edge"
echo "skew_ps = $&skew"
echo "delay_ns = $&delay"
echo "power_uw = $&power"
echo "clk_clkb_offset_ps = $&offset"
.endc

.end
