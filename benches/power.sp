dash-thermo power, near-Nyquist full-scale sine at 100 MS/s

.param period=10n first_edge=5n
.param samples=32 cycles=15
.param fin={cycles/(samples*period)}
.param vmid={(vrefp + vrefn)/2} vamp={(vrefp - vrefn)/2}
vin vin_src 0 sin({vmid} {vamp} {fin} 0 0 0)

.include $ROOT/benches/common/converter.spice

* UNGATED TEST-LOGIC CELLS
* Only the synchroniser and the clock gate see the clock in normal mode,
* so they run as kit-cell transistors here, the cells of the routed logic.
* TEST is low, RST_N high.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vtest test 0 0
vrst rst_n 0 {vdd}
xsync1 sync1 clk_pin test rst_n vdd 0 sg13g2_dfrbpq_1
xsync2 sync2 clk_pin sync1 rst_n vdd 0 sg13g2_dfrbpq_1
xgate gclk clk_pin sync2 vdd 0 sg13g2_lgcp_1
cgclk gclk 0 20f

.tran 50p {first_edge + (samples + 2)*period + 1n}

.control
set wr_singlescale
set wr_vecnames
save v(clk_pin) i(vdd) i(vrefp)
run
wrdata power.dat v(clk_pin) i(vdd) i(vrefp)
.endc
.end
