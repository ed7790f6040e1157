v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_flop.sch    static positive-edge register} -200 -260 0 0 0.4 0.4 {}
T {input inverter: D meets
gates only, no junction
into a dead VDDP} -100 -140 0 0 0.2 0.2 {}
T {input inverter: D meets
gates only, no junction
into a dead VDDP} -100 240 0 0 0.2 0.2 {}
T {master input gate:
open while CLK low} 130 -120 0 0 0.2 0.2 {}
T {master input gate:
open while CLK low} 130 240 0 0 0.2 0.2 {}
T {master forward: drives
the slave gate} 340 -120 0 0 0.2 0.2 {}
T {master forward: drives
the slave gate} 340 240 0 0 0.2 0.2 {}
T {slave input gate:
open while CLK high} 550 -120 0 0 0.2 0.2 {}
T {slave input gate:
open while CLK high} 550 240 0 0 0.2 0.2 {}
T {slave forward: keeper
and output stage} 760 -120 0 0 0.2 0.2 {}
T {slave forward: keeper
and output stage} 760 240 0 0 0.2 0.2 {}
T {output: two gates and
a predecode wire} 960 -120 0 0 0.2 0.2 {}
T {output: two gates and
a predecode wire} 960 240 0 0 0.2 0.2 {}
T {local clock:
drives four gates} -190 320 0 0 0.2 0.2 {}
T {local clock:
drives four gates} -190 670 0 0 0.2 0.2 {}
T {local clock:
drives four gates} 30 320 0 0 0.2 0.2 {}
T {local clock:
drives four gates} 30 670 0 0 0.2 0.2 {}
T {keeper gate, minimum:
closed while CLK low} 280 320 0 0 0.2 0.2 {}
T {keeper gate, minimum:
closed while CLK low} 280 670 0 0 0.2 0.2 {}
T {keeper, minimum: gated
off, never fights} 440 320 0 0 0.2 0.2 {}
T {keeper, minimum: gated
off, never fights} 440 670 0 0 0.2 0.2 {}
T {keeper gate, minimum:
closed while CLK high} 700 320 0 0 0.2 0.2 {}
T {keeper gate, minimum:
closed while CLK high} 700 670 0 0 0.2 0.2 {}
T {keeper, minimum: gated
off, never fights} 860 320 0 0 0.2 0.2 {}
T {keeper, minimum: gated
off, never fights} 860 670 0 0 0.2 0.2 {}
N 20 -30 20 -50 {lab=VDDP}
N 20 0 50 0 {lab=VDDP}
N 50 0 50 -50 {lab=VDDP}
N 20 170 20 190 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 190 {lab=VSS}
N -160 -50 50 -50 {lab=VDDP}
N -160 190 50 190 {lab=VSS}
N -160 70 -20 70 {lab=D}
N -20 0 -20 140 {lab=D}
N 20 30 20 110 {lab=DB}
N 20 70 120 70 {lab=DB}
N 150 -10 120 -10 {lab=DB}
N 120 -10 120 150 {lab=DB}
N 120 150 150 150 {lab=DB}
N 210 -10 240 -10 {lab=MASTER}
N 240 -10 240 150 {lab=MASTER}
N 240 150 210 150 {lab=MASTER}
N 180 -10 180 20 {lab=VDDP}
N 180 150 180 120 {lab=VSS}
N 180 -50 180 -70 {lab=CLKP}
N 180 190 180 210 {lab=CLKB}
N 240 70 380 70 {lab=MASTER}
N 420 -30 420 -50 {lab=VDDP}
N 420 0 450 0 {lab=VDDP}
N 450 0 450 -50 {lab=VDDP}
N 420 170 420 190 {lab=VSS}
N 420 140 450 140 {lab=VSS}
N 450 140 450 190 {lab=VSS}
N 420 -50 450 -50 {lab=VDDP}
N 420 190 450 190 {lab=VSS}
N 380 0 380 140 {lab=MASTER}
N 420 30 420 110 {lab=MASTERB}
N 420 70 540 70 {lab=MASTERB}
N 570 -10 540 -10 {lab=MASTERB}
N 540 -10 540 150 {lab=MASTERB}
N 540 150 570 150 {lab=MASTERB}
N 630 -10 660 -10 {lab=SLAVE}
N 660 -10 660 150 {lab=SLAVE}
N 660 150 630 150 {lab=SLAVE}
N 600 -10 600 20 {lab=VDDP}
N 600 150 600 120 {lab=VSS}
N 600 -50 600 -70 {lab=CLKB}
N 600 190 600 210 {lab=CLKP}
N 660 70 800 70 {lab=SLAVE}
N 840 -30 840 -50 {lab=VDDP}
N 840 0 870 0 {lab=VDDP}
N 870 0 870 -50 {lab=VDDP}
N 840 170 840 190 {lab=VSS}
N 840 140 870 140 {lab=VSS}
N 870 140 870 190 {lab=VSS}
N 840 -50 870 -50 {lab=VDDP}
N 840 190 870 190 {lab=VSS}
N 800 0 800 140 {lab=SLAVE}
N 840 30 840 110 {lab=SLAVEB}
N 840 70 980 70 {lab=SLAVEB}
N 1020 -30 1020 -50 {lab=VDDP}
N 1020 0 1050 0 {lab=VDDP}
N 1050 0 1050 -50 {lab=VDDP}
N 1020 170 1020 190 {lab=VSS}
N 1020 140 1050 140 {lab=VSS}
N 1050 140 1050 190 {lab=VSS}
N 1020 -50 1050 -50 {lab=VDDP}
N 1020 190 1050 190 {lab=VSS}
N 980 0 980 140 {lab=SLAVEB}
N 1020 30 1020 110 {lab=Q}
N 1020 70 1120 70 {lab=Q}
N -60 410 -60 390 {lab=VDDP}
N -60 440 -30 440 {lab=VDDP}
N -30 440 -30 390 {lab=VDDP}
N -60 610 -60 630 {lab=VSS}
N -60 580 -30 580 {lab=VSS}
N -30 580 -30 630 {lab=VSS}
N -60 390 -30 390 {lab=VDDP}
N -60 630 -30 630 {lab=VSS}
N -200 510 -100 510 {lab=CLK}
N -100 440 -100 580 {lab=CLK}
N -60 470 -60 550 {lab=CLKB}
N -60 510 40 510 {lab=CLKB}
N 80 410 80 390 {lab=VDDP}
N 80 440 110 440 {lab=VDDP}
N 110 440 110 390 {lab=VDDP}
N 80 610 80 630 {lab=VSS}
N 80 580 110 580 {lab=VSS}
N 110 580 110 630 {lab=VSS}
N 80 390 110 390 {lab=VDDP}
N 80 630 110 630 {lab=VSS}
N 40 440 40 580 {lab=CLKB}
N 80 470 80 550 {lab=CLKP}
N 80 510 180 510 {lab=CLKP}
N 280 70 280 430 {lab=MASTER}
N 310 430 280 430 {lab=MASTER}
N 280 430 280 590 {lab=MASTER}
N 280 590 310 590 {lab=MASTER}
N 370 430 400 430 {lab=MASTERF}
N 400 430 400 590 {lab=MASTERF}
N 400 590 370 590 {lab=MASTERF}
N 340 430 340 460 {lab=VDDP}
N 340 590 340 560 {lab=VSS}
N 340 390 340 370 {lab=CLKB}
N 340 630 340 650 {lab=CLKP}
N 480 410 480 390 {lab=VDDP}
N 480 440 450 440 {lab=VDDP}
N 450 440 450 390 {lab=VDDP}
N 480 610 480 630 {lab=VSS}
N 480 580 450 580 {lab=VSS}
N 450 580 450 630 {lab=VSS}
N 480 390 450 390 {lab=VDDP}
N 480 630 450 630 {lab=VSS}
N 520 70 520 440 {lab=MASTERB}
N 520 440 520 580 {lab=MASTERB}
N 480 470 480 550 {lab=MASTERF}
N 480 510 400 510 {lab=MASTERF}
N 700 70 700 430 {lab=SLAVE}
N 730 430 700 430 {lab=SLAVE}
N 700 430 700 590 {lab=SLAVE}
N 700 590 730 590 {lab=SLAVE}
N 790 430 820 430 {lab=SLAVEF}
N 820 430 820 590 {lab=SLAVEF}
N 820 590 790 590 {lab=SLAVEF}
N 760 430 760 460 {lab=VDDP}
N 760 590 760 560 {lab=VSS}
N 760 390 760 370 {lab=CLKP}
N 760 630 760 650 {lab=CLKB}
N 900 410 900 390 {lab=VDDP}
N 900 440 870 440 {lab=VDDP}
N 870 440 870 390 {lab=VDDP}
N 900 610 900 630 {lab=VSS}
N 900 580 870 580 {lab=VSS}
N 870 580 870 630 {lab=VSS}
N 900 390 870 390 {lab=VDDP}
N 900 630 870 630 {lab=VSS}
N 940 70 940 440 {lab=SLAVEB}
N 940 440 940 580 {lab=SLAVEB}
N 900 470 900 550 {lab=SLAVEF}
N 900 510 820 510 {lab=SLAVEF}
C {ipin.sym} -160 70 0 0 {name=p1 lab=D}
C {ipin.sym} -200 510 0 0 {name=p2 lab=CLK}
C {opin.sym} 1120 70 0 0 {name=p3 lab=Q}
C {iopin.sym} -160 -50 2 0 {name=p4 lab=VDDP}
C {iopin.sym} -160 190 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 440 0 0 {name=MPC1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 580 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 70 70 0 0 {name=l1 lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 440 0 0 {name=MPC2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 580 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 20 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 180 120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 -70 0 0 {name=l4 lab=CLKP}
C {lab_pin.sym} 180 210 0 0 {name=l5 lab=CLKB}
C {lab_wire.sym} 330 70 0 0 {name=l6 lab=MASTER}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNI l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -50 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 450 190 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 470 70 0 0 {name=l9 lab=MASTERB}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 170 3 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -30 3 1 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 600 120 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 600 -70 0 0 {name=l12 lab=CLKB}
C {lab_pin.sym} 600 210 0 0 {name=l13 lab=CLKP}
C {lab_wire.sym} 750 70 0 0 {name=l14 lab=SLAVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPM1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MNM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -50 0 1 {name=l15 lab=VDDP}
C {lab_pin.sym} 870 190 0 1 {name=l16 lab=VSS}
C {lab_wire.sym} 890 70 0 0 {name=l17 lab=SLAVEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 1 {name=MPM2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 1 {name=MNM2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -50 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 1050 190 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 610 1 1 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 410 1 0 {name=MPT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 390 0 1 {name=l20 lab=VDDP}
C {lab_pin.sym} -30 630 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} -10 510 0 0 {name=l22 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 170 3 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -30 3 1 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 110 390 0 1 {name=l23 lab=VDDP}
C {lab_pin.sym} 110 630 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 180 510 0 1 {name=l25 lab=CLKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MPS1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 140 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 460 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 340 560 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 370 0 0 {name=l28 lab=CLKB}
C {lab_pin.sym} 340 650 0 0 {name=l29 lab=CLKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 440 0 1 {name=MPS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 580 0 1 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 450 390 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 450 630 0 0 {name=l31 lab=VSS}
C {lab_wire.sym} 440 510 0 0 {name=l32 lab=MASTERF}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 610 1 1 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 410 1 0 {name=MPT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 460 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 760 560 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 760 370 0 0 {name=l35 lab=CLKP}
C {lab_pin.sym} 760 650 0 0 {name=l36 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPQ l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 390 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 870 630 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} 860 510 0 0 {name=l39 lab=SLAVEF}
