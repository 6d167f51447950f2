CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME,
on this project's build machine (8 cores), once with all cores and once held to two of them with
``taskset -c 0,1``. The design was the one of the landing that added the voltage-to-time cell.

===================================  ===================  ====================
Step                                 8 cores              2 cores
===================================  ===================  ====================
Netlist and GDS                      6 s                  6 s
Tests, virtual environment included  36 s                 42 s
Sign-off: DRC                        34 s                 31 s
Sign-off: LVS and extraction         3 s                  3 s
Sign-off: testbenches                about 4.5 min        about 15 min
Whole run                            5 min 43 s           16 min 25 s
===================================  ===================  ====================

The testbenches are 110 runs of ngspice: ramp and vce at the five corners and over 30 mismatch samples at tt, and
supply at the five corners at 3.3 V, at each corner's own supply, and over the 30 samples. They take about 27 CPU-minutes, so two cores
give the 15 minutes above. The noise and delay testbenches still to come will add about the same again, and the
planted faults a few minutes each, which leaves the budget with room.
