v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=isense}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {enable inverter} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 600 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
T {enable inverter} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=MCLAMP l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l9 lab=isense}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l11 lab=sense}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l12 lab=isense}
T {gate at 0 V in trim, so isense sits one VSG up, within 20 mV of a unit NMOS VGS at the same current at every corner. Off when en is low} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MREF l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l16 lab=vss}
T {IREF diode. L 2u for matching, and wide, so that it sits 100 to 150 mV below isense and the clamp stays saturated} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 100 0 0 {name=MCOPY l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l20 lab=vss}
T {IREF copy against isense. The pair trips where sense equals iref, so its VDS equals that of MREF} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l24 lab=vss}
T {mirror off when en is low} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MPBIAS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 220 390 0 0 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 220 360 0 0 {name=l28 lab=vdd}
T {bias diode} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 360 0 0 {name=RBIAS w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 620 390 0 0 {name=l30 lab=nres}
T {1.6 uA at tt, 0.9 to 2.7 uA over the corners} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l31 lab=nres}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l34 lab=vss}
T {cuts the bias when en is low} 1080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 360 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l38 lab=vdd}
T {holds the tails off} 1500 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 360 0 0 {name=MTAIL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 1900 390 0 0 {name=l41 lab=ptail}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l42 lab=vdd}
T {tail, equal to the bias} 1920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 360 0 0 {name=MINS l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l43 lab=ptail}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l44 lab=sense}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l45 lab=ndiode}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l46 lab=ptail}
T {sense against iref, about 0.25 V in} 2340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=MINR l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 0 {name=l47 lab=ptail}
C {devices/lab_pin.sym} 180 620 0 0 {name=l48 lab=iref}
C {devices/lab_pin.sym} 220 650 0 0 {name=l49 lab=stage1}
C {devices/lab_pin.sym} 220 620 0 0 {name=l50 lab=ptail}
T {matched to MINS} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 620 0 0 {name=MLD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 590 0 0 {name=l51 lab=ndiode}
C {devices/lab_pin.sym} 600 620 0 0 {name=l52 lab=ndiode}
C {devices/lab_pin.sym} 640 650 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 640 620 0 0 {name=l54 lab=vss}
T {mirror diode} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 620 0 0 {name=MLO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l55 lab=stage1}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l56 lab=ndiode}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l58 lab=vss}
T {mirror output} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 620 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 590 0 0 {name=l59 lab=stage2}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l60 lab=stage1}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l62 lab=vss}
T {twice MLO at twice its current, no systematic offset} 1500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 620 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1860 620 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} 1900 650 0 0 {name=l65 lab=stage2}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l66 lab=vdd}
T {load, equal to the tail} 1920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 620 0 0 {name=MOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 590 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2280 620 0 0 {name=l68 lab=stage2}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l69 lab=nor}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l70 lab=vdd}
T {NOR} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l71 lab=nor}
C {devices/lab_pin.sym} 180 880 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 220 910 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 220 880 0 0 {name=l74 lab=vdd}
T {NOR} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 880 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} 600 880 0 0 {name=l76 lab=stage2}
C {devices/lab_pin.sym} 640 910 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 640 880 0 0 {name=l78 lab=vss}
T {NOR} 660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l79 lab=out}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l82 lab=vss}
T {NOR, out low when en is low} 1080 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 880 0 0 {name=CWISENSE m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1460 850 0 0 {name=l83 lab=isense}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l84 lab=vss}
T {wire} 1500 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 880 0 0 {name=CWIREF m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l85 lab=iref}
C {devices/lab_pin.sym} 1880 910 0 0 {name=l86 lab=vss}
T {wire} 1920 920 0 0 0.2 0.2 {}
T {Trim comparator, out high when isense is above IREF} -200 -100 0 0 0.3 0.3 {}
