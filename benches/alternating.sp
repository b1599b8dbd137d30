dash-thermo ladder settling, input alternating between the full-scale ends

* The clock stays low for the first 25 ns so that every tap has a quiet
* value. VIN moves at each falling edge, so sample n sees the low end for
* even n and the high end for odd n, and every slice toggles every sample.
.param period=10n first_edge=25n
.param samples=12
vin vin_src 0 pulse({vrefn} {vrefp} {first_edge + period/2} 100p 100p {period - 100p} {2*period})

.include $ROOT/benches/common/converter.spice

.tran 50p {first_edge + samples*period} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11)
+ v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
run
wrdata alternating.dat v(clk_pin) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4)
+ v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10)
+ v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
.endc
.end
