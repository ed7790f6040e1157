v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch    latch sense amplifier with bitline isolation} -400 -260 0 0 0.4 0.4 {}
T {small: adds little
bitline load} -260 -40 0 0 0.2 0.2 {}
T {small: adds little
bitline load} 510 -40 0 0 0.2 0.2 {}
T {L 0.35: pair
matching, 0.5 um2} 35 -50 0 0 0.2 0.2 {}
T {L 0.35: pair
matching, 0.5 um2} 215 -50 0 0 0.2 0.2 {}
T {L 0.35: offset sigma
6.7 mV, 1 um2} 35 110 0 0 0.2 0.2 {}
T {L 0.35: offset sigma
6.7 mV, 1 um2} 215 110 0 0 0.2 0.2 {}
T {wide tail: fast
regeneration at ss} 270 260 0 0 0.2 0.2 {}
T {enable inverter,
four gate loads} -200 480 0 0 0.2 0.2 {}
T {enable inverter,
four gate loads} -200 720 0 0 0.2 0.2 {}
T {series pair, 0.6 um
for a fast rise} 350 480 0 0 0.2 0.2 {}
T {series pair, 0.6 um
for a fast rise} 350 580 0 0 0.2 0.2 {}
T {series pair, 0.6 um
for a fast rise} 750 480 0 0 0.2 0.2 {}
T {series pair, 0.6 um
for a fast rise} 750 580 0 0 0.2 0.2 {}
T {holds the output
low while idle} 200 830 0 0 0.2 0.2 {}
T {minimum: drives
one latch gate} 360 830 0 0 0.2 0.2 {}
T {holds the output
low while idle} 600 830 0 0 0.2 0.2 {}
T {minimum: drives
one latch gate} 760 830 0 0 0.2 0.2 {}
N -400 -130 480 -130 {lab=SAE}
N -120 -130 -120 30 {lab=SAE}
N 480 -130 480 30 {lab=SAE}
N -320 -130 -320 620 {lab=SAE}
N -320 280 140 280 {lab=SAE}
N -320 620 -20 620 {lab=SAE}
N -220 70 -150 70 {lab=BL}
N 510 70 580 70 {lab=BLB}
N -120 70 -120 100 {lab=VDDP}
N 480 70 480 100 {lab=VDDP}
N -50 -70 410 -70 {lab=VDDP}
N -20 -70 -20 -30 {lab=VDDP}
N -20 0 -50 0 {lab=VDDP}
N -50 -70 -50 0 {lab=VDDP}
N 380 -70 380 -30 {lab=VDDP}
N 380 0 410 0 {lab=VDDP}
N 410 -70 410 0 {lab=VDDP}
N -20 30 -20 110 {lab=SN}
N -90 70 -20 70 {lab=SN}
N -20 50 340 50 {lab=SN}
N 340 0 340 140 {lab=SN}
N 380 30 380 110 {lab=SNB}
N 380 70 450 70 {lab=SNB}
N 20 90 380 90 {lab=SNB}
N 20 0 20 140 {lab=SNB}
N -20 170 -20 210 {lab=TAIL}
N 380 170 380 210 {lab=TAIL}
N -20 210 380 210 {lab=TAIL}
N 180 210 180 250 {lab=TAIL}
N -20 140 -90 140 {lab=VSS}
N 380 140 450 140 {lab=VSS}
N 180 310 180 350 {lab=VSS}
N 180 280 210 280 {lab=VSS}
N 210 280 210 350 {lab=VSS}
N 180 350 210 350 {lab=VSS}
N -50 430 690 430 {lab=VDDP}
N 20 430 20 470 {lab=VDDP}
N 20 500 50 500 {lab=VDDP}
N 50 430 50 500 {lab=VDDP}
N 260 430 260 470 {lab=VDDP}
N 260 500 290 500 {lab=VDDP}
N 260 600 290 600 {lab=VDDP}
N 290 430 290 600 {lab=VDDP}
N 660 430 660 470 {lab=VDDP}
N 660 500 690 500 {lab=VDDP}
N 660 600 690 600 {lab=VDDP}
N 690 430 690 600 {lab=VDDP}
N -20 500 -20 740 {lab=SAE}
N 20 530 20 710 {lab=SAEB}
N 20 620 180 620 {lab=SAEB}
N 180 500 180 740 {lab=SAEB}
N 180 500 220 500 {lab=SAEB}
N 180 740 220 740 {lab=SAEB}
N 560 620 580 620 {lab=SAEB}
N 580 500 580 740 {lab=SAEB}
N 580 500 620 500 {lab=SAEB}
N 580 740 620 740 {lab=SAEB}
N 260 530 260 570 {lab=RESET_STACK}
N 260 630 260 710 {lab=R}
N 260 670 500 670 {lab=R}
N 420 670 420 710 {lab=R}
N 660 530 660 570 {lab=SET_STACK}
N 660 630 660 710 {lab=S}
N 660 670 900 670 {lab=S}
N 820 670 820 710 {lab=S}
N -400 810 850 810 {lab=VSS}
N 20 770 20 810 {lab=VSS}
N 20 740 50 740 {lab=VSS}
N 50 740 50 810 {lab=VSS}
N 260 770 260 810 {lab=VSS}
N 260 740 290 740 {lab=VSS}
N 290 740 290 810 {lab=VSS}
N 420 770 420 810 {lab=VSS}
N 420 740 450 740 {lab=VSS}
N 450 740 450 810 {lab=VSS}
N 660 770 660 810 {lab=VSS}
N 660 740 690 740 {lab=VSS}
N 690 740 690 810 {lab=VSS}
N 820 770 820 810 {lab=VSS}
N 820 740 850 740 {lab=VSS}
N 850 740 850 810 {lab=VSS}
C {iopin.sym} -220 70 2 0 {name=p1 lab=BL}
C {iopin.sym} 580 70 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=SAE}
C {opin.sym} 900 670 0 0 {name=p4 lab=S}
C {opin.sym} 500 670 0 0 {name=p5 lab=R}
C {iopin.sym} 410 -70 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 810 2 0 {name=p7 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 480 100 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} -90 140 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 450 140 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 180 350 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -50 430 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} 220 600 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 380 740 0 0 {name=l8 lab=SN}
C {lab_pin.sym} 620 600 0 0 {name=l9 lab=SNB}
C {lab_pin.sym} 780 740 0 0 {name=l10 lab=SNB}
C {lab_pin.sym} 560 620 0 0 {name=l11 lab=SAEB}
C {lab_wire.sym} -50 70 0 0 {name=l12 lab=SN}
C {lab_wire.sym} 420 70 0 0 {name=l13 lab=SNB}
C {lab_wire.sym} 100 210 0 0 {name=l14 lab=TAIL}
C {lab_wire.sym} 100 620 0 0 {name=l15 lab=SAEB}
C {lab_wire.sym} 260 550 0 0 {name=l16 lab=RESET_STACK}
C {lab_wire.sym} 660 550 0 0 {name=l17 lab=SET_STACK}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 50 3 1 {name=MISO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 50 1 0 {name=MISO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MPL1 l=0.35u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPL2 l=0.35u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 1 {name=MNL1 l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 140 0 0 {name=MNL2 l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=MNTAIL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPSAE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNSAE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 740 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 500 0 0 {name=MPR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 740 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
