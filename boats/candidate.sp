* candidate: supply and ramp currents at the operating point, and first-stage noise near balance

* RAMP is held mid-window through a voltage source, equal to VIN, with RST low
.param vdd=3.3 vin=1.6

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vin vin 0 dc {vin} ac 1
Vrst rst 0 0
Vramp ramp 0 {vin}
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* The HBTs' thermal nodes start at ambient. Newton's first steps otherwise heat them to NaN through the
* self-heating model, and the operating point fails at ff_cold and fs.
.nodeset v(xdut.xcomp.xq1.t)=0 v(xdut.xcomp.xq2.t)=0 v(xdut.xcomp.xqd.t)=0

.control
set num_threads=1
op
let supply_ua = -i(vdd)*1e6
let ramp_ua = i(vramp)*1e6
print supply_ua
print ramp_ua

* integrated output noise of the first stage over the band
noise v(xdut.xcomp.o1, xdut.xcomp.o2) vin dec 10 1k 640meg 1
let stage_noise_uv = onoise_total*1e6
print stage_noise_uv
.endc
.end
