Design review
=============

The plan of the voltage-to-time cell went through a review of twelve findings and a second review of three cases,
and the cell as built went through a review of three more findings. The repair of the noise rows on the extracted
cell has a table of its own. The tables keep each one with its fix and the testbench figure or run that shows it.
Figures are read from ``build/signoff/vtc/report.json`` of ``signoff run signoff/vtc.toml`` on the R/C-extracted
netlist, at the six corners and on 30 mismatch samples at tt, and for the row ``hbt_vce_cold_samples`` on 30 samples
at ss_cold_3v6. The rows named are those of ``signoff/vtc.toml`` and its locked limits. Work that a later part of the
project covers names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - An NMOS-pair second stage with resistor loads to VDD cannot pull its output below an inverter's trip, so OUT
       never rises and the inverter draws static current.
     - First-stage loads to VSS near 0.3 V, a PMOS-pair second stage with a mirror load, and an NMOS common-source
       stage with rail-to-rail output ahead of the inverters.
     - supply testbench, rows ``last_stage_low``, ``last_stage_high`` and ``out_toggles`` at every corner and their
       ``_samples`` rows over the mismatch samples. Delay testbench, rows ``out_toggles_delay`` and
       ``out_toggles_delay_samples``, one OUT edge in each of nine conversions from A to B.
   * - 2
     - serious
     - An hv-NMOS cascode with its body on VSS needs a gate above a 3.0 V supply at VIN = B and 85 C, so the pair
       loses VCE and the RAMP side saturates at the clamp.
     - Folded cascode of hv-PMOS devices in wells of their own, body on source, gates bootstrapped from E.
     - vce testbench, ``vce_window_min_v``, rows ``pair_vce_in_window`` (corners) and
       ``pair_vce_in_window_samples``. The equation layer's headroom rows ``fold_at_b``, ``vce_at_a``,
       ``cascode_drain`` and ``tail_at_a`` at every corner (``make equations``). The delay testbench's
       ``spread_ns`` at ss_hot, row ``delay_spread_corners``.
   * - 3
     - serious
     - With VIN = A, a reset edge while RAMP is high lets the off HBT's collector float and its VCE peak near 2 V.
     - Folding current above the tail keeps every cascode on; the reset limiter holds the fall to 10 mV/ns; CB ties
       the cascode gates to E, so they follow a reset edge and a collector's step does not kick them.
     - vce testbench run 1, reset edges at B and at A, rows ``hbt_vce`` (samples) and ``hbt_vce_corners``.
   * - 4
     - serious
     - RAMP below E at power-up, with IBIAS missing or with VIN high, reverse-biases the RAMP side's base-emitter
       junction past the smallest BVEBO of 1.0 V.
     - QD, an npn13G2 diode from E to RAMP; reset level 0.90 V to 1.0 V; absolute VIN range in ``doc/vtc.rst``.
     - vce testbench runs 1 (power-up at VIN = B) and 2 (IBIAS open), rows ``hbt_reverse_vbe`` (samples) and
       ``hbt_reverse_vbe_corners``.
   * - 5
     - serious
     - A 350 ns ramp phase from a 0.7 V reset level reaches B too late for inputs near B.
     - RST high 550 ns and low 450 ns; reset level at least 0.9 V; slope at least 4.5 V/us.
     - ``rst_to_out_ns`` of the delay testbench at VIN = B, rows ``rst_to_out`` (samples) and
       ``rst_to_out_corners``, and at the crossings in the run of ``signoff/vtc_crossings.toml``
       (*Delay and start-up testbenches*, "Crossings").
   * - 6
     - serious
     - A MOS top clamp conducts 17 % of the ramp current at B at ff and 85 C and moves 0.27 V when cold.
     - A 3 um by 3 um p+ in n-well junction to VCL near 1.9 V. The junction is small because its capacitance grows
       as RAMP nears VCL and bends the ramp.
     - ramp testbench, rows ``ramp_nonlinearity`` (samples) and ``ramp_nonlinearity_corners``; the ff, 85 C and
       ss, -40 C crossings in ``signoff/vtc_crossings.toml``, and the vce testbench there at ss, -40 C.
   * - 7
     - serious
     - Without the ramp cascode a long source alone may still meet the 0.1 % row, so the named fault may pass.
     - The equation layer predicts the figure first; the source is never shortened to catch the fault.
     - The equation layer's ``no_cascode`` predicts 0.016 % to 0.028 % for the source alone (``make equations``).
       ``tests/faults/ramp_no_cascode.patch`` ties MPK's source to RAMP in the schematic and the layout, and the
       faults group of ``signoff run signoff/vtc.toml`` at commit 3a8ef89 judges it on
       ``ramp_nonlinearity_corners``. The extracted cell gives 0.078 % to 0.092 % (ss_hot) under the fault,
       against 0.021 % to 0.038 % without it, so the fault passes the 0.1 % row and stands as
       ``miss:ramp_no_cascode``. The fault adds 0.047 % to 0.056 %, 2.0 to 3.5 times the prediction. The
       relation holds the source's output conductance alone, and the runs do not separate what else RAMP now
       moves, such as the source's filtered gate through its drain-gate capacitance.
   * - 8
     - serious
     - A 200-ramp transient-noise testbench at every corner and sample would take several CPU-hours.
     - Jitter leaves the sign-off testbenches; CI time is measured at each landing.
     - ``doc/ci_time.rst``. The transient-noise testbench (``doc/jitter.rst``) runs 50 ramps at tt in the tests and
       200 in ``make characterise``, outside sign-off.
   * - 9
     - serious
     - With the pair's offset of several millivolts, ``.noise`` at VIN = RAMP reads a railed comparator.
     - Per sample, VIN is searched to null the first stage, and its output noise is referred by its gain.
     - the noise testbench (``doc/noise.rst``), rows ``input_noise`` and ``input_noise_corners`` on the
       R/C-extracted netlist. Each sample's null is found at A, mid-window and B before ``.noise``, and
       ``offset_low_mv`` and its fellows give the offset found. The repair of the noise rows below made them
       converge there.
   * - 10
     - minor
     - The RAMP side's base current after the crossing lowers the slope inside the window if VIN sits mid-window.
     - The ramp testbench holds VIN 0.15 V above B.
     - ramp testbench, rows ``ramp_nonlinearity`` and ``ramp_nonlinearity_corners``.
   * - 11
     - minor
     - A large bootstrap current collapses near B at ss_hot and moves the pair current.
     - I_s is 1.0 uA, 5 % of the tail.
     - vce testbench rows above; the delay testbench's ``spread_ns`` at ss_hot, row ``delay_spread_corners``,
       and over the samples, row ``delay_spread``.
   * - 12
     - minor
     - With a large I_s and the tail cut to a tenth, E rises above both bases and the pair carries nothing, so the
       fault gives a dead circuit instead of a noise figure.
     - I_s at most 1 uA.
     - The equation layer's ``tail_tenth_total`` predicts 1.04 mV to 1.60 mV against the 1.0 mV row
       (``make equations``). With ``tests/faults/tail_tenth.patch`` the noise testbench gives 1.04 mV at ff_cold to
       2.23 mV at ss_hot on the schematic, so the pair still carries current and the row fails. The faults group
       of each sign-off run judges the fault on ``input_noise_corners``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - Case
     - Outcome
     - Covered by
   * - 1
     - Current of the E-to-RAMP diode during reset at 85 C with VIN = B moves the ramp's start with VIN.
     - Held at the sign-off corners: the reset level rises to 1.0 V at ss_hot, where the diode carries 5.5 nA at
       the end of a reset. At the ff, 85 C, 3.0 V crossing the diode carries 388 nA and lifts the
       reset level with VIN, to 0.95 V with VIN 0.15 V above B in the ramp testbench; that case is listed as
       ``miss:reset_diode_ff_hot``.
     - vce testbench, ``reset_diode_na``, row ``reset_diode_current`` at every corner and in
       ``signoff/vtc_crossings.toml``. The delay testbench's straight-line error of RST-to-OUT over nine inputs,
       rows ``conversion_nonlinearity`` and ``conversion_nonlinearity_samples``. At the ff, 85 C, 3.0 V crossing
       it is 0.387 %, since the reset level at VIN = B stands 6.2 mV above its level at the other inputs, so the
       miss keeps both figures.
   * - 2
     - With VIN at 0.9 V or 0 V and RAMP at the clamp, the VIN side's reverse VBE passes 1.0 V.
     - Fixed with DV, a junction diode from E to VIN. An HBT diode there would itself be reverse biased by VIN - E,
       a VBE at high current, when VIN is high and the supply off, so a junction, which stands that voltage, took
       its place. The VIN driver sinks up to 14.5 uA when VIN is below the window and RAMP high.
     - vce testbench run 3: power-up with VIN at 0 V, then ramps at VIN = 0.9 V; rows ``hbt_reverse_vbe``,
       ``hbt_reverse_vbe_corners`` and ``hbt_vce_corners``; ``vin_sink_ua``.
   * - 3
     - The shaper's baseline, polarity and gain are not fixed, so it can meet its own rows and miss the
       converter's window.
     - Not built yet. ``doc/csa.rst`` fixes the port table: electrons in, positive pulses, baseline 1.15 V, peak at
       most 2.1 V at 16 fC.
     - ``csa:shaper_drives_vtc``.

