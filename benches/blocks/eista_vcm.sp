eista_vcm block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/eista_vcm.spice
.param vdd=3.3

vdd vdd 0 {vdd} ac 1
xdut vdd 0 vcm 0 eista_vcm
* gate load of the driving stage
cload vcm 0 100f

.control
op
let vcm_ratio = v(vcm) / v(vdd)
let idd_ua = -i(vdd) * 1e6
print vcm_ratio idd_ua
ac dec 20 1k 100meg
meas ac psrr_1khz_db find vdb(vcm) at=1k
meas ac corner_hz when vdb(vcm)=-9.03
noise v(vcm) vdd dec 20 10k 1meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
.end
