* RPPD LADDER SEGMENT
* 260 ohm/sq over 1.27/4 squares plus two heads of 35 ohm um/4 um gives 100 ohm.
.subckt segment a b VSS
xr1 a b VSS rppd w=4e-6 l=1.27e-6 m=1 b=0
.ends

* COMPARATOR SLICE
.subckt slice vin tap_lo tap clk clkb t tb VDD VSS
xcomparator vin tap clk clkb outp outn VDD VSS comparator
xlatch outp outn t tb VDD VSS sr_latch
xsegment tap_lo tap VSS segment
xcap tap VSS tap_cap
.ends
