v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1u / 0.5u, a small input, so a mux chain
or the XOR chain sees little load} 100 -300 0 0 0.25 0.25 {}
T {3u / 1.5u, three times the first stage, for
the test-logic input, its wire and the pin} 420 -300 0 0 0.25 0.25 {}
T {output wire, estimated,
left out of LVS} 670 70 0 0 0.2 0.2 {}
N 100 -200 590 -200 {lab=VDD}
N 100 200 650 200 {lab=VSS}
N 220 -200 220 -130 {lab=VDD}
N 220 -100 290 -100 {lab=VDD}
N 290 -100 290 -200 {lab=VDD}
N 220 200 220 130 {lab=VSS}
N 220 100 290 100 {lab=VSS}
N 290 100 290 200 {lab=VSS}
N 180 -100 180 0 {lab=a}
N 180 0 180 100 {lab=a}
N 0 0 180 0 {lab=a}
N 220 -70 220 0 {lab=mid}
N 220 0 220 70 {lab=mid}
N 220 0 350 0 {lab=mid}
N 350 0 480 0 {lab=mid}
N 520 -200 520 -130 {lab=VDD}
N 520 -100 590 -100 {lab=VDD}
N 590 -100 590 -200 {lab=VDD}
N 520 200 520 130 {lab=VSS}
N 520 100 590 100 {lab=VSS}
N 590 100 590 200 {lab=VSS}
N 480 -100 480 0 {lab=mid}
N 480 0 480 100 {lab=mid}
N 520 -70 520 0 {lab=y}
N 520 0 520 70 {lab=y}
N 520 0 650 0 {lab=y}
N 650 0 800 0 {lab=y}
N 650 60 650 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 650 30 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_wire.sym} 350 0 0 0 {name=l1 lab=mid}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {opin.sym} 800 0 0 0 {name=p2 lab=y}
C {iopin.sym} 100 -200 2 0 {name=p3 lab=VDD}
C {iopin.sym} 100 200 2 0 {name=p4 lab=VSS}
