Behavioural model
=================

The model turns the converter into fifteen comparators and the encoder's equations. Each
comparator has a threshold, an instant at which it samples the input, a dead zone in which it
keeps its previous bit, and a noise estimate. Every figure comes from block simulations that
the same command makes at the same corner, so the model never carries data from another run.
The code is in ``dash_thermo/model/``.

Equations
---------

Comparator k decides, at the n-th rising edge of CLK at the pin (time t_n),

.. code-block:: text

   T_k[n] = 1  if  x(t_n + t_k) - theta_k - m_k - e_k[n] > 0
   theta_k = V_k + o_k + s_k
   T_k[n] = T_k[n-1]  if  |x(t_n + t_k) - theta_k - m_k - e_k[n]| < z_k

where x is VIN at its source, V_k the DC voltage of tap k, o_k the slice's own trip point with
stiff sources, s_k the kick offset, m_k the random offset of a draw, e_k the noise, t_k the
effective sampling instant and z_k the dead zone. The word T[15:1] then passes the encoder's
equations exactly:

.. code-block:: text

   G3 = T8, G2 = T12 ? 0 : T4, G1 = T6 ? (T14 ? 0 : T10) : T2
   G0 = T3 ? (T7 ? (T11 ? (T15 ? 0 : T13) : T9) : T5) : T1
   B3 = G3, B2 = G2 ^ B3, B1 = G1 ^ B2, B0 = G0 ^ B1

so a bubble lands where the transistors put it (T1, T3 without T2 gives code 0, a lone T8
gives 15).

Transition level k is the input at which the code first reaches k, found on the static
thresholds by evaluating the encoder in every interval between them, or on a ramp halfway
between the last sample below code k and the first that reaches it. DNL and INL are taken
against the straight line through the first and last transition levels (terminal-based,
IEEE 1241), in LSB of that line. The first level less its ideal value (REFN + 25 mV) is printed
as the offset error. A draw passes when every DNL and INL lies within 0.75 LSB and every code is
reached. SNDR is taken on a full-scale coherent sine of 509 cycles in 1024 samples (49.7 MHz at
100 MS/s), with each comparator sampling at its own instant, with noise, and through the
encoder. The figure is the value that 95% of the draws reach (the eleventh lowest of 200). An
ideal 4-bit quantiser gives 25.6 dB on this record.

Block data
----------

Every deck runs the extracted slice behind the kit's clock buffer loaded by fifteen slices, on
the corner's nominal models. The model bench runs with mismatch sections in its header, so
the nominal decks swap each ``_mismatch`` library section for the corner's plain one, and the
command fails when there is none to swap.

=========================== ================================================================
Quantity                    How it is measured
=========================== ================================================================
V_k, ladder network         Fifteen slices in reset on their ladder, REFP and REFN through
                            10 ohm. The operating point gives the taps. An AC current of 1 A
                            into each tap in turn at 100 MHz gives the impedance matrix,
                            whose inverse gives the conductance and capacitance matrices.
Input capacitance           The same deck with 1 V AC on VIN.
o_k                         Fifteen slices, each on its own tap, with every tap from a DC
                            source and every VIN from a behavioural source. After one
                            lead-in cycle each slice bisects ten times from its tap within
                            +-60 mV, with a last step of 0.06 mV. A search that ends at
                            either end of that bracket gives no figure. A capacitor for each
                            slice holds the search, and a current into it after each
                            decision moves VIN by the next step, so one transient searches
                            all fifteen slices.
t_k                         The same search with a slope of +20 mV/ns and then -20 mV/ns
                            through the pin edge: t_k = (v0(-s) - v0(+s)) / (2 s).
Decision delay              After the search, overdrives of 30, 3, 0.3 and 0.1 mV of either
                            sign from the slice's own trip point, each after a decision of the
                            other sign, clk at the slices to T.
Kick currents               VIN of every slice at tap 1, then tap 2 and so on to tap 15, one
                            cycle each. The current that each slice draws from its tap and
                            from VIN is kept every 5 ps from clk at the slices.
