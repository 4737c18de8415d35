eista_vcm ratio with the power-down switch closed and a gate load
.param pd=0

vdd vdd 0 {vdd}

* pd at a CMOS level through 1 kohm, like the mode pins
vpd pd_level 0 {vdd*pd}
rpd pd_level pd 1k

xdut vdd 0 vcm pd eista_vcm

* input device of the driving stage that takes vcm as its signal ground
xload 0 vcm 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
op
let ratio = v(vcm) / v(vdd)
print ratio
.endc
.end
