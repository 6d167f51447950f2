Transient-noise check of the noise figure
=========================================

The jitter testbench simulates conversions of the voltage-to-time cell with noise sources in the transient and
measures how far the crossing time spreads. The spread times the slope of RAMP is the input-referred noise of the
conversion, and it is held against ``total_mv`` of the noise testbench, which comes from ``.noise`` alone. ngspice
generates no transient noise from the kit's device models, so the testbench injects sources whose densities come
from the noise testbench's spectra at its worst crossing. The testbench is ``benches/jitter.sp`` and its driver is
``boats/jitter.py``.

Testbench
---------

The cell is connected as in the noise testbench. VIN comes from a source at the worst crossing level plus the
offset that nulls the first stage, or 3 mV more where the noise testbench took its spectra, OUT drives 50 fF, and
RAMP is either held through a noiseless 1 mOhm resistor or left free. The driver runs the testbench several times, each run as its own ngspice process on one thread, in its
own folder beside the kit's ``.spiceinit``.

==============  ==================  ==================  ==========================================================
Run             RAMP                RST                 What it gives
==============  ==================  ==================  ==========================================================
noise           held at each level  low, and high for   the spectra, gain, capacitance and figures of the
                                    the reset level     noise testbench (``doc/noise.rst``) at the corner
settling        held, or free       low, or high        node voltages after a 4 us power-up from 0 V, used as
                                                        nodesets for the operating points of the other runs
response        held 3 mV above     low                 the first stage's response to VIN from 1 kHz to 2 GHz
                the null
static          held 3 mV above     low                 4 us of the first stage's output with the noise sources on
                the null
probe           free                falls at 100 ns     two ramps without noise, one with 10 nA into RAMP
ramps           free                falls at 100 ns     one conversion each, with its own draw of the sources
==============  ==================  ==================  ==========================================================

Every run after the settling runs starts from its operating point, with a time step of at most a quarter of the
noise step. A ramp runs until 50 ns after the noise testbench's time from the reset level to the crossing.

Noise sources
-------------

Three sources carry the noise. The comparator is a voltage in series with VIN, the ramp side is a current into
RAMP, and kT/C is a charge into RAMP 10 ns after RST falls.

==========  ==========================================================  ==========================================
Source      Density                                                     Fitted at tt
==========  ==========================================================  ==========================================
comparator  the first stage's output noise over the square of its       9.8 nV/rtHz white, rising as f^2 to
            response, frequency by frequency                            17 nV/rtHz at 656 MHz, worst fit error 4.3 %
ramp        the current noise into the held RAMP                        0.72 pA/rtHz white, 1/f and a bump near
                                                                        1 MHz, worst fit error 4.8 %
kT/C        a charge of rms sqrt(kT C) on the capacitance at the        0.092 fC
            lowest crossing, as the noise testbench takes it
==========  ==========================================================  ==========================================

Each density is fitted from 100 kHz to a top frequency as a white part and five first-order sections with corners at
100 kHz, 316 kHz, 1 MHz, 3.16 MHz and 10 MHz, by non-negative least squares on the relative error (scipy's
``nnls``). The comparator's fit also has a part that rises as f^2 and reaches the top of the noise testbench's band.
The ramp's fit stops at 30 MHz. Below 100 kHz each source is a constant drawn for each ramp, whose variance is what
the spectrum holds from 1 kHz to 100 kHz less what the fitted parts hold there. A conversion lasts about 0.23 us, so
noise below 100 kHz stays constant within it.

The driver draws each source as samples one noise step apart, and ngspice joins them by straight lines. The noise
step is t_b = window/256 = 0.762 ns, so its band ends at 1/(2 t_b) = 656 MHz as the noise testbench's does. A
white part has rms sqrt(S/(2 t_b)) at each sample, as trnoise has. A section is a first-order process sampled at
t_b whose state starts from a draw of its stationary spread. The f^2 part is the voltage across a 1 uH inductor
that carries white current. The draws come from Python's generator with a fixed seed for each run.

trnoise is not used, because ngspice 45 on this machine draws trnoise and trrandom from a generator that no seed
reaches. ``setseed``, ``set rndseed`` in ``.spiceinit`` or in the control block and ``.option seed`` were tried,
and two runs of one deck gave different noise each time. Its 1/f generator also spans only the frequencies of one
run, down to about 1/tstop, and would leave out the band from 1 kHz to a few hundred kHz that carries about half
of the ramp term.

The sources leave out four things.

* noise of the second stage and the output inverters, which the noise testbench leaves out as well
* the correlation between the comparator and the ramp side, which the noise testbench adds in power as well
* the ramp current's rise above 30 MHz, which the integration on the capacitor leaves at about a thousandth of the
  ramp term
* the noise of the reset path itself, since the switch and its bias carry no source during reset

The fitted parts continue below 1 kHz, which adds about a thousandth to the ramp term's variance.

Static case
-----------

VIN and RAMP are held where the noise testbench took the first stage's spectrum, and the record of the first stage's differential output
lasts 4 us from 100 ns after the operating point. Its variance over time about its mean is held against the
noise testbench's output spectrum S(f), integrated over the table as

    S(f) sinc^4(pi f t_b) (1 - sinc^2(pi f T))

with T the record's length. The first factor is the shape of samples joined by straight lines, which weighs the
band's top down, and the second is the loss of the record's mean. The two must agree within 5 %. The record's
standard error, from the scatter of its eight equal blocks, is about 1 %.

Ramps
-----

Each ramp starts from the operating point at reset, with VIN at the worst level. RST falls at 100 ns, and the
sources, the charge and the slow constants are drawn for that ramp alone from the seed times 1000003 plus the
ramp's number. The driver reads three crossing times, the first stage's output difference rising through zero,
OUT rising through VDD/2 and RAMP rising through VIN, and the slope of RAMP over 10 ns on either side of its
crossing.

