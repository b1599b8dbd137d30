Design review record
====================

The plan was reviewed before any design work, apart from its writing, by
working concrete cases through it and reporting only faults that could be
shown. A second reading of the plan against the specification added the
cases S1 to S4. This table keeps each finding, its
fix and the test or run that covers it. A cover marked *pending* has a row
in ``signoff/pending`` with its reason.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At the clk edge each input device forms its channel and takes the
       charge from its gate. VIN carries fifteen devices through 100 ohm,
       so the top thresholds move by 20 to 41 mV and code 15 can vanish.
       Adding capacitance to the tap or to VIN does not change the area.
     - An nMOS dummy on each comparator input with source and drain on
       clk returns the channel charge as clk rises. Slice benches run the
       slice in the array's environment (ladder tap, 1.5 kohm VIN source,
       full clock load).
     - kickback bench (peak_mv and vin_peak_mv); ramp_typical and
       ramp_corners; model_agreement (2.0 mV at tt, model notes)
   * - R2
     - serious
     - Ungated, the 50 to 65 flops of the test logic burn about 200 uW,
       which d_cosim never shows as supply current.
     - The synchronised TEST enables an sg13g2_lgcp_1 clock gate. The
       power bench runs the synchroniser and the clock gate as kit-cell
       transistors. Leakage of the gated remainder comes from the flow.
     - power row; gated-register case of the logic's self-checking bench;
       leakage from the flow (*pending*, no flow yet)
   * - R3
     - serious
     - Counting only the pair's threshold term, the offset budget missed
       the mobility and length terms and about 2.9 mV of second stage, so
       sigma came to about 4.5 mV against the 4 mV limit.
     - Device-by-device sum of the four kit terms at taps 1 and 15 beside
       the comparator's devices. Input devices of 5 um2 from four
       instances of L = 0.5 um. Aim 3.0 mV at typical and slow.
     - offset_sigma at taps 1 and 15; dnl_inl_yield (0.99 and 1.00 at ss,
       model notes)
   * - R4
     - serious
     - On a passing ramp the captured word is always fifteen ones, so a
       stuck SOUT, a reversed shift order or a reversed T bus all pass,
       and MISS never runs on transistors.
     - The testmode bench runs two windows: a clean ramp (PASS, fifteen
       ones) and a ramp with a planted fall (MISS, the failing sample's
       word read from the slice outputs).
     - test_mode at every corner
   * - R5
     - serious
     - The first checked sample was compared with a code from before TEST
       rose, a second ramp started against a stale code, and samples
       next to a TEST edge were taken while the tester moved VIN.
     - The window opens two samples after the synchronised TEST rises
       and closes two before it falls. Its first sample only loads the
       previous code. The tester holds VIN for eight cycles at either
       edge.
     - logic self-checking bench cases (TEST edges at four clock phases,
       TEST rising at code 9, two ramps without RST_N); second window of
       the testmode bench moves VIN on the TEST edge
   * - R6
     - serious
     - CI ran at about twice the estimate, with the longest run started
       last and faults rerunning long rows.
     - Longest rows first in the locked limits, faults aimed at short rows,
       CI estimated from its critical path.
     - CI wall time printed by every CI run and recorded in the README
   * - R7
     - minor
     - A TEST rise during shift-out cleared PASS and overwrote bits 8 to
       15 of the word being shifted.
     - A separate shift register loaded when the window closes. A TEST
       rise during shift-out is dropped.
     - logic self-checking bench case
   * - R8
     - minor
     - Discarding the first four ramp samples threw away the only samples
       with ideal code 0.
     - Four lead-in samples at the first level before the 64 counted ones.
     - ramp_typical; ramp scoring unit tests
   * - R9
     - minor
     - A first-order bubble moves the code two steps, and a lone stray T8
       moves it from 0 to 15, not one Gray step.
     - Statement corrected. The model encodes through the exact mux
       equations.
     - encoder tests of the model (T1 and T3 give 0, a lone T8 gives 15)
   * - R10
     - minor
     - A decision not resolved when clk falls is reset and the latch keeps
       its previous bit; the plan said it ran to the next edge.
     - Statement corrected.
     - decision_time

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The tester rules gave no ramp rate. With 0.7 mV rms of comparator
       noise and a ramp of 1 mV a sample, a good part reads a falling code
       near most thresholds and ends in MISS. Transient runs are silent,
       so test_mode cannot see it.
     - Tester rule: ramp at 5 to 6.25 mV a sample (four to five samples a
       code). The testmode bench ramps at 6.25 mV a sample.
     - tester rules in the test logic's description; the testmode bench
       ramps at 6.25 mV a sample. No noise is simulated, so no bench can
       show the case itself
   * - S2
     - serious
     - With all fifteen slices kicking one ladder, the kick on tap k grows
       as k(16 - k) while VIN carries a fixed share, so the systematic
       offset bows across the taps. A lone slice sees an eighth of it and
       the yield row, fitted from sigma alone, cannot see the bow.
     - The yield model will add each tap's systematic offset, found at
       the slow corner with all fifteen slices on one ladder, to every
       offset draw.
     - the case holds: the typical ramp's transitions sit up to three
       samples (about 19 mV) low in mid-scale and four at ff and -40 C;
       dnl_inl_yield, whose draws carry each tap's kick offset from all
       fifteen slices on one ladder (model notes, Kick offset)
   * - S3
     - serious
     - Hold repair of the test logic rests on B staying valid 0.2 ns after
       the next edge, but T changes one encoder delay before B and has no
       budget of its own, so the T registers can take the next sample.
     - T gets its own minimum and maximum input delay in the flow's
       constraints. The ramp bench prints the earliest change and the
       latest settling of B and of T after each clock edge, at every
       corner.
     - adc_ramp figures b_change_min_ns and t_change_min_ns (at ff and
       -40 C, T first changes 1.10 ns and B 1.32 ns after the edge); the
       output_timing rows hold them to the flow's input delays, and
       logic_hold_slack holds the routed logic to those delays
   * - S4
     - minor
     - A TEST rise during shift-out has two readings: if the level counts,
       the window opens late and a good part reads MISS; if an edge is
       needed, the second ramp is never checked and the first verdict
       stands.
     - A window opens only on a TEST edge seen while no shift-out is in
       progress. Tester rule: once lowered, TEST stays low until
       SOUT_VALID has risen and fallen again.
     - logic self-checking bench case; tester rules

