* reset switch and ramp capacitor of the cell alone, at tt, with the switch closed

Vdd vdd 0 3.3
Vlevel level 0 dc 0.89 ac 1
XMNS level vdd top 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCR top 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.control
set num_threads=1
* The capacitor's series resistance adds its noise over the whole band at the outer terminal, which puts no
* charge on the plates, so the noise is taken at the inner plate.
noise v(xcr.1) vlevel dec 20 1k 1t
setplot noise2
let switch_noise_v = onoise_total
print switch_noise_v
.endc
.end
