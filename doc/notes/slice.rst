Comparator slice
================

The slice holds the double-tail comparator, a NOR SR latch, one 100 ohm rppd ladder segment
and a cap_cmim tap capacitor (tap_cap). T is high when VIN is above the tap. The comparator
and the latch are hand-drawn xschem schematics, with the reason for each size and the offset
sum written beside the devices. The slice itself is hand-written SPICE (spice/slice.spice).

Operation
---------

While clk is low the reset pMOS (MRSTN, MRSTP) hold fn and fp at VDD and the equaliser MEQ
joins the two source nodes sn and sp. The second stage is off: its tail MLT sees clkb high,
MROP and MRON hold outp and outn low, and MRXN and MRXP hold the steering nodes xn and xp at
VSS. Both outputs low give a high NOR output sw, so the switches MSWN and MSWP under the input
pair are on.

When clk rises the weak tail MTAIL draws current through the input pair, and fn and fp fall at
rates set by VIN and the tap. The second stage is enabled by clkb. Its steering pMOS MSTN and
MSTP start to conduct once fn or fp is one pMOS threshold below VDD, so the side whose f node
falls first feeds its output through the latch pMOS (MLPP, MLPN), and the cross-coupled latch
regenerates. The first output to rise pulls sw low through the NOR (MSWDP1, MSWDP2, MSWDN1,
MSWDN2) and opens both switches. Static current then stops, fn and fp stop falling, and the
control pMOS (MCTN, MCTP) pull the losing side back to VDD. The SR latch holds T and TB through
the next reset.

The second stage fires near VDD - abs(Vtp), above the level where the pair leaves saturation
at the top taps (about VCM - Vt, near 0.6 V at tap 15). This is the pMOS-steered second stage
of design review F1, with its faults F12 and F13 addressed in the topology: xn and xp are reset
every cycle, and the switches and control devices are smaller than in the trial.

========== ======================= ===========================================================
Device     Size (W / L)            Function
========== ======================= ===========================================================
MINP1-4    4 x 2.5 um / 0.5 um     input device on VIN, 5 um2 in four instances
MINN1-4    4 x 2.5 um / 0.5 um     input device on the tap
MTAIL      0.5 um / 1 um           first-stage tail on clk, weak so that the integration
                                   outlasts the VIN kick
MSWN, MSWP 2 um / 0.3 um           switch under each side, gate on sw
MEQ        0.5 um / 0.13 um        pMOS equaliser of sn and sp during reset
MRSTN/P    1 um / 0.13 um          reset of fn and fp
MCTN/P     0.5 um / 0.3 um         control pMOS, cross-coupled on fn and fp
MLT        6 um / 0.13 um, 3 fing. second-stage tail on clkb
MSTN/P     8 um / 0.13 um, 2 fing. steering pMOS, gates on fn and fp
MLPP/N     2 um / 0.13 um          latch pMOS
MLNP/N     1 um / 0.3 um           latch nMOS
MROP/N     0.3 um / 0.13 um        output reset on clkb
MRXN/P     0.3 um / 0.13 um        reset of xn and xp on clkb
MSWDP1/2   1 um / 0.13 um          NOR pull-up, outp and outn in series
MSWDN1/2   0.5 um / 0.13 um        NOR pull-down
MDUMP      6 um / 0.5 um           kickback dummy on VIN, source and drain on clk
MDUMN      3 um / 0.13 um          kickback dummy on the tap, source and drain on clk
SR latch   2 um pMOS, 1 um nMOS    NOR latch, all L 0.13 um
CTAP       14 um x 14 um cap_cmim  tap capacitor, 294 fF, drawn over the slice
========== ======================= ===========================================================

The sizes were found with wire loads of 6 fF on fn and fp, 4 fF on outp and outn, 2 fF on vin
and tap and 1 fF on tail in the schematic. Those loads were removed once the slice was drawn,
and every converter bench now simulates the extracted slice (layout notes).

Offset sum
----------

