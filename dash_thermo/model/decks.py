"""ngspice decks that characterise the slice, the ladder and the input stage."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TAPS = range(1, 16)
PERIOD = 10e-9
FIRST_EDGE = 5e-9                # 50% point of the first rising edge at the CLK pin

# Inside each cycle, relative to its rising edge at the pin
HOLD_FROM = -4.3e-9              # the cycle's input holds from here ...
HOLD_TO = 5.6e-9                 # ... to here, then moves to the next cycle's start
READ_AT = 6.4e-9                 # T is read here, after clk fell and before the update
UPDATE_AT = 6.5e-9               # search integrators move during this window
UPDATE_WIDTH = 1e-9
UPDATE_EDGE = 50e-12

SEARCH_SPAN = 60e-3              # bracket of the trip search, either side of the tap
SEARCH_STEPS = 10                # last step 0.06 mV, under the 0.2 mV hysteresis at tap 1
MISMATCH_STEPS = 6               # last step 0.94 mV, small against a spread of 2 to 10 mV
MISMATCH_PRESET = -80e-3         # below every trip point, before each trial of the mismatch run
VIN_SHARE = 1.5e3                # one slice's share of the 100 ohm VIN source
SLOPE = 20e-3 / 1e-9             # V/s of the slewing searches
SLOPE_SPAN = 40e-3
SLOPE_STEPS = 8
OVERDRIVES = (30e-3, 3e-3, 0.3e-3, 0.1e-3)
INTEGRATORS = ("a", "b", "c")    # static trip, trip at +SLOPE, trip at -SLOPE

PRINT_STEP = 50e-12
MAX_STEP = 200e-12               # as in the converter decks

MISMATCH_SUFFIX = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED_STRIDE = 1000


class DeckError(ValueError):
    """A header or netlist that the decks can't be built from."""


@dataclass
class Cycle:
    phase: str
    offset: float = 0.0          # VIN minus tap, added to the searched values
    level: int = 0               # kick cycles: VIN at this tap's voltage for every slice
    slope: float = 0.0           # V/s of a sawtooth through zero at the pin edge
    gains: tuple = (0, 0, 0)     # which integrators add to VIN
    search: int = -1             # integrator that this cycle's decision moves
    step: float = 0.0


@dataclass
class Layout:
    """Slices of a deck: the tap of each, grouped into arrays behind one clock buffer each."""
    arrays: list = field(default_factory=lambda: [list(TAPS)])

    @property
    def taps(self):
        return [tap for array in self.arrays for tap in array]


# SCHEDULES
def search_cycles(integrator, span, steps, gains, slope=0.0, phase="static"):
    return [Cycle(phase, slope=slope, gains=gains, search=integrator, step=span / 2 ** number)
            for number in range(1, steps + 1)]


def trip_schedule():
    """One lead-in cycle, then the static bisection from the tap."""
    return [Cycle("lead")] + search_cycles(0, SEARCH_SPAN, SEARCH_STEPS, (1, 0, 0))


def mismatch_schedule():
    """One lead-in cycle, then the static bisection with a conversion far
    below the tap before each trial, so that every trial follows a low
    decision, as on a rising ramp. Without it the bisection sticks once the
    comparator's hysteresis exceeds its step."""
    cycles = [Cycle("lead")]
    for cycle in search_cycles(0, SEARCH_SPAN, MISMATCH_STEPS, (1, 0, 0)):
        cycles += [Cycle("preset", offset=MISMATCH_PRESET), cycle]
    return cycles


def search_limit(span, steps):
    """How far a bisection can end from its start: within its last step
    of the bracket's end only where every decision went one way."""
    return span * (1 - 2.0 ** -steps) - 1e-6


def block_schedule():
    """The trip search, then decision delay, the slewing searches and the kick levels."""
    cycles = trip_schedule()

    # Each decision follows one of the opposite sign.
    cycles.append(Cycle("preset", offset=-OVERDRIVES[0], gains=(1, 0, 0)))
    for overdrive in OVERDRIVES:
        cycles.append(Cycle("delay", offset=overdrive, gains=(1, 0, 0)))
        cycles.append(Cycle("delay", offset=-overdrive, gains=(1, 0, 0)))

    cycles += search_cycles(1, SLOPE_SPAN, SLOPE_STEPS, (1, 1, 0), SLOPE, "rising")
    cycles += search_cycles(2, SLOPE_SPAN, SLOPE_STEPS, (1, 0, 1), -SLOPE, "falling")

    cycles.append(Cycle("kick_lead", level=1))
    cycles += [Cycle("kick", level=tap) for tap in TAPS]
    return cycles


def edge(number):
    return FIRST_EDGE + number * PERIOD


def phase_cycles(schedule, phase):
    return [number for number, cycle in enumerate(schedule) if cycle.phase == phase]


