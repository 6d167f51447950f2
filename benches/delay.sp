* delay: comparator delay and RST-to-OUT time at nine input levels over the window

.param vdd=3.3

* supplies come up with every node at 0 V, because the HBT self-heating model defeats a plain operating point
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Ibias vdd ibias 5u
Vrst rst 0 pulse(0 {vdd} 2u 2n 2n 548n 1u)
xdut vdd 0 ibias vin rst ramp out vtc
Cout out 0 50f

* The first conversion after power-up runs with VIN 0.15 V above B, so that RAMP rises to the clamp and the first
* measured ramp starts from a cycle held there. Then VIN steps from A to B in eighths of the window, 300 ns into
* each reset, where RAMP has settled at its reset level. An earlier step would pass VIN below the falling RAMP and
* raise OUT in the reset.
Vin vin 0 pwl(0 0 1u 2.25 3.30u 2.25 3.31u 1.1 4.30u 1.1 4.31u 1.225 5.30u 1.225 5.31u 1.35 6.30u 1.35 6.31u
+ 1.475 7.30u 1.475 7.31u 1.6 8.30u 1.6 8.31u 1.725 9.30u 1.725 9.31u 1.85 10.30u 1.85 10.31u 1.975 11.30u 1.975
+ 11.31u 2.1)

* OUT rises within one 2 ns step at the default error control, which scatters the timed delays by 1 ns. Gear
* integration with trtol=1 follows the edge, and KLU halves the run. The step is at most 5 ns, as in the start-up
* testbench, since at 10 ns the ff_cold run on the cell with the shielded RAMP run stopped at 7.12 us with the step
* below 1e-20 s (doc/delay.rst).
.options method=gear trtol=1 klu

.control
set num_threads=1
tran 5n 12.1u 3u uic

* the post script times RST, RAMP and OUT in each of the nine ramps
set wr_vecnames
set wr_singlescale
wrdata delay.txt v(vdd) v(rst) v(vin) v(ramp) v(out)
.endc
.end