s_k                         See Kick offset below.
Noise                       .noise of the input stage, see Noise below.
Random offset               158 slices with the header's mismatch: thirty at taps 1 and 15,
                            twenty at each of taps 11 to 14 and two at each of taps 2 to 10.
                            They are dealt over arrays of fourteen or fifteen behind their own
                            clock buffer. Each tap is fed through the ladder's Thevenin
                            resistance at that tap and each VIN through 1.5 kohm, one
                            slice's share of the 100 ohm source. The trip search bisects six
                            times within +-60 mV (last step 0.94 mV), and every trial follows
                            a conversion 80 mV below the tap.
=========================== ================================================================

Kick offset
-----------

For transition k every slice draws the currents measured with VIN at tap k: the slices below
it have decided high, those above it low, and slice k is near its threshold. The ladder's
RC network and the input node (100 ohm source and the input capacitance) are driven by those
currents and solved in Python to their periodic steady state. The VIN current of fifteen
slices also follows VIN, which sags by up to 25 mV while they integrate, so its slope against
VIN, taken between the neighbouring transitions, loads the input node as a time-varying
conductance. The waves match a run of the whole converter at tt with VIN held at taps 4, 8 and
12 (scratch deck of our own) within 1.1 to 1.6 mV rms over the first 3 ns after clk. Without
that slope the node's mean from 0.3 to 1.3 ns was 1.5 and 2.1 mV too low at taps 8 and 12.

A fixed window over those waves does not read the comparator well. A pulse of 20 mV for 0.1 ns
on VIN, placed at 0.15 to 1.35 ns after clk in five slices at each of taps 4, 8 and 12
(scratch deck at tt), moved the trip point by this much per mV ns:

===== ============ ======= ======= ======= ======= =======
Tap   t_k after    0.15 ns 0.45 ns 0.75 ns 1.05 ns 1.35 ns
      clk (ns)
===== ============ ======= ======= ======= ======= =======
4     0.85         0.00    0.67    1.35    1.60    0.04
8     0.72         0.01    0.81    1.60    0.66    0.00
12    0.64         0.00    1.52    1.93    0.00    0.00
===== ============ ======= ======= ======= ======= =======

A pulse 0.15 ns after clk does not move the trip point, although the kick swings by +-15 mV in
the first 0.3 ns, and the weight ends with the decision. A window from clk to twice t_k counts
that swing and misses the weighting. We therefore replay the waves: in one more trip search, each slice gets its own
transition's tap wave on its tap source and VIN wave on its VIN source, repeated every period,
and s_k is the shift of its trip point. The comparator then weighs the disturbance itself.
Each run prints kick_window_check_mv, the largest difference between s_k and the mean of the
waves over a window from half to one and a half t_k after clk.

Mismatch
--------

At the slow corner the spread is flat up to about tap 10 and climbs over the last five taps,
where the pair leaves saturation before the second stage fires (slice notes, Offset sum). Each tap's mean is removed, since the block data give the systematic part,
and each residual is scaled by sqrt(n / (n - 1)) for the tap's n draws. Taps 1 to 10 take
one line, log sigma(k) = a + b (k - 1), fitted by maximum likelihood. Taps 11 to 15 each take
their own sample sigma. The 200 draws of the yield row take fifteen independent offsets from
those sigmas, with a seed made from the run's sample number.

A trial that follows a high decision meets a threshold lower by the hysteresis (up to 3 mV at
ss, tap 15), so a plain bisection stops following the input once its step is smaller than
that, and its offsets cluster on the steps. Every trial therefore follows a conversion far
below the tap, and the search finds the trip point from below, as a rising ramp meets it.

The project's mismatch_input row holds the model's sigma at taps 1 and 15 to at least 0.8
times the sample sigma of the thirty draws at each. At tap 15 the model takes those draws
themselves, so that ratio is 1. At tap 1 it checks the line.

