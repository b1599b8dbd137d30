dash-thermo
===========

dash-thermo is a 4-bit, 100 MS/s flash ADC hard macro for IHP SG13G2, built
from sg13_lv_nmos and sg13_lv_pmos. It runs at 1.2 V and is specified from
1.08 to 1.32 V and from -40 to 85 C. A sixteen-segment rppd ladder between
REFP (1.05 V) and REFN (0.65 V) sets fifteen taps 25 mV apart. Fifteen
double-tail comparators with cross-coupled pMOS control devices and nMOS
switches under the input pair compare VIN with the taps at the rising edge
of CLK, and an SR latch behind each one holds its bit through reset. A
transmission-gate MUX encoder turns the thermometer word into Gray code and
then into B[3:0]. Test logic in SystemVerilog checks one ramp in production
test and shifts out a captured word.

```
REFP -- R16 -- tap15 -- R15 -- tap14 -- ... -- tap1 -- R1 -- REFN
                 |               |               |
VIN ---------- slice15 ------- slice14 -- ... -- slice1      comparator + SR latch + segment
                 | T15,T15B      | T14,T14B        | T1,T1B
CLK -- clock buffer -- clk, clkb -- all slices
T[15:1], T[15:1]B -- encoder -- B[3:0] ---------------------- pins
B[3:0], T[15:1], CLK, TEST, RST_N -- test logic -- PASS, MISS, SOUT, SOUT_VALID
```

Results
-------

The comparator is the steered double-tail of the slice notes, with its tap
input behind a 1.5 kohm rppd so that the kick of the input pair is common
mode, drawn in Magic and simulated from its extracted layout in every
converter bench. Its second stage is clocked by an nMOS tail under the latch
nMOS, so that only two pMOS stand above each output and the stage fires while
the control pair still holds the first stage's difference at the top taps
(slice notes, Operation). Each figure names the run that made it: `run`
stands for `signoff run signoff/dash_thermo.toml` of `make signoff` on eight
cores in the tree of commit 653d372, and `sim` for `signoff sim
signoff/dash_thermo.toml`.

| Figure | Limit | Measured | Status | Source and run |
|---|---|---|---|---|
| Ramp at four samples a code, typical, and every corner at -40 and 85 C: ramp_faults | 0 | 0 everywhere | met | extracted, `run` |
| Decision time at 12.5 mV, taps 1 and 15, in the whole converter | 2.5 ns | 1.79 / 1.51 ns (tt), 2.09 / 2.16 ns (ss), 1.64 / 1.31 ns (ff) | met | extracted, `run` |
| Offset sigma, 30 draws, typical, taps 1 and 15 | 4 mV | 2.30 mV at tap 1, 2.79 mV at tap 15 | met | extracted, `run` |
| DNL and INL within 0.75 LSB, share of 200 draws, slow corner | 0.95 | 1.00, 1.00 and 1.00 (seeds 1 to 3) | met | model on a mismatch run of 158 extracted slices, `run` |
| Model's offset sigma at taps 1 and 15 over the sample sigma of their thirty draws, slow corner (project row mismatch_input) | 0.8 | 0.96 to 1.04 | met | model, `run` |
| Model against transistors, transitions on a 2 mV a sample ramp, typical | 5 mV | 2.0 mV | met | model and extracted, `run` |
| Power at 1.2 V, 27 C, 100 MS/s, near-Nyquist sine | 1 mW | 0.989 mW (VDD 0.692, ladder 0.297), with 0.15 uW of gated-logic leakage from the flow | met | extracted with logic cells as transistors, `run` |
| Test mode, PASS window and planted-fall window | verdict 1 | 1 at tt, ss and ff | met | extracted slice, schematic leaves and RTL through d_cosim, `run` |
| Test-logic route violations, setup and hold slack at the slow and fast Liberty corners, 5% derate | 0, 0 ns, 0 ns | 0, 4.7337 ns, 0.1048 ns | met | OpenROAD flow, `sim logic_flow` on commit abab504 |
| Test-logic bench mismatches, unknown outputs after reset | 0, 0 | 0, 0 | met | RTL (Verilator lint, Icarus), `run` |
| SNDR of a 49.7 MHz sine reached by 95% of 200 draws, slow corner (stretch) | 24 dB | 23.72, 23.76 and 23.73 dB | unmet, stretch | model, `run` |
| Ladder kick, peak on any tap (stretch) | 6 mV | 41.2 mV (tt), 40.6 mV (ss), 42.4 mV (ff) | unmet, stretch | extracted, `run` |
| Ramp with ff transistors at 1.08 V and 85 C (project row) | 0 | 0 | met | extracted, `run` |
| Decision with ff transistors at 1.08 V and 85 C (project row) | 2.5 ns | 1.87 / 1.83 ns | met | extracted, `run` |
| Decision with ss transistors at 1.08 V and 85 C (project row decision_ss_hot) | 2.5 ns | 2.67 / 2.63 ns | unmet, open list | extracted, `run` |
| Tap settling before the next edge, full-scale alternating input (project row) | 1 mV | 0.19 mV (tt), 0.47 mV (ss), 0.07 mV (ff) | met | extracted, `run` |
| B and T against the logic's input delays (project rows output_timing_*) | B settles by 4.45 ns, changes from 1.25 ns; T by 3.80 and from 1.05 ns | B settles by 4.6802 ns and changes from 1.3971 ns, T by 3.9126 and from 1.1531 ns; both settling figures are missed on the slow and hot ramp, on one sample near a trip point, after three recorded attempts (open list, output_timing_b_settle, output_timing_t_settle and output_timing_spread) | settling unmet, open list | extracted, `run` |
| Gated-logic leakage added to the power figure (project row) | 0.15 uW | 0.135 uW | met | OpenROAD flow, typical Liberty, same `sim` |
| Slice DRC, LVS, extraction, decision time and the planted layout fault | pass | SIGNOFF PASS | met | `signoff run signoff/dash_thermo_slice.toml`, `make signoff` in the same tree |
| Planted faults: encoder select (ramp_typical), logic (logic_bench) | caught | caught | met | `run` |
| Planted fault in the slice that LVS can't see: input pair split over its instances (offset_sigma) | caught | 4.57 / 4.70 mV at taps 1 / 15 against 4 mV (2.30 / 2.79 mV on the correct slice) | met | offset on the patched extracted slice, planted-fault stage of CI of commit 0f0a62c (the same figures in `signoff sim signoff/dash_thermo.toml offset --corner tt_1v20_27 -j 6` on a patched copy of the tree of commit 6491a6c) |
| Planted layout fault (lvs of the slice) | caught | caught | met | `signoff run signoff/dash_thermo_slice.toml`, `make signoff` in the same tree |

