* eista_core: two conveyors and the grounded capacitor pair
* C1 is eight 1.25 pF units and C2 four, so C1 = 2 C2 holds to unit matching and Q = 0.707 with R1 = R2.
* CCCII 1 returns zn to vdd and zp to vss so that each Z device conducts forward. Its Z must never reach vcm.

.subckt eista_core vdd vss in b ib1 ib2

* conveyor 1: Y at the input, X on node a
x1 vdd vss in a vdd vss ib1 eista_cccii

* conveyor 2: Y on node a, X on node b, Z fed back to node a
x2 vdd vss a b a a ib2 eista_cccii

* C1, top plates on node a
xc1_1 a vss cap_cmim w=28.87u l=28.87u
xc1_2 a vss cap_cmim w=28.87u l=28.87u
xc1_3 a vss cap_cmim w=28.87u l=28.87u
xc1_4 a vss cap_cmim w=28.87u l=28.87u
xc1_5 a vss cap_cmim w=28.87u l=28.87u
xc1_6 a vss cap_cmim w=28.87u l=28.87u
xc1_7 a vss cap_cmim w=28.87u l=28.87u
xc1_8 a vss cap_cmim w=28.87u l=28.87u

* C2, top plates on node b
xc2_1 b vss cap_cmim w=28.87u l=28.87u
xc2_2 b vss cap_cmim w=28.87u l=28.87u
xc2_3 b vss cap_cmim w=28.87u l=28.87u
xc2_4 b vss cap_cmim w=28.87u l=28.87u

* array dummies
xcd_1 vss vss cap_cmim w=28.87u l=28.87u
xcd_2 vss vss cap_cmim w=28.87u l=28.87u
xcd_3 vss vss cap_cmim w=28.87u l=28.87u
xcd_4 vss vss cap_cmim w=28.87u l=28.87u

* estimated wiring, about 150 um of Metal2 to the array on each node
xwire_a a vss cparasitic c=30f
xwire_b b vss cparasitic c=30f
xwire_in in vss cparasitic c=10f

.ends eista_core
