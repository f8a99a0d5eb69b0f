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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MSD1 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l9 lab=isense}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l10 lab=isense}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l11 lab=nsense}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l12 lab=vss}
T {unit NMOS, holds isense at the replica trip point} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MSD2 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l13 lab=isense}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l14 lab=isense}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l15 lab=nsense}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l16 lab=vss}
T {second unit, two carry 2 x 18.75 uA} 1500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 100 0 0 {name=MSSW l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l17 lab=nsense}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l20 lab=vss}
T {off with en low, a few mV when on} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MCP1 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l22 lab=isense}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l23 lab=ncopy}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l24 lab=vss}
T {copy of MSD1, same VDS at the trip} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MCP2 l=0.25u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=iref}
C {devices/lab_pin.sym} 180 360 0 0 {name=l26 lab=isense}
C {devices/lab_pin.sym} 220 390 0 0 {name=l27 lab=ncopy}
C {devices/lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
T {copy of MSD2} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=MCSW l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 330 0 0 {name=l29 lab=ncopy}
C {devices/lab_pin.sym} 600 360 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 640 390 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 640 360 0 0 {name=l32 lab=vss}
T {matches MSSW} 660 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MCLAMP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l34 lab=isense}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l35 lab=iref}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l36 lab=vdd}
T {limits iref to about isense + 0.5 V, off at the trip} 1080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 360 0 0 {name=MPBIAS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l40 lab=vdd}
T {bias diode} 1500 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1880 360 0 0 {name=RBIAS w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l42 lab=nres}
T {1.6 uA at tt, 0.9 to 2.7 uA over the corners} 1920 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 360 0 0 {name=MBSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l43 lab=nres}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l46 lab=vss}
T {cuts the bias when en is low} 2340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l47 lab=pbias}
C {devices/lab_pin.sym} 180 620 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 220 590 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 620 0 0 {name=l50 lab=vdd}
T {holds the tails off} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 620 0 0 {name=MTAIL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 650 0 0 {name=l51 lab=ptail}
C {devices/lab_pin.sym} 600 620 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 640 590 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 640 620 0 0 {name=l54 lab=vdd}
T {tail, equal to the bias} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 620 0 0 {name=MINS l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l55 lab=ndiode}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l56 lab=isense}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l57 lab=ptail}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l58 lab=ptail}
T {wide and long for a small offset at 0.4 V input} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 620 0 0 {name=MINR l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l59 lab=stage1}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l60 lab=iref}
C {devices/lab_pin.sym} 1480 590 0 0 {name=l61 lab=ptail}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l62 lab=ptail}
T {matched to MINS} 1500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 620 0 0 {name=MLD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l63 lab=ndiode}
C {devices/lab_pin.sym} 1860 620 0 0 {name=l64 lab=ndiode}
C {devices/lab_pin.sym} 1900 650 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l66 lab=vss}
T {mirror diode} 1920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 620 0 0 {name=MLO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 590 0 0 {name=l67 lab=stage1}
C {devices/lab_pin.sym} 2280 620 0 0 {name=l68 lab=ndiode}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l70 lab=vss}
T {mirror output} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l71 lab=stage2}
C {devices/lab_pin.sym} 180 880 0 0 {name=l72 lab=stage1}
C {devices/lab_pin.sym} 220 910 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 220 880 0 0 {name=l74 lab=vss}
T {twice MLO at twice its current, no systematic offset} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 910 0 0 {name=l75 lab=stage2}
C {devices/lab_pin.sym} 600 880 0 0 {name=l76 lab=pbias}
C {devices/lab_pin.sym} 640 850 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 640 880 0 0 {name=l78 lab=vdd}
T {load, equal to the tail} 660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l79 lab=nor}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l80 lab=stage2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l82 lab=vdd}
T {NOR} 1080 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 880 0 0 {name=MOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 910 0 0 {name=l83 lab=out}
C {devices/lab_pin.sym} 1440 880 0 0 {name=l84 lab=enb}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l85 lab=nor}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l86 lab=vdd}
T {NOR} 1500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 880 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l88 lab=stage2}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l90 lab=vss}
T {NOR} 1920 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 880 0 0 {name=MON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 850 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 2280 880 0 0 {name=l92 lab=enb}
C {devices/lab_pin.sym} 2320 910 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2320 880 0 0 {name=l94 lab=vss}
T {NOR, out low when en is low} 2340 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1140 0 0 {name=CWISENSE m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l95 lab=isense}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l96 lab=vss}
T {wire} 240 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1140 0 0 {name=CWIREF m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l97 lab=iref}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l98 lab=vss}
T {wire} 660 1180 0 0 0.2 0.2 {}
T {Trim comparator, out high when isense is above IREF} -200 -100 0 0 0.3 0.3 {}
