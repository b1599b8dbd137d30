"""Judging the test logic against the converter's own outputs.

Each TEST window is checked twice: by the logic on the chip (PASS, MISS
and the word on SOUT) and here, from B and T sampled at the clock edges.
"""

import sys
from dataclasses import dataclass

import numpy as np

from .ramp import codes_at
from .waves import WaveformError, bench_arguments, crossings, load_run, logic

WORD_BITS = 15
GUARD_SAMPLES = 4   # inside the tester's eight-cycle holds at either TEST edge


@dataclass
class Expected:
    passed: bool
    word: int


@dataclass
class Observed:
    passed: int
    missed: int
    word: int


@dataclass
class Window:
    instants: np.ndarray
    codes: list
    words: list
    observed: Observed


def reference_check(codes, words):
    """The window rules: the first sample only loads; later ones flag a fall
    or a skip; PASS needs no flag and all sixteen codes."""
    if not codes or len(codes) != len(words):
        raise WaveformError("no samples in the window")
    previous = codes[0]
    seen = {previous}
    captured = None
    for code, word in zip(codes[1:], words[1:]):
        failed = code is None or previous is None or code < previous or code > previous + 1
        if failed and captured is None:
            captured = word
        if code is not None:
            seen.add(code)
        previous = code
    passed = captured is None and seen >= set(range(16))
    return Expected(passed, words[-1] if captured is None else captured)


def word_from_bits(bits):
    """Thermometer bits listed T15 first, as SOUT sends them."""
    if len(bits) != WORD_BITS or any(bit is None for bit in bits):
        raise WaveformError(f"shifted word has {len(bits)} readable bits, {WORD_BITS} expected")
    return sum(bit << (WORD_BITS - 1 - index) for index, bit in enumerate(bits))


def thermometer_words(columns):
    """Word from T1..T15 columns, T15 as the top bit; None if any is undecided."""
    words = []
    for row in zip(*columns):
        if any(bit is None for bit in row):
            words.append(None)
        else:
            words.append(sum(bit << index for index, bit in enumerate(row)))
    return words