The sum is written beside the devices in the comparator schematic. The gain of each device
group was found with a 10 mV source in series with one gate, in a lone-comparator deck of our
own (ideal clock, VIN behind 1.5 kohm, tt), by bisecting the trip point, before the tap-side
dummy was cut to 3u / 0.13u. These gains are from that scratch deck, not from a project
bench.

=============================== ========== ========== ==========
sigma at the input, tt          tap 1      tap 8      tap 15
=============================== ========== ========== ==========
input pair (all four terms)     2.49 mV    2.49 mV    2.49 mV
switches MSWN, MSWP             0.21 mV    1.07 mV    3.99 mV
steering MSTN, MSTP             0.46 mV    0.55 mV    1.37 mV
latch pMOS and nMOS             0.31 mV    0.33 mV    0.63 mV
control pMOS                    0.08 mV    0.16 mV    0.24 mV
total                           2.56 mV    2.79 mV    4.94 mV
=============================== ========== ========== ==========

The 30-draw sigma at tap 15 is 3.46 mV (Results), below this sum. The sum takes each gain
from a 10 mV step, which we have not checked against smaller steps. The switches dominate the
sum at tap 15. With sw at VDD they are in triode, but at tap 15 the common
source sits high and the pair is close to leaving saturation when the second stage fires, so
the switch resistance still sets part of the current split (gain 0.56). The second stage adds
1.5 mV at tap 15, above its 1 mV share.

Testbenches
-----------

The slice benches run through `signoff sim signoff/dash_thermo.toml BENCH`.

=========================== =================================================================
Bench                       What it does and prints
=========================== =================================================================
benches/decision.sp         The whole converter (adc_core, VIN behind 100 ohm), with the
                            slice under test named by --at tap=K. Two samples at the bottom
                            of the range are followed by the tap + 12.5 mV (T must rise), two
                            at the top by the tap - 12.5 mV (T must fall). delay_ns is the
                            later of the two, clk at the slices to T, and a decision still open
                            when clk falls counts as 5 ns.
benches/offset.sp           One slice on the full ladder, VIN behind 1.5 kohm. It converts at
                            both ends of a +-50 mV bracket first and widens it (twice at most)
                            until the two decide differently, otherwise it prints no figure.
                            It then bisects the trip point eleven times approached from below
                            and again from above, each trial being the third conversion after
                            a preset. It prints offset_mv (mean of the two) and hysteresis_mv
                            (their difference).
benches/trip.sp             The whole converter on a ramp of 0.5 mV a sample, 20 mV either side
                            of the ideal tap; prints trip_mv and the number of flips.
benches/alternating.sp      The whole converter with VIN alternating between the full-scale
                            ends every sample; prints each tap's largest distance from its
                            quiet value (taken before the clock starts) at the rising edges,
                            tap_error_mv, and worst_tap.
benches/kickback.sp         The whole converter on a near-Nyquist full-scale sine; prints the
                            peak tap disturbance (peak_mv), settle_mv and vin_peak_mv.
=========================== =================================================================

Results
-------

Schematic runs of the sizes in the schematics now (commit f0fa271), one bench at one corner
with `-j 1`, for example `signoff sim signoff/dash_thermo.toml decision --corner ss_1v08_m40
--at tap=15 -j 1`. Mismatch is applied only where samples are given.

=============================== =================================================================
Bench and corner                Figure
=============================== =================================================================
decision, tt_1v20_27            delay_ns 1.51 ns at tap 1, 1.33 ns at tap 15
decision, ss_1v08_m40           delay_ns 1.97 ns at tap 1, 2.15 ns at tap 15
decision, ff_1v32_85            delay_ns 1.02 ns at tap 15; at 1.08 V and 85 C 5 ns (the -12.5 mV
                                decision does not resolve)
offset, tt_1v20_27, 30 draws    sigma of offset_mv 3.46 mV at tap 15 (mean +3.3 mV, hysteresis
                                -0.24 to -0.44 mV); 2.17 mV at tap 1 (hysteresis -0.10 to -0.24 mV)