The offsets of make mc come from a lone slice behind 1.5 kohm whose own kick sets each tap's
mean, so make model removes each tap's mean and keeps the spread. Its draws use one seed at
every tap, so each of its converters is one slice placed at all fifteen taps.

Noise
-----

The noise deck holds the slice with clk high, so both tails conduct, and clkb high, so the second
stage stays in reset and sw keeps the switches on. fn and fp are held at their mean at t_k in
the last search cycle of the transient, VIN and the tap at the tap voltage. The output is the
difference of the currents into fn and fp, which ngspice refers to VIN. The input-referred
density is integrated against sinc^2(f T) from 100 kHz (about one over a 1024-sample record) up,
with T = t_k less the clock delay, the width of the weighting in the pulse table above. The
figure is an estimate, because ngspice has no periodic noise analysis and the input stage is
not at a DC operating point while it integrates. Each run also checks that the kit's rppd makes
its own thermal noise in .noise, with each rppd size of the slice alone on 1 uA for its
resistance. Both sizes gave 1.000 of sqrt(4kTR) at ss and tt, so RISO's share is in the
estimate and nothing is added by hand. The command fails if the ratio leaves 0.9 to 1.1.

Decision delay
--------------

For each tap and sign the delay at the three smallest overdrives is fitted as
a - tau ln(overdrive) and extrapolated to 5 ns, where clk falls. Below that overdrive (the dead
zone) a decision keeps the previous bit. An overdrive that did not decide in the bench sets the
zone at least that wide.

What is left out
----------------

- The sine of the SNDR figure sees the kick offsets of a slow ramp. A fast input changes which
  slices decide and so the kick, and this is not modelled.
- The ladder's memory of the previous sample: the tap_settling row holds every tap within 1 mV
  of quiet at each rising edge.
- Clock skew along the array. Every slice's clk comes from one node of the buffer here.
- T and TB drive 10 fF in the block decks, not the encoder's mux inputs. This moves the
  decision delay to T, not the trip point.
- Hysteresis. The searches converge between the trip points approached from below and from
  above, which the offset bench puts within 0.2 mV at tap 1 and 2.5 mV at tap 15 at ss
  (make mc CORNER=ss MC_SAMPLES=4 on commit 8f469f7).
- Ladder segment mismatch (about 0.01 LSB).
- Noise of the second stage, whose gain follows that of the first.

Benches
-------

====================== ==================================================================
Bench                  What it runs and prints
====================== ==================================================================
model                  Block data at the corner, the mismatch run, 200 draws: dnl_inl_yield
                       and sndr_db, with the block figures, each tap's sigma, the sample
                       sigma of the thirty draws at taps 1 and 15 with sigma_ratio, and
                       cpu_minutes. Rows dnl_inl_yield, sndr and mismatch_input.
agreement              The whole transistor converter (benches/agreement.sp, VIN and CLK
                       through 100 ohm, 100 ps edges, four lead-in samples) on a ramp of
                       2 mV a sample from REFN + 1 mV, 200 samples, B read 9 ns after each
                       edge, then the model from its own block data on the same ramp.
                       transition_error_mv is the largest difference of the fifteen
                       transition levels. Row model_agreement.
model_offsets          Block data, then the offsets of build/mc/offsets_CORNER.csv through the
                       model. make model.
model_sweep            Block data, mismatch run and sigmas, then 2,000 draws: yield against a
                       sigma scale and SNDR against input frequency. make sweep.
====================== ==================================================================

Results
-------

``make signoff`` on eight cores in the tree of commit 653d372 ran the model bench at
ss_1v08_m40 (seeds 1 to 3) and the agreement bench at tt_1v20_27 on the extracted slice. CPU
time is that of the command and its ngspice runs, printed as cpu_minutes. In that run other
simulations shared the machine's cores, which stretched each run's CPU time.

