Comparator slice
================

The slice holds the double-tail comparator, a NOR SR latch, one 100 ohm rppd ladder segment
and a cap_cmim tap capacitor (tap_cap). The comparator's tap input passes through its own
1.5 kohm rppd (RISO). T is high when VIN is above the tap. The comparator
and the latch are hand-drawn xschem schematics, with the reason for each size and the offset
sum written beside the devices. The slice itself is hand-written SPICE (spice/slice.spice).

Operation
---------

While clk is low the reset pMOS (MRSTN, MRSTP) hold fn and fp at VDD and the equaliser MEQ
joins the two source nodes sn and sp. The second stage is off: its tail MLT is off, MROP and
MRON hold outp and outn low on clkb, the steering pMOS MSTN and MSTP see fn and fp at VDD, and
the latch pMOS MLPP and MLPN hold the steering nodes xn and xp at VDD. Both outputs low give a
high NOR output sw, so the switches MSWN and MSWP under the input pair are on.

When clk rises the weak tail MTAIL draws current through the input pair, and fn and fp fall at
rates set by VIN and the tap. The second tail MLT turns on with it. The control pMOS (MCTN,
MCTP) are cross-coupled on fn and fp, so the side that falls first turns on the device that
feeds the other side from VDD. This holds fn - fp once the pair leaves saturation at the top
taps. The steering pMOS conduct once fn or fp is one pMOS threshold below VDD, and the side
whose f node falls first charges its output through its latch pMOS. The cross-coupled latch
(MLPP, MLPN, MLNP, MLNN) then regenerates, its nMOS pulling the losing output down through MLT.
The first output to rise pulls sw low through the NOR (MSWDP1, MSWDP2, MSWDN1, MSWDN2) and
opens both switches. Static current then stops, fn and fp stop falling, and the control pMOS
pull the losing side back to VDD. The SR latch holds T and TB through the next reset.

Each stage has its own clocked tail, MTAIL under the input pair and MLT under the latch nMOS,
whose sources share the node tl. The second tail sits on the nMOS side of the latch, so each
steering pMOS still hangs from VDD through one latch pMOS only. The second stage therefore fires
while the control pair still holds the first stage's difference at the top taps at 1.08 V and
-40 C (Attempts 6 to 11). This is the pMOS-steered second stage of design review F1, clocked at
its nMOS side as the review of the drawn design (D1) proposed. MLT carries the current of both
sides, so its own mismatch moves neither side against the other. It is 0.6 um wide, because its
gate adds to the clk load in fifteen slices (Attempts 12 to 14).

========== ======================= ===========================================================
Device     Size (W / L)            Function
========== ======================= ===========================================================
MINP1-4    4 x 2.5 um / 0.5 um     input device on VIN, 5 um2 in four instances
MINN1-4    4 x 2.5 um / 0.5 um     input device on the tap, behind RISO
RISO       rppd 0.5 um / 2.6 um    1.5 kohm from the tap to the pair, the per-slice share of
                                   VIN's source
MTAIL      0.85 um / 1 um          first-stage tail on clk, weak, so that the pair integrates
                                   near weak inversion
MSWN, MSWP 8 um / 0.3 um, 2 fing.  switch under each side, gate on sw
MEQ        0.5 um / 0.13 um        pMOS equaliser of sn and sp during reset
MRSTN/P    1 um / 0.13 um          reset of fn and fp
MCTN/P     6 um / 0.3 um, 2 fing.  control pMOS, cross-coupled on fn and fp
MLPP/N     4 um / 0.13 um, 2 fing. latch pMOS at VDD, gates on the outputs
MSTN/P     12 um / 0.2 um, 2 fing. steering pMOS, gates on fn and fp, drains on the outputs
MLNP/N     1 um / 0.3 um           latch nMOS, sources on tl
MLT        0.6 um / 0.13 um        second tail on clk, from tl to VSS, drawn as two halves
MROP/N     0.3 um / 0.13 um        output reset on clkb
MSWDP1/2   3 um / 0.13 um          NOR pull-up, outp and outn in series, so that the NOR trips
                                   near half the supply
MSWDN1/2   0.7 um / 0.13 um        NOR pull-down
MDUMN      3 um / 0.13 um          dummy on the ladder side of RISO, source and drain on clk
SR latch   2 um pMOS, 1 um nMOS    NOR latch, all L 0.13 um
CTAP       14 um x 10 um cap_cmim  tap capacitor, 210 fF, drawn over the slice
========== ======================= ===========================================================

The sizes were found on the schematic and then checked on the extracted slice, which every
converter bench simulates (layout notes).

Input network
-------------

When clk rises each input device forms its channel and draws the charge from its gate. VIN
carries fifteen slices behind its 100 ohm source, so each slice sees its own share of that
kick as if it sat behind 1.5 kohm. RISO gives the tap side the same source, so both gates of
the pair move together and the kick is common mode. There is therefore no dummy on VIN.