Review of the first cut
-----------------------

The first cut was read as at a design review (netlists, benches, measurement
code, logic and sign-off configuration) and a trial comparator was reviewed on
its own by reading, hand calculation and two single-slice runs. The findings
below changed the plan's Blocks, Accuracy budget and Benches sections. The
cover column names the bench, row or test that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - Offset sigma was 23.2 mV at tap 15 (3.56 mV at tap 1). At the top
       tap the pair's common source sits near 0.55 V, the switches under
       the pair leave triode long before the second stage fires, and their
       mismatch reaches the input 2.4 times. The nominal trip point at tap
       15 also moves with the supply (lone slice, ff, 85 C: -32.7 mV at
       1.08 V, +7.8 mV at 1.32 V).
     - The second stage fires earlier, steered through pMOS devices gated
       by fn and fp, and the switches are driven from a NOR of the outputs,
       so that they stay in triode until a side has decided (slice notes,
       Operation).
     - offset_sigma at taps 1 and 15 (1.97 and 2.00 mV on the extracted
       slice, make signoff in the tree of commit f2f6310); decision_time;
       power; make mc at every tap
   * - F2
     - serious
     - The kick of all fifteen slices adds up through the ladder, so the
       transitions bowed up to 19 mV low in mid-scale, and with fast
       transistors at 1.08 V and 85 C tap 15 tripped about 30 mV low and
       one ramp sample read two codes high.
     - Dummies balanced at both clock edges cut the charge at its source,
       and a cap_cmim on each tap keeps what remains local. The VIN-side
       dummy was later replaced by RISO (K1), and the tap's dummy sits on
       the ladder side of RISO.
     - ramp_corners; ramp_ff_low_supply; tap_settling;
       transition_error_samples of adc_ramp (up to 2 samples at ss and
       -40 C, ladder_bow *pending*); dnl_inl_yield and model_agreement
       (model notes)
   * - F3
     - serious
     - Tap capacitors slow the ladder, so the kick at the falling edge can
       leave a tap millivolts off at the next rising edge and make each
       threshold depend on the previous code.
     - The tap capacitance is sized against the falling-edge case at ss
       and ff, after the charge was cut.
     - alternating bench with the project's row tap_settling
       (1 mV at every corner; 0.47 mV at ss on the extracted slice of
       commit 3c38a63, with the 210 fF capacitor of K4)
   * - F4
     - serious
     - A lone slice behind 1.5 kohm does not stand for the array (trip
       point +10.2 mV at tap 1 against under 3 mV in the converter), so
       a decision at 12.5 mV could rest on under 1 mV of real overdrive.
     - The decision bench places the slice under test in the whole
       converter, 12.5 mV past the ideal tap after an opposite preset.
       The trip bench finds the converter's own trip point.
     - decision_time; trip; slice notes, Lone slice and converter
   * - F5
     - serious
     - The offset search printed a bound for a draw outside it or for a
       dead slice, so sigma was understated.
     - Both ends of the range are converted first, the bracket widens until
       they decide differently, and no figure is printed otherwise.
     - offset bench; offset_sigma
   * - F6
     - serious
     - A yield model fed from a slow-corner ramp would rerun that ramp in
       every seed, and at typical the same ramp would be both the input and
       the reference of model_agreement.
     - The model takes its systematic offset from block data, and the 2 mV
       ramp at typical is only the reference side of model_agreement.
     - model_agreement (2.0 mV at tt, model notes)
   * - F7
     - serious
     - The leaf schematics were typed out by a script as grids of devices
       joined by labels, so no reader could follow the topology.
     - Every leaf is drawn in xschem with wires, and the script is
       retired.
     - reading the schematics in xschem
   * - F8
     - minor
     - No measurement test picked a worst from unequal values in both
       orders, so code that kept the first or last value would pass.
     - Tests with unequal bits, taps and periods in both orders.
     - pytest (ramp, kickback, alternating, trip)
   * - F9
     - minor
     - The open list claimed three recorded attempts for offset_sigma where
       the notes held one, and CI checked for Verilator but not Icarus.
     - The open list says what was tried. CI checks for and installs every
       tool it runs.
     - signoff/pending; CI tool checks
   * - F10
     - serious
     - The pMOS-steered second stage of the trial fired only 1.6 ns after
       the edge at ss, 1.08 V, -40 C and tap 15, so T moved at 3.50 ns.
     - Steering nodes reset every cycle, small control and switch gates on
       fn and fp, and a drawn slice with about 7 fF of wiring on each.
     - decision_time on the extracted slice (2.21 ns at ss, tap 1, and
       2.20 ns at tap 15, commit 3c38a63, against the 1.5 ns target)
   * - F11
     - serious
     - The trial's ss ramp faults were B read mid-ripple: T settled at 3.65
       to 4.37 ns and the XOR ripple adds about 0.9 ns.
     - As F10, so that every decision settles by about 3.6 ns.
     - ramp_corners (B settled 3.54 ns after the edge at ss, -40 C,
       schematic)
   * - F12
     - serious
     - The steering nodes xn and xp were never reset, so the comparator
       leaned toward its last decision by up to 29 mV for 0.5 ns.
     - xn and xp are held at VDD through the latch pMOS while clk is low.
       The offset search approaches the trip point from below and from
       above.
     - offset bench (hysteresis_mv)
   * - F13
     - serious
     - The trial's slices drew 243 to 297 fC a cycle, mostly the wide
       switch and control gates toggled every cycle.
     - Smaller switches and control devices. The switches later grew back
       to 8u / 0.3u for the offset at tap 15, and the control devices to
       6u / 0.3u for the spread at ss (slice notes, Attempts).
     - power (0.993 mW at tt on the extracted slice, make signoff in the
       tree of commit f2f6310)
   * - F14
     - serious
     - The kick at the second stage's split moved VIN by 18 to 35 mV,
       inside the decisions of slower slices.
     - Not cut at the split itself. The first-stage tail was weakened so
       that the integration outlasts the kick. With RISO (K1) the kick on
       VIN is matched on the tap side.
     - ramp_corners; ramp_ff_low_supply; tap_settling; model_agreement
       (model notes)

