v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap capacitor, cap_cmim 14 x 10 um (210 fF): holds the tap
while the slices integrate, and small enough that the ladder's
slowest mode settles the reset kick well inside the 5 ns phase} 240 -80 0 0 0.2 0.2 {}
N 0 -100 200 -100 {lab=tap}
N 200 -100 200 -30 {lab=tap}
N 200 30 200 100 {lab=VSS}
N 0 100 200 100 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CTAP model=cap_cmim w=14e-6 l=10e-6 m=1 spiceprefix=X}
C {iopin.sym} 0 -100 2 0 {name=p1 lab=tap}
C {iopin.sym} 0 100 2 0 {name=p2 lab=VSS}
