eista supply rejection at out relative to vcm, f0 set to 1 MHz
.include ../lib/leaves.inc
.include ../lib/fixture.inc
.include ../lib/search.inc
vin source vcm dc 0 ac 1
.save v(out) v(vcm) v(vdd) v(xdut.b) v(source)

.control
* ripple on vdd alone, with the code pins that are high following it as logic on the same supply would
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
let rest = $search_code
foreach pin vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7
  let level = rest - 2 * floor(rest / 2)
  alter @{$pin}[acmag] = $&level
  let rest = floor(rest / 2)
end

ac dec 100 1k 10meg
let rejection = db((v(out) - v(vcm)) / v(vdd))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
