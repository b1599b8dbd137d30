Encoder and clock buffer
========================

The encoder forms the Gray code from seven transmission-gate 2:1 muxes (tg_mux) whose selects
take T and TB straight from the SR latches, with the equations of "Design of 4-bit Flash ADC
using double tail comparator in 130nm technology" (section III.C). G3 is T8 itself. G0 passes
through up to four muxes in series and G1 through two, so both are buffered (out_buffer) before
the XOR chain. Three static XORs (xor2) give B2, B1 and B0, and four out_buffer cells drive the
B pins and the test logic. A bubble is not corrected.

The clock buffer is an inverter chain from the CLK pin. clk takes four inversions and clkb
three, from a shared first stage. The final stages (64 um / 28 um and 32 um / 14 um) are sized
for fifteen drawn slices, whose extraction holds the clk and clkb lines along the array, and
they feed both lines at the middle slice. clkb leads clk by 24 ps (ff_1v32_85) to 51 ps
(ss_1v08_m40), so the second stage is enabled before the first evaluates and disabled before
the first resets.

The four leaf schematics (tg_mux, xor2, out_buffer and clock_buffer) give the reason for
each size beside its device. Their estimated wire loads carry lvs_ignore, so the LVS netlist
has none.

Testbenches
-----------

``benches/encoder.sp`` drives 48 words. The first sixteen visit every count of ones with steps
of 15 down to 1, and the last 32 are a sine at 15/32 of the sample rate, which moves the code
about ten steps a sample. Words are 10 ns apart. Each T and TB comes from an inverter of the
latch's output strength on its own supply, each T carries 10 fF for the test logic, and each
B carries 10 fF for the test logic and 10 fF for the pin. The delay runs from the first T to
cross mid-supply to the last B crossing in the same word, glitches included. Power is the
encoder's VDD over the 32 sine words.

``benches/clock_buffer.sp`` loads the buffer with fifteen drawn slices (VIN half an LSB above
tap 8) on two lines of 6.7 ohm sections, the 0.3 um Metal3 track of the slice over its 19.6 um
pitch. The buffer feeds both lines at slice 8. Edges, skew and delay are taken in the third
cycle at slices 1, 8 and 15. The figure ``clk_clkb_offset_ps`` is printed for information
only.

============== ===================================================================
Figure         Meaning
============== ===================================================================
code_errors    words whose B differs from the count of ones
delay_ns       worst T-to-B delay over the 47 word changes
power_uw       encoder VDD power on the sine, 100 MS/s
edge_ps        worst 10 to 90% rise or fall of clk and clkb at slice 15
skew_ps        worst 50% difference between slice 8 and either end, both lines
delay_ns       CLK pin 50% to clk 50% at slice 15, worse edge
power_uw       buffer VDD power at 100 MHz, clock charge of the comparators included
============== ===================================================================

Results
-------

Schematic runs with ``signoff sim signoff/dash_thermo.toml encoder clock_edges --corner CORNER``,
one run per corner, on commit ba1a2f3. The clock figures depend on the comparator schematic
that loads the buffer, here the first-cut comparator of the slice notes.

=================== ============= ============= =============
Figure              tt_1v20_27    ss_1v08_m40   ff_1v32_85
=================== ============= ============= =============
encoder.code_errors 0             0             0
encoder.delay_ns    0.65          1.12          0.43
encoder.power_uw    13.0          10.3          16.7
clock.edge_ps       98            136           84
clock.skew_ps       2.3           2.2           2.5
clock.delay_ns      0.198         0.291         0.148
clock.power_uw      113.4         89.1          143.2
=================== ============= ============= =============

The clock power at typical is 13.4 uW above the 100 uW budget, and the edges at typical are
2 ps inside their 100 ps budget. Both moved with the comparator's clock charge: the same buffer
gave 104.7 uW and 86 ps on an earlier comparator schematic. The pin-to-slice delay at the slow
corner is 9 ps inside the 0.3 ns of the timing budget.

Corner crossings
----------------

