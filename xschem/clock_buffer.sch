v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} -40 -260 0 0 0.3 0.3 {}
T {8u / 4u, a strong start that keeps the
pin-to-slice delay under 0.3 ns at ss.
The 100 ohm source still charges its
gates (about 15 fF) in a few ps.} -40 -220 0 0 0.2 0.2 {}
T {CLK PATH, FOUR INVERSIONS} 380 -520 0 0 0.3 0.3 {}
T {10u / 4u and 20u / 8u, a fanout of
about 2 to 3 a stage toward the final driver} 380 -470 0 0 0.2 0.2 {}
T {64u / 28u, edges under 100 ps at typical
on fifteen slices (about 27 fF each with
their piece of the line)} 980 -470 0 0 0.2 0.2 {}
T {CLKB PATH, THREE INVERSIONS} 380 450 0 0 0.3 0.3 {}
T {One stage shorter than the clk path, so clkb leads clk by 39 to 74 ps
and the output resets let go before the first stage evaluates.
4u / 2u drives the final clkb stage at a fanout of four.} 380 490 0 0 0.2 0.2 {}
T {16u / 7u: clkb carries about a sixth of the clk load
(the output resets and their piece of the clkb line)} 900 450 0 0 0.2 0.2 {}
T {Estimated wire loads, left out of LVS. 2 to 3 fF of local wire
between stages and 5 fF from each output to the middle of the array.
The lines along the array are drawn in the slice and extracted with it.} 980 -20 0 0 0.2 0.2 {}
N -100 25 80 25 {lab=clk_in}
N 80 -45 80 25 {lab=clk_in}
N 80 25 80 95 {lab=clk_in}
N 50 -105 190 -105 {lab=VDD}
N 120 -105 120 -75 {lab=VDD}
N 120 -45 190 -45 {lab=VDD}
N 190 -45 190 -105 {lab=VDD}
N 50 155 220 155 {lab=VSS}
N 120 125 120 155 {lab=VSS}
N 120 95 190 95 {lab=VSS}
N 190 95 190 155 {lab=VSS}
N 120 -15 120 25 {lab=pin_bar}
N 120 25 120 65 {lab=pin_bar}
N 120 25 220 25 {lab=pin_bar}
N 220 25 250 25 {lab=pin_bar}
N 220 85 220 155 {lab=VSS}
N 250 -200 250 25 {lab=pin_bar}
N 250 25 250 250 {lab=pin_bar}
N 250 -200 380 -200 {lab=pin_bar}
N 250 250 380 250 {lab=pin_bar}
N 300 -350 1090 -350 {lab=VDD}
N 320 -50 1150 -50 {lab=VSS}
N 380 -270 380 -200 {lab=pin_bar}
N 380 -200 380 -130 {lab=pin_bar}
N 420 -350 420 -300 {lab=VDD}
N 420 -270 490 -270 {lab=VDD}
N 490 -270 490 -350 {lab=VDD}
N 420 -100 420 -50 {lab=VSS}
N 420 -130 490 -130 {lab=VSS}
N 490 -130 490 -50 {lab=VSS}
N 420 -240 420 -200 {lab=clk_stage2}
N 420 -200 420 -160 {lab=clk_stage2}
N 420 -200 550 -200 {lab=clk_stage2}
N 550 -200 680 -200 {lab=clk_stage2}
N 550 -140 550 -50 {lab=VSS}
N 680 -270 680 -200 {lab=clk_stage2}
N 680 -200 680 -130 {lab=clk_stage2}
N 720 -350 720 -300 {lab=VDD}
N 720 -270 790 -270 {lab=VDD}
N 790 -270 790 -350 {lab=VDD}
N 720 -100 720 -50 {lab=VSS}
N 720 -130 790 -130 {lab=VSS}
N 790 -130 790 -50 {lab=VSS}
N 720 -240 720 -200 {lab=clk_stage3}
N 720 -200 720 -160 {lab=clk_stage3}
N 720 -200 850 -200 {lab=clk_stage3}
N 850 -200 980 -200 {lab=clk_stage3}
N 850 -140 850 -50 {lab=VSS}
N 980 -270 980 -200 {lab=clk_stage3}
N 980 -200 980 -130 {lab=clk_stage3}
N 1020 -350 1020 -300 {lab=VDD}
N 1020 -270 1090 -270 {lab=VDD}
N 1090 -270 1090 -350 {lab=VDD}
N 1020 -100 1020 -50 {lab=VSS}
N 1020 -130 1090 -130 {lab=VSS}
N 1090 -130 1090 -50 {lab=VSS}
N 1020 -240 1020 -200 {lab=clk}
N 1020 -200 1020 -160 {lab=clk}
N 1020 -200 1150 -200 {lab=clk}
N 1150 -200 1300 -200 {lab=clk}
N 1150 -140 1150 -50 {lab=VSS}
N 320 100 790 100 {lab=VDD}
N 300 400 1150 400 {lab=VSS}
N 380 180 380 250 {lab=pin_bar}
N 380 250 380 320 {lab=pin_bar}
N 420 100 420 150 {lab=VDD}
N 420 180 490 180 {lab=VDD}
N 490 180 490 100 {lab=VDD}
N 420 350 420 400 {lab=VSS}
N 420 320 490 320 {lab=VSS}
N 490 320 490 400 {lab=VSS}
N 420 210 420 250 {lab=clkb_stage2}
N 420 250 420 290 {lab=clkb_stage2}
N 420 250 550 250 {lab=clkb_stage2}
N 550 250 680 250 {lab=clkb_stage2}
N 550 310 550 400 {lab=VSS}
N 680 180 680 250 {lab=clkb_stage2}
N 680 250 680 320 {lab=clkb_stage2}
N 720 100 720 150 {lab=VDD}
N 720 180 790 180 {lab=VDD}
N 790 180 790 100 {lab=VDD}
N 720 350 720 400 {lab=VSS}
N 720 320 790 320 {lab=VSS}
N 790 320 790 400 {lab=VSS}
N 720 210 720 250 {lab=clkb}
N 720 250 720 290 {lab=clkb}
N 720 250 1150 250 {lab=clkb}
N 1150 250 1300 250 {lab=clkb}
N 1150 310 1150 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -45 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 95 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -270 0 0 {name=MP2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -130 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -270 0 0 {name=MP3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -130 0 0 {name=MN3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -270 0 0 {name=MP4 l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -130 0 0 {name=MN4 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=MP6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MN6 l=0.13u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 220 55 0 0 {name=C1 m=1 value=2f device="wire load" lvs_ignore=open}
C {capa.sym} 550 -170 0 0 {name=C2 m=1 value=2f device="wire load" lvs_ignore=open}
C {capa.sym} 850 -170 0 0 {name=C3 m=1 value=3f device="wire load" lvs_ignore=open}
C {capa.sym} 550 280 0 0 {name=C4 m=1 value=2f device="wire load" lvs_ignore=open}
C {capa.sym} 1150 -170 0 0 {name=C5 m=1 value=5f device="wire load" lvs_ignore=open}
C {capa.sym} 1150 280 0 0 {name=C6 m=1 value=5f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 50 -105 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 50 155 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 320 -50 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l4 lab=VDD}
C {lab_wire.sym} 250 25 0 0 {name=l5 lab=pin_bar}
C {lab_wire.sym} 550 -200 0 0 {name=l6 lab=clk_stage2}
C {lab_wire.sym} 850 -200 0 0 {name=l7 lab=clk_stage3}
C {lab_wire.sym} 550 250 0 0 {name=l8 lab=clkb_stage2}
C {ipin.sym} -100 25 0 0 {name=p1 lab=clk_in}
C {opin.sym} 1300 -200 0 0 {name=p2 lab=clk}
C {opin.sym} 1300 250 0 0 {name=p3 lab=clkb}
C {iopin.sym} 300 -350 2 0 {name=p4 lab=VDD}
C {iopin.sym} 300 400 2 0 {name=p5 lab=VSS}