Review of the input network
---------------------------

The comparator's tap input now passes through a 1.5 kohm rppd (RISO), the VIN-side dummy is
gone and a 3u / 0.13u dummy sits on the ladder side of RISO (slice notes, Input network).
The change was read against the plan's Kickback cancellation and Accuracy budget, and each case
below was worked with a run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - serious
     - The VIN-side dummy released its channel at the clock edge, ahead of the pair's own
       draw, and lifted VIN by 270 to 350 mV for about 150 ps at the start of every
       integration (lone slice behind 1.5 kohm, tap 15, tt and ff at 1.08 V and 85 C). The trip point then rested
       on the balance of that spike against the later sag, which moved from +0.3 mV at tt to
       -40.2 mV at ff, 1.08 V, 85 C.
     - RISO makes the kick common mode, and the VIN-side dummy is removed.
     - ramp_ff_low_supply; decision_ff_low_supply; offset bench (lone slice) at the
       crossings (slice notes, Attempts)
   * - K2
     - serious
     - RISO stands for fifteen slices on a 100 ohm VIN source, so another source resistance
       leaves part of the VIN kick. The lone slice at tt (VIN behind 750 ohm or 3 kohm in
       place of 1.5 kohm, standing for 50 and 200 ohm on the converter) trips -4.5, -8.4 and
       -8.4 mV from the tap at taps 1, 8 and 15 with the lower resistance and +8.1, +9.0 and
       +14.8 mV with the higher one. Most of it is a shift common to every tap.
     - None in the design. The source resistance that the thresholds assume, 100 ohm, is an
       operating condition of the macro.
     - datasheet operating conditions (next issue); no project bench runs another source
       resistance
   * - K3
     - serious
     - Without a dummy the tap side's draw of fifteen slices sags the mid taps through the
       ladder while the slices integrate: -10 mV at tap 8 in the converter at tt with the
       294 fF capacitor (trip bench, schematic).
     - The ladder-side dummy returns that charge at the rising edge.
     - trip bench at taps 1, 8 and 15; ladder_bow (transition_error_samples of adc_ramp)
   * - K4
     - serious
     - A larger tap capacitor cuts that sag but slows the ladder's slowest mode, so the charge
       that the pair returns at the falling edge is still there at the next rising edge:
       2.6 mV at 588 fF and 3.3 mV at 882 fF at ss against 0.79 mV at 294 fF (alternating,
       schematic).
     - Tap capacitor 14 x 10 um (210 fF).
     - tap_settling
   * - K5
     - minor
     - RISO adds thermal noise in series with the tap input: 5 nV per root hertz, about
       0.1 mV rms over a noise bandwidth of 0.5 GHz (an integration of about 1 ns), against
       an LSB of 25 mV.
     - None needed.
     - noise estimate of the model bench (0.33 mV rms at tap 15 at ss, RISO
       included, model notes)

