v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/tools/sr_latch_spec.py from its device table: edit the table, not this file} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=r}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=xq}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=xq}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=q}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=r}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {input nMOS sets the latch, 0.3 um / 0.5 um added 0.4 ns at ff} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=s}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=xqb}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=xqb}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=q}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=s}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 0 670 0 0 {name=l33 lab=q}
C {lab_pin.sym} 0 730 0 0 {name=l34 lab=VSS}
C {capa.sym} 200 700 0 0 {name=C2 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 200 670 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 200 730 0 0 {name=l36 lab=VSS}
C {ipin.sym} -400 900 0 0 {name=p1 lab=s}
C {ipin.sym} -400 950 0 0 {name=p2 lab=r}
C {opin.sym} -400 1000 0 0 {name=p3 lab=q}
C {opin.sym} -400 1050 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 1100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 1150 0 0 {name=p6 lab=VSS}