The tap side's draw still reaches the ladder through RISO, and the draws of all fifteen
slices add up at the mid taps through the ladder's resistance. MDUMN sits on the ladder side
of RISO with its source and drain on clk. Its channel collapses as clk rises and returns about
the charge that the tap side then draws, and it forms again at the falling edge, against the
charge that the pair returns. The tap capacitor is 14 x 10 um (210 fF), small enough that the
ladder's slowest mode settles what the falling edge leaves within the 5 ns reset phase.

RISO matches a 100 ohm VIN source. With another source resistance part of the VIN kick is left
over (design review, K2).

Offset sum
----------

The sum is written beside the devices in the comparator schematic. The gain of each device
group was found with a 10 mV source in series with the gates of one side, by the offset bench's
bisection on a lone slice behind 1.5 kohm with nominal models (``signoff sim
signoff/dash_thermo.toml offset --schematic --samples 0`` on scratch copies of the slice's
schematic netlist, each holding one source, in a working copy holding the comparator of commit
653d372). The scratch netlists are not project files. The bisection's step of 0.05 mV limits
each gain to about 0.005.

=============================== ======== ======== ======== ======== ========
sigma at the input              tt       tt       tt       ss       ss
                                tap 1    tap 8    tap 15   tap 1    tap 15
=============================== ======== ======== ======== ======== ========
input pair (all four terms)     2.49 mV  2.49 mV  2.49 mV  2.49 mV  2.49 mV
switches MSWN, MSWP             0.05 mV  0.16 mV  0.69 mV  0.06 mV  2.33 mV
steering MSTN, MSTP             0.09 mV  0.14 mV  0.37 mV  0.03 mV  1.12 mV
latch pMOS and nMOS             0.12 mV  0.16 mV  0.33 mV  0.05 mV  0.55 mV
control pMOS                    0.28 mV  0.29 mV  0.31 mV  0.27 mV  0.41 mV
total                           2.51 mV  2.52 mV  2.65 mV  2.51 mV  3.65 mV
=============================== ======== ======== ======== ======== ========

At ss and tap 15 the pair still leaves saturation before the second stage fires, so the
switches reach the input with a gain of 0.65 and the steering pMOS with 0.56, and the second
stage adds 2.7 mV there against 0.9 mV at tt. The extracted slice gives 5.56 mV over 20 draws
there (Results).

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

The figures below come from ``make signoff`` on eight cores in the tree of commit 653d372, on
the extracted slice, unless a row names another run.

=============================== =================================================================
Bench and corner                Figure
=============================== =================================================================
decision, tt_1v20_27            delay_ns 1.79 ns at tap 1, 1.51 ns at tap 15
decision, ss_1v08_m40           delay_ns 2.09 ns at tap 1, 2.16 ns at tap 15; at 85 C 2.67 ns and
                                2.63 ns (decision_ss_hot, open list)
decision, ff_1v32_85            delay_ns 1.64 ns at tap 1, 1.31 ns at tap 15; at 1.08 V and 85 C
                                1.87 ns and 1.83 ns
offset, tt_1v20_27, 30 draws    sigma of offset_mv 2.30 mV at tap 1 (mean +0.3 mV) and 2.79 mV at
                                tap 15 (mean -0.9 mV), hysteresis at most 0.29 mV, every draw
                                decided
offset, ss_1v08_m40, 20 draws   2.43 / 3.80 / 5.56 mV at taps 1 / 13 / 15 (``signoff sim ...
                                offset --corner ss_1v08_m40 --samples 20``, same tree)
alternating                     0.47 mV at ss_1v08_m40 (tap 7), 0.19 mV at tt, 0.07 mV at ff
power, tt_1v20_27               power_mw 0.989 mW (VDD 0.692 mW, ladder 0.297 mW)
adc_ramp, every corner and      ramp_faults 0 everywhere, transition_error_samples 2 at -40 C and 1
temperature end                 at 85 C and at tt, 27 C; B settled 3.93 ns after the edge at ss
                                and -40 C, 4.68 ns at 85 C (output timing, open list)
adc_ramp, ff at 1.08 V, 85 C    ramp_faults 0, transition_error_samples 1
kickback                        peak_mv 41.2 mV (tt), 40.6 mV (ss), 42.4 mV (ff), VIN peak 89, 64
                                and 107 mV
model, ss_1v08_m40              dnl_inl_yield 1.00 / 1.00 / 1.00 (seeds 1 to 3), model notes
=============================== =================================================================

The offset draws differ from those of earlier runs, because the extraction lists the devices in
a new order (Design failures). The offset sum puts 3.65 mV at ss and tap 15, against the 5.56 mV
of these 20 draws and the 3.36 to 3.93 mV of the model bench's 30 draws there (Spread at the
slow corner).

The tap kick is the stretch row's figure. It has settled to under 1 mV by the next rising edge
at every corner, which the alternating bench holds.

