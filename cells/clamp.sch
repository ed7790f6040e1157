v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp.sch    two-diode retention clamp of the array rail} -160 -200 0 0 0.4 0.4 {}
T {diode, 1/4 um: long L lifts the cold
rail and lowers the hot one} -250 -30 0 0 0.2 0.2 {}
T {diode, 1/4 um: long L lifts the cold
rail and lowers the hot one} -250 110 0 0 0.2 0.2 {}
N -160 -70 20 -70 {lab=VDD}
N 20 -50 20 -30 {lab=VDD}
N -20 -50 -20 0 {lab=VDD}
N -20 -50 20 -50 {lab=VDD}
N 20 90 20 110 {lab=MID}
N -20 90 -20 140 {lab=MID}
N -20 90 20 90 {lab=MID}
N 20 170 20 210 {lab=VDDA}
N -160 210 20 210 {lab=VDDA}
N 20 0 60 0 {lab=VSS}
N 20 140 60 140 {lab=VSS}
N 60 70 60 140 {lab=VSS}
N 60 70 160 70 {lab=VSS}
N 20 -70 20 -50 {lab=VDD}
N 20 30 20 90 {lab=MID}
N 60 0 60 70 {lab=VSS}
C {iopin.sym} -160 -70 2 0 {name=p1 lab=VDD}
C {iopin.sym} -160 210 2 0 {name=p2 lab=VDDA}
C {iopin.sym} 160 70 0 0 {name=p3 lab=VSS}
C {lab_wire.sym} 20 60 0 0 {name=l1 lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
