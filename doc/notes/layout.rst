Slice layout
============

The slice is drawn by layout/slice.tcl in Magic with the kit's device generators, and
layout/array.tcl tiles fifteen slices and the end cell into the slice array. Both are short
scripts of placements and wires: a device table, rows placed by function, and one track per
net in each routing channel. ``make layout`` writes the GDS and the LVS netlists into
build/layout. The drawn comparator is attempt 14 of the slice notes (Attempts), with its tap
isolation resistor RISO and the 14 um x 10 um tap capacitor.

.. image:: ../plots/slice_layout.png
   :width: 240

Floorplan
---------

The slice is 19.60 um wide and 63.46 um tall, and the array is 313.6 um long, sixteen tiles at
the slice pitch. From the bottom up the slice holds:

================ ===================================================================
Band             Contents
================ ===================================================================
Ladder segment   rppd, w 4 um, l 1.27 um, bar 0, drawn upright. tap_lo enters on the
                 left edge at the height of the lower head, and tap leaves on the right
                 edge at the same height, so neighbouring tiles join on one Metal3 line.
                 RISO (rppd, w 0.5 um, l 2.6 um) lies across the same band between the
                 segment's heads. Its left head joins the tap line above it, and its
                 right head sits under the tap_in spine.
switches         MSWN and MSWP (two fingers of 4 um), the ladder-side dummy MDUMN in two
                 halves either side of the tail MTAIL, and the second tail MLT in two
                 halves at the row's ends
pair             the input pair, one row of ten: dummy, ABBA BAAB, dummy
first_load       reset MRSTN/P, control MCTN/P, steering MSTN/P, equaliser MEQ (nwell
                 from here up)
second_load      latch pMOS MLPP/N, NOR pMOS MSWDP1/2, SR latch pMOS
second_stage     latch nMOS MLNP/N on tl, output reset MROP/N, NOR nMOS MSWDN1/2, SR latch
                 nMOS
Tap capacitor    cap_cmim 14 um x 10 um on Metal5 and TopMetal1, from y = 6 um to 16 um,
                 over the switch row
================ ===================================================================

Each row has a routing channel below it, with one Metal3 track per net. Metal2 stubs drop
from the device pads to the tracks, and Metal4 spines join the tracks of a net across
channels. In most channels the lower half takes the nets of the row below and the upper half
those of the row above, so that no stub from one side crosses a stub from the other. Two
channels are shared: the one between the pair and the first-stage loads holds only fn and fp,
and both rows reach the same two tracks, and the one between the two pMOS rows shares xn, xp
and VDD. The steering pMOS sit in the first-stage row, their gates facing the pair, and their
sources reach the latch pMOS above through xn and xp in the shared channel. The control pMOS
face that channel too, because their gate and drain stubs collided with the pair's drains
below, so fn and fp climb to it on short spines.

Where a device's gate contact and one of its source or drain stubs face the same channel (a
long gate), the gate runs under the tracks in Metal1 and its via steps sideways to the first
place clear of every Metal2 stub that crosses its track. The script checks the spacing of all
Metal2 it draws in a channel and stops on a conflict, so the device gaps in the row table are
set where every channel is clear.

Substrate ties run across the cell in three channels and N+ well ties in two, each joined to
its supply track by a via stack in the left margin. The well ties sit on either side of the
second pMOS row, so that every pMOS diffusion lies within 20 um of one (LU.a). VSS, VDD, clk, clkb and the vin line run
the full width, so that the tiles join them by abutment. T and TB are the Metal4 spines of q and
qb.

The tap capacitor's bottom plate reaches the VSS spine on the left edge through a Metal5 tab,
and its top plate comes down in TopMetal1 to a Metal5 island over the tap spine. Its size is
set by ``tap_cap`` in the script and must follow the tap_cap leaf, which LVS checks.

The dummy MDUMN (3 um / 0.13 um) is drawn otherwise than its schematic, as two devices of
1.5 um, one either side of the tail, so that the switch row stays mirrored about the cell's
axis. LVS accepts it because it compares the total width of parallel devices. The second
tail MLT (0.6 um / 0.13 um) is drawn the same way, as two devices of 0.3 um at the ends of the
switch row, where the clk track already runs. Its node tl climbs on a Metal4 spine beside the
VSS spine at the left edge, clear of the switching spines in the middle of the cell. A spine in
the middle put 1.2 fF more on sw (slice notes, attempt 12).

Matching
--------

- The four instances of each input device sit in one row as ABBA BAAB between two dummies,
  so both sides share one centroid.
