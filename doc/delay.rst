Delay and start-up testbenches
==============================

The delay testbench times the conversion of the voltage-to-time cell at nine input levels over the window, and
the start-up testbench times the first conversions after power-up. Both are plain decks of ``signoff/vtc.toml``
(``benches/delay.sp`` and ``benches/startup.sp``) with post scripts, ``boats/delay.py`` and ``boats/startup.py``,
that read the waveforms the decks write. signoff runs them on the R/C-extracted netlist at the six corners and on
30 mismatch samples at tt.

Delay testbench
---------------

The supplies come up with every node at 0 V, and RST runs at 1 MHz from 2 us, asserted for 550 ns and low for
450 ns. The first conversion runs with VIN at 2.25 V, 0.15 V above B, so that RAMP rises to the top clamp and the
first measured ramp starts from a cycle held there. VIN then steps from A (1.1 V) to B (2.1 V) in eighths of the
window, one level for each of the next nine conversions. Each step comes 300 ns into a reset, once RAMP has
settled at its reset level. A step at the start of a reset would pass VIN below the falling RAMP and raise OUT
inside the reset.

For each of the nine conversions the post script takes the time at which RST falls through VDD/2, the first time
after it at which RAMP rises through VIN, and the first time after it at which OUT rises through VDD/2. Both must
come before RST rises again. A conversion whose OUT is high when RST falls, or that has no OUT edge, fails the run
with a message that names the conversion and its VIN, so that a missing edge never reads as a spread of zero.
RAMP passes every VIN downwards early in each reset, and a falling OUT follows, but only rising crossings inside
the RST-low phase count.

==========================  ==========================================================  ==============================
Figure                      Meaning                                                     Row
==========================  ==========================================================  ==============================
``spread_ns``               largest minus smallest delay from RAMP = VIN to OUT         ``delay_spread``,
                                                                                        ``delay_spread_corners``
``delay_max_ns``            largest of the nine delays
``delay_min_ns``            smallest of the nine delays
``delay_1_ns`` to           the delay at each level, from A to B
``delay_9_ns``
``rst_to_out_ns``           RST falling to OUT rising at the highest level, B           ``rst_to_out``,
                                                                                        ``rst_to_out_corners``
``conversion_error_pct``    straight-line error of the conversion, below                ``conversion_nonlinearity``,
                                                                                        ``conversion_nonlinearity_samples``
``out_rises``               OUT's rising edges over the record, one per conversion      ``out_toggles_delay``,
                                                                                        ``out_toggles_delay_samples``
==========================  ==========================================================  ==============================

The straight-line error takes the nine RST-to-OUT times against VIN, fits a line by least squares, and divides
the largest residual by the line's slope, which turns it into a voltage at the input. It is given in % of the
1.0 V window and held at 0.1 %, the limit of the ramp's own nonlinearity, at every corner and sample. Unlike the
ramp testbench's figure it also sees the reset level, the ramp's start and the comparator's delay move with VIN.

The post script fails when the lowest and highest levels lie more than 1 mV from A and B, since ``rst_to_out_ns``
must be taken at B.

Integration
~~~~~~~~~~~

At ngspice's default error control with a 2 ns step, OUT rises within one step and the timed delays scatter by 1 ns
from level to level. The deck uses Gear integration with ``trtol=1`` at a step of at most 5 ns, and the KLU solver.
The step was 10 ns until the RAMP run was shielded. On that cell the ff_cold run at 10 ns stopped at 7.12 us with
the step below 1e-20 s, after the HBT model's temperature came out as nan in QD, as the start-up testbench's had at
10 ns. The first table gives the deck of commit d3de008, which used the default sparse solver, with its step and
options changed, on the R/C-extracted cell at tt, mismatch sample 1, in runs of ``ngspice -b`` on the decks that
``signoff sim signoff/vtc.toml delay`` wrote.

