eista gain at out and f0 at node b over the trim codes
.include ../lib/leaves.inc
.include ../lib/fixture.inc
vin source vcm dc 0 ac 1
.save v(out) v(xdut.b) v(source) v(vcm)

.control
foreach setting 14 32 64 128 255
  alterparam code = $setting
  reset
  ac dec 100 1k 100meg
  let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
  meas ac f0_code{$setting}_hz when phase=-90
  let gain_db = db(v(out) / (v(source) - v(vcm)))
  wrdata response_{$setting}.txt gain_db
  destroy all
end
.endc
.end
