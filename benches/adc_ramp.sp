dash-thermo full-span ramp, four lead-in samples then 64 counted

.param period=10n first_edge=5n
.param lsb={(vrefp - vrefn)/16}
.param lead=4 counted=64

* counted sample i is taken at edge lead+i with VIN = vrefn + (i + 0.5) lsb/4
.param v_start={vrefn + lsb/8}
.param t_start={first_edge + lead*period}
.param t_end={t_start + counted*period}
.param v_end={v_start + counted*lsb/4}
vin vin_src 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})

.include $ROOT/benches/common/converter.spice

.tran 50p {first_edge + (lead + counted)*period} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
run
wrdata adc_ramp.dat v(clk_pin) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
