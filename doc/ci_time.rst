CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, held to two of its cores with ``taskset -c 0,1``, at the landing of the equation
layer. The landing before it, without the equation layer's tests and faults, took 20 min 36 s on two cores and
6 min 42 s on all eight.

===================================  ====================
Step                                 2 cores
===================================  ====================
Netlist and GDS                      5 s
Tests, virtual environment included  1 min 29 s
Sign-off: DRC                        30 s
Sign-off: LVS and extraction         4 s
Sign-off: testbenches                20 min 52 s
Sign-off: planted faults             41 s
Whole run                            23 min 9 s
===================================  ====================

The testbenches are 144 runs of ngspice: ramp and vce at the six corners and over 30 mismatch samples at tt, vce
again over 30 samples at ss_cold_3v6, and supply at the six corners at 3.3 V, at each corner's own supply, and over
the 30 samples. They take about 40 CPU-minutes, so two cores give the 20 minutes above. The vce testbench holds
reltol at 1e-4 and runs its first transient to 10 us, which makes it the longest. The noise and delay testbenches
still to come will add about as much again. The two planted faults of the equation layer each rerun the prediction
test in a copy of the project, about 13 s each and once more on the clean copy, and the faults of the cell to come
will take a few minutes each, which leaves the budget with room.
