Noise testbench
===============

The noise testbench measures the input-referred noise of the voltage-to-time cell at the crossing, which the rows
``input_noise`` (30 samples at tt) and ``input_noise_corners`` (six corners) hold at 1.0 mV rms. The noise has
three parts. The comparator's own noise moves its decision. The ramp source's current noise moves RAMP, through the
reset path before RST falls and on the ramp capacitor after it. The reset leaves kT/C on the capacitor. The driver
``boats/noise.py`` adds them as a root sum of squares at A (1.1 V), mid-window (1.6 V) and B (2.1 V), and reports
the worst of the three.

The testbench is a ``command`` bench of ``signoff/vtc.toml``. The driver writes its own ngspice decks around the
netlist that signoff hands it, from ``benches/noise.sp`` and ``benches/noise_crossing.control``, and runs them in
the run's folder beside the kit's ``.spiceinit``.

Operation
---------

Each run is two ngspice processes, the search and the crossings. Both use the circuit of ``benches/noise.sp``, in
which one swept voltage, PATH, sets RST, the level at which RAMP is held and VIN through behavioural sources. RAMP
is held through a noiseless 1 ohm from the level.

============  =========================================================================================
Step          What the testbench does
============  =========================================================================================
1             A power-up transient of 3 us with RST asserted and RAMP free gives the reset level and the
              voltage of every net that the later analyses take as a nodeset, the HBTs' thermal nodes
              included
2             One DC sweep of PATH follows the solution along the conditions below
3             The driver finds the reset level and the reset path's resistance where the held RAMP draws
              no current in reset, and the first stage's null at each level
4             At each level, with VIN 3 mV above the null and the sweep's voltages as nodesets, ``.noise``
              at the first stage's differential output from VIN, and ``.noise`` of the current into the
              held RAMP from the holding source, each from 1 kHz to 2 GHz
============  =========================================================================================

===========  ===========================================================================================
PATH         Conditions
===========  ===========================================================================================
0 to 8       RST asserted, RAMP held from 20 mV below to 20 mV above the transient's reset level
8 to 48      RST falls
48 to 72     RAMP moves to A
72 to 132    VIN sweeps from 60 mV below to 60 mV above RAMP at A, in 2 mV steps
132 to 232   RAMP moves to mid-window in 5 mV steps, VIN 60 mV above it
232 to 292   VIN sweeps from 60 mV above to 60 mV below RAMP at mid-window
292 to 392   RAMP moves to B, VIN 60 mV below it
392 to 452   VIN sweeps from 60 mV below to 60 mV above RAMP at B
===========  ===========================================================================================

A DC sweep pays for one operating point and then follows the solution from point to point. On the R/C-extracted
cell every fresh operating point needs gmin or source stepping, about 1.3 s each at tt, and the secant search of
the schematic's testbench needed a dozen at each level. Coarser steps along PATH let Newton lose the solution
between points, and each loss costs a fresh operating point.

The null is the zero of the first stage's output difference, found by a cubic through the four sweep points
about its sign change. The spectra are taken 3 mV above it, with RAMP just below VIN as before a crossing. At the
null itself the later stages sit at their trip, where on the extracted cell their current through the rails'
resistance moves the first stage, and ngspice found a second solution there at B with the first stage's gain at
0.22 in place of 7.2. At 3 mV the first stage's gain is within 1 % of its value at the null.

Each ``.noise`` keeps its operating point (``keepopinfo``), which the driver holds to the sweep's solution. The
first stage's output there must agree with the sweep's within 1 mV, the ramp current within 1 %, and the gain at
1 kHz, onoise over inoise, with the sweep's slope within 5 %. The node's capacitance is the holding source's
admittance at 10 MHz over 2 pi times 10 MHz.

Gmin stepping on the extracted cell fails now and then, at one point and not at its neighbour. A crossing whose
operating point fails, or whose analyses leave the search's solution by one of the agreements above, is taken again
with 400 Newton iterations a gmin step in place of 50, then at 4.5 mV above the null, and last with 1 Tohm from
every node to ground (``rshunt``). The last attempt was added for the crossing at B at ff_cold, which failed the
first three on the cell with the shielded RAMP run. At that corner the shunts moved the spectra at A and mid-window
by less than 2e-4. A search whose sweep fails is run again with 400 iterations a point, then with the shunts as
well, then with the shunts alone, as the next section explains. The figure ``retries`` counts these.

