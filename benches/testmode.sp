dash-thermo test mode, a clean window then one with a planted fall

* Edge n of CLK is at first_edge + n*period. RST_N and TEST change 3 ns after
* an edge, and RST_N is released two cycles before TEST rises. Window 1 ramps
* at four samples a code. Window 2 opens at edge 102, after SOUT_VALID of
* window 1 falls, holds code 0 for eight samples, steps through codes 1 and 2
* and falls to code 1 at sample 115, so it must end in MISS with only T1
* captured. TEST falls at edge 120, so that the judging script, which leaves
* out four samples at either TEST edge, still reads the failing sample and the
* one after it.
.param period=10n first_edge=5n
.param lsb={(vrefp - vrefn)/16}
.param v_low={vrefn + lsb/8}
.param v_high={v_low + 63*lsb/4}
.param v_code1={vrefn + 1.5*lsb}
.param v_code2={vrefn + 2.5*lsb}
.func edge(n) {first_edge + n*period}

* TESTER
vrst rst_n 0 pwl(0 0 {edge(0) + 3n} 0 {edge(0) + 3.1n} {vdd})
vtest test 0 pwl(0 0 {edge(2) + 3n} 0 {edge(2) + 3.1n} {vdd}
+ {edge(82) + 3n} {vdd} {edge(82) + 3.1n} 0
+ {edge(102) + 3n} 0 {edge(102) + 3.1n} {vdd}
+ {edge(120) + 3n} {vdd} {edge(120) + 3.1n} 0)
vin vin_src 0 pwl(0 {v_low} {edge(11)} {v_low} {edge(74)} {v_high}
+ {edge(102) + 3n} {v_high} {edge(102) + 3.1n} {v_low}
+ {edge(110) + 5n} {v_low} {edge(110) + 5.1n} {v_code1}
+ {edge(112) + 5n} {v_code1} {edge(112) + 5.1n} {v_code2}
+ {edge(114) + 5n} {v_code2} {edge(114) + 5.1n} {v_code1})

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

.tran 50p {edge(142) + 1n} 0 200p

* ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE instance, which
* nearly doubles the time points, so xtrtol restores the 7 that the other
* converter decks run with. signoff sim at all three corners gave the same B, T,
* PASS, MISS and words at every counted sample as without it (converter notes,
* Test-mode time step).
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(clk_pin) v(test) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(sout) v(sout_valid) v(pass) v(miss)
run
wrdata testmode.dat v(clk_pin) v(test) v(b0) v(b1) v(b2) v(b3) v(t1) v(t2) v(t3) v(t4)
+ v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(sout)
+ v(sout_valid) v(pass) v(miss)
.endc
.end
