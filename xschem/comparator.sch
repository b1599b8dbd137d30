v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} 40 -760 0 0 0.3 0.3 {}
T {SECOND STAGE} 1500 -760 0 0 0.3 0.3 {}
T {SWITCH DRIVER} 2440 -760 0 0 0.3 0.3 {}
T {reset to VDD while clk is low,
1u / 0.13u restores fn and fp
well inside the 5 ns phase} -40 -700 0 0 0.2 0.2 {}
T {control pair, 6u / 0.3u in two fingers: it
holds fn - fp once the input pair leaves
saturation at the top taps, and pulls the
losing side back to VDD} 280 -700 0 0 0.2 0.2 {}
T {input pair, four 2.5u / 0.5u instances
a side (5 um2), 1.74 mV Vt sigma a side} 60 -400 0 0 0.2 0.2 {}
T {RISO, 1.5 kohm rppd 0.5u / 2.6u:
the tap side of the pair sees the
same kick as the VIN side, whose
100 ohm source is shared by fifteen
slices, so the kick is common mode} -60 -105 0 0 0.2 0.2 {}
T {MDUMN on the ladder side, 3u / 0.13u,
source and drain on clk: it returns
the charge that the tap side of the
pair draws, so the mid taps do not
sag while fifteen slices integrate} -90 110 0 0 0.2 0.2 {}
T {equaliser, joins sn and sp in reset
so that neither side starts ahead} 600 -140 0 0 0.2 0.2 {}
T {switches, 8u / 0.3u in two fingers, gates
at VDD until an output rises: wide enough to
stay in triode at tap 15 while the pair integrates} 120 30 0 0 0.2 0.2 {}
T {tail, 0.85u / 1u: weak, so that the
pair integrates near weak inversion} 620 110 0 0 0.2 0.2 {}
T {latch pMOS 4u / 0.13u in two fingers, at VDD, so
that one pMOS only stands above each steering device} 1680 -560 0 0 0.2 0.2 {}
T {steering, 12u / 0.2u in two fingers: the second stage
fires once fn or fp is one threshold below VDD, while
the control pair still holds the first stage's difference} 1640 -320 0 0 0.2 0.2 {}
T {latch nMOS 1u / 0.3u} 1640 -10 0 0 0.2 0.2 {}
T {second tail, 0.6u / 0.13u on clk, off in reset:
the latch nMOS pull the losing output down
through it. Small, because each clk gate costs
power in fifteen slices} 1860 100 0 0 0.2 0.2 {}
T {outp and outn held low in reset, 0.3u} 1640 20 0 0 0.2 0.2 {}
T {NOR of the outputs: both switches open once
the second stage has decided, so no static
current flows and fn and fp stop falling} 2440 -280 0 0 0.2 0.2 {}
T {OFFSET SUM, sigma referred to the input, tt taps 1 / 8 / 15 and ss taps 1 / 15} -200 300 0 0 0.3 0.3 {}
T {Kit terms per instance: Vt 3.9 mV um (nMOS) and 2.2 mV um (pMOS), mobility 0.5% um, dW 4 nm, dL 2 nm.
Gains to the input come from a 10 mV source in series with the gates of one side, lone slice behind 1.5 kohm, nominal models.

                                                          tt, taps 1 / 8 / 15        ss, taps 1 / 15
input pair, Vt: 2.47 mV for the pair, gain 1.00             2.47 / 2.47 / 2.47 mV      2.47 / 2.47 mV
input pair, mobility, dW, dL at Id/gm near 70 mV            0.22, 0.08, 0.20 mV
switches MSWN, MSWP: 3.56 mV, gain 0.01 / 0.04 / 0.19       0.05 / 0.16 / 0.69 mV      0.06 / 2.33 mV (gain 0.02 / 0.65)
steering MSTN, MSTP: 2.01 mV, gain 0.04 / 0.07 / 0.19       0.09 / 0.14 / 0.37 mV      0.03 / 1.12 mV (gain 0.01 / 0.56)
latch pMOS MLPP, MLPN: 4.32 mV, gain 0.00 / 0.01 / 0.03     0.02 / 0.04 / 0.13 mV      0.02 / 0.45 mV (gain 0.00 / 0.10)
latch nMOS MLNP, MLNN: 10.1 mV, gain 0.01 / 0.01 / 0.03     0.12 / 0.15 / 0.30 mV      0.05 / 0.32 mV (gain 0.00 / 0.03)
control MCTN, MCTP: 2.32 mV, gain 0.12 / 0.13 / 0.13        0.28 / 0.29 / 0.31 mV      0.27 / 0.41 mV (gain 0.11 / 0.18)
reset, equaliser, dummy, RISO, output reset and NOR devices are off, saturated or carry no current while the pair integrates,
and each tail carries both sides' current

total                                                       2.51 / 2.52 / 2.65 mV      2.51 / 3.65 mV
second stage alone (switches to control)                    0.33 / 0.39 / 0.90 mV      0.28 / 2.68 mV} -200 350 0 0 0.2 0.2 {}
N -40 -620 2900 -620 {lab=VDD}
N 120 -550 120 -620 {lab=VDD}
N 120 -520 170 -520 {lab=VDD}
N 170 -520 170 -620 {lab=VDD}
N 320 -550 320 -620 {lab=VDD}
N 320 -520 370 -520 {lab=VDD}
N 370 -520 370 -620 {lab=VDD}
N 880 -550 880 -620 {lab=VDD}
N 880 -520 830 -520 {lab=VDD}
N 830 -520 830 -620 {lab=VDD}
N 1080 -550 1080 -620 {lab=VDD}
N 1080 -520 1030 -520 {lab=VDD}
N 1030 -520 1030 -620 {lab=VDD}
N 2520 -550 2520 -620 {lab=VDD}
N 40 -420 520 -420 {lab=fn}
N 120 -490 120 -420 {lab=fn}
N 320 -490 320 -420 {lab=fn}
N 80 -330 80 -420 {lab=fn}
N 200 -330 200 -420 {lab=fn}
N 320 -330 320 -420 {lab=fn}
N 440 -330 440 -420 {lab=fn}
N 520 -420 520 -460 {lab=fn}
N 520 -460 1560 -460 {lab=fn}
N 920 -520 920 -460 {lab=fn}
N 1560 -460 1560 -380 {lab=fn}
N 1560 -380 1580 -380 {lab=fn}
N 280 -520 240 -520 {lab=fp}
N 240 -520 240 -470 {lab=fp}
N 240 -470 680 -470 {lab=fp}
N 680 -470 680 -420 {lab=fp}
N 680 -420 1080 -420 {lab=fp}
N 880 -490 880 -420 {lab=fp}
N 1080 -490 1080 -420 {lab=fp}
N 720 -330 720 -420 {lab=fp}
N 840 -330 840 -420 {lab=fp}
N 960 -330 960 -420 {lab=fp}
N 1080 -330 1080 -420 {lab=fp}
N -200 -240 400 -240 {lab=vin}
N 40 -300 40 -240 {lab=vin}
N 160 -300 160 -240 {lab=vin}
N 280 -300 280 -240 {lab=vin}
N 400 -300 400 -240 {lab=vin}
N -200 -120 -160 -120 {lab=tap}
N -160 -120 -140 -120 {lab=tap}
N -160 -120 -160 40 {lab=tap}
N -80 -120 620 -120 {lab=tap_in}
N 620 -120 620 -240 {lab=tap_in}
N 620 -240 1040 -240 {lab=tap_in}
N 680 -300 680 -240 {lab=tap_in}
N 800 -300 800 -240 {lab=tap_in}
N 920 -300 920 -240 {lab=tap_in}
N 1040 -300 1040 -240 {lab=tap_in}
N 80 -200 580 -200 {lab=sn}
N 80 -270 80 -200 {lab=sn}
N 200 -270 200 -200 {lab=sn}
N 320 -270 320 -200 {lab=sn}
N 440 -270 440 -200 {lab=sn}
N 280 -90 280 -200 {lab=sn}
N 580 -140 660 -140 {lab=sp}
N 660 -140 660 -200 {lab=sp}
N 660 -200 1080 -200 {lab=sp}
N 720 -270 720 -200 {lab=sp}
N 840 -270 840 -200 {lab=sp}
N 960 -270 960 -200 {lab=sp}
N 1080 -270 1080 -200 {lab=sp}
N 860 -90 860 -200 {lab=sp}
N 280 -30 280 20 {lab=tail}
N 860 -30 860 20 {lab=tail}
N 280 20 860 20 {lab=tail}
N 560 50 560 20 {lab=tail}
N 1620 -350 1620 -130 {lab=outp}
N 2020 -350 2020 -130 {lab=outn}
N 1580 -150 1580 -100 {lab=outn}
N 2060 -170 2060 -100 {lab=outp}
N 1620 -170 2060 -170 {lab=outp}
N 1620 -550 1620 -620 {lab=VDD}
N 2020 -550 2020 -620 {lab=VDD}
N 1620 -490 1620 -410 {lab=xn}
N 2020 -490 2020 -410 {lab=xp}
N 2060 -170 2800 -170 {lab=outp}
N 1580 -150 2020 -150 {lab=outn}
N 2020 -150 2700 -150 {lab=outn}
N 2700 -150 2700 -100 {lab=outn}
N 2700 -100 2800 -100 {lab=outn}
N 1720 -70 1720 -170 {lab=outp}
N 1920 -70 1920 -150 {lab=outn}
N 2520 -490 2520 -470 {lab=swq}
N 2520 -410 2520 -370 {lab=sw}
N 2520 -390 2620 -390 {lab=sw}
N 2620 -390 2620 -370 {lab=sw}
N 2620 -390 2720 -390 {lab=sw}
N 1620 -70 1620 80 {lab=tl}
N 1620 80 2020 80 {lab=tl}
N 2020 -70 2020 80 {lab=tl}
N 1820 80 1820 90 {lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=MRSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=MCTN l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 1 {name=MCTP l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -520 0 1 {name=MRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=MINP1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=MINP2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MINP3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=MINP4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MINN1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=MINN2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -300 0 0 {name=MINN3 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 0 {name=MINN4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -170 0 0 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -60 0 0 {name=MSWN l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MSWP l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 80 0 0 {name=MTAIL l=1u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MSTN l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -380 0 1 {name=MSTP l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -520 0 0 {name=MLPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -520 0 1 {name=MLPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MLNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -100 0 1 {name=MLNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MROP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -40 0 1 {name=MRON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -520 0 0 {name=MSWDP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -440 0 0 {name=MSWDP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -340 0 0 {name=MSWDN1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -340 0 1 {name=MSWDN2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -520 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 1120 -520 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 80 -300 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 840 -300 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 960 -300 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1080 -300 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 540 -170 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 580 -170 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 240 -60 0 0 {name=l19 lab=sw}
C {lab_pin.sym} 280 -60 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l21 lab=sw}
C {lab_pin.sym} 860 -60 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 520 80 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 560 110 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 560 80 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1620 -380 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2020 -380 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1680 -40 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1720 -10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1720 -40 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1960 -40 0 1 {name=l49 lab=clkb}
C {lab_pin.sym} 1920 -10 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1920 -40 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2400 -230 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2500 -90 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2480 -520 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 2520 -520 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2480 -440 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 2520 -440 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2480 -340 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 2520 -310 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2520 -340 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2660 -340 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 2620 -310 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2620 -340 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2720 -390 0 1 {name=l64 lab=sw}
C {lab_wire.sym} 250 -420 0 0 {name=l65 lab=fn}
C {lab_wire.sym} 1000 -420 0 0 {name=l66 lab=fp}
C {lab_wire.sym} 150 -200 0 0 {name=l67 lab=sn}
C {lab_wire.sym} 760 -200 0 0 {name=l68 lab=sp}
C {lab_wire.sym} 400 20 0 0 {name=l69 lab=tail}
C {lab_wire.sym} 1620 -450 0 0 {name=l71 lab=xn}
C {lab_wire.sym} 2020 -450 0 0 {name=l72 lab=xp}
C {lab_wire.sym} 2520 -480 0 0 {name=l73 lab=swq}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=vin}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=tap}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 130 0 0 {name=p4 lab=clkb}
C {opin.sym} 2800 -170 0 0 {name=p5 lab=outp}
C {opin.sym} 2800 -100 0 0 {name=p6 lab=outn}
C {iopin.sym} -40 -620 2 0 {name=p7 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} -110 -120 1 0 {name=RISO w=0.5e-6 l=2.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=1.48k}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 40 0 0 {name=MDUMN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 10 0 1 {name=l14 lab=clk}
C {lab_pin.sym} -120 70 0 1 {name=l15 lab=clk}
C {lab_pin.sym} -120 40 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 300 -120 0 0 {name=l74 lab=tap_in}
C {lab_pin.sym} 1580 -520 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1620 -520 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2060 -520 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 2020 -520 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 2060 -380 0 1 {name=l37 lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MLT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 1820 120 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l77 lab=VSS}
C {lab_wire.sym} 1720 80 0 0 {name=l78 lab=tl}
