import sys
from gen_sch import schematic

S = dict(  # sizes, edited between attempts
    pair_w="2.5u", pair_l="0.5u",
    sw_w="4u", sw_l="0.13u", sw_ng=2,
    tail1_w="0.5u", tail1_l="1u", tail1_ng=1,
    rst_w="1u", rst_l="0.13u",
    ctl_w="1.5u", ctl_l="0.3u",
    mid_w="1.2u", mid_l="0.25u",
    tail2_w="0.6u", tail2_l="0.3u", tail2_ng=2,
    lp_w="1.5u", lp_l="0.13u",
    ln_w="0.6u", ln_l="0.13u",
    dum_w="3u", dum_l="0.13u", dum_count=1,
    eq_w="0.5u", eq_l="0.13u",
)
S.update(dict(a.split("=") for a in sys.argv[2:]))
N = lambda name, d, g, s, w, l, ng=1, note="": dict(name=name, type="nmos", d=d, g=g, s=s, b="VSS", w=w, l=l, ng=ng, note=note)
P = lambda name, d, g, s, w, l, ng=1, note="": dict(name=name, type="pmos", d=d, g=g, s=s, b="VDD", w=w, l=l, ng=ng, note=note)
dev = []
for k in range(4):
    dev.append(N(f"M{k+1}", "fn", "inp", "sn", S["pair_w"], S["pair_l"], note="input pair, 4 x 1.25 um2 per side: 1.74 mV Vt sigma per side" if k == 0 else ""))
for k in range(4):
    dev.append(N(f"M{k+5}", "fp", "inn", "sp", S["pair_w"], S["pair_l"], note="matches M1 to M4, common centroid in layout" if k == 0 else ""))
dev += [
    N("M9", "sn", "fp", "tail", S["sw_w"], S["sw_l"], S["sw_ng"], note="switch stops static current after the decision, near tap 15 its Vt mismatch sets the offset"),
    N("M10", "sp", "fn", "tail", S["sw_w"], S["sw_l"], S["sw_ng"]),
    N("M11", "tail", "clk", "VSS", S["tail1_w"], S["tail1_l"], S["tail1_ng"], note="weak tail: integration must outlast the VIN kick (about 0.3 ns behind 1.5 kohm)"),
    P("M12", "fn", "clk", "VDD", S["rst_w"], S["rst_l"]),
    P("M13", "fp", "clk", "VDD", S["rst_w"], S["rst_l"]),
    P("M14", "fn", "fp", "VDD", S["ctl_w"], S["ctl_l"], note="control pair, L 0.3 um keeps its 3.3 mV Vt sigma small after first-stage gain"),
    P("M15", "fp", "fn", "VDD", S["ctl_w"], S["ctl_l"]),
    P("M16", "lt", "clkb", "VDD", S["tail2_w"], S["tail2_l"], S["tail2_ng"], note="weak latch tail: the second stage must fire only after the first stage has resolved"),
    P("M17", "outp", "outn", "lt", S["lp_w"], S["lp_l"]),
    P("M18", "outn", "outp", "lt", S["lp_w"], S["lp_l"]),
    N("M19", "outp", "outn", "VSS", S["ln_w"], S["ln_l"]),
    N("M20", "outn", "outp", "VSS", S["ln_w"], S["ln_l"]),
    N("M21", "outp", "fn", "VSS", S["mid_w"], S["mid_l"], note="intermediate device, holds outp low in reset and until fn falls to about 0.6 V"),
    N("M22", "outn", "fp", "VSS", S["mid_w"], S["mid_l"]),
]
for k in range(int(S["dum_count"])):
    dev.append(N(f"M{23+k}", "clk", "inp", "clk", S["dum_w"], S["dum_l"]))
for k in range(int(S["dum_count"])):
    dev.append(N(f"M{23+int(S['dum_count'])+k}", "clk", "inn", "clk", S["dum_w"], S["dum_l"]))
dev.append(P(f"M{23 + 2 * int(S['dum_count'])}", "sn", "clk", "sp", S["eq_w"], S["eq_l"],
             note="equalizes sn and sp in reset: near tap 15 they rise within a Vt of VDD and the switches open"))
caps = [("C1", "fn", "2f"), ("C2", "fp", "2f"), ("C3", "outp", "1.5f"), ("C4", "outn", "1.5f"),
        ("C5", "inp", "2f"), ("C6", "inn", "2f"), ("C7", "tail", "1f")]
pins = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "clkb"), ("opin", "outp"), ("opin", "outn"),
        ("iopin", "VDD"), ("iopin", "VSS")]
NOTES = [
    "OFFSET SUM, sigma input-referred, kit mismatch terms, tt, tap 1 / tap 15",
    "pair Vt: 3.9 mV um / sqrt(1.25 um2) per instance, 4 instances per side, two sides: 2.47 / 2.47 mV",
    "pair mobility 0.5% um: 0.32% x Id/gm (about 50 mV): 0.16 / 0.16 mV",
    "pair dW 4 nm and dL 2 nm per instance: 0.06 / 0.06 mV and 0.14 / 0.14 mV",
    "switches M9, M10: 3.9 mV um / sqrt(0.52 um2) = 5.4 mV each, gain to input 0.3 / 2.4: 2.3 / 18.4 mV",
    "control pair M14, M15: 3.3 mV each, gain to input below 0.05: under 0.3 mV at both taps",
    "intermediate and latch devices: gain to input below 0.05, under 0.5 mV at both taps",
    "total: 3.4 / 18.6 mV (30 draws measured 3.56 / 23.2 mV)",
    "gains measured with a 5 mV gate source on one device, nominal offset search behind 1.5 kohm",
    "equalizer M25: no mismatch term, it is off during evaluation",
    "dummies M23, M24: 3 um / 0.13 um, the smallest that keeps the top codes of the ff, -40 C ramp within one code; 0.6 um2 broke the lone-slice decision at ss tap 15",
]
open(sys.argv[1], "w").write(schematic(dev, caps, pins, NOTES, source="comparator_spec.py"))
