eista_cccii block testbench

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/eista_cccii.spice

.param vdd=3.3

* conveyor 2 termination, zn and zp joined at a held node
vdd1 vdd1 0 {vdd}
vy1 ysource1 0 {vdd/2}
ry1 ysource1 y1 100
iib1 ib1 0 10u
rib1 ib1 0 10meg
ix1 0 x1 dc 0 ac 1 pulse(0 1u 1u 10n 10n 20u 40u)
cx1 x1 0 10p
vz z1 0 {vdd/2}
xjoined vdd1 0 y1 x1 z1 z1 ib1 eista_cccii

* conveyor 1 termination, zn to vdd and zp to vss
vdd2 vdd2 0 {vdd}
vy2 ysource2 0 {vdd/2}
ry2 ysource2 y2 100
iib2 ib2 0 10u
rib2 ib2 0 10meg
ix2 0 x2 0
cx2 x2 0 10p
vzn vdd2 zn2 0
vzp zp2 0 0
xsplit vdd2 0 y2 x2 zn2 zp2 ib2 eista_cccii

* simulation temperature, for the thermal voltage
btemp temperature 0 v=temper

.option method=gear reltol=1e-4

.control
set num_threads=1

save v(x1) v(y1) v(ib1) v(x2) i(vz) i(vzn) i(vzp) i(vdd1) i(vdd2) v(temperature)

* bias points and x sweep
let ib_list = 2.19e-6 * (39.8 / 2.19) ^ (vector(8) / 7)
let ix_list = -0.5e-6 + 0.1e-6 * vector(11)
let ix_dev = ix_list - mean(ix_list)
let rx_joined = vector(8)
let rx_split = vector(8)
let k_joined = vector(8)
let k_split = vector(8)

* rx and k over the used codes, both terminations
let n = 0
repeat 8
  let ib_now = ib_list[n]
  alter iib1 dc = $&ib_now
  alter iib2 dc = $&ib_now
  dc ix1 -0.5u 0.5u 0.1u
  let rx_joined[n] = mean((v(x1) - mean(v(x1))) * ix_dev) / mean(ix_dev * ix_dev)
  let k_joined[n] = -mean((i(vz) - mean(i(vz))) * ix_dev) / mean(ix_dev * ix_dev)
  dc ix2 -0.5u 0.5u 0.1u
  let iz_split = i(vzn) - i(vzp)
  let rx_split[n] = mean((v(x2) - mean(v(x2))) * ix_dev) / mean(ix_dev * ix_dev)
  let k_split[n] = mean((iz_split - mean(iz_split)) * ix_dev) / mean(ix_dev * ix_dev)
  let ib_ua = ib_now * 1e6
  let rx_now = rx_joined[n]
  let rx_split_now = rx_split[n]
  let k_now = k_joined[n]
  let k_split_now = k_split[n]
  echo "ib_ua_$&n = $&ib_ua"
  echo "rx_ohm_$&n = $&rx_now"
  echo "rx_split_ohm_$&n = $&rx_split_now"
  echo "k_$&n = $&k_now"
  echo "k_split_$&n = $&k_split_now"
  destroy all
  let n = n + 1
end

* log-log slope of rx against ib
let log_ib = ln(ib_list) - mean(ln(ib_list))
let rx_exponent = mean((ln(rx_joined) - mean(ln(rx_joined))) * log_ib) / mean(log_ib * log_ib)
let rx_exponent_split = mean((ln(rx_split) - mean(ln(rx_split))) * log_ib) / mean(log_ib * log_ib)
let k_min = minimum(k_joined)
let k_max = maximum(k_joined)
let k_split_min = minimum(k_split)
let k_split_max = maximum(k_split)
print rx_exponent rx_exponent_split k_min k_max k_split_min k_split_max

* nominal code
alter iib1 dc = 10u
alter iib2 dc = 10u
dc ix1 -0.5u 0.5u 0.1u
let rx_nominal_ohm = mean((v(x1) - mean(v(x1))) * ix_dev) / mean(ix_dev * ix_dev)
let k_nominal = -mean((i(vz) - mean(i(vz))) * ix_dev) / mean(ix_dev * ix_dev)
let offset_x_mv = (v(x1)[5] - v(y1)[5]) * 1e3
print rx_nominal_ohm k_nominal offset_x_mv
dc ix2 -0.5u 0.5u 0.1u
let rx_nominal_split_ohm = mean((v(x2) - mean(v(x2))) * ix_dev) / mean(ix_dev * ix_dev)
print rx_nominal_split_ohm
op
let idd_ua = -i(vdd1) * 1e6
let idd_split_ua = -i(vdd2) * 1e6
let ib_pin_v = v(ib1)
print idd_ua idd_split_ua ib_pin_v

