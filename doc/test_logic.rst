Test logic
==========

The test logic checks one full-span ramp of the converter in production
test. While TEST is high it watches the code B[3:0] and the thermometer word
T[15:1] at every sample. When TEST falls it raises PASS or MISS and shifts
out one captured thermometer word on SOUT. It is written in SystemVerilog
(``rtl/test_logic.sv`` and ``rtl/clock_gate.sv``) and built from
sg13g2_stdcell.

TEST is asynchronous and passes a two-flop synchroniser on CLK. The
synchronised TEST opens a latch-based clock gate (sg13g2_lgcp_1), and every
other register runs on the gated clock. In normal mode (TEST low, no
shift-out in progress) only the two synchroniser flops and the gate see CLK,
so the rest of the logic is static and draws leakage only.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - converter clock, the same CLK that samples VIN
   * - rst_n
     - in
     - asynchronous reset, active low, clears every register and output
   * - test
     - in
     - asynchronous test request, active high
   * - b[3:0]
     - in
     - binary code from the encoder, valid 4.5 ns after the sampling edge
   * - t[15:1]
     - in
     - thermometer word from the slice latches
   * - pass
     - out
     - the last window saw no fall, no skip and all sixteen codes
   * - miss
     - out
     - the last window failed
   * - sout
     - out
     - captured word, T15 first, low outside shift-out
   * - sout_valid
     - out
     - high for exactly fifteen cycles while SOUT carries the word

Every output comes straight from a flop on the gated clock.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Register
     - Flops
     - Use
   * - test_meta, test_sync
     - 2
     - synchroniser on the ungated CLK
   * - test_seen
     - 1
     - test_sync one gated cycle later, for edge detection
   * - armed, in_window
     - 4
     - window state and a per-stage flag of samples after the opening
   * - code, therm
     - 57
     - three register stages of B and T
   * - previous, seen
     - 20
     - code of the last sample, mask of the codes seen
   * - captured, started, failed
     - 17
     - captured word and check state
   * - pass, miss
     - 2
     - verdict
   * - shifter, remaining, sout_valid
     - 20
     - shift-out

The total is 123 flops, as counted by Yosys. The plan estimated 50 to 65.
The three pipeline stages of B and T alone take 57, and the separate shift
register adds 15, so the estimate cannot hold with both. All of them are on
the gated clock.

Check window
------------

Let E0 be the first CLK edge at which TEST is sampled high and E1 the first
edge at which it is sampled low again. The register stage that follows the
pins takes, at each edge, the conversion of the previous edge. The window
holds the conversions of edges E0 + 2 through E1 − 2.

The delay stages let the window close two samples before the synchronised
TEST falls, so samples taken while the tester moves VIN on the TEST edges
never reach the check. Within a window:

* The first sample loads the previous code, its bit of the code mask and the
  capture register. It is not checked.
* Every later sample fails if its code is below the previous one (a fall) or
  more than one above it (a skip). It sets its bit in the mask.
* The capture register follows T[15:1] of every sample until the first
  failing one, and then holds that sample's word. When no sample fails, it
  holds the last sample's word.

A window opens only on a rising edge of the synchronised TEST that is seen
while no window is open and no shift-out is in progress. A rise during
shift-out is dropped and is not remembered, so a new window needs TEST to go
low and rise again after SOUT_VALID has fallen.

Verdict and shift-out
---------------------

At edge E1 + 3 the window closes:

* PASS is set if no sample failed and all sixteen codes were seen.
  Otherwise MISS is set. A window with no sample gives MISS.
* The captured word is copied into the shift register, SOUT_VALID rises and
  SOUT carries T15.

SOUT then steps to T14, T13 and so on at each rising edge, and SOUT_VALID
falls at edge E1 + 18, after exactly fifteen cycles. SOUT is best read at
the rising edges E1 + 4 to E1 + 18 or in the middle of each cycle. SOUT is
low whenever SOUT_VALID is low.

PASS and MISS hold their value until the next window opens (edge E0 + 2,
where both are cleared) or RST_N falls. They never change during shift-out.

Tester rules
------------

* Release RST_N with TEST low and at least two cycles before raising TEST.
  After reset every output is low.
