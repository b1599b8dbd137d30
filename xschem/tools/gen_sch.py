#!/usr/bin/env python3
"""Types out the comparator and sr_latch xschem schematics from device tables."""
import json
import sys
from pathlib import Path

PIN = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
       "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym"}


def schematic(devices, caps, pins, notes, columns=6, source=None):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    if source:
        lines.append(f"T {{Typed out by xschem/tools/{source} from its device table: edit the table, not this file}} "
                     "0 -300 0 0 0.3 0.3 {}")
    label = 0
    for index, dev in enumerate(devices):
        x = 400 * (index % columns)
        y = 300 * (index // columns)
        kind = dev["type"]
        lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={dev['name']} l={dev['l']} w={dev['w']} ng={dev.get('ng', 1)} "
                     f"m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        for pin, (dx, dy) in PIN[kind].items():
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if pin == 'g' else 1} {{name=l{label} lab={dev[pin]}}}")
        if dev.get("note"):
            lines.append(f"T {{{dev['note']}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
    base = 300 * ((len(devices) + columns - 1) // columns) + 100
    for index, (name, net, value) in enumerate(caps):
        x = 200 * index
        lines.append(f"C {{capa.sym}} {x} {base} 0 0 {{name={name} m=1 value={value} device=\"wire load\" lvs_ignore=open}}")
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {base - 30} 0 0 {{name=l{label} lab={net}}}")
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {base + 30} 0 0 {{name=l{label} lab=VSS}}")
    base += 200
    for index, (kind, net) in enumerate(pins):
        lines.append(f"C {{{kind}.sym}} {-400} {base + 50 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    for index, text in enumerate(notes):
        lines.append(f"T {{{text}}} 0 {base + 60 * index} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    spec = json.loads(Path(sys.argv[1]).read_text())
    Path(sys.argv[2]).write_text(schematic(spec["devices"], spec["caps"], spec["pins"], spec.get("notes", [])))
