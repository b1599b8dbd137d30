Test logic through d_cosim on an ideal converter ramp

.param vdd=1.2
.param per=10n
.param vrefn=0.65 lsb=25m
.param step=6.25m

* SOURCES
* Edges at 5 ns + k per. The ideal converter's outputs follow each edge by
* 4 ns, so VIN steps at 9 ns + k per and T and B are taken from it directly.
vclk clk 0 pulse(0 {vdd} 5n 100p 100p {per/2-100p} {per})
vrst rst_n 0 pwl(0 0 32n 0 32.1n {vdd})
vtest test 0 pwl(0 0 202n 0 202.1n {vdd} 956n {vdd} 956.1n 0)
bvin vin 0 v = (time > 209n && time < 979n) ? 0.66 + {step} * min(max(floor((time - 289n) / {per}), 0), 61) : 0.8875

* IDEAL CONVERTER
* T[k] is high above tap k, and B follows the encoder's Gray-to-binary result.
btaps taps 0 v = floor((v(vin) - {vrefn}) / {lsb})
bt1  r1  0 v = {vdd} * (v(taps) > 0.5)
bt2  r2  0 v = {vdd} * (v(taps) > 1.5)
bt3  r3  0 v = {vdd} * (v(taps) > 2.5)
bt4  r4  0 v = {vdd} * (v(taps) > 3.5)
bt5  r5  0 v = {vdd} * (v(taps) > 4.5)
bt6  r6  0 v = {vdd} * (v(taps) > 5.5)
bt7  r7  0 v = {vdd} * (v(taps) > 6.5)
bt8  r8  0 v = {vdd} * (v(taps) > 7.5)
bt9  r9  0 v = {vdd} * (v(taps) > 8.5)
bt10 r10 0 v = {vdd} * (v(taps) > 9.5)
bt11 r11 0 v = {vdd} * (v(taps) > 10.5)
bt12 r12 0 v = {vdd} * (v(taps) > 11.5)
bt13 r13 0 v = {vdd} * (v(taps) > 12.5)
bt14 r14 0 v = {vdd} * (v(taps) > 13.5)
bt15 r15 0 v = {vdd} * (v(taps) > 14.5)
bb3 rb3 0 v = {vdd} * (v(taps) > 7.5)
bb2 rb2 0 v = {vdd} * ((v(taps) > 3.5) - (v(taps) > 7.5) + (v(taps) > 11.5))
bb1 rb1 0 v = {vdd} * ((v(taps) > 1.5) - (v(taps) > 3.5) + (v(taps) > 5.5) - (v(taps) > 7.5) + (v(taps) > 9.5) - (v(taps) > 11.5) + (v(taps) > 13.5))
bb0 rb0 0 v = {vdd} * ((v(taps) > 0.5) - (v(taps) > 1.5) + (v(taps) > 2.5) - (v(taps) > 3.5) + (v(taps) > 4.5) - (v(taps) > 5.5) + (v(taps) > 6.5) - (v(taps) > 7.5) + (v(taps) > 8.5) - (v(taps) > 9.5) + (v(taps) > 10.5) - (v(taps) > 11.5) + (v(taps) > 12.5) - (v(taps) > 13.5) + (v(taps) > 14.5))

* BRIDGES AND LOGIC
ain [rst_n test r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 rb3 rb2 rb1 rb0 clk]
+ [drst_n dtest dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0 dclk] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* Vector order is msb first: {rst_n, test, t[15:1], b[3:0], clk} and {sout_valid, sout, miss, pass}.
adut [drst_n dtest dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0 dclk]
+ [dsout_valid dsout dmiss dpass] logic
.model logic d_cosim simulation="$ROOT/build/cosim/test_logic_cosim.so" delay=100p

aout [dsout_valid dsout dmiss dpass] [sout_valid sout miss pass] level
.model level dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

.control
set num_threads=1
save clk test vin sout_valid sout miss pass
tran 0.5n 1250n

* VERDICT
meas tran pass_level find v(pass) at=1240n
meas tran miss_level find v(miss) at=1240n
let pass_flag = pass_level gt 0.5
let miss_flag = miss_level gt 0.5

* SHIFT-OUT
* SOUT is read in the middle of each SOUT_VALID cycle, T15 first.
meas tran valid_start when v(sout_valid)=0.5 rise=1
meas tran valid_end when v(sout_valid)=0.5 fall=1
let valid_cycles = (valid_end - valid_start) / 10n
let word = 0
let bit_index = 0
while bit_index lt 15
  let probe = valid_start + (bit_index + 0.5) * 10n
  meas tran bit_level find v(sout) at=$&probe
  let word = word * 2 + (bit_level gt 0.5)
  let bit_index = bit_index + 1
end
echo "pass = $&pass_flag"
echo "miss = $&miss_flag"
echo "sout_word = $&word"
echo "sout_valid_cycles = $&valid_cycles"
.endc

.end
