v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=isense}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=well}
T {One-eighth-scale replica and isense copies} -600 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M2 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1 l=0.25u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l8 lab=vss}
T {One LNA unit, diode-connected, trip point on vbp. The NMOS is 15 % wider than the LNA's, which moves the 27 C crossing about 1.2 steps lower (28.9 at ss_cold, 2.2 at ff_hot) to leave mismatch room at both ends of the range} 80 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 lab=isense}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=M4 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l14 lab=isense}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l16 lab=well}
T {2 unit PMOS copies for isense, own instances, 2 x 18.75 uA. The comparator's clamp holds their drain at the LNA output's DC} 380 -300 0 0 0.25 0.25 {}
