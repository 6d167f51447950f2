Equation layer
==============

The equation layer turns the specification, the design targets and the sizes file into the numbers that size the
voltage-to-time cell, and checks the headroom, timing and noise limits of the plan at every corner. Its relations
are sympy expressions in ``boats/equations.py``. The device values that they need (VBE, VGS, VSG, gm, saturation
voltages, resistor and capacitor values, noise densities) come from one short ngspice run of the kit's devices at
each corner, ``boats/devices.sp``, in which every device sits alone at the bias that the mirror ratios of
``design/vtc.sizes.toml`` give it. No number of the plan is typed into the layer.

Running it
----------

===============================  ==================================================================================
Command                          What it does
===============================  ==================================================================================
``make equations``               makes the virtual environment if needed and runs ``python -m boats equations``
``python3 -m boats equations``   prints the system numbers, the branch currents, every figure at each corner with its
                                 formula, and the limits with their worst corner
===============================  ==================================================================================

Options select other files (``--limits``, ``--targets``, ``--sizes``), some corners (``--corner tt,ss_hot``) and a
folder that keeps the device runs (``--keep``). The command takes about 5 s for the six corners on this machine. It
exits with 1 when a design limit fails and with 2 when an input cannot be read, and names the file and key at fault.

Inputs
------

=================================  ================================================================================
File                               What the layer reads
=================================  ================================================================================
``signoff/vtc.limits.toml``        kit, corners, and the rows input_noise, hbt_vce and ramp_nonlinearity
``design/vtc.targets.toml``        window, bits, converter timing, slowest slope, reset levels, bias, noise shares,
                                   headroom floors and the comparator delay budget of the lead-in
``design/vtc.sizes.toml``          device sizes, from which the mirror ratios set every branch current
=================================  ================================================================================

Relations
---------

The noise relations follow *Time-Based Analog to Digital Converters*, Section 4.7, equations 4.9 to 4.12, with the
HBT pair in place of the PMOS pair.

=================  ===========================================  ===================================================
Name               Relation                                     Meaning
=================  ===========================================  ===================================================
slope              s = I/C                                      ramp law
window_time        (B - A)/s                                    time to cross the window, below 1/(4 f)
ramp_time          (B - V_reset)/s                              reset level to the latest crossing
lead_in            (B - V_reset)/s + t_d                        within the 450 ns RST-low time
time_lsb           (B - A)/(s 2^N)                              time LSB, whose Nyquist frequency tops the band
ktc                kT/C                                         reset noise
ramp_kernel        sin^2(pi f T_r)/(pi f C)^2                   weight of the source's current noise density
ramp_thermal       2 kT gamma g_m T_r/C^2                       white part of the source alone, equation 4.10
comparator_hbt     2 (2 kT/g_m + 4 kT r_b)                      npn13G2 pair, both devices
comparator_fold    2 S_f/g_m^2                                  folding sources referred by the pair
comparator_load    2 4 kT/(R_L g_m^2)                           loads referred by the pair
comparator_mos     2 4 kT gamma/g_m                             an hv-PMOS pair at the same current, equation 4.9
no_cascode         100 delta/12                                 ramp nonlinearity when the source loses delta
=================  ===========================================  ===================================================

The ramp term integrates the measured current noise density of the ramp source, its mirror chain and its gate
filters with ``ramp_kernel`` from 1 kHz. The layer checks with sympy that the kernel over a white density
4 kT gamma g_m gives equation 4.10, and that the largest residual of a parabola from its least-squares line gives the
twelfth of ``no_cascode``. The comparator terms are densities, multiplied by the noise bandwidth of the first stage,
which is the integral of its squared, normalised gain from 1 kHz to the Nyquist frequency of the time LSB. The gain
comes from an AC run of a half circuit of that stage in the device deck. Each gamma is the white current noise of one
device with a noiseless gate at 10 MHz, divided by 4 kT g_m. The kit's hv-PMOS gives 0.98 to 1.03.

Figures at the corners
----------------------

These figures come from ``make equations`` on the landed cell. Noise is in mV rms, slope in V/us, times in ns and
voltages in V.

