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

Every figure below is from the schematic (no layout is drawn yet), at
transistor level in ngspice, from the `signoff run signoff/dash_thermo.toml`
of 2026-12-25 on commit a5cfed3 (SIGNOFF OPEN, 14 min 52 s
on 8 cores), unless another run is named. The decision and offset figures
come from `signoff sim signoff/dash_thermo.toml decision` and `offset` on
commit 48aa8b6, which loads those benches with the clock charge of the final
comparator.

| Figure | Limit | Measured | Status | From |
|---|---|---|---|---|
| Ramp, typical: ramp_faults | 0 | 0 (worst code error 1) | met | schematic, `adc_ramp` at tt_1v20_27 |
| Ramp, every corner and temperature end: ramp_faults | 0 | 0 at tt, ss and ff, each at -40 and 85 C | met | schematic, `adc_ramp` |
| Decision time at 12.5 mV, taps 1 and 15 | 2.5 ns | 1.90 ns worst (ss_1v08_m40, tap 15) | met on the schematic, extracted slice not drawn | schematic, `decision`, commit 48aa8b6 |
| Ramp and decision time, ff transistors at 1.08 V and 85 C (project rows ramp_ff_low_supply, decision_ff_low_supply) | 0 faults, 2.5 ns | 1 fault (one sample two codes high), 5 ns at tap 15 (undecided), 1.60 ns at tap 1 | unmet, open | schematic, `make crossings`, commit 983ad13 |
| Offset sigma, 30 draws, tt | 4 mV | 3.56 mV at tap 1, 23.2 mV at tap 15 | unmet, open | schematic, `offset`, commit 48aa8b6 |
| Power at 1.2 V, 27 C, 100 MS/s | 1 mW | 0.692 mW (0.395 VDD, 0.297 ladder) | met | schematic, `power` at tt_1v20_27 |
| Test mode, both windows | verdict 1 | 1 at tt, ss and ff | met | schematic with RTL through d_cosim, `testmode` |
| Test logic bench failures | 0 | 0 | met | RTL, Icarus, `make logic-check` |
| Test logic unknown outputs after reset | 0 | 0 | met | RTL, Icarus, `make logic-check` |
| Ladder kickback peak (stretch) | 6 mV | 319 mV at tt, 225 at ss, 421 at ff (tap 8) | unmet, stretch | schematic, `kickback` |
| DNL and INL yield, SNDR, model agreement | see the locked limits | not built | open | model not built |
| Test-logic route and slack | see the locked limits | not built | open | flow not built |

Other measured figures, from the same run:

- The kicks on the taps settle to within 0.60 mV of their quiet value before
  the next rising edge at every corner (budget 1 mV).
- B settles at most 2.75 ns after the CLK edge at tt_1v20_27 and 1.74 ns at
  ff_1v32_85 and -40 C, but 5.91 ns at ss_1v08_m40 and -40 C, later than the
  4.5 ns of the timing budget, on a sample a few millivolts from a threshold.
  The earliest change of B after an edge is 1.20 ns and of T 0.83 ns (ff,
  -40 C).
- The transitions of the typical ramp sit up to three samples (about 19 mV)
  low in mid-scale and on their ideal sample at the ends, and up to four
  samples low at ff_1v32_85 and -40 C. This bow comes from the kick of all
  fifteen slices on the ladder.
- A 68-sample adc_ramp run takes about 3.4 CPU minutes (10.1 CPU minutes
  for the three temperatures of `signoff sim signoff/dash_thermo.toml
  adc_ramp --corner tt_1v20_27`), within its budget of 6. One offset search
  takes 6.4 s of wall time at tt, tap 15, including the tool's start-up,
  within its budget of 20 CPU seconds. The test-mode run takes about 11 CPU
  minutes, above the plan's estimate of 10.
- `bash .ci/run` in a fresh clone of commit 0974d26, with an empty HOME and
  only the shared folder beside it, passed in 15 min 6 s on 8 cores.

![Codes of the typical ramp](doc/plots/ramp_tt.png)

The plot is drawn by `doc/plots/make_plots.py` from the tt_1v20_27 run of
adc_ramp in the sign-off run above.

Sign-off
--------

The project is judged by `signoff`, the sign-off command installed on the
design machines (`signoff help` describes it). It is a tool the project
needs and does not ship. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the open
list in `signoff/pending`, which CI prints on every run.

The configuration is `signoff/dash_thermo.toml`. It includes
`signoff/dash_thermo.limits.toml`, an unchanged copy of the locked limits,
and adds the leaf cells, the benches and the planted faults.

Getting started
---------------

Two commands do all of the set-up on a fresh machine, each installing what
it needs on first use:

| Command | What it does |
|---|---|
| `make sim` | the whole converter on the full-span ramp at the typical corner, printing every code; `make sim CORNER=ss_1v08_m40` or `CORNER=ss` for another corner |
| `make test` | what CI runs: unit tests, the d_cosim library, the netlists and the whole `signoff run` |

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
| `xschem/` | leaf schematics: comparator, sr_latch, clock_buffer, tg_mux, xor2, out_buffer |
| `spice/` | hand-written levels above the leaves: slice, encoder; `adc_core.spice` is typed out by `make_adc_core.py` |
| `rtl/`, `cosim/` | test logic, its clock gate and self-checking bench; the d_cosim wrapper |
| `benches/` | ngspice decks, one per bench |
| `dash_thermo/` | measurement code that the benches call after each run |
| `tests/` | unit tests of the measurement code, planted faults |
| `doc/` | design review record, test logic description, design notes |
| `signoff/` | sign-off configuration, the copy of the locked limits, the open list |
