Converter design notes
======================

Failures met while building the whole-converter benches and their
measurement code, with cause and fix.

Post scripts voided every ramp run
----------------------------------

The first adc_ramp runs at tt_1v20_27 (27, -40 and 85 C) simulated to the
end, but the post script exited with a shell syntax error, so the rows got
no value. The command line names columns such as ``v(t1)``, and the post
command runs through the shell, which reads the parentheses.

Fix: quote every column list in the post commands.

First-cut comparator dithers on the ramp
----------------------------------------

With the first-cut comparator (weak first-stage tail, 0.3 um / 1 um) the
whole converter at tt_1v20_27 gave codes within one of ideal but 9 falls at
27 C, 4 falls and one missing code at -40 C and 14 falls at 85 C. The codes
step back and forth at the transitions (1 0 1 2 1 2), because a decision at
a few millivolts of overdrive follows the previous sample. The lone-slice
decision bench shows the same fault at tap 15, where the decision never
resolves after an opposite preset. The test-mode bench on the same design
ended both windows in MISS, and the logic captured the first falling sample
exactly as the bench's own check found it.

A strong first-stage tail was tried in a sweep of the comparator outside
the project. With an ideal VIN source it left about 5 mV of nominal offset,
but behind the 1.5 kohm of the array environment every variant read 35 to
50 mV of offset, because the first stage then integrates in about 0.2 ns,
inside the VIN disturbance (about +130 mV then -100 mV) caused by the dummy
charge returning at the clock edge ahead of the pair's channel and Miller
charge.

Ladder kick on the falling clock edge
-------------------------------------

The kickback bench at tt_1v20_27 printed a peak of 320 mV on tap 8. The
largest excursion is on the falling clk edge, when the pair's channels
return their charge and fn and fp are pulled back to VDD, and it settles to
0.54 mV before the next rising edge, inside the 1 mV settling budget. The
peak figure belongs to the stretch row and is recorded as measured.

Corner crossings
----------------

The specification's supply, temperature and passive ranges allow corners that the three
sign-off corners do not cover. We ran the converter's and the slice's shortest benches once at
four crossings with ``make crossings`` on commit 983ad13, on the schematics and the first-cut
comparator of the slice notes. The target runs ``signoff sim signoff/crossings.toml BENCH
--corner CROSSING`` for every bench and crossing. That configuration holds only these
corners, the leaf cells and the benches. It includes nothing locked and holds no rows, so the
figures were compared with the rows by hand.

================= =========== ====== =========== ============================
Crossing          Transistors Supply Temperature rppd and MIM
================= =========== ====== =========== ============================
ss_1v08_m40       ss          1.08 V -40 C       worst case (the slow corner)
ff_1v08_85        ff          1.08 V 85 C        best case
ss_1v08_m40_bcs   ss          1.08 V -40 C       best case
ff_1v32_85_wcs    ff          1.32 V 85 C        worst case
================= =========== ====== =========== ============================

adc_ramp is judged against ramp_corners (no fault) and decision against decision_time (at
most 2.5 ns, taps 1 and 15, decision inside the whole converter).

================= =========== ========== ========== ========= ========= ========
Crossing          ramp_faults worst code B settles  delay_ns  delay_ns  Result
                              error      (ns)       tap 1     tap 15
================= =========== ========== ========== ========= ========= ========
ss_1v08_m40       0           1          5.91       1.46      1.73      pass
ff_1v08_85        1           2          3.49       1.60      5         **fail**
ss_1v08_m40_bcs   0           1          4.65       1.47      1.78      pass
ff_1v32_85_wcs    0           1          2.34       1.42      1.55      pass
================= =========== ========== ========== ========= ========= ========

Slow and cold is the slow corner itself and repeats what CI runs, including the late B
settling that stands on the open list (b_valid).

The converter fails with fast transistors at 1.08 V and 85 C. On the ramp, code 15 appears
two samples early, so one sample reads two codes high (ramp_faults = 1). The transitions show
tap 15 tripping 28 to 34 mV below its tap and tap 14 16 to 22 mV below, where the other taps
sit within 10 mV. At tap 15 the decision bench's -12.5 mV step never turns T low, so
delay_ns is the whole 5 ns phase (tap 1 decides in 1.60 ns). Both are the supply dependence
of the top comparator's trip point. The same benches with fast transistors at 1.32 V pass.

