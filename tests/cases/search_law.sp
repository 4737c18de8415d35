* known f0 against code for benches/lib/search.inc
* f0 = f_top x / (1 + x) with x = slope (code - offset), the -90 degree crossing of two buffered RC sections
.param code=64
.param f_top=8e6 slope=0.01 offset=0
.param f_law={f_top * slope * (code - offset) / (1 + slope * (code - offset))}
.param c_unit=10p
.param r_unit={1 / (6.283185307179586 * f_law * c_unit)}

.subckt law_filter in
r1 in a {r_unit}
c1 a 0 {c_unit}
ebuffer buffered 0 a 0 1
r2 buffered b {r_unit}
c2 b 0 {c_unit}
.ends law_filter

vvcm vcm 0 dc 1
vin source vcm dc 0 ac 1
xdut source law_filter
