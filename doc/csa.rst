Charge-sensitive amplifier and shaper
=====================================

The charge-sensitive amplifier (CSA) and the CR-RC shaper are not built yet. They feed VIN of the voltage-to-time
cell, so their output must lie where that cell converts. This page fixes the interface that their design and
benches must keep.

Ports
-----

=========  =========  ==============================================================================================
Port       Direction  Function
=========  =========  ==============================================================================================
VDD        supply     3.3 V, 3.0 V to 3.6 V, shared with the voltage-to-time cell
VSS        supply     ground and substrate
IN         input      detector charge, electrons (negative charge), 10 pF detector capacitance
OUT        output     shaped pulse into VIN of the voltage-to-time cell, through a buffer that meets the drive below
=========  =========  ==============================================================================================

Output levels
-------------

=====================================  ================================================================
Quantity                               Value
=====================================  ================================================================
Full-scale input charge                16 fC (100,000 electrons)
Pulse polarity at OUT                  positive
Baseline at OUT, no charge             1.15 V, within 1.12 V to 1.20 V
Peak at OUT, full-scale charge         at most 2.1 V
Peaking time                           900 ns to 1100 ns
Drive into VIN                         currents and settling in "Driving VIN" of *Voltage-to-time cell*
=====================================  ================================================================

The baseline sits just above the converter's window bottom A = 1.1 V, so that the whole pulse lies inside the
window [1.1 V, 2.1 V]. A mid-supply baseline, an inverted pulse or a baseline at an NMOS input's VGS would each meet
the noise and peaking-time rows and still leave the converter without range.

Verification that this page asks for
------------------------------------

One testbench lets the shaper drive the voltage-to-time cell and checks that the full-scale pulse and the baseline
convert inside the window at every corner, and that VIN has settled to within 1 mV at each crossing with the
buffer's real output impedance. The currents that VIN draws are those of "Driving VIN" in *Voltage-to-time cell*. The
testbench is listed in ``signoff/pending`` until it exists.
