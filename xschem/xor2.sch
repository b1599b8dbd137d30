v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} -60 -330 0 0 0.3 0.3 {}
T {small, each drives only two gates of the complex stage} 40 -200 0 0 0.2 0.2 {}
T {PULL-UP, (a' + b') (a + b)} 540 -330 0 0 0.3 0.3 {}
T {2u, two in series, to match the inverters' pull-up} 640 -200 0 0 0.2 0.2 {}
T {PULL-DOWN, y low when a = b} 540 170 0 0 0.3 0.3 {}
T {0.8u, two in series, so the fall matches the rise} 640 300 0 0 0.2 0.2 {}
T {Static gate, so an input that arrives late and slow from the mux chain still gives a full-swing output} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=an}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l5 lab=an}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MP2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -200 0 0 {name=l10 lab=b}
C {lab_pin.sym} 270 -170 0 0 {name=l11 lab=bn}
C {lab_pin.sym} 270 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -50 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -80 0 0 {name=l13 lab=bn}
C {lab_pin.sym} 230 -50 0 0 {name=l14 lab=b}
C {lab_pin.sym} 270 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 -50 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=a}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=up}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -200 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 830 -200 0 0 {name=l22 lab=b}
C {lab_pin.sym} 870 -170 0 0 {name=l23 lab=up}
C {lab_pin.sym} 870 -200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l25 lab=up}
C {lab_pin.sym} 580 -50 0 0 {name=l26 lab=an}
C {lab_pin.sym} 620 -20 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 -50 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -50 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -80 0 0 {name=l29 lab=up}
C {lab_pin.sym} 830 -50 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 870 -20 0 0 {name=l31 lab=y}
C {lab_pin.sym} 870 -50 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=y}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=a}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=dtrue}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=dtrue}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=b}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 250 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 220 0 0 {name=l41 lab=y}
C {lab_pin.sym} 830 250 0 0 {name=l42 lab=an}
C {lab_pin.sym} 870 280 0 0 {name=l43 lab=dcomp}
C {lab_pin.sym} 870 250 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 400 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 370 0 0 {name=l45 lab=dcomp}
C {lab_pin.sym} 830 400 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 870 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 870 400 0 0 {name=l48 lab=VSS}
C {capa.sym} 1050 60 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 1050 30 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1050 90 0 0 {name=l50 lab=VSS}
C {ipin.sym} -250 0 0 0 {name=p1 lab=a}
C {ipin.sym} -250 40 0 0 {name=p2 lab=b}
C {opin.sym} 1200 0 0 0 {name=p3 lab=y}
C {iopin.sym} 1200 50 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1200 100 0 0 {name=p5 lab=VSS}
