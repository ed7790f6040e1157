v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver.sch    wordline driver inverter} -160 -200 0 0 0.4 0.4 {}
T {pull-up: 16 access gates and wire,
kept small for the clamp} 90 -30 0 0 0.2 0.2 {}
T {pull-down, half width:
the fall is not critical} 90 120 0 0 0.2 0.2 {}
N -160 -70 50 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N -20 0 -20 140 {lab=IN}
N -160 70 -20 70 {lab=IN}
N 20 30 20 110 {lab=WL}
N 20 70 160 70 {lab=WL}
N 20 170 20 210 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 210 {lab=VSS}
N -160 210 50 210 {lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p1 lab=IN}
C {opin.sym} 160 70 0 0 {name=p2 lab=WL}
C {iopin.sym} -160 -70 2 0 {name=p3 lab=VDDP}
C {iopin.sym} -160 210 2 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
