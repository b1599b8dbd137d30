dash-thermo power, near-Nyquist full-scale sine at 100 MS/s

.param period=10n first_edge=5n
.param samples=32 cycles=15
.param fin={cycles/(samples*period)}
.param vmid={(vrefp + vrefn)/2} vamp={(vrefp - vrefn)/2}
vin vin_src 0 sin({vmid} {vamp} {fin} 0 0 0)

.include $ROOT/benches/common/converter.spice

* UNGATED TEST-LOGIC CELLS
* Only the synchroniser and the clock gate see the clock in normal mode, and
* the first register stage sees B and T, so they run as kit-cell transistors
* here, the cells of the routed logic.
* TEST is low, RST_N high.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vtest test 0 0
vrst rst_n 0 {vdd}
xsync1 sync1 clk_pin test rst_n vdd 0 sg13g2_dfrbpq_1
xsync2 sync2 clk_pin sync1 rst_n vdd 0 sg13g2_dfrbpq_1
xgate gclk clk_pin sync2 vdd 0 sg13g2_lgcp_1
cgclk gclk 0 20f

* FIRST REGISTER STAGE
* The gated clock rests low, so the master latches of the registers that take
* B and T stay open and follow the converter's outputs every sample.
xreg_b0 reg_b0 gclk b0 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_b1 reg_b1 gclk b1 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_b2 reg_b2 gclk b2 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_b3 reg_b3 gclk b3 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t1 reg_t1 gclk t1 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t2 reg_t2 gclk t2 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t3 reg_t3 gclk t3 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t4 reg_t4 gclk t4 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t5 reg_t5 gclk t5 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t6 reg_t6 gclk t6 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t7 reg_t7 gclk t7 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t8 reg_t8 gclk t8 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t9 reg_t9 gclk t9 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t10 reg_t10 gclk t10 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t11 reg_t11 gclk t11 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t12 reg_t12 gclk t12 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t13 reg_t13 gclk t13 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t14 reg_t14 gclk t14 rst_n vdd 0 sg13g2_dfrbpq_1
xreg_t15 reg_t15 gclk t15 rst_n vdd 0 sg13g2_dfrbpq_1

.tran 50p {first_edge + (samples + 2)*period + 1n} 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) i(vdd) i(vrefp)
run
wrdata power.dat v(clk_pin) i(vdd) i(vrefp)
.endc
.end
