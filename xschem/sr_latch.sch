v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR, q = not (r or qb)} 60 -520 0 0 0.3 0.3 {}
T {NOR, qb = not (s or q)} 660 -520 0 0 0.3 0.3 {}
T {2u pMOS in series, a balanced rise
for the 10 fF of a T or TB load} 300 -380 0 0 0.2 0.2 {}
T {1u nMOS: a rising outp or outn must
pull its side down against the pull-up
quickly, so the decision reaches T soon} 420 80 0 0 0.2 0.2 {}
T {Both inputs are low in reset, so the
latch holds the last decision} 0 -620 0 0 0.2 0.2 {}
T {output wires, estimated,
left out of LVS} 1000 80 0 0 0.2 0.2 {}
N 0 -400 1100 -400 {lab=VDD}
N 0 200 1100 200 {lab=VSS}
N 220 -330 220 -400 {lab=VDD}
N 220 -300 270 -300 {lab=VDD}
N 270 -300 270 -400 {lab=VDD}
N 220 -270 220 -230 {lab=xq}
N 220 -170 220 30 {lab=q}
N 220 0 340 0 {lab=q}
N 340 0 340 30 {lab=q}
N 340 0 500 0 {lab=q}
N 220 90 220 200 {lab=VSS}
N 340 90 340 200 {lab=VSS}
N 0 -300 180 -300 {lab=r}
N 120 -300 120 60 {lab=r}
N 120 60 180 60 {lab=r}
N 820 -330 820 -400 {lab=VDD}
N 820 -300 870 -300 {lab=VDD}
N 870 -300 870 -400 {lab=VDD}
N 820 -270 820 -230 {lab=xqb}
N 820 -170 820 30 {lab=qb}
N 820 0 940 0 {lab=qb}
N 940 0 940 30 {lab=qb}
N 940 0 1100 0 {lab=qb}
N 820 90 820 200 {lab=VSS}
N 940 90 940 200 {lab=VSS}
N 600 -300 780 -300 {lab=s}
N 720 -300 720 60 {lab=s}
N 720 60 780 60 {lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 1 {name=MQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MQBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MQBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MQBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 1 {name=MQBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 220 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 820 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l8 lab=q}
C {lab_pin.sym} 820 60 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 940 60 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 980 60 0 1 {name=l11 lab=q}
C {lab_wire.sym} 220 -250 0 0 {name=l13 lab=xq}
C {lab_wire.sym} 820 -250 0 0 {name=l14 lab=xqb}
C {ipin.sym} 600 -300 0 0 {name=p1 lab=s}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=r}
C {opin.sym} 500 0 0 0 {name=p3 lab=q}
C {opin.sym} 1100 0 0 0 {name=p4 lab=qb}
C {iopin.sym} 0 -400 2 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 2 0 {name=p6 lab=VSS}