- Every row is centred on the cell's axis and the devices right of it are mirrored. The rows
  are listed so that the mirror maps each device onto its partner (MSWN onto MSWP, MSTN onto
  MSTP, the SR latch's set side onto its reset side), and the pair row onto itself with A and
  B exchanged. The NOR's pMOS stack (MSWDP1 in series with MSWDP2) is the one place where the
  mirror maps a device onto one of other nets.
- Spines and the tracks of each channel half follow one net order in which each net of a pair
  (vin and tap_in, sn and sp, fn and fp, xn and xp, outp and outn, qb and q, xqb and xq) sits at
  the mirror place of its partner. The stub of a pair net runs as far as its partner's track,
  so that it crosses the same tracks as its mirror image.
- The supply spines climb the cell edges, VSS on the left and VDD on the right. A trial with
  both supplies on both edges changed no figure below by more than 0.06 fF, so it was not
  kept. fp carries 0.23 fF more than fn, which we have not traced.

Extracted wiring capacitance (the extraction of the slice of attempt 14 in ``make signoff``,
tree of commit 653d372, summed over its netlist):

========= ========= ========= ========= ========= ========= ========= =========
fn        fp        sn        sp        xn        xp        outp      outn
========= ========= ========= ========= ========= ========= ========= =========
11.40 fF  11.60 fF  15.35 fF  15.31 fF  5.30 fF   5.33 fF   16.39 fF  16.74 fF
========= ========= ========= ========= ========= ========= ========= =========

T and TB carry 9.95 fF and 10.65 fF, vin 10.46 fF, tap_in 8.00 fF, clk 17.53 fF, clkb
5.92 fF, sw 12.59 fF, tl 14.30 fF and the ladder's tap 11.27 fF of wiring beside its 210 fF
capacitor. vin carries 2.5 fF more than tap_in because it runs the full width of the cell as
the array's line. fn and fp couple to each other by 2.00 fF, and T and TB couple 0.06 and
0.07 fF to clkb.

Checks
------

``make layout-rules`` runs the project's own script (dash_thermo/layout_rules.py), and the rest
are signoff's checks, on the layout and comparator of attempt 14.

=============================================== ============================================
Command                                         Result
=============================================== ============================================
signoff run signoff/dash_thermo_slice.toml      pass: no violation in slice and slice_array
--only drc                                      (kit KLayout deck, without the density and
                                                antenna rules)
signoff run ... --only lvs                      pass: slice and slice_array match, the tap
                                                capacitor and RISO included
signoff run ... --only pex                      pass (capacitance only)
signoff run signoff/dash_thermo_slice.toml      SIGNOFF PASS: the checks above, the
                                                decision_time row at every corner and the
                                                planted fault slice_reset_gate_on_outp,
                                                caught by lvs:slice
make layout-rules                               LU.b 6.87 um largest distance (limit 20 um),
                                                and no line wide enough for the wide-metal
                                                rules (0 violations)
=============================================== ============================================

Decision time at 12.5 mV, the worse sign, with every slice of the converter extracted
(``make signoff`` on eight cores in the tree of commit 653d372):

=============== ============= ==============
Corner          Tap 1         Tap 15
=============== ============= ==============
tt_1v20_27      1.79 ns       1.51 ns
ss_1v08_m40     2.09 ns       2.16 ns
ff_1v32_85      1.64 ns       1.31 ns
=============== ============= ==============

decision_time is met at every corner and both taps, with 0.34 ns to spare at ss_1v08_m40,
tap 15. The schematic of attempt 10 decided in 1.88 and 1.78 ns at ss, and the same attempt
drawn in 2.16 and 2.20 ns, so the drawn wiring adds 0.3 to 0.4 ns (slice notes, Attempts).

Design failures
---------------

- **clkb beside outn only.** The first drawing of the steered comparator put the gate tracks
  of a channel beyond its source and drain tracks, so clkb ran next to outn and not outp
  (1.98 fF against 0.73 fF, commit 92b18fa). The extracted slice at ss_1v08_m40, tap 15, then
  never made the -12.5 mV decision (5 ns, commit e8e84d8) while its schematic decided in
  1.65 ns. Fix: every channel half is ordered by the mirrored net order, which gave 0.83 fF
  against 0.53 fF and 1.99 ns (commit 6bbb51d).
- **Reversed channels.** Taking every other channel's tracks in reverse cut the difference
  between outn and outp from 0.98 fF to 0.34 fF (commit 13676fb), but it also put more of vin
  than of tap onto sn and fn (2.77 fF against 2.54 fF), and the +12.5 mV decision at
  ff_1v32_85, tap 1, came a sample late. Reversing only the channel above the second stage
  kept the input side as before but took ss_1v08_m40, tap 15, from 2.05 ns to 2.18 ns (a trial
  on top of 13676fb that was not committed). Both were taken back (commit f63eb00), because
  matched totals are not enough where the neighbours differ.
- **Long-gate vias on other nets.** Sharing a channel between two rows let stubs from both
  sides cross a long gate's track. The via stacks were not in the stub check, and the first
  shared layout shorted vin, tap, sn, sp and tail. A load device's own drain stub also passed
  0.34 um from its gate via. Fix: the vias step sideways to a clear place, and every piece of
  Metal2 in a channel, pads and the well-tie stacks included, is checked for spacing and
  notches.
- **A stepped via beyond its track.** The first stepped vias sat outside the Metal3 track,
  whose ends were taken from the unstepped gates, and four pair gates floated in LVS. The track
  now spans the stepped vias.
- **Joins across other nets.** A gate pad joined a neighbouring stub of its own net with a
  Metal2 bar, which crossed an fn stub and shorted fn to fp once the vias stepped. Joins were
  dropped and every pad grows along its own stub, inside its channel.
- **A dummy's jog.** A dummy's gate via stepped past its own stubs and its Metal1 jog touched
  the neighbouring pair gate's via, shorting tap to VSS. Its own stubs now take the via, the
  outer one first.
- **Separate wells.** Two neighbouring pMOS rows had a well each, and the lower one had no tie
  (LVS found a floating well, DRC broke LU.a). Neighbouring pMOS rows now share one well.
- **Tap capacitor tab.** The VSS tab under the bottom plate was sized for a 17 um plate and did
  not reach the 14 um one. It now runs from the VSS spine to the cell's axis. The call to the
  capacitor's drawing procedure also passed one argument too many, so the committed script
  stopped whenever ``tap_cap`` was set.
- **Wiring capacitance of the first pass.** With the first-cut comparator, fn and fp ran in
  three channels joined by spines and carried 21 fF. Sharing one channel between the pair and
  its loads took that to 12.6 fF (decision 1.85 ns at tt_1v20_27 and 2.13 ns at ss_1v08_m40,
  tap 1, commit c31e869). The steered comparator no longer needs fn and fp anywhere else.
  Vias on a fifth of each source and drain took another 1 fF off, and ties kept 0.4 um
  further from their neighbouring tracks 0.2 fF more (6.93 fF, commit 0227bee).
- **Small devices from the generator.** Devices of 0.5 um and under with the gate via failed
  Magic's DRC (Metal2 and Via1 spacing), and two-finger devices had two gate contacts too
  close together. We draw them without the gate via and with joined gates, and raise the
  gate's Via1 0.45 um above the contact. A source or drain stub beside a gate contact turns
  its Metal1 away from the contact.
- **RISO's heads.** The first drawing of RISO put a Via1 on each head, where the generator
  had already drawn one, and the Metal2 and Metal3 pads alone were under the minimum area
  (V1.a, M2.d, M3.d). The heads now take only Via2 and a 0.6 um Metal2 and Metal3 strip.
- **A rerun drew over the last cell.** Magic loaded the saved slice.mag and placed every
  device a second time. Each cell is now deleted before it is drawn.
- **A well tie out of reach.** The taller pMOS rows of attempt 10 put the first-stage loads
  more than 20 um from the one N+ tie above the second pMOS row (LU.a, seven places). Fix: a
  second N+ tie in the channel between the two pMOS rows.
- **A notch at a stepped gate.** Where a long gate's via stepped sideways and its track lay
  close above the bend, the Metal1 bend and the via's pad left a 0.1 um notch (M1.b, at the
  NOR's pull-down gate in attempt 10). Fix: Metal1 fills the space between the bend and the
  pad wherever it is under 0.18 um.
- **EXTBlock.** Magic's GDS has no EXTBlock over the rppd, and its pSD was not always inside
  the resistor's cell (in the end cell it was merged into the parent). layout/add_extblock.py
  draws EXTBlock from the resistor body and its heads, grown by 0.18 um, as Magic's own output
  rule would.

Open points
-----------

- The comparator's sizes may still change. A new size enters the device table, and LVS
  fails until it does. A new row width may need new gaps in the table, which the script's
  stub check finds. The switch row kept its gaps when the dummies changed.
- Slice 1 has no segment on its left, so segment 1 sees other surroundings than segments 2
  to 16.
- The decision bench runs every slice extracted, but the array's own environment (the
  neighbours' wiring across the tile edges) is not extracted.
