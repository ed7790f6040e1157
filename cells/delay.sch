v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay.sch    slow-rise fast-fall delay stage} -160 -260 0 0 0.4 0.4 {}
T {strong: fast reset
on the falling edge} -60 -120 0 0 0.2 0.2 {}
T {long channel: sets
the rising delay} 180 -120 0 0 0.2 0.2 {}
T {long channel: sets
the rising delay} -60 230 0 0 0.2 0.2 {}
T {strong: fast reset
on the falling edge} 180 230 0 0 0.2 0.2 {}
N -160 -70 290 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N 260 -70 260 -30 {lab=VDDP}
N 260 0 290 0 {lab=VDDP}
N 290 -70 290 0 {lab=VDDP}
N -20 0 -20 140 {lab=IN}
N -160 70 -20 70 {lab=IN}
N 20 30 20 110 {lab=MID}
N 20 70 220 70 {lab=MID}
N 220 0 220 140 {lab=MID}
N 260 30 260 110 {lab=OUT}
N 260 70 400 70 {lab=OUT}
N -160 210 290 210 {lab=VSS}
N 20 170 20 210 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 210 {lab=VSS}
N 260 170 260 210 {lab=VSS}
N 260 140 290 140 {lab=VSS}
N 290 140 290 210 {lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p1 lab=IN}
C {opin.sym} 400 70 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -70 2 0 {name=p3 lab=VDDP}
C {iopin.sym} -160 210 2 0 {name=p4 lab=VSS}
C {lab_wire.sym} 140 70 0 0 {name=l1 lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