Lost searches at ff_cold
------------------------

At ff_cold about half the searches lose their sweep at the first attempt. The loss comes where the sweep passes a
null. There the first stage's output goes through the second stage's trip, and the output inverters switch. On
sample 220270002 of the draw below the sweep held every point up to PATH 261, with VIN 2.0 mV above RAMP at
mid-window and Y at 0.21 V, and Newton's step to PATH 262 failed. Swept from PATH 255 in steps of 0.01, Y rises to
0.55 V within the next 40 uV of VIN, and the step after that fails too. On the sweep that held, with the shunts
below, Y stands at 3.58 V at PATH 262. After the failed step ngspice tries dynamic gmin, true gmin and source
stepping, and all three fail, so the sweep stops there.

The three samples that gave no figure lost both attempts of that time, none and ``itl2=400``, at the same trip:
220270002 and 220270036 at mid-window, 220270020 at B. An earlier account said that their first search converged,
which was wrong. Smaller steps do not help. In steps of 0.0005 from PATH 255 the sweep on sample 220270002 fails at
its second point. Which samples lose the sweep depends on the options, that is on Newton's iterates, more than on
where the null lies. Runs of the 41 first searches of the draw at ff_cold, with the decks of the sign-off run, gave
these losses.

=========================================  ==============
Options of the search                      Sweeps lost
=========================================  ==============
none                                       23 of 41
``itl2=400``                               5 of 41
``rshunt=1e12``                            2 of 41
``itl2=400 rshunt=1e12``                   0 of 41
=========================================  ==============

No sample lost all four. Two other repairs were tried on those decks and fail as well. A sweep taken up again
one or two points past the lost one, from a fresh operating point with the last good point's voltages as nodesets,
failed on five of the six cases. A slow transient along PATH, 50 ns a step of PATH, crossed the trips on 32 of the
41 and stopped at "timestep too small" in Q2 or QD on the other nine. A probe with the HBTs' self-heating turned off
still lost the sweep on two of the three samples, so the thermal nodes are not the cause alone.

The driver therefore takes a lost search again with other options, in the order of ``SEARCHES``: none,
``itl2=400``, ``itl2=400 rshunt=1e12`` and ``rshunt=1e12``. The first two are the attempts that the driver made
before, so a run that found its figures then finds the same ones now. The 1 Tohm shunts draw under 4 pA from any
node. Taking the search with the shunts alone on runs that had found their figures without them moved
``total_mv`` by at most 2.5e-4 on samples 220270001, 220270004 and 220270010 at ff_cold and on the nominal and
sample 220270001 at ss_hot. On sample 220270010 the crossings then needed one attempt more, and ``comp_mv`` moved
by 0.5 %. A search that loses its sweep four times fails the run.

``make noise-draw`` runs the draw that found the loss, ``signoff sim signoff/vtc.toml noise --corner ss_hot,ff_cold
--samples 40 --seed 22122027``, outside CI. CI draws its noise samples at tt alone. The table gives that draw on
the cell and driver of commit 66f9751.

=============  ==================  ====================  ==================================  ==================
Corner         Runs                ``total_mv`` (mV)     Runs whose search took 1, 2, 3      Worst
=============  ==================  ====================  ==================================  ==================
ss_hot         nominal and 40      0.475 to 0.498        41, 0, 0                            sample 220270014
ff_cold        nominal and 40      0.475 to 0.504        18, 20, 3                           sample 220270014
=============  ==================  ====================  ==================================  ==================

All 82 runs give their figures. Before the repair the same draw lost samples 220270002, 220270020 and 220270036 at
ff_cold, and the other 38 runs at ff_cold give the same figures as then, digit for digit. The three that were lost
give 0.485 mV, 0.483 mV and 0.493 mV, each found with its search's third attempt.

Node names
----------

The deck names the cell's nodes as the schematic does, such as ``xdut.xcomp.e`` for the emitter node and
``xdut.xcomp.xq1.t`` for the thermal node of Q1 inside the kit's npn13G2 subcircuit. Before a run the driver looks
each one up in the netlist in hand and writes it as ngspice will name it.

