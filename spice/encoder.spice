.subckt encoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ b0 b1 b2 b3 VDD VSS

* GRAY BIT 2
xg2 t4 VSS t12 tb12 g2 VDD VSS tg_mux

* GRAY BIT 1
xg1_high t10 VSS t14 tb14 g1_high VDD VSS tg_mux
xg1 t2 g1_high t6 tb6 g1_pass VDD VSS tg_mux

* GRAY BIT 0
xg0_15 t13 VSS t15 tb15 g0_15 VDD VSS tg_mux
xg0_11 t9 g0_15 t11 tb11 g0_11 VDD VSS tg_mux
xg0_7 t5 g0_11 t7 tb7 g0_7 VDD VSS tg_mux
xg0 t1 g0_7 t3 tb3 g0_pass VDD VSS tg_mux

* LEVEL RESTORE
* Up to four gates in series leave G0 with a 0.7 ns edge at the slow corner,
* which the XOR would see as a long crowbar. Buffer G0 and G1 first.
xrestore1 g1_pass g1 VDD VSS out_buffer
xrestore0 g0_pass g0 VDD VSS out_buffer

* GRAY TO BINARY
xb2 g2 t8 b2_int VDD VSS xor2
xb1 g1 b2_int b1_int VDD VSS xor2
xb0 g0 b1_int b0_int VDD VSS xor2

* OUTPUT DRIVERS
xout3 t8 b3 VDD VSS out_buffer
xout2 b2_int b2 VDD VSS out_buffer
xout1 b1_int b1 VDD VSS out_buffer
xout0 b0_int b0 VDD VSS out_buffer

.ends encoder