Both cases are kept as rows of the project's configuration, ramp_ff_low_supply and
decision_ff_low_supply, which run ff_1v32_85 at 1.08 V and 85 C. ``signoff sim
signoff/dash_thermo.toml decision --corner ff_1v32_85`` gave the same 1.60 and 5 ns through
the row. They stand on the open list until the comparator is redesigned. The slice is being
redesigned, so these runs are a first record, and ``make crossings`` repeats them on the final
comparator.

Top comparator trips early at fast transistors and low supply
   Cause: the trip point of the first-cut comparator at tap 15 follows the supply, and at
   1.08 V with fast transistors it lies about 30 mV below the tap. Fix: none yet. The
   comparator's redesign must hold the top taps' trip point over the supply range, and the two
   crossing rows check it.

Crossings with the drawn slice
------------------------------

``make crossings`` ran on the extracted slice of commit 3c38a63 (the comparator with RISO,
its ladder-side dummy and the 210 fF tap capacitor).

================= =========== ========== =========== ========== ========= ========= ========
Crossing          ramp_faults worst code transitions B settles  delay_ns  delay_ns  Result
                              error      from ideal  (ns)       tap 1     tap 15
                                         (samples)
================= =========== ========== =========== ========== ========= ========= ========
ss_1v08_m40       0           1          2           3.78       2.21      2.20      pass
ff_1v08_85        0           1          1           2.64       1.79      1.66      pass
ss_1v08_m40_bcs   0           1          2           3.84       2.22      2.21      pass
ff_1v32_85_wcs    0           1          1           2.20       1.61      1.17      pass
================= =========== ========== =========== ========== ========= ========= ========

Every crossing passes. The fast, low-supply crossing, which failed with the comparator of
commit f0fa271 (two samples two codes off, and tap 15 never making its -12.5 mV decision),
now converts with every transition within one sample of ideal, and ramp_ff_low_supply and
decision_ff_low_supply hold it as rows.