=============================== ================================ ==================================
Figure                          Limit                            Measured
=============================== ================================ ==================================
dnl_inl_yield                   at least 0.95                    1.00, 1.00, 1.00
sigma_ratio, taps 1 / 15        at least 0.8                     0.96 / 1, 1.00 / 1, 1.04 / 1
Sigma at taps 1 / 13 / 14 / 15  --                               2.40 / 2.95 / 3.31 / 3.45 mV,
                                                                 2.15 / 2.97 / 2.86 / 3.36 mV,
                                                                 1.77 / 2.73 / 2.81 / 3.93 mV
Worst DNL / INL of 200 draws    --                               0.53 / 0.57, 0.69 / 0.69,
                                                                 0.70 / 0.64 LSB
sndr_db (stretch)               at least 24 dB                   23.72, 23.76, 23.73 dB, unmet
transition_error_mv, tt         at most 5 mV                     2.0 mV (worst at transition 1)
Noise estimate, rms             budget 0.7 mV                    0.20 / 0.28 mV at taps 1 / 15
                                                                 (ss), 0.23 / 0.28 mV (tt)
Nominal DNL and INL, ss         --                               -0.11 and -0.21 LSB, offset
                                                                 error -4.7 mV
Sampling instant after the      --                               1.19 / 0.83 ns at taps 1 / 15
CLK pin edge                                                     (ss), 1.05 / 0.74 ns (tt)
Trip point, stiff sources       --                               -6.6 / -17.2 mV at taps 1 / 15
                                                                 (ss), -7.1 / -14.5 mV (tt)
Largest kick offset             --                               19.3 mV (ss), 19.9 mV (tt)
Dead zone                       --                               up to 0.3 mV (ss), 0.1 mV (tt)
CPU, one model run              --                               39.5, 42.0, 41.3 minutes beside
                                                                 other runs (16 minutes alone in
                                                                 the run of commit f2f6310)
CPU, agreement run              --                               42.3 minutes beside other runs
                                                                 (18.1 alone before)
=============================== ================================ ==================================

The dead zone comes from the slowest decisions. At ss 32 of the block data's overdrives of
0.1 and 0.3 mV had not decided when clk fell (21 at tt), so the model keeps the previous bit
within 0.3 mV of those thresholds. The yield row counts it.

At tt the stiff-source trip points and the kick offsets nearly cancel, and the model's fifteen
transition levels on the ramp lie within 0 to 2 mV of the transistors' (both on the ramp's
2 mV grid, and within 2.0 mV when the model's exact thresholds are compared). Our first
agreement run, with the code of commit 8f469f7, read the kick as the mean over a window from clk
to twice t_k and drove the input node without the slope of its current. It missed by 8.0 mV,
with a tilt of about 1 mV a tap. The replay without that slope gave 4.0 mV against the same
transistor ramp (scratch run at tt), and the replay with it gives the 2.0 mV above. At ss the
mean of the replayed waves over a window from half to one and a half t_k lies within 1.7 mV of
the replayed offsets at every tap.

The SNDR row is missed because there is no sample-and-hold. Each comparator samples at its own
instant, and the spread of 0.36 ns from tap 1 to tap 15 at ss in the run above turns the
63 mV/ns of a full-scale 49.7 MHz sine into errors of up to 23 mV. With the ss block data of
commit 77ca353, whose instants spread by 0.59 ns, setting every instant to their mean took the
nominal model from 22.6 to 25.1 dB (read with a few lines of our own). The figure stands on the
open list (sndr).

``make model CORNER=ss`` on commit 77ca353, after ``make mc CORNER=ss MC_SAMPLES=4 MC_JOBS=3``,
gave DNL within 0.12 LSB, INL within 0.28 LSB and SNDR from 22.31 to 22.84 dB for the four
draws, all of which pass the linearity limit, in 6.3 CPU minutes. The same two targets ran
again in a fresh clone of commit 65daf8e with an empty HOME, where ``make mc`` first builds the
drawn slice that its bench simulates. The offset search gave sigmas of 1.3 mV at tap 1 and
5.5 mV at tap 15 over its four draws, with every draw decided and hysteresis up to 2.3 mV at
tap 15. The model then gave DNL within 0.11 LSB, INL within 0.27 LSB and SNDR from 22.54 to
23.01 dB, and all four draws passed, in 9.9 CPU minutes.

