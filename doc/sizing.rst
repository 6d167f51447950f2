Sizing of the voltage-to-time cell
==================================

The first sizes of ``design/vtc.sizes.toml`` come from the arithmetic below. Every figure here is a hand
calculation at tt, 27 C and 3.3 V unless it names a run. Device voltages (VBE, VGS, VSG) are the kit's models at
the stated current, read from one ngspice operating point of a single device.

Bias
----

IBIAS brings 5 uA into the diode MNB (4/2 um). Every NMOS mirror in the cell is built from that unit, so each
current below is a whole number of 5 uA units, or a fraction set by width at equal length.

=================  ==========================  ===========
Branch             Devices                     Current
=================  ==========================  ===========
Ramp reference     MNL1 into MPR               5 uA
Cascode bias       MNL2 into MPC               5 uA
PMOS bias (ramp)   MNL3 into MPB               5 uA
Ramp source        MPS, two units of MPR       10 uA
Reset replica      MPP, one unit of MPB        5 uA
Clamp pull-up      MPU, one unit of MPB        5 uA
PMOS bias (comp.)  MNP into MPB                5 uA
Tail               MNT, four units             20 uA
Folding sources    MPF1, MPF2, five units      25 uA each
Bootstrap          MPS, half a unit            2.5 uA
Replica sink       MNG, 1.2/4 of a unit        1.5 uA
Second stage       MPT, two units              10 uA
Common source      MPL, two units              10 uA
=================  ==========================  ===========

The sum, IBIAS included, is 117.5 uA against the 150 uA row.

Ramp
----

The ramp capacitor CR is one cmim of 36.5 um by 36.5 um, 2.0 pF at 1.5 fF/um2. Its kT/C noise is
sqrt(kT/C) = 45 uV. The source MPS gives I = 10 uA, so the slope is s = I/C = 5.0 V/us and the window
(B - A)/s = 200 ns. A cmim corner of +10 % lowers the slope to 4.5 V/us and stretches the window to 220 ns, inside
the 250 ns row.

The cascode MPK keeps the source's drain still. Its gate comes from MPC, whose W/L of 1.5/4 against MPR's 4/4 at the
same 5 uA sets its VSG about 0.5 V above the source's. That leaves the source 0.44 V to 0.56 V of VSD over the
corners and the cascode in saturation up to RAMP = 2.1 V at 3.0 V. Each gate goes through a filter of RF (rhigh,
3 stripes of 20 um, about 200 kohm) and CF (0.6 pF to VDD), a time constant near 0.12 us. A longer one filters more
bias noise but settles too slowly for the testbenches' power-up.

Reset and clamp
---------------

While RST is high, MNS connects RAMP to the limiter MNI, six units of the replica MNR, which carries MPP's 5 uA with
its source on the reset level VR. MNI therefore sinks at most 30 uA, and RAMP falls at (30 uA - 10 uA)/2 pF =
10 mV/ns whatever the corner. From a clamp near 2.9 V the fall to the reset level takes about 200 ns of the 550 ns
reset. Once RAMP reaches VR, MNI leaves saturation and the ramp current flows through it into MNV, a diode
(3.8/1 um) carrying 15 uA, whose VGS sets the reset level to 0.90 V to 1.0 V over the corners.

The top clamp DCL is a p+ in n-well junction of 3 um by 3 um from RAMP to VCL. VCL is VGS(MNB) + VSG(MPF), about
0.82 V + 1.14 V = 1.96 V, held by the follower MPF against MPU's pull-up. The clamp stops the ramp near
VCL + 0.92 V = 2.9 V, the junction's drop at 10 uA including its series resistance. At B the junction is forward
biased by at most 2.1 V - 1.80 V = 0.30 V, at ff and 85 C, where it passes about 100 pA, 1e-5 of the ramp
current. The junction is small because its capacitance, 8 fF, grows by a third as RAMP climbs towards VCL, and
that change bends the ramp.

Comparator
----------

The pair Q1, Q2 (npn13G2, Nx = 1) shares the tail's 20 uA, so E = VIN - VBE(10 uA), about VIN - 0.73 V at tt and
VIN - 0.66 V at 85 C. Each collector is fed by 25 uA, more than the whole tail, so each cascode always conducts.
At balance each cascode carries 15 uA into a 20 kohm load, an output level of 0.30 V.

The cascode gates follow E. MPS feeds 2.5 uA into X, MNG takes 1.5 uA through the replica MPR, and the remaining
I_s = 1.0 uA flows through RS (rhigh, 12 stripes of 20 um, about 800 kohm) into E, so X = E + 0.8 V. The replica
(1/1 um at 1.5 uA) has the cascodes' current density at balance (10/1 um at 15 uA), so the collectors also sit at
X and VCE = I_s R_s = 0.8 V at balance. A fully switched side carries 5 uA in its cascode, whose VSG is then about
0.1 V lower, so its VCE is about 0.7 V. RS falls as it warms, which is why 0.8 V and not 0.6 V: the switched
side keeps 0.4 V at ff and 85 C. The cascodes are wide so that with E near 0 V at power-up their VSG at
25 uA holds the collectors near 1.3 V, not higher. CB (0.5 pF) ties VG to E, so the gates follow a reset edge at
once and a collector's step does not kick them.

QD clamps E - RAMP at one VBE. DV, a 10 um by 10 um p+ in n-well junction from E to VIN, clamps E - VIN at one
junction drop; a junction stands the reverse voltage that an HBT diode in its place would see when VIN is high and
the cell unpowered.

The second stage is a PMOS pair on a 10 uA tail with an NMOS mirror load; its output D1 drives MNC against MPL's
10 uA, and two inverters drive OUT.