Lone slice and converter
------------------------

The offset bench runs one slice on the ladder with VIN behind 1.5 kohm, while the converter
loads VIN with fifteen slices behind 100 ohm. Their nominal trip points were compared at taps
1, 8 and 15 on the extracted slice at tt_1v20_27, in the tree of commit 653d372: the lone slice
from ``signoff sim signoff/dash_thermo.toml offset --samples 0 --at tap=1,8,15``, the converter
from ``trip --at tap=1,8,15``, a 0.5 mV a sample ramp on the whole converter.

===== ================== ================== ===========
Tap   lone slice (mV)    converter (mV)     difference
===== ================== ================== ===========
1     -0.37              -3.5               -3.1
8     -2.93              -6.0               -3.1
15    -1.49              +3.0               +4.5
===== ================== ================== ===========

The converter's figures are on its 0.5 mV grid, and each trip ramp flipped T once. The two
environments agree within 5 mV. With the comparator of attempt 4 (commit 3c38a63) they agreed
within 3 mV, and a 5u / 0.13u ladder-side dummy in place of the 3u one took the converter's tap
8 from -7 to -2 mV and taps 1 and 15 to -1 and +1.5 mV at tt (trip, extracted, scratch copy of
that commit). It was not kept, because the ramps have no fault with the 3u dummy.

Attempts
--------

We kept the named topology throughout. Attempts 1 to 3 changed sizes only.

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
3. Commit f0fa271: the tap-side dummy cut to 3u / 0.13u. On the extracted slice (CI run of
   commit 9d9a51c) the offset sigma at tap 15 was 7.32 mV, the ramp with ff transistors at
   1.08 V and 85 C had 2 faults, tap 15 never made the -12.5 mV decision there, and the
   alternating bench left tap 8 1.30 mV off at ss.
4. Commit 3c38a63: the input network (RISO, no VIN-side dummy, the dummy on the ladder side),
   switches 8u / 0.3u, tail 0.6u / 1u and a 210 fF tap capacitor. Every row of the slice is
   met at the corners (Results), but the decision takes 2.70 ns at tap 1 and 2.63 ns at tap 15
   with ss transistors at 1.08 V and 85 C, 2.66 and 2.59 ns with the resized clock buffer
   (Slow and hot). These sizes were drawn until attempt 10.
5. Commit b87ad90: tail 0.8u / 1u, switches 12u / 0.3u and an SR latch of 3u / 1.5u for the
   slow and hot crossing. The power row failed, so the commit was reverted (Slow and hot).

Attempts 6 to 11 went after the spread at the top taps at ss. Attempts 6 to 9 changed the
schematic only, in a working copy of commit 93e2a6d. The figures are from
``signoff sim signoff/dash_thermo.toml ... --schematic`` on that copy: the offset bench at
ss_1v08_m40 with 20 draws at taps 1, 13 and 15 and at tt with 30 draws at taps 1 and 15, the
decision bench at ss (-40 and 85 C) and at ff with 1.08 V and 85 C, and the power bench at tt.
The schematic of attempt 4 gives 1.83 / 3.91 / 8.30 mV at ss, 1.84 / 1.67 ns at ss -40 C,
2.23 / 2.00 ns at ss 85 C and 0.756 mW on the same benches and seeds.

6. Second stage reordered: the latch pMOS (4u / 0.13u) on top at VDD, the steering pMOS (12u /
   0.2u, three fingers) below them driving outp and outn, the pMOS latch tail on clkb (then
   named MLT), MRXN and MRXP removed, control pMOS 4u / 0.3u and tail 0.8u / 1u. Offset 1.89 /
   2.76 / 4.52 mV at ss and 2.13 / 2.32 mV at tt, decision 1.78 / 1.68 ns at ss -40 C, 2.23 /
   2.03 ns at ss 85 C and 1.59 / 1.46 ns at ff 1.08 V 85 C, power 0.804 mW. Tap 15 still misses
   at ss: a pMOS 0.2 um long has abs(Vtp) = 0.49 V at ss and -40 C, so a stage started by that
   threshold fires near 0.5 V whatever its width, and the switches, near weak inversion there,
   reach the input with a gain of 1.17 (about 4.2 mV alone).
7. Second stage started by time: its pMOS tail on clkb delayed by two inverters (about 0.5 ns
   at ss from a 0.3u / 1.15u pMOS), a 3u / 0.3u pMOS latch held low by nMOS gated by fn and fp
   (1.4u / 0.7u), and switches of 12u / 0.3u, each driven by an inverter from the opposite
   output. It fires with fn and fp at 0.72 to 0.78 V at ss -40 C and above 0.8 V at both hot
   crossings. Offset 3.04 / 3.61 / 4.53 mV at ss and 3.63 / 3.89 mV at tt, decision 1.51 /
   1.37 ns at ss -40 C, 1.96 / 1.71 ns at ss 85 C and 1.51 / 1.37 ns at ff 1.08 V 85 C, power
   0.956 mW. The fixed start leaves the first stage little gain at tap 1, where the latch pMOS
   reach the input with a gain of about 0.5, and the power is 200 uW over attempt 4's schematic.
