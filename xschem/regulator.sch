v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=b1}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=b2}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=b3}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=b4}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=vout}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {enable inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 600 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
T {enable inverter} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 100 0 0 {name=RBIAS w=0.5e-6 l=145e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l10 lab=nres}
T {1.9 uA at tt, 1.2 to 3.1 uA over the corners} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l11 lab=nres}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 lab=vss}
T {cuts the bias current when en is low} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 100 0 0 {name=MBIAS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l18 lab=vss}
T {bias diode} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l20 lab=enb}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l22 lab=vss}
T {holds the tail off} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MTAIL l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 180 360 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 220 390 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 360 0 0 {name=l26 lab=vss}
T {tail, twice the bias, 3.9 uA at tt} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=MINFB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 330 0 0 {name=l27 lab=diode}
C {devices/lab_pin.sym} 600 360 0 0 {name=l28 lab=fb}
C {devices/lab_pin.sym} 640 390 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 640 360 0 0 {name=l30 lab=vss}
T {fb on the diode side, weak inversion at 0.6 V, L 1u against DIBL} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MINREF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l32 lab=vref}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l34 lab=vss}
T {vref input, matched to MINFB} 1080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 360 0 0 {name=MLOADD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l35 lab=diode}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l36 lab=diode}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l38 lab=vdd}
T {mirror diode, L 2u for a small systematic offset} 1500 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 360 0 0 {name=MLOADO l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 390 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l40 lab=diode}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l42 lab=vdd}
T {mirror output, drives the pass gate} 1920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 360 0 0 {name=MPASS l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l43 lab=vout}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l44 lab=gate}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l46 lab=vdd}
T {330 uA at 92 mV dropout at ss 0 C, gate still 0.44 V above vss} 2340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l47 lab=gate}
C {devices/lab_pin.sym} 180 620 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 220 590 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 620 0 0 {name=l50 lab=vdd}
T {pass off when en is low} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 620 0 0 {name=CC model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 590 0 0 {name=l51 lab=vout}
C {devices/lab_pin.sym} 620 650 0 0 {name=l52 lab=gate}
T {1.1 pF Miller cap, crossover 1.3 MHz at ss 0 C code 31} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 620 0 0 {name=COUT model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 590 0 0 {name=l53 lab=vout}
C {devices/lab_pin.sym} 1040 650 0 0 {name=l54 lab=vss}
T {9.6 pF, rail bypass at RF and the output pole} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 620 0 0 {name=RSEG16 w=0.5e-6 l=157.266e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l55 lab=sense}
C {devices/lab_pin.sym} 1460 650 0 0 {name=l56 lab=s16}
T {16 x 5 kohm, length net of the 140 ohm heads} 1500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 620 0 0 {name=MSW16 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 650 0 0 {name=l57 lab=s16}
C {devices/lab_pin.sym} 1860 620 0 0 {name=l58 lab=b4}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l59 lab=sense}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l60 lab=sense}
T {shorts the segment when b4 is low, 0.4 kohm at 0.6 V source, ss 0 C} 1920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 620 0 0 {name=RSEG8 w=0.5e-6 l=78.495e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 590 0 0 {name=l61 lab=s16}
C {devices/lab_pin.sym} 2300 650 0 0 {name=l62 lab=s8}
T {8 x 5 kohm, length net of the 140 ohm heads} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MSW8 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 910 0 0 {name=l63 lab=s8}
C {devices/lab_pin.sym} 180 880 0 0 {name=l64 lab=b3}
C {devices/lab_pin.sym} 220 850 0 0 {name=l65 lab=s16}
C {devices/lab_pin.sym} 220 880 0 0 {name=l66 lab=s16}
T {shorts the segment when b3 is low, 0.4 kohm at 0.6 V source, ss 0 C} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 880 0 0 {name=RSEG4 w=0.5e-6 l=39.109e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 850 0 0 {name=l67 lab=s8}
C {devices/lab_pin.sym} 620 910 0 0 {name=l68 lab=s4}
T {4 x 5 kohm, length net of the 140 ohm heads} 660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MSW4 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l69 lab=s4}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l70 lab=b2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l71 lab=s8}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l72 lab=s8}
T {shorts the segment when b2 is low, 0.4 kohm at 0.6 V source, ss 0 C} 1080 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 880 0 0 {name=RSEG2 w=0.5e-6 l=19.417e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 850 0 0 {name=l73 lab=s4}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l74 lab=s2}
T {2 x 5 kohm, length net of the 140 ohm heads} 1500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 880 0 0 {name=MSW2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l75 lab=s2}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l76 lab=b1}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l77 lab=s4}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l78 lab=s4}
T {shorts the segment when b1 is low, 0.4 kohm at 0.6 V source, ss 0 C} 1920 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 880 0 0 {name=RSEG1 w=0.5e-6 l=9.570e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 850 0 0 {name=l79 lab=s2}
C {devices/lab_pin.sym} 2300 910 0 0 {name=l80 lab=s1}
T {1 x 5 kohm, length net of the 140 ohm heads} 2340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=MSW1 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l81 lab=s1}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l82 lab=b0}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l83 lab=s2}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l84 lab=s2}
T {shorts the segment when b0 is low, 0.4 kohm at 0.6 V source, ss 0 C} 240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1140 0 0 {name=RFIX w=0.5e-6 l=172.036e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l86 lab=fb}
T {17.5 units, code 0 gives 0.740 V} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1140 0 0 {name=CFF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1110 0 0 {name=l87 lab=sense}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l88 lab=fb}
T {0.49 pF lead across the top leg. Without it the string and switch capacitance leave 44 deg at ff code 31} 1080 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1140 0 0 {name=RBOT w=0.5e-6 l=738.204e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 1110 0 0 {name=l89 lab=fb}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l90 lab=vss}
T {75 units, string 1.6 uA} 1500 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1140 0 0 {name=CWGATE m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1880 1110 0 0 {name=l91 lab=gate}
C {devices/lab_pin.sym} 1880 1170 0 0 {name=l92 lab=vss}
T {wire} 1920 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1140 0 0 {name=CWFB m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1110 0 0 {name=l93 lab=fb}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l94 lab=vss}
T {wire} 2340 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1400 0 0 {name=CWOUT m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l95 lab=vout}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l96 lab=vss}
T {wire} 240 1440 0 0 0.2 0.2 {}
T {LNA supply regulator, VLNA = VREF (1 + Rtop/Rbot)} -200 -100 0 0 0.3 0.3 {}