Other figures:

- Transitions of the ramp lie within one sample (6.25 mV) of ideal at 85 C
  at every corner, at tt, 27 C, and at ff with 1.08 V, and within two at
  -40 C (`run`, open list ladder_bow).
- B settles at most 3.93 ns after the clock edge at ss and -40 C and 4.68 ns
  at ss and 85 C in `run`. The latest settling at each corner is set by one
  sample near a trip point (converter notes, CI time). A sample within a
  fraction of a millivolt of a threshold can settle later than the 4.5 ns of
  the timing budget, up to the falling clock edge and past it.
- The model's noise estimate is at most 0.28 mV rms (ss), against a budget of
  0.7 mV. It is an estimate from .noise at the integration operating point.
- The effective sampling instant moves from 1.19 ns after the CLK pin edge at
  tap 1 to 0.83 ns at tap 15 (ss, model block data), which sets the SNDR.
- At ss an input within 0.3 mV of a threshold can leave its comparator
  undecided when clk falls (model block data, 0.1 mV at tt). Both latch
  outputs then stay low and the SR latch keeps the previous bit.
- `make sweep` (model, 2,000 draws a corner, results in `doc/results/`,
  fresh clone of commit 65daf8e) and `make mc CORNER=ss` with `make model
  CORNER=ss` (fresh clone of the same commit) run outside CI (model notes).
  The committed sweep results predate the present comparator.
- The thresholds assume a 100 ohm VIN source. With 50 or 200 ohm the lone
  slice's trip points move by -4.5 to -8.4 mV or +8.1 to +14.8 mV across the
  taps (design review, K2).

The plots are drawn by `doc/plots/make_plots.py` from the folder of `run`,
and the layout plot by `make layout-png`. The datasheet (`doc/datasheet.md`)
shows them with the same figures.

![Codes of the typical ramp](doc/plots/ramp_tt.png)

![Slice layout](doc/plots/slice_layout.png)

Sign-off
--------

The project is judged by `signoff`, the sign-off command installed on the
design machines (`signoff help` describes it). It is a tool the project
needs and does not ship. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the open
list in `signoff/pending`, which CI prints on every run.

The configuration is `signoff/dash_thermo.toml`. It includes
`signoff/dash_thermo.limits.toml`, an unchanged copy of the locked limits,
and adds the leaf cells, the drawn slice, the benches and the planted faults.
`signoff/dash_thermo_slice.toml` is the drawn slice's own configuration, of
kind analog: DRC with the kit's KLayout deck, LVS with Magic and netgen,
capacitance extraction, the planted layout fault and the decision_time row on
the extracted slice. `make test` runs both on every core, the slice's first,
so that no more single-thread ngspice runs start than there are cores.
`make comparator-structure`, which `make test` also runs, reads the
comparator's netlist and fails unless each stage is fed through its own
clocked tail, as a double-tail comparator must be.

