v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small input, so a mux chain or the XOR chain sees little load} 40 -130 0 0 0.2 0.2 {}
T {3x the first stage for the test-logic input, its wire and the pin} 290 -130 0 0 0.2 0.2 {}
T {local output wire, the pin and its load are outside} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -60 0 0 {name=MP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -60 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 270 -30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 270 -60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 230 60 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 270 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 60 0 0 {name=l16 lab=VSS}
C {capa.sym} 560 60 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 560 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 560 90 0 0 {name=l18 lab=VSS}
C {ipin.sym} -250 0 0 0 {name=p1 lab=a}
C {opin.sym} 700 0 0 0 {name=p2 lab=y}
C {iopin.sym} 700 50 0 0 {name=p3 lab=VDD}
C {iopin.sym} 700 100 0 0 {name=p4 lab=VSS}
