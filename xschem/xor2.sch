v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} 60 -580 0 0 0.3 0.3 {}
T {0.84u / 0.42u, small, as each output
drives only two gates of the complex stage} 60 -540 0 0 0.2 0.2 {}
T {PULL-UP, y high when a differs from b} 600 -580 0 0 0.3 0.3 {}
T {2u each, two in series, to match
the pull-up of the input inverters} 600 -540 0 0 0.2 0.2 {}
T {PULL-DOWN, y low when a equals b} 600 290 0 0 0.3 0.3 {}
T {0.8u each, two in series, so the fall matches the rise.
A static gate, so a late and slow input from the
mux chain still gives a full-swing output.} 600 330 0 0 0.2 0.2 {}
T {output wire, estimated,
left out of LVS} 1150 -90 0 0 0.2 0.2 {}
N 100 -450 1050 -450 {lab=VDD}
N 100 240 1130 240 {lab=VSS}
N 220 -450 220 -380 {lab=VDD}
N 220 -350 290 -350 {lab=VDD}
N 290 -350 290 -450 {lab=VDD}
N 0 -280 180 -280 {lab=a}
N 180 -350 180 -280 {lab=a}
N 180 -280 180 -210 {lab=a}
N 220 -320 220 -280 {lab=an}
N 220 -280 220 -240 {lab=an}
N 220 -280 360 -280 {lab=an}
N 220 -180 220 -140 {lab=VSS}
N 220 -210 290 -210 {lab=VSS}
N 290 -210 290 -140 {lab=VSS}
N 150 -140 290 -140 {lab=VSS}
N 150 -40 290 -40 {lab=VDD}
N 220 -40 220 0 {lab=VDD}
N 220 30 290 30 {lab=VDD}
N 290 30 290 -40 {lab=VDD}
N 0 100 180 100 {lab=b}
N 180 30 180 100 {lab=b}
N 180 100 180 170 {lab=b}
N 220 60 220 100 {lab=bn}
N 220 100 220 140 {lab=bn}
N 220 100 360 100 {lab=bn}
N 220 200 220 240 {lab=VSS}
N 220 170 290 170 {lab=VSS}
N 290 170 290 240 {lab=VSS}
N 720 -450 720 -410 {lab=VDD}
N 720 -380 790 -380 {lab=VDD}
N 790 -380 790 -450 {lab=VDD}
N 640 -380 680 -380 {lab=a}
N 720 -350 720 -320 {lab=up}
N 720 -320 720 -290 {lab=up}
N 720 -320 850 -320 {lab=up}
N 850 -320 980 -320 {lab=up}
N 720 -260 790 -260 {lab=VDD}
N 640 -260 680 -260 {lab=an}
N 720 -230 720 -170 {lab=y}
N 720 -170 720 -110 {lab=y}
N 720 -170 980 -170 {lab=y}
N 980 -170 1130 -170 {lab=y}
N 1130 -170 1280 -170 {lab=y}
N 1130 -110 1130 240 {lab=VSS}
N 720 -80 790 -80 {lab=VSS}
N 640 -80 680 -80 {lab=a}
N 720 -50 720 -20 {lab=dtrue}
N 720 -20 720 10 {lab=dtrue}
N 720 40 790 40 {lab=VSS}
N 790 40 790 240 {lab=VSS}
N 640 40 680 40 {lab=b}
N 720 70 720 240 {lab=VSS}
N 980 -450 980 -410 {lab=VDD}
N 980 -380 1050 -380 {lab=VDD}
N 1050 -380 1050 -450 {lab=VDD}
N 900 -380 940 -380 {lab=b}
N 980 -350 980 -320 {lab=up}
N 980 -320 980 -290 {lab=up}
N 980 -260 1050 -260 {lab=VDD}
N 900 -260 940 -260 {lab=bn}
N 980 -230 980 -170 {lab=y}
N 980 -170 980 -110 {lab=y}
N 980 -80 1050 -80 {lab=VSS}
N 900 -80 940 -80 {lab=an}
N 980 -50 980 -20 {lab=dcomp}
N 980 -20 980 10 {lab=dcomp}
N 980 40 1050 40 {lab=VSS}
N 1050 40 1050 240 {lab=VSS}
N 900 40 940 40 {lab=bn}
N 980 70 980 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -210 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MP2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 170 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -380 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -260 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 40 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1130 -140 0 0 {name=C1 m=1 value=1f device="wire load" lvs_ignore=open}
C {lab_pin.sym} 150 -140 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 150 -40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 360 -280 2 0 {name=l3 lab=an}
C {lab_pin.sym} 360 100 2 0 {name=l4 lab=bn}
C {lab_pin.sym} 640 -380 0 0 {name=l5 lab=a}
C {lab_pin.sym} 900 -380 0 0 {name=l6 lab=b}
C {lab_pin.sym} 640 -260 0 0 {name=l7 lab=an}
C {lab_pin.sym} 900 -260 0 0 {name=l8 lab=bn}
C {lab_pin.sym} 790 -260 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1050 -260 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 640 -80 0 0 {name=l11 lab=a}
C {lab_pin.sym} 900 -80 0 0 {name=l12 lab=an}
C {lab_pin.sym} 790 -80 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1050 -80 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 640 40 0 0 {name=l15 lab=b}
C {lab_pin.sym} 900 40 0 0 {name=l16 lab=bn}
C {lab_wire.sym} 850 -320 0 0 {name=l17 lab=up}
C {lab_wire.sym} 720 -20 0 0 {name=l18 lab=dtrue}
C {lab_wire.sym} 980 -20 0 0 {name=l19 lab=dcomp}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=a}
C {ipin.sym} 0 100 0 0 {name=p2 lab=b}
C {opin.sym} 1280 -170 0 0 {name=p3 lab=y}
C {iopin.sym} 100 -450 2 0 {name=p4 lab=VDD}
C {iopin.sym} 100 240 2 0 {name=p5 lab=VSS}
