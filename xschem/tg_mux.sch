v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a1 passes while s is high} 120 -310 0 0 0.3 0.3 {}
T {a0 passes while s is low} 120 280 0 0 0.3 0.3 {}
T {0.5u nMOS keeps the load
on the latch output small} 20 -110 0 0 0.2 0.2 {}
T {1u pMOS, about as strong as the
nMOS when passing a high level} 540 -110 0 0 0.2 0.2 {}
T {a0 path sized as the a1 path, so
both data inputs see the same delay} 540 40 0 0 0.2 0.2 {}
T {wire to the next mux or XOR,
estimated, left out of LVS} 790 70 0 0 0.2 0.2 {}
N 0 -220 220 -220 {lab=a1}
N 220 -220 480 -220 {lab=a1}
N 220 -220 220 -180 {lab=a1}
N 480 -220 480 -180 {lab=a1}
N 0 -150 180 -150 {lab=s}
N 400 -150 440 -150 {lab=sb}
N 220 -150 290 -150 {lab=VSS}
N 480 -150 550 -150 {lab=VDD}
N 220 -120 220 0 {lab=y}
N 480 -120 480 0 {lab=y}
N 220 0 480 0 {lab=y}
N 480 0 760 0 {lab=y}
N 760 0 900 0 {lab=y}
N 760 60 760 100 {lab=VSS}
N 220 0 220 120 {lab=y}
N 480 0 480 120 {lab=y}
N 0 150 180 150 {lab=sb}
N 400 150 440 150 {lab=s}
N 220 150 290 150 {lab=VSS}
N 480 150 550 150 {lab=VDD}
N 220 180 220 220 {lab=a0}
N 480 180 480 220 {lab=a0}
N 0 220 220 220 {lab=a0}
N 220 220 480 220 {lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 2 1 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 150 2 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 760 30 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 760 100 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 290 -150 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 550 -150 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 290 150 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 550 150 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 -150 0 0 {name=l6 lab=sb}
C {lab_pin.sym} 400 150 0 0 {name=l7 lab=s}
C {ipin.sym} 0 220 0 0 {name=p1 lab=a0}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=a1}
C {ipin.sym} 0 -150 0 0 {name=p3 lab=s}
C {ipin.sym} 0 150 0 0 {name=p4 lab=sb}
C {opin.sym} 900 0 0 0 {name=p5 lab=y}
C {iopin.sym} 900 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} 900 220 0 0 {name=p7 lab=VSS}
