Batch runner
============

The batch runner simulates many candidate sizings of the voltage-to-time cell with few ngspice processes. Each
process takes one corner. It loads the corner's model sections and the cell once and then runs the candidates in
turn. For each candidate it sets the sizes with ``alterparam``, rebuilds the circuit with ``reset``, runs the
testbench's control lines in a folder of the candidate's own and prints the figures between two marker lines. The
runner is ``boats/ngspice.py``.

The runner does not use spicelib's simulator runners, which start one ngspice process for each netlist that they
run and read its results from that run's raw file and log. Keeping one process for each corner and looping over the
candidates in it with ``alterparam`` and ``reset`` saves the start of a process for every candidate. The benchmark
below measures the gain.

Running candidates
------------------

``run`` takes a testbench, the parametrised cell, a list of candidates and a list of corners, and returns one result
for each corner and candidate. A candidate is a mapping from parameter names to numbers in SI units. The corners
come from ``boats.spec.read_spec``, which reads them from the limits file.

==================  ================================================================================================
Argument            Meaning
==================  ================================================================================================
``bench_text``      the testbench, in the form described below
``cell``            the cell from ``parametrise``
``candidates``      the candidates, in the order in which their results are returned
``corners``         the corners, in the order in which their results are returned
``folder``          where the run folders are kept, or a temporary folder when none is given
``workers``         the largest number of ngspice processes at one time, by default the cores the runner may use
``chunk``           candidates per process, by default the size at which the pool finishes soonest
``figures``         the figures that each candidate must print, by default taken from the testbench
==================  ================================================================================================

The results form a dictionary keyed by corner name and candidate index, ordered by corner and then by index. Each
result holds the figures, a reason, which is empty when the candidate passed, and the candidate's folder. When no
``folder`` is given, the run folders are removed as ``run`` returns, and the result's folder no longer exists.

Sizes as parameters
-------------------

``parametrise`` takes the cell's netlist as xschem writes it with ``make netlist``. Inside ``.subckt vtc_ramp`` and
``.subckt vtc_comparator`` it replaces each size value of a kit device with a parameter, and declares the drawn
value as the parameter's default on a global ``.param`` line before the block. A parameter is named after the block
without ``vtc_``, the device without its leading X and the key, all in lower case, so that the length of MPS in the
ramp is ``ramp_mps_l`` and the emitter count of Q1 is ``comparator_q1_nx``. These are the names that the device
deck of the equation layer uses.

=======================================================  ========================================
Devices                                                  Keys made parameters, where present
=======================================================  ========================================
sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos, sg13_lv_pmos   w, l, m, ng, b
rppd, rhigh, cap_cmim, dpantenna                         w, l, m, ng, b
npn13G2                                                  Nx
=======================================================  ========================================

A missing block, a size that is not a number and an instance of any other model in the two blocks are errors. A
candidate may also set a parameter of the testbench's ``.param`` lines whose default is a number. Any other name
stops the run before ngspice starts, with the candidate's index and the name.

Testbench and deck
------------------

A testbench has the repository's bench form. It holds plain ngspice deck lines and one ``.control`` block,
instantiates the cell as ``xdut``, feeds it from ``{vdd}`` and prints its figures as ``name = value``. The figures
that each candidate must print are the names of the block's ``meas`` lines and the single names on its ``print``
lines. A measure inside a loop is printed many times, so a testbench that has one names its figures through the
``figures`` argument and leaves that measure out.

The control block may change a parameter of the testbench's own ``.param`` lines with ``alterparam NAME=VALUE`` and
rebuild the circuit with ``reset``. The parameter's default must be a number, since the runner sets it back before
the next candidate. The runner refuses the testbench, naming the parameter or quoting the line, for any of these.

=====================================================  =================================================================
Control line                                           Why it is refused
=====================================================  =================================================================
``alterparam`` of a cell parameter or an unknown name  the name is not one of the testbench's own parameters
``alterparam`` of a parameter set by an expression     there is no number to set it back to
``alterparam`` in another form than ``NAME=VALUE``     the runner cannot tell which parameter it changes, as when the
                                                       line names a subcircuit
``quit``, ``exit``, ``source``, ``run`` or ``cd``      it would break the loop
=====================================================  =================================================================

The runner writes one deck for each process, in this order.

==================  ================================================================================================
Part                Content
==================  ================================================================================================
title               the testbench's first line and the corner's name
corner header       ``.option seed=1``, the ``.lib`` lines of the corner's model sections, ``.temp`` and
                    ``.param vdd``
cell                the parametrised netlist, with the first candidate's values as defaults
testbench           the testbench's deck lines without its own ``vdd``
control             ``set num_threads=1`` and ``set numdgt=10``, then each candidate in turn
==================  ================================================================================================

Each candidate in the control block has these lines, in this order.

==================  ================================================================================================
Lines               Content
==================  ================================================================================================
begin marker        ``echo @@boats begin INDEX``
restore             ``alterparam`` for each parameter that a candidate of the process sets or the testbench alters,
                    then ``reset``
folder              ``cd candidate_NNNN``, into the candidate's folder
testbench           the testbench's control lines
cleanup             ``destroy all`` and ``cd ..``
end marker          ``echo @@boats end INDEX``
==================  ================================================================================================

The first candidate has no restore lines, since its values are already the defaults. A value set by ``alterparam``
holds until it is set again, so each later candidate sets every such parameter to its own value or to the default.
A value that the testbench's control lines set therefore never reaches the next candidate. ngspice takes the last
``.param`` of a name, so the runner removes ``vdd`` from the testbench's ``.param`` lines and the corner's supply
holds.

