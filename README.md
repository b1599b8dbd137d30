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
mode (commit 3c38a63), and the slice is drawn in Magic (same commit). Every
converter bench simulates the extracted slice unless the row says
schematic. Each figure names the run that made it: `run` stands for
`signoff run signoff/dash_thermo.toml` in the working tree of commit
3c38a63, and `sim` for `signoff sim signoff/dash_thermo.toml`.

| Figure | Limit | Measured | Status | View and run |
|---|---|---|---|---|
| Decision time at 12.5 mV, taps 1 and 15, in the whole converter | 2.5 ns | 1.80 / 1.43 ns (tt), 2.21 / 2.20 ns (ss), 1.61 / 1.18 ns (ff) | met | extracted, `run` |
| Offset sigma, 30 draws, typical, taps 1 and 15 | 4 mV | 2.81 mV at tap 1, 3.80 mV at tap 15 | met | extracted, `run` |
| Power at 1.2 V, 27 C, 100 MS/s | 1 mW | 0.901 mW (0.604 VDD, 0.297 ladder); 0.90117 mW with the gated logic's leakage | met | extracted, `run`; `sim power` on commit d2ba040 |
| Ramp, typical and every corner and temperature end: ramp_faults | 0 | 0 at tt, ss and ff, each at -40, 27 or 85 C | met | extracted, `run` |
| Ramp, ff transistors at 1.08 V and 85 C (project row ramp_ff_low_supply) | 0 | 0 (transitions within 1 sample of ideal) | met | extracted, `run` |
| Decision, ff transistors at 1.08 V and 85 C (project row decision_ff_low_supply) | 2.5 ns | 1.79 / 1.66 ns at taps 1 / 15 | met | extracted, `run` |
| Tap settling, full-scale alternating input (project row tap_settling) | 1 mV | 0.20 mV (tt), 0.47 mV (ss, tap 8), 0.08 mV (ff) | met | extracted, `run` |
| Test mode, both windows | verdict 1 | 1 at tt, ss and ff | met | schematic leaves and extracted slice with RTL through d_cosim, CI (below); `run` stopped all three corners at its former 30-minute time-out |
| Ladder kickback peak (stretch) | 6 mV | 57.4 mV (tt), 52.4 mV (ss), 61.9 mV (ff) | unmet, stretch | extracted, `run` |
| Slice DRC, LVS, extraction and the planted layout fault | pass | SIGNOFF PASS | met | `signoff run signoff/dash_thermo_slice.toml`, working tree of commit 3c38a63 |
| LU.b and wide-metal spacing, project script | 20 um | 6.87 um largest distance, no wide metal | met | `make layout-rules`, commit 3c38a63 |
| Test logic bench failures and unknown outputs after reset | 0 | 0 | met | RTL, Icarus, `run` |
| Test-logic routing violations, setup and hold slack at the slow and fast Liberty corners, 5% derate | 0, 0 ns, 0 ns | 0, 4.8816 ns, 0.1008 ns | met | OpenROAD flow, `sim logic_flow` on commit a2fcabe |
| Planted logic fault logic_skip_wraps (a four-bit skip test) | logic_bench fails | failures = 266 (0 without it) | caught | RTL, Icarus, `sim logic_bench` on a patched copy of commit 49fc6d5 |
| Leakage of the gated test logic, added to power (project row gated_leakage) | 0.15 uW | 0.14341 uW | met | OpenROAD flow, typical Liberty, `sim logic_flow` on commit a2fcabe |
| Output timing of B and T against the logic's input delays (project rows output_timing_*) | see the test logic design notes, Flow | B settles by 4.2745 ns and changes from 1.3212 ns, T by 3.6556 and from 1.1008 ns | met on the tables read again; the rows first run in the next CI | extracted, adc_ramp tables of `run` read with the reader of commit baa941b |
| DNL and INL yield, 200 draws, slow corner | 0.95 | 1.000 and 0.990 (seeds 1 and 2) | met | model, `sim` of `model --samples 2` on commit 77ca353 |
| SNDR reached by 95% of draws, 49.7 MHz sine, slow corner (stretch) | 24 dB | 22.05 and 22.11 dB | unmet, stretch (open list, sndr) | model, same run |
| Model against transistors, 2 mV a sample ramp, typical | 5 mV | 2.0 mV | met | model and transistors, `sim` of `agreement` on commit 77ca353 |
| Input-referred noise estimate | 0.7 mV budget | 0.33 mV at tap 15 (ss), 0.30 mV (tt) | met | estimate from .noise, same runs |

CI stands for `bash .ci/run` in a fresh clone of commit f0b073c, with an
empty HOME and only the shared folder beside it: exit 0 in 37 min 30 s on 8
cores, SIGNOFF OPEN for dash_thermo (every failure on the open list) and
SIGNOFF PASS for dash_thermo_slice. Its figures equal those of `run`, and
its test-mode runs took 27 to 28.5 minutes a corner. Commit f0b073c changes
only the placement of notes and of one device in the comparator's drawing
since 3c38a63, with the same netlists.

Other figures:

- The lone slice (offset bench) and the whole converter (trip bench) trip
  within 3 mV of each other at taps 1, 8 and 15 at tt (slice notes, Lone
  slice and converter).
- Transitions of the ramp lie within one sample (6.25 mV) of ideal at every
  corner and temperature end but ss at -40 C, where they lie within two
  (`run`).
- B settles 4.27 ns after the clock edge at ss and 85 C, inside the 4.5 ns of
  the timing budget (`run`).
- Extracted wiring on fn and fp is 6.81 / 6.72 fF (layout notes). The slice is
  19.60 um by 58.51 um, and the array of fifteen slices and the end cell is
  313.6 um long.
- `make mc CORNER=ss MC_SAMPLES=4` (commit 3c38a63) prints every tap's offset:
  every draw decides, the means lie between -1.4 and -5.0 mV, and the spread
  grows from about 1.3 mV below tap 9 to 5.6 mV at tap 15 (slice notes, Open
  faults).
- `make crossings` on commit 3c38a63 passes at every crossing (converter and
  encoder notes). The clock buffer's edges are 178 ps at tt and 254 ps at ss
  against its 100 and 200 ps budgets (open list, clock_buffer).
- The thresholds assume a 100 ohm VIN source. With 50 or 200 ohm the lone
  slice's trip points move by -4.5 to -8.4 mV or +8.1 to +14.8 mV across the
  taps (design review, K2).

![Codes of the typical ramp](doc/plots/ramp_tt.png)

The ramp plot is drawn by `doc/plots/make_plots.py` from the tt_1v20_27 run of
adc_ramp in `run` (extracted slice, commit 3c38a63). The layout plot is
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
`make logic-flow` runs the test logic through the OpenROAD flow into
build/flow, and `make logic-png` draws its routed layout. `make model
CORNER=ss` runs the offsets of `make mc` through the behavioural model and
prints DNL, INL and SNDR, and `make sweep` runs the model's long sweeps at
every corner into `doc/results/sweep.rst` and `sweep.csv` (model notes).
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
