.. Written by boats/views/datasheet.py from signoff run signoff/vtc.toml in .ci/run at commit ccc44fa.
   Any edit is lost when the script runs again on a new run.

Voltage-to-time cell datasheet
==============================

This datasheet is written by ``boats/views/datasheet.py`` from the output of signoff run signoff/vtc.toml in .ci/run at
commit ccc44fa, and is written again for each new run. Every value, table and figure below comes from that run, whose
verdict was SIGNOFF OPEN. Its values come from the R/C-extracted layout of the cell.

Function
--------

The cell ``vtc`` turns an input voltage into the time of a rising edge. A ramp generator (``vtc_ramp``) charges a
2 pF capacitor with a constant current after each reset, and a comparator (``vtc_comparator``) raises OUT when the
ramp passes VIN. The two are separate blocks in one top cell, so that one ramp can later drive several
comparators.

RST runs at 1 MHz, asserted for 550 ns and low for 450 ns. While RST is asserted, RAMP falls at about 10 mV/ns to
a reset level and OUT falls. When RST goes low, RAMP rises, crosses the window and stops at the top clamp. OUT
rises a few nanoseconds after RAMP passes VIN, so the time from RST falling to OUT rising carries the sample.

The text above and the ports below are those of *Voltage-to-time cell*, its opening and the sections Operation and
Ports.

=====  =========  ============================================================================================
Port   Direction  Function
=====  =========  ============================================================================================
VDD    supply     3.3 V, 3.0 V to 3.6 V
VSS    supply     ground and substrate
IBIAS  input      5 uA bias current, sourced into the pin
VIN    input      signal, converted over the window 1.1 V to 2.1 V; absolute range 0.9 V to 2.3 V; drive below
RST    input      ramp reset, 3.3 V logic, asserted high
RAMP   output     ramp node, for probing and for sharing
OUT    output     comparator output, 3.3 V logic, rises when RAMP passes VIN; 50 fF load
=====  =========  ============================================================================================

Typical figures
---------------

The values at tt, the nominal run without mismatch at 3.3 V and 27 C, with the least and greatest of the nominal runs
over the 6 corners. A figure printed more than once in a run, such as the VCE of each state of the vce testbench, gives
its worst value at tt.

===================================================================================================================  ==============================  ==========  ==========  ==========  ===========
Quantity                                                                                                             Figure                          At tt       Least       Greatest    Unit
===================================================================================================================  ==============================  ==========  ==========  ==========  ===========
largest deviation of the ramp from its best-fit line over the 1.0 V swing                                            ``ramp.nonlinearity_pct``       0.030881    0.02148     0.037744    % of swing
time for the ramp to cross the 1.0 V window, below a quarter of the 1 us ramp period                                 ``ramp.window_ns``              201.21      178.12      224.09      ns
total input-referred noise at the crossing, ramp and comparator together                                             ``noise.total_mv``              0.49167     0.42282     0.50446     mV rms
largest minus smallest comparator delay over the input range                                                         ``delay.spread_ns``             0.16181     0.1289      0.1631      ns
from RST falling to OUT rising with VIN at the top of the window, inside the 450 ns ramp phase                       ``delay.rst_to_out_ns``         247.74      228.79      264.36      ns
mean supply current at 3.3 V, bias input included                                                                    ``supply.current_ua``           118.6       117.4       120.03      uA
largest collector-emitter voltage of any HBT, DC and transient, power-up and reset included                          ``vce.vce_max_v``               0.99262     0.64029     1.0949      V
largest reverse base-emitter voltage of any HBT; the kit's smallest BVEBO is 1.0 V                                   ``vce.vbe_reverse_max_v``       0.89319     0.64029     0.9583      V
area of the whole cell, 0.03 mm2                                                                                     ``vtc.area_um2``                20748       20748       20748       um2
mean supply current at each corner's own supply                                                                      ``supply.current_ua``           118.6       115.71      121.79      uA
smallest VCE of the pair while RAMP crosses the window, clear of saturation (finding 2)                              ``vce.vce_window_min_v``        0.58497     0.53291     0.67178     V
low level of the common-source stage that drives the inverters (finding 1)                                           ``supply.stage_low_v``          0.046871    -0.01869    0.046871    V
drop of that stage's high level below VDD (finding 1)                                                                ``supply.stage_high_drop_v``    0.018983    0.011457    0.025565    V
OUT rises once in each of five conversions (finding 1)                                                               ``supply.out_rises``            5           5           5           edges
OUT rises once in each of the delay testbench's nine conversions (finding 1)                                         ``delay.out_rises``             9           9           9           edges
supply current with IBIAS open, which a floating common-source output would turn into inverter current (finding 14)  ``vce.open_supply_ua``          0.00038813  4.2803e-05  0.0019288   uA
largest OUT level with IBIAS open (finding 14)                                                                       ``vce.open_out_v``              7.9334e-06  7.1446e-06  8.8936e-06  V
largest deviation of RST-to-OUT from its best-fit line against VIN over nine levels, as a voltage (case 1)           ``delay.conversion_error_pct``  0.070551    0.039372    0.072356    % of swing
E-to-RAMP diode current at the end of a reset with VIN = B, which would move the ramp's start with VIN (case 1)      ``vce.reset_diode_na``          0.06483     0.00021458  5.1993      nA
conversions after power-up whose OUT edge lies more than one LSB from the settled conversion                         ``startup.lost_conversions``    0           0           1           conversions
===================================================================================================================  ==============================  ==========  ==========  ==========  ===========

