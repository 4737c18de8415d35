* eista headroom at full scale with the input held off vcm
* run by make headroom, which puts the corner's models, temperature, vdd, cells and tail_limit in front,
* and the mode (.param refsel) after it
.include lib/fixture.inc
vin source vcm dc 0 ac 1

.control
alterparam code = 255
reset
foreach offset -0.1 0.1
  alter vin dc = $offset
  op
  if $offset < 0
    set side = low
  else
    set side = high
  end

  * current into the DAC, from the pin or from the reference
  let input = @n.xdut.xdac.xmr.nsg13_hv_nmos[ids] * 1e6
  echo "dac_input_ua_$side = $&input"

  foreach conveyor x1 x2
    * tails, vds less vdsat and less 4 UT + 50 mV
    let vds = @n.xdut.xcore.{$conveyor}.xmnt.nsg13_hv_nmos[vds]
    let margin = vds - @n.xdut.xcore.{$conveyor}.xmnt.nsg13_hv_nmos[vdss]
    let weak = vds - $tail_limit
    echo "{$conveyor}_mnt_vds_minus_vdsat_$side = $&margin"
    echo "{$conveyor}_mnt_vds_minus_limit_$side = $&weak"
    let vds = abs(@n.xdut.xcore.{$conveyor}.xmpt.nsg13_hv_pmos[vds])
    let margin = vds - abs(@n.xdut.xcore.{$conveyor}.xmpt.nsg13_hv_pmos[vdss])
    let weak = vds - $tail_limit
    echo "{$conveyor}_mpt_vds_minus_vdsat_$side = $&margin"
    echo "{$conveyor}_mpt_vds_minus_limit_$side = $&weak"

    * mirrors and pair devices, vds less vdsat less 0.1 V
    foreach device mnl1 mnl2 mnl3 mny mnz
      let margin = @n.xdut.xcore.{$conveyor}.x{$device}.nsg13_hv_nmos[vds] - @n.xdut.xcore.{$conveyor}.x{$device}.nsg13_hv_nmos[vdss] - 0.1
      echo "{$conveyor}_{$device}_margin_$side = $&margin"
    end
    foreach device mpbl mpl1 mpl2 mpl3 mpy mpz
      let margin = abs(@n.xdut.xcore.{$conveyor}.x{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.{$conveyor}.x{$device}.nsg13_hv_pmos[vdss]) - 0.1
      echo "{$conveyor}_{$device}_margin_$side = $&margin"
    end
  end
  destroy all
end

* highest code at which every tail keeps vds above 4 UT + 50 mV, in at vcm -/+ 0.1 V.
* the search starts below the lowest used code, so 13 means that no used code holds
set code_low = 13
set code_high = 256
repeat 8
  let span = $code_high - $code_low
  if span > 1
    let middle = floor(($code_low + $code_high) / 2)
    set code_middle = "$&middle"
    alterparam code = $code_middle
    reset
    set held = 1
    foreach offset -0.1 0.1
      alter vin dc = $offset
      op
      foreach conveyor x1 x2
        let weak = @n.xdut.xcore.{$conveyor}.xmnt.nsg13_hv_nmos[vds] - $tail_limit
        if weak < 0
          set held = 0
        end
        let weak = abs(@n.xdut.xcore.{$conveyor}.xmpt.nsg13_hv_pmos[vds]) - $tail_limit
        if weak < 0
          set held = 0
        end
      end
      destroy all
    end
    let held_now = $held
    if held_now > 0
      set code_low = "$code_middle"
    else
      set code_high = "$code_middle"
    end
  end
end
echo "highest_code_with_tail_margin = $code_low"

* f0 at that code, input back at vcm
alter vin dc = 0
alterparam code = $code_low
reset
ac dec 100 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_code when phase=-90
echo "f0_at_highest_code_hz = $&f0_code"
.endc
.end