`bash .ci/run` in a fresh clone of commit 0f0a62c, with an empty HOME and
only the shared documents beside it, on eight cores with nothing else
running, passed in 99 min 22 s with 538 CPU minutes of `make test`: SIGNOFF
OPEN for dash_thermo, whose three failing rows (decision_ss_hot and the two
output-timing settling rows) are on the open list, with its three planted
faults caught, and SIGNOFF PASS for dash_thermo_slice. Every figure of
Results came out the same as in `run`. The converter's rows took 4,152 s and
the planted faults 1,640 s. `make test` is far over the 200 CPU minutes that a
two-core machine allows, and CI was not run on two cores (open list,
ci_wall_time; converter notes, Cost of the double-tail slice). The commit
after 0f0a62c changes documents and the open list only.

In fresh clones of commit 653d372 with an empty HOME, `make sim` gave ramp_faults 0
on all four of its typical-transistor ramps, `make testmode CORNER=ss` gave
verdict 1, and `make mc CORNER=ss MC_SAMPLES=4 MC_JOBS=2` followed by `make
model CORNER=ss` passed all four draws (every draw decided, largest sigma
6.92 mV at tap 15, DNL within 0.13 LSB, INL within 0.26 LSB, SNDR 23.61 to
24.49 dB).

Before that input, `bash .ci/run` in a fresh clone of commit 832e8ec, with an empty HOME and
only the shared documents beside it, pinned to two cores (`taskset -c 0,1`,
where `nproc` gives 2), passed in 110 min 55 s with 213 CPU minutes of
`make test`, and no run timed out: SIGNOFF OPEN for dash_thermo, whose one
failing row (decision_ss_hot) is on the open list, with its three planted
faults caught, and SIGNOFF PASS for dash_thermo_slice. A machine that runs
CI may have two cores, where CI must end within 120 minutes, so `make test`
is held to 200 CPU minutes and the two-core run to 110 minutes. That run
misses both, by 55 s and by 13 CPU minutes (open list, ci_wall_time;
converter notes, Two cores). The aim on eight cores stays 30 minutes.

The CI runs of commits 8c8f41b and af47fec spent 305 and 376 CPU minutes on
eight cores. The cost came down because the test-mode deck undoes the lower
truncation tolerance that ngspice sets for decks with XSPICE instances, the
model's slice decks take fewer cycles and a 200 ps step, and the decision
deck takes a 200 ps step in the quiet part of each cycle. The earlier CI
runs on eight cores, of commits 8e0433c, c3d6cbb and 8c8f41b, took 43 to 46
minutes (converter notes, CI time).

Getting started
---------------

Two commands do all of the set-up on a fresh machine, each installing what
it needs on first use:

| Command | What it does |
|---|---|
| `make sim` | the whole converter on the full-span ramp at the typical corner, printing every code; `make sim CORNER=ss_1v08_m40` or `CORNER=ss` for another corner |
| `make test` | what CI runs: unit tests, the d_cosim library, the netlists, the layout and its rule script, and both `signoff run`s |

`make testmode CORNER=ff` runs the test-mode bench at a corner. `make mc
CORNER=ss` runs the offset search on 30 fixed seeds at every tap, writes
`build/mc/offsets_CORNER.csv` and prints each tap's mean, sigma and range.
`make logic-flow` runs the test logic through the OpenROAD flow into
build/flow, and `make logic-png` draws its routed layout. `make model
CORNER=ss` runs the offsets of `make mc` through the behavioural model and
prints DNL, INL and SNDR, and `make sweep` runs the model's long sweeps at
every corner into `doc/results/sweep.rst` and `sweep.csv` (model notes; the
committed results predate the present comparator and its mismatch input).
`make crossings` runs the block benches at the crossings of the supply,
temperature and passive ranges (`signoff/crossings.toml`, outside CI). The
short corner names are tt, ss and ff. One bench at one corner runs with
`signoff sim signoff/dash_thermo.toml BENCH --corner CORNER`.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: comparator, sr_latch, tap_cap, clock_buffer, tg_mux, xor2, out_buffer |
| `layout/` | Magic Tcl scripts of the slice and the slice array, and two small GDS helpers |
| `spice/` | hand-written levels above the leaves: slice, encoder; `adc_core.spice` is typed out by `make_adc_core.py` |
| `rtl/`, `cosim/` | test logic, its clock gate and self-checking bench; the d_cosim wrapper |
| `flow/` | the test logic's OpenROAD flow script, its settings and constraints, and the timing and power reports after routing |
| `benches/` | ngspice decks, one per bench |
| `dash_thermo/` | measurement code that the benches call after each run; `dash_thermo/model/`, the behavioural model and its characterisation decks |
| `tests/` | unit tests of the measurement code, planted faults |
| `doc/` | design review record, test logic description, design notes |
| `signoff/` | sign-off configuration, the copy of the locked limits, the open list |