8. A larger control pair in attempt 4's second stage: control pMOS 6u / 0.3u (two fingers), which
   hold fn - fp once the pair leaves saturation, and switches of 8u / 0.5u, each driven by an
   inverter from the opposite output (the NOR's four devices rewired). Offset 1.70 / 1.78 /
   2.81 mV at ss and 2.06 / 2.03 mV at tt, decision 2.03 / 2.18 ns at ss -40 C, 2.58 / 2.56 ns
   at ss 85 C and 1.70 / 1.60 ns at ff 1.08 V 85 C, power 0.900 mW. It meets the offset at both
   corners, but the second stage fires later than attempt 4's (1.36 ns at ss, tap 15), the slow and
   hot decision moves further past 2.5 ns, and the control pair adds about 25 fF to fn and fp
   and 144 uW to the schematic's power, so the drawn converter would likely pass 1 mW. Its
   offset at ss and tap 15 ran again from the same working copy (20 draws) and gave the same
   2.81 mV.

A bisection at ss and tap 15 (20 draws) found the small control pair to be the main cause:
xn and xp left unreset gave 8.20 mV, a 2u latch tail 10.99 mV, 8u control pMOS 3.88 mV,
switches driven from the inverted opposite outputs 5.83 mV, and all four together 2.67 mV
with hysteresis up to 5.8 mV.

9. Attempt 6's second stage (latch pMOS 4u / 0.13u on top, steering pMOS 12u / 0.2u in three
   fingers, tail 0.8u / 1u) with attempt 8's control pair of 6u / 0.3u in two fingers, switches
   of 8u / 0.3u, and the NOR resized to trip near half the supply (pMOS 3u / 0.13u in series,
   nMOS 0.7u / 0.13u). Offset 1.76 / 2.07 / 2.93 mV at ss and 2.07 / 2.11 mV at tt, decision
   1.88 / 1.79 ns at ss -40 C, 2.34 / 2.18 ns at ss 85 C, 1.65 / 1.29 ns at tt, 1.52 / 1.17 ns
   at ff and 1.68 / 1.57 ns at ff 1.08 V 85 C, power 0.838 mW. With attempt 8's per-side
   inverters in place of the NOR it gave 2.47 mV at ss but 1.033 mW: the winner's f node then
   falls to VSS after the decision, and at the next reset the winner's steering pMOS conducts
   against MROP or MRON until that node recovers. At ss, -40 C and tap 15 the second stage
   fires 0.91 ns after clk with fn and fp near 0.5 V, still below the pair's saturation edge,
   but the control pair has held fn - fp at 13 and 32 mV of its 26 and 37 mV peaks, against
   2 to 3 mV in attempt 4. From the 0.17 mW that attempt 4's wiring added, the drawn power was
   expected about 0.01 mW over the limit, and the slow and hot decision is 0.11 to 0.18 ns
   slower than attempt 4's schematic. Its offset at ss and tap 15 ran again from the same
   working copy (20 draws) and gave the same 2.93 mV.
10. Attempt 9 drawn, with the steering pMOS in two fingers of 6 um, because the layout script
    draws one or two fingers. The schematic gives 1.75 / 2.07 / 3.15 mV at ss, 1.88 / 1.78 ns
    at ss -40 C, 2.35 / 2.17 ns at ss 85 C and 0.836 mW on the same benches and seeds, in the
    working tree of commit df69df2. The extracted slice gives 1.97 / 2.38 / 3.56 mV at ss (20
    draws), 2.16 / 2.20 ns at ss -40 C, 2.76 / 2.70 ns at ss 85 C and 0.990 mW from ``signoff
    sim`` of the offset, decision and power benches in the same tree. ``make signoff`` in that
    tree, stopped after the converter benches, gave an offset sigma of 1.97 / 1.99 mV at taps 1
    / 15 at tt (30 draws), and ``signoff sim signoff/dash_thermo.toml model --corner
    ss_1v08_m40`` a yield of 0.99 to 1.00, but on the slow and hot ramp the latest settling
    missed both output timing rows (T 3.84 ns against 3.80 ns, B 4.47 ns against 4.45 ns), each
    set by one sample near a trip point.
11. Attempt 10 with the first-stage tail at 0.85u / 1u, the first stage now drawn. On the
    extracted slice the decision at ss and 85 C takes 2.66 / 2.61 ns, and the slow and hot ramp
    settles by 3.66 ns (T) and 4.35 ns (B), for 0.993 mW at tt. A 0.9u tail decided in 2.58 /
    2.53 ns but left B at 4.54 ns on another near-trip sample, for 0.9986 mW. The figures are
    from ``signoff sim`` of the decision, adc_ramp and power benches in working copies of the
    same tree, and the Results from the whole sign-off.

