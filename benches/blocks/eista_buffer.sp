eista_buffer block testbench

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/eista_buffer.spice

.param vdd=3.3
.param freq=100k
* 100 mV peak at in after the 22.5 kohm and 5 pF of node b
.param amp=100.25m

vdd vdd 0 {vdd}
vss vss 0 0

* bias from the dac
iib ib 0 10u
rib ib 0 10meg

* node b of the filter
vsrc src 0 dc {vdd/2} ac 1 sin({vdd/2} {amp} {freq})
* x-port noise is counted in the conveyor budget, so the source resistance is noiseless
rsrc src b 22.5k noisy=0
cb b 0 5p
vmeas b in 0

xdut vdd vss in out ib vss eista_buffer

* adc sampling load
cload out 0 2p

.option method=gear reltol=1e-4 sparse

.control
set num_threads=1

* output noise, run ahead of the save list because save also trims the noise vectors
noise v(out) vsrc dec 20 10k 1meg 1
let noise_uvrms = onoise_total * 1e6
print noise_uvrms

save v(vdd) v(in) v(out) i(vdd) i(vmeas)
+ @n.xdut.xm2.nsg13_hv_pmos[vds] @n.xdut.xm2.nsg13_hv_pmos[vdss]

* operating point
op
let shift_v = v(out) - v(in)
let idd_ua = -i(vdd) * 1e6
let cs_margin_v = @n.xdut.xm2.nsg13_hv_pmos[vds] - @n.xdut.xm2.nsg13_hv_pmos[vdss]
let vhigh = v(vdd) / 2 + 0.1
print shift_v idd_ua cs_margin_v

* headroom with in at vdd/2 + 0.1 V
alter vsrc dc = $&vhigh
op
let cs_margin_high_in_v = @n.xdut.xm2.nsg13_hv_pmos[vds] - @n.xdut.xm2.nsg13_hv_pmos[vdss]
print cs_margin_high_in_v
let vmid = v(vdd) / 2
alter vsrc dc = $&vmid

* gain, bandwidth and input capacitance
ac dec 50 1k 1g
let hmag = mag(v(out) / v(in))
meas ac gain find hmag at=10k
let gain3 = gain / sqrt(2)
meas ac f3db_hz when hmag=gain3 fall=1
let yin = imag(i(vmeas) / v(in))
meas ac cin_imag find yin at=100k
let cin_ff = cin_imag / (2 * pi * 100k) * 1e15
print cin_ff

* thd from a dft of five whole periods after settling, harmonics 2 to 9
tran 10n 69.99u 20u 10n
linearize v(out)
let phase = 2 * pi * 100k * time
let harm = vector(9) * 0
let k = 1
while k <= 9
  let re = 2 * mean(v(out) * cos(k * phase))
  let im = 2 * mean(v(out) * sin(k * phase))
  let harm[k - 1] = sqrt(re^2 + im^2)
  let k = k + 1
end
let fund_mv = harm[0] * 1e3
let power = 0
let k = 1
while k <= 8
  let power = power + harm[k]^2
  let k = k + 1
end
let thd_dbc = 10 * log10(power / harm[0]^2)
print fund_mv thd_dbc

.endc

.end
