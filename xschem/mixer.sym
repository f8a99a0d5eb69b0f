v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 130 60 130 {}
L 4 -60 -110 -60 130 {}
L 4 60 -110 60 130 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=rf dir=inout}
L 7 -80 -80 -60 -80 {}
T {rf} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=lop dir=inout}
L 7 -80 -60 -60 -60 {}
T {lop} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=lon dir=inout}
L 7 -80 -40 -60 -40 {}
T {lon} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ifp dir=inout}
L 7 -80 -20 -60 -20 {}
T {ifp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ifn dir=inout}
L 7 -80 0 -60 0 {}
T {ifn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 7 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=inout}
L 7 -80 60 -60 60 {}
T {vbp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vblo dir=inout}
L 7 -80 80 -60 80 {}
T {vblo} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vtop dir=inout}
L 7 -80 100 -60 100 {}
T {vtop} -55 94 0 0 0.2 0.2 {}
T {@symname} -55 135 0 0 0.3 0.3 {}
T {@name} -55 -130 0 0 0.2 0.2 {}
