* ramp: one settled ramp with VIN held above the window

* VIN 0.15 V above B keeps the RAMP-side base current out of the window (design review, finding 10)
.param vdd=3.3 vin=2.25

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
tran 2n 5u 4u uic

* levels of the measured cycle
meas tran reset_level_v find v(ramp) at=4.549u
meas tran clamp_v find v(ramp) at=4.999u

* the post script fits the ramp over the window
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(ramp)
.endc
.end
