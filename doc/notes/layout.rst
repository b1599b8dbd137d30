Slice layout
============

The slice is drawn by layout/slice.tcl in Magic with the kit's device generators, and
layout/array.tcl tiles fifteen slices and the end cell into the slice array. Both are short
scripts of placements and wires: a device table, rows placed by function, and one track per
net in each routing channel. ``make layout`` writes the GDS and the LVS netlists into
build/layout.

.. image:: ../plots/slice_layout.png
   :width: 240

Floorplan
---------

The slice is 19.60 um wide and 56.06 um tall (1098 um2). The array is 313.6 um by 55.7 um,
sixteen tiles at a pitch of 19.60 um. From the bottom up the slice holds:

================ ===================================================================
Band             Contents
================ ===================================================================
Ladder segment   rppd, w 4 um, l 1.27 um, bar 0, drawn upright. tap_lo enters on the
                 left edge at the height of the lower head, and tap leaves on the right
                 edge at the same height, so neighbouring tiles join on one Metal3 line.
pair             the input pair, one row of ten: dummy, ABBA BAAB, dummy
first_stage      kickback dummies, switches M9 and M10, tail M11
second_stage     M19 to M22 and the SR latch nMOS
first_load       reset and control pMOS M12 to M15, equalizer M25 (nwell from here up)
second_load      latch pMOS M17 and M18, tail M16, SR latch pMOS
================ ===================================================================

Each row has a routing channel below it. The channel's lower half takes the gates of the row
below and its upper half the sources and drains of the row above, one Metal3 track per net.
Metal2 stubs drop from the device pads to the tracks, and Metal4 spines join the tracks of a
net across channels. Substrate ties run across the cell in three channels and N+ well ties
in two, each tied to its supply track by a via stack in the left margin. VSS, VDD, clk, clkb and
the vin line run the full width, so that the tiles join them by abutment. T and TB are the
Metal4 spines of q and qb.

The tap capacitor is not drawn yet, because the comparator's netlist has none. Setting
``tap_cap`` to the cap_cmim's w and l draws it over the comparator on Metal5 and TopMetal1,
its top plate on tap and its bottom plate on VSS. This was checked on a copy with
``tap_cap {17 28}`` (714 fF) and a schematic with that capacitor added: KLayout DRC and LVS
passed, and the plate added 2.8 fF to fn and to fp.

Matching
--------

- The four instances of each input device sit in one row as ABBA BAAB between two dummies,
  so both sides share one centroid.
