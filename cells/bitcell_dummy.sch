v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell_dummy.sch    tied-off dummy cell of the array edge} -280 -260 0 0 0.4 0.4 {}
T {pull-up, long L: low
leakage, weaker than
the access device} 35 -50 0 0 0.2 0.2 {}
T {pull-up, long L: low
leakage, weaker than
the access device} 195 -50 0 0 0.2 0.2 {}
T {pull-down, twice the
access width for read
stability, minimum L} 35 110 0 0 0.2 0.2 {}
T {pull-down, twice the
access width for read
stability, minimum L} 195 110 0 0 0.2 0.2 {}
T {Q is tied to VSS, so the
dummy has one state at any rail} -280 260 0 0 0.2 0.2 {}
T {access, minimum size:
leaky NMOS stays short} -300 -40 0 0 0.2 0.2 {}
T {access, minimum size:
leaky NMOS stays short} 540 -40 0 0 0.2 0.2 {}
N -280 -130 520 -130 {lab=WL}
N -160 -130 -160 30 {lab=WL}
N 520 -130 520 30 {lab=WL}
N -50 -70 410 -70 {lab=VDDA}
N -20 -70 -20 -30 {lab=VDDA}
N -20 0 -50 0 {lab=VDDA}
N -50 -70 -50 0 {lab=VDDA}
N 380 -70 380 -30 {lab=VDDA}
N 380 0 410 0 {lab=VDDA}
N 410 -70 410 0 {lab=VDDA}
N -20 30 -20 110 {lab=VSS}
N -130 70 -20 70 {lab=VSS}
N -20 50 340 50 {lab=VSS}
N 340 0 340 140 {lab=VSS}
N 380 30 380 110 {lab=QB}
N 380 70 490 70 {lab=QB}
N 20 90 380 90 {lab=QB}
N 20 0 20 140 {lab=QB}
N -280 70 -190 70 {lab=BL}
N 550 70 640 70 {lab=BLB}
N -50 210 410 210 {lab=VSS}
N -20 170 -20 210 {lab=VSS}
N -20 140 -50 140 {lab=VSS}
N -50 140 -50 210 {lab=VSS}
N 380 170 380 210 {lab=VSS}
N 380 140 410 140 {lab=VSS}
N 410 140 410 210 {lab=VSS}
N -160 70 -160 100 {lab=VSS}
N 520 70 520 100 {lab=VSS}
C {iopin.sym} -280 70 2 0 {name=p1 lab=BL}
C {iopin.sym} 640 70 0 0 {name=p2 lab=BLB}
C {ipin.sym} -280 -130 0 0 {name=p3 lab=WL}
C {iopin.sym} -50 -70 2 0 {name=p4 lab=VDDA}
C {iopin.sym} -50 210 2 0 {name=p5 lab=VSS}
C {lab_wire.sym} -80 70 0 0 {name=l1 lab=VSS}
C {lab_wire.sym} 450 70 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -160 100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MPU1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPU2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 1 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 140 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 50 3 1 {name=MPG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 50 1 0 {name=MPG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
