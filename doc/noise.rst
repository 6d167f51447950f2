Noise testbench
===============

The noise testbench ``benches/noise.sp`` measures the input-referred noise of the voltage-to-time cell at the
crossing, which the row ``input_noise`` holds at 1.0 mV rms. The noise has three parts. The comparator's own noise
moves its decision. The ramp source's current noise, integrated on the ramp capacitor from the reset to the
crossing, moves RAMP. The reset leaves kT/C on the capacitor. The post script ``boats/noise.py`` adds them as a root
sum of squares.

Operation
---------

The testbench takes the crossing at A (1.1 V), at mid-window (1.6 V) and at B (2.1 V). At each level it holds RAMP
through a noiseless 1 mohm resistor from a source at the level, with RST low.

=====  ==========================================================================================================
Step   What the testbench does
=====  ==========================================================================================================
1      A power-up transient at the level, whose last point gives every net its nodeset for the operating points
2      VIN is searched by secant steps of at most 10 mV until the first stage's differential output
       v(o1) - v(o2) is within 1 uV of zero
3      At that null, the operating point gives the ramp current, and an AC analysis at 1 kHz gives the first stage's
       gain from VIN
4      ``.noise`` at the first stage's output, from 1 kHz to 2 GHz
5      ``.noise`` of the current into the held RAMP, through a CCVS on the holding source
6      An AC analysis at 10 MHz from the holding source gives the capacitance of the RAMP node
=====  ==========================================================================================================

The reset level comes from one more power-up transient, with RST asserted and RAMP free. The post script then
works from the measured values alone.

==================  ========================================================================================
Quantity            From
==================  ========================================================================================
slope s             ramp current over the RAMP node's capacitance, at each level
window              the integral of 1/s from A to B, by the trapezoid rule over the three levels
band                1 kHz to 1/(2 t_b), with t_b the window over 2^8
comparator          the root of the first stage's output noise integrated over the band, over the gain
ramp source         the root of the current noise density times sin^2(pi f T)/(pi f C)^2, integrated over the
                    band, with T the time from the reset level to the crossing
kT/C                with C the RAMP node's capacitance at A, at the corner's temperature
==================  ========================================================================================

The ramp term follows *Time-Based Analog to Digital Converters*, Section 4.7, equation 4.10, with the measured
spectrum of the current in place of a white density.

Figures
-------

=================  =========================================================================================
Figure             Meaning
=================  =========================================================================================
``total_mv``       root sum of squares at the worst of the three crossings, judged by ``input_noise`` and
                   ``input_noise_corners``
``comp_mv``        comparator term at that crossing
``ramp_mv``        ramp source term at that crossing
``ktc_mv``         kT/C
``worst_level_v``  the level of that crossing
``window_ns``      window from the measured slopes
``band_high_mhz``  top of the noise band
``total_low_mv``   the total at A, and likewise ``_mid`` and ``_high``, with ``comp_``, ``ramp_`` and ``offset_``
                   at each level
=================  =========================================================================================

The post script fails the run when a file is missing or garbled, when a value is not a finite number, when the
gain, the ramp current or the capacitance is not above zero, when the null lies more than 60 mV from the level, when
the first stage ends more than 0.1 mV from its null, when the reset level is not below A, and when a spectrum does
not span the band.

Results
-------

On the schematic netlist every corner and all 30 mismatch samples at tt converge. The totals come from ``signoff
sim signoff/vtc.toml noise --schematic``, which runs the six corners and the 30 samples.

=========================  ==============  ==========================================
Run                        Worst total     Where
=========================  ==============  ==========================================
six corners                0.478 mV        fs, at B
30 samples at tt           0.478 mV        tt sample 13, at B
=========================  ==============  ==========================================

At tt on the schematic the comparator gives 0.181 mV, the ramp source 0.425 mV and kT/C 0.045 mV at B, for a total
of 0.465 mV. The ramp source dominates at B, where it has integrated longest, and the comparator at A.

On the extracted netlist the operating points of 20 of the 30 samples and of fs, sf and ss_hot do not converge
in the sign-off run of ``.ci/run`` at commit 2d6e0f0. The HBT model heats itself, and Newton's first steps from the
nets' nodesets heat the HBTs to nan unless their thermal nodes start at ambient. The testbench sets those nodes by
their schematic names, ``xdut.xcomp.xq1.t`` and the like. On the extracted netlist signoff rewrites these names as
nets, ``xdut.xcomp_xq1_t``, while ngspice names the nodes ``xdut.xcomp_xq1.t``. The nodeset is therefore lost
there, and the rows stay open with a ``tool:`` reason in ``signoff/pending``. In the same run the 10 samples that
converge give at most 0.463 mV, and tt, ff_cold and ss_cold_3v6 give 0.452 mV, 0.454 mV and 0.388 mV. ngspice's
transient fallback for a failing operating point is switched off, since it runs for minutes and can end on a false
point with milliamperes in RAMP.

Checks against a second calculation
-----------------------------------

``tests/test_prediction.py`` holds the testbench at tt on the schematic against the equation layer
(``doc/equations.rst``). The layer's comparator relation, 2 (2 kT/g_m + 4 kT r_b) with the folding sources and
loads over the half circuit's bandwidth, is 0.7 % above the testbench's ``comp_mid_mv``. The ramp term is 4.4 %
above ``ramp_high_mv`` and the total 4.1 % above ``total_mv``. Each is held within 15 %, so a factor of 2 in a
noise power fails, and so do the planted faults ``noise_factor_two`` and ``gamma_kt_swap``.

``tests/test_noise.py`` holds the post script against a hand calculation on flat spectra, and checks that a null
beyond the search's range fails the run on the cell itself.

Tail cut to a tenth
-------------------

``tests/faults/tail_tenth.patch`` draws the tail MNT a tenth as wide, 2 uA in place of 20 uA. The ``[[fault]]``
entry expects ``spec:input_noise`` to fail. On the schematic the testbench gives 1.04 mV at ff_cold to 2.23 mV at
ss_hot under the fault, so the row fails at every corner that converges (ss_cold_3v6 does not). On the extracted
netlist the 10 samples that converge under the fault give at least 1.35 mV. The equation layer predicted 1.04 mV
to 1.60 mV.

The entry runs only with ``signoff run --release``. Sign-off judges a fault against the row passing without it,
and on the extracted netlist ``input_noise`` does not pass clean until its operating points converge, so CI could
not judge the fault. Its run of the row on the copy with the fault alone took 17 min 45 s on eight cores, and the
clean copy runs the row once more. The fault stays
open in ``signoff/pending`` with its figures.

The transient-noise testbench of ``doc/jitter.rst`` checks the total a second way. Its 200 ramps at tt give 0.497
mV against the 0.465 mV of this testbench. The difference is the reset path, which turns the ramp side's current
noise into noise on the reset level. This testbench leaves that out, and the case is listed as
``miss:noise_reset_path``.