power, tt_1v20_27               power_mw 0.715 mW (VDD 0.418 mW, ladder 0.297 mW)
adc_ramp, ss_1v08_m40, -40 C    ramp_faults 0, transition_error_samples 1, B settled 3.54 ns
                                after the edge
adc_ramp, tt_1v20_27, 27 C      ramp_faults 0, transition_error_samples 1, B settled 2.32 ns
                                after the edge; at 1.08 V: ramp_faults 0, 2 samples
=============================== =================================================================

Decision runs also print the row decision_ff_low_supply (1.08 V, 85 C) at the corner asked
for. At ss transistors it gave 2.35 ns (tap 1) and 2.72 ns (tap 15); at tt transistors the
-12.5 mV decision at tap 15 did not resolve (5 ns). The row itself is judged at ff_1v32_85.

The alternating bench was run on attempt 2 (the same sizes except the tap-side dummy): every
tap was within 0.75 mV of its quiet value at ss (worst tap 8) and 0.15 mV at ff, with the
294 fF tap capacitors. A slowest ladder mode of about 0.8 ns at that capacitance leaves
nothing of the falling-edge kick at the next edge. We read the remainder, which bows across
the taps with its largest value at tap 8, as a steady shift through the ladder's transfer
resistance. The bench was not rerun on the final sizes.

Lone slice and converter
------------------------

The offset bench runs one slice on the ladder with VIN behind 1.5 kohm, while the converter
loads VIN with fifteen slices behind 100 ohm. Their nominal trip points were compared at taps
1, 8 and 15 on the extracted slice at tt_1v20_27 (comparator sizes of commit f0fa271, layout of commit 9ff7feb): the lone
slice from `signoff sim signoff/dash_thermo.toml offset --samples 0 --at tap=1,8,15`, the
converter from `trip --at tap=1,8,15`, a 0.5 mV a sample ramp on the whole converter.

===== ================== ================== ===========
Tap   lone slice (mV)    converter (mV)     difference
===== ================== ================== ===========
1     +3.98              +2.5               +1.5
8     +1.34              +2.0               -0.7
15    +1.25              +1.5               -0.3
===== ================== ================== ===========

The converter's figures are on its 0.5 mV grid. The two environments agree within 1.5 mV at
every tap, against 10.2 mV at tap 1 with the first cut, so the lone slice now stands for the
array to well inside the 4 mV sigma. Each trip ramp flipped T once.

Attempts
--------

We kept the named topology from the first attempt on (commit 0ae34de) and changed sizes only.

1. Commit 0ae34de: tail 1u / 1u, dummies 3u / 0.13u on both inputs, latch tail 4u / 0.13u,
   latch pMOS 1u / 0.13u. The decision at ss, tap 15 took 1.87 ns, but at tt, tap 15 the
   +12.5 mV decision never resolved inside the converter (5 ns). The lone-slice nominal
   offsets (`offset --samples 0`) were 12.6 / 20.0 mV at taps 1 / 15 at tt, 10.7 / 6.1 mV at
   ss and 13.8 / 20.6 mV at ff.
2. Commit 79e4e87: tail 0.5u / 1u, dummies 6u / 0.5u on both inputs, latch tail 6u / 0.13u,
   latch pMOS 2u / 0.13u. Decision 1.46 / 1.57 ns at taps 15 / 1 (tt) and 2.24 / 2.02 ns (ss),
   power 0.755 mW (tt), offset sigma 3.47 mV at tap 15 (tt, 30 draws, mean +3.8 mV),
   alternating 0.75 mV at ss (tap 8) and 0.15 mV at ff. The ss ramp failed at -40 C with
   ramp_faults 5 (five samples two codes off, transitions up to five samples late in
   mid-scale) and passed at 85 C with transitions up to four samples late.
3. Commit f0fa271: the tap-side dummy cut to 3u / 0.13u. The ss ramp at -40 C passes with
   transition_error_samples 1 (figures below).

Three changes were tried in scratch decks of our own and not kept, so no bench figure exists
for them:

- Driving the NOR from xn and xp instead of outp and outn cut the first stage as soon as the
  second stage started, before fn and fp had separated, and slowed the decision at ss.
- Wider switches (4u / 0.13u, 4u / 0.3u, 6u / 0.3u) to cut their gain at tap 15. The
  0.13 um switches had a larger gain than the 2u / 0.3u ones. The 0.3 um ones lowered it, but
  they moved the kick balance so that the +12.5 mV decision at tap 15 no longer resolved
  inside the converter at tt and ss.
- Larger VIN-side dummies (7u and 8u / 0.5u) with the 4u switches did not bring that decision
  back.

Design failures
---------------

- VIN kick during the integration (attempt 1). With a strong tail the first stage integrates
  in about 0.4 ns at tt, and the input devices of fifteen slices draw gate charge from VIN
  while fn falls (overlap capacitance in saturation, then the channel as the pair nears
  triode at the top taps). VIN sat 20 to 35 mV low while the slice decided (scratch
  converter deck, tt, tap 15), so the +12.5 mV decision at tap 15 failed. The dummies
  release their charge at the clock edge, before the pair draws its own, so larger dummies
  alone only add a spike. We weakened the tail to
  0.5u / 1u, so the integration outlasts the kick, and sized the VIN-side dummy (6u / 0.5u)
  so that its release at the edge balances the draw over the integration window.
- Tap-side dummy as large as the VIN-side one (attempt 2). Each tap carries only its own
  slice, behind the ladder and its capacitor, so a 6u / 0.5u dummy lifted the mid-scale taps
  by 20 to 30 mV during the integration (scratch converter deck, ss, tap 8). The transitions
  bowed up to five samples late and the ss ramp at -40 C failed. Fix: 3u / 0.13u on the tap.
- Switches at tap 15. With sw at VDD the switches stay in triode, but at tap 15 the pair is
  close to leaving saturation when the second stage fires, and the switches still reach the
  input with a gain of 0.56. They are the largest term of the offset sum there. Not fixed:
  wider switches either raised the gain (short L) or upset the kick balance (see Attempts).
- Low supply at tap 15. At 1.08 V and 85 C (tt transistors) the -12.5 mV decision at tap 15
  never resolved (attempts 2 and 3, decision bench, run for the row decision_ff_low_supply at
  the tt corner). We have not analysed it. At 1.08 V the second stage fires near 0.7 V, close
  to where the pair at tap 15 leaves saturation, which is the likely cause. Not fixed.

Open faults
-----------

The rows still missed at the top taps share one cause, and tap settling has another. The runs are on the
extracted slice of layout commit 9ff7feb with the sizes of f0fa271.

========================================= =========================================================
Run                                       Figure
========================================= =========================================================
offset, ss_1v08_m40, tap 15, 30 draws     5 draws decide alike after three widenings (+-400 mV),
                                          so no sigma is printed; the other 25 spread from -55 to
                                          +27 mV
offset, ss_1v08_m40, tap 1, 30 draws      sigma 3.41 mV
offset, tt_1v20_27, 30 draws (CI run of   sigma 3.30 mV at tap 1 and 7.32 mV at tap 15, against
commit 9d9a51c)                           2.17 and 3.46 mV on the schematic with wire loads
alternating, ss_1v08_m40 (same CI run)    1.30 mV at tap 8, taps 4 to 12 over 1 mV (0.54 mV at
                                          tt, 0.32 mV at ff)
offset --samples 0, ss_1v08_m40           tap 15: -13.5 mV extracted, -6.7 mV with --schematic
                                          (hysteresis -3.1 and -1.6 mV); tap 8: +3.1 and +4.2 mV
trip, ff_1v32_85 at 1.08 V and 85 C       taps 14 and 15 already high at the ramp's start, so
                                          both trip more than 20 mV low
adc_ramp, ff_1v32_85 at 1.08 V and 85 C   ramp_faults 2, worst code error 2, transitions up to
                                          6 samples from ideal
========================================= =========================================================

