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
       ramp_corners; model_agreement (*pending*, no model yet)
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
     - offset_sigma at taps 1 and 15; dnl_inl_yield (*pending*, no model
       yet)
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
     - model test with a bubble case (*pending*, no model yet)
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
       dnl_inl_yield (*pending*, no model yet)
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
       -40 C, T first changes 0.83 ns and B 1.20 ns after the edge); a row
       that holds them to the flow's input delays (*pending*, no flow yet)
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
