* eista_core

.subckt eista_core vdd vss in b ib1 ib2 pd

* conveyor 1, Y at the input and X on node a
* zn goes to vdd and zp to vss so that every Z device conducts forward. Z1 must never
* reach vcm, whose divider its signal current would move by tens of millivolts.
x1 vdd vss in a vdd vss ib1 eista_cccii

* conveyor 2, Y on node a and X on node b, Z fed back to node a
x2 vdd vss a b a a ib2 eista_cccii

* C1, eight 1.25 pF units, so C1 = 2 C2 rests on unit matching
xc1_1 a vss cap_cmim w=28.87u l=28.87u
xc1_2 a vss cap_cmim w=28.87u l=28.87u
xc1_3 a vss cap_cmim w=28.87u l=28.87u
xc1_4 a vss cap_cmim w=28.87u l=28.87u
xc1_5 a vss cap_cmim w=28.87u l=28.87u
xc1_6 a vss cap_cmim w=28.87u l=28.87u
xc1_7 a vss cap_cmim w=28.87u l=28.87u
xc1_8 a vss cap_cmim w=28.87u l=28.87u

* C2, four units
xc2_1 b vss cap_cmim w=28.87u l=28.87u
xc2_2 b vss cap_cmim w=28.87u l=28.87u
xc2_3 b vss cap_cmim w=28.87u l=28.87u
xc2_4 b vss cap_cmim w=28.87u l=28.87u

* ring of dummy strips around the array, four corners, eight sides and six ends
xcd_1 vss vss cap_cmim w=2.3u l=2.3u
xcd_2 vss vss cap_cmim w=2.3u l=2.3u
xcd_3 vss vss cap_cmim w=2.3u l=2.3u
xcd_4 vss vss cap_cmim w=2.3u l=2.3u
xcd_5 vss vss cap_cmim w=2.3u l=28.87u
xcd_6 vss vss cap_cmim w=2.3u l=28.87u
xcd_7 vss vss cap_cmim w=2.3u l=28.87u
xcd_8 vss vss cap_cmim w=2.3u l=28.87u
xcd_9 vss vss cap_cmim w=2.3u l=28.87u
xcd_10 vss vss cap_cmim w=2.3u l=28.87u
xcd_11 vss vss cap_cmim w=2.3u l=28.87u
xcd_12 vss vss cap_cmim w=2.3u l=28.87u
xcd_13 vss vss cap_cmim w=28.87u l=2.3u
xcd_14 vss vss cap_cmim w=28.87u l=2.3u
xcd_15 vss vss cap_cmim w=28.87u l=2.3u
xcd_16 vss vss cap_cmim w=28.87u l=2.3u
xcd_17 vss vss cap_cmim w=28.87u l=2.3u
xcd_18 vss vss cap_cmim w=28.87u l=2.3u

* holds node a at vss in power-down, where both conveyors are off and nothing else
* defines it; long and narrow, so its leakage and drain capacitance on a stay small
xhold a pd vss vss sg13_hv_nmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends eista_core