# SOURCES
def pwl(name, plus, minus, points, per_line=6):
    pairs = [f"{time:.6e} {value:.9e}" for time, value in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines[-1] += ")"
    return lines


def hold_points(schedule, value):
    """Two points a cycle: the value at the start and at the end of its hold."""
    points = [(0.0, value(0, edge(0) + HOLD_FROM))]
    for number in range(len(schedule)):
        start = edge(number) + HOLD_FROM
        stop = edge(number) + HOLD_TO
        points += [(max(start, 1e-12), value(number, start)), (stop, value(number, stop))]
    return points


def offset_points(schedule, tap, tap_voltages):
    def value(number, time):
        cycle = schedule[number]
        if cycle.phase in ("kick", "kick_lead"):
            return tap_voltages[cycle.level] - tap_voltages[tap]
        return cycle.offset + cycle.slope * (time - edge(number))
    return hold_points(schedule, value)


def gain_points(schedule, integrator):
    return hold_points(schedule, lambda number, time: float(schedule[number].gains[integrator]))


def rate_points(schedule, integrator):
    """Trapezoids whose area is each search step, in V/s."""
    points = [(0.0, 0.0)]
    for number, cycle in enumerate(schedule):
        if cycle.search != integrator:
            continue
        start = edge(number) + UPDATE_AT
        height = cycle.step / UPDATE_WIDTH
        points += [(start - UPDATE_EDGE, 0.0), (start, height),
                   (start + UPDATE_WIDTH - UPDATE_EDGE, height), (start + UPDATE_WIDTH, 0.0)]
    return points


def stop_time(schedule):
    return edge(len(schedule) - 1) + PERIOD + 0.5e-9


# HEADERS
def nominal_header(text, required=True):
    """The header with every mismatch library section swapped for the same corner's plain one.

    The mismatch sections add a random draw to every device, which the
    nominal block data must not carry. A bench that always runs with
    mismatch requires such lines, so their absence is an error there.
    """
    lines = []
    swapped = 0
    for line in text.splitlines():
        match = MISMATCH_SUFFIX.match(line.strip())
        if match:
            lines.append(match.group(1))
            swapped += 1
        else:
            lines.append(line)
    if required and not swapped:
        raise DeckError("the header holds no _mismatch library section to swap for a nominal run")
    return "\n".join(lines) + "\n"


def reseeded(header, part):
    """The header with the seed of one deck of a run cut into several.
    ngspice draws mismatch in the order of the device lines, so decks of
    the same shape on one seed would repeat each other's draws. Part 1
    keeps the sample's own seed."""
    match = SEED_LINE.search(header)
    if not match:
        raise DeckError("the header sets no seed")
    seed = int(match.group(1)) + SEED_STRIDE * (part - 1)
    return header[:match.start()] + f".option seed={seed}" + header[match.end():]


def supply_of(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise DeckError("the header sets no vdd")
    return float(match.group(1))


# DECKS
def assemble(title, header, netlist, body):
    """Title line first, as ngspice reads it, then the models, the cells and the circuit."""
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body])


# CHARACTERISATION DECK
def replay_source(name, node, wave, step, delay, per_line=6):
    """A behavioural source that repeats one period of a wave from delay on.

    A pwl voltage source would set a breakpoint at every point of every
    wave, which took the replay deck past six CPU minutes at typical, so
    the wave is a pwl of the time within the period instead.
    """
    points = [(index * step, value) for index, value in enumerate(wave)]
    points.append((len(wave) * step, wave[0]))
    phase = f"(time - {delay:.6e}) - {PERIOD:.4e} * floor((time - {delay:.6e}) / {PERIOD:.4e})"
    pairs = [f"{time:.6e}, {value:.9e}" for time, value in points]
    lines = [f"{name} {node} 0 v = pwl({phase},"]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + ", ".join(pairs[start:start + per_line]) + ("," if start + per_line < len(pairs) else ")"))
    return lines


