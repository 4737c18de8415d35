v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 60 -60 60 {}
L 4 60 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=y dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=x dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=zn dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=zp dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=ib dir=in}
T {@symname} -55 -105 0 0 0.2 0.2 {}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {CCCII+} -25 -10 0 0 0.25 0.25 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {y} -55 -52 0 0 0.15 0.15 {}
T {x} -55 8 0 0 0.15 0.15 {}
T {ib} -55 48 0 0 0.15 0.15 {}
T {zn} 40 -52 0 0 0.15 0.15 {}
T {zp} 40 -12 0 0 0.15 0.15 {}
