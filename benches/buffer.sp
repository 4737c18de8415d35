eista buffer alone into the adc's 2 pF, its input held at node b's dc level
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* node b rests at mid-supply, so the follower is measured there from a stiff source
vin in 0 dc {vdd/2} ac 1

* ibuf as the dac sinks it
ibias ib 0 10u
xdut vdd 0 in out ib 0 eista_buffer
cload out 0 2p

.control
ac dec 100 10k 1g
let gain = mag(v(out))
meas ac gain_low find gain at=10k
let corner = gain_low / sqrt(2)
meas ac f3db_hz when gain=$&corner
print gain_low
.endc
.end