* Keep VIN below tap 1 for eight cycles after raising TEST.
* Ramp at 5 to 6.25 mV per sample (four to five samples per LSB of 25 mV).
  At slower ramps the comparator noise makes the code fall back near a
  threshold on good parts, which reads as a fall.
* Keep VIN above tap 15 for eight cycles before lowering TEST and for two
  cycles after.
* Once lowered, TEST must stay low until SOUT_VALID has risen and fallen
  again. A rise while SOUT_VALID is high is ignored.
* A second ramp does not need RST_N, because the opening of a window clears
  the verdict, the mask and the capture register.

The eight-cycle holds cover the synchroniser's uncertainty of one cycle and
the two samples that the window leaves out at each end.

Simulation views
----------------

Synthesis defines ``SYNTHESIS`` and ``clock_gate`` then instantiates
sg13g2_lgcp_1 (pins CLK, GATE and GCLK, a latch that is transparent while
CLK is low). Without it, the same module is a behavioural latch and an AND
gate, so that Icarus and Verilator can run it.

The converter benches run the logic inside ngspice through d_cosim.
``make cosim`` builds ``build/cosim/test_logic_cosim.so`` with Verilator and
ngspice's vlnggen script. The wrapper ``cosim/test_logic_cosim.sv`` has one
input vector, {rst_n, test, t[15:1], b[3:0], clk}, and one output vector,
{sout_valid, sout, miss, pass}. d_cosim connects the first node of each list
to the vector's most significant bit, so the instance lists its nodes in
that order:

.. code-block:: spice

   adut [drst_n dtest dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1
   + db3 db2 db1 db0 dclk] [dsout_valid dsout dmiss dpass] logic
   .model logic d_cosim simulation="$ROOT/build/cosim/test_logic_cosim.so" delay=100p

ngspice does not expand ``$ROOT``. The sign-off tool replaces it with the
project's root before ngspice reads the deck, so the line above works from
any run folder. A deck run by hand needs an absolute path or one that starts
with ``./``, because a bare file name is looked up in the library path and
not in the current folder. When the library cannot be opened, ngspice prints
"Cannot open shared library" and runs on with every output held low, so a
run that shows neither PASS nor MISS should be checked for that line first.

Verification
------------

``make logic-check`` lints the RTL with Verilator and runs
``rtl/tb/test_logic_tb.sv`` in Icarus. The testbench drives the logic cycle
by cycle and compares PASS, MISS, SOUT and SOUT_VALID at every cycle with a
reference model that judges each window as one list of samples. It covers a
clean ramp, a planted fall whose captured word differs from its code, a skip,
a missing code at each end, TEST edges at four clock phases, TEST rising
while the code is 9, two ramps without RST_N, a TEST rise during shift-out,
a reset inside a window and forty windows of random traffic. While the model
says the logic is idle, it checks that the gated clock does not pulse and
that no register outside the synchroniser changes. It counts any unknown
output after reset.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Run
     - Result
     - Notes
   * - ``make logic-check`` (Icarus 13.0)
     - failures = 0
     - 41 windows, 545 idle cycles checked, unknown_outputs = 0
   * - the same testbench built with ``verilator --binary --timing``
     - failures = 0
     - 43 windows (the random draws differ); this build is not part of ``make logic-check``
   * - ``benches/cosim_smoke.sp``, tt_1v20_27, ss_1v08_m40, ff_1v32_85
     - pass = 1, miss = 0
     - sout_word = 32767, sout_valid_cycles = 15 at every corner

The smoke deck feeds the d_cosim library from an ideal converter and only
shows a clean ramp. The corners change nothing in it, since it holds no
transistor. The MISS path on transistors is left to the testmode bench.

The sign-off benches logic_bench and logic_reset run ``make logic-bench``,
which exits 0 once the testbench has printed its counts and leaves the
verdict to the rows, so that the planted fault logic_skip_wraps fails the
logic_bench row. ``make logic-check`` also fails on any failure.

Physical design
---------------

The logic goes through the stock OpenROAD flow by ``flow/run_flow.sh``
(``make logic-flow``). The block is 175.3 um square with 379 cells, routes
with no violation, and has 4.88 ns of setup slack and 0.10 ns of hold slack
at the worst of the slow and fast corners with a 5% derate (logic_flow run
of commit a2fcabe). The input delays of B and T, the settings and the runs
are in the test logic design notes (Flow).
