* vce: largest HBT collector-emitter and reverse base-emitter voltages, power-up and reset edges included

* VIN runs at B = 2.1 V, at mid-window and then at A = 1.1 V; run 3 moves it to 0.9 V, the bottom of its
* absolute range
.param vdd=3.3 bias_on=1 vin_start=2.1 vin_mid=1.6 vin_end=1.1 vin_slew=100n rst_delay=2u

* each run powers up with every node at 0 V: VIN settles first, then VDD comes up
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias {5u*bias_on}
Vin vin 0 pwl(0 0 1u {vin_start} 5.2u {vin_start} {5.2u+vin_slew} {vin_mid} 7.2u {vin_mid}
+ {7.2u+vin_slew} {vin_end})
Vrst rst 0 pulse(0 {vdd} {rst_delay} 2n 2n 548n 1u)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* A copy of QD outside the cell, held at QD's voltage, carries QD's current, since a device probe inside the
* cell changes its name once the cell is extracted. The current is read in the emitter lead, because the
* collector also leaks into the substrate.
Breplica replica 0 v=v(xdut.xcomp.e)-v(ramp)
Xreplica replica replica emitter 0 npn13G2 Nx=1
Vreplica emitter 0 0

* Hold reltol at 1e-4: at the default one mismatch sample at ss_cold_3v6 stops at the first RST edge with IBIAS
* open, the time step falling below 1e-20 s in Q1. KLU halves the run (doc/ci_time.rst).
.options reltol=1e-4 klu

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
define hbt_vce(first, second, emitter, level) larger(larger(first - emitter, second - emitter), emitter - level)
define hbt_vbe_reverse(base, emitter, level) larger(larger(emitter - base, emitter - level), level - emitter)

* run 1: power-up at VIN = B with RST low, then ramps and reset edges at B, at mid-window and at A
* The step is at most 5 ns, where the error control does not take smaller ones. On the R/C-extracted cell at tt,
* ss_hot, ff_cold and ss_cold_3v6 every figure that a row judges moved by at most 0.12 % against 2 ns, and a run
* took two thirds of the time. At 10 ns this run stopped at ss_hot with the step below 1e-20 s.
tran 5n 10u uic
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

* bootstrap offset X - E at the end of the last reset at each level
let offset = v(xdut.xcomp.x) - v(xdut.xcomp.e)
meas tran offset_b_v find offset at=4.549u
meas tran offset_mid_v find offset at=6.549u
meas tran offset_a_v find offset at=9.549u

* VIN driver current before and after the crossing
* The current is taken in either sign, in the last ramp at B, mid-window and A. A level whose ramp never crosses
* VIN voids the run, since the measures after each crossing use its time. The settled current is the mean over the
* last 100 ns of the reset before that ramp, which drops the integration's step-to-step ringing.
let vin_current_na = abs(i(vin))*1e9
meas tran crossing_b when v(ramp)=v(vin) rise=1 td=4.56u
meas tran vin_before_b_na max vin_current_na from=4.56u to=crossing_b
meas tran vin_after_b_na max vin_current_na from=crossing_b to=5u
meas tran settled_b avg i(vin) from=4.45u to=4.549u
let vin_settled_b_na = abs(settled_b)*1e9
meas tran crossing_mid when v(ramp)=v(vin) rise=1 td=6.56u
meas tran vin_before_mid_na max vin_current_na from=6.56u to=crossing_mid
meas tran vin_after_mid_na max vin_current_na from=crossing_mid to=7u
meas tran settled_mid avg i(vin) from=6.45u to=6.549u
let vin_settled_mid_na = abs(settled_mid)*1e9
meas tran crossing_a when v(ramp)=v(vin) rise=1 td=9.56u
meas tran vin_before_a_na max vin_current_na from=9.56u to=crossing_a
meas tran vin_after_a_na max vin_current_na from=crossing_a to=10u
meas tran settled_a avg i(vin) from=9.45u to=9.549u
let vin_settled_a_na = abs(settled_a)*1e9
print vin_settled_b_na vin_settled_mid_na vin_settled_a_na

* run 2: IBIAS open
alterparam bias_on=0
reset
tran 5n 5u uic
let open_vce_max_v = vecmax(hbt_vce(v(xdut.xcomp.c1), v(xdut.xcomp.c2), v(xdut.xcomp.e), v(ramp)))
let open_vbe_reverse_max_v = vecmax(hbt_vbe_reverse(v(vin), v(xdut.xcomp.e), v(ramp)))
let vce_max_v = open_vce_max_v
let vbe_reverse_max_v = open_vbe_reverse_max_v
print open_vce_max_v open_vbe_reverse_max_v vce_max_v vbe_reverse_max_v

* defined state without bias: supply current and OUT over the last two periods
meas tran open_supply avg i(vdd) from=3u to=5u
let open_supply_ua = -open_supply*1e6
meas tran open_out_v max v(out) from=3u to=5u
print open_supply_ua

* run 3: power-up with VIN at 0 V and RST low until the ramp is at its top, then VIN to 0.9 V and ramps
alterparam bias_on=1
alterparam vin_start=0
alterparam vin_mid=0.9
alterparam vin_end=0.9
alterparam vin_slew=1u
alterparam rst_delay=7u
reset
tran 5n 10u uic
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
