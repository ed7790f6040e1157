v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_clamp.sch    wordline clamp while isolated} -160 -200 0 0 0.4 0.4 {}
T {four times the driver pull-up:
WL below 50 mV at sf} 90 -30 0 0 0.2 0.2 {}
N -160 -70 20 -70 {lab=WL}
N 20 -70 20 -30 {lab=WL}
N -160 0 -20 0 {lab=ISO}
N 20 30 20 70 {lab=VSS}
N 20 0 50 0 {lab=VSS}
N 50 0 50 70 {lab=VSS}
N -160 70 50 70 {lab=VSS}
C {iopin.sym} -160 -70 2 0 {name=p1 lab=WL}
C {ipin.sym} -160 0 0 0 {name=p2 lab=ISO}
C {iopin.sym} -160 70 2 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