Review of the built cell
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - serious
     - The collectors sat at X = E + I_s R_s with I_s the 1.0 uA difference of a 2.5 uA and a 1.5 uA mirror through
       800 kohm of rhigh. The resistor rises by a third from 27 C to -40 C and the small mirrors' mismatch came
       through the difference 2.5 times, so the pair's VCE reached 1.65 V at ss, -40 C, 3.6 V on one sample.
     - RS is 684 kohm of rppd, which moves by 2 % over temperature, in an n-well tied to E. MPS gives 1.25 uA and
       the replica sink MNG 0.31 uA, long devices both, so I_s is 0.94 uA and the offset is 0.62 V at tt. The
       cascodes are 20 um wide, and the replica has the current density of a fully switched cascode.
     - rows ``hbt_vce_cold_samples`` (30 samples at ss_cold_3v6), ``hbt_vce`` and ``hbt_vce_corners``;
       ``pair_vce_in_window`` and its samples; the offset table of *Sizing of the voltage-to-time cell*; the crossings run at ss,
       -40 C with 3.0 V and 3.6 V and at ff, 85 C, 3.0 V, each with 30 samples.
   * - 14
     - moderate
     - With IBIAS open the common-source output Y floated near 1.4 V and the inverters drew about 80 uA.
     - RY, about 2.5 Mohm of rhigh from Y to VSS, holds Y low without bias. In operation MPL overrides it and it
       adds up to 1.3 uA while OUT is high.
     - vce testbench run 2, rows ``open_bias_supply`` (at most 1 uA) and ``open_bias_out_low`` (at most 0.3 V) at
       every corner.
   * - 15
     - moderate
     - After the crossing at a low VIN, Q2 saturates near the top of the ramp and DV conducts, so VIN sinks a
       current that depends on the signal.
     - The drive that VIN needs is written into "Driving VIN" of *Voltage-to-time cell* and the output levels of
       *Charge-sensitive amplifier and shaper*.
     - vce testbench run 1, figures ``vin_before_*_na``, ``vin_after_*_na`` and ``vin_settled_*_na`` at B,
       mid-window and A; the shaper-drives-cell testbench, pending as ``csa:shaper_drives_vtc``.

