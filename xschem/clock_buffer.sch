v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} -60 -200 0 0 0.3 0.3 {}
T {about 10 fF on the CLK pin, which the 100 ohm source drives in 1 ps, and a strong start keeps the pin-to-slice delay short} 40 -140 0 0 0.2 0.2 {}
T {CLK PATH, FOUR INVERSIONS} 240 -200 0 0 0.3 0.3 {}
T {fanout of about 2.5 per stage toward the final driver} 340 -140 0 0 0.2 0.2 {}
T {80 ps edges at typical on 15 comparators (about 17 fF each) and the 75 fF line} 940 -140 0 0 0.2 0.2 {}
T {CLKB PATH, THREE INVERSIONS} 240 160 0 0 0.3 0.3 {}
T {one stage shorter than the clk path, so clkb leads clk by about 35 ps, which keeps the second stage enabled before the first evaluates} 340 220 0 0 0.2 0.2 {}
T {15 comparators (about 5 fF each) and the 75 fF line} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=clk_in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=pin_bar}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=pin_bar}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=clk_in}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=pin_bar}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=clk_stage2}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=clk_stage2}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=pin_bar}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l18 lab=clk_stage2}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=clk_stage3}
C {lab_pin.sym} 620 -60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3 l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=clk_stage3}
C {lab_pin.sym} 580 60 0 0 {name=l22 lab=clk_stage2}
C {lab_pin.sym} 620 90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MP4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l26 lab=clk_stage3}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 920 -60 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MN4 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 880 60 0 0 {name=l30 lab=clk_stage3}
C {lab_pin.sym} 920 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 60 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=pin_bar}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=clkb_stage2}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l37 lab=clkb_stage2}
C {lab_pin.sym} 280 420 0 0 {name=l38 lab=pin_bar}
C {lab_pin.sym} 320 450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 420 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=clkb_stage2}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MN6 l=0.13u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 580 420 0 0 {name=l46 lab=clkb_stage2}
C {lab_pin.sym} 620 450 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 420 0 0 {name=l48 lab=VSS}
C {capa.sym} 1200 -60 0 0 {name=C1 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 -90 0 0 {name=l49 lab=pin_bar}
C {lab_pin.sym} 1200 -30 0 0 {name=l50 lab=VSS}
C {capa.sym} 1300 -60 0 0 {name=C2 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 -90 0 0 {name=l51 lab=clk_stage2}
C {lab_pin.sym} 1300 -30 0 0 {name=l52 lab=VSS}
C {capa.sym} 1400 -60 0 0 {name=C3 m=1 value=3f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1400 -90 0 0 {name=l53 lab=clk_stage3}
C {lab_pin.sym} 1400 -30 0 0 {name=l54 lab=VSS}
C {capa.sym} 1500 -60 0 0 {name=C4 m=1 value=2f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1500 -90 0 0 {name=l55 lab=clkb_stage2}
C {lab_pin.sym} 1500 -30 0 0 {name=l56 lab=VSS}
T {local wires between stages} 1200 -140 0 0 0.2 0.2 {}
C {capa.sym} 1200 160 0 0 {name=C5 m=1 value=75f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1200 130 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 1200 190 0 0 {name=l58 lab=VSS}
C {capa.sym} 1300 160 0 0 {name=C6 m=1 value=75f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1300 130 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 1300 190 0 0 {name=l60 lab=VSS}
T {clk and clkb lines along the array, 300 um of 2 um Metal3 at 0.25 fF/um each} 1200 100 0 0 0.2 0.2 {}
C {ipin.sym} -250 0 0 0 {name=p1 lab=clk_in}
C {opin.sym} 1700 0 0 0 {name=p2 lab=clk}
C {opin.sym} 1700 40 0 0 {name=p3 lab=clkb}
C {iopin.sym} 1700 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1700 130 0 0 {name=p5 lab=VSS}