==================  =======  =======  =======  =======  =======  ===========
Figure              tt       ss_hot   ff_cold  sf       fs       ss_cold_3v6
==================  =======  =======  =======  =======  =======  ===========
slope               5.18     4.64     5.87     4.71     5.76     4.75
window_time         193.1    215.7    170.3    212.4    173.7    210.7
lead_in             258.8    278.9    237.4    276.8    240.0    265.7
ktc                 0.045    0.047    0.042    0.043    0.048    0.038
ramp                0.444    0.422    0.456    0.431    0.460    0.387
comparator          0.186    0.212    0.150    0.185    0.186    0.143
total               0.484    0.475    0.482    0.471    0.498    0.415
tail_tenth_total    1.40     1.60     1.14     1.40     1.40     1.04
no_cascode (%)      0.020    0.028    0.016    0.020    0.020    0.016
fold_at_b           1.28     0.85     1.73     1.36     1.21     1.61
fold_at_clamp       0.46     0.03     0.89     0.54     0.38     0.54
vce_at_a            0.64     0.71     0.60     0.58     0.71     0.72
tail_at_a           0.37     0.44     0.30     0.37     0.38     0.29
ramp_source_at_b    0.57     0.19     0.95     0.57     0.56     0.94
==================  =======  =======  =======  =======  =======  ===========

The ramp source's noise dominates the total. Most of it is flicker noise of the bias chain (MNB, MNL1 and MPR),
which the source copies through its 1:2 mirror. The white part of the source alone is 0.13 mV. The comparator holds
0.14 mV to 0.21 mV, which is 14 % to 21 % of the row. The same pair as hv-PMOS devices at the same current would
give 27 nV/rtHz against the HBT pair's 7 nV/rtHz at tt.

One limit fails. With RAMP at the clamp, the folding source keeps 0.03 V at ss_hot against the plan's 0.25 V,
because the junction clamp stops RAMP at 2.92 V, where the plan took 2.65 V. This happens after the crossing, and it
is listed as ``miss:headroom_fold_at_clamp`` in ``signoff/pending``.

Planted faults
--------------

The layer predicts whether two faults of the plan can be caught (design review, findings 7 and 12).

==================  =========================================================  ===================================
Fault               Prediction                                                 Outcome
==================  =========================================================  ===================================
tail_tenth          total 1.04 mV to 1.60 mV against the 1.0 mV row, because   caught at every corner; closest at
                    the folding sources and loads refer to the input through   ss_cold_3v6
                    a pair gm that falls tenfold
ramp_no_cascode     0.016 % to 0.028 % against the 0.1 % row, with the source  not caught; 0.078 % to 0.092 % on
                    losing 0.19 % to 0.33 % of its current over the window     the extracted cell, a listed miss
==================  =========================================================  ===================================

Predictions against ngspice
---------------------------

``tests/test_prediction.py`` holds the layer's figures at tt against simulations of the cell's schematic netlist.
The cell's ramp gives its own slope, reset level and capacitance. The comparator noise is the first stage's
differential output noise from 1 kHz to the Nyquist frequency of the cell's own time LSB, referred by the gain at
1 kHz, with RAMP held mid-window by a source and equal to VIN. The ramp noise is the current noise into that source,
integrated with the same kernel from the cell's own ramp time and capacitance. On the whole cell the reset level
carries the ramp source's noise through MNV as well, so kT/C is held against the reset switch MNS
and the ramp capacitor alone, taken at the capacitor's inner plate. Each tolerance fails a factor of 2 in a noise
power, which is 1.41 in rms.

===================  ==========  ==========  ===========
Figure               Tolerance   Measured    Test
===================  ==========  ==========  ===========
slope                5 %         +0.9 %      cell ramp
supply current       10 %        -4.6 %      cell operating point
kT/C                 5 %         -0.4 %      switch and capacitor
ramp source noise    15 %        +4.2 %      cell .noise
comparator noise     15 %        +0.7 %      cell .noise
===================  ==========  ==========  ===========

Two patches in ``tests/faults/`` are ``[[fault]]`` entries of ``signoff/vtc.toml``, whose command runs the
prediction test. ``noise_factor_two`` writes the pair's shot noise as 4 kT/g_m, and ``gamma_kt_swap`` swaps the
values bound to kT and gamma in the comparator relations. Under either, the comparator test fails.
