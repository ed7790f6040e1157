v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_latch.sch    set-reset output latch with isolation clear} -240 -240 0 0 0.4 0.4 {}
T {series pair, internal
node only} 100 -40 0 0 0.2 0.2 {}
T {series pair, internal
node only} 80 120 0 0 0.2 0.2 {}
T {stack of three: drives
the output NAND2} 610 -20 0 0 0.2 0.2 {}
T {stack of three: drives
the output NAND2} 610 80 0 0 0.2 0.2 {}
T {stack of three: drives
the output NAND2} 610 180 0 0 0.2 0.2 {}
T {minimum size} -10 430 0 0 0.2 0.2 {}
T {minimum size} 190 430 0 0 0.2 0.2 {}
T {minimum size} 460 430 0 0 0.2 0.2 {}
T {minimum size} 620 430 0 0 0.2 0.2 {}
T {minimum size} 780 430 0 0 0.2 0.2 {}
N -240 -70 530 -70 {lab=VDDP}
N 20 -70 20 -30 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 -70 50 0 {lab=VDDP}
N 20 100 -40 100 {lab=VDDP}
N 500 -70 500 -30 {lab=VDDP}
N 500 0 530 0 {lab=VDDP}
N 500 100 530 100 {lab=VDDP}
N 500 200 530 200 {lab=VDDP}
N 530 -70 530 200 {lab=VDDP}
N -240 170 -120 170 {lab=S}
N -120 0 -120 340 {lab=S}
N -120 0 -20 0 {lab=S}
N -120 340 -20 340 {lab=S}
N 20 30 20 70 {lab=QN_STACK}
N 20 130 20 310 {lab=QN}
N 220 250 220 310 {lab=QN}
N 20 250 440 250 {lab=QN}
N 440 200 440 340 {lab=QN}
N 440 200 460 200 {lab=QN}
N 440 340 460 340 {lab=QN}
N 60 100 300 100 {lab=Q_CORE}
N 300 100 300 340 {lab=Q_CORE}
N 300 340 260 340 {lab=Q_CORE}
N 300 290 500 290 {lab=Q_CORE}
N 500 230 500 310 {lab=Q_CORE}
N 500 270 920 270 {lab=Q_CORE}
N 660 270 660 310 {lab=Q_CORE}
N 820 270 820 310 {lab=Q_CORE}
N 380 0 460 0 {lab=ISO}
N 380 100 460 100 {lab=R}
N 500 30 500 70 {lab=Q_STACK1}
N 500 130 500 170 {lab=Q_STACK2}
N -240 410 850 410 {lab=VSS}
N 20 370 20 410 {lab=VSS}
N 20 340 50 340 {lab=VSS}
N 50 340 50 410 {lab=VSS}
N 220 370 220 410 {lab=VSS}
N 220 340 190 340 {lab=VSS}
N 190 340 190 410 {lab=VSS}
N 500 370 500 410 {lab=VSS}
N 500 340 530 340 {lab=VSS}
N 530 340 530 410 {lab=VSS}
N 660 370 660 410 {lab=VSS}
N 660 340 690 340 {lab=VSS}
N 690 340 690 410 {lab=VSS}
N 820 370 820 410 {lab=VSS}
N 820 340 850 340 {lab=VSS}
N 850 340 850 410 {lab=VSS}
C {ipin.sym} -240 170 0 0 {name=p1 lab=S}
C {ipin.sym} 380 100 0 0 {name=p2 lab=R}
C {ipin.sym} 380 0 0 0 {name=p3 lab=ISO}
C {opin.sym} 920 270 0 0 {name=p4 lab=Q_CORE}
C {iopin.sym} -240 -70 2 0 {name=p5 lab=VDDP}
C {iopin.sym} -240 410 2 0 {name=p6 lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 620 340 0 0 {name=l2 lab=R}
C {lab_pin.sym} 780 340 0 0 {name=l3 lab=ISO}
C {lab_wire.sym} 20 50 0 0 {name=l4 lab=QN_STACK}
C {lab_wire.sym} 80 250 0 0 {name=l5 lab=QN}
C {lab_wire.sym} 500 50 0 0 {name=l6 lab=Q_STACK1}
C {lab_wire.sym} 500 150 0 0 {name=l7 lab=Q_STACK2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 1 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 1 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 340 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
