eista reference into the dac's input diode, iout from 3.0 to 3.6 V with the reference selected
.option method=gear reltol=1e-4 itl1=1000

vdd vdd 0 {vdd}

* refsel high and pd low through 1 kohm; the iref pin is left undriven, as in the filter with refsel high
rrefsel vdd refsel 1k
rpd pd 0 1k
rreference vdd iref 10meg

* the dac's 64-finger input diode, as xr in eista_dac
vout iout dac 0
xdiode dac dac 0 0 sg13_hv_nmos w=32u l=24u ng=64 m=1 as=6.23p ad=6.08p ps=57.92u pd=56.32u
xdut vdd 0 iref refsel pd iout eista_ref

* running state, not the loop's zero-current one
.nodeset v(xdut.gp)={vdd-1.3} v(xdut.gn)=0.85
.save i(vout)

.control
dc vdd 3.0 3.6 0.3
let iout = i(vout)
let least = vecmin(iout)

* a reference left in its zero-current state prints no figure, so the row fails
if least < 1u
  echo "ref: iout falls to $&least A between 3.0 and 3.6 V, the reference is not running"
else
  let iout_ua = iout[1] * 1e6
  let supply_pct = 100 * abs(iout[2] - iout[0]) / iout[1]
  print iout_ua supply_pct
end
.endc
.end