Guaranteed limits
-----------------

Every row of the specification, judged over the corners and mismatch samples that it holds. The worst value is the one
with the least margin, so the order of the values never changes it. The margin is in the row's unit and is positive when
the row is met. A stretch row gates nothing. Of the 37 rows, 37 are met and 0 fail.

The locked rows of the specification, from signoff/vtc.limits.toml.

==============================  ==============================================================================================  =============  ==========  ========  =======================  ========  ==============
Row                             Holds                                                                                           Limit          Unit        Worst     Where                    Margin    Status
==============================  ==============================================================================================  =============  ==========  ========  =======================  ========  ==============
``ramp_nonlinearity``           largest deviation of the ramp from its best-fit line over the 1.0 V swing                       at most 0.1    % of swing  0.031609  tt sample 9              0.068391  met
``ramp_window``                 time for the ramp to cross the 1.0 V window, below a quarter of the 1 us ramp period            at most 250    ns          215.84    tt sample 9              34.162    met
``input_noise``                 total input-referred noise at the crossing, ramp and comparator together                        at most 1      mV rms      0.50574   tt sample 9              0.49426   met
``delay_spread``                largest minus smallest comparator delay over the input range                                    at most 0.5    ns          0.20089   tt sample 30             0.29911   met
``rst_to_out``                  from RST falling to OUT rising with VIN at the top of the window, inside the 450 ns ramp phase  at most 400    ns          266.8     tt sample 9              133.2     met
``supply_current``              mean supply current at 3.3 V, bias input included                                               at most 150    uA          122.17    tt vdd=3.3 sample 16     27.834    met
``hbt_vce``                     largest collector-emitter voltage of any HBT, DC and transient, power-up and reset included     at most 1.5    V           1.0004    tt sample 6              0.4996    met
``hbt_reverse_vbe``             largest reverse base-emitter voltage of any HBT; the kit's smallest BVEBO is 1.0 V              at most 1      V           0.90332   tt sample 28             0.096675  met
``cell_area``                   area of the whole cell, 0.03 mm2                                                                at most 30000  um2         20748     the bounding box of vtc  9252.2    met
``supply_current_all_corners``  mean supply current at each corner's own supply                                                 at most 150    uA          121.79    ff_cold                  28.211    met as stretch
``hbt_vce_margin``              below the kit's smallest BVCEO of 1.4 V                                                         at most 1.35   V           1.0949    ss_cold_3v6              0.2551    met as stretch
``hbt_vce_cold_samples``        largest HBT collector-emitter voltage over the mismatch samples at ss, -40 C and 3.6 V          at most 1.5    V           1.1027    ss_cold_3v6 sample 6     0.39729   met
==============================  ==============================================================================================  =============  ==========  ========  =======================  ========  ==============

The project's own rows, from signoff/vtc.toml: the same figures at every corner, and the findings of the design reviews.

