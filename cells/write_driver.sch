v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch    bitline write driver, NMOS pull-down stacks} -160 -280 0 0 0.4 0.4 {}
T {inverter for D,
one gate load} -140 -40 0 0 0.2 0.2 {}
T {inverter for D,
one gate load} -140 130 0 0 0.2 0.2 {}
T {1 um stack: cell flips
in 0.3 ns at sf} 350 10 0 0 0.2 0.2 {}
T {1 um stack: cell flips
in 0.3 ns at sf} 350 120 0 0 0.2 0.2 {}
T {1 um stack: cell flips
in 0.3 ns at sf} 670 10 0 0 0.2 0.2 {}
T {1 um stack: cell flips
in 0.3 ns at sf} 670 120 0 0 0.2 0.2 {}
N -160 -130 520 -130 {lab=WDE}
N 200 -130 200 40 {lab=WDE}
N 200 40 220 40 {lab=WDE}
N 520 -130 520 40 {lab=WDE}
N 520 40 540 40 {lab=WDE}
N -160 -70 50 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N -160 70 -20 70 {lab=D}
N -20 0 -20 140 {lab=D}
N 20 30 20 110 {lab=DB}
N 20 70 180 70 {lab=DB}
N 180 70 180 140 {lab=DB}
N 180 140 220 140 {lab=DB}
N 260 -60 260 10 {lab=BL}
N 260 70 260 110 {lab=BL_STACK}
N 580 -60 580 10 {lab=BLB}
N 580 70 580 110 {lab=BLB_STACK}
N -160 210 610 210 {lab=VSS}
N 20 170 20 210 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 210 {lab=VSS}
N 260 170 260 210 {lab=VSS}
N 260 40 290 40 {lab=VSS}
N 260 140 290 140 {lab=VSS}
N 290 40 290 210 {lab=VSS}
N 580 170 580 210 {lab=VSS}
N 580 40 610 40 {lab=VSS}
N 580 140 610 140 {lab=VSS}
N 610 40 610 210 {lab=VSS}
C {iopin.sym} 260 -60 3 0 {name=p1 lab=BL}
C {iopin.sym} 580 -60 3 0 {name=p2 lab=BLB}
C {ipin.sym} -160 70 0 0 {name=p3 lab=D}
C {ipin.sym} -160 -130 0 0 {name=p4 lab=WDE}
C {iopin.sym} -160 -70 2 0 {name=p5 lab=VDDP}
C {iopin.sym} -160 210 2 0 {name=p6 lab=VSS}
C {lab_wire.sym} 110 70 0 0 {name=l1 lab=DB}
C {lab_wire.sym} 260 90 0 0 {name=l2 lab=BL_STACK}
C {lab_wire.sym} 580 90 0 0 {name=l3 lab=BLB_STACK}
C {lab_pin.sym} 540 140 0 0 {name=l4 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=MNEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MNDAT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 0 {name=MNEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MNDAT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
