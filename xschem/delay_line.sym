v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 7 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code[5:0] dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} 40 65 0 0 0.2 0.2 {}
T {in} -55 -46 0 0 0.15 0.15 {}
T {out} 55 -46 0 1 0.15 0.15 {}
T {code[5:0]} -55 -26 0 0 0.15 0.15 {}
T {vdd} -55 14 0 0 0.15 0.15 {}
T {vss} -55 34 0 0 0.15 0.15 {}
