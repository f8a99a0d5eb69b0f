v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 80 60 80 {}
L 4 -60 -60 -60 80 {}
L 4 60 -60 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=inout}
L 7 -80 0 -60 0 {}
T {vbp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=isense dir=inout}
L 7 -80 20 -60 20 {}
T {isense} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=well dir=inout}
L 7 -80 40 -60 40 {}
T {well} -55 34 0 0 0.2 0.2 {}
T {@symname} -55 85 0 0 0.3 0.3 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
