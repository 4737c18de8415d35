* bias part of a conveyor for the link tests, typed out with the conveyor's device names
.subckt eista_cccii vdd vss y x zn zp ib
XMPB ib ib vdd vdd sg13_hv_pmos w=200u l=1u ng=10 m=1
XMPBL bn ib vdd vdd sg13_hv_pmos w=40u l=1u ng=2 m=1
XMPT sp ib vdd vdd sg13_hv_pmos w=160u l=1u ng=8 m=1
XMNB bn bn vss vss sg13_hv_nmos w=64u l=4u ng=2 m=1
XMNT sn bn vss vss sg13_hv_nmos w=256u l=4u ng=8 m=1
XMNX x x sn vss sg13_hv_nmos w=1u l=1.15u ng=1 m=1
.ends