The sweep below, and the committed doc/results/sweep.rst and sweep.csv, used the thirty-slice
input and the comparator before attempt 10 of the slice notes. ``make sweep`` has not run on
the present comparator and its mismatch run of 158 slices.

``make sweep`` ran in a fresh clone of commit 65daf8e with an empty HOME in 45 minutes of
wall time (two runs at a time, beside other jobs on the machine), and every run finished. Its
results file names that commit. The sweep of commit 77ca353, before the clock buffer was
resized, took 31 minutes. With 2,000 draws a corner, the yield is 0.9985 and 0.9975 at ss
(seeds 1 and 2) and 1.000 at tt and ff, and it stays above 0.95 up to 1.25 times the fitted
sigma at every corner. At 1.5 times it falls to 0.946 and 0.937 at ss. SNDR falls with input
frequency at every corner and reaches 24 dB in both seeds only up to 9.9 MHz at ss, 29.4 MHz
at tt and 39.2 MHz at ff, on the sweep's grid of input frequencies.

Characterisation cost
~~~~~~~~~~~~~~~~~~~~~

Three transients take nearly all of the model bench's CPU time: the fifteen slices on the block
schedule, the kick replay and the mismatch run. The mismatch run's six decks of two arrays
take 118 to 139 s each (about 52 s for the last, of one array), about 4.3 s a slice, in the
make signoff run of commit f2f6310, which had the cores to itself. They run one
after another on the bench's one worker, after the block data. With two workers a sample the
bench held two ngspice runs where signoff counts one, and in the CI run of commit eb12f68 the
power run, starved of its core, passed its 20-minute time-out. The ladder takes about 17 s, and
the resistor and input-stage noise decks take under a second. Each run prints the CPU time of
every deck, taken from the operating system when its ngspice exits (``slices: 250.0 s of
ngspice CPU`` in the command log). The analysis time that ngspice's own ``rusage`` prints is
elapsed time (437.7 s for a deck that used 348.5 s of CPU), so it cannot price a deck on a
shared machine.

The slice decks now run as follows, and the figures of the rows stay within the spread between
seeds:

- The maximum step is 200 ps and the print step 50 ps, as in the converter decks. They were
  100 ps and 20 ps.
- The trip search starts after one lead-in cycle, where it had two.
- The search no longer converts at -60 and +60 mV before it bisects. A search that never
  changes direction ends within its last step of the bracket's end, and read_trips refuses
  it there, as read_instants already did for the slewing searches. In scratch runs of the
  seed 2 decks with and without the two cycles, every trip point, instant, kick current and
  mismatch trip point was the same, and one kick offset moved by 0.12 mV.
- The bisection takes ten steps, so its last step is 0.06 mV where it was 0.03 mV. That is a
  third of the 0.2 mV hysteresis at tap 1 at ss and below the 0.1 mV that reltol 1e-4 allows
  on the input. The trip points moved by one step of 0.03 mV, and the 200 ps step alone moved
  a trip point by 0.06 mV (stiff sources) and 0.29 mV (mismatch deck, tap 15).
- Each table holds only what its readers take. This saved no measurable CPU, and the mismatch
  table shrank from 8.7 to 2.9 MB.

The block schedule is now 52 cycles and the trip schedule 11, where they were 56 and 15. Every
row below is ``signoff sim signoff/dash_thermo.toml model --corner ss_1v08_m40 --samples 2
-j 1`` on one commit, timed with ``/usr/bin/time``, with two such runs side by side among
other jobs on the machine. CPU time on this machine varies by about 10% between runs of the
same deck, so the accepted time points (seed 1) are given as well.

=========== ================================== ============ ============================
Commit      Change                             CPU, both    Time points of slices /
                                               seeds (s)    replay / mismatch