def slice_deck(layout, schedule, tap_voltages, vdd, table, probes=(), replay=None, sources=None):
    """Slices on stiff sources: each tap from its own DC source and each VIN
    from a behavioural source that adds the search integrators and the
    schedule's offsets to the tap voltage. sources, when given, is
    ({tap: ohms}, ohms): the ladder's Thevenin resistance at each tap and
    VIN's source, in place of the stiff ones.

    The table holds T and the static search of every slice, and probes.
    replay, when given, is (tap waves, VIN waves, step, delay): one period
    of a disturbance for each slice, added to its tap and to its VIN from
    the slices' clk edge on."""
    lines = [".option method=gear reltol=1e-4", "",
             "* SUPPLIES", f"vdd VDD 0 {vdd}", "vss VSS 0 0", ""]

    lines.append("* CLOCK, one buffer an array, 100 ps edges through 100 ohm")
    for index, array in enumerate(layout.arrays):
        lines += [f"vclk{index} clk_src{index} 0 pulse(0 {vdd} {FIRST_EDGE - 50e-12:.4e} 100p 100p "
                  f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
                  f"rclk{index} clk_src{index} clk_pin{index} 100",
                  f"xclock{index} clk_pin{index} clk{index} clkb{index} VDD VSS clock_buffer"]
    lines.append("")

    lines.append("* SEARCH CONTROL")
    for integrator, name in enumerate(INTEGRATORS):
        lines += pwl(f"vgain_{name}", f"gain_{name}", "0", gain_points(schedule, integrator))
        lines += pwl(f"vrate_{name}", f"rate_{name}", "0", rate_points(schedule, integrator))
    lines.append("")

    slice_index = 0
    for index, array in enumerate(layout.arrays):
        lines.append(f"* ARRAY {index}")
        for tap in array:
            slice_index += 1
            j = slice_index
            volts = tap_voltages[tap]
            lines.append(f"vtap{j} tap_src{j} tap_base{j} {volts:.9f}")
            lines.append(f"vstap{j} tap_src{j} tap{j} 0" if sources is None
                         else f"rtap{j} tap_src{j} tap{j} {sources[0][tap]:.3f}")
            lines += pwl(f"voffset{j}", f"offset{j}", "0", offset_points(schedule, tap, tap_voltages))
            terms = " + ".join(f"v(gain_{name})*v(x{name}{j})" for name in INTEGRATORS)
            if replay is None:
                lines.append(f"vtap_base{j} tap_base{j} 0 0")
                disturbance = ""
            else:
                tap_waves, vin_waves, step, delay = replay
                lines += replay_source(f"btap_base{j}", f"tap_base{j}", tap_waves[j - 1], step, delay)
                lines += replay_source(f"breplay{j}", f"replay{j}", vin_waves[j - 1], step, delay)
                disturbance = f" + v(replay{j})"
            lines += [f"bvin{j} vin_src{j} 0 v = {volts:.9f} + {terms} + v(offset{j}){disturbance}",
                      f"vsvin{j} vin_src{j} vin{j} 0" if sources is None
                      else f"rvin{j} vin_src{j} vin{j} {sources[1]:.3f}"]
            for name in INTEGRATORS:
                # Each step moves the integrator against the decision: T high lowers VIN.
                lines += [f"cx{name}{j} x{name}{j} 0 1p",
                          f"rx{name}{j} x{name}{j} 0 1e12",
                          f"bx{name}{j} x{name}{j} 0 i = 1p*v(rate_{name})*(v(t{j}) - v(tb{j}))/{vdd}"]
            lines += [f"xs{j} vin{j} tap{j} tap{j} clk{index} clkb{index} t{j} tb{j} VDD VSS slice",
                      f"ct{j} t{j} VSS 10f", f"ctb{j} tb{j} VSS 10f"]
        lines.append("")

    vectors = [f"v({node}{j})" for j in range(1, slice_index + 1) for node in ("t", "xa")]
    vectors += list(probes)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += continued("save", vectors)
    lines.append(f"tran {PRINT_STEP:.4e} {stop_time(schedule):.6e} 0 {MAX_STEP:.4e}")
    lines += continued(f"wrdata {table}", vectors)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def continued(command, words, per_line=8):
    lines = [command + " " + " ".join(words[:per_line])]
    for start in range(per_line, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    return lines


# NETLIST TEXT
SUBCKT_START = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)
ROOT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def subcircuits(text):
    """Name and lines of every subcircuit in a netlist."""
    found = {}
    name = None
    for line in text.splitlines():
        start = SUBCKT_START.match(line.strip())
        if start:
            name = start.group(1).lower()
            found[name] = [line]
            continue
        if name is not None:
            found[name].append(line)
            if SUBCKT_END.match(line.strip()):
                name = None
    return found


