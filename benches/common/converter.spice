* Whole converter in its bench environment. The including deck sets
* first_edge and period and drives vin_src.

.include $ROOT/spice/slice.spice
.include $ROOT/spice/encoder.spice
.include $ROOT/spice/adc_core.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10

* INPUT SOURCE IMPEDANCE
rin vin_src vin 100

* CLOCK, 100 ps edges through 100 ohm, 50% point of the first rise at first_edge
vclk clk_src 0 pulse(0 {vdd} {first_edge - 50p} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk_pin 100

xdut vin refp refn clk_pin b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdd 0 adc_core

* OUTPUT LOADS, a test-logic input and its wire
cb0 b0 0 10f
cb1 b1 0 10f
cb2 b2 0 10f
cb3 b3 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f
ct9 t9 0 10f
ct10 t10 0 10f
ct11 t11 0 10f
ct12 t12 0 10f
ct13 t13 0 10f
ct14 t14 0 10f
ct15 t15 0 10f

* The ramp, agreement, power, kickback, alternating, trip and test-mode
* decks run .tran 50p STOP 0 200p. Without the 200 ps maximum step ngspice
* caps its step at the 50 ps print step, and the quiet part of each cycle
* costs about a third of the time points. At tt with 85 C, adc_ramp gave the
* same codes and its B and T times within 7 ps in 301 and 322 s against
* 404 s (converter notes, CI time). The decision deck prints at 20 ps with the
* same 200 ps maximum step.
.option method=gear reltol=1e-4
