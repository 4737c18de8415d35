* static mode pins, CMOS levels through 1 kohm like the code pins
.param refsel=0 pd=0
vrefsel refsel_level 0 {vdd*refsel}
rrefsel refsel_level refsel 1k
vpd pd_level 0 {vdd*pd}
rpd pd_level pd 1k
