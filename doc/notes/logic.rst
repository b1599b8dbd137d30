Test logic design notes
=======================

Failures met while building the test logic, its testbench and its d_cosim
smoke deck, with cause and fix.

Smoke deck gave MISS on a clean ramp
------------------------------------

The first run of ``benches/cosim_smoke.sp`` ended with MISS. The logic's
code mask never saw code 15, although VIN was 0.15 LSB above tap 15. The
ideal converter in the deck computed the count of taps below VIN on a node
(``floor`` in a B source) and then compared that node with whole numbers
(``>= 15``). The solved node voltage sat a hair below 15, so T15 and B
stayed at code 14.

Fix: compare the count with half-integer levels (``> 14.5``). The clean
ramp then gave PASS with word 32767.

Comparisons in the .control block broke silently
------------------------------------------------

``let word = word * 2 + (bit > 0.6)`` failed on every bit and the word stayed
0, while the verdict lines still printed. In an ngspice control line ``>`` is
output redirection.

Fix: use ``gt`` and ``lt`` in control expressions.

$ROOT in the d_cosim model line
-------------------------------

Run by hand, ngspice left ``$ROOT`` in ``simulation=`` as it was. d_cosim
could not open the library, printed "Cannot open shared library", and the
run went on with every output held low, so the deck printed pass = 0 and
miss = 0 with no error.

Fix: none needed in the deck. The sign-off tool replaces ``$ROOT`` with the
project's root before ngspice reads the deck, which we checked in the deck
that it writes to each run folder. For hand runs we replace it with ``sed``.
A bare file name does not work either, because dlopen searches the library
path and not the current folder.

vlnggen named its output ".so"
------------------------------

The first vlnggen build, given only ``.sv`` files, wrote a hidden ``.so`` and
an ``_obj_dir`` folder. The script takes the library's name from the first
argument that ends in ``.v``.

Fix: ``mk/logic.mk`` links the wrapper into ``build/cosim`` as
``test_logic_cosim.v`` and passes that name first. Verilator reads ``.v``
files as SystemVerilog by default, so nothing else changes.

Every output read as unknown in Icarus
--------------------------------------

The first testbench run counted 4352 unknown outputs although every printed
value was 0 or 1. Icarus 13.0 returned true from ``$isunknown`` on a
concatenation of four known bits.

Fix: test the reduction XOR of the outputs against ``1'bx``. The run then
gave unknown_outputs = 0.

Flop count above the plan
-------------------------

Yosys counts 123 flops against the plan's 50 to 65. The three register
stages of B and T take 57 flops, the separate shift register 15 and the code
mask 16. With no code mask, a ramp without falls or skips covers all sixteen
codes exactly when its first code is 0 and its last is 15, which would save
15 flops. We kept the mask as planned. Every one of these flops is on the
gated clock, so in normal mode they cost leakage only.

Testbench sensitivity
---------------------

The testbench was run against eight single-line changes of the RTL. Seven
were caught (skip threshold, shift order, window opening one sample early,
rises accepted during shift-out, clock gate always open, capture not frozen
at the first failure, mask not cleared at the opening). The eighth, dropping
``test_seen`` from the sample-take condition, is not a fault: the only extra
sample that it admits is taken at the closing edge, after the verdict and the
shift register have been loaded.

Two sign-off runs shared one compiled bench
-------------------------------------------

In one CI run the logic_bench and logic_reset rows both gave no value.
The two rows run ``make logic-check`` at the same time, and both compiled
``build/logic/test_logic_tb.vvp`` into the same file, so vvp read a file
that the other run was still writing ("Program not runnable, 913 errors").
Earlier runs had passed only because the two compiles did not overlap.

Fix: ``make logic-check`` takes ``LOGIC_DIR`` (default ``build/logic``),
and each sign-off run passes its own run folder, so no two runs share a
compiled bench.

Flow
----

``flow/run_flow.sh DIR`` runs the stock OpenROAD flow scripts on
``rtl/test_logic.sv`` and ``rtl/clock_gate.sv`` below ``DIR/orfs`` and writes
nothing into the source tree. The logic_flow bench runs it in its run folder
and ``make logic-flow`` in build/flow. Yosys reads the SystemVerilog with its
built-in read_slang, which defines ``SYNTHESIS``, so the clock gate is the
kit's sg13g2_lgcp_1. The flow repairs timing at the slow and fast Liberty
corners (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C)
with 0.1 ns of setup and hold margin. After routing, the script times the
block again at each corner in a session of its own, with the flow's RCX
parasitics and a 5% derate (late 1.05, early 0.95), and reports power at the
typical corner (sg13g2_stdcell_typ_1p20V_25C). ``dash_thermo.flow_report``
reads those reports and the routing metrics and prints the bench's figures,
and it prints none when a report is missing or does not parse. Both corners
use the one RCX extraction of the flow, not a maximum and a minimum RC.

