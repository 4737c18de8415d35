eista_ref block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/eista_ref.spice

.param vdd=3.3 refsel=1 pd=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* mode pins through 1 kohm, following the supply on its ramp
brefsel refsel_level 0 v={refsel}*v(vdd)
rrefsel refsel_level refsel 1k
vpd pd_level 0 {vdd*pd}
rpd pd_level pd 1k

* iref pin driven as in the filter's testbenches, also with refsel high
iref vdd iref 10u
rref vdd iref 10meg

* dac reference diode, 64 unit fingers
vout iout dac 0
xdiode dac dac 0 0 sg13_hv_nmos w=32u l=24u ng=64 m=1 as=5.44p ad=5.44p ps=74.88u pd=74.88u

xdut vdd 0 iref refsel pd iout eista_ref
.nodeset v(xdut.gp)={vdd-1.3} v(xdut.gn)=0.85

.option method=gear reltol=1e-4 itl1=1000

.control
set num_threads=1
save all @n.xdut.xmsi.nsg13_hv_nmos[ids] @n.xdut.xmsu.nsg13_hv_pmos[ids]

* running point and supply
op
let iout_ua = i(vout) * 1e6
let idd_ua = -i(vdd) * 1e6
let injector_pa = @n.xdut.xmsi.nsg13_hv_nmos[ids] * 1e12
let pullup_ua = @n.xdut.xmsu.nsg13_hv_pmos[ids] * 1e6
let sense_mv = v(xdut.sense) * 1e3
let dac_v = v(dac)
print iout_ua idd_ua injector_pa pullup_ua sense_mv dac_v
dc vdd 3.0 3.6 0.3
let supply_pct = 100 * (i(vout)[2] - i(vout)[0]) / i(vout)[1]
print supply_pct

* the iref pin passed through with refsel low
alterparam refsel = 0
reset
op
let pin_ua = i(vout) * 1e6
print pin_ua

* power-down
alterparam refsel = 1
alterparam pd = 1
reset
op
let pd_iout_pa = i(vout) * 1e12
let pd_idd_pa = -i(vdd) * 1e12
print pd_iout_pa pd_idd_pa

* start-up from zero volts, ramp of 10 us. iout is counted from t = 0, because the
* reference starts well before the ramp ends
alterparam pd = 0
reset
tran 10n 40u uic
meas tran iout_final find i(vout) at=40u
let band = abs(i(vout) - iout_final) - 0.01 * iout_final
meas tran settled when band=0 cross=last
let iout_settled_us = settled * 1e6
meas tran vdd_at_settled find v(vdd) at=settled
print iout_settled_us vdd_at_settled
.endc
.end
