dash-thermo trip point of one slice inside the whole converter

* A ramp of 0.5 mV a sample from 20 mV below the ideal tap to 20 mV above,
* after four lead-in samples at its start. The ideal tap voltage is crossed
* between counted samples 39 and 40.
.param period=10n first_edge=5n
.param tap_index = {tap}
.param step = 0.5m
.param lead=4 counted=80
.param vtap = {vrefn + tap_index*(vrefp - vrefn)/16}
.param v_start = {vtap - 20m + step/2}
.param t_start = {first_edge + lead*period}
.param t_end = {t_start + counted*period}
vin vin_src 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_start + counted*step})

.include $ROOT/benches/common/converter.spice

.tran 50p {first_edge + (lead + counted)*period} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15)
run
wrdata trip.dat v(clk_pin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+ v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
