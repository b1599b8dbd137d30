"""Checks that each stage of the comparator is fed through its own clocked tail.

A double-tail comparator has two clocked tails: one under the input stage and
one that feeds the latch stage. The check reads the comparator's netlist and,
for each stage, looks for a MOS device whose gate is a clock and whose channel
joins a supply to a node that reaches both of the stage's outputs through the
channels of unclocked devices, without passing a supply or the other output.
Such a node carries the current of both sides of the stage. An output reset on
a clock joins a supply to one output only, so it is no tail.
"""

import argparse
import sys
from collections import deque
from dataclasses import dataclass

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
SUPPLIES = ("VDD", "VSS")
CLOCKS = ("clk", "clkb")
# stage name: the two nodes whose sides the tail must feed
STAGES = {"first": ("fn", "fp"), "second": ("outp", "outn")}


class StructureError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # nmos, pmos or resistor
    drain: str
    gate: str | None
    source: str

    def channel(self):
        return self.drain, self.source


def read_subckt(text, subckt):
    """Devices of one subcircuit of a SPICE netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        devices.append(parse_device(words))
    if not found:
        raise StructureError(f"no subcircuit {subckt}")
    if not devices:
        raise StructureError(f"subcircuit {subckt} holds no device")
    return devices


def parse_device(words):
    name = words[0]
    model = next((word for word in words[1:] if "=" not in word
                  and (word in MOS_MODELS or word in RESISTOR_MODELS)), None)
    if model in MOS_MODELS:
        if len(words) < 6 or words[5] != model:
            raise StructureError(f"{name}: a MOS device needs drain gate source bulk model")
        return Device(name, MOS_MODELS[model], words[1], words[2], words[3])
    if model in RESISTOR_MODELS:
        return Device(name, "resistor", words[1], None, words[2])
    raise StructureError(f"{name}: device of a model that the check does not know: {' '.join(words)}")


def reaches(devices, start, targets):
    """Targets reached from start through unclocked channels, stopping at
    supplies and at the targets themselves."""
    links = {}
    for device in devices:
        if device.gate in CLOCKS:
            continue
        a, b = device.channel()
        links.setdefault(a, []).append(b)
        links.setdefault(b, []).append(a)
    seen, found, queue = {start}, set(), deque([start])
    while queue:
        node = queue.popleft()
        for other in links.get(node, []):
            if other in seen or other in SUPPLIES:
                continue
            seen.add(other)
            if other in targets:
                found.add(other)
                continue
            queue.append(other)
    return found


def tails(devices, outputs):
    """Clocked devices between a supply and a node that reaches both outputs."""
    found = []
    for device in devices:
        if device.kind == "resistor" or device.gate not in CLOCKS:
            continue
        a, b = device.channel()
        for supply, node in ((a, b), (b, a)):
            if supply in SUPPLIES and node not in SUPPLIES and node not in outputs:
                if reaches(devices, node, set(outputs)) == set(outputs):
                    found.append((device, supply, node))
    return found


def check(devices):
    """Lines to print and the names of stages that have no tail."""
    lines, missing = [], []
    for stage, outputs in STAGES.items():
        for node in outputs:
            if not any(node in device.channel() or node == device.gate for device in devices):
                raise StructureError(f"the netlist has no node {node}")
        found = tails(devices, outputs)
        for device, supply, node in found:
            lines.append(f"{stage} stage tail: {device.name} ({device.kind}, gate {device.gate}) "
                         f"from {supply} to {node}, which feeds {' and '.join(outputs)}")
        if not found:
            missing.append(stage)
            lines.append(f"FAIL {stage} stage: no device on {' or '.join(CLOCKS)} joins a supply to "
                         f"a node that carries the current of both {' and '.join(outputs)}")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="comparator")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            devices = read_subckt(handle.read(), args.subckt)
        lines, missing = check(devices)
    except (OSError, StructureError) as error:
        print(f"comparator structure: {error}", file=sys.stderr)
        return 1
    print(f"# {args.netlist}, subcircuit {args.subckt}")
    for line in lines:
        print(line)
    print("double-tail: " + ("no" if missing else "yes"))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