Review of the clock lines and the slow and hot crossing
-------------------------------------------------------

The clock buffer was resized, the comparator's tail, switches and SR latch were changed for
slow transistors at 85 C, and the test logic went through the flow (encoder notes, Resized
clock buffer; slice notes, Slow and hot; test logic design notes, Power). Each case below was
worked with a run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - The clock bench took the array lines as 2 um Metal3 (1.03 ohm a slice), while the slice
       draws clk and clkb on a 0.3 um track (6.7 ohm a slice). Fed from the slice 1 end the
       lines gave 24 ps of skew at tt, above the 20 ps budget.
     - The buffer feeds both lines at slice 8, where the array places the clk and clkb ports.
       8.3 ps at tt.
     - clock_edges (on demand); clock_buffer (open list)
   * - H2
     - minor
     - The buffer leaf kept a 75 fF wire load on each output for the lines, which the extracted
       slices now hold themselves, so the load was counted twice.
     - 5 fF from each output to the array.
     - clock_edges; every converter bench
   * - H3
     - serious
     - The crossing runs left out slow transistors at 85 C. There the decision at 12.5 mV took
       2.70 ns at tap 1 and 2.63 ns at tap 15 (extracted slice, old clock buffer).
     - None kept. Tail 0.8u / 1u, switches 12u / 0.3u and an SR latch of 3u / 1.5u gave 2.41
       and 2.27 ns with the offset sigma at tap 15 at 3.79 mV (tt, 30 draws), but 1.014 mW
       against the 1 mW power row, so they were reverted (slice notes, Slow and hot).
     - decision_ss_hot (project row, open list); offset_sigma; power
   * - H4
     - minor
     - With TEST low the gated clock rests low, so the master latches of the 19 registers
       that take B and T follow them every sample. OpenSTA puts 21.9 uW there, which the
       power bench left out.
     - The power bench simulates those registers as kit-cell transistors. The logic stays
       over its 10 uW budget in normal mode.
     - power; logic_normal_power (open list)

Review of the drawn design
--------------------------

