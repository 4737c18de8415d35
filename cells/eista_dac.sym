v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=iref dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=b1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=b2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=b3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=b4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=b5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=b6 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=b7 dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=ib1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=ib2 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=ibuf dir=out}
B 5 -142.5 117.5 -137.5 122.5 {name=pd dir=in}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
L 4 0 -160 0 -130 {}
T {vdd} -10 -125 0 0 0.2 0.2 {}
L 4 0 130 0 160 {}
T {vss} -10 105 0 0 0.2 0.2 {}
L 4 -140 -100 -100 -100 {}
T {iref} -95 -107 0 0 0.2 0.2 {}
L 4 -140 -40 -100 -40 {}
T {b0} -95 -47 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {b1} -95 -27 0 0 0.2 0.2 {}
L 4 -140 0 -100 0 {}
T {b2} -95 -7 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {b3} -95 13 0 0 0.2 0.2 {}
L 4 -140 40 -100 40 {}
T {b4} -95 33 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {b5} -95 53 0 0 0.2 0.2 {}
L 4 -140 80 -100 80 {}
T {b6} -95 73 0 0 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {b7} -95 93 0 0 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {ib1} 95 -67 0 1 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {ib2} 95 -27 0 1 0.2 0.2 {}
L 4 100 40 140 40 {}
T {ibuf} 95 33 0 1 0.2 0.2 {}
L 4 -140 120 -100 120 {}
T {pd} -95 113 0 0 0.2 0.2 {}
T {@symname} -50 -20 0 0 0.25 0.25 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
