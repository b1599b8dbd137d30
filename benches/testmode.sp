dash-thermo test mode, a clean window then one with a planted fall

* Edge n of CLK is at first_edge + n*period. TEST and RST_N change 3 ns
* after an edge. Window 1 ramps at 6.25 mV a sample (four samples a code).
* Window 2 steps VIN down on the TEST edge, ramps through codes 0 to 2 and
* then falls to code 1, so it must end in MISS with only T1 captured.
.param period=10n first_edge=5n
.param lsb={(vrefp - vrefn)/16}
.param v_low={vrefn + lsb/8}
.param v_high={v_low + 63*lsb/4}
.param v_fall={vrefn + 1.5*lsb}
.func edge(n) {first_edge + n*period}

* TESTER
vrst rst_n 0 pwl(0 0 {edge(1) + 3n} 0 {edge(1) + 3.1n} {vdd})
vtest test 0 pwl(0 0 {edge(2) + 3n} 0 {edge(2) + 3.1n} {vdd}
+ {edge(82) + 3n} {vdd} {edge(82) + 3.1n} 0
+ {edge(104) + 3n} 0 {edge(104) + 3.1n} {vdd}
+ {edge(136) + 3n} {vdd} {edge(136) + 3.1n} 0)
vin vin_src 0 pwl(0 {v_low} {edge(11)} {v_low} {edge(74)} {v_high}
+ {edge(104) + 3n} {v_high} {edge(104) + 3.1n} {v_low}
+ {edge(113)} {v_low} {edge(124)} {v_low + 11*lsb/4}
+ {edge(124) + 5n} {v_low + 11*lsb/4} {edge(124) + 5.1n} {v_fall}
+ {edge(128) + 5n} {v_fall} {edge(128) + 5.1n} {v_high})

.include $ROOT/benches/common/converter.spice

* TEST LOGIC THROUGH D_COSIM
* Vector order is top bit first: {rst_n, test, t[15:1], b[3:0], clk} and
* {sout_valid, sout, miss, pass}.
ain [rst_n test t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 clk_pin]
+ [drst_n dtest dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ db3 db2 db1 db0 dclk] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

alogic [drst_n dtest dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
+ db3 db2 db1 db0 dclk] [dsout_valid dsout dmiss dpass] logic
.model logic d_cosim simulation="$ROOT/build/cosim/test_logic_cosim.so" delay=100p

aout [dsout_valid dsout dmiss dpass] [sout_valid sout miss pass] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.tran 50p {edge(158) + 1n} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(test) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(sout) v(sout_valid) v(pass) v(miss)
run
wrdata testmode.dat v(clk_pin) v(test) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4)
+ v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(sout)
+ v(sout_valid) v(pass) v(miss)
.endc
.end
