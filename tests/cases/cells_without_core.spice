* leaf cells with no core
.subckt eista_vcm vdd vss vcm
r1 vdd vcm 100k
r2 vcm vss 100k
.ends
