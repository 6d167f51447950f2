Voltage-to-time cell
====================

The cell ``vtc`` turns an input voltage into the time of a rising edge. A ramp generator (``vtc_ramp``) charges a
2 pF capacitor with a constant current after each reset, and a comparator (``vtc_comparator``) raises OUT when the
ramp passes VIN. The two are separate blocks in one top cell, so that one ramp can later drive several
comparators.

Ports
-----

=======  =========  ============================================================================
Port     Direction  Function
=======  =========  ============================================================================
VDD      supply     3.3 V, 3.0 V to 3.6 V
VSS      supply     ground and substrate
IBIAS    input      5 uA bias current, sourced into the pin
VIN      input      signal, converted over the window 1.1 V to 2.1 V; absolute range 0.9 V to 2.3 V; drive below
RST      input      ramp reset, 3.3 V logic, asserted high
RAMP     output     ramp node, for probing and for sharing
OUT      output     comparator output, 3.3 V logic, rises when RAMP passes VIN; 50 fF load
=======  =========  ============================================================================

The cell's symbol ``xschem/vtc.sym`` has its pins in the port order of the table, and xschem takes the order of
the ``.subckt vtc`` line in the netlist from it. ``xschem/vtc_testbench.sch`` is a testbench that places the
symbol with ideal sources for the supply, IBIAS, VIN and RST, and the 50 fF load on OUT.

Operation
---------

RST runs at 1 MHz, asserted for 550 ns and low for 450 ns. While RST is asserted, RAMP falls at about 10 mV/ns to
a reset level and OUT falls. When RST goes low, RAMP rises, crosses the window and stops at the top clamp. OUT
rises a few nanoseconds after RAMP passes VIN, so the time from RST falling to OUT rising carries the sample.

The levels below are the ramp testbench's on the R/C-extracted netlist at the six corners, from ``signoff run
signoff/vtc.toml`` in ``.ci/run`` at commit 3a8ef89.

=====================  ==================
Quantity               Over the corners
=====================  ==================
Reset level            0.90 V to 1.01 V
Slope                  4.5 V/us to 5.6 V/us
Window, A to B         178 ns to 224 ns
Top clamp              2.73 V to 2.98 V
=====================  ==================

The conversion itself is timed by the delay and start-up testbenches (``doc/delay.rst``) in the same run.

==============================  =========================  =========================
Quantity                        Over the corners           Over the samples at tt
==============================  =========================  =========================
Delay, RAMP = VIN to OUT        14.9 ns to 15.8 ns         13.3 ns to 16.8 ns
Delay spread over the window    0.115 ns to 0.180 ns       0.116 ns to 0.180 ns
RST falling to OUT at B         228.6 ns to 264.1 ns       234.0 ns to 266.5 ns
Straight-line error             0.054 % to 0.074 %         0.042 % to 0.072 %
Conversions lost at power-up    0, and 1 at ss_hot and     0
                                ss_cold_3v6, with IBIAS
                                applied before VDD rises
                                over 1 us; with IBIAS
                                rising together with VDD,
                                or VDD rising in 100 ns,
                                the first conversion is
                                lost at tt as well
==============================  =========================  =========================

At ff and 85 C the straight-line error fails its 0.1 % row at every supply from 3.0 V to 3.6 V, because the
E-to-RAMP diode lifts the reset level when VIN is near B (``miss:reset_diode_ff_hot``).

The first stage is an npn13G2 pair on a 20 uA tail with a folded cascode whose gates follow the emitter node E, so
that the collectors sit about 0.6 V above E over the whole window. Its outputs, near 0.3 V, drive a PMOS pair with
a mirror load, then a common-source stage and two inverters.

The noise testbench measures the input-referred noise at the crossing at A, mid-window and B, which the row
``input_noise`` holds at 1.0 mV. On the R/C-extracted netlist the worst over the corners and the 30 samples is
0.506 mV in tt sample 9, most of it from the ramp source at B. ``doc/noise.rst`` gives the method and the figures.

Without bias
------------

With IBIAS open, no current source in the cell is biased. A pull-down on the common-source output then holds the
inverters' input low, so OUT is low and the cell draws only leakage. The vce testbench's IBIAS-open run holds this
at every corner in the rows ``open_bias_supply`` (at most 1 uA) and ``open_bias_out_low`` (OUT at most 0.3 V).
The sizing arithmetic is in ``doc/sizing.rst``, and the design review's findings and the testbenches that cover
them in ``doc/design_review.rst``.

Driving VIN
-----------

VIN feeds the base of Q1 and the junction DV, so its driver carries a current that changes with the conversion.
Before the crossing it is Q1's base current and its charging. After the crossing Q1 turns off, and at the bottom
of the window Q2 then saturates near the top of the ramp and DV conducts, so VIN sinks a much larger current until
RST rises. The table gives the largest current in either sign over the last ramp at each level, and the mean over
the last 100 ns of the reset before it, from the vce testbench on the extracted netlist at the six corners
(``signoff run signoff/vtc.toml``).

========  ======================  =====================  =====================
VIN       Before the crossing     After the crossing     End of reset
========  ======================  =====================  =====================
B, 2.1 V  0.14 uA to 0.20 uA      0.48 uA to 0.65 uA     7 nA to 62 nA
1.6 V     0.13 uA to 0.19 uA      0.48 uA to 0.66 uA     7 nA to 61 nA
A, 1.1 V  0.14 uA to 0.19 uA      8.9 uA to 13 uA        7 nA to 58 nA
========  ======================  =====================  =====================

The driver must hold VIN to within 1 mV, a quarter of an LSB, at each crossing. Against the current before the
crossing this asks for an output resistance of at most 5 kohm. After a conversion at the bottom of the window the
driver must also recover from the sink current by the next crossing, which comes at least 550 ns after RST rises.
A source with the 100 kohm of a bare shaper output would be pulled by over a volt, so the shaper drives VIN through
a buffer (*Charge-sensitive amplifier and shaper*, "Output levels").

Protection
----------

The HBTs' reverse base-emitter voltage is held below the kit's smallest BVEBO of 1.0 V in every state, powered or
not. QD, an npn13G2 diode from E to RAMP, holds the RAMP side when RAMP lies below E, and DV, a junction diode from
E to VIN, holds the VIN side when VIN lies below E. With VIN at 0.9 V and RST low, DV carries Q2's emitter current
beyond the tail into VIN, and RAMP stops at 2.4 V to 2.7 V instead of the clamp. The VIN driver must then sink
up to 16 uA (``vin_sink_ua`` of the vce testbench).

DCL and DV are p+ in n-well, so each is also a vertical PNP to the substrate, which the junction model leaves out.
``make study-pnp``, run once outside CI, puts the kit's pnpMPA in their place at tt, ss_hot, ff_cold, ss_cold_3v6
and the ff, 85 C, 3.0 V crossing. Of the clamp's current, 31 % to 68 % then flows into the substrate, and as much
of DV's, so the VIN driver sinks only 2.9 uA to 11 uA. The reverse-VBE row still holds, at 0.958 V as with the
junction model, and so does the VCE row. The clamp level does not. The PNP has less series resistance than the
junction model, so RAMP stops 0.10 V to 0.32 V lower, at 2.32 V at the ff, 85 C, 3.0 V crossing. There the
clamp's current near B bends the ramp to 0.107 % on the extracted cell, past the 0.1 % row, against 0.071 % with
the junction model. That case is listed as ``miss:clamp_pnp_ff_hot``. At the four sign-off corners of the study
the ramp stays within 0.045 %. These figures are from ``make study-pnp`` at commit 4a4037d.
