* startup: power-up from 0 V with RST asserted, then conversions at VIN mid-window

.param vdd=3.3

* VIN settles first, then VDD comes up from 0 V over 1 us and reaches 90 % at 1.9 us
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias 5u
Vin vin 0 pwl(0 0 1u 1.6)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* RST follows VDD up and stays asserted for one reset phase after VDD is full, then runs at 1 MHz
Vpower rst clock pwl(0 0 1u 0 2u {vdd} 2.55u {vdd} 2.552u 0)
Vclock clock 0 pulse(0 {vdd} 3u 2n 2n 548n 1u)

* Gear integration with trtol=1 follows the OUT edges, as in the delay testbench. At a 10 ns step the ff_cold run
* stopped 100 ns into the second reset with the step below 1e-20 s in QD, so the step is at most 5 ns. KLU halves
* the run.
.options method=gear trtol=1 klu

.control
set num_threads=1
tran 5n 7.1u uic

* the post script times each conversion against the last
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdd) v(rst) v(ramp) v(out)
.endc
.end