- Every row is centred on the cell's axis and the devices right of it are mirrored. The rows
  are listed so that the mirror maps each device onto its partner (M9 onto M10, M21 onto
  M22, the SR latch's set side onto its reset side), and the pair row onto itself with A and
  B exchanged.
- The spines and the tracks within a channel half follow one order in which each net of a
  pair (fn and fp, sn and sp, outp and outn, q and qb, xq and xqb, vin and tap) sits at the
  mirror place of its partner. The stub of a pair net runs across its whole half, so that it
  crosses the same tracks as its mirror image, and the two spines of a pair span the same
  height.
- vin runs along the array on a line of its own below the pair, and its tracks among the
  comparator's nets are only as long as those of the tap.

Extracted wiring capacitance (``signoff extract signoff/dash_thermo_slice.toml slice``,
commit b8c0d50, summed over build/extracted/slice.spice):

========= ========= ========= ========= ========= ========= ========= =========
fn        fp        sn        sp        outp      outn      t         tb
========= ========= ========= ========= ========= ========= ========= =========
20.89 fF  20.97 fF  17.19 fF  16.98 fF  13.02 fF  13.20 fF  13.40 fF  13.43 fF
========= ========= ========= ========= ========= ========= ========= =========

vin carries 10.23 fF and tap 11.50 fF, clk 16.89 fF. The schematics estimate 2 fF on fn and
fp and 1.5 fF on outp and outn, about a tenth of the drawn wiring.

Checks
------

All on commit b8c0d50. ``make layout-rules`` runs the project's own script
(dash_thermo/layout_rules.py), and the rest are signoff's checks.

=============================================== ============================================
Command                                         Result
=============================================== ============================================
signoff run signoff/dash_thermo_slice.toml      pass: no violation in slice and slice_array
--only drc                                      (kit KLayout deck; density and antenna rules
                                                not run)
signoff run ... --only lvs                      pass: slice and slice_array match
signoff run ... --only pex                      pass (capacitance only)
signoff run ... --only faults                   pass: slice_reset_gate_on_outp caught by
                                                lvs:slice
make layout-rules                               LU.b 5.37 um largest distance (limit 20 um);
                                                no line wide enough for the wide-metal
                                                rules, 0 violations
signoff sim signoff/dash_thermo_slice.toml      see below
decision --corner CORNER
=============================================== ============================================

Decision time at 12.5 mV, the worse sign, on the extracted slice and, with ``--schematic``,
on its LVS schematic (no wire loads):

=============== ============= ============== ============== ===============
Corner          Tap 1         Tap 15         Tap 1, sch.    Tap 15, sch.
=============== ============= ============== ============== ===============
tt_1v20_27      2.34 ns       2.08 ns        1.54 ns        3.38 ns
ss_1v08_m40     2.64 ns       5 ns (none)    1.56 ns        5 ns (none)
ff_1v32_85      2.36 ns       2.38 ns        1.64 ns        1.42 ns
=============== ============= ============== ============== ===============

decision_time is unmet on the extracted slice (best 2.08 ns, worst: no decision at ss, tap
15) and stands in signoff/pending. The first-cut comparator already misses it on its
schematic at tap 15, and the drawn wiring on fn and fp adds about 0.8 ns at tap 1.

Design failures
---------------

- **Routing that was not mirrored.** The first slice placed every row from the left and
  ordered tracks and spines alphabetically. fn carried 5.1 fF to clk where fp carried 0.4 fF,
  and fp ran beside the tap spine. The extracted slice then never decided at 12.5 mV (5 ns
  at tt, tap 1), while the same netlist without its wiring capacitors decided in 1.30 ns.
  Fix: mirrored rows, one pair row, the mirrored net order, stubs across their half and
  spines of equal height. fn and fp now differ by 0.08 fF.
- **Supply fences.** A VSS or VDD track at both ends of every half that carried a pair net
  kept sn and sp within 0.2 fF, but put 27 fF on fn and fp (2.67 ns at tt, tap 1). We
  removed them and widened the track pitch from 0.55 um to 0.65 um, which gave 21 fF and
  2.34 ns with fn and fp still matched.
- **Wiring capacitance.** Even so fn and fp carry ten times the schematic's estimate, so tap 1
  decides about 0.8 ns later than on the schematic. Not fixed: it needs a denser first
  stage than the channel scheme gives, and it is left until the comparator is resized.
- **Small devices from the generator.** Devices of 0.5 um and under with the gate via failed
  Magic's DRC (Metal2 and Via1 spacing), and two-finger devices had two gate contacts too
  close together. We draw them without the gate via and with joined gates, and raise the
  gate's Via1 0.45 um above the contact.
- **A rerun drew over the last cell.** Magic loaded the saved slice.mag and placed every
  device a second time. Each cell is now deleted before it is drawn.
- **EXTBlock.** Magic's GDS has no EXTBlock over the rppd, and its pSD was not always inside
  the resistor's cell (in the end cell it was merged into the parent). layout/add_extblock.py
  draws EXTBlock from the resistor body and its heads, grown by 0.18 um, as Magic's own output
  rule would.

Open points
-----------

- The redesigned comparator (steering pMOS between the latch tail and M17 and M18, the reset
  devices of the nodes between them) and the tap capacitor are not drawn. New devices go into
  the device table, new net pairs into net_order and pairs, and the planted fault's patch
  must be remade if its lines move.
- Slice 1 has no segment on its left, so segment 1 sees other surroundings than segments 2
  to 16.
- The decision bench still runs a lone slice. The array's own environment is not extracted.