We ran both benches once at the crossings of the specification's ranges with
``make crossings`` (commit 983ad13), which runs ``signoff sim signoff/crossings.toml BENCH
--corner CROSSING``. The crossings are listed in the converter design notes (Corner crossings). Neither bench nor block
contains a kit resistor or capacitor, so the passive crossings give the figures of their
transistor corner, and slow and cold is the slow corner itself.

=================== ============= ============= ================ ================
Figure              ss_1v08_m40   ff_1v08_85    ss_1v08_m40_bcs  ff_1v32_85_wcs
=================== ============= ============= ================ ================
encoder.code_errors 0             0             0                0
encoder.delay_ns    1.12          0.62          1.12             0.43
encoder.power_uw    10.3          10.9          10.3             16.7
clock.edge_ps       136           111           136              84
clock.skew_ps       2.2           2.5           2.2              2.5
clock.delay_ns      0.291         0.198         0.291            0.148
clock.power_uw      89.1          95.2          89.1             143.2
=================== ============= ============= ================ ================

The encoder decodes every word at every crossing, with at most 1.12 ns against the 1.5 ns
that the timing budget allows at the slow corner. The clock buffer keeps its skew under 2.5 ps
(budget 20 ps) and its slow-corner delay under 0.3 ns. With fast transistors at 1.08 V and
85 C its edges are 111 ps. That is inside the 200 ps allowed at the slow corner but above the
100 ps of typical, because the supply is the slow corner's. Neither block has a row, so these
are compared with the budgets of the dash-thermo architecture (Blocks, Timing budget) only,
and nothing failed.

Design failures
---------------

G0 reached the XOR with a slow edge
   The first encoder had no buffer between the mux chains and the XORs. At ss_1v08_m40 G0
   rose in 0.74 ns (10 to 90%), because four passive gates in series load the latch output.
   The XOR then conducts through both networks for most of that time. An out_buffer on G0 and
   G1 brought the edge at the XOR input to 82 ps. The worst delay stayed near 1.05 ns.

The T drivers were too strong
   The first bench drove T and TB from ideal sources through 2 kohm. The latch's output is
   weaker than that (0.5 um nMOS, two 2 um pMOS in series), so the bench now uses an inverter
   of that strength. The slow-corner delay rose from 1.02 to 1.12 ns.

alter did not find the PWL sources
   ``alter @vt$&k[pwl] = wave`` failed with "no such device". ngspice reads the bracket
   after the substituted variable as an index. The form ``alter vt$&k pwl = wave`` works.

meas lines printed figures
   Sampling B and T with ``meas ... find ... at=`` printed a value under a name for every
   call, and signoff read each one as a figure. The benches now sample, find crossings and
   integrate current with vector expressions, and print only their figures.

Clock edges too slow on the estimated load
   Against the estimated 40 fF on clk and 10 fF on clkb per slice, a 28 um / 14 um final clk
   stage gave 180 ps edges at typical. Doubling it gave 102 ps, because the final stage was
   load-limited while the stage before it switched in 60 ps. At 72 um / 32 um the edges were
   83 ps, but the pin-to-slice delay was 0.317 ns at the slow corner. Larger first and second
   stages cost little, because the 100 ohm source charges them in a few picoseconds, and cut
   the delay to 0.258 ns.

Clock buffer oversized for the real comparator
   The real comparator draws 19 fC on clk and 6 fC on clkb per cycle, less than half the
   estimate. With it the buffer burned 141 uW at typical with 64 ps edges. Two resizing steps
   (final clk 40 um / 18 um, then 32 um / 14 um, clkb 16 um / 7 um) gave 110 uW and then
   96 uW. A later comparator schematic raised the figure to 104.7 uW and the clkb fall to
   86 ps with the same buffer.

Results from another run
   The private configuration first had the default name, so its runs shared
   ``build/signoff/dev.sim.*`` with other configurations of the same name. Copies taken from
   there for debugging did not match the deck that was run. The configuration now has its own
   name. Two corners of one bench cannot run at once in one configuration, so they run in
   sequence.

Not done
--------

- The clock line model assumes a 20 um slice pitch and the buffer at one end of the array.
  The array layout does not exist yet.

Crossings with the drawn slice
------------------------------

