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
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=refsel dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=out}
T {@symname} -55 -95 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 82 0 0 0.15 0.15 {}
T {iref} -55 -52 0 0 0.15 0.15 {}
T {refsel} -55 -12 0 0 0.15 0.15 {}
T {pd} -55 28 0 0 0.15 0.15 {}
T {iout} 30 -12 0 0 0.15 0.15 {}
