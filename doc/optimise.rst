Optimiser
=========

The optimiser sizes the voltage-to-time cell by simulation. It minimises the input-referred noise at the crossing
while every row of the specification holds at five corners, and it keeps the supply current and the cell area at or
below those of the landed cell. It starts from the sizes file, takes the bounds of its decisions from the equation
layer, runs each candidate through the batch runner and judges each with the per-corner judge. The optimiser is
``boats/optimise.py``, and ``make optimise`` runs it as ``python3 -m boats optimise --trials 200``.

Decisions
---------

Each trial chooses seven decisions. A decision sets one or more sizes, and the sizes that follow from it are set
with it, so that the ramp's slope, the reset's fall and the bootstrap stay as the starting sizes' rules make them.

==================  ======================================================================================  ===========
Decision            Sizes it sets                                                                           Grid
==================  ======================================================================================  ===========
``tail``            comparator MNT m in 5 uA units, with the bootstrap's MPS l and RS b of the starting      1 to 12
                    sizes' rule for that tail
``fold``            comparator MPF1 and MPF2 m, in units over the tail                                      1 to 12
``emitters``        comparator Q1 and Q2 nx                                                                 the kit's
``load``            comparator RL1 and RL2 l, in um                                                         0.5 to 60
``source``          ramp MPS, MPD and MPK w, in um; CR's side scales with the square root of the width,     1 to 20
                    which holds the slope I/C, MNI m scales with the width, which holds the reset fall
                    (I_limit - I)/C, and MNV w scales with it, which holds the reset level
``source_length``   ramp MPS, MPR and MPD l, in um                                                          1 to 10
``cascode_length``  ramp MPK l, in um                                                                       0.5 to 6
==================  ======================================================================================  ===========

Lengths and widths move in steps of 0.5 um, and CR's side is rounded to 0.5 um. The grids only discretise the
decisions. The bounds inside them come from the relations of the equation layer.

Bounds
------

For each decision, the optimiser moves it alone from the drawn value, with the other decisions at theirs, and
evaluates the equation layer at the five corners. A bound is the farthest grid point in its direction at which the
decision's relations hold at every corner. The search doubles its step and then halves it, so a decision costs a
few evaluations of the layer.

==================  ==================================================  ================================================
Decision            Low end                                             High end
==================  ==================================================  ================================================
``tail``            ``total``, the noise row                            ``cascode_drain``, ``second_stage`` and the
                                                                        supply current row, from the mirror ratios
``fold``            one unit, so that a fully switched cascode keeps    as ``tail``
                    its current
``emitters``        the kit's npn13G2 Nx range                          one, the count that the layout generator draws
``load``            ``total``                                           ``cascode_drain`` and ``second_stage``
``source``          ``total``                                           ``ramp_source_at_b`` and the supply current row
``source_length``   ``total``                                           ``ramp_source_at_b``
``cascode_length``  the grid's end                                      ``ramp_source_at_b``
==================  ==================================================  ================================================

The layer holds no relation for the emitter count, since its 8 kT r_b term is 0.078 of 4 kT/g_m at one emitter at
tt. The kit's PCell takes 1 to 10 emitters, but the layout generator's ring and leads fit one, and the generator
refuses more, so the search holds the count at one (``miss:emitter_count``). Nor does the layer hold one for the
smallest load that still switches the second stage, so the low end of ``load`` is loose, and the searches learn that
edge from failed and rejected candidates. The device runs of the layer fail to converge at a few sizes. Such a size
stays inside the bounds, with the failure in the report, because the testbench then judges every candidate in full.

The bounds are kept in ``build/optimise/bounds.json`` and are derived again when the sizes file, the targets, the
limits, the netlist, the device deck, the equation layer, the optimiser or the corners change.

Testbench
---------

``boats/optimise.sp`` gives all the figures of one candidate at one corner in one ngspice run of about 6 s to 15 s.
A transient powers the cell up and runs six conversions at 1 MHz. The second ramp runs with VIN above the window,
and the optimiser fits it over the window as the ramp testbench does. The next three conversions cross at mid-
window, B and A. The noise runs take their nodesets where the fourth ramp crosses B, null the first stage by the
secant steps that the noise testbench used before its sweep (``tests/cases/noise/secant_search.sp``), and write the
same spectra. The ramp term is integrated on the capacitor alone, without the reset path that the noise testbench
carries it through, so the objective lies about 8 % below the sign-off figure (``miss:optimiser_reset_path``). The optimiser takes the noise at
B alone, because B is the latest crossing and its ramp term the largest. A first form of this testbench, which ran
all three levels, found the worst crossing at B at each of the five corners for the landed cell, and the noise
testbench finds it at B at tt.

==============================  ======================================================  ============================
Figure                          How it is measured                                       Row's testbench
==============================  ======================================================  ============================
``noise.total_mv``              comparator, ramp and kT/C at B, from 1 kHz to 128 over   noise
                                the window, as ``total_capacitor_mv`` of the noise
                                testbench
