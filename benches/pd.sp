eista supply current in power-down, iref still driven
.include lib/leaves.inc
.include lib/fixture.inc
.param pd=1 iref_drive=1
vin source vcm dc 0
.save i(vdd) v(out) v(vcm) v(iref) v(xdut.idac)

.control
* the slowest nodes at cold corners are still falling by a few percent at the end,
* so the average reads slightly high
tran 100n 200u
meas tran supply_a avg i(vdd) from=180u to=200u
let pd_current_ua = -supply_a * 1e6
print pd_current_ua

* levels held in power-down
meas tran out_pd_v find v(out) at=200u
meas tran vcm_pd_v find v(vcm) at=200u
meas tran iref_pd_v find v(iref) at=200u
meas tran dac_input_pd_v find v(xdut.idac) at=200u
.endc
.end