=====================================  ===========  =================  =====================  =========
Step and options                       Spread       Conversion error   Delays against 0.2 ns  Run time
=====================================  ===========  =================  =====================  =========
0.2 ns, default                        0.127 ns     0.0593 %           reference              210 s
0.2 ns, ``trtol=1``                    0.126 ns     0.0598 %           within 0.003 ns        229 s
2 ns, default                          1.146 ns     0.2414 %           off by up to 0.73 ns   32 s
2 ns, ``trtol=1``                      0.127 ns     0.0657 %           within 0.06 ns         38 s
10 ns, Gear, ``trtol=1``               0.122 ns     0.0608 %           within 0.02 ns         21 s
20 ns, Gear, ``trtol=1``               0.118 ns     0.0500 %           within 0.03 ns         24 s
=====================================  ===========  =================  =====================  =========

The run times are wall times with three to seven runs sharing eight cores. At 20 ns the conversion error moves by
0.01 %.

The second table holds the deck at 5 ns with KLU against the same deck at a 0.2 ns step with the default
integration and ``trtol=1``, at tt and at tt sample 29, on the cell with the shielded RAMP run. The decks are those
that ``signoff run signoff/vtc.toml --only drc,lvs,pex,spec`` wrote for that cell, with their step and options
changed, run with ``ngspice -b`` and timed by the post script. A 5 ns run scatters each delay by up to 0.04 ns,
which moves the spread by up to 0.012 ns and the conversion error by up to 0.005 %. This uncertainty is listed as
``miss:delay_step_accuracy`` in ``signoff/pending``, since the worst conversion error over the corners lies within
a few hundredths of a percent of its row.

==============  ================  ===========  =================  ==================
Run             Step              Spread       Conversion error   Delays against 0.2 ns
==============  ================  ===========  =================  ==================
tt              0.2 ns            0.156 ns     0.060 %            reference
tt              5 ns, KLU         0.157 ns     0.065 %            within 0.040 ns
tt sample 29    0.2 ns            0.160 ns     0.060 %            reference
tt sample 29    5 ns, KLU         0.172 ns     0.064 %            within 0.025 ns
==============  ================  ===========  =================  ==================

Second simulation
~~~~~~~~~~~~~~~~~

``tests/test_delay.py`` runs the testbench and its post script on the schematic's netlist at tt, then the same
circuit at a 0.25 ns step with the default integration, whose edges ngspice's own ``meas`` statements time from
each RST fall. At commit 3a8ef89, with its 5 ns step, the testbench gives delays of 10.98 ns to 11.06 ns and a
spread of 0.079 ns. The finer run gives 11.00 ns to 11.09 ns and a spread of 0.092 ns, 0.01 ns to 0.04 ns later at
each level. A run at 0.5 ns gave a spread of 0.123 ns, so the finer run's step is 0.25 ns. The test holds each
delay within 0.1 ns and the spread within 30 %. OUT's falling edge in place of its rising edge, or RAMP's crossing
taken on the reset edge, moves a delay by hundreds of nanoseconds.

Start-up testbench
------------------

VIN settles at 1.6 V, mid-window, over the first microsecond. VDD then rises from 0 V over 1 us and reaches 90 %
at 1.9 us. RST follows VDD up and stays asserted until 2.55 us, one reset phase after VDD is full, and then runs
at 1 MHz. The record holds five conversions. The deck runs Gear with ``trtol=1`` and KLU, as the delay testbench does,
at a step of at most 5 ns, since at 10 ns the ff_cold run stopped 100 ns into the second reset with the step below
1e-20 s.

The post script takes the conversion time of each RST-low phase, from RST falling to the first OUT edge. The last
conversion is the settled one, and the one before it must agree with it within a quarter of an LSB, or the run
fails because the record ends before the cell settles. The LSB is the last ramp's time from A to B over 2^8.
A conversion is lost when its OUT edge is missing or lies more than one LSB from the settled one. The first good
conversion is the first from which every later one is good.

======================  ====================================================================  ==========================
Figure                  Meaning                                                               Row
======================  ====================================================================  ==========================
``lost_conversions``    conversions before the first good one                                 ``startup_lost``,
                                                                                              ``startup_lost_samples``
