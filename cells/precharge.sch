v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch    bitline precharge and equaliser} -160 -200 0 0 0.4 0.4 {}
T {1 um: full bitline back
in 0.9 ns at ss} -170 -30 0 0 0.2 0.2 {}
T {1 um: full bitline back
in 0.9 ns at ss} 330 -30 0 0 0.2 0.2 {}
T {half width: only
shares charge} 150 180 0 0 0.2 0.2 {}
N -160 -70 260 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N 260 -70 260 -30 {lab=VDDP}
N 260 0 230 0 {lab=VDDP}
N 230 -70 230 100 {lab=VDDP}
N 140 100 230 100 {lab=VDDP}
N 20 30 20 180 {lab=BL}
N 20 50 140 50 {lab=BL}
N 140 50 140 70 {lab=BL}
N 260 30 260 180 {lab=BLB}
N 140 130 140 150 {lab=BLB}
N 140 150 260 150 {lab=BLB}
N -160 280 300 280 {lab=PRE_N}
N -20 0 -20 280 {lab=PRE_N}
N 300 0 300 280 {lab=PRE_N}
N 100 100 100 280 {lab=PRE_N}
C {iopin.sym} 20 180 1 0 {name=p1 lab=BL}
C {iopin.sym} 260 180 1 0 {name=p2 lab=BLB}
C {ipin.sym} -160 280 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -160 -70 2 0 {name=p4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 1 {name=MPRE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 0 {name=MEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