=====================  ========================  ==========================
Netlist                Net ``xcomp.e``           Thermal node ``xcomp.xq1.t``
=====================  ========================  ==========================
schematic (xschem)     ``xdut.xcomp.e``          ``xdut.xcomp.xq1.t``
extracted (flat)       ``xdut.xcomp_e``          ``xdut.xcomp_xq1.t``
=====================  ========================  ==========================

A flattened netlist joins the path with underscores down to a kit device, whose own nodes keep their dot. A node
that the netlist lacks fails the run before ngspice starts, and a nodeset that ngspice reports on a non-existent
node fails it after. On the R/C-extracted netlist a net is split into pieces joined by the wires' resistance, and
a nodeset reaches the piece that carries the net's name. The other pieces follow it through wire resistances of a
few ohms.

Quantities
----------

==================  =====================================================================================
Quantity            From
==================  =====================================================================================
slope s             ramp current over the RAMP node's capacitance, at each level
window              the integral of 1/s from A to B, by the trapezoid rule over the three levels
band                1 kHz to 1/(2 t_b), with t_b the window over 2^8
comparator          the root of the first stage's output noise integrated over the band, over the gain
ramp source         the root of the current noise density S(f) times the kernel below, integrated over the band
kT/C                with C the RAMP node's capacitance at A, at the corner's temperature
reset path          R, the change of the reset level with the held RAMP's current, from the sweep
==================  =====================================================================================

The kernel of the ramp source is::

    | R / (1 + j w R C_A) + (exp(j w T) - 1) / (j w C) |^2

with T the time from the reset level to the crossing, C the RAMP node's capacitance at the crossing and C_A at A.
The first part is the reset level's move under the same current while RST is asserted, and the second its
integral on the capacitor after the release. With R = 0 it is sin^2(pi f T) / (pi f C)^2, *Time-Based Analog to
Digital Converters*, Section 4.7, equation 4.10, with the measured spectrum in place of a white density. Noise
slower than a conversion moves the crossing by R + T/C per ampere, which at tt is 0.13 more than T/C alone.

Figures
-------

=======================  ======================================================================================
Figure                   Meaning
=======================  ======================================================================================
``total_mv``             root sum of squares at the worst of the three crossings, judged by ``input_noise`` and
                         ``input_noise_corners``
``comp_mv``              comparator term at that crossing
``ramp_mv``              ramp source term at that crossing, through the reset path and the capacitor
``ramp_capacitor_mv``    the same on the capacitor alone, from the reset level
``total_capacitor_mv``   the total with that ramp term, as the optimiser's testbench takes it
``ktc_mv``               kT/C
``worst_level_v``        the level of that crossing
``window_ns``            window from the measured slopes
``band_high_mhz``        top of the noise band
``reset_level_v``        the DC reset level
``reset_path_kohm``      R
``retries``              operating points and searches taken again
``total_low_mv``         the total at A, and likewise ``_mid`` and ``_high``, with ``comp_``, ``ramp_`` and
                         ``offset_`` at each level; the offset is the null's
=======================  ======================================================================================

The driver fails the run when a file is missing or garbled, when a value is not a finite number, when the sweep's
table lacks a column or a row, when the held RAMP's current in reset does not change sign exactly once or rises
with its level, when the DC reset level lies more than 5 mV from the transient's, when the first stage does not
cross its null within 60 mV of each level or crosses it more than once, when an analysis leaves the sweep's
solution, when an operating point fails four times, when the search loses its sweep four times, and when a spectrum lacks 1 kHz or 10 MHz or does not span
the band.

Results
-------

The figures come from the sign-off run of ``.ci/run`` at commit 3a8ef89 on the R/C-extracted netlist. Every
corner and all 30 samples at tt converge. The run at commit 66f9751 gave the same figures and retries.

=============  ==========  ==========  ==========  ==========  =====================  =============  ========
Corner         comp_mv     ramp_mv     ktc_mv      total_mv    ``ramp_capacitor_mv``  R (kohm)       retries
=============  ==========  ==========  ==========  ==========  =====================  =============  ========
tt             0.154       0.465       0.045       0.492       0.422                  14.7           0
ss_hot         0.178       0.449       0.046       0.485       0.399                  17.6           0
ff_cold        0.123       0.470       0.041       0.488       0.434                  12.4           4
sf             0.160       0.452       0.043       0.482       0.409                  15.0           0
fs             0.148       0.480       0.047       0.504       0.436                  14.5           0
ss_cold_3v6    0.113       0.406       0.038       0.423       0.368                  13.1           1
=============  ==========  ==========  ==========  ==========  =====================  =============  ========

