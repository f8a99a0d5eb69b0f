v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vbp}
T {Self-biased inverter LNA, 8 units} -600 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 lab=vss}
T {96 fF shunt, with C2 the divider that sets the real part for Lg} -380 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 150 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 120 0 0 {name=l3 lab=rfin}
C {devices/lab_pin.sym} -400 180 0 0 {name=l4 lab=ngate}
T {1.35 pF DC block, large against the gates} -380 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 270 0 0 {name=l5 lab=ngate}
C {devices/lab_pin.sym} -400 330 0 0 {name=l6 lab=pgate}
T {1.35 pF split, 7x the PMOS gates so both see the RF} -380 290 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -400 450 0 0 {name=R1a w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 420 0 0 {name=l_r10 lab=out}
C {devices/lab_pin.sym} -400 480 0 0 {name=l_r11 lab=rf1}
C {sg13g2_pr/rsil.sym} -340 450 0 0 {name=R1b w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 420 0 0 {name=l_r12 lab=rf1}
C {devices/lab_pin.sym} -340 480 0 0 {name=l_r13 lab=rf2}
C {sg13g2_pr/rsil.sym} -280 450 0 0 {name=R1c w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -280 420 0 0 {name=l_r14 lab=rf2}
C {devices/lab_pin.sym} -280 480 0 0 {name=l_r15 lab=rf3}
C {sg13g2_pr/rsil.sym} -220 450 0 0 {name=R1d w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -220 420 0 0 {name=l_r16 lab=rf3}
C {devices/lab_pin.sym} -220 480 0 0 {name=l_r17 lab=rf4}
C {sg13g2_pr/rsil.sym} -160 450 0 0 {name=R1e w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -160 420 0 0 {name=l_r18 lab=rf4}
C {devices/lab_pin.sym} -160 480 0 0 {name=l_r19 lab=rf5}
C {sg13g2_pr/rsil.sym} -100 450 0 0 {name=R1f w=0.5e-6 l=49.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 420 0 0 {name=l_r110 lab=rf5}
C {devices/lab_pin.sym} -100 480 0 0 {name=l_r111 lab=ngate}
T {Rf 4.1 kohm, highest that keeps mu above 1 (8 kohm gave 0.93). Six straight 49 um segments, because the rsil cell draws no bends; 49 um keeps the bent resistor's 4.14 kohm} -400 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=R2 w=0.5e-6 l=49.6e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -400 630 0 0 {name=l10 lab=pgate}
T {51 kohm, PMOS gates on vbp, far above the gate reactance; two segments, long side on vbp} -380 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M9 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l12 lab=out}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M1 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l16 lab=ngate}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M10 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 270 -170 0 0 {name=l20 lab=out}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -50 0 0 {name=M2 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -80 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l24 lab=ngate}
C {devices/lab_pin.sym} 270 -20 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 270 -50 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M11 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l28 lab=out}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l29 lab=pgate}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M3 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l32 lab=ngate}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=M12 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l37 lab=pgate}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -50 0 0 {name=M4 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -80 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l40 lab=ngate}
C {devices/lab_pin.sym} 570 -20 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 570 -50 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M13 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l45 lab=pgate}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=M5 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l48 lab=ngate}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -200 0 0 {name=M14 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 870 -170 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l53 lab=pgate}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -50 0 0 {name=M6 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -80 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 830 -50 0 0 {name=l56 lab=ngate}
C {devices/lab_pin.sym} 870 -20 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 870 -50 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M15 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l61 lab=pgate}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M7 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l64 lab=ngate}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=M16 l=0.25u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -230 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1170 -170 0 0 {name=l68 lab=out}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l69 lab=pgate}
C {devices/lab_pin.sym} 1170 -200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -50 0 0 {name=M8 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -80 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l72 lab=ngate}
C {devices/lab_pin.sym} 1170 -20 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1170 -50 0 0 {name=l74 lab=vss}
T {8 units of NMOS 4.8u ng=2 and PMOS 9.6u ng=4 at L 0.25u, 150 uA at the trimmed VLNA} 80 -300 0 0 0.25 0.25 {}