We changed these settings from the platform's:

* Tracks on Metal1 to Metal5 at a pitch of 0.48 um in x and 0.42 um in y,
  a global-routing layer adjustment of 0.3, and fill cells without decaps.
* Clock-tree leaves of at most eight sinks and a buffer every 50 um. At
  100 um the root buffer drove all 32 leaf buffers, four times the
  Liberty's fanout limit of 8.
* The tree is built on the gated clock alone. The stock run also built one
  on the ungated clock and balanced the synchroniser against the gated
  registers with eight delay buffers, so 14 sg13g2_buf_8 would switch at
  100 MHz in normal mode. The clk pin now drives the two synchroniser flops
  and the clock gate directly, which is what the power bench simulates.
* No input buffers on b and t. Their pins drive the first register stage
  directly. With buffers, OpenSTA put 13 uW on the 19 of them in normal
  mode (typical corner, one transition a cycle).

Constraints
~~~~~~~~~~~

The constraints are in ``flow/constraint.sdc``. The input delays of B and T
count from the rising CLK edge at the macro pin, as adc_ramp measures them,
so the clock tree's latency to the registers is real and stays in every
path. The SDC is therefore not read again at the tree's mean arrival after
clock tree synthesis.
The maximum is the latest settling over every corner and temperature end
plus 1 ns, and the minimum is the earliest change less 0.2 ns. Each is
rounded outwards to a 50 ps step that leaves at least 10 ps to spare. All
four come from ``signoff run signoff/dash_thermo.toml`` in the working tree
of commit 2ee82a4, with the resized clock buffer. That run first failed the
settling rows at ss and 85 C (B 4.4054 ns against 4.30 ns), so the maxima
were raised with them and the flow timed again.

.. list-table::
   :header-rows: 1
   :widths: 32 18 50

   * - Constraint
     - Value
     - Source
   * - clk period
     - 10 ns
     - 100 MS/s
   * - b[3:0] maximum input delay
     - 5.45 ns
     - B settles 4.4054 ns after the edge, ss_1v08_m40 at 85 C
   * - b[3:0] minimum input delay
     - 1.05 ns
     - B changes 1.2874 ns after the edge, ff_1v32_85 at -40 C
   * - t[15:1] maximum input delay
     - 4.80 ns
     - T settles 3.7865 ns after the edge, ss_1v08_m40 at 85 C
   * - t[15:1] minimum input delay
     - 0.85 ns
     - T changes 1.0653 ns after the edge, ff_1v32_85 at -40 C
   * - input transition
     - 0.1 ns on clk, 0.2 ns on b and t
     - the benches' 100 ps clock edges, and twice that for B and T
   * - output load
     - 10 fF
     - a tester input, as on the converter's outputs
   * - test, rst_n
     - false path
     - test reaches only the synchroniser. rst_n is released with test low,
       when no register can change at the next edge.
   * - derate
     - 1.05 late, 0.95 early
     - the specification's 5%

PASS, MISS, SOUT and SOUT_VALID come straight from flops and have no output
delay, because the timing budget gives them none. They are the unconstrained
endpoints that OpenSTA lists, with the first synchroniser flop.

The converter figures below come from the adc_ramp runs of that sign-off.
The ramp reader times only the edges of the 64 counted samples (commit
baa941b).
The first lead-in edge, where the SR latches leave their power-up state,
had set T's earliest change to 0.188 ns at ss_1v08_m40.

========================== ========= ========= ========= =========
adc_ramp run               B change  B settles T change  T settles
                           (ns)      (ns)      (ns)      (ns)
========================== ========= ========= ========= =========
tt_1v20_27                 1.9117    2.5372    1.6435    2.0463
tt_1v20_27 at -40 C        1.7095    2.2838    1.4569    1.7984
tt_1v20_27 at 85 C         2.0983    2.7659    1.8018    2.2701
ss_1v08_m40 at -40 C       2.5454    3.9236    2.2429    2.9518
ss_1v08_m40 at 85 C        3.0116    4.4054    2.7312    3.7865
ff_1v32_85 at -40 C        1.2874    1.7957    1.0653    1.4791
ff_1v32_85 at 85 C         1.5803    2.0840    1.3851    1.7892
========================== ========= ========= ========= =========

