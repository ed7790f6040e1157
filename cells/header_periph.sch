v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header_periph.sch    periphery rail header with gate buffer} -160 -260 0 0 0.4 0.4 {}
T {off in sleep:
long channel, small} -60 -120 0 0 0.2 0.2 {}
T {turns the header off:
no timing need} 180 -120 0 0 0.2 0.2 {}
T {long channel, 300u: droop below
5% at ss, 170 nA off at ff} 420 -120 0 0 0.2 0.2 {}
T {small: drives
one inverter} -60 230 0 0 0.2 0.2 {}
T {off in sleep, kept small:
header on within a few ns} 180 230 0 0 0.2 0.2 {}
T {holds VDDP at VSS in sleep,
small: brief overlap current
at wake} 420 230 0 0 0.2 0.2 {}
T {decoupling, 200 um2:
carries the precharge burst} 660 230 0 0 0.2 0.2 {}
N -160 -70 530 -70 {lab=VDD}
N 20 -70 20 -30 {lab=VDD}
N 20 0 50 0 {lab=VDD}
N 50 -70 50 0 {lab=VDD}
N 260 -70 260 -30 {lab=VDD}
N 260 0 290 0 {lab=VDD}
N 290 -70 290 0 {lab=VDD}
N 500 -70 500 -30 {lab=VDD}
N 500 0 530 0 {lab=VDD}
N 530 -70 530 0 {lab=VDD}
N -160 70 -20 70 {lab=SLP}
N -20 0 -20 140 {lab=SLP}
N 20 30 20 110 {lab=SLPB}
N 20 70 220 70 {lab=SLPB}
N 220 0 220 140 {lab=SLPB}
N 260 30 260 110 {lab=GATE}
N 260 70 460 70 {lab=GATE}
N 460 0 460 140 {lab=GATE}
N 500 30 500 110 {lab=VDDP}
N 500 70 820 70 {lab=VDDP}
N 700 70 700 140 {lab=VDDP}
N -160 210 770 210 {lab=VSS}
N 20 170 20 210 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 210 {lab=VSS}
N 260 170 260 210 {lab=VSS}
N 260 140 290 140 {lab=VSS}
N 290 140 290 210 {lab=VSS}
N 500 170 500 210 {lab=VSS}
N 500 140 530 140 {lab=VSS}
N 530 140 530 210 {lab=VSS}
N 740 110 770 110 {lab=VSS}
N 740 140 770 140 {lab=VSS}
N 770 110 770 210 {lab=VSS}
N 740 170 740 210 {lab=VSS}
C {ipin.sym} -160 70 0 0 {name=p1 lab=SLP}
C {iopin.sym} -160 -70 2 0 {name=p2 lab=VDD}
C {iopin.sym} 820 70 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -160 210 2 0 {name=p4 lab=VSS}
C {lab_wire.sym} 140 70 0 0 {name=l1 lab=SLPB}
C {lab_wire.sym} 380 70 0 0 {name=l2 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MHDR l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 140 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MDIS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MDECAP l=4u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