Each corner's worst crossing is B. Over the 30 samples at tt the totals run from 0.480 mV to 0.506 mV, the worst
at sample 9, so ``input_noise`` holds with 0.494 mV to spare and ``input_noise_corners`` with 0.496 mV at fs.
Of the 36 runs, 27 needed no retry, 7 one, 1 two and 1 four. That one is ff_cold, whose search ran twice and whose
crossing at B came only at the last attempt, with the shunts. The ramp source dominates at B, where it has
integrated longest, and the reset path adds 8 % to 13 % to its term.

At tt on the schematic (``python -m boats.noise --corner tt``) the comparator gives 0.178 mV, the ramp source
0.470 mV and kT/C 0.045 mV at B, for a total of 0.505 mV, with R = 14.6 kohm. The same cell gave 0.465 mV before
the reset path was in the ramp term.

Each noise run prints the time of its ngspice processes to ``command.log``. At tt on the extracted netlist the
search took 5.1 s and the crossings 9.0 s in the two-core run of commit 3a8ef89 in ``doc/ci_time.rst``, 7.8 s and
9.6 s in that of commit 2795d75, and 5.9 s and 8.6 s in that of commit 1f268e8.

Checks against a second calculation
-----------------------------------

``tests/test_prediction.py`` holds the testbench at tt on the schematic against the equation layer
(``doc/equations.rst``). The layer's comparator relation, 2 (2 kT/g_m + 4 kT r_b) with the folding sources and
loads over the half circuit's bandwidth, is 2.8 % above ``comp_mid_mv``. The layer's ramp term integrates on the
capacitor alone and is 5.6 % below ``ramp_high_mv``, and its total 4.2 % below ``total_mv``. Each is held within
15 %, so a factor of 2 in a noise power fails, and so do the planted faults ``noise_factor_two`` and
``gamma_kt_swap``.

``tests/test_noise.py`` holds the driver's figures against hand calculations: flat spectra for the comparator,
the ramp on the capacitor and kT/C, and noise between 1 kHz and 2 kHz alone for the reset path, where a sign
slip in R + T/C would miss by 30 %. It runs the secant search of the schematic's testbench
(``tests/cases/noise/secant_search.sp``) at tt on the schematic, and the sweep's nulls lie within 0.1 mV of its
offsets at each level.

``tests/test_stack_noise.py`` takes the files of the tt run in the sign-off run of commit ccc44fa, the spectra,
the search and the reset level, and gives the figures that the run printed within 0.1 %. It holds every figure of
the noise and jitter drivers on those files within 0.1 % of the hand-written integration, interpolation and fit
that numpy and scipy replaced, which it keeps in ``tests/cases/stack/before_numerics.py``.

The transient-noise testbench of ``doc/jitter.rst`` checks the total a second way, with its own measure of the
reset path.

Running it
----------

Outside signoff the driver runs at a corner of the limits file, with that corner's models and no mismatch, and
prints the figures.

=============  ===========================  ============================================
Option         Default                      Meaning
=============  ===========================  ============================================
``--corner``   none, the run is signoff's   a corner of ``signoff/vtc.limits.toml``
``--netlist``  ``build/netlist/vtc.spice``  the cell's netlist
``--out``      ``build/noise``              folder of the decks, logs and spectra
=============  ===========================  ============================================

Under signoff it reads ``SIGNOFF_NETLIST``, ``SIGNOFF_HEADER``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD`` and
``SIGNOFF_TEMP``, and writes into the run's folder. Each ngspice process's time goes to ``command.log``.

Tail cut to a tenth
-------------------

``tests/faults/tail_tenth.patch`` draws the tail MNT a tenth as wide, 2 uA in place of 20 uA. The ``[[fault]]``
entry expects ``spec:input_noise_corners`` to fail, six runs on the copy with the fault, since one corner past the
row already shows the fault. The equation layer predicted 1.04 mV to 1.60 mV.

Under the fault the extracted cell gives 0.77 mV to 1.86 mV over the six corners, the largest at ss_hot, and four
of the six are past the row, in the faults group of the same sign-off run.