def inline_deck(path, root, defined, seen=None):
    """A deck's text with its $ROOT includes expanded, and without the
    subcircuits that the sign-off netlist already defines (the drawn slice
    replaces the schematic one)."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise DeckError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        include = ROOT_INCLUDE.match(stripped)
        if include:
            lines += inline_deck(Path(root) / include.group(1), root, defined, seen).splitlines()
            continue
        start = SUBCKT_START.match(stripped)
        if start and start.group(1).lower() in defined:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and SUBCKT_END.match(stripped):
            skipping = False
    return "\n".join(lines) + "\n"


def open_slice(netlist_text, nodes=("xcomparator_fn", "xcomparator_fp")):
    """A copy of the slice, named slice_open, with inner nodes brought out as ports."""
    cells = subcircuits(netlist_text)
    if "slice" not in cells:
        raise DeckError("the netlist holds no slice")
    lines = cells["slice"]
    body = " ".join(lines[1:])
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", body):
            raise DeckError(f"the slice has no node {node}")
    head = lines[0].split()
    head[1] = "slice_open"
    return "\n".join([" ".join(head + list(nodes))] + lines[1:]) + "\n"


def resistor_sizes(netlist_text, cell="slice"):
    """Distinct (w, l) of the rppd devices in a cell."""
    sizes = []
    for line in subcircuits(netlist_text).get(cell, []):
        fields = line.split()
        if len(fields) < 5 or fields[4].lower() != "rppd":
            continue
        values = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        size = (values.get("w"), values.get("l"))
        if None in size:
            raise DeckError(f"rppd without w or l: {line.strip()}")
        if size not in sizes:
            sizes.append(size)
    if not sizes:
        raise DeckError(f"no rppd in {cell}")
    return sizes


# LADDER DECK
AC_FREQUENCY = 100e6


def ladder_deck(vdd, segment, vin_level):
    """The fifteen slices on their ladder in reset: the DC taps, then the
    ladder's admittance matrix and the input's capacitance at AC_FREQUENCY."""
    lines = [".option method=gear reltol=1e-4", segment.rstrip("\n"), "",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vclk clk 0 0", f"vclkb clkb 0 {vdd}",
             "vrefp refp_src 0 {vrefp}", "rrefp refp_src refp 10",
             "vrefn refn_src 0 {vrefn}", "rrefn refn_src refn 10",
             f"vvin vin 0 dc {vin_level} ac 0"]
    for tap in TAPS:
        below = "refn" if tap == 1 else f"tap{tap - 1}"
        lines += [f"xslice{tap} vin {below} tap{tap} clk clkb t{tap} tb{tap} VDD VSS slice",
                  f"iac{tap} 0 tap{tap} dc 0 ac 0"]
    lines += ["xend tap15 refp VSS segment", ""]

    nodes = ["refn"] + [f"tap{tap}" for tap in TAPS] + ["refp"]
    lines += [".control", "op", "echo ladder_dc"]
    lines += [f"print v({node})" for node in nodes]
    lines.append("print i(vrefp)")
    for tap in TAPS:
        lines += [f"alter @iac{tap}[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"echo ladder_column {tap}"]
        lines += [f"print real(v(tap{row})) imag(v(tap{row}))" for row in TAPS]
        lines += [f"alter @iac{tap}[acmag] = 0", "destroy all"]
    lines += ["alter @vvin[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "echo input_admittance", "print real(i(vvin)) imag(i(vvin))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NOISE DECKS
NOISE_START = 1e4
NOISE_STOP = 1e11


def noise_deck(vdd, slice_open, points, table_stem):
    """The input stage at its operating point during integration: clk high,
    fn and fp held at their level there, and the second stage held in reset
    by clkb, so that sw keeps the switches on. The output is the difference of
    the currents into fn and fp, referred by ngspice to VIN."""
    lines = [slice_open.rstrip("\n"), "",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vclk clk 0 {vdd}", f"vclkb clkb 0 {vdd}",
             "vtap tap 0 0.85", "vvin vin 0 dc 0.85 ac 1",
             "vfn fn 0 0.8", "vfp fp 0 0.8",
             "xdut vin tap tap clk clkb t tb VDD VSS fn fp slice_open",
             "ct t VSS 10f", "ctb tb VSS 10f",
             "hfn out middle vfn 1k", "hfp middle 0 vfp -1k", ""]
    # Each noise analysis leaves a spectrum plot and then a plot of totals.
    lines.append(".control")
    for number, (tap, (tap_volts, level)) in enumerate(points.items()):
        lines += [f"alter vtap dc = {tap_volts:.9f}", f"alter vvin dc = {tap_volts:.9f}",
                  f"alter vfn dc = {level:.6f}", f"alter vfp dc = {level:.6f}",
                  f"noise v(out) vvin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata {table_stem}{tap}.dat inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_noise_deck(sizes):
    """Each rppd size alone, fed by 1 uA for its resistance and then asked for
    its noise, to see that the compact model makes thermal noise."""
    lines = ["vss VSS 0 0"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"ires{index} 0 top{index} dc 1u",
                  f"xres{index} top{index} VSS VSS rppd w={width} l={length} m=1 b=0",
                  f"vnoise{index} in{index} 0 dc 0 ac 1",
                  f"xnoise{index} in{index} out{index} VSS rppd w={width} l={length} m=1 b=0",
                  f"cnoise{index} out{index} VSS 1f"]
    lines += ["", ".control", "op", "echo resistor_dc"]
    lines += [f"print v(top{index})" for index in range(len(sizes))]
    for index in range(len(sizes)):
        lines += [f"noise v(out{index}) vnoise{index} lin 1 1meg 1meg", f"echo resistor_noise {index}",
                  "print onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