Attempts 12 to 14 gave attempt 11's second stage its clocked tail back, an nMOS on clk under
the latch nMOS. The figures are from ``signoff sim`` of the power and decision benches on the
extracted slice in working copies of commit 359b637 with the change, and the power of each
block from scratch copies of the power bench's deck with each block on its own supply.

12. MLT of 0.6u / 0.13u, drawn as two halves beside the first-stage tail, with tl on a spine
    at the middle of the slice. Power 1.0079 mW at tt, 14.7 uW over attempt 11: 3.5 uW in the
    clock buffer, 5.6 uW in the NOR, 3.4 uW in the latch pMOS and 1.6 uW in the first stage.
    The tail's gate and its clk stubs load clk, and the tl spine ran beside the sw spine for the
    height of the slice, adding 1.2 fF to sw. On the schematic the tail cost 1.6 uW at 0.5u and
    8.8 uW at 2u, and the decision at ss and 85 C moved by 5 ps at most between no tail and
    2u (2.26 / 2.10 ns at taps 1 / 15). On the extracted slice it took 2.68 / 2.64 ns there.
13. The halves moved to the ends of the switch row, and tl on its own spine beside the VSS
    spine. sw is back at attempt 11's wiring, clk carries 1.6 fF more. Power 1.0043 mW.
14. Attempt 13 with the clock buffer's clkb path cut from 8u / 4u and 32u / 14u to 4u / 2u and
    16u / 7u, since clkb carries about a sixth of the clk load. Power 0.9895 mW, and the
    decision at ss and 85 C 2.67 / 2.63 ns. These are the sizes now drawn, and the Results
    come from the whole sign-off.

In the whole sign-off of attempt 14 the slow and hot ramp missed both output timing rows, with
every code right: B settled 4.6802 ns and T 3.9126 ns after the CLK edge, both on the sample
3.125 mV below tap 14. The ramp puts a sample 3.125 mV below every tap, and at ss the trip
points lie a few millivolts below the taps, so one of those samples decides late. Attempts 15
to 17 ran that ramp (``signoff sim signoff/dash_thermo.toml adc_ramp --corner ss_1v08_m40 --at
temp=85``) on the extracted slice in clones of commit 653d372:

15. MLT of 2u, for a stronger pull-down of the losing output: B 4.5217 ns, T 3.7595 ns, but 2
    ramp faults and transitions up to 5 samples from ideal.
16. Latch nMOS 0.2 um long in place of 0.3 um, for faster regeneration: B 4.8777 ns, T
    4.1088 ns and 1 ramp fault.
17. Both: B 4.5629 ns, T 3.8006 ns and 2 ramp faults.

Each moved the trip points by a fraction of a millivolt and another sample landed nearer one,
so attempt 14's sizes, whose ramps have no fault, are kept and the two rows stand on the open
list (output_timing_spread).

