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

The comparator is the steered double-tail of the slice notes (sizes of commit
f0fa271), and the slice is drawn in Magic (layout of commit 9ff7feb). Every
converter bench simulates the extracted slice unless the row says
schematic. Each figure names the run that made it; `sim` stands for `signoff
sim signoff/dash_thermo.toml`, and `sim_slice` for the same on
`signoff/dash_thermo_slice.toml`.

| Figure | Limit | Measured | Status | View and run |
|---|---|---|---|---|
| Decision time at 12.5 mV, taps 1 and 15, in the whole converter | 2.5 ns | 1.61 / 1.49 ns (tt), 2.11 / 2.40 ns (ss), 1.33 / 1.13 ns (ff) | met | extracted, CI |
| Offset sigma, 30 draws, typical, taps 1 and 15 | 4 mV | 3.30 mV at tap 1, 7.32 mV at tap 15 | unmet at tap 15, open | extracted, CI; the schematic with wire loads gave 2.17 and 3.46 mV (`sim offset --corner tt_1v20_27`, f0fa271) |
| Offset sigma, 30 draws, slow corner | 4 mV | 3.41 mV at tap 1; at tap 15 five draws never decide and the rest spread from -55 to +27 mV | unmet, open | extracted, `sim offset --corner ss_1v08_m40`, 9ff7feb |
| Power at 1.2 V, 27 C, 100 MS/s | 1 mW | 0.858 mW (0.561 VDD, 0.297 ladder) | met | extracted, CI |
| Ramp, typical and every corner and temperature end: ramp_faults | 0 | 0 at tt, ss and ff, each at -40, 27 or 85 C | met | extracted, CI |
| Ramp, ff transistors at 1.08 V and 85 C (project row ramp_ff_low_supply) | 0 | 2 (worst code error 2, transitions up to 6 samples from ideal) | unmet, open | extracted, CI |
| Decision, ff transistors at 1.08 V and 85 C (project row decision_ff_low_supply) | 2.5 ns | 1.62 ns at tap 1; tap 15 never decides at -12.5 mV, its trip point lies more than 20 mV low | unmet, open | extracted, CI; `sim trip --at vdd=1.08 --at temp=85 --at tap=14,15` on 9ff7feb |
| Tap settling, full-scale alternating input (project row tap_settling) | 1 mV | 0.54 mV (tt), 1.30 mV (ss, tap 8), 0.32 mV (ff) | unmet at ss, open | extracted, CI |
| Test mode, both windows | verdict 1 | 1 at tt, ss and ff | met | schematic leaves and extracted slice with RTL through d_cosim, CI |
| Ladder kickback peak (stretch) | 6 mV | 26.8 mV (tt), 30.6 mV (ss), 24.9 mV (ff) | unmet, stretch | extracted, CI |
| Slice DRC, LVS, extraction and the planted layout fault | pass | SIGNOFF PASS | met | `signoff run signoff/dash_thermo_slice.toml`, CI |
| LU.b and wide-metal spacing, project script | 20 um | 6.87 um largest distance, no wide metal | met | `make layout-rules`, CI |
| Test logic bench failures and unknown outputs after reset | 0 | 0 | met | RTL, Icarus, CI |
| DNL and INL yield, SNDR, model agreement | see the locked limits | not built | open | next issue |
| Test-logic route and slack | see the locked limits | not built | open | next issue |

CI stands for the `signoff run` inside `bash .ci/run` in a fresh clone of
commit 9d9a51c, whose design is the one described here. It was repeated on
commit 1e8184b (later commits change only documents and the open list), in a
fresh clone with an empty HOME and only the shared folder beside it: exit 0 in
29 min 17 s on 8 cores, SIGNOFF OPEN for dash_thermo (every failure on the
open list) and SIGNOFF PASS for dash_thermo_slice, with the same figures.

Other figures:

- The lone slice (offset bench) and the whole converter (trip bench) trip
  within 1.5 mV of each other at taps 1, 8 and 15 at tt (slice notes, Lone
  slice and converter).
- Extracted wiring on fn and fp is 6.93 / 6.79 fF (layout notes). The slice is
  19.60 um by 58.16 um, and the array of fifteen slices and the end cell is
  313.6 um long.
- `make mc CORNER=ss MC_SAMPLES=4` (commit 5b7508c) prints every tap's offset:
  within 4 mV of the tap and a spread near 4 mV up to tap 10, then falling to a
  mean of -37.7 mV and a spread of 15 mV at tap 15 (slice notes, Open faults).
- The crossing runs of the drawn slice are in the converter and encoder notes.
  The fast, low-supply crossing fails as above, and the clock buffer's edges
  at the slow corner are 303 ps against its 200 ps budget.
- The slow-corner failures at tap 15 and the fast, low-supply ones share one
  cause, the headroom of the steered second stage at the top tap when VDD is
  1.08 V (slice notes, Open faults).

![Codes of the typical ramp](doc/plots/ramp_tt.png)

The ramp plot is drawn by `doc/plots/make_plots.py` from the tt_1v20_27 run of
adc_ramp in the CI run of commit 1e8184b (extracted slice). The layout plot is
drawn by `make layout-png`.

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
the extracted slice. `make test` runs both.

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
| `benches/` | ngspice decks, one per bench |
| `dash_thermo/` | measurement code that the benches call after each run |
| `tests/` | unit tests of the measurement code, planted faults |
| `doc/` | design review record, test logic description, design notes |
| `signoff/` | sign-off configuration, the copy of the locked limits, the open list |
