import sys
from gen_sch import schematic

S = dict(in_n_w="0.5u", in_n_l="0.13u", in_p_w="2u", in_p_l="0.13u", fb_n_w="0.5u", fb_n_l="0.13u", fb_p_w="2u", fb_p_l="0.13u")
S.update(dict(a.split("=") for a in sys.argv[2:]))
N = lambda name, d, g, s, w, l, note="": dict(name=name, type="nmos", d=d, g=g, s=s, b="VSS", w=w, l=l, note=note)
P = lambda name, d, g, s, w, l, note="": dict(name=name, type="pmos", d=d, g=g, s=s, b="VDD", w=w, l=l, note=note)
dev = [
    P("M1", "xq", "r", "VDD", S["in_p_w"], S["in_p_l"]),
    P("M2", "q", "qb", "xq", S["fb_p_w"], S["fb_p_l"]),
    N("M3", "q", "r", "VSS", S["in_n_w"], S["in_n_l"], note="input nMOS sets the latch, 0.3 um / 0.5 um added 0.4 ns at ff"),
    N("M4", "q", "qb", "VSS", S["fb_n_w"], S["fb_n_l"]),
    P("M5", "xqb", "s", "VDD", S["in_p_w"], S["in_p_l"]),
    P("M6", "qb", "q", "xqb", S["fb_p_w"], S["fb_p_l"]),
    N("M7", "qb", "s", "VSS", S["in_n_w"], S["in_n_l"]),
    N("M8", "qb", "q", "VSS", S["fb_n_w"], S["fb_n_l"]),
]
caps = [("C1", "q", "1f"), ("C2", "qb", "1f")]
pins = [("ipin", "s"), ("ipin", "r"), ("opin", "q"), ("opin", "qb"), ("iopin", "VDD"), ("iopin", "VSS")]
open(sys.argv[1], "w").write(schematic(dev, caps, pins, [], columns=4, source="sr_latch_spec.py"))