``make crossings`` ran on the extracted slice of commit 3c38a63, whose comparator has no
VIN-side dummy on clk any more. The clock bench loads the line with whole slices.

=================== ============= ============= ================ ================
Figure              ss_1v08_m40   ff_1v08_85    ss_1v08_m40_bcs  ff_1v32_85_wcs
=================== ============= ============= ================ ================
encoder.code_errors 0             0             0                0
encoder.delay_ns    1.12          0.62          1.12             0.43
clock.edge_ps       254           195           254              150
clock.skew_ps       3.7           3.7           3.7              3.8
clock.delay_ns      0.325         0.220         0.325            0.165
clock.power_uw      145.8         150.8         145.8            227.1
=================== ============= ============= ================ ================

The encoder is unchanged. The clock edges at the slow corner came down from 303 ps with the
comparator of commit f0fa271 to 254 ps, still over the 200 ps budget, and the pin-to-slice
delay from 0.387 ns to 0.325 ns against 0.3 ns. At tt (``signoff sim
signoff/dash_thermo.toml clock_edges --corner tt_1v20_27``) the edges are 178 ps against
100 ps, for 183 uW against the 100 uW of the power budget. The clk wiring of the drawn slice,
14.8 fF a slice, is now the larger part of the load. A trial with the last stages 1.5 times
wider (clk 48u / 20u after 18u / 8u, clkb 24u / 10u, in a scratch copy of the schematic) gave
197 ps and 0.312 ns at ss and 138 ps at tt for 198 uW, so the typical budget would take about
twice the present drive. The buffer was not resized then. The decision times of the slice
notes are measured from clk at the slices, so they include the slower edge but not the longer
delay.

Resized clock buffer
--------------------

Two errors in the clock bench came to light when the buffer was resized. The bench modelled the
array lines as 2 um Metal3 (1.03 ohm a slice), while the drawn slice carries clk and clkb on a
0.3 um Metal3 track, 6.7 ohm over its pitch. With the buffer at the slice 1 end that line gave
24 ps of skew at tt, above the 20 ps budget. The buffer leaf also still held the 75 fF line
estimate of each output as a wire load, although the extracted slices now carry their own
pieces of the line, so the line was counted twice. The bench now uses the drawn line, the leaf
keeps 5 fF from each output to the array, and the buffer feeds both lines at slice 8, where
the array places its clk and clkb ports. The attempts, all with ``signoff sim
signoff/dash_thermo.toml clock_edges`` on the extracted slice:

============================================== ======= ======= ======== ======= ===========
Attempt                                        edge tt edge ss delay ss skew tt power tt
============================================== ======= ======= ======== ======= ===========
1. last stages 1.5 times wider (old bench)     138 ps  197 ps  0.312 ns         198 uW
2. drawn line, centre feed, old sizes          152 ps  213 ps  0.314 ns 6.3 ps  163 uW
3. as 2, final stages and front stages doubled 91 ps   123 ps  0.273 ns 6.5 ps  196 uW
4. as 3, clkb path halved, second tail drawn   92 ps   124 ps  0.277 ns 8.3 ps  178 uW
============================================== ======= ======= ======== ======= ===========

The fourth is the buffer now drawn: 8u / 4u at the pin, 10u / 4u, 20u / 8u and 64u / 28u on
the clk path, 4u / 2u and 16u / 7u on the clkb path. The clkb path was halved to pay for the
comparator's second tail (slice notes, Attempts 12 to 14), because clkb carries about a sixth of
the clk load. clkb leads clk by 50 ps at tt, 74 ps at ss and 39 ps at ff. At ff_1v32_85 the
edges are 78 ps, with 0.142 ns of delay. The buffer meets the edge, delay and skew budgets at
every corner, and it misses the power budget of 100 uW. The power row holds the whole converter
to 1 mW, and the power bench gave 0.915 mW at tt with the third buffer (``signoff sim
signoff/dash_thermo.toml power``), against 0.901 mW before. Row 4 is from ``signoff sim
signoff/dash_thermo.toml clock_edges`` in the tree of commit 653d372. The converter benches
still join every slice to one clk net, with no line resistance, so their sampling instants carry
none of the 8.3 ps.