The second stage fires once fn or fp is one pMOS threshold below VDD, and the input pair
leaves saturation once fn and fp come within a saturation voltage of its common source, which
sits about one nMOS threshold below the tap. The room between the two levels is roughly VDD
minus the tap voltage: 405 mV at tap 1 and 55 mV at tap 15 with VDD at 1.08 V, against 175 mV
at tap 15 with 1.2 V. At tap 15 and 1.08 V the pair is therefore in triode when the latch
starts, its gain is small, and the kick balance and every device after the pair set the
decision. The cold slow corner raises both thresholds and the fast hot corner lets the kick
move VIN further during the short integration, which gives the two failures above. The ramps at 1.32 V (ff)
and 1.2 V (tt) pass. At 1.2 V the room at tap 15 is wider but still small, and the drawn slice,
with about 7 fF of wiring on fn, fp, xn and xp, has twice the schematic's sigma there. We have
not yet separated which node's wiring costs the most.

The alternating error bows across the taps with its peak at tap 8, the shape of a steady shift
through the ladder's resistance, which a larger tap capacitor would not remove. It has not been
traced further.

`make mc CORNER=ss MC_SAMPLES=4` (commit 5b7508c, four fixed seeds at every tap, extracted
slice) shows how the fault grows toward the top of the ladder at the slow corner. Four draws a
tap give only a rough sigma, and the same seeds are used at every tap.

===== ========= ========= ===== ========= ========= ========= =========
Tap   mean (mV) sigma     Tap   mean (mV) sigma     Tap       mean (mV)
===== ========= ========= ===== ========= ========= ========= =========
1     +4.1      4.2       6     +1.9      4.0       11        -4.4 (4.9)
2     +3.8      4.2       7     +1.2      4.0       12        -8.2 (6.3)
3     +3.3      4.1       8     +0.5      4.0       13        -14.3 (8.7)
4     +2.9      4.1       9     -0.5      4.0       14        -23.7 (11.9)
5     +2.4      4.1       10    -2.0      4.3       15        -37.7 (15.2)
===== ========= ========= ===== ========= ========= ========= =========

The last column gives the sigma in parentheses. Every draw decided in this run, and the
hysteresis stayed under 2.6 mV. Up to tap 10 the spread is that of the input pair and the
trip point stays within 4 mV of the tap, while above it both the mean and the spread grow
quickly, which is the loss of first-stage gain described above.

Attempts 2 and 3 both left the low-supply decision at tap 15 unresolved, and none of the
attempts was aimed at this fault, because it was found on the extracted slice after them. We
do not expect a size change alone to fix it, since the room is set by the supply and the two
thresholds. The next attempt has to fire the second stage from a level
that follows the tap rather than VDD at the top taps, or give the top taps their own first
stage (for example a pMOS input pair, whose headroom grows toward the top of the range), with
the offset, decision time and kick balance closed again at both supply ends.

Warnings from the ladder segments
---------------------------------

The r3_cmc model behind rppd compares the voltage between each internal contact node (i1, i2)
and the control node (the segment's third terminal, VSS here) with vmax and warns when it is
larger. The kit's rppd subcircuit sets no vmax, so the model's own default of 9.9e9 V applies.
No segment comes near it in a converged solution: every ladder node lies between 0.65 and
1.05 V against VSS.

In this round the warning came from the offset bench (tt, tap 15, 30 draws, commit f0fa271),
in 3 of the 30 draws, and always at the first operating point of the search, before ngspice
reports "Starting dynamic gmin stepping". It names the slice's own segment and the ladder
segments xs1 to xs16. The same logs show "singular matrix" warnings on the segments' internal
contact nodes (for example n.xs13.xr1.nr1#i1) at the start of the later operating points. So
the first Newton step from the initial guess puts absurd voltages on those internal nodes, the
model warns, and gmin stepping then converges. The warning marks an iterate that was thrown
away, and no figure depends on it. Whether a draw prints it depends on its mismatch, which is
why only some lone-slice runs show it.
