* supply: mean supply current over five conversions with VIN mid-window

.param vdd=3.3 vin=1.6

* supplies come up with every node at 0 V, because the HBT self-heating model defeats a plain operating point
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias 5u
Vin vin 0 pwl(0 0 1u {vin})
Vrst rst 0 pulse(0 {vdd} 2u 2n 2n 548n 1u)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* KLU in place of the default sparse solver halves the run on the R/C-extracted cell (doc/ci_time.rst)
.options klu

.control
set num_threads=1
tran 2n 8.5u uic

* five periods from the middle of a reset, when OUT is low
meas tran supply_avg avg i(vdd) from=3.5u to=8.5u
let current_ua = -supply_avg*1e6
print current_ua

* last linear stage, the common-source output that drives the inverters
meas tran stage_low_v min v(xdut.xcomp.y) from=3.5u to=8.5u
meas tran stage_high max v(xdut.xcomp.y) from=3.5u to=8.5u

* drop of the high level below VDD
let supply = v(vdd)
let top = supply[length(supply)-1]
let stage_high_drop_v = top - stage_high
print stage_high_drop_v

* OUT rising edges over the five periods
let out = v(out)
let half = top/2
let start = 3.5u
let counting = time ge start
let above = out gt half
let points = length(above)
let steps = (above[1,points-1] - above[0,points-2]) * counting[0,points-2]
let out_rises = mean(steps gt 0)*(points-1)
print out_rises
.endc
.end
