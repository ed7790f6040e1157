v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header_array.sch    array rail header with its gate buffer} -160 -260 0 0 0.4 0.4 {}
T {buffer, minimum size:
small gate load} -60 -120 0 0 0.2 0.2 {}
T {buffer, double width:
drives the header gate} 180 -120 0 0 0.2 0.2 {}
T {header, two fingers, L 0.2:
rail back in 2.3 ns at ss,
3.4 nA off at ff} 600 10 0 0 0.2 0.2 {}
T {buffer, minimum size:
small gate load} -60 230 0 0 0.2 0.2 {}
T {buffer, double width:
drives the header gate} 180 230 0 0 0.2 0.2 {}
N -160 -70 530 -70 {lab=VDD}
N 20 -70 20 -30 {lab=VDD}
N 20 0 50 0 {lab=VDD}
N 50 -70 50 0 {lab=VDD}
N 260 -70 260 -30 {lab=VDD}
N 260 0 290 0 {lab=VDD}
N 290 -70 290 0 {lab=VDD}
N 500 -70 500 40 {lab=VDD}
N 500 70 530 70 {lab=VDD}
N 530 -70 530 70 {lab=VDD}
N -160 70 -20 70 {lab=SLP}
N -20 0 -20 140 {lab=SLP}
N 20 30 20 110 {lab=SLP_N}
N 20 70 220 70 {lab=SLP_N}
N 220 0 220 140 {lab=SLP_N}
N 260 30 260 110 {lab=GATE}
N 260 70 460 70 {lab=GATE}
N 500 100 500 140 {lab=VDDA}
N 500 140 620 140 {lab=VDDA}
N -160 210 290 210 {lab=VSS}
N 20 170 20 210 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 210 {lab=VSS}
N 260 170 260 210 {lab=VSS}
N 260 140 290 140 {lab=VSS}
N 290 140 290 210 {lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p1 lab=SLP}
C {iopin.sym} -160 -70 2 0 {name=p2 lab=VDD}
C {iopin.sym} 620 140 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -160 210 2 0 {name=p4 lab=VSS}
C {lab_wire.sym} 140 70 0 0 {name=l1 lab=SLP_N}
C {lab_wire.sym} 380 70 0 0 {name=l2 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 70 0 0 {name=MHDR l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
