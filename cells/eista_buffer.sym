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
L 4 -30 -30 -30 30 {}
L 4 -30 30 30 0 {}
L 4 30 0 -30 -30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
B 5 77.5 37.5 82.5 42.5 {name=pd dir=in}
T {@symname} -55 -75 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {in} -75 -12 0 0 0.15 0.15 {}
T {out} 62 -12 0 0 0.15 0.15 {}
T {ib} -75 28 0 0 0.15 0.15 {}
T {pd} 62 28 0 0 0.15 0.15 {}
