dash-thermo ladder kickback, near-Nyquist full-scale sine

* The clock stays low for the first 25 ns so that every tap has a quiet value.
.param period=10n first_edge=25n
.param samples=16 cycles=15
.param fin={cycles/(32*period)}
.param vmid={(vrefp + vrefn)/2} vamp={(vrefp - vrefn)/2}
vin vin_src 0 sin({vmid} {vamp} {fin} {first_edge} 0 0)

.include $ROOT/benches/common/converter.spice

.tran 50p {first_edge + samples*period} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(vin) v(vin_src) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4)
+ v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10)
+ v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
run
wrdata kickback.dat v(clk_pin) v(vin) v(vin_src) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3)
+ v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9)
+ v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
.endc
.end
