eista output noise with f0 set to 1 MHz
.include lib/leaves.inc
.include lib/fixture.inc
.include lib/search.inc
vin source vcm dc 0 ac 1

.control
noise v(out) vin dec 40 10k 1meg
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
.end