The figure held against ``total_mv`` is the spread of the first stage's crossings times the mean slope, and the two
must agree within 25 %. The first stage's crossing is taken because the noise testbench's comparator term is the
first stage's output noise, and the sources stand for that stage and the ramp. OUT also carries the later
stages' filtering of that noise, but none of their own noise, which no source here models. Its spread is reported
as ``out_jitter_mv``.

The reset path
--------------

A constant current into RAMP moves the reset level before it is integrated on the capacitor, since during reset
it flows through the reset switch and the path behind it. The probe runs measure the move. At tt the reset level
rises by 0.147 mV under 10 nA, which gives a reset path of 14.65 kOhm. Noise slower than a conversion then moves
the crossing by R C/T = 0.13 more than the capacitor alone would, and the fitted ramp source's term grows from
0.424 mV to 0.469 mV. The noise testbench carries its measured spectrum through the same path, with R from the
slope of the held RAMP's current in reset, 14.62 kOhm at tt on the schematic. The figure ``expected_mv`` is what
the drawn sources should give with the reset path. It adds the comparator's output spectrum through the source's
shape over the gain, the fitted ramp source through the reset path and the capacitor, and kT/C.

Results at tt
-------------

The figures come from ``make characterise`` at commit 50a6a37, 200 ramps on the schematic's netlist at tt.

===============================================  ============  ==============
Static case                                      Value         Ratio
===============================================  ============  ==============
``.noise`` through the source's shape            1.120 mV
transient record                                 1.132 mV      1.010 +- 0.012
``.noise`` over the band 1/T to 1/(2 t_b)        1.270 mV      0.891
===============================================  ============  ==============

==============================================  ============  ============
Ramps                                           50 ramps      200 ramps
==============================================  ============  ============
slope of RAMP at the crossing                   5.120 V/us    5.120 V/us
spread of the first stage's crossings           95.2 ps       97.3 ps
``jitter_mv``                                   0.487 mV      0.498 mV
``total_mv`` of the noise testbench             0.505 mV      0.505 mV
ratio to ``total_mv``                           0.97 +- 0.10  0.99 +- 0.05
``expected_mv`` with the reset path             0.496 mV      0.496 mV
ratio to ``expected_mv``                        0.98          1.00
spread of OUT's crossings times the slope       0.456 mV      0.465 mV
==============================================  ============  ============

The 50 ramps are the first 50 of the 200, with the same seeds, as ``tests/test_jitter.py`` runs them. Over the
200 ramps, RAMP's own crossing spreads by 0.460 mV against 0.471 mV expected with the reset path and kT/C. The
first stage's crossing follows it with a spread of 0.157 mV against 0.157 mV expected from the comparator's
source. OUT follows RAMP with a spread of 0.109 mV only, since the later stages do not follow the fastest part of
the first stage's noise.

What the agreement shows
------------------------

The static case shows that the comparator's source, drawn from the output spectrum and the response, gives the
first stage's ``.noise`` output in a transient. Against the band without the straight-line shape the ratio would
be 0.89, and a factor of 2 in the source's density would move it by 41 %. The ramps show that the noise
testbench's assembly of the terms at the worst crossing, the kernel through the reset path and on the capacitor,
and kT/C, matches the spread of real conversions. The ramp term is 87 % of the total variance, so the ramps resolve
the ramp term and barely the others. The table gives the ratio that the measured 0.498 mV would have against a
``total_mv`` with a planted error, each total computed from the noise testbench's terms at tt with that one term
changed.

=====================================================  ============  ==========
Error in the noise testbench                           total_mv      Ratio
=====================================================  ============  ==========
none                                                   0.505 mV      0.99
ramp term's amplitude doubled                          0.958 mV      0.52
ramp term's power halved                               0.380 mV      1.31
ramp term of the lowest crossing at the worst          0.224 mV      2.23
figures of the mid-window crossing                     0.360 mV      1.38
ramp term's power doubled                              0.690 mV      0.72
ramp integrated from A instead of the reset level      0.459 mV      1.08
reset path left out                                    0.463 mV      1.08
comparator term's power doubled                        0.535 mV      0.93
kT/C left out                                          0.503 mV      0.99
=====================================================  ============  ==========

The first five errors fail the 25 % limit. A ramp integrated from A, the reset path left out, and any error in the
comparator or kT/C terms stay inside it. The comparator term is 12 % of the variance at tt, so a factor of 2 in
its power moves the total by 6 %.

Running it
----------

``make characterise`` runs ``python -m boats.jitter`` with 200 ramps on ``build/netlist/vtc.spice`` at tt, four
processes at a time, and writes every run's folder, ``jitter.txt`` with the figures and ``ramps.txt`` with each
ramp's crossings into ``build/jitter``. It takes about four minutes on four cores. The driver ends with status 1
when either case disagrees and 2 when a run cannot be made or read. ``tests/test_jitter.py`` runs the static case
and 50 ramps on the netlist that xschem writes from the schematics, in about two minutes on four cores, beside
short cases for the readers, the statistics, the fit and the limits.

=============  ===========================  ============================================
Option         Default                      Meaning
=============  ===========================  ============================================
``--netlist``  ``build/netlist/vtc.spice``  the cell's netlist
``--corner``   ``tt``                       a corner of the limits file
``--ramps``    200                          ramps, at least 10
``--workers``  4                            ngspice processes at one time, 1 to 4
``--seed``     1                            seed of the draws, 1 or more
``--out``      ``build/jitter``             folder of the runs and results
=============  ===========================  ============================================
