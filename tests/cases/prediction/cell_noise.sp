* noise of the cell at tt, RAMP held mid-window and equal to VIN

Vdd vdd 0 3.3
Ibias vdd ibias 5u
Vin vin 0 dc 1.6 ac 1
Vrst rst 0 0
Vramp ramp_source 0 1.6
Vsense ramp ramp_source 0
Hsense ramp_current 0 Vsense 1
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

.control
set num_threads=1
set filetype=ascii
op
let supply_a = -i(vdd)
let ramp_a = i(vsense)
print supply_a ramp_a

* first-stage gain
ac dec 20 1k 2g
let gain = mag(v(xdut.xcomp.o1) - v(xdut.xcomp.o2))
wrdata gain.txt gain

* first-stage output noise
noise v(xdut.xcomp.o1, xdut.xcomp.o2) vin dec 20 1k 2g
setplot noise1
let output_density = onoise_spectrum * onoise_spectrum
wrdata output_noise.txt output_density

* current into the held ramp node
noise v(ramp_current) vin dec 20 1k 1g
setplot noise3
let ramp_density = onoise_spectrum * onoise_spectrum
wrdata ramp_noise.txt ramp_density
.endc
.end