At the slow crossings the ramp prints T changing 0.188 ns after a clock edge
(t_change_min_ns). We traced it to the first edge of the run: every T crosses mid-supply at
5.18 ns, 0.20 ns after that edge, because the SR latches start from a balanced operating
point and leave it once the clock starts. It is not a sample of the ramp. The reader now
takes its change windows from the edges of the counted samples only. On the adc_ramp table
of the sign-off of commit 3c38a63 at ss_1v08_m40 it gives 2.3547 ns for the earliest change
of T (test logic design notes, Flow, where the output_timing rows hold these figures to the
logic's input delays).

CI time
-------

``bash .ci/run`` in a fresh clone of commit 7487e39 took 62 min 52 s on eight cores, against
39 min 24 s for commit 84eaf5a in the previous CI run and an aim of 45 minutes. The
converter's rows took 3,039 s and the three planted faults 700 s. The test-mode bench is the
longest run: its three corners took 40 to 44 minutes each in that run, where the same bench
took 27 to 28.5 minutes a corner before. The fault on the input pair adds three model runs at
ss (about 17 CPU minutes each on the patched slice). signoff gives each fault an equal share
of its cores, so the converter's run takes one core over the machine's count and each fault
gets three, and the slice's configuration runs alongside on two cores.

Every converter deck ran ``.tran 50p`` with no maximum step, and ngspice then caps its step
at the 50 ps print step. Scratch runs of the working tree of commit 75d6c08 (``signoff sim``
or ngspice on the same deck, one thread a run, four runs side by side, tt_1v20_27) compared
the cap, a 200 ps maximum step, the KLU solver and a looser ``reltol``:

=========================================== =========== ======== =========================================
adc_ramp at tt, 85 C                        Time points Run time Against the 50 ps cap
=========================================== =========== ======== =========================================
50 ps cap (the benches before)              20,528      404 s
200 ps maximum step                         13,233      301 s,   same codes; B and T times within 7 ps
                                                        322 s
500 ps maximum step                         12,011      318 s    same codes; within 5 ps
1 ns maximum step                           11,766      302 s    same codes; within 6 ps
KLU                                         20,535      355 s    same codes
KLU and 200 ps                              13,217      281 s    same codes; within 5 ps
KLU, 200 ps, reltol 3e-4                    9,385       205 s    the 13-to-14 transition one sample
                                                                 early; B settles 23 ps sooner
KLU, 200 ps, reltol 1e-3                    6,796       145 s    the same transition moved; B settles
                                                                 74 ps sooner
KLU, 200 ps, reltol 1e-3, trapezoidal       5,742       118 s    the 11-to-12 transition one sample late
=========================================== =========== ======== =========================================

At -40 C the 50 ps cap took 833 s, 200 ps 673 s, KLU 755 s and both 593 s, with the same
codes in each; at 27 C they took 431, 333, 393 and 304 s, with the same codes. The test-mode
bench at tt took 1,514 s for 72,089 points with the cap, 1,345 s for 56,871 points with
200 ps (with two model runs beside it) and 1,164 s for 56,754 points with KLU and 200 ps, each
with verdict 1. A longer step than 200 ps gains little, because the edges and the decisions
set the step for most of each cycle. ``reltol`` stays at 1e-4: loosening it moves a
transition and the output times by tens of picoseconds, where the output timing rows keep
14 ps. KLU is not used: on the model's fifteen-slice deck at ss its operating point failed
(gmin and source stepping both failed, and its transient operating point was still running
after 20 minutes, where the default solver finished the whole deck in 328 s).

What was adopted:

- Every converter deck but the decision bench's runs ``.tran 50p STOP 0 200p``.
- The model bench runs its thirty-slice mismatch deck beside the fifteen nominal slices,
  since it needs only the ladder's taps, each in its own folder and its own single-thread
  ngspice. Two seeds at ss_1v08_m40 gave every figure as in the CI run of commit 7487e39,
  in 478 s of wall time for both (11.4 and 11.5 CPU minutes); in that CI run each seed
  took 17 to 18 minutes among nine jobs, with the two decks one after the other. The
  planted pair fault runs this bench three times at the end of the sign-off, so the change
  shortens the fault phase as well.
- ``.ci/run`` prints the CPU minutes of ``make test`` beside its wall time.

The CI run of commit 8e0433c, with both changes, took 43 min 8 s on eight cores (fresh clone,
empty HOME, only the shared documents beside it), and ``make test`` used 291 CPU minutes. The
converter's rows took 2,108 s and the three planted faults 455 s. The test-mode bench was the
longest run, 28 to 32 minutes a corner, with the agreement bench at 32 minutes. A second
CI run, of commit c3d6cbb (one helper shared by the model's decks, no deck changed), gave
every figure the same in 45 min 59 s with 311 CPU minutes: rows 2,236 s, faults 493 s,
test-mode 30 to 33 minutes a corner. CI therefore stands at the 45 minutes that it must
keep to, and over the 30 minutes that it aims at (open list, ci_wall_time).

Every row gave the same verdict as in the run of commit 7487e39, and these figures moved:

- Power 0.92749 mW against 0.92913 mW; the tap kick 58.7 / 53.6 / 63.0 mV against
  58.6 / 53.5 / 63.1 mV at tt / ss / ff; the largest tap error at the next edge 0.18 / 0.41 /
  0.07 mV against 0.20 / 0.45 / 0.08 mV. The tap error is a few times the 0.1 mV that
  reltol 1e-4 allows on a 1 V node, so a change of a tenth of it lies within the
  simulator's tolerance.
- On the agreement ramp (2 mV a sample, tt) transitions 9, 10 and 11 of the transistor
  converter came one sample (2 mV) lower; the largest difference from the model stays 2.0 mV.
  On the ramp at ff and -40 C the 9-to-10 transition came one sample (6.25 mV) later.
  Every other ramp gave the same codes. The agreement deck of that run, rerun with 100 ps
  and with 20 ps steps (ngspice, one thread each), moved other transitions by one sample
  as well: at 100 ps transitions 10 and 11 as at 200 ps, and at 20 ps transitions 3, 4 and
  12 the other way. The largest difference from the model was 2.0 mV at all four steps,
  so the thresholds carry about a millivolt of the simulator's numerics and the
  model_agreement row (5 mV) holds at each.
- The latest settling at ss_1v08_m40 and 85 C fell from 4.4054 to 4.1044 ns on B and from
  3.7865 to 3.4863 ns on T, and at -40 C from 3.9236 to 3.7350 ns and from 2.9518 to
  2.7689 ns (counted sample 14 there, against 3.42 ns or less for the rest). Every other
  figure of the output timing moved by 16 ps at most.

The last is not a gain. It comes from one sample: counted sample 3 of that ramp lands on tap
1's trip point, and how late it resolves, or whether it resolves to 1 at all, follows the
simulator's numerics. The same deck, run with other settings (ngspice, one thread each):

=============================== ========== ========== ======================================
Step and tolerance              B settles  T settles  Counted sample 3
=============================== ========== ========== ======================================
50 ps, reltol 1e-4 (CI before)  4.4054 ns  3.7865 ns  decides 1, B at 4.405 ns
50 ps, reltol 3e-5              4.4784 ns  3.8617 ns  decides 1, B at 4.478 ns
100 ps, reltol 1e-4             4.1526 ns  3.5360 ns  decides 1
200 ps, reltol 1e-4 (CI now)    4.1044 ns  3.4863 ns  decides 1, B at 4.104 ns
200 ps, reltol 3e-5             4.2892 ns  3.6720 ns  decides 1
20 ps, reltol 1e-4              4.0121 ns  3.0595 ns  decides 0; sample 4 decides 1 by 3.62 ns
=============================== ========== ========== ======================================

Every other sample settles within 4.01 ns in both CI runs. The output_timing_b_settle and
output_timing_t_settle rows (4.45 and 3.80 ns) are missed at 50 ps with reltol 3e-5, so they
are met only as one draw of a sample at the trip point, whichever step the benches take. A
settling figure that does not rest on where a ramp sample happens to fall needs a bench
that sets the overdrive, as the decision bench does; the restored limits of the plan
review (D4) should be judged on such a figure. This stands on the open list
(output_timing_spread). In ``make signoff`` of commit 653d372 both rows are missed on the slow
and hot ramp, at 4.6802 and 3.9126 ns, on the sample 3.125 mV below tap 14 (slice notes,
Attempts 15 to 17).

The design targets were run again, each in its own fresh clone of commit 0bc0194 with an
empty HOME: ``make sim`` (adc_ramp at tt, both temperature ends and 1.08 V, every row met),
``make testmode`` (verdict 1, 24 min 40 s), and ``make mc CORNER=ss MC_SAMPLES=4 MC_JOBS=2``
followed by ``make model CORNER=ss`` (14 min 15 s and 7 min 24 s). ``make sweep`` was not run
again; it calls the same mismatch function as the model bench, whose figures in the CI run
of commit 8e0433c equal those of the run before.

Where the minutes go
~~~~~~~~~~~~~~~~~~~~

Each run's wall minutes in the CI run of commit c3d6cbb, read from the file times of its
run folder. Up to twelve processes shared the eight cores in the rows phase, so these are
about a third more than CPU minutes; the model bench prints its own CPU minutes (12.3 to
12.8 a seed, two decks side by side).

============ ===== =============== ============ =========================================
Bench        Runs  Minutes, summed Longest run  What sets it
============ ===== =============== ============ =========================================
testmode     3     97.0            33.6         158 cycles with the logic, three corners
adc_ramp     8     68.2            9.3          68 cycles, three corners at both
                                                temperature ends and the ff crossing
model        3     33.9            11.7         block data and thirty mismatch slices
                                                at ss, three seeds
agreement    1     33.3            33.3         block data at tt, then 204 cycles
offset       60    31.1            0.6          thirty draws at taps 1 and 15
decision     10    15.3            1.7          70 ns at a 20 ps step, ten settings
power        1     11.2            11.2         34 cycles with 19 kit-cell registers
kickback     3     8.1             2.8          16 cycles
alternating  3     5.3             1.9          12 cycles
logic_flow   1     3.0             3.0          synthesis, place and route, timing
============ ===== =============== ============ =========================================

The planted faults took 6.3 minutes (one adc_ramp at tt) and 8.1 minutes (three model runs
at ss on the patched slice) after the rows, and the slice's configuration about 8 minutes
beside them on two cores. The rows phase ran nine or more jobs until minute 34, then only
the ff crossing of adc_ramp, which signoff starts after every locked row's runs, until
minute 37. CI is bound by CPU: at about 300 CPU minutes on eight cores it cannot end before
about 38 minutes, whatever the order.

The test-mode bench costs 1.7 times adc_ramp's time a cycle. Truncated to 24 cycles at
ss_1v08_m40 (ngspice, one thread), the deck took 11,958 time points and 223 s; without the
bridges and the logic, 6,704 points and 147 s. The cost is not in the events: the same
11,958 points (11,960 for the first) came with the adc_bridge on the clock alone, on every
input but the clock,
with one threshold in place of two, with 1 ns DAC edges, and with no logic behind the
bridges, and an 8-cycle deck with one adc_bridge on the VDD node took 3,970 points against
2,262 with none. Any XSPICE event instance in this ngspice (version 45) shortens the analog
steps in the active part of each cycle: the 8-cycle deck had 1.4 to 2.3 times the points in
each half nanosecond after the clock edges, and the same number in the quiet part. The one
option tried, noopalter, left it at 3,974 points. The cause, ngspice's lower trtol for
decks with XSPICE instances, was found later (Test-mode time step).

Test-mode window
~~~~~~~~~~~~~~~~

Window 2 of the test-mode bench, the planted fall, used to open at edge 104, hold code 0
for nine samples, ramp through codes 0 to 2 over eleven samples, fall to code 1 at edge 125,
return to the top and hold it eight cycles before TEST fell at edge 136; the bench ran 158
cycles. It now opens at edge 102, the edge after SOUT_VALID of window 1 falls, holds code 0
for the eight samples that the tester rules ask, steps through codes 1 and 2 (two samples
each) and falls to code 1 at sample 115. TEST falls at edge 120, so that the judging script,
which leaves out four samples at either TEST edge, still reads the failing sample and the
next. The shift-out ends at edge 139 and the bench at edge 142: 142 cycles. RST_N is now
released at edge 0, two cycles before TEST rises, as the tester rules say; it was released
one cycle before. ``signoff sim`` of the new deck at ss_1v08_m40 (four other single-thread
ngspice runs on the machine) gave verdict 1 in 20 min 35 s: window 1 PASS with word 32767,
window 2 MISS with word 1, both as the script expected from B and T, SOUT_VALID high over
edges 86 to 101 and 124 to 139.

The CI run of commit 8c8f41b, with this bench, exited 0 in 44 min 41 s on eight cores (fresh
clone, empty HOME, only the shared documents beside it), with 305 CPU minutes of ``make
test``. The test-mode runs took 27.9, 29.1 and 30.4 minutes at ff, tt and ss, against 30.5 to
33.6 in the run of commit c3d6cbb; the rows took 2,132 s against 2,236 s and the planted
faults 526 s against 493 s. Every value of signoff's figure table equals that of the run of
commit c3d6cbb, and every verdict is the same. The rows phase again ended with the ff
crossing of adc_ramp alone (minutes 29.6 to 35.5). CI kept to the 45 minutes by 19 s, which
is less than the spread between the runs of the same design (43 min 8 s to 45 min 59 s), so
ci_wall_time stays on the open list.
``make testmode CORNER=ff`` in a fresh clone of commit d31e46f with an empty HOME built the
netlists, the layout and the d_cosim library and gave verdict 1 (window 1 PASS with word
32767, window 2 MISS with word 1) in 20 min 14 s.

Test-mode time step
~~~~~~~~~~~~~~~~~~~

The extra time points of the test-mode bench come from ngspice itself. When a deck holds an
XSPICE instance, ngspice 45 lowers the truncation error tolerance trtol from its default of 7
to 1 at the start of the analysis and prints "Reducing trtol to 1 for xspice 'A' devices".
The control-language variable xtrtol sets the value used instead. The 8-cycle copy of the
deck at ss_1v08_m40 (ngspice, one thread, other jobs on the machine) gave:

============================================ =========== ============
Deck                                         Time points CPU seconds
============================================ =========== ============
As committed (trtol 1, reltol 1e-4)          3,967       80.9
Without the bridges and the logic            2,262       53.4
``set xtrtol=7``                             2,287       55.4
reltol 1e-3                                  2,028       47.6 to 48.8
``set xtrtol=7`` and reltol 1e-3             1,033       28.6
============================================ =========== ============

Both ways of setting reltol for this deck alone, ``.option reltol=1e-3`` after the include
of ``converter.spice`` or ``option reltol=1e-3`` in the control block before ``run``, left
1e-3 in force, as the ``option`` listing after the run printed.

We then ran ``signoff sim signoff/dash_thermo.toml testmode --corner CORNER -j 1`` at every
corner, three runs side by side. Each run was compared with the run of the unchanged deck
(reltol 1e-4, trtol 1) by ``python3 -m dash_thermo.testmode REF.dat --compare OTHER.dat``,
over the 72 counted samples of window 1 and the 10 of window 2, PASS, MISS and both shifted
words. CPU seconds are user time from GNU time. The unchanged decks ran with a load average
near eleven on the eight cores and the others near four to seven, so the time points are
the figure to compare.

=========== ================ ========================== ==========================
Corner      reltol 1e-4,     reltol 1e-3:               xtrtol 7:
            trtol 1          CPU s, points, differences CPU s, points, differences
=========== ================ ========================== ==========================
tt_1v20_27  1,293 s, 51,760  592 s, 25,420, none        677 s, 28,235, none
ss_1v08_m40 1,330 s, 52,586  631 s, 25,764, one sample  743 s, 28,892, none
ff_1v32_85  1,187 s, 50,691  569 s, 25,750, none        648 s, 28,519, none
=========== ================ ========================== ==========================

Every run gave verdict 1, with window 1 PASS and word 32767 and window 2 MISS and word 1.
Both decks at ss were run again side by side at a load of about four. They took 1,267 and
807 CPU seconds, and each wrote a table identical to its first run.

At reltol 1e-3 the ss run read code 6 at counted sample 30 of window 1 (edge 37), where
the reference read 7, so the 6-to-7 transition came one sample early. The deck therefore
keeps reltol 1e-4 (design review, G5).

The deck now sets xtrtol to 7. The adc_bridge, d_cosim and dac_bridge instances stay in the
loop with their delays, and only the analog step control returns to the one that adc_ramp
and the other converter decks use. Over all three corners the mid-supply crossings of B and
T moved by 2.6 to 4.6 ps in the median. The largest move was 167 ps at ss, on the decision
at edge 25 near tap 4: B settled 3.74 ns after the edge with xtrtol 7 and 3.90 ns without.

These cycles are needed by no tester rule. None was cut, and none of the shortened decks
was run. At about 5 CPU seconds a cycle with xtrtol 7 (the points are spread evenly over
the 142 cycles), they would save about 65 CPU seconds a corner:

- The ramp of window 1 can start at edge 7, not 11. VIN then crosses tap 1 8.2 cycles after
  TEST rises (4 cycles).
- After that shift, TEST can fall at edge 75, not 82, 8.8 cycles after VIN crosses tap 15
  (3 cycles).
- TEST can rise for window 2 at edge 101, 2.9 ns after SOUT_VALID falls (1 cycle).
- Window 2 steps through codes 1 and 2 at two samples each. One sample each still plants
  a fall after a rise, and the ramp rate of the tester rules is that of a passing ramp
  (2 cycles).
- TEST can fall at edge 119, where the script still reads the failing sample but not the
  one after it (1 cycle).
- The script reads SOUT_VALID low at the falling clock edge after edge 139, so the run can
  stop at edge 140, not 1 ns after edge 142 (2 cycles).

Two cores
~~~~~~~~~

A machine that runs CI may have two cores, where CI must still end within 120 minutes, so
``make test`` is held to 200 CPU minutes. Each bench was priced by one ``signoff sim`` at one
corner under GNU time (``/usr/bin/time -f "%e %U %S"``, ``-j 1``, one thread a run), with six
to twelve other single-thread jobs on the eight cores. A call of ``signoff sim`` runs every
setting of the bench's rows at that corner, so the price of a run is the call's CPU time
over its runs. The last column is each bench's minutes in the two-core CI run below, read
from the file times of its run folders; with one run a core, these are CPU minutes.

============= ========= ====== ============= =========== ====== ===========================
Bench         Corner    Runs   CPU a run,    CPU a run,  Runs   Two-core CI, summed
                        priced before (s)    now (s)     in CI  (minutes)
============= ========= ====== ============= =========== ====== ===========================
testmode      tt/ss/ff  3      1,187-1,330   702-768     3      35.5
adc_ramp      tt        4      375           375         9      42.2 and 8.3 for the fault's rerun
agreement     tt        1      1,510         1,356       1      21.0
model         ss        2      650           480-510     6      27.5 and 26.4 for the fault's
offset        tt        4      22            22          60     23.1
decision      tt        6      69            38          10     5.2
power         tt        1      507           507         1      9.7
kickback      tt        1      127           127         3      6.7
alternating   tt, ss    1 each 97, 106       97, 106     3      3.6
logic_flow    none      1      --            --          1      2.4
encoder       tt        1      41            41          0      no row
slice config  all       1      --            220         1      about 3
============= ========= ====== ============= =========== ====== ===========================

One adc_ramp run and three model runs belong to the planted faults. The model prints its
own CPU minutes (two decks run side by side in it), which the last column gives for its
runs: 8.9 to 9.3 a seed, and 8.4 to 9.2 on the patched slice. The fault's ramp rerun shared
the two cores with the last rows, so its 8.3 minutes are wall time.

Each lever was priced by a run before it counted:

=================================== ==================== ===================== ==========
Lever                               Price                What moved            Taken
=================================== ==================== ===================== ==========
Test-mode deck with xtrtol 7        702 to 768 s a       nothing at the 82     yes
(Test-mode time step)               corner against       counted samples of
                                    1,187 to 1,330 s     each corner
Test-mode deck at reltol 1e-3       569 to 631 s         one sample at ss      no (G5)
Model slice decks (model notes,     8.0 against 10.8     trip points by 0.03   yes
Characterisation cost)              CPU minutes a seed   to 0.3 mV; every row
                                                         the same
Decision deck with a 200 ps         38 against 69 s      delays by 4 ps at     yes
maximum step                        a run                most
Offset deck with a 200 ps maximum   18 against 22 s      single draws by up    no
step                                a draw               to 0.15 mV
Encoder fault on an encoder-bench   about 2 CPU minutes  a new row at every    no
row in place of ramp_typical        saved                corner costs most of
                                                         what the rerun saves
Test-mode cycles that no tester     about 65 s a corner  not run               no
rule needs (Test-mode time step)
=================================== ==================== ===================== ==========

The offset deck keeps its step and its eleven bisection steps, because its row reads an
offset and is met by 0.2 mV at tap 15. The decision deck reads a time, but its delays moved
by less than a hundredth of the 0.3 ns between the row and its limit.

Both ``signoff run`` calls of ``make signoff`` now take ``-j $(nproc)``, the slice's first
and the converter's after it, so no more single-thread ngspice runs start than there are
cores. Before, the converter's run took nproc + 1 jobs beside the slice's two, which on two
cores would have left each run about 40% of a core. With one run a core each bench's
time-out holds its run's CPU time: the longest are the agreement bench (21 minutes against
60), a test-mode corner (12.5 against 60), adc_ramp (5.8 against 20) and a model run (about
8.5 against 30). The model bench still runs its mismatch deck beside its slices, so it
briefly holds two runs where it was given one core. ``make crossings`` and ``make mc`` take
nproc jobs as well.

``bash .ci/run`` in a fresh clone of commit 832e8ec, with an empty HOME and only the shared
documents beside it, pinned to two cores (``taskset -c 0,1``, where ``nproc`` gave 2), passed in 110 min 55 s,
and ``make test`` used 213 CPU minutes. No target failed and the CPU line was read, so the
script's status was 0; the exit code itself was not kept. No run timed out. The slice's
configuration took about 2.5 minutes, the converter's rows 5,315 s and its planted faults
1,182 s, which signoff started while the last rows of the project's own were running. The
design-target runs below and two checks of single benches (test mode at ff, the model at
ss) ran on the other six cores during the first 52 minutes. Every verdict is the one of the CI run of commit 8c8f41b: SIGNOFF OPEN for
dash_thermo with decision_ss_hot its one failing row, the three planted faults caught, and
SIGNOFF PASS for dash_thermo_slice. Against the figures that the README gives for the CI
runs of commits 8e0433c and 8c8f41b, these moved:

- The decision delays, by 4 ps or less (the decision deck's 200 ps step): 1.779 / 1.409 ns
  at tt, 2.174 / 2.153 ns at ss, 1.594 / 1.165 ns at ff, and 2.660 / 2.595 ns in
  decision_ss_hot.
- The stretch sndr row, 22.259, 22.253 and 22.160 dB against 22.27, 22.24 and 22.14 dB, and
  the pair fault's third seed, 0.925 against 0.920 (the model's slice decks).

Power, the tap kick, the tap settling, the offset sigma, the output timing, the agreement and
every ramp gave the same figures.

The run misses the 110 minutes that CI must keep to on two cores by 55 s and the 200 CPU
minutes by 13, so ci_wall_time stays on the open list. About 166 of the 213 minutes belong to
locked rows, 33 to the planted faults, 11 to the project's own rows and 4 to the slice's
configuration and the build.

The design targets were run during that CI run, each in its own fresh clone of commit 832e8ec
with an empty HOME and only the shared documents beside it, on cores that the CI run did not
use: ``make sim`` (adc_ramp at tt, both temperature ends and 1.08 V, every row met, 10
minutes on three cores), ``make testmode CORNER=ff`` (verdict 1, window 1 PASS with word
32767 and window 2 MISS with word 1, 11 minutes), and ``make mc CORNER=ss MC_SAMPLES=4
MC_JOBS=3`` (7 min 31 s, four draws a tap) followed by ``make model CORNER=ss`` (4 min 52 s,
linearity within 0.75 LSB on all four draws).

Budget for the rows to come
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows that the comparator's second stage, the source window and the model's mismatch
input still require, priced at the runs above:

=========================================== ========= =========== ===========================
Row                                         Runs      CPU minutes How it fits
=========================================== ========= =========== ===========================
Offset sigma at ss_1v08_m40, taps 1 and 15, 60        26          the offset deck as it is
30 draws
Decision at 10 and 200 ohm, every corner    5         8           one deck a setting, with
and both crossings                                                taps 1 and 15, both signs
                                                                  and both sources as
                                                                  cycles (13 as twenty runs)
Ramp at 10 and 200 ohm, ss_1v08_m40 and ff  4         18          over codes 0 to 3 and 12
at 1.08 V and 85 C                                                to 15 with their lead-in
                                                                  (30 as full ramps)
Alternating input at 45% and 55% duty, ss   2         4           the alternating deck with
                                                                  its duty a parameter
A larger model mismatch input at the end    6         14          thirty more slices cost
taps                                                              about 2.4 CPU minutes a
                                                                  model run, three of the
                                                                  six runs being the pair
                                                                  fault's
=========================================== ========= =========== ===========================

Today's rows and faults already take 213 CPU minutes on two cores, so none of these rows
fits in CI yet. Each goes to ``make crossings`` when it is written, with its results recorded,
failures too, and stands on the open list with its reason, until CI has room for it. No
locked row, and no row that CI holds today, moves out of CI.

The levers left, priced from the runs above but not run yet:

- The planted pair fault reruns the model bench three times (26 CPU minutes). signoff gives
  each of the three faults one core of two, so the fault runs its seeds one after another.
- The agreement bench could read the transistor ramp only within 6 mV of each transition
  that the model predicts, at 2 mV a sample, about 120 cycles against 204 (about 7 CPU
  minutes).
- KLU cut adc_ramp by 7% in the trials of CI time (281 against 301 s, the same codes), about
  9 CPU minutes over the converter decks, where its operating points hold at every corner.
- The test-mode cycles that no tester rule needs (about 3 CPU minutes).

Cost of the double-tail slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI of commit c8e9a99 did not end within its 120 minutes: it was stopped in the planted-fault
stage, after the converter's rows had printed the figures of ``make signoff`` in the tree of
commit 653d372. The pair fault was then aimed at dnl_inl_yield, and its three model runs,
on the two cores that signoff gives each fault, take about 76 minutes after the rows.

The pair fault is now aimed at offset_sigma (slice notes, Planted fault for the model). In
``bash .ci/run`` in a fresh clone of commit 0f0a62c on eight cores (empty HOME, only the
shared documents beside it, nothing else running) the converter's rows took 4,152 s. Read
from the file times of their run folders (one single-thread ngspice run a core, eight at a
time, so about CPU minutes), each run costs about twice what the table of Two cores gives:

============ ===== =============== ============ ==================================
Bench        Runs  Minutes, summed Longest run  Two-core run of commit 832e8ec
============ ===== =============== ============ ==================================
model        3     136.2           46.0         27.5
adc_ramp     8     95.0            12.9         42.2 for nine runs
testmode     3     73.6            25.3         35.5
offset       60    58.1            1.1          23.1
agreement    1     47.5            47.5         21.0
power        1     17.5            17.5         9.7
kickback     3     13.8            4.7          6.7
decision     10    13.7            1.5          5.2
alternating  3     9.7             3.5          3.6
logic_flow   1     3.4             3.4          2.4
============ ===== =============== ============ ==================================

The model's mismatch input grew to 158 slices before this comparator (model notes, Mismatch):
in that run each model run spent about 13 minutes on its nominal block data and 31 on the
mismatch decks. Every slice now carries the second stage's tail and its reset devices. The
model's first run started 16 minutes into the rows and its last two 23 minutes in, after the
runs of the rows that the locked limits list before dnl_inl_yield, and those two set the end
of the stage. The planted faults then took 1,640 s, set by the pair fault's sixty offset runs
on its two cores, and the whole run passed in 99 min 22 s with 538 CPU minutes of ``make
test`` (open list, ci_wall_time).

adc_ramp at tt and 85 C, run alone with ``signoff sim`` in a fresh clone of commit 6491a6c
(``-j 1``, one other ngspice run on the machine), took 767 s. An eight-cycle cut of the same
deck spent 84% of its 103 s loading the matrix (the PSP device evaluations), 9% factoring and
2% solving. KLU cut the full deck to 706 s but settled on another operating point (64 uA
from VDD against 0.2 uA), so it is not taken.
