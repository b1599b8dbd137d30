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
