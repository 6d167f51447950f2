CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, held to two of its cores with ``taskset -c 0,1``, at the landing of the noise
testbench (commit 3ed4675). The landing of the equation layer took 23 min 9 s on two cores, and the one before it
20 min 36 s.

===================================  ====================
Step                                 2 cores
===================================  ====================
Netlist and GDS                      27 s
Tests, virtual environment included  5 min 2 s
Sign-off: DRC                        29 s
Sign-off: LVS and extraction         4 s
Sign-off: testbenches                39 min 2 s
Sign-off: planted faults             1 min 10 s
Whole run                            45 min 42 s
===================================  ====================

The testbenches are 180 runs of ngspice: ramp and vce at the six corners and over 30 mismatch samples at tt, vce
again over 30 samples at ss_cold_3v6, supply at the six corners at 3.3 V, at each corner's own supply and over the
30 samples, and noise at the six corners and over the 30 samples. The noise testbench adds about 18 minutes on two
cores. Each of its runs holds three power-up transients and some twenty operating points, and a run whose
operating point fails stops only at the end of its control block. The tests grew by the noise testbench on the
schematic (twice, in the prediction test and the search test) and the 50 transient-noise ramps, which take about
two minutes of the five. The two planted faults of the equation layer now rerun the prediction test with its noise
testbench, about 20 s each and once more on the clean copy.

The tail-tenth fault runs with ``--release`` alone. It runs the input_noise row over 30 samples twice, on the
copy with the fault and on the clean copy. The first of these took 17 min 45 s on eight cores shared with other
jobs, and the row cannot pass clean on the extracted netlist yet (``doc/noise.rst``). The delay and start-up testbenches
still to come will add to the testbenches' time, which leaves about 14 minutes of the budget.

On all eight cores less two, ``taskset -c 2-7``, the same run at commit 2d6e0f0 took 18 min 35 s.
