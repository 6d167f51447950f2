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
Bootstrap          MPS, a quarter unit         1.25 uA
Replica sink       MNG, a sixteenth unit       0.31 uA
Second stage       MPT, two units              10 uA
Common source      MPL, two units              10 uA
=================  ==========================  ===========

The sum, IBIAS included, is 116.3 uA against the 150 uA row. The pull-down RY adds up to 1.3 uA while OUT is
high.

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

The cascode gates follow E. MPS (4/8 um, a quarter unit) feeds 1.25 uA into X, the replica MPR and its sink MNG
(1/8 um) take 0.31 uA from X to VG, and the remaining I_s = 0.94 uA flows through RS into E. RS is p+ poly
(rppd, 65 stripes of 20 um), 684 kohm at tt, so X = E + 0.64 V. Its value moves by 2 % from -40 C to 85 C, where
the rhigh that it replaces moved by a third, so the offset follows only the rppd corner of plus or minus 10 % and the
mismatch of I_s. Both bias devices are long, and the sink is a quarter of the source, so a mismatch of either
reaches I_s at most 1.3 times. The replica cannot take its current from anywhere but X, so I_s remains the
difference of MPS and MNG.

The replica (1/1 um at 0.31 uA) has the current density of a cascode whose side is fully switched on (20/1 um at
the 6 uA that the folding source leaves over the tail), so that side's collector sits at X and its VCE equals the
offset. At balance each cascode carries 15 uA and its collector sits about 0.1 V above X, and an off side's, at
25 uA, about 0.2 V above X. The cascodes are wide so that these steps stay small.

RS lies over an n-well tied to E. Its capacitance to that well moves with E, so X keeps up with E when E follows a
rising RAMP after the crossing. Over the substrate, MPS's 1.25 uA would have to charge that capacitance as E rises
and X would fall behind E, which lowers the switched side's VCE during the ramp. CB (0.5 pF) ties VG to E, so the
gates follow a reset edge at once and a collector's step does not kick them.

The offset X - E at mid-window is nearly flat over temperature and follows the rppd corner. The table gives it at
the end of a reset, on the extracted netlist, at ss (passives and HBT at wcs) and ff (at bcs) with each supply, and
over the 30 mismatch samples in brackets. It comes from ``signoff sim signoff/vtc_crossings.toml vce --corner
cross_ss_cold_3v0,ss_cold_3v6,cross_ff_hot_3v0,ff_cold --at temp=-40,27,85``. At A the offset is 10 mV to 20 mV
higher and at B 7 mV to 10 mV lower, since MPS and MNG see the drain voltage move with E.

==============  ======================  ======================  ======================
Corner          -40 C                   27 C                    85 C
==============  ======================  ======================  ======================
ss, 3.0 V       0.68 V (0.61 to 0.73)   0.68 V (0.62 to 0.72)   0.68 V (0.63 to 0.72)
ss, 3.6 V       0.70 V (0.63 to 0.75)   0.70 V (0.64 to 0.74)   0.70 V (0.64 to 0.74)
ff, 3.0 V       0.56 V (0.50 to 0.60)   0.55 V (0.50 to 0.59)   0.56 V (0.51 to 0.59)
ff, 3.6 V       0.57 V (0.51 to 0.61)   0.57 V (0.52 to 0.61)   0.57 V (0.52 to 0.60)
==============  ======================  ======================  ======================

In the same run the smallest VCE of the pair in the window is 0.46 V (ff, 3.0 V, 85 C) and the largest VCE of any
HBT is 1.10 V (ss, 3.6 V, -40 C), over every sample.

QD clamps E - RAMP at one VBE. DV, a 10 um by 10 um p+ in n-well junction from E to VIN, clamps E - VIN at one
junction drop; a junction stands the reverse voltage that an HBT diode in its place would see when VIN is high and
the cell unpowered.

The second stage is a PMOS pair on a 10 uA tail with an NMOS mirror load; its output D1 drives MNC against MPL's
10 uA, and two inverters drive OUT. RY (rhigh, 37 stripes of 20 um, 2.5 Mohm at tt) pulls Y to VSS. In operation
MPL overrides it. With IBIAS open MPL is off, and RY holds Y low, so OUT is low and the inverters draw no current.
