* ramp of the cell at tt, for the slope and the current that charges it

Vdd vdd 0 3.3
Ibias vdd ibias 5u
Vin vin 0 2.25
Vrst rst 0 pulse(3.3 0 2u 2n 2n 448n 1u)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

.control
set num_threads=1
tran 0.5n 2.5u
meas tran reset_level_v find v(ramp) at=1.999u
meas tran low_s when v(ramp)=1.1 rise=1 from=2u
meas tran high_s when v(ramp)=2.1 rise=1 from=2u
let slope_v_per_s = 1.0 / (high_s - low_s)
print slope_v_per_s reset_level_v
.endc
.end
