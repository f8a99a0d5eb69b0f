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
T {Single-balanced current-bleeding mixer with its LO bias servo} -700 -600 0 0 0.4 0.4 {}
T {Transconductor: 8 unit NMOS, own instances, about 130 uA with the bleeder and the pair under the LO} -100 -320 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rsil.sym} -400 -200 0 0 {name=R1a w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l_r10 lab=cs}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l_r11 lab=rfb1}
C {sg13g2_pr/rsil.sym} -340 -200 0 0 {name=R1b w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 -230 0 0 {name=l_r12 lab=rfb1}
C {devices/lab_pin.sym} -340 -170 0 0 {name=l_r13 lab=rfb2}
C {sg13g2_pr/rsil.sym} -280 -200 0 0 {name=R1c w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l_r14 lab=rfb2}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l_r15 lab=rfb3}
C {sg13g2_pr/rsil.sym} -220 -200 0 0 {name=R1d w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -220 -230 0 0 {name=l_r16 lab=rfb3}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l_r17 lab=rfb4}
C {sg13g2_pr/rsil.sym} -160 -200 0 0 {name=R1e w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l_r18 lab=rfb4}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l_r19 lab=rfb5}
C {sg13g2_pr/rsil.sym} -100 -200 0 0 {name=R1f w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l_r110 lab=rfb5}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l_r111 lab=rfb6}
C {sg13g2_pr/rsil.sym} -40 -200 0 0 {name=R1g w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l_r112 lab=rfb6}
C {devices/lab_pin.sym} -40 -170 0 0 {name=l_r113 lab=rfb7}
C {sg13g2_pr/rsil.sym} 20 -200 0 0 {name=R1h w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l_r114 lab=rfb7}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l_r115 lab=rfb8}
C {sg13g2_pr/rsil.sym} 80 -200 0 0 {name=R1i w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l_r116 lab=rfb8}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l_r117 lab=rfb9}
C {sg13g2_pr/rsil.sym} 140 -200 0 0 {name=R1j w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -230 0 0 {name=l_r118 lab=rfb9}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l_r119 lab=gn}
T {Rf 9.99 kohm: NMOS gate DC from cs, light RF load on cs. Ten straight 71.5 um segments keep the bent resistor's value} -400 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -50 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -80 0 0 {name=l35 lab=rf}
C {devices/lab_pin.sym} -400 -20 0 0 {name=l36 lab=gn}
T {600 fF, large against the gate capacitance: most of the rf swing reaches the gate} -380 -60 0 0 0.25 0.25 {}
T {Bleeder: 4 unit PMOS on vbp, own instances, 4 x 18.75 uA mirrored from the replica. A fifth unit put the supply 10 uA over its budget.} -100 -620 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rhigh.sym} -400 -500 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -530 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l58 lab=gp}
T {45 kohm: isolates vbp from the RF on gp} -380 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -380 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l59 lab=rf}
C {devices/lab_pin.sym} -400 -350 0 0 {name=l60 lab=gp}
T {600 fF: the bleeder adds its gm to the RF current} -380 -390 0 0 0.25 0.25 {}
T {Switching pair: 22u/0.25u ng=8, conducting on the LO crests} 700 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=sp l=0.25u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l61 lab=ifp}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l62 lab=glop}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l63 lab=cs}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=sn l=0.25u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l65 lab=ifn}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l66 lab=glon}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l67 lab=cs}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l68 lab=vss}
T {Loads 9 kohm: about 6 kohm of IF impedance with 2 pF at 10 MHz, for 21 dB at ff and 0 C with the code found at 27 C} 700 -840 0 0 0.25 0.25 {}
T {On vtop, which rfcore ties to VLNA: from VDD the IF would sit 0.3 V higher and the LO troughs would overstress the switches} 700 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 -720 0 0 {name=R3a w=1e-6 l=17.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -750 0 0 {name=l69 lab=vtop}
C {devices/lab_pin.sym} 700 -690 0 0 {name=l70 lab=ifpm}
C {sg13g2_pr/rppd.sym} 780 -720 0 0 {name=R3b w=1e-6 l=17.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l69b lab=ifpm}
C {devices/lab_pin.sym} 780 -690 0 0 {name=l70b lab=ifp}
C {sg13g2_pr/rppd.sym} 900 -720 0 0 {name=R4a w=1e-6 l=17.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -750 0 0 {name=l71 lab=vtop}
C {devices/lab_pin.sym} 900 -690 0 0 {name=l72 lab=ifnm}
C {sg13g2_pr/rppd.sym} 980 -720 0 0 {name=R4b w=1e-6 l=17.14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l71b lab=ifnm}
C {devices/lab_pin.sym} 980 -690 0 0 {name=l72b lab=ifn}
T {Each load is two 17.14 um halves in series for the A B B A layout} 700 -780 0 0 0.25 0.25 {}
T {Gate bias from vblo, 2 kohm: a light load on the LO, and the gates follow vblo well beyond the servo crossover} 1100 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=R5 w=1e-6 l=7.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l73 lab=vblo}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l74 lab=glop}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=R6 w=1e-6 l=7.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l75 lab=vblo}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l76 lab=glon}
T {LO coupling on chip: 0.6 pF in series (C13, C14) over 0.3 pF to vblo (C11, C12) and the gate passes about 0.58 of the} 1100 -480 0 0 0.25 0.25 {}
T {open-circuit LO, about 270 ohm against the 50 ohm source, so the gate swing hardly depends on the user's source or DC block.} 1100 -455 0 0 0.25 0.25 {}
T {3 kohm from each pin to vss (R11, R12): a DC level behind any block or floating source, so vblo sees the same C13, C14 for every source.} 1100 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -380 0 0 {name=C11 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l77 lab=glop}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l78 lab=vblo}
C {sg13g2_pr/cap_cmim.sym} 1300 -380 0 0 {name=C12 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -410 0 0 {name=l79 lab=glon}
C {devices/lab_pin.sym} 1300 -350 0 0 {name=l80 lab=vblo}
T {LO bias servo} 1600 -1000 0 0 0.3 0.3 {}
T {Holds the IF common-mode drop at the drop across R9, which carries the MR current and the R10 current.} 1600 -960 0 0 0.25 0.25 {}
T {C15 on vblo, with C13 and C14 through the pins to vss, sets the dominant pole on chip, whatever drives the LO pins.} 1600 -935 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1600 -800 0 0 {name=R7 w=0.5e-6 l=46e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l81 lab=ifp}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l82 lab=ifcm}
C {sg13g2_pr/rhigh.sym} 1750 -800 0 0 {name=R8 w=0.5e-6 l=46e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1750 -830 0 0 {name=l83 lab=ifn}
C {devices/lab_pin.sym} 1750 -770 0 0 {name=l84 lab=ifcm}
T {Sense 250 kohm each, 0.2 dB of IF load. C16, C17 100 fF across them pass the IF common mode to the amplifier with less of the sense pole, at 0.16 dB of IF load against 200 fF.} 1600 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 -800 0 0 {name=R9 w=1e-6 l=32.76e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {devices/lab_pin.sym} 2000 -830 0 0 {name=l85 lab=vtop}
C {devices/lab_pin.sym} 2000 -770 0 0 {name=l86 lab=ref}
C {sg13g2_pr/rppd.sym} 2150 -660 0 0 {name=R10 w=1e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {devices/lab_pin.sym} 2150 -690 0 0 {name=l87 lab=ref}
C {devices/lab_pin.sym} 2150 -630 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -660 0 0 {name=MR l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -690 0 0 {name=l89 lab=ref}
C {devices/lab_pin.sym} 1980 -660 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 -660 0 0 {name=l92 lab=vss}
T {MR: a quarter of an LNA unit NMOS, on vbp, about 5 uA, which rises with the unit current from ss_cold to ff_hot} 2050 -880 0 0 0.25 0.25 {}
T {R10 138 kohm, 6 x 88 um: 5 uA from the rail, which falls from ss_cold to ff_hot, so the sum spreads less} 2050 -855 0 0 0.25 0.25 {}
T {R9 25 kohm, 3 x 32.76 um: the load rppd, scaled with the loads, for 55 uA of pair current at tt} 2050 -830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=MA3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -590 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l94 lab=da}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l95 lab=da}
C {devices/lab_pin.sym} 1620 -560 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -560 0 0 {name=MA4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -590 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1730 -560 0 0 {name=l98 lab=db}
C {devices/lab_pin.sym} 1770 -530 0 0 {name=l99 lab=db}
C {devices/lab_pin.sym} 1770 -560 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=MA1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l101 lab=da}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l102 lab=ref}
C {devices/lab_pin.sym} 1620 -410 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 1620 -440 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -440 0 0 {name=MA2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -470 0 0 {name=l105 lab=db}
C {devices/lab_pin.sym} 1730 -440 0 0 {name=l106 lab=ifcm}
C {devices/lab_pin.sym} 1770 -410 0 0 {name=l107 lab=tail}
C {devices/lab_pin.sym} 1770 -440 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -320 0 0 {name=MT l=0.25u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -350 0 0 {name=l109 lab=tail}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1700 -290 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1700 -320 0 0 {name=l112 lab=vss}
T {MT on vbp: 5 uA tail. MA1, MA2 3u/1u: 2.3 mV of offset sigma, 0.7 uA of pair current} 1600 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -560 0 0 {name=MA5a l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -590 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1930 -560 0 0 {name=l114 lab=da}
C {devices/lab_pin.sym} 1970 -530 0 0 {name=l115 lab=dc}
C {devices/lab_pin.sym} 1970 -560 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MA6a l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -590 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l118 lab=db}
C {devices/lab_pin.sym} 2320 -530 0 0 {name=l119 lab=vblo}
C {devices/lab_pin.sym} 2320 -560 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -560 0 0 {name=MA5b l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -590 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2040 -560 0 0 {name=l122 lab=da}
C {devices/lab_pin.sym} 2080 -530 0 0 {name=l123 lab=dc}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2410 -560 0 0 {name=MA6b l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2430 -590 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2390 -560 0 0 {name=l126 lab=db}
C {devices/lab_pin.sym} 2430 -530 0 0 {name=l127 lab=vblo}
C {devices/lab_pin.sym} 2430 -560 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -320 0 0 {name=MA7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -350 0 0 {name=l137 lab=dc}
C {devices/lab_pin.sym} 1930 -320 0 0 {name=l138 lab=dc}
C {devices/lab_pin.sym} 1970 -290 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1970 -320 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -320 0 0 {name=MA8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l141 lab=vblo}
C {devices/lab_pin.sym} 2280 -320 0 0 {name=l142 lab=dc}
C {devices/lab_pin.sym} 2320 -290 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l144 lab=vss}
T {MA5, MA6 two to one over MA3, MA4: up to twice the tail current, about 9 uA, to slew vblo when the LO starts} 1950 -240 0 0 0.25 0.25 {}
T {MA7, MA8 0.5u/0.5u: the output spans about 0.1 V to VLNA - 0.15 V} 1950 -215 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l145 lab=lop}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l146 lab=glop}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=C14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l147 lab=lon}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l148 lab=glon}
C {sg13g2_pr/rppd.sym} 1100 250 0 0 {name=R11 w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l149 lab=lop}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 250 0 0 {name=R12 w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l151 lab=lon}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C15 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l153 lab=vblo}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l154 lab=vss}
T {C15 3 pF, with C13 and C14 about 4 pF on vblo: with the 2:1 output mirrors the crossover stays below the IF pole of the 9 kohm loads, about 7 MHz at ss_cold} 1600 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C16 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l155 lab=ifp}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l156 lab=ifcm}
C {sg13g2_pr/cap_cmim.sym} 1950 100 0 0 {name=C17 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 70 0 0 {name=l157 lab=ifn}
C {devices/lab_pin.sym} 1950 130 0 0 {name=l158 lab=ifcm}
