CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, once held to two of its cores with ``taskset -c 0,1`` and once with all eight.

===================================  ====================  ===================
Step                                 2 cores               8 cores
===================================  ====================  ===================
Netlist and GDS                      7 s                   7 s
Tests, virtual environment included  36 s                  33 s
Sign-off: DRC                        30 s                  15 s
Sign-off: LVS and extraction         4 s                   4 s
Sign-off: testbenches                about 12 min          about 2.5 min
Whole run                            13 min 15 s           3 min 55 s
===================================  ====================  ===================

The testbenches are 110 runs of ngspice: ramp and vce at the five corners and over 30 mismatch samples at tt, and
supply at the five corners at 3.3 V, at each corner's own supply, and over the 30 samples. They take about 25
CPU-minutes, so two cores give the 12 minutes above. The noise and delay testbenches still to come will add about
the same again, and the planted faults a few minutes each, which leaves the budget with room.