``startup_ns``          from VDD reaching 90 % to the OUT edge of the first good conversion
``settled_ns``          RST falling to OUT rising in the settled conversion
``lsb_ns``              the settled ramp's time LSB
======================  ====================================================================  ==========================

Results
-------

The figures are from ``signoff run signoff/vtc.toml`` in ``.ci/run`` at commit 3a8ef89, on the R/C-extracted
netlist. Samples are the 30 mismatch samples at tt.

=============  ==========  ==============  =====================  ===========  ================  ============
Corner         Spread      RST to OUT      Conversion error       Delay        Lost conversions  Start-up
=============  ==========  ==============  =====================  ===========  ================  ============
tt             0.156 ns    247.5 ns        0.065 %                15.3 ns      0                 798 ns
ss_hot         0.163 ns    264.1 ns        0.057 %                15.7 ns      1                 1803 ns
ff_cold        0.140 ns    228.6 ns        0.074 %                15.0 ns      0                 790 ns
sf             0.115 ns    264.1 ns        0.059 %                15.5 ns      0                 805 ns
fs             0.126 ns    230.1 ns        0.054 %                15.2 ns      0                 791 ns
ss_cold_3v6    0.180 ns    254.5 ns        0.054 %                15.8 ns      1                 1796 ns
samples        0.116 ns    234.0 ns        0.042 %                13.4 ns      0                 789 ns
               to 0.180    to 266.5 ns     to 0.071 %             to 16.8 ns                     to 810 ns
=============  ==========  ==============  =====================  ===========  ================  ============

The delay column gives the largest of the nine delays. Every conversion at every corner and sample has one OUT
edge.

At ss_hot and ss_cold_3v6 the first conversion after power-up comes 1.3 ns and 3.2 ns late, 1.5 LSB and 3.7 LSB.
In that first ramp the time from A to B is 1.1 ns and 3.2 ns longer than when settled and the reset level 2 mV to
4 mV lower, so the ramp's bias is still settling 550 ns after VDD is full. The second conversion lies within
0.2 LSB. The row allows one lost conversion.

Crossings
~~~~~~~~~

``signoff sim signoff/vtc_crossings.toml delay startup --corner
cross_ss_cold_3v0,cross_ff_hot_3v0,cross_ss_rc_bcs,cross_ff_rc_wcs --samples 0`` at commit d3de008, before the
testbenches took KLU, runs both testbenches at the crossings of the corner ranges.

====================  ==========  ==============  =====================  ================
Crossing              Spread      RST to OUT      Conversion error       Lost conversions
====================  ==========  ==============  =====================  ================
ss, -40 C, 3.0 V      0.173 ns    253.6 ns        0.061 %                1
ff, 85 C, 3.0 V       0.106 ns    232.5 ns        0.387 %                0
ss, R and C bcs       0.143 ns    213.1 ns        0.063 %                0
ff, R and C wcs       0.169 ns    276.2 ns        0.061 %                1
====================  ==========  ==============  =====================  ================

At ff, 85 C, 3.0 V the conversion error is 0.387 %, past the 0.1 % row. It fails in the same way at ff and 85 C
with 3.3 V and 3.6 V supplies. RAMP stands at 0.879 V when RST falls at the eight levels from A to 1.975 V, within
0.7 mV, and at 0.885 V at B. The conversion at B therefore starts 6.2 mV high, and its RST-to-OUT time lies 3.9 mV
below the line through all nine, taken at the input. This is the E-to-RAMP diode's current at the end of a reset
with VIN = B, the case of ``reset_diode_current``, which the vce testbench measures as 369 nA there at the nominal
crossing (``signoff sim signoff/vtc_crossings.toml ramp vce --corner cross_ff_hot_3v0 --samples 0`` at the same
commit). The reset path carries it, so the level rises with VIN, to 0.952 V with VIN at 2.25 V in the ramp
testbench. Both figures stand in ``miss:reset_diode_ff_hot``.
