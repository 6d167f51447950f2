* vce: largest HBT collector-emitter and reverse base-emitter voltages, power-up and reset edges included

* VIN runs at B = 2.1 V, then at A = 1.1 V; run 3 moves it to 0.9 V, the bottom of its absolute range
.param vdd=3.3 bias_on=1 vin_start=2.1 vin_end=1.1 vin_slew=100n rst_delay=2u

* each run powers up with every node at 0 V: VIN settles first, then VDD comes up
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias {5u*bias_on}
Vin vin 0 pwl(0 0 1u {vin_start} 5.2u {vin_start} {5.2u+vin_slew} {vin_end})
Vrst rst 0 pulse(0 {vdd} {rst_delay} 2n 2n 548n 1u)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* A copy of QD outside the cell, held at QD's voltage, carries QD's current, since a device probe inside the
* cell changes its name once the cell is extracted. The current is read in the emitter lead, because the
* collector also leaks into the substrate.
Breplica replica 0 v=v(xdut.xcomp.e)-v(ramp)
Xreplica replica replica emitter 0 npn13G2 Nx=1
Vreplica emitter 0 0

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
define hbt_vce(first, second, emitter, level) larger(larger(first - emitter, second - emitter), emitter - level)
define hbt_vbe_reverse(base, emitter, level) larger(larger(emitter - base, emitter - level), level - emitter)

* run 1: power-up at VIN = B with RST low, then ramps and reset edges at B, then at A
tran 2n 8u uic
let vce_q1 = v(xdut.xcomp.c1) - v(xdut.xcomp.e)
let vce_q2 = v(xdut.xcomp.c2) - v(xdut.xcomp.e)
let ramps_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let ramps_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let vce_max_v = ramps_vce_max_v
let vbe_reverse_max_v = ramps_vbe_reverse_max_v
print ramps_vce_max_v ramps_vbe_reverse_max_v vce_max_v vbe_reverse_max_v

* smallest VCE of the pair while RAMP crosses the window with RST low
let ramp = v(ramp)
let window = (ramp ge 1.1) * (ramp le 2.1) * (v(rst) lt 1) * (time ge 2.6u)
let vce_window_min_v = vecmin(smaller(vce_q1, vce_q2)*window + 9*(1 - window))
print vce_window_min_v

* E-to-RAMP diode current over the last 100 ns of a reset with VIN = B, either sign; the mean drops the
* integration's step-to-step ringing of the junction's charging current
meas tran reset_diode_end avg i(vreplica) from=4.45u to=4.549u
let reset_diode_na = abs(reset_diode_end)*1e9
print reset_diode_na

* run 2: IBIAS open
alterparam bias_on=0
reset
tran 2n 5u uic
let open_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let open_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let vce_max_v = open_vce_max_v
let vbe_reverse_max_v = open_vbe_reverse_max_v
print open_vce_max_v open_vbe_reverse_max_v vce_max_v vbe_reverse_max_v

* run 3: power-up with VIN at 0 V and RST low until the ramp is at its top, then VIN to 0.9 V and ramps
alterparam bias_on=1
alterparam vin_start=0
alterparam vin_end=0.9
alterparam vin_slew=1u
alterparam rst_delay=7u
reset
tran 2n 10u uic
let low_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let low_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let vce_max_v = low_vce_max_v
let vbe_reverse_max_v = low_vbe_reverse_max_v
print low_vce_max_v low_vbe_reverse_max_v vce_max_v vbe_reverse_max_v

* current that the VIN driver sinks with VIN at 0.9 V and RAMP at its top
meas tran vin_sink find i(vin) at=6.9u
let vin_sink_ua = vin_sink*1e6
print vin_sink_ua
.endc
.end