Repair of the noise rows
------------------------

The noise rows were signed off on the schematic alone. On the extracted netlist most of their operating points
failed. The repair made the testbench a ``command`` bench and extracted the cell with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Failing case
     - Fix
     - Covered by
   * - On the extracted netlist 20 of 30 samples and fs, sf and ss_hot lost their operating points. The deck set
       the HBTs' thermal nodes to ambient by their schematic names, signoff rewrote those as nets that do not
       exist, and ngspice ignores a nodeset on a missing node with a warning.
     - The driver writes the decks around the netlist in hand and names each node as that netlist has it. A node
       that the netlist lacks, or a nodeset that ngspice reports lost, fails the run.
     - rows ``input_noise`` and ``input_noise_corners``; ``tests/test_noise.py`` on a schematic and a flat
       netlist, with a missing thermal node.
   * - On the R/C-extracted cell every fresh operating point needs gmin or source stepping, and some fail. A run
       of the secant search took 108 s at tt there and ended at B 0.69 mV off its null, with the first stage's
       gain at 1.04 in place of about 7. At the null itself the later stages sit at their trip, and a noise
       analysis there found a solution with the gain at 0.22.
     - One DC sweep along PATH finds the three nulls and the reset level. The spectra are taken 3 mV above each
       null, RAMP is held through 1 ohm in place of 1 mohm, the plain Newton step is left out, and an operating
       point that fails is taken again with 400 iterations a gmin step. Each analysis is held to the sweep's
       solution.
     - rows ``input_noise`` and ``input_noise_corners``; the figure ``retries``; the test that holds the sweep's
       nulls to the secant search's within 0.1 mV at tt.
   * - The ramp term left out the reset path, through which the ramp side's current noise moves the reset level,
       so the testbench gave 0.465 mV at tt on the schematic against 0.497 mV from 200 transient-noise ramps.
     - The sweep's reset segment gives the path's resistance, and the ramp term carries the current through it as
       well as through the capacitor.
     - ``ramp_mv`` and ``reset_path_kohm``; the hand calculation of the reset path in ``tests/test_noise.py``;
       the ratio of ``doc/jitter.rst``.
   * - A run of the vce testbench at ss_cold_3v6 over 40 samples left ``reset_diode_current`` unmeasured, since
       its values of about 0.001 nA looked to signoff like figures without their unit's prefix.
     - ``reset_diode_na`` is listed in the vce bench's ``as_printed``.
     - row ``reset_diode_current``; the same run (``signoff sim signoff/vtc.toml vce --corner ss_cold_3v6
       --samples 40 --seed 21122027``) on the R/C-extracted cell measures it, 0.0014 nA at the nominal corner.
   * - A draw of 40 samples at ff_cold left ``input_noise`` without a figure on three of them. Their searches lost
       the sweep where it passes the later stages' trip near a null, on both attempts.
     - A lost search is taken again with 1 Tohm from every node to ground, with and without 400 iterations a
       point, after the two attempts of before.
     - ``make noise-draw`` (``doc/noise.rst``), which gives all 82 runs their figures; the search tests of
       ``tests/test_noise.py``.

