eista output noise density with f0 set to 1 MHz
.include ../lib/leaves.inc
.include ../lib/fixture.inc
.include ../lib/search.inc
vin source vcm dc 0 ac 1

.control
* density over the wide band first, so its spectrum is plot noise1
noise v(out) vin dec 40 10k 10meg
setplot noise1
wrdata noise_density.txt onoise_spectrum

* integrated over the band of the noise bench
noise v(out) vin dec 40 10k 1meg
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
.end