=========== ================================== ============ ============================
bb322f2     decks as before                    1,303        13,903 / 3,933 / 3,949
fa33b11     200 ps maximum step                1,142        12,295 / 3,500 / 3,498
1b6e510     one lead-in cycle, no bracket      1,012        11,683 / 2,885 / 2,885
aa7feb6     ten bisection steps                950          11,443 / 2,647 / 2,643
48f3a31     saved vectors                      969          11,443 / 2,647 / 2,643
=========== ================================== ============ ============================

Each deck's CPU time at ss in seconds, seed 1 / seed 2:

============= ================= =================
Deck          Before (bb322f2)  After (48f3a31)
============= ================= =================
ladder        18.7 / 17.7       16.5 / 16.5
slices        323.6 / 332.9     271.5 / 250.0
replay        97.3 / 96.7       60.5 / 63.5
mismatch      202.5 / 204.3     146.5 / 136.4
resistors     0.1 / 0.2         0.2 / 0.2
noise         0.4 / 0.5         0.4 / 0.5
cpu_minutes   10.75 / 10.91     8.29 / 7.81
============= ================= =================

These printed figures moved between the two runs (seed 1 / seed 2 where the seeds differ):

- dnl_inl_yield stayed at 1.000 and 0.990, sndr_db went from 22.27 / 22.24 to
  22.26 / 22.25 dB, and sndr_median_db moved by 0.01 dB at most.
- Trip points at taps 1 / 15 went from -8.111 / -21.238 to -8.140 / -21.268 mV.
- systematic_worst_mv went from 9.11 to 9.43 and kick_window_check_mv from 1.66 to 1.64. The
  kick offsets of the replay moved by up to 0.35 mV with the step alone. The replay of the
  old decks with a 50 ps maximum step moved them by as much, so this is the simulator's own
  spread.
- Nominal DNL and INL went from -0.094 and -0.194 to -0.097 and -0.207 LSB, and the offset
  error from -3.01 to -2.98 mV.
- The fitted sigma at taps 1 / 8 / 15 went from 2.72 / 1.95 / 4.47 to 2.71 / 1.95 / 4.42 mV
  (seed 1) and from 2.61 / 2.02 / 4.53 to 2.61 / 2.03 / 4.47 mV (seed 2). The largest move,
  0.065 mV at tap 15, is about the 0.06 mV between the two seeds there.
- decision_delay_max_ns went from 2.718 to 2.764 ns. The overdrives are set from the trip
  point found, so the delay at 0.1 mV follows the search's last step. In scratch runs the
  200 ps step alone moved the delays at 0.1 mV by up to 79 ps, and the ten-step search by
  up to 61 ps. dead_zone_max_uv stays under 1 nV (0.000077 uV).
- noise_estimate_tap15_mv went from 0.3264 to 0.3262 mV.

At tt, ``signoff sim signoff/dash_thermo.toml agreement --corner tt_1v20_27 -j 1`` on commit
48f3a31 took 22.7 CPU minutes (1,022 s of them for the converter and 332 s for the block
decks) and gave transition_error_mv = 2.0, so model_agreement is met as before. The block
decks of commit bb322f2, run at tt in a scratch folder and compared with the same transistor
ramp, took 403 s. Their model also gave 2.0 mV on the ramp, and 2.72 mV on the exact
thresholds against 2.65 mV now. The thresholds moved by 0.09 mV at most.

The planted pair fault, run as ``signoff sim`` of the model bench at ss on the patched slice
(seeds 1 and 2, commit 48f3a31), still misses dnl_inl_yield with 0.945 and 0.900, as in CI.
It took 1,055 CPU seconds for the two seeds.

Two more settings were tried on the seed 2 decks (ngspice alone, one thread each) and not
taken:

- A 500 ps maximum step cut the time points of the slices by 5% and of the replay by 4%,
  and moved a kick offset by 0.23 mV. The edges and the decisions set most of the step,
  as in the converter decks, so the decks keep 200 ps.
- Replaying the waves every 20 ps instead of 10 ps gave 0.4% more time points and the same
  kick offsets within 0.1 uV. The source's table lookup costs little, so the stride stays.
