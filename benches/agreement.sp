dash-thermo ramp of 2 mV a sample for the model's agreement

.param period=10n first_edge=5n
.param lead=4 counted=200 step=2m

* counted sample i is taken at edge lead+i with VIN = vrefn + step/2 + i step
.param v_start={vrefn + step/2}
.param t_start={first_edge + lead*period}
.param t_end={t_start + counted*period}
.param v_end={v_start + counted*step}
vin vin_src 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})

.include $ROOT/benches/common/converter.spice

.tran 50p {first_edge + (lead + counted)*period} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(b0) v(b1) v(b2) v(b3)
run
wrdata agreement.dat v(clk_pin) v(b0) v(b1) v(b2) v(b3)
.endc
.end
