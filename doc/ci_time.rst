CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, once held to two of its cores with ``taskset -c 0,1`` and once with all eight.

===================================  ====================  ===================
Step                                 2 cores               8 cores
===================================  ====================  ===================
Netlist and GDS                      5 s                   4 s
Tests, virtual environment included  59 s                  53 s
Sign-off: DRC                        28 s                  15 s
Sign-off: LVS and extraction         4 s                   2 s
Sign-off: testbenches                19 min 30 s           5 min 43 s
Whole run                            20 min 36 s           6 min 42 s
===================================  ====================  ===================

The testbenches are 144 runs of ngspice: ramp and vce at the six corners and over 30 mismatch samples at tt, vce
again over 30 samples at ss_cold_3v6, and supply at the six corners at 3.3 V, at each corner's own supply, and over
the 30 samples. They take about 40 CPU-minutes, so two cores give the 20 minutes above. The vce testbench holds
reltol at 1e-4 and runs its first transient to 10 us, which makes it the longest. The noise and delay testbenches
still to come will add about as much again, and the planted faults a few minutes each, which leaves the budget
with room.