===================================  ===================================================================================================================  ============  ===========  ==========  ====================  ========  ======
Row                                  Holds                                                                                                                Limit         Unit         Worst       Where                 Margin    Status
===================================  ===================================================================================================================  ============  ===========  ==========  ====================  ========  ======
``ramp_nonlinearity_corners``        ramp nonlinearity at every corner                                                                                    at most 0.1   % of swing   0.037744    ss_hot                0.062256  met
``ramp_window_corners``              ramp window at every corner                                                                                          at most 250   ns           224.09      ss_hot                25.911    met
``input_noise_corners``              input-referred noise at the crossing at every corner                                                                 at most 1     mV rms       0.50446     fs                    0.49554   met
``delay_spread_corners``             comparator delay spread over the input range at every corner                                                         at most 0.5   ns           0.1631      ss_hot                0.3369    met
``rst_to_out_corners``               RST falling to OUT rising at VIN = B at every corner                                                                 at most 400   ns           264.36      sf                    135.64    met
``supply_current_corners``           supply current at 3.3 V at every corner                                                                              at most 150   uA           120.03      ff_cold vdd=3.3       29.966    met
``hbt_vce_corners``                  largest HBT VCE at every corner                                                                                      at most 1.5   V            1.0949      ss_cold_3v6           0.4051    met
``hbt_reverse_vbe_corners``          largest reverse HBT VBE at every corner                                                                              at most 1     V            0.9583      ff_cold               0.041698  met
``pair_vce_in_window``               smallest VCE of the pair while RAMP crosses the window, clear of saturation (finding 2)                              at least 0.4  V            0.53291     sf                    0.13291   met
``last_stage_low``                   low level of the common-source stage that drives the inverters (finding 1)                                           at most 0.3   V            0.046871    tt                    0.25313   met
``last_stage_high``                  drop of that stage's high level below VDD (finding 1)                                                                at most 0.3   V            0.025565    sf                    0.27443   met
``out_toggles``                      OUT rises once in each of five conversions (finding 1)                                                               exactly 5     edges        5           tt                    0         met
``pair_vce_in_window_samples``       smallest VCE of the pair in the window, over the mismatch samples (finding 2)                                        at least 0.4  V            0.54405     tt sample 19          0.14405   met
``last_stage_low_samples``           low level of the common-source stage, over the mismatch samples (finding 1)                                          at most 0.3   V            0.046069    tt vdd=3.3 sample 22  0.25393   met
``last_stage_high_samples``          drop of that stage's high level below VDD, over the mismatch samples (finding 1)                                     at most 0.3   V            0.019826    tt vdd=3.3 sample 24  0.28017   met
``out_toggles_samples``              OUT rises once in each of five conversions, over the mismatch samples (finding 1)                                    exactly 5     edges        5           tt vdd=3.3 sample 1   0         met
``out_toggles_delay``                OUT rises once in each of the delay testbench's nine conversions (finding 1)                                         exactly 9     edges        9           tt                    0         met
``out_toggles_delay_samples``        OUT rises once in each of nine conversions, over the mismatch samples (finding 1)                                    exactly 9     edges        9           tt sample 1           0         met
``open_bias_supply``                 supply current with IBIAS open, which a floating common-source output would turn into inverter current (finding 14)  at most 1     uA           0.0019288   ss_hot                0.99807   met
``open_bias_out_low``                largest OUT level with IBIAS open (finding 14)                                                                       at most 0.3   V            8.8936e-06  ff_cold               0.29999   met
``conversion_nonlinearity``          largest deviation of RST-to-OUT from its best-fit line against VIN over nine levels, as a voltage (case 1)           at most 0.1   % of swing   0.072356    fs                    0.027644  met
``conversion_nonlinearity_samples``  straight-line error of the conversion, over the mismatch samples (case 1)                                            at most 0.1   % of swing   0.072944    tt sample 24          0.027056  met
``reset_diode_current``              E-to-RAMP diode current at the end of a reset with VIN = B, which would move the ramp's start with VIN (case 1)      at most 50    nA           5.1993      ss_hot                44.801    met
``startup_lost``                     conversions after power-up whose OUT edge lies more than one LSB from the settled conversion                         at most 1     conversions  1           ss_hot                0         met
``startup_lost_samples``             conversions lost after power-up, over the mismatch samples                                                           at most 1     conversions  0           tt sample 1           1         met
===================================  ===================================================================================================================  ============  ===========  ==========  ====================  ========  ======

Operating conditions
--------------------

======================  ==========================================================================================================================================================================  =========================================================================
Condition               Value                                                                                                                                                                       Source
======================  ==========================================================================================================================================================================  =========================================================================
Supply, VDD             3.0 V to 3.6 V, 3.3 V nominal                                                                                                                                               *Voltage-to-time cell*, Ports, and the corners of signoff/vtc.limits.toml
Temperature             -40 C to 85 C                                                                                                                                                               the corners of signoff/vtc.limits.toml
VIN, conversion window  1.1 V to 2.1 V                                                                                                                                                              *Voltage-to-time cell*, Ports
VIN, absolute range     0.9 V to 2.3 V                                                                                                                                                              *Voltage-to-time cell*, Ports
IBIAS                   5 uA bias current, sourced into the pin                                                                                                                                     *Voltage-to-time cell*, Ports
RST                     1 MHz, asserted for 550 ns and low for 450 ns, 3.3 V logic, asserted high                                                                                                   *Voltage-to-time cell*, Operation and Ports
OUT load                50 fF                                                                                                                                                                       *Voltage-to-time cell*, Ports
VIN drive               output resistance at most 5 kohm, so that VIN holds within 1 mV at each crossing, and recovery from the sink current by the next crossing, at least 550 ns after RST rises  *Voltage-to-time cell*, Driving VIN
VIN sink                up to 16 uA with VIN at 0.9 V and RST low                                                                                                                                   *Voltage-to-time cell*, Protection
======================  ==========================================================================================================================================================================  =========================================================================

