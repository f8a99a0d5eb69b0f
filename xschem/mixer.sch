v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -500 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -700 -470 0 0 {name=p2 lab=lop}
C {devices/iopin.sym} -700 -440 0 0 {name=p3 lab=lon}
C {devices/iopin.sym} -700 -410 0 0 {name=p4 lab=ifp}
C {devices/iopin.sym} -700 -380 0 0 {name=p5 lab=ifn}
C {devices/iopin.sym} -700 -350 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -320 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -700 -290 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} -700 -260 0 0 {name=p9 lab=vblo}
C {devices/iopin.sym} -700 -230 0 0 {name=p10 lab=vtop}
T {Single-balanced current-bleeding mixer} -700 -600 0 0 0.4 0.4 {}
T {Transconductor: 8 unit NMOS, own instances, 150 uA with the pair at its LO-on share} -100 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=MN1 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l1 lab=cs}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 -200 0 0 {name=MN2 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 50 -230 0 0 {name=l5 lab=cs}
C {devices/lab_pin.sym} 10 -200 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 50 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 50 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MN3 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l9 lab=cs}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l10 lab=gn}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 290 -200 0 0 {name=MN4 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 310 -230 0 0 {name=l13 lab=cs}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 310 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 310 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=MN5 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 lab=cs}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=MN6 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -230 0 0 {name=l21 lab=cs}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=MN7 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l25 lab=cs}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l26 lab=gn}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 -200 0 0 {name=MN8 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 830 -230 0 0 {name=l29 lab=cs}
C {devices/lab_pin.sym} 790 -200 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 830 -170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} -400 -200 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rsil body=vss spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l33 lab=cs}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l34 lab=gn}
T {Rf 10 kohm, 9 bends: NMOS gate DC from cs, light RF load on cs} -380 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -50 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l35 lab=rf}
C {devices/lab_pin.sym} -400 -20 0 0 {name=l36 lab=gn}
T {600 fF, large against the gate capacitance: most of the rf swing reaches the gate} -380 -60 0 0 0.25 0.25 {}
T {Bleeder: 5 unit PMOS on vbp, own instances, 5 x 18.75 uA mirrored from the replica} -100 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=MB1 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l38 lab=gp}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l39 lab=cs}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 -500 0 0 {name=MB2 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 50 -530 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 10 -500 0 0 {name=l42 lab=gp}
C {devices/lab_pin.sym} 50 -470 0 0 {name=l43 lab=cs}
C {devices/lab_pin.sym} 50 -500 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=MB3 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -530 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l46 lab=gp}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l47 lab=cs}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 -500 0 0 {name=MB4 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 310 -530 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 270 -500 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 310 -470 0 0 {name=l51 lab=cs}
C {devices/lab_pin.sym} 310 -500 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -500 0 0 {name=MB5 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -530 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l54 lab=gp}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l55 lab=cs}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/rhigh.sym} -400 -500 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -530 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l58 lab=gp}
T {45 kohm: isolates vbp from the RF on gp} -380 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -380 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l59 lab=rf}
C {devices/lab_pin.sym} -400 -350 0 0 {name=l60 lab=gp}
T {600 fF: the bleeder adds its gm to the RF current} -380 -390 0 0 0.25 0.25 {}
T {Switching pair: 22u/0.25u ng=8, below threshold at DC, on at the LO crests} 700 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=sp l=0.25u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l61 lab=ifp}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l62 lab=lop}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l63 lab=cs}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=sn l=0.25u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l65 lab=ifn}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l66 lab=lon}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l67 lab=cs}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l68 lab=vss}
T {Loads 6.4 kohm: about 5 kohm of IF impedance with 2 pF at 10 MHz} 700 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 -720 0 0 {name=R3 w=1e-6 l=24.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -750 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 700 -690 0 0 {name=l70 lab=ifp}
C {sg13g2_pr/rppd.sym} 900 -720 0 0 {name=R4 w=1e-6 l=24.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -750 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 900 -690 0 0 {name=l72 lab=ifn}
T {LO bias from vblo, 89 kohm: a light load on the LO, and a bench can force the pins} 1100 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1100 -200 0 0 {name=R5 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l73 lab=vblo}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l74 lab=lop}
C {sg13g2_pr/rhigh.sym} 1300 -200 0 0 {name=R6 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l75 lab=vblo}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l76 lab=lon}
T {wire} 700 -30 0 0 0.25 0.25 {}
C {devices/capa.sym} 700 50 0 0 {name=C3 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 700 20 0 0 {name=l77 lab=cs}
C {devices/lab_pin.sym} 700 80 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 800 50 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 20 0 0 {name=l79 lab=gn}
C {devices/lab_pin.sym} 800 80 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 900 50 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 20 0 0 {name=l81 lab=gp}
C {devices/lab_pin.sym} 900 80 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1000 50 0 0 {name=C6 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l83 lab=ifp}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1100 50 0 0 {name=C7 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l85 lab=ifn}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1200 50 0 0 {name=C8 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l87 lab=lop}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1300 50 0 0 {name=C9 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l89 lab=lon}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 1400 50 0 0 {name=C10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l91 lab=rf}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l92 lab=vss}
