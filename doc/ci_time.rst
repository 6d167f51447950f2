CI time
=======

CI must finish within 60 minutes on 2 cores. The table gives ``bash .ci/run`` on a clean clone with an empty HOME
on this project's build machine, held to two of its cores with ``taskset -c 0,1``, at commit d290ea9, which adds
the symbol, LEF and datasheet of the cell, the noise search's shunted attempts and the move to numpy, scipy and
spicelib. Nothing else ran on the machine's other six cores.

===================================  ====================
Step                                 2 cores
===================================  ====================
Netlist and GDS                      38 s
Own layout check                     1 s
Tests, virtual environment included  4 min 15 s
Sign-off: DRC, LVS and extraction    21 s
Sign-off: testbenches                16 min 46 s
Sign-off: planted faults             2 min 58 s
Whole run                            24 min 39 s
===================================  ====================

The whole run took 44 CPU-minutes of user time. The testbenches are 252 runs of ngspice on the R/C-extracted
netlist: ramp, delay, startup and vce at the six corners and over 30 mismatch samples at tt, vce again over 30
samples at ss_cold_3v6, supply at the six corners at 3.3 V, at each corner's own supply and over the 30 samples,
and noise at the six corners and over the 30 samples. The tests are 1145, against 986 at commit d252448.

==========  ======  ==================  ======================================================================
Testbench   Runs    Median run          Notes
==========  ======  ==================  ======================================================================
ramp        36      3.7 s
delay       36      7.3 s               one transient of 12.1 us, Gear at a 5 ns step
startup     36      4.2 s               one transient of 7.1 us, Gear at a 5 ns step
supply      42      5.4 s
vce         66      10.7 s              three transients of 10 us, 5 us and 10 us at reltol 1e-4
noise       36      9.6 s               a search and a crossings run, without KLU
==========  ======  ==================  ======================================================================

The same steps at commit 3a8ef89 took 48 min 9 s and 88 CPU-minutes, with the testbenches at 34 min 41 s and
median runs of 9.4 s for ramp, 15.0 s for delay, 8.2 s for startup, 13.8 s for supply, 20.3 s for vce and 20.4 s
for noise. A sign-off run on six other cores shared the machine for the first 18 minutes of that run. The decks and
the number of runs are the same at both commits, so most of the difference is the machine's load.

A run's time is from its netlist to its last file, with two runs sharing the two cores.

Every deck but the noise testbench's runs ngspice with the KLU solver, which halves a transient on the
R/C-extracted cell against the default sparse solver. A ``signoff sim`` of every testbench with KLU at commit
d3de008 was held against that commit's two-core CI run at every corner and sample. The VCE, reverse-VBE, supply
current, start-up and ramp window figures moved by at most 0.08 % and the ramp's nonlinearity by 0.27 % of its
value. The supply's stage-high drop moved by 0.2 mV, and figures of picoamperes with IBIAS open by their own size.
The delay testbench's figures moved by its integration error, which ``doc/delay.rst`` gives. The noise testbench's
search stopped at every corner and sample with KLU, on a warning of a singular matrix at the gate of an hv-PMOS,
which its strict error handling takes as a failed run.

The first two-core run with the delay and start-up testbenches, at commit d3de008 with the sparse solver, took
73 min 11 s and 133 CPU-minutes, past the budget: testbenches 59 min, tests 6 min 28 s, faults 6 min. Its median
runs were 50.1 s for vce, 26.7 s for delay, 21.5 s for supply, 15.1 s for startup and 12.9 s for ramp. The machine
was slower then than at the run of commit 1f268e8 below. One delay deck took 20.5 s with four other runs on eight
cores and, an hour later, 29.8 s alone on one core.

At commit 1f268e8, with four testbenches, the same run took 39 min 13 s and 72 CPU-minutes, with the testbenches
at 31 min 24 s and median runs of 8.3 s for ramp, 14.2 s for supply, 30.8 s for vce and 16.9 s for noise.

At commit 2795d75, the landing of the delay and start-up testbenches, the same run took 45 min 44 s and 82
CPU-minutes: tests 4 min 52 s, testbenches 35 min 13 s with the delay testbench at a 10 ns step (median 12.7 s),
and faults 4 min 37 s for three faults.

The faults group runs nine planted faults. The two of the equation layer rerun the prediction test with its noise
testbench on the schematic. The tail-tenth fault builds the cell with the fault and runs ``input_noise_corners`` on
it, six noise runs. The two faults of the own layout check rebuild the GDS and run ``make layout-check``, and
``cmim_spacing`` rebuilds it for DRC. ``ramp_short_bias`` builds the cell for LVS, ``ramp_no_cascode`` runs
``ramp_nonlinearity_corners`` on its extracted cell, six ramp runs, and ``ramp_short_bias_ramp`` runs
``ramp_nonlinearity``, 30 ramp runs. Run alone with ``--only faults``, the group first runs every row on the clean
copy, which took 20 to 25 minutes on three or four cores.