The corners, in the order of signoff/vtc.limits.toml.

===========  =======  =====  ===========  =========  ==========  ====
Corner       Process  VDD    Temperature  Resistors  Capacitors  HBTs
===========  =======  =====  ===========  =========  ==========  ====
tt           tt       3.3 V  27 C         typ        typ         typ
ss_hot       ss       3.0 V  85 C         wcs        wcs         wcs
ff_cold      ff       3.6 V  -40 C        bcs        bcs         bcs
sf           sf       3.3 V  27 C         bcs        wcs         wcs
fs           fs       3.3 V  27 C         wcs        bcs         bcs
ss_cold_3v6  ss       3.6 V  -40 C        wcs        wcs         wcs
===========  =======  =====  ===========  =========  ==========  ====

HBT safe operation
------------------

The kit's smallest breakdown voltages of the HBTs against the largest VCE and reverse VBE of any HBT in the run, over
every corner and sample of the rows that hold them.

========================  =====  ===========================================================  ========  ===============================================  ========  =======================================================================================================================================
Quantity                  Kit    Given in                                                     Worst     Where                                            Headroom  Rows
========================  =====  ===========================================================  ========  ===============================================  ========  =======================================================================================================================================
VCE, kit's BVCEO          1.4 V  row ``hbt_vce_margin``                                       1.103 V   ss_cold_3v6 sample 6 (``hbt_vce_cold_samples``)  0.297 V   ``hbt_vce`` at most 1.5 V, ``hbt_vce_margin`` at most 1.35 V, ``hbt_vce_cold_samples`` at most 1.5 V, ``hbt_vce_corners`` at most 1.5 V
reverse VBE, kit's BVEBO  1.0 V  *Voltage-to-time cell*, Protection; row ``hbt_reverse_vbe``  0.9583 V  ff_cold (``hbt_reverse_vbe_corners``)            0.0417 V  ``hbt_reverse_vbe`` at most 1 V, ``hbt_reverse_vbe_corners`` at most 1 V
========================  =====  ===========================================================  ========  ===============================================  ========  =======================================================================================================================================

Plots
-----

Every plot comes from the run named at the top, at tt, and names it in its top line.

.. figure:: datasheet/ramp.png

   RAMP at tt from the ramp testbench's waveform, and its error from the least-squares line over A = 1.1 V to B = 2.1 V.
   The largest error is 0.0309 % of the swing, against the testbench's 0.0309 %.

.. figure:: datasheet/noise.png

   Input-referred noise at the crossing at B = 2.1 V at tt, from the noise testbench's spectra weighted as its driver
   weights them. The comparator gives 0.153 mV, the ramp source 0.465 mV and kT/C 0.045 mV, 0.492 mV in all. The run
   printed 0.491665 mV at its worst crossing.

.. figure:: datasheet/delay.png

   Delay from RAMP passing VIN to OUT rising, against VIN at tt, from the delay testbench's waveform, and the error of
   RST-to-OUT from its best-fit line as a voltage.

.. figure:: datasheet/rows_corners.png

   Each row without mismatch samples at each corner, against its limit (dashed). A value past the limit is red.

.. figure:: datasheet/rows_samples.png

   Each row with mismatch samples over its samples, against its limit (dashed). A value past the limit is red.

Open rows and parts
-------------------

No row of the specification fails in the run.

The run's checks, from its report, with the items that did not pass.

=======  ======  ===================
Check    Status  Items not passed
=======  ======  ===================
lock     n/a     -
drc      pass    -
lvs      pass    -
pex      pass    -
lef      pass    -
spec     pass    -
rebuilt  pass    -
goals    n/a     -
faults   open    ``ramp_no_cascode``
=======  ======  ===================

Every part of the specification that is not built or not met yet stands in the project's pending list, one line each, as
below.

