dash-thermo datasheet
=====================

dash-thermo is a 4-bit flash converter for 100 MS/s on IHP SG13G2, built
from sg13_lv_nmos and sg13_lv_pmos. Fifteen double-tail comparators sample
VIN at the rising edge of CLK against the taps of a sixteen-segment rppd
ladder. An SR latch behind each comparator holds its bit through reset, and
a transmission-gate MUX encoder turns the thermometer word into Gray code
and then into B[3:0]. There is no sample-and-hold and no trim. A production
test mode checks one ramp and reports PASS or MISS with a captured
thermometer word.

Each figure below names its source and its run. The sources are the
extracted layout of the comparator slice (with the clock buffer, encoder
and logic cells from their schematics), the schematic, and the behavioural
Python model, whose parameters come from block simulations at the same
corner. `run` stands for the `signoff run signoff/dash_thermo.toml` of
`make signoff` on eight cores in the tree of commit 653d372, and `sim` for
one bench of that configuration (README, Results). The plots are drawn from
the same run.

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply and ground |
| REFP, REFN | analog in | 1.05 V, 0.65 V | ladder ends, from reference buffers of at most 10 ohm |
| VIN | analog in | 0.65 to 1.05 V | converter input, driven from 100 ohm |
| CLK | in | 100 MHz, 50% duty | sampling at the rising edge |
| B[3:0] | out | CMOS | binary code, valid 4.5 ns after a rising edge until 0.5 ns after the next; a sample within a fraction of a millivolt of a threshold can settle later, up to the falling clock edge and past it |
| T[15:1] | internal | CMOS | thermometer word, to the encoder and the test logic |
| TEST | in | CMOS, asynchronous | production test mode |
| RST_N | in | CMOS, asynchronous | resets the test logic, active low |
| PASS, MISS | out | CMOS | test verdict, held until the next window opens or RST_N falls |
| SOUT, SOUT_VALID | out | CMOS | captured thermometer word, T15 first, one bit a cycle |

Operating conditions
--------------------

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| Junction temperature | -40 to 85 C |
| REFP, REFN | 1.05 V and 0.65 V, source resistance at most 10 ohm |
| LSB | 25 mV (REFP - REFN over 16) |
| VIN source resistance | 100 ohm |
| Sample rate | 100 MS/s, CLK with edges of about 100 ps |
| Output load | 10 fF on each B and T |

The thresholds assume a VIN source of 100 ohm, because each comparator's
tap input carries a matching 1.5 kohm so that the kick of the input pair is
common mode. A 50 ohm or 200 ohm source moves the thresholds by about -4 to
-8 mV or +8 to +15 mV (lone slice, design review K2).

Characteristics
---------------

| Parameter | Condition | Min | Typ | Max | Source, run |
|---|---|---|---|---|---|
| Resolution | | | 4 bits | | |
| Sample rate | | | 100 MS/s | | |
| Codes on a full-span ramp, four samples a code | tt, ss, ff, each at -40 and 85 C, and ff at 1.08 V, 85 C | | 0 to 15 in order, none missing, none more than one code off | | extracted, `run` |
| DNL, no mismatch | ss_1v08_m40 | -0.11 LSB | | | model, `run` |
| INL, no mismatch | ss_1v08_m40 | -0.21 LSB | | | model, `run` |
| Offset error (first transition less ideal), no mismatch | ss_1v08_m40 | | -4.7 mV | | model, `run` |
| Draws with every DNL and INL within 0.75 LSB, of 200 | ss_1v08_m40, seeds 1 to 3 | 1.00 | 1.00 | | model on a mismatch run of 158 extracted slices, `run` |
| Transition levels, model against transistors | tt, 2 mV a sample | | | 2.0 mV apart | model and extracted, `run` |
| SNDR, 49.7 MHz full-scale sine, reached by 95% of draws | ss_1v08_m40 | 23.72 dB | 23.73 dB | | model, `run` |
| Comparator offset sigma, 30 draws | tt, tap 1 / tap 15 | | 2.30 / 2.79 mV | | extracted, `run` |
| Comparator offset sigma, mismatch run | ss, taps 1 / 13 / 14 / 15, seeds 1 to 3 | | 1.8 to 2.4 / 2.7 to 3.0 / 2.8 to 3.3 / 3.4 to 3.9 mV | | extracted, `run` (model bench) |
| Input-referred noise | every tap, ss | | | 0.28 mV rms | estimate from .noise, `run` |
| Decision time, 12.5 mV overdrive, taps 1 and 15 | tt / ss / ff | | 1.79 / 2.16 / 1.64 ns | 2.16 ns | extracted, `run` |
| Decision time, 12.5 mV overdrive | ss at 85 C | | | 2.67 ns | extracted, `run` (over the 2.5 ns limit) |
| Effective sampling instant after the CLK edge | ss, tap 1 / tap 15 | | 1.19 / 0.83 ns | | model block data, `run` |
| B settled after the CLK edge | every corner and temperature end | | | 4.68 ns | extracted, `run`; set by one sample near a trip point (converter notes, CI time), over the 4.45 ns of the output timing row at ss and 85 C (open list). A sample within a fraction of a millivolt of a threshold can settle later than 4.5 ns, up to the falling clock edge and past it |
| B and T held after the CLK edge | every corner and temperature end | 1.40 / 1.15 ns | | | extracted, `run` |
| Tap error at the next edge, full-scale alternating input | tt / ss / ff | | 0.19 / 0.47 / 0.07 mV | | extracted, `run` |
| Tap kick, peak | tt / ss / ff, near-Nyquist sine | | 41.2 / 40.6 / 42.4 mV | | extracted, `run` |
| Power, 100 MS/s, near-Nyquist sine | 1.2 V, 27 C | | 0.989 mW | 1 mW | extracted with logic cells as transistors, `run` |
| of which ladder (REFP current at VDD) | 1.2 V, 27 C | | 0.297 mW | | extracted, `run` |
| of which gated test-logic leakage | 1.20 V, 25 C | | 0.15 uW | | OpenROAD flow report, `sim logic_flow` |
| Comparator dead zone, undecided when clk falls | ss / tt | | 0.3 / 0.1 mV | | model block data, `run`; the SR latch keeps the previous bit |
| Clock buffer edges, 10 to 90% | tt / ss / ff | | 92 / 124 / 78 ps | | schematic, `sim clock_edges` on commit 653d372 |
| Test logic slack after routing, 5% derate | slow and fast Liberty | setup 4.73 ns, hold 0.10 ns | | | OpenROAD flow, `sim logic_flow` |