``ramp.nonlinearity_pct``       largest deviation from the best-fit line, second ramp    ramp
``ramp.window_ns``              time from A to B, second ramp                            ramp
``supply.current_ua``           mean over one period from the middle of a reset          supply
``supply.stage_low_v``,         the common-source stage over the last five conversions  supply
``supply.stage_high_drop_v``
``supply.out_rises``            OUT's rising edges over the last five conversions       supply
``vce.vce_max_v``,              over the whole transient, power-up included             vce
``vce.vbe_reverse_max_v``
``vce.vce_window_min_v``        while RAMP crosses the window with RST low              vce
``vtc.area_um2``                the layout generator's bounding box                     layout
==============================  ======================================================  ============================

The area comes from the layout generator itself, which draws each candidate while its corners simulate. The figures
are measured at each corner's own supply, and the rows are judged without samples. The testbench is shorter than
the sign-off testbenches, so the chosen cell is signed off in full before it replaces the landed one. A test holds
the testbench at tt against the noise testbench (noise at B within 3 % of ``total_capacitor_mv``, window within
3 %) and the supply current
against the mirror ratios' branches (within 5 %).

Searches
--------

One command runs three searches with the same trial count and seed, all through the same evaluation.

========  ==========================================================================================================
Method    Search
========  ==========================================================================================================
tpe       optuna's TPE sampler with constant liar, in batches of one trial a worker; the first trial is the landed
          cell; each gating row is a constraint, at most zero when met
random    optuna's random sampler, the baseline
nsga2     pymoo's NSGA-II over noise, supply current and area, with the rows as constraints and without the budgets
========  ==========================================================================================================

A candidate's objective is its worst-corner noise. Every row of ``signoff/vtc.limits.toml`` and ``signoff/vtc.toml``
that the testbench measures is a constraint, and two budget rows hold the worst-corner supply current and the area
at the landed cell's. A run that fails is infeasible on every row, is told to the sampler with a placeholder noise of
1000 mV so that the sampler leaves its region, and is never the best.

The rows that the testbench does not measure are left to sign-off and listed in the report.

===============================  ===================================================================================
Row                              Reason
===============================  ===================================================================================
``delay_spread``,                the testbench runs neither the delay testbench's nine conversions nor the start-up
``rst_to_out``,                  testbench's power-up
``conversion_nonlinearity``,
``out_toggles_delay``,
``startup_lost`` and their
copies
``hbt_vce_cold_samples``         its corner, ss_cold_3v6, is not among the optimiser's
``open_bias_supply``,            the testbench runs no conversion with IBIAS open
``open_bias_out_low``
``reset_diode_current``          the testbench does not copy QD
===============================  ===================================================================================

Output
------

The optimiser writes the report ``report.txt``, every trial in ``trials.csv`` and the plot of noise against current,
``front.png``, into ``build/optimise``. It chooses the feasible trial of least noise over all three searches and
writes its sizes into ``design/vtc.sizes.toml``, each changed device's note naming the trial, then stamps the
schematics with ``boats/apply.py``. ``make`` then builds the netlist and the layout from them. With ``--dry-run`` it
reports and writes nothing.

A failed run of the landed cell, an unknown decision, a sizes file that does not read, a device of the sizes file
that the netlist does not hold, and a netlist whose drawn values differ from the sizes file each stop the command
with their name. A failed run of any other candidate fails that candidate alone.

Results
-------

Two runs were made on 8 cores. The first was ``make optimise``, with the emitter count free over the kit's range of
1 to 10, and took 94 min 48 s in all, of which 90 min 37 s were its three searches. The second was
``python3 -m boats optimise --trials 200 --method tpe,nsga2 --dry-run`` with the count held at one, and took
76 min 57 s. It shared the cores with two sign-off runs and the tests for its first 40 minutes. In both runs the
landed cell gave 0.4796 mV at fs, 122.0 uA at ff_cold and 20883 um2.

=======  =======  =======  ===============  ===========  ================  =========================================
Run      Method   Time     Corner runs a s  Runs failed  Trials that meet  Best noise at the landed current and area
                                                         every row within
                                                         the budgets
=======  =======  =======  ===============  ===========  ================  =========================================
first    tpe      2031 s   0.49             64           55                0.4796 mV, trial 167, three emitters
first    random   1932 s   0.52             61           1                 0.7735 mV, trial 21
first    nsga2    1474 s   0.68             19           3                 0.7216 mV, trial 167
second   tpe      2396 s   0.42             12           83                0.4513 mV, trial 180
second   nsga2    1511 s   0.66             32           3                 0.4929 mV, trial 188
=======  =======  =======  ===============  ===========  ================  =========================================

In the first run TPE's first sampled trial within 5 % of the best was trial 93, and random search reached no trial
within 5 %. In the second, TPE reached 5 % of its best at trial 82. Most failed runs are operating points of the
noise runs that fail from the crossing's nodesets. A process whose candidate fails ends with exit code 1, and the
runner then fails every candidate of that process, which cost 13 TPE trials in the first run.

