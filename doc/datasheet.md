dash-thermo datasheet
=====================

dash-thermo is a 4-bit flash converter for 100 MS/s on IHP SG13G2. It
samples VIN at the rising edge of CLK with fifteen double-tail comparators
against a sixteen-segment rppd ladder, latches the thermometer word in SR
latches and encodes it through transmission-gate muxes into B[3:0]. There is
no sample-and-hold and no trim. A production test mode checks one ramp and
reports PASS or MISS with a captured thermometer word.

All figures are from ngspice with the kit's models, with the comparator
slice simulated from its extracted layout and the clock buffer and encoder
from their schematics, in the sign-off run named in the README (commit
3c38a63).

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| REFP, REFN | analog in | 1.05 V, 0.65 V | ladder ends, from reference buffers of at most 10 ohm |
| VIN | analog in | 0.65 to 1.05 V | converter input, driven from 100 ohm, the source resistance that the thresholds assume |
| CLK | in | 100 MHz, 50% duty | sampling at the rising edge |
| B[3:0] | out | CMOS | binary code |
| TEST | in | CMOS, asynchronous | production test mode |
| RST_N | in | CMOS, asynchronous | resets the test logic, active low |
| PASS, MISS | out | CMOS | test verdict |
| SOUT, SOUT_VALID | out | CMOS | captured thermometer word, T15 first |

Operating conditions
--------------------

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 85 C |
| LSB | 25 mV (REFP - REFN over 16) |
| Sample rate | 100 MS/s |

Characteristics
---------------

| Parameter | Condition | Value |
|---|---|---|
| Codes on a full-span ramp, four samples a code | tt, ss, ff, each at -40 and 85 C, and ff at 1.08 V, 85 C | 0 to 15 in order, no missing code, at most one code from ideal |
| Decision time, 12.5 mV overdrive | taps 1 and 15, every corner | 1.18 to 2.21 ns |
| Input-referred offset sigma | tt, 30 draws, tap 1 / tap 15 | 2.81 mV / 3.80 mV |
| Power | 1.2 V, 27 C, near-Nyquist sine | 0.901 mW, of which 0.297 mW ladder |
| B settled after CLK | worst at ss and 85 C | 4.27 ns |
| Tap settling before the next edge | every corner, full-scale alternating input | within 0.47 mV |
| Tap kick, peak | every corner, near-Nyquist sine | 52 to 62 mV |

The transitions of the ramp lie within one sample (6.25 mV) of ideal at
every corner and temperature end except ss at -40 C, where they lie within
two. The thresholds assume a VIN source of 100 ohm, because each comparator's
tap input carries a matching 1.5 kohm so that the input pair's kick is common
mode. A 50 or 200 ohm source moves the thresholds by about -4 to -8 mV or +8
to +15 mV.

![Codes of the typical ramp](plots/ramp_tt.png)

Test mode
---------

The test logic, its window rules and the tester rules are described in the
test logic notes. In short, with TEST high the logic checks that the code
never falls or skips and that all sixteen codes appear. When TEST falls it
raises PASS or MISS and shifts out fifteen bits of the captured word on
SOUT. The tester ramps at 5 to 6.25 mV a sample and holds VIN for eight
cycles at each TEST edge.
