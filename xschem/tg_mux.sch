v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a1 path, on while s is high} -60 -130 0 0 0.25 0.25 {}
T {a0 path, on while s is low} 240 -130 0 0 0.25 0.25 {}
T {0.5u keeps the load on the latch small} 40 -10 0 0 0.2 0.2 {}
T {1u pMOS, about equal to the nMOS when passing a high level} 40 140 0 0 0.2 0.2 {}
T {same as the a1 path, so both data inputs see the same delay} 340 -10 0 0 0.2 0.2 {}
T {output wire to the next mux or XOR} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=sb}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=y}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=s}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VDD}
C {capa.sym} 560 60 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 560 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 560 90 0 0 {name=l18 lab=VSS}
C {ipin.sym} -250 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -250 40 0 0 {name=p2 lab=a1}
C {ipin.sym} -250 80 0 0 {name=p3 lab=s}
C {ipin.sym} -250 120 0 0 {name=p4 lab=sb}
C {opin.sym} 700 0 0 0 {name=p5 lab=y}
C {iopin.sym} 700 50 0 0 {name=p6 lab=VDD}
C {iopin.sym} 700 100 0 0 {name=p7 lab=VSS}
