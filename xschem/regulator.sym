v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 230 60 230 {}
L 4 -60 -10 -60 230 {}
L 4 60 -10 60 230 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=inout}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=en dir=inout}
L 4 -80 70 -60 70 {}
T {en} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=b0 dir=inout}
L 4 -80 90 -60 90 {}
T {b0} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=b1 dir=inout}
L 4 -80 110 -60 110 {}
T {b1} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=b2 dir=inout}
L 4 -80 130 -60 130 {}
T {b2} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=b3 dir=inout}
L 4 -80 150 -60 150 {}
T {b3} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=b4 dir=inout}
L 4 -80 170 -60 170 {}
T {b4} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vout dir=inout}
L 4 -80 190 -60 190 {}
T {vout} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=sense dir=inout}
L 4 -80 210 -60 210 {}
T {sense} -55 204 0 0 0.15 0.15 {}