* x-port impedance with 10 pF on x
ac dec 20 1k 100meg
let zx = v(x1)
let zx_dc_ohm = mag(zx[0])
let zx_peaking_db = db(maximum(mag(zx)) / zx_dc_ohm)
let zx_port = mag(1 / (1 / zx - j(2 * pi * frequency * 10p)))
* 20 points a decade from 1 kHz put 1 MHz at index 60 and 10 MHz at 80
let zx_port_1meg_ratio = zx_port[60] / zx_dc_ohm
let zx_port_10meg_ratio = zx_port[80] / zx_dc_ohm
print zx_dc_ohm zx_peaking_db zx_port_1meg_ratio zx_port_10meg_ratio

* 1 uA step into x
tran 10n 6u
meas tran x_start find v(x1) at=0.9u
meas tran x_final find v(x1) at=5.9u
meas tran x_peak max v(x1) from=1u to=6u
let step_overshoot_pct = 100 * (x_peak - x_final) / (x_final - x_start)
print step_overshoot_pct

* headroom at full scale, 3.0 V, y at vcm - 0.1 V and vcm + 0.1 V
alter vdd1 dc = 3.0
alter vz dc = 1.5
alter iib1 dc = 39.8u
foreach ymv 1400 1600
  let y_now = $ymv / 1000
  alter vy1 dc = $&y_now
  op
  let tail_limit = 4 * 8.617e-5 * (v(temperature) + 273.15) + 0.05
  echo "tail_limit_y$ymv = $&tail_limit"

  * tails, vds less vdsat and less 4 UT + 50 mV
  let tail_vds = @n.xjoined.xmnt.nsg13_hv_nmos[vds]
  let over_vdsat = tail_vds - @n.xjoined.xmnt.nsg13_hv_nmos[vdss]
  let over_limit = tail_vds - tail_limit
  echo "mnt_vds_y$ymv = $&tail_vds"
  echo "mnt_vds_minus_vdsat_y$ymv = $&over_vdsat"
  echo "mnt_vds_minus_limit_y$ymv = $&over_limit"
  let tail_vds = abs(@n.xjoined.xmpt.nsg13_hv_pmos[vds])
  let over_vdsat = tail_vds - abs(@n.xjoined.xmpt.nsg13_hv_pmos[vdss])
  let over_limit = tail_vds - tail_limit
  echo "mpt_vds_y$ymv = $&tail_vds"
  echo "mpt_vds_minus_vdsat_y$ymv = $&over_vdsat"
  echo "mpt_vds_minus_limit_y$ymv = $&over_limit"

  * mirrors, vds less vdsat less 0.1 V
  foreach device mnb mnl1 mnl2 mnl3
    let margin = @n.xjoined.x{$device}.nsg13_hv_nmos[vds] - @n.xjoined.x{$device}.nsg13_hv_nmos[vdss] - 0.1
    echo "{$device}_margin_y$ymv = $&margin"
  end
  foreach device mpb mpbl mpl1 mpl2 mpl3
    let margin = abs(@n.xjoined.x{$device}.nsg13_hv_pmos[vds]) - abs(@n.xjoined.x{$device}.nsg13_hv_pmos[vdss]) - 0.1
    echo "{$device}_margin_y$ymv = $&margin"
  end

  * y devices of the pairs, vds less vdsat
  let margin = @n.xjoined.xmny.nsg13_hv_nmos[vds] - @n.xjoined.xmny.nsg13_hv_nmos[vdss]
  echo "mny_vds_minus_vdsat_y$ymv = $&margin"
  let margin = abs(@n.xjoined.xmpy.nsg13_hv_pmos[vds]) - abs(@n.xjoined.xmpy.nsg13_hv_pmos[vdss])
  echo "mpy_vds_minus_vdsat_y$ymv = $&margin"
  let ib_pin_v = v(ib1)
  echo "ib_pin_v_y$ymv = $&ib_pin_v"
end
.endc

.end
