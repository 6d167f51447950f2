CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, held to two of its cores with ``taskset -c 0,1``, at commit 1f268e8, the landing
of the noise testbench on the R/C-extracted cell. The landing of the noise testbench on the schematic (commit
3ed4675) took 45 min 42 s on two cores.

===================================  ====================
Step                                 2 cores
===================================  ====================
Netlist and GDS                      55 s
Tests, virtual environment included  3 min 17 s
Sign-off: DRC, LVS and extraction    32 s
Sign-off: testbenches                31 min 24 s
Sign-off: planted faults             3 min 36 s
Whole run                            39 min 13 s
===================================  ====================

The whole run took 72 CPU-minutes of user time. The testbenches are 180 runs of ngspice on the R/C-extracted
netlist: ramp and vce at the six corners and over 30 mismatch samples at tt, vce again over 30 samples at
ss_cold_3v6, supply at the six corners at 3.3 V, at each corner's own supply and over the 30 samples, and noise at
the six corners and over the 30 samples. Wire resistance roughly doubles the time of a transient against the
capacitance-only netlist. In a two-core run at commit 50a6a37, stopped once it was past the budget, the vce runs
took a median of 69 s with their old 2 ns step, 76 CPU-minutes for the 66 runs, so the step is now at most 5 ns
(``benches/vce.sp``).

==========  ======  ==================  ======================================================================
Testbench   Runs    Median run          Notes
==========  ======  ==================  ======================================================================
ramp        36      8.3 s
supply      42      14.2 s
vce         66      30.8 s              three transients of 10 us, 5 us and 10 us at reltol 1e-4
noise       36      16.9 s              a search and a crossings run; a failed operating point adds a run
==========  ======  ==================  ======================================================================

A run's time is from its netlist to its last file, with two runs sharing the two cores. The noise testbench's own
ngspice processes at tt took 5.9 s for the search and 8.6 s for the crossings, 14.5 s in all, from ``command.log``.
Over the 36 runs the median is 16.6 s and the largest 54.3 s, sample 27, whose search and operating points were
taken again three times. In the two-core run at eeed46b, whose vce step of 10 ns failed at ss_hot, the same tt run
took 19.5 s.

The faults group runs the two planted faults of the equation layer, which rerun the prediction test with its
noise testbench on the schematic, and the tail-tenth fault, which builds the cell with the fault and runs
``input_noise_corners`` on it, six noise runs, and once more on the clean copy.

On eight cores, at commit ca61458 with the vce testbench's 2 ns step, the same run took 22 min 56 s and 123
CPU-minutes of user time, with the testbenches at 990 s.