Attempt 4 started from the lone slice at tap 15 with the sizes of attempt 3, in a scratch deck
of our own (the offset bench's circuit, schematic). With VIN on a 1 ohm source the trip point
was +0.0 mV with ff transistors at 1.08 V and 85 C, and -0.8 mV at 1.32 V, so the comparator
itself was not at fault. The kick on VIN was, as this table of nominal trip points at tap 15
shows:

===================== ======== ======== ======== ======== ======== ========
Input network         tt 1.2 V ff 1.08 V ff 1.32 V ss 1.08 V ss 1.08 V ff 1.32 V
                      27 C     85 C     85 C     -40 C    85 C     -40 C
===================== ======== ======== ======== ======== ======== ========
dummies of f0fa271    +0.3     -40.2    -9.7     -6.7     -19.1    -3.2
no dummies            +13.9    +6.8     +14.7    +10.4    +5.8     +24.1
VIN dummy 2u / 0.5u   +8.2     -17.5    +5.5     +1.9     -6.8     +15.8
RISO, no dummies      -0.7     +0.0     +0.7     -1.6     -1.1     +1.4
===================== ======== ======== ======== ======== ======== ========

No size of VIN-side dummy kept the trip point within 12 mV of the tap over all six
conditions, while RISO kept it within 1.7 mV, and within 1.1 mV at tap 1. In the converter
(trip bench, schematic) RISO without a dummy left the mid taps low, -10 mV at tap 8 at tt with
the 294 fF capacitor. Larger capacitors cut that to -5 mV (588 fF) and -3 mV (882 fF) but
left the ladder unsettled at the next edge (alternating at ss: 0.79, 2.6 and 3.3 mV). The
ladder-side dummy took tap 8 to -0.5 mV with 294 fF (schematic). The extracted slice with the
0.5u tail and the 294 fF capacitor then decided in 2.48 ns at ss (tap 1) and left tap 8 1.19 mV
off in the alternating bench, which the 0.6u tail (2.21 ns) and the 210 fF capacitor
(0.47 mV) fixed.

The switches were widened for the offset at tap 15, in the same scratch deck at tt with 30
mismatch draws (seeds 1 to 30): 5.67 mV with 2u / 0.3u, 3.63 mV with 4u and 3.11 mV with 8u.
The 6u / 0.6u tail pair decided 0.14 ns sooner at ss than 8u / 0.6u but gave 3.45 mV against
3.27 mV, so 8u was kept.

Slow and hot
------------

The crossing runs covered slow and cold, fast and hot at 1.08 V, and the passives against the
transistors. Slow transistors at 85 C were first run with the resized clock buffer (``signoff
sim signoff/dash_thermo.toml decision --corner ss_1v08_m40 --at tap=1,15 --at temp=85``), and
the decision then took 2.66 ns at tap 1 and 2.59 ns at tap 15, against 2.17 and 2.15 ns at
-40 C. The schematic decides in 1.86 ns there. At tap 1 the first stage took 1.2 ns to pull fn 0.18 V below VDD, and the
SR latch took 0.48 ns from outp at half supply to T. The trials, each with the clock buffer of
the encoder notes (Resized clock buffer), the decision on the extracted slice at ss_1v08_m40
and the offset on the schematic at tt with the row's 30 seeds:

============================================ =========== =========== =========== ===========
Sizes                                        ss, 85 C    ss, -40 C   sigma tt    sigma tt
                                             taps 1 / 15 taps 1 / 15 tap 1       tap 15
============================================ =========== =========== =========== ===========
attempt 4 (tail 0.6u, switches 8u, latch 2u) 2.66 / 2.59 2.17 / 2.15 2.81 mV     3.80 mV
tail 0.8u                                    2.24 / 2.22 1.84 / 1.85 2.85 mV     4.26 mV
tail 0.7u                                    2.42 / 2.38 1.99 / 1.98 2.83 mV     4.03 mV
tail 0.8u, switches 12u                      2.48 / 2.31 2.02 / 1.93 2.85 mV     3.76 mV
tail 0.9u, switches 12u                      2.30 / 2.17 1.88 / 1.82 2.86 mV     3.95 mV
tail 0.8u, switches 12u, SR latch 3u / 1.5u  2.41 / 2.27             2.85 mV     3.79 mV
============================================ =========== =========== =========== ===========

A stronger tail speeds the first stage but lets the switches leave triode sooner at tap 15,
where their mismatch reaches the input. Wider switches win that back. The wider SR latch
takes 65 ps off at no cost in offset. The last row was drawn (commit b87ad90, slice 61.01 um
tall) and run through the whole sign-off, where the power row failed: 1.014 mW at tt against
1 mW, with VDD 85 uW above the 0.632 mW of attempt 4 (``signoff run
signoff/dash_thermo.toml`` in the working tree of commit 0d8745d). The wider switches put
about 20 fF more on sw, which the NOR driver swings every cycle in every slice, and the
stronger tail draws more during the integration. The decision at ss and 1.08 V is met at
-40 C (2.02 ns) and at 85 C (2.41 ns) there, and every other row held.

We therefore kept the sizes of attempt 4 then. Every size tried that met 2.5 ns at ss and
85 C missed either the offset row at tap 15 or the power row.

We first read the 0.8 ns between the schematic and the extracted slice as wiring on fn and
fp. That reading did not hold, because the extraction put only 6.8 fF on those nets. The plan
review (Review of the drawn design, D1) traced the slow decision to the second stage instead.
The clocked tail, the steering device and the latch pMOS stood three high, so at 1.08 V the
second stage fired about 0.65 V below VDD, when the first stage's difference had already
faded. Attempt 10 takes the clocked tail out of the stack, but its 6u control pair, which
holds the difference at the top taps, also loads fn and fp. On the extracted slice it decides
in 2.76 ns at tap 1 and 2.70 ns at tap 15 with slow transistors at 1.08 V and 85 C, so the
crossing stays on the open list (decision_ss_hot).

Design failures
---------------

- VIN kick during the integration (attempt 1). With a strong tail the first stage integrates
  in about 0.4 ns at tt, and the input devices of fifteen slices draw gate charge from VIN
  while fn falls. VIN sat 20 to 35 mV low while the slice decided (scratch converter deck, tt,
  tap 15), so the +12.5 mV decision at tap 15 failed. We weakened the tail and added a
  VIN-side dummy, which attempt 4 replaced (next item).
- VIN-side dummy ahead of the draw (attempts 2 and 3). The dummy's channel collapses at the
  clock edge, before the pair draws its own, and lifted VIN by 270 to 350 mV for about 150 ps
  (lone slice, tap 15). The trip point rested on the balance of that spike against the later
  sag, which moved with supply and temperature (-40.2 mV with ff transistors at 1.08 V and
  85 C). Fix: RISO, so that the kick is common mode, and no VIN-side dummy.
- Tap-side dummy as large as the VIN-side one (attempt 2). A 6u / 0.5u dummy on the tap lifted
  the mid-scale taps by 20 to 30 mV during the integration (scratch converter deck, ss, tap
  8), and the ss ramp at -40 C failed. Fix then: 3u / 0.13u, now on the ladder side of RISO.
- The alternating error read as a steady shift (attempt 3). We read its bow across the taps as
  a steady shift through the ladder's transfer resistance. Larger tap capacitors made it worse
  in attempt 4, so it is the ladder's slowest mode, still carrying the charge that the pair
  returns when its channel collapses at the falling edge. Fix: the smaller tap capacitor.
- Switches at tap 15 (attempts 1 to 3). The 2u / 0.3u switches reached the input with a gain
  of 0.56 at tap 15. Wider switches upset the kick balance of the dummies then. With RISO
  there is no balance to keep, and the 8u switches reach the input with a gain of 0.30.
- Slow and hot left out of the crossings (attempt 4). The crossing list named slow and cold
  only, and the decision at ss and 85 C is 0.2 ns over the limit. Attempt 5 met it and failed
  the power row. The case is now a row of our own in CI (decision_ss_hot), on the open list.
- The model's mismatch input (design review, D9). Thirty slices, two a tap, on stiff sources,
  gave a log-quadratic sigma of 4.47 mV at tap 15 at ss, where the slices spread by 8 to 9 mV,
  and their search, a plain bisection, stuck once the hysteresis exceeded its step. The yield
  row then read 1.00, 0.99 and 0.99, and the comparator's fault at the top taps stayed hidden.
  Fix: the mismatch run of the model notes (Mismatch), with twenty or thirty draws at each of
  taps 11 to 15 behind the converter's source impedances, a conversion below the tap before
  every trial and each top tap's own sigma, and the project's mismatch_input row. The yield row
  then showed the miss that the second stage caused (the second stage at the top taps,
  below).
- One seed for decks of one shape (the new mismatch run). One deck of 158 slices ran past the
  bench's 30 minutes, because one transient steps through every slice's decision, so the run
  was cut into decks of two arrays. ngspice draws mismatch in the order of the device lines,
  and every deck on the sample's seed repeated the others' draws: the same slot gave +0.94 mV
  at tap 14 in five decks, and the run held thirty independent slices (yield 1.00, 0.935 and
  0.970). Fix: each deck takes its own seed, the sample's plus 1000 for each deck after the
  first.
- The second stage at the top taps (attempts 1 to 9). At tap 15 and ss the first stage's
  difference peaked near 0.75 ns after clk and had faded to a few millivolts when the second
  stage fired, with fn and fp near 0.45 V and the pair's common source just below them, so the
  pair was in triode. The falling fn dragged xn below VSS through the steering device's gate
  capacitance, and the steering device then had to lift xn past the latch pMOS threshold
  through the clocked tail at 1.08 V. The switches, the steering devices and the latch reached
  the input almost undivided, the spread reached 7.7 to 9.2 mV at tap 15 and the yield 0.915
  to 0.935. Fix: the second stage of attempt 10, with the clocked tail out of the pMOS stack
  and a 6u control pair, and since attempt 12 its tail under the latch nMOS (Operation).
- A second tail dropped on a reading of different draws (attempt 10). An nMOS on clk (2u /
  0.13u) under the latch nMOS was drawn on attempt 10's slice, and the offset sigma at ss and
  taps 1 / 13 / 15 came to 2.91 / 3.29 / 3.80 mV against 1.97 / 2.38 / 3.56 mV (20 draws),
  with 1.029 mW against 0.990 mW. The tail was left out for both, and the comparator lost the
  second tail of a double-tail comparator, which no check then looked for. The offset reading
  did not hold. ngspice draws the kit's mismatch in the order of the device lines, and the
  extraction lists the devices in a new order once one is added, so the two runs compared
  different draws. On the schematic, where the tail comes last in the comparator, 20 draws at
  ss gave 1.75 / 3.20 mV at taps 1 / 15 without the tail and 1.76 / 3.16 mV with 0.6u, and
  the same with 4u. Fix: the second tail of Attempts 12 to 14, with its power traced by
  block, and ``make comparator-structure``, which fails unless each stage has a clocked tail.

Open items
----------

Every row of the slice is met on the extracted slice but the slow and hot decision
(decision_ss_hot) and the output timing of the slow and hot ramp (output_timing_b_settle and
output_timing_t_settle, Attempts 15 to 17), all on the open list. The stretch row for the tap
kick is not met (41 to 43 mV against 6 mV), and transitions of the ramp lie up to 2 samples
from ideal at -40 C, against the aim of one (open list, ladder_bow).

Spread at the slow corner
-------------------------

The model bench's mismatch run (model notes, Mismatch) gives these sigmas at ss_1v08_m40 on
the extracted slice, in the run of the Results, on the mismatch input of 158 slices. Taps 1 to
10 are the model's fitted line, the others each tap's own draws.

========================= ================= ================= =================
Tap                       seed 1            seed 2            seed 3
========================= ================= ================= =================
1 / 10 (line)             2.40 / 2.21 mV    2.15 / 2.41 mV    1.77 / 3.99 mV
11 (20 draws)             2.35 mV           2.67 mV           2.78 mV
12 (20 draws)             2.39 mV           2.15 mV           1.87 mV
13 (20 draws)             2.95 mV           2.97 mV           2.73 mV
14 (20 draws)             3.31 mV           2.86 mV           2.81 mV
15 (30 draws)             3.45 mV           3.36 mV           3.93 mV
dnl_inl_yield             1.00              1.00              1.00
========================= ================= ================= =================

The spread still rises over the top taps, where the pair leaves saturation before the second
stage fires and the switches and steering pMOS reach the input (Offset sum).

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

Planted fault for the model
---------------------------

The second circuit fault must move a figure of the model, so it must be a slip in the slice
that the model bench still simulates and whose block data move DNL or INL. Each trial below ran
``signoff sim signoff/dash_thermo.toml model --corner ss_1v08_m40 --samples 2`` on a patched
scratch copy of commit 86fbb4b.

- Tap capacitor left out of the layout (``set tap_cap {}``). LVS no longer matches, so the
  extraction keeps its own net names, and the model's probes of fn and fp found no vector. The
  run crashed, which is no catch.
- Tap capacitor drawn 1.4 um wide in place of 14 um, in the layout and then in both views. The
  narrow plate lies off the tap's contact, so LVS failed again with the same crash.
- Switches of 2u / 0.3u in place of 8u in both views. LVS matched, but the comparator's
  effective sampling instant at a tap came out ahead of clk at the slices, which the model
  refuses as a measurement it can't trust.
- Input pair at 0.13 um length in both views. The layout script stopped on colliding stubs.

None of those four was kept. The fifth slip is the planted fault (pair_width_split). The
pair's 2.5 um per device is taken for the width of a whole side and split over its four
instances, so each is drawn 0.625 um wide in the schematic and in the layout. LVS matches
(``signoff extract signoff/dash_thermo_slice.toml slice`` on the patched copy), the pair keeps
a quarter of its area, and its threshold mismatch doubles. On the comparator before the second
tail, ``signoff sim signoff/dash_thermo.toml model --corner ss_1v08_m40 -j 3`` on a patched
copy of the tree of commit 840c86b gave:

========================= ======================= =========================================
Figure                    Correct slice           Patched slice, seeds 1 / 2 / 3
========================= ======================= =========================================
dnl_inl_yield             1.00 / 0.99 / 1.00      0.86 / 0.68 / 0.895
Sigma, tap 1 (line)       2.89 / 3.01 / 2.92 mV   5.45 / 6.10 / 5.92 mV
Sigma, tap 15             4.53 / 3.88 / 3.66 mV   5.25 / 4.95 / 4.53 mV
Worst DNL, worst INL      0.62 / 0.81 / 0.64 LSB, 1.00 / 2.00 / 1.09 LSB,
                          0.63 / 0.79 / 0.57 LSB  2.00 / 1.93 / 1.07 LSB
========================= ======================= =========================================

The correct slice's figures are those of ``make signoff`` in the tree of commit f2f6310. The
yield row is missed at every seed, so the fault is caught. The spread doubles at tap 1 and grows by 16 to 28% at tap 15, where the
second stage carries more of it (Offset sum). Each patched run took 16.7 CPU minutes, against
about 16 for the correct slice.

The first run of the fault on this comparator, in the planted-fault stage of ``make signoff``
in the tree of commit f2f6310, stopped in the block data: at slice 14 the delay cycle at
0.3 mV decided as clk fell, T was still rising at the read instant, and the trip-point
reader refused the whole deck. That reader now leaves the delay cycles to read_delays (commit
840c86b).

On the present comparator, with its second tail, the planted-fault stage of ``make signoff``
in the tree of commit 653d372 gave 0.935 and 0.900 at seeds 1 and 2; seed 3 was not run.
Those three model runs take about 76 minutes on the two cores that signoff gives each fault,
and they took the CI run of commit c8e9a99 past its 120 minutes (converter notes, CI time).
The fault is therefore aimed at offset_sigma. ``signoff sim signoff/dash_thermo.toml offset
--corner tt_1v20_27 -j 6`` on a patched copy of the tree of commit 6491a6c gave a sigma of
4.57 mV at tap 1 and 4.70 mV at tap 15 over the thirty draws, against 4 mV and against
2.30 / 2.79 mV on the correct slice, so the row is missed at both taps. The run took 53.5
CPU minutes, and the planted-fault stage of CI of commit 0f0a62c gave the same figures. The margin is smaller than on the yield row: the second stage carries a share of
the spread that the fault does not touch (Offset sum).