Each process runs in a folder of its own, named after the corner and its first candidate, such as ``ss_hot_0008``.
The folder holds the deck, the kit's ``.spiceinit``, the log ``ngspice.log`` and one folder for each candidate,
named after its index, such as ``candidate_0008``. Files that the testbench's control lines write, such as the output
of ``wrdata``, land in the candidate's folder, and a relative path in a control line starts there. A candidate that
runs again after a crash has its folder in the fresh process's folder. ngspice runs with ``PDK_ROOT``
(``/opt/pdk`` unless set) and ``PDK=ihp-sg13g2``, under ``stdbuf -oL`` with its error output in the same log. Without
``stdbuf``, messages on the error output land out of order against the markers.

The processes run in a pool of at most ``workers`` at a time. Each corner's candidates are split into equal chunks
of the size at which the pool finishes soonest, with the start of a process counted as one candidate. Thus 32
candidates at 5 corners on 4 workers run as 20 processes of 8 candidates.

Failure
-------

A candidate that fails has a reason and no figures. It is never reported as a zero or a pass.

==========================================================  =======================================================
Case                                                        Reason
==========================================================  =======================================================
an ngspice error between the candidate's markers, such as   the first error line
a failed measure or an operating point that fails
a figure printed twice, while other names may repeat        ``NAME printed twice``
a figure missing                                            ``no NAME printed``
a value that is not a finite number                         ``NAME = VALUE is not finite`` or ``is not a number``
an error before the first candidate, such as a deck line    the error line, for every candidate of the process
that ngspice ignores
the process ends inside the candidate                       ``ngspice stopped inside this candidate`` with the
                                                            exit code or the time-out
a marker out of order                                       ``garbled output`` with the marker
a bad exit code after the last candidate                    ``ngspice ended badly``, for every candidate of the
                                                            process
no candidate in the output                                  ``ngspice ran no candidate``, for every candidate of
                                                            the process
==========================================================  =======================================================

When a process ends inside a candidate, that candidate fails, and the candidates after it run again in a fresh
process that starts with the next one. One bad candidate therefore does not fail the rest. A process is stopped
when it runs longer than 300 s plus 600 s for each of its candidates. This limit guards against a hung process only,
and a time-out is a failure. A missing ``ngspice``, ``stdbuf`` or kit ``.spiceinit`` stops the run with an error.

Candidate testbench
-------------------

``boats/candidate.sp`` stands for what the optimiser runs for each candidate. RST is low, and RAMP is held at VIN,
1.6 V, through a voltage source. After the operating point, a ``.noise`` analysis from VIN to the first stage's
differential output, ``v(xdut.xcomp.o1, xdut.xcomp.o2)``, runs with 10 points per decade from 1 kHz to 640 MHz.

==================  ================================================================================================
Figure              Meaning
==================  ================================================================================================
``supply_ua``       supply current at the operating point, in uA
``ramp_ua``         current of the ramp source into the held RAMP node, in uA
``stage_noise_uv``  output noise of the first stage integrated over the band, in uV rms
==================  ================================================================================================

The thermal nodes of the three HBTs have a ``.nodeset`` at 0 V, which is the ambient temperature. Without it, the
self-heating model takes the first Newton steps to NaN, and the operating point fails at ff_cold and fs. The
nodeset only sets the starting point, and the operating point is solved to convergence from there.

Benchmark
---------

``make bench-runner`` runs 32 candidates at tt, ss_hot, ff_cold, sf and fs in two ways with the same number of
workers. The batch way uses the runner's chunks. The other way starts one process for each candidate and corner,
with the candidate's values written into the deck and no ``reset``. The candidates come from a generator with seed 1.
Each scales ``ramp_mps_l`` by 0.8 to 1.25, sets ``comparator_mnt_m`` to 3, 4 or 5 and scales ``comparator_rl1_l``
and ``comparator_rl2_l`` together by 0.9 to 1.1. The benchmark runs the candidate testbench and the supply testbench
of sign-off, a transient of 8.5 us. It also times one process at tt that loads the candidates and runs no analysis.
It exits with 1 when a candidate fails in either way.

The table gives two runs of ``taskset -c 0-3 make bench-runner``, with 4 cores (nproc) and 4 workers, on a machine
that ran other jobs at the same time. The figures are as the benchmark printed them.

=============================================================  ===========  ===========
Figure                                                         First run    Second run
=============================================================  ===========  ===========
start of a process with the kit's models and the cell          0.33 s       0.53 s
``alterparam`` and ``reset``, per candidate                    0.068 s      0.106 s
candidate testbench, batch                                     22.9 s       33.5 s
candidate testbench, one process each                          38.3 s       47.9 s
candidate testbench, ratio                                     1.67         1.43
candidate testbench, per candidate and corner                  0.57 s       0.84 s
supply transient, batch                                        197.9 s      254.9 s
supply transient, one process each                             220.2 s      242.2 s
supply transient, ratio                                        1.11         0.95
supply transient, per candidate and corner                     4.95 s       6.37 s
=============================================================  ===========  ===========

In both runs the figures of the two ways agreed to the last printed digit, and every candidate passed. The batch
pays where each candidate runs short analyses, as in the candidate testbench. In the supply testbench the
transient's own run time dominates, and the batch saves little or nothing.

Most of the reset's cost comes from the cell's kit devices, which are built again at each reset. A deck that loads
the same model sections without the cell took 0.11 s longer for 31 resets than for one, a few milliseconds each.

The sizing plan sets a goal of at least 10 for the ratio, and the runner does not reach it. A process starts in
0.33 s and a reset takes 0.068 s in the first run, so even a candidate with no analysis would gain at most a factor
of 5. The candidate testbench's own 0.5 s of analysis brings that down to the measured 1.4 to 1.7. The shortfall
stays listed in ``signoff/pending``.
