* code whose f0 at node b lies nearest 1 MHz, by bisection over the used codes
.control
set search_low = 14
set search_high = 255
repeat 8
  let span = $search_high - $search_low
  if span > 1
    let middle = floor(($search_low + $search_high) / 2)
    alterparam code = $&middle
    reset
    ac dec 40 100k 10meg
    let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
    meas ac search_f0 when phase=-90
    if search_f0 < 1e6
      set search_low = "$&middle"
    else
      set search_high = "$&middle"
    end
    destroy all
  end
end

* the nearer of the two neighbours, on a log scale
alterparam code = $search_low
reset
ac dec 40 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac search_f0_low when phase=-90
set search_error_low = "$&search_f0_low"
destroy all
alterparam code = $search_high
reset
ac dec 40 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac search_f0_high when phase=-90
let below = abs(ln($search_error_low / 1e6))
let above = abs(ln(search_f0_high / 1e6))
if below < above
  set search_code = $search_low
else
  set search_code = $search_high
end
destroy all
alterparam code = $search_code
reset
echo "search_code = $search_code"
.endc
