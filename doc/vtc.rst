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
VIN      input      signal, converted over the window 1.1 V to 2.1 V; absolute range 0.9 V to 2.3 V
RST      input      ramp reset, 3.3 V logic, asserted high
RAMP     output     ramp node, for probing and for sharing
OUT      output     comparator output, 3.3 V logic, rises when RAMP passes VIN; 50 fF load
=======  =========  ============================================================================

Operation
---------

RST runs at 1 MHz, asserted for 550 ns and low for 450 ns. While RST is asserted, RAMP falls at about 10 mV/ns to
a reset level and OUT falls. When RST goes low, RAMP rises, crosses the window and stops at the top clamp. OUT
rises a few nanoseconds after RAMP passes VIN, so the time from RST falling to OUT rising carries the sample.

The levels below are the ramp testbench's on the extracted netlist at the five corners, from ``signoff run
signoff/vtc.toml``.

=====================  ==================
Quantity               Over the corners
=====================  ==================
Reset level            0.90 V to 1.0 V
Slope                  4.5 V/us to 5.7 V/us
Window, A to B         175 ns to 220 ns
Top clamp              2.7 V to 2.9 V
=====================  ==================

The first stage is an npn13G2 pair on a 20 uA tail with a folded cascode whose gates follow the emitter node E.
Its outputs, near 0.3 V, drive a PMOS pair with a mirror load, then a common-source stage and two inverters.
The sizing arithmetic is in ``doc/sizing.rst``, and the design review's findings and the testbenches that cover
them in ``doc/design_review.rst``.

Protection
----------

The HBTs' reverse base-emitter voltage is held below the kit's smallest BVEBO of 1.0 V in every state, powered or
not. QD, an npn13G2 diode from E to RAMP, holds the RAMP side when RAMP lies below E, and DV, a junction diode from
E to VIN, holds the VIN side when VIN lies below E. With VIN at 0.9 V and RST low, DV carries Q2's emitter current
beyond the tail into VIN, and RAMP stops at 2.4 V to 2.7 V instead of the clamp. The VIN driver must then sink
up to 15 uA (``vin_sink_ua`` of the vce testbench).