The output_timing rows hold these figures to the delays at every corner and
both temperature ends: B settles by 4.45 ns and changes no earlier than
1.25 ns, T settles by 3.80 ns and changes no earlier than 1.05 ns. A slower
or faster converter then fails CI before it breaks the logic's timing, and
the constraints and this table must be renewed with it.

In the CI run of commit 8e0433c, whose converter decks take a 200 ps maximum
step, the latest settling at ss_1v08_m40 read 4.1044 ns on B and 3.4863 ns
on T at 85 C, and 3.7350 and 2.7689 ns at -40 C; the other figures of the
table moved by 16 ps at most. The settling maxima come from single samples
that land at a trip point, and over six step and tolerance settings the 85 C
figures read 4.01 to 4.48 ns and 3.06 to 3.86 ns (converter notes, CI time;
open list, output_timing_spread). The input delays above were kept.

Results
~~~~~~~

``signoff sim signoff/dash_thermo.toml logic_flow --corner tt_1v20_27`` on
commit a2fcabe took 84 s and gave:

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack, b into code
     - 5.1015 ns
     - 4.8816 ns
   * - Worst hold slack
     - 0.2296 ns (t into therm)
     - 0.1008 ns (therm stage to stage)
   * - Hold slack from b / t
     - 0.482 / 0.230 ns
     - 0.831 / 0.575 ns
   * - Clock latency of the gated registers
     - 0.750 ns
     - 0.346 ns

With the constraints renewed from the sign-off of commit 2ee82a4 (input
delays up to 5.45 ns on B and 4.80 ns on T), the same bench on commit
abab504 gave 0 violations, a setup slack of 4.9605 ns (slow) and 4.7337 ns
(fast), a hold slack of 0.2214 ns and 0.1048 ns, and 0.135 uW of gated
leakage.

The router left 0 violations, with 0 antenna violations. The block holds 379
cells: 123 flops (sg13g2_dfrbpq_1), the clock gate, 43 clock buffers, 22
buffers from port buffering and timing repair (2 of them hold delays) and
190 logic gates and inverters. The cells cover 9859 um2 of a 19008 um2 core
(52%), and the die is 175.3 um square with the flow's 17.5 um margin for the
supply rings. The hold slack from b and t was read from the same run's
database with find_timing_paths from the ports. Two runs of commit 3fe07d0,
whose flow differs only in the normal-mode record below, gave the same
figures.

``doc/plots/test_logic_routed.png`` is drawn by ``make logic-png`` from that
run's GDS.

.. image:: ../plots/test_logic_routed.png

We also ran the flow's KLayout deck (``make drc`` of the flow scripts) once
by hand on that run's GDS. It found 15 items, every one a global density or
fill-coverage rule over the whole block (Metal1 to Metal5, TopMetal1 and 2,
Activ and GatPoly), which the fill of the chip around it must meet. No
width or spacing rule was broken. Sign-off runs no deck on the logic.

Power
~~~~~

With TEST low the gated registers keep their state and draw only leakage.
The power report at the typical corner (1.20 V, 25 C) gives 0.14341 uW for
every cell but the synchroniser and the clock gate, with OpenSTA's default
state probabilities weighting each cell's state-dependent leakage. The power
bench adds it to the converter as a typed 0.15 uW (the gated_leakage row
fails if the flow's figure passes it), and simulates the synchroniser and
the clock gate as kit-cell transistors. ``signoff sim signoff/dash_thermo.toml
power --corner tt_1v20_27`` on commit d2ba040 gave 0.90117 mW (0.60415 VDD,
0.29687 ladder, 0.00015 gated leakage).

The flow also writes ``power_normal_typ.rpt``, an OpenSTA estimate of normal
mode with the gate closed and B and T switching once a cycle, about what the
power bench's near-Nyquist sine gives. In the run above it puts 33.9 uW on
the logic: 11.9 uW in the synchroniser and the clock gate, which the power
bench simulates, and 21.9 uW in the 19 flops of the first register stage.
Their clock is held low, so their master latches are transparent and follow
B and T. The power bench now simulates those 19 flops as kit-cell
transistors too, with D on the converter's outputs and the gated clock on
their clock pins. ``signoff sim signoff/dash_thermo.toml power --corner
tt_1v20_27`` with them, on the comparator of commit 3c38a63 and the resized
clock buffer, gave 0.92913 mW. The logic's normal-mode power is over the
10 uW of the architecture's power budget, which the open list carries.
