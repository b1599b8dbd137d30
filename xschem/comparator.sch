v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/tools/comparator_spec.py from its device table: edit the table, not this file} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=fn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair, 4 x 1.25 um2 per side: 1.74 mV Vt sigma per side} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=fn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=sn}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=fn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=fn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=fp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {matches M1 to M4, common centroid in layout} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=fp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=fp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=fp}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=sn}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=fp}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {switch stops static current after the decision, near tap 15 its Vt mismatch sets the offset} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=fn}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
T {weak tail: integration must outlast the VIN kick (about 0.3 ns behind 1.5 kohm)} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=fn}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=fp}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=fp}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=fn}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {control pair, L 0.3 um keeps its 3.3 mV Vt sigma small after first-stage gain} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=fn}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=fp}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.3u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=lt}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VDD}
T {weak latch tail: the second stage must fire only after the first stage has resolved} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=lt}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=lt}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M21 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=fn}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSS}
T {intermediate device, holds outp low in reset and until fn falls to about 0.6 V} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M22 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=fp}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=clk}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=inp}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=clk}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l93 lab=clk}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 2020 930 0 1 {name=l95 lab=clk}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=sp}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=sn}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {equalizes sn and sp in reset: near tap 15 they rise within a Vt of VDD and the switches open} 40 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=C1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 1570 0 0 {name=l101 lab=fn}
C {lab_pin.sym} 0 1630 0 0 {name=l102 lab=VSS}
C {capa.sym} 200 1600 0 0 {name=C2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 1570 0 0 {name=l103 lab=fp}
C {lab_pin.sym} 200 1630 0 0 {name=l104 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=C3 m=1 value=1.5f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 400 1570 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 400 1630 0 0 {name=l106 lab=VSS}
C {capa.sym} 600 1600 0 0 {name=C4 m=1 value=1.5f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 600 1570 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 600 1630 0 0 {name=l108 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=C5 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 800 1570 0 0 {name=l109 lab=inp}
C {lab_pin.sym} 800 1630 0 0 {name=l110 lab=VSS}
C {capa.sym} 1000 1600 0 0 {name=C6 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1000 1570 0 0 {name=l111 lab=inn}
C {lab_pin.sym} 1000 1630 0 0 {name=l112 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=C7 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 1570 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 1200 1630 0 0 {name=l114 lab=VSS}
C {ipin.sym} -400 1800 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 1850 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 1900 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 1950 0 0 {name=p4 lab=clkb}
C {opin.sym} -400 2000 0 0 {name=p5 lab=outp}
C {opin.sym} -400 2050 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 2100 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 2150 0 0 {name=p8 lab=VSS}
T {OFFSET SUM, sigma input-referred, kit mismatch terms, tt, tap 1 / tap 15} 0 1800 0 0 0.25 0.25 {}
T {pair Vt: 3.9 mV um / sqrt(1.25 um2) per instance, 4 instances per side, two sides: 2.47 / 2.47 mV} 0 1860 0 0 0.25 0.25 {}
T {pair mobility 0.5% um: 0.32% x Id/gm (about 50 mV): 0.16 / 0.16 mV} 0 1920 0 0 0.25 0.25 {}
T {pair dW 4 nm and dL 2 nm per instance: 0.06 / 0.06 mV and 0.14 / 0.14 mV} 0 1980 0 0 0.25 0.25 {}
T {switches M9, M10: 3.9 mV um / sqrt(0.52 um2) = 5.4 mV each, gain to input 0.3 / 2.4: 2.3 / 18.4 mV} 0 2040 0 0 0.25 0.25 {}
T {control pair M14, M15: 3.3 mV each, gain to input below 0.05: under 0.3 mV at both taps} 0 2100 0 0 0.25 0.25 {}
T {intermediate and latch devices: gain to input below 0.05, under 0.5 mV at both taps} 0 2160 0 0 0.25 0.25 {}
T {total: 3.4 / 18.6 mV (30 draws measured 3.56 / 23.2 mV)} 0 2220 0 0 0.25 0.25 {}
T {gains measured with a 5 mV gate source on one device, nominal offset search behind 1.5 kohm} 0 2280 0 0 0.25 0.25 {}
T {equalizer M25: no mismatch term, it is off during evaluation} 0 2340 0 0 0.25 0.25 {}
T {dummies M23, M24: 3 um / 0.13 um, the smallest that keeps the top codes of the ff, -40 C ramp within one code; 0.6 um2 broke the lone-slice decision at ss tap 15} 0 2400 0 0 0.25 0.25 {}