===============================  ==========================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Item                             What is open
===============================  ==========================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
``csa:*``                        the CSA and CR-RC shaper are not sized or simulated yet
``csa:shaper_drives_vtc``        no testbench lets the shaper drive the voltage-to-time cell yet (second review, case 3)
``vtc_layout:well_spacing``      tool: the kit's DRC deck joins nets through MOS channels, so NW.b1, NBL.c and NBL.d never fire between wells whose taps are one channel apart, as every own-well PMOS well of the cell is from VDD; the own layout check (make layout-check, doc/layout.rst) holds all three between wells and nBuLay of different nets
``views:veriloga``               the Verilog-A model compiled with OpenVAF is not written yet
``next:shared_ramp``             one ramp driving several comparators is not built yet
``next:csa_layout``              the CSA and shaper have no layout yet
``next:tdc_recovery``            the behavioural TDC and non-uniform recovery loop for the 140 kHz tone at 1 MHz are not built yet
``vtc:faults:ramp_no_cascode``   the planted fault passes the row it is aimed at; its figures stand in miss:ramp_no_cascode
``miss:*``                       a test case or planted fault that is written and still fails
``miss:ramp_no_cascode``         with the ramp cascode bypassed the extracted cell's ramp bends by 0.078 % to 0.092 % over the corners (0.092 % at ss_hot), under the 0.1 % of ramp_nonlinearity_corners, against 0.021 % to 0.038 % without the fault (signoff run signoff/vtc.toml in .ci/run at commit 66f9751); the equation layer's no_cascode predicts 0.016 % to 0.028 % for the source alone (design review, finding 7), and the source is not shortened to catch it
``miss:reset_diode_ff_hot``      388 nA against the 50 nA of reset_diode_current at the ff, 85 C, 3.0 V crossing (signoff/vtc_crossings.toml, extracted); the ramp testbench's reset level there, with VIN 0.15 V above B, is 0.95 V, and the sign-off corners reach 5.5 nA at most. The delay testbench at that crossing gives a conversion error of 0.387 % against the 0.1 % of conversion_nonlinearity, because the reset level at VIN = B stands 6.2 mV above its level at the other inputs; the sign-off corners give 0.078 % at most
``miss:delay_step_accuracy``     the delay testbench at its 5 ns Gear step times each delay within 0.04 ns of a 0.2 ns run of the same deck at tt and at tt sample 29, but gives conversion errors of 0.065 % and 0.064 % there against 0.060 % and 0.060 % from the 0.2 ns run (doc/delay.rst), so the worst over the corners carries about 0.005 % of integration error against the 0.1 % of conversion_nonlinearity
``miss:clamp_pnp_ff_hot``        0.107 % against the 0.1 % of ramp_nonlinearity at the ff, 85 C, 3.0 V crossing with the clamp and VIN junctions as the kit's vertical PNP (make study-pnp, extracted); the clamp falls from 2.64 V to 2.32 V there, the junction model gives 0.072 %, and the sign-off corners run give 0.046 % at most
``miss:headroom_fold_at_clamp``  the equation layer's folding-source headroom with RAMP at the clamp is 0.034 V against the plan's 0.25 V at ss_hot (make equations); the junction clamp stops RAMP at 2.92 V there, where the plan took 2.65 V
``miss:runner_ratio``            the batch runner gains 1.67 at best against one process per candidate with the candidate testbench, short of the plan's goal of 10 (make bench-runner, doc/runner.rst); a reset of the cell costs 0.07 s against a process start of 0.33 s, so no candidate could gain more than 5
``miss:optimiser_wall_time``     make optimise took 94 min 48 s on 8 cores, of which 90 min 37 s were its three searches of 200 trials each (TPE alone 33 min 51 s), against the plan's goal of a full sizing in 10 min (doc/optimise.rst); its testbench takes 6 s to 15 s a corner, most of it the 6.7 us transient and the noise runs' operating points, which ngspice reaches only by gmin stepping, so 200 trials at five corners need about 25 min of eight cores
``miss:optimiser_reset_path``    the optimiser's testbench takes the ramp term on the capacitor alone, so its noise objective lies 8 % below the noise testbench's total at tt on the schematic (total_capacitor_mv 0.463 mV against total_mv 0.505 mV, doc/noise.rst); its own testbench still searches the null by a dozen operating points
``miss:emitter_count``           the layout generator draws npn13G2 with one emitter, so the optimiser holds the pair's emitter count at 1; with the kit's range of 1 to 10 the first 200-trial run chose 3 (TPE trial 167, 0.4796 mV), whose layout failed DRC on six rules and LVS
===============================  ==========================================================================================================================================================================================================================================================================================================================================================================================================================================================================================================
