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
