v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 200 -100 {lab=tap}
N 200 -100 200 -30 {lab=tap}
N 200 30 200 100 {lab=VSS}
N 0 100 200 100 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CTAP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {iopin.sym} 0 -100 2 0 {name=p1 lab=tap}
C {iopin.sym} 0 100 2 0 {name=p2 lab=VSS}