The drawn and extracted design was reviewed by working cases through it, with findings D1 to
D10 and E1 to E5. A row is added here when its fix is in. The kick and the VIN source window
(D2, E1, E3), the second stage's numeric start target (E2), the model's check against a
larger make mc (E4), the array's lines (D3) and the remaining repairs are the next pieces of
work, and the rows that they bear on stand on the open list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D7
     - minor
     - The test-mode bench released RST_N one cycle before raising TEST, where the tester rule
       asks for two. The decision time is measured from the slice's clk, which the datasheet
       does not say.
     - The bench releases RST_N at edge 0 and raises TEST at edge 2. The decision printed
       from the CLK pin is not done yet.
     - test_mode
   * - E5
     - serious
     - The rows still to be added (offset at ss, a larger mismatch input, duty cycle, source
       window) would add 60 to 130 CPU minutes to a CI already near 45 minutes of wall time
       on eight cores.
     - A table of each bench's minutes (converter notes, Where the minutes go). The
       planted-fall window of the test-mode bench now plants its fall at sample 115 and the
       bench runs 142 cycles against 158 (converter notes, Test-mode window). The aim of 150
       CPU minutes is not met.
     - test_mode; ci_wall_time (open list)
   * - D1, D9
     - serious
     - At ss the top taps spread by 9 mV, twice the model's input, as the second stage fired
       late.
     - No clocked tail in the pMOS stack, 6u control pair, 158-slice mismatch input.
     - dnl_inl_yield; mismatch_input
   * - D11
     - minor
     - The mended comparator had no clocked tail under its second stage, so it was no longer
       double-tail.
     - nMOS tail on clk under the latch nMOS, clkb path halved for its power.
     - comparator-structure; power

Review of CI's cost
-------------------

CI was read against a machine with two cores, where it must still end within its 120
minutes, and the plan's budget for CI was then read again with single-device runs. G6 and G7
bear on the second stage of the comparator and are kept with that work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - ``make test`` spent 305 to 376 CPU minutes on eight cores. On two cores that is 150
       to 190 minutes of wall time against CI's 120. ``make signoff`` started nproc + 1
       converter jobs beside the slice's two, so on two cores each single-thread ngspice run
       would get about 40% of a core and a test-mode run would pass its 60-minute time-out.
     - Both sign-off runs take ``-j $(nproc)``, the slice's first and the converter's after
       it, so no more ngspice runs start than there are cores. Each bench was priced by one
       run under GNU time and the cost cut where it is spent: the test-mode deck's trtol
       (xtrtol 7), the model's slice decks and the decision deck's step (converter notes,
       Two cores). The two-core CI run of commit 832e8ec took 110 min 55 s
       and 213 CPU minutes, against 110 minutes and 200; the budget is not met.
     - CI's printed wall time and CPU minutes, pinned to two cores (README, Sign-off);
       ci_wall_time (open list)
   * - G2
     - minor
     - The test-mode deck opened with eighteen lines of comment, part of it the history of
       an earlier window.
     - The deck's comment gives the stimulus alone, and the history stays in the converter
       notes (Test-mode window).
     - —
   * - G3
     - serious
     - The first budget table left out the planted faults and the slice's configuration,
       and two of its levers were already spent or out of reach (the mismatch deck already
       ran beside the nominal slices, and halving the offset search's steps would leave a
       step no finer than the hysteresis at ss).
     - Every group is priced with the rows that the next work requires, each lever counts
       only after a run has priced it, and a row of the project's own that does not fit
       goes to ``make crossings`` and the open list (converter notes, Budget for the rows
       to come). The offset search keeps its eleven steps.
     - the budget table; ci_wall_time (open list)
   * - G4
     - serious
     - Running the planted-fall window at one corner only would ease the locked test_mode
       row, and it is the only transistor-level capture of a changing word.
     - Both windows run at every corner. No cycle was cut; the cost came out of the step
       control instead.
     - test_mode
   * - G5
     - serious
     - A ramp at reltol 1e-3 can move by one sample, and one sample decided the ff low-supply
       ramp.
     - Every deck keeps reltol 1e-4. The test-mode deck at 1e-3 read one sample differently
       at ss (window 1, edge 37), so it was not adopted. The xtrtol setting that was adopted
       gave the same codes, verdicts and words at every counted sample at all three
       corners, by the comparison mode of the test-mode script.
     - test_mode; the recorded comparison (converter notes, Test-mode time step)