TPE's best in the first run, trial 167, took three emitters, a 22 um load, a 3.5 um source and a 0.5 um cascode, for
0.47956 mV against the landed cell's 0.47956 mV. Its layout failed DRC on six rules and LVS, since the layout
generator's ring and leads fit one emitter. The generator now refuses more than one emitter, and the search holds
the count at one. No one-emitter trial of the first run beat the landed cell, and every point of its front had three
to ten emitters. The best one-emitter trial, TPE trial 162 (a 20.5 um load and a 0.5 um cascode), gave 0.4809 mV.

The second run found TPE trial 180, with a 20 um load, a 2.5 um source and a 4 um cascode, at 0.4513 mV, 121.5 uA and
20784 um2. Its front of noise against current, every trial judged on the rows without the budgets, is below.

==========  ========  ========  ================
Current     Noise     Area      Trial
==========  ========  ========  ================
93.03 uA    0.4746    27890     nsga2 trial 167
93.22 uA    0.4658    27890     nsga2 trial 131
104.45 uA   0.4301    24099     nsga2 trial 120
115.14 uA   0.4002    24755     nsga2 trial 44
116.59 uA   0.3966    24532     nsga2 trial 170
121.85 uA   0.3855    23745     nsga2 trial 173
136.57 uA   0.3600    29696     nsga2 trial 165
==========  ========  ========  ================

Noise is in mV and area in um2. The four points below 0.41 mV run loads 34 um to 35 um long, five of the seven run
their ramp sources 6 um long, and these lengths cost the area.

Trials 162 and 180 and the landed cell were each signed off with ``signoff run signoff/vtc.toml`` on the extracted
netlist. Each row is given at its worst corner or sample. Trial 162 is better than the landed cell on 11 rows and
worse on 10. Trial 180 meets every row that the landed cell meets, but its shorter ramp source raises the ramp
nonlinearity from 0.032 % to 0.052 % at tt and lengthens the window, and it is worse on 13 rows in all. The noise
rows cannot show its gain on the extracted netlist. So the landed cell stays, and ``design/vtc.sizes.toml`` holds
the hand sizes.

==========================  =============================  ============================  =============================
Row                         Landed cell                    TPE trial 162, first run      TPE trial 180, second run
==========================  =============================  ============================  =============================
ramp_nonlinearity           0.0324 % at tt s. 12           0.0321 % at tt s. 16          0.0524 % at tt s. 11
ramp_window                 208.4 ns at tt s. 12           204.0 ns at tt s. 27          222.8 ns at tt s. 30
supply_current              124.32 uA at tt s. 10          123.44 uA at tt s. 5          123.21 uA at tt s. 15
hbt_vce                     0.9985 V at tt s. 21           1.0028 V at tt s. 5           1.0038 V at tt s. 15
hbt_reverse_vbe             0.9018 V at tt s. 28           0.9014 V at tt s. 1           0.9006 V at tt s. 28
cell_area                   20884 um2                      20865 um2                     20784 um2
hbt_vce_cold_samples        1.1007 V at ss_cold_3v6 s. 21  1.1049 V at ss_cold_3v6 s. 5  1.1059 V at ss_cold_3v6 s. 15
ramp_nonlinearity_corners   0.0383 % at ss_hot             0.0384 % at ss_hot            0.0602 % at ss_hot
ramp_window_corners         220.3 ns at ss_hot             219.6 ns at ss_hot            232.3 ns at ss_hot
supply_current_corners      120.14 uA at ff_cold           120.11 uA at ff_cold          119.74 uA at ff_cold
hbt_vce_corners             1.0938 V at ss_cold_3v6        1.0940 V at ss_cold_3v6       1.0939 V at ss_cold_3v6
hbt_reverse_vbe_corners     0.9580 V at ff_cold            0.9580 V at ff_cold           0.9569 V at ff_cold
pair_vce_in_window          0.5344 V at sf                 0.5347 V at sf                0.5341 V at sf
last_stage_low              0.0441 V at ss_hot             0.0371 V at ss_hot            0.0396 V at ss_hot
last_stage_high             0.0240 V at sf                 0.0239 V at sf                0.0238 V at sf
pair_vce_in_window_samples  0.5299 V at tt s. 12           0.5121 V at tt s. 13          0.5224 V at tt s. 29
last_stage_low_samples      0.0326 V at tt s. 5            0.0401 V at tt s. 7           0.0415 V at tt s. 6
last_stage_high_samples     0.0187 V at tt s. 1            0.0187 V at tt s. 13          0.0186 V at tt s. 2
open_bias_supply            0.00176 uA at ss_hot           0.00176 uA at ss_hot          0.00176 uA at ss_hot
open_bias_out_low           19 nV at ff_cold               30 nV at ff_cold              23 nV at ff_cold
reset_diode_current         5.45 nA at ss_hot              5.37 nA at ss_hot             7.20 nA at ss_hot
==========================  =============================  ============================  =============================

The noise rows fail their operating points on the extracted netlist for all three cells, as ``signoff/pending``
gives, and the delay rows have no testbench yet. The out-toggle rows give 5 edges for all three.