def windows(time, test, vdd):
    rises = crossings(time, test, vdd / 2, rising=True)
    falls = crossings(time, test, vdd / 2, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise WaveformError("TEST rises and never falls")
        pairs.append((rise, later[0]))
    return pairs


def shift_out(waves, edges, falling, vdd, after, valid, sout, passed, missed):
    """Bits on SOUT at the falling clock edges while SOUT_VALID is high,
    starting with the first shift-out after the window closed."""
    at_falls = [edge for edge in falling if edge > after]
    flags = logic(waves.at(valid, at_falls), vdd) if at_falls else []
    bits = []
    end = None
    for edge, flag in zip(at_falls, flags):
        if flag == 1:
            bits.append(logic(waves.at(sout, [edge]), vdd)[0])
        elif bits:
            end = edge
            break
    if end is None:
        raise WaveformError("no complete shift-out after the window")
    verdict = logic(waves.at(passed, [end]), vdd)[0], logic(waves.at(missed, [end]), vdd)[0]
    return word_from_bits(bits), verdict, end


def judge(expected, observed, want_pass):
    return (expected.passed == want_pass and observed.passed == int(want_pass)
            and observed.missed == int(not want_pass) and observed.word == expected.word)


def read_session(table, args):
    """Counted samples and the logic's answers of every TEST window in one run."""
    vdd, waves, edges = load_run(args, table)
    falling = crossings(waves.time, waves[args.clock], vdd / 2, rising=False)
    if edges.size < 2:
        raise WaveformError(f"{table}: {edges.size} clock edges")
    period = float(np.median(np.diff(edges)))
    pairs = windows(waves.time, waves[args.test], vdd)

    session = []
    for number, (rise, fall) in enumerate(pairs, start=1):
        inside = edges[(edges > rise + GUARD_SAMPLES * period)
                       & (edges < fall - GUARD_SAMPLES * period)]
        instants = inside + args.valid_ns * 1e-9
        codes = codes_at(waves, args.bits.split(","), instants, vdd)
        therm = [logic(waves.at(name, instants), vdd) for name in args.thermometer.split(",")]
        word, (passed, missed), end = shift_out(waves, edges, falling, vdd, fall, args.valid,
                                                args.sout, args.pass_pin, args.miss_pin)
        if number < len(pairs) and end > pairs[number][0]:
            raise WaveformError(f"window {number + 1} opened before shift-out {number} ended")
        session.append(Window(instants, codes, thermometer_words(therm),
                              Observed(passed, missed, word)))
    return session


def shown(value):
    return "x" if value is None else str(value)


def compare(session, other):
    """Lines naming every counted sample or answer in which two runs differ."""
    if len(session) != len(other):
        return [f"{len(session)} TEST windows against {len(other)}"]
    differences = []
    for number, (window, theirs) in enumerate(zip(session, other), start=1):
        if len(window.codes) != len(theirs.codes):
            differences.append(f"window {number}: {len(window.codes)} samples "
                               f"against {len(theirs.codes)}")
            continue
        for index in range(len(window.codes)):
            code, word = window.codes[index], window.words[index]
            other_code, other_word = theirs.codes[index], theirs.words[index]
            if code != other_code or word != other_word:
                differences.append(
                    f"window {number} sample {index} at {window.instants[index] * 1e9:.2f} ns: "
                    f"B {shown(code)} against {shown(other_code)}, "
                    f"T {shown(word)} against {shown(other_word)}")
        for name in ("passed", "missed", "word"):
            mine, their = getattr(window.observed, name), getattr(theirs.observed, name)
            if mine != their:
                differences.append(f"window {number}: {name} {shown(mine)} against {shown(their)}")
    return differences


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--test", default="v(test)")
    parser.add_argument("--bits", default="v(b0),v(b1),v(b2),v(b3)")
    parser.add_argument("--thermometer", default=",".join(f"v(t{k})" for k in range(1, 16)))
    parser.add_argument("--sout", default="v(sout)")
    parser.add_argument("--valid", default="v(sout_valid)")
    parser.add_argument("--pass-pin", default="v(pass)")
    parser.add_argument("--miss-pin", default="v(miss)")
    parser.add_argument("--valid-ns", type=float, default=4.5)
    parser.add_argument("--expect", default="pass,miss", help="wanted verdict of each window")
    parser.add_argument("--compare", metavar="OTHER",
                        help="list the samples and answers in which OTHER differs, and judge nothing")
    args = parser.parse_args(argv)

    try:
        session = read_session(args.table, args)
        other = read_session(args.compare, args) if args.compare else None
    except WaveformError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    # COMPARISON OF TWO RUNS
    if other is not None:
        differences = compare(session, other)
        for number, window in enumerate(session, start=1):
            print(f"window{number}_samples = {len(window.codes)}")
        for line in differences:
            print(line)
        print(f"differences = {len(differences)}")
        return 1 if differences else 0

    # JUDGING ONE RUN
    wanted = [item == "pass" for item in args.expect.split(",")]
    if len(session) != len(wanted):
        print(f"testmode: {len(session)} TEST windows, {len(wanted)} expected", file=sys.stderr)
        return 1
    results = []
    for number, (window, want_pass) in enumerate(zip(session, wanted), start=1):
        try:
            expected = reference_check(window.codes, window.words)
        except WaveformError as error:
            print(f"testmode: {error}", file=sys.stderr)
            return 1
        observed = window.observed
        results.append(judge(expected, observed, want_pass))
        print(f"window{number}_samples = {len(window.codes)}")
        print(f"window{number}_expected_pass = {int(expected.passed)}")
        print(f"window{number}_pass = {observed.passed}")
        print(f"window{number}_miss = {observed.missed}")
        print(f"window{number}_expected_word = {expected.word}")
        print(f"window{number}_word = {observed.word}")

    print(f"verdict = {int(all(results))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
