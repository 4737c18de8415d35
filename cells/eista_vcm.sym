v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 40 0 60 0 {}
L 4 -60 0 -40 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=vcm dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=pd dir=in}
T {@symname} -35 -75 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 62 0 0 0.15 0.15 {}
T {vcm} 42 -12 0 0 0.15 0.15 {}
T {pd} -35 -12 0 0 0.15 0.15 {}