Figures
-------

The worst value of each row above, on the R/C-extracted netlist, from ``signoff run signoff/vtc.toml`` in
``.ci/run`` at commit 3a8ef89: at the six corners, and over the 30 mismatch samples at tt, and at ss_cold_3v6 where
a row draws them there.

==============================  =======  =======================  ==============================
Row                             Finding  Worst corner             Worst sample
==============================  =======  =======================  ==============================
``last_stage_low``              1        0.045 V at sf            0.045 V
``last_stage_high``             1        0.026 V at sf            0.020 V
``out_toggles``                 1        5 at every corner        5 in every sample
``out_toggles_delay``           1        9 at every corner        9 in every sample
``pair_vce_in_window``          2        0.533 V at sf            0.544 V
``delay_spread``                2, 11    0.180 ns at ss_cold_3v6  0.180 ns
``hbt_vce``                     3, 13    1.095 V at ss_cold_3v6   1.000 V at tt, 1.103 V at ss_cold_3v6
``hbt_reverse_vbe``             4        0.958 V at ff_cold       0.903 V
``rst_to_out``                  5        264.1 ns at sf           266.5 ns
``ramp_nonlinearity``           6, 10    0.038 % at ss_hot        0.032 %
``input_noise``                 9        0.504 mV at fs           0.506 mV
``open_bias_supply``            14       0.0019 uA at ss_hot      not run
``open_bias_out_low``           14       8.9 uV at ff_cold        not run
``reset_diode_current``         case 1   5.2 nA at ss_hot         not run
``conversion_nonlinearity``     case 1   0.074 % at ff_cold       0.071 %
``startup_lost``                         1 at ss_hot              0
==============================  =======  =======================  ==============================

At the crossings, run outside CI with 30 samples at ss, -40 C with 3.0 V and 3.6 V and at ff, 85 C, 3.0 V, the
largest VCE of any HBT is 1.101 V (ss, 3.6 V) and the smallest VCE of the pair in the window 0.458 V (ff, 85 C).
Those runs are ``signoff sim signoff/vtc_crossings.toml ramp vce supply --corner cross_ss_cold_3v0,ss_cold_3v6
--samples 30`` and ``signoff sim signoff/vtc_crossings.toml vce --corner cross_ff_hot_3v0 --samples 30``.