Transfer curve and linearity
----------------------------

The typical ramp at four samples a code gives every code in order.

![Codes of the typical ramp](plots/ramp_tt.png)

The model is compared with the transistor converter on a ramp of 2 mV a
sample at typical. The transitions lie a few millivolts below ideal, mostly
from the comparators' own trip points and the kick of the slices on the
ladder, and the model follows them.

![Transition levels, transistors and model](plots/transitions_tt.png)

At the slow corner the model's DNL and INL without mismatch stay within
0.25 LSB. The band shows the range over the 200 draws of the yield row.

![DNL and INL at the slow corner](plots/linearity_ss.png)

![Trip points of the mismatch run less each tap's mean, with the model's sigma, and worst DNL or INL of each draw](plots/histograms_ss.png)

The near-Nyquist sine shows the cost of sampling without a sample-and-hold.
The effective sampling instant moves from about 1.2 ns after the CLK edge at
tap 1 to 0.8 ns at tap 15 at the slow corner, so a steep input is compared
with each tap at a different time.

![Spectrum of a near-Nyquist sine, model](plots/spectrum_ss.png)

![Decision time against overdrive at the slow corner, model block data](plots/decision_ss.png)

Test mode
---------

With TEST high the test logic watches B[3:0] and T[15:1] at every sample.
It checks that the code never falls or skips and that all sixteen codes
appear. When TEST falls it raises PASS or MISS and shifts the captured
thermometer word out on SOUT, T15 first, with SOUT_VALID high for fifteen
cycles. The captured word is that of the first failing sample, or of the
last sample when none fails. In normal mode only the two-flop synchroniser
and the clock gate see CLK.

The tester must keep to these rules:

- Release RST_N with TEST low and at least two cycles before raising TEST.
- Keep VIN below tap 1 (0.675 V) for eight cycles after raising TEST.
- Ramp at 5 to 6.25 mV a sample (four to five samples an LSB).
- Keep VIN above tap 15 (1.025 V) for eight cycles before lowering TEST and
  for two cycles after.
- Keep TEST low until SOUT_VALID has risen and fallen again.
- A second ramp needs no reset, because a new window clears the verdict,
  the code mask and the capture register.

Layout
------

The comparator slice with its SR latch, ladder segment and tap capacitor is
19.60 um wide and 63.46 um tall, and fifteen slices and the end cell tile
into an array 313.6 um long. The input pair is a common-centroid row.

![Slice layout](plots/slice_layout.png)

Known limits
------------

- The decision at 12.5 mV takes 2.67 ns with slow transistors at 1.08 V and
  85 C, over the 2.5 ns of the row. The ramp at that crossing still gives
  every code, but one sample near a trip point settles B 4.68 ns after the
  edge, over the 4.45 ns of the output timing row (slice notes, Attempts).
- The SNDR of a near-Nyquist sine stays near 23.7 dB, because the effective
  sampling instant depends on the tap voltage and there is no
  sample-and-hold. The committed sweep of SNDR against input frequency
  predates the present comparator.
- The tap kick peaks near 42 mV during a conversion and settles to under
  1 mV by the next edge.
- With TEST low the test logic's first register stage follows B and T, which
  the power figure includes.
- Every open item is listed in `signoff/pending`.
