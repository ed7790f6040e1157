v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2.sch    decoder two-input NAND gate} -160 -260 0 0 0.4 0.4 {}
T {pull-up: one driver gate,
rise not critical} -60 -120 0 0 0.2 0.2 {}
T {pull-up: one driver gate,
rise not critical} 120 -120 0 0 0.2 0.2 {}
T {series pull-down: wide
for the select edge} 90 140 0 0 0.2 0.2 {}
T {series pull-down: wide
for the select edge} 90 240 0 0 0.2 0.2 {}
N -160 -70 210 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N 180 -70 180 -30 {lab=VDDP}
N 180 0 210 0 {lab=VDDP}
N 210 -70 210 0 {lab=VDDP}
N 20 30 20 130 {lab=Y}
N 180 30 180 80 {lab=Y}
N 20 80 300 80 {lab=Y}
N -20 0 -20 160 {lab=A}
N -160 160 -20 160 {lab=A}
N -160 260 -20 260 {lab=B}
N 20 190 20 230 {lab=MID}
N -160 330 50 330 {lab=VSS}
N 20 290 20 330 {lab=VSS}
N 20 160 50 160 {lab=VSS}
N 20 260 50 260 {lab=VSS}
N 50 160 50 330 {lab=VSS}
C {ipin.sym} -160 160 0 0 {name=p1 lab=A}
C {ipin.sym} -160 260 0 0 {name=p2 lab=B}
C {opin.sym} 300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -160 -70 2 0 {name=p4 lab=VDDP}
C {iopin.sym} -160 330 2 0 {name=p5 lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l1 lab=B}
C {lab_wire.sym} 20 210 0 0 {name=l2 lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
