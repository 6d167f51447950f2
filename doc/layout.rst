Layout of the voltage-to-time cell
==================================

The layout generator ``boats/layout/vtc.py`` draws the cell ``vtc`` in KLayout from the sizes file, with the kit's
SG13_dev PCells for every device. ``make gds`` runs it as ``klayout -zz -r`` into ``build/gds/vtc.gds``. The top
cell holds two blocks side by side, the ramp generator ``vtc_ramp`` on the left and the comparator
``vtc_comparator`` on the right, with a 6 um gap between their frames.

Floorplan
---------

Each block is a stack of device rows. Every row has a channel above it, in which the row's nets run as Metal3
tracks, with Metal2 drops from the pins and Metal4 risers between channels. VSS and VDD come down Metal4 straps at
the left of each block from Metal3 rails along the bottom and the top of the cell. NMOS rows sit on a ptap to VSS
and PMOS rows in an n-well on an ntap to VDD. The folded cascodes, their replica and the second-stage pair each
have an n-well of their own, tied to their source.

The ramp's source array is drawn MPD MPS MPR MPS MPD, so that the reference MPR has a source device on each side
and a dummy of the same size closes each end. The three HBTs of the comparator, Q1, Q2 and the diode QD, sit in a
row inside one p+ guard ring on VSS, which also takes the PCells' own substrate rings.

The RAMP run
------------

RAMP is the one high-impedance node of the cell that every edge of the comparator could disturb, so it leaves the
channel router and runs as a shielded line. Each of its devices lies at the end of its row nearest the gap: MNS,
MPK, the clamp junction DCL and the capacitor CR at the right of the ramp block's four rows, and Q2 and QD at the
left of the comparator's HBT row. From each device a core runs along its row into the gap, where a vertical lane
joins them all.

=========  ====================  ==========================================================
Layer      Shape                 Role
=========  ====================  ==========================================================
Metal2     0.3 um wide           core, on RAMP
Metal2     0.3 um wide, 0.3 um   walls on VSS, one each side of the core
           from the core
Metal1     1.5 um wide           floor on VSS under the core and walls
Metal3     1.5 um wide           roof on VSS over the core and walls
Via1/Via2  about one a micron    ties from each wall to the floor and the roof
=========  ====================  ==========================================================

The floor, walls and roof keep the kit's spacing to every other net's metal (M1.e 0.22 um, Mn.e 0.24 um for wide
lines) and are cut wherever another net's metal lies in their way. Inside the comparator the core passes under
the HBTs' leads, between the base bars and the PCells' rings, and Q2's base and QD's emitter drop to it in Metal2.
CR's top plate leaves the capacitor to the right through a TopMetal1 strap and a via stack down to the core. The
lane's roof runs down to the VSS rail, which grounds the whole shield. The lane goes on under the rail as RAMP's
port and ends 0.75 um inside the cell's bottom edge, so that its floor and roof stay inside the cell. IBIAS crosses
the gap in Metal4, above the roof, and a Metal4 branch runs down the gap to the cell's bottom edge as its port.

On the netlist of ``signoff extract signoff/vtc.toml vtc`` at commit 9eb0550, RAMP's capacitors to nets other than
VSS sum to 2.4 fF, against 12.0 fF at commit c680ed3 before the shield, of which 1.05 fF went to VIN and 0.91 fF to
RST. Its capacitance to VSS rose from 20 fF to 65 fF, 2.2 % of the ramp capacitor's 2 pF, and the ramp window at
ss_hot from 220 ns to 224 ns.

The own layout check
--------------------

``make layout-check`` runs ``boats/layout/check.py`` on ``build/gds/vtc.gds`` and the sizes file. It traces the
nets through diffusion, poly, contacts, every metal and via, and the labels, and it fails with a message that
names the place for each of the following.

=================  ========================================================================================
Check              Fails when
=================  ========================================================================================
Ports              a port is not labelled on metal, two labels of one name lie on two nets, or one net
                   carries two names
Guard ring         an HBT lies in no closed p+ ring (Activ under pSD) outside its own PCell, the ring's
                   contacts lie more than 1.5 um apart along its centre line or lack Metal1, or the ring is
                   not on VSS. The HBT count must equal the sizes file's.
Source dummies     an array of pmosHV of the MPS size does not begin and end with a device whose gate, source
                   and drain are all on VDD
Well spacing       NWell and nBuLay of different nets lie closer than NW.b1, NBL.c or NBL.d
RAMP shield        RAMP on Metal2 to Metal5, outside the kit's devices, runs more than 1.0 um without VSS on
                   the metal below and the metal above, or, between the two blocks, more than 1.0 um without
                   a VSS wall on its own layer within 0.45 um across from either side
=================  ========================================================================================

The kit's DRC deck joins nets through MOS channels, so it never fires NW.b1, NBL.c and NBL.d between wells whose
taps are one channel apart, as every own-well PMOS well of the cell is from VDD. The check holds them instead,
with the kit's values from its deck's ``sg13g2_tech_default.json``.

======  =======  ==================================================================
Rule    Space    Between shapes of different nets
======  =======  ==================================================================
NW.b1   1.8 um   NWell and NWell
NBL.c   3.2 um   nBuLay and nBuLay, drawn and the deck's own under wide wells
NBL.d   2.2 um   nBuLay and NWell
======  =======  ==================================================================

The shield check takes Metal1 and TopMetal1 as the devices' terminals and judges neither, since Metal1 carries the
MOS strips and contacts and TopMetal1 the capacitor's plate. The 1.0 um allowed gap is a via's pad and the
spacing on either side, where the run changes layer or meets a device.

On the cell, ``make layout-check`` at commit 96daa2a prints the following.

==========================================  ====================
Figure                                      Value
==========================================  ====================
HBTs, guard rings                           3, 1
Guard ring contacts, largest gap            166, 1.09 um
Source array                                dummy, three devices, dummy
Least NW.b1, NBL.c, NBL.d space             2.2 um, 3.5 um, 2.5 um
RAMP run on Metal2 to Metal5                154.2 um
With VSS above and below                    145.9 um
Longest stretch without                     0.70 um, at QD's emitter
Between the blocks, with walls              90.0 um, 87.1 um
Longest side without a wall                 0.30 um
==========================================  ====================

LEF abstract
------------

``make lef`` runs ``boats/views/lef.py`` on ``build/gds/vtc.gds`` and writes ``build/lef/vtc.lef``, and ``make``
builds it with the GDS. The abstract holds one macro ``vtc`` of class BLOCK, whose origin and size are the top
cell's bounding box, with coordinates in microns to the last digit of the database unit. Each port is a pin on the
pin shape that the generator draws under its label, or on the metal under the label where it draws none. Every
other piece of metal from Metal1 to TopMetal2, fill included, is an obstruction on its own layer, so that a router
keeps clear of the RAMP shield, the guard ring and the cell's wiring. The pin shapes are cut out of the
obstructions.

=====  =========  ======  ======  ===================================================
Port   Direction  Use     Layer   Pin shape
=====  =========  ======  ======  ===================================================
VDD    INOUT      POWER   Metal3  1 um square on the top rail
VSS    INOUT      GROUND  Metal3  1 um square on the bottom rail
IBIAS  INPUT      ANALOG  Metal4  0.2 um square at the cell's bottom edge, in the gap
VIN    INPUT      ANALOG  Metal3  0.2 um square on a stub at the cell's right edge
RST    INPUT      SIGNAL  Metal3  0.2 um square on a stub at the cell's left edge
RAMP   OUTPUT     ANALOG  Metal2  0.2 um square at the core's end, 0.65 um from the bottom edge
OUT    OUTPUT     SIGNAL  Metal3  0.2 um square on a stub at the cell's right edge
=====  =========  ======  ======  ===================================================

Every pin lies at the cell's edge. A router reaches RAMP on Metal2 from below the cell, between the two walls,
which leave 0.3 um either side of a 0.3 um wire, under the VSS rail. IBIAS is reached on Metal4 at the bottom edge,
and VIN, RST and OUT on Metal3 at the sides.

The writer fails with a line that names the port or the file when a port has no label, a label has no metal
under it or names no port, a pin shape leaves its metal, or the file is no readable GDS whose one top cell is
``vtc``.

``views/vtc.lef`` is the committed copy of the abstract. A ``[[rebuilt]]`` entry of ``signoff/vtc.toml`` holds it
equal to the built file, and the cell's ``lef`` key hands it to signoff's ``lef`` check, which wants each pin on
its own net's metal and all metal under a pin or an obstruction. After a change to the layout, ``make lef`` and a
copy of ``build/lef/vtc.lef`` to ``views/vtc.lef`` renew it.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` and a ``[[fault]]`` entry of ``signoff/vtc.toml``, which signoff plants
in a copy of the project. The two faults of the own check run ``make layout-check`` there and must make it print
the text given.

====================  ===========================================================  ==================================
Fault                 Patch                                                        Caught by
====================  ===========================================================  ==================================
guard_ring            the generator draws no guard ring round the HBTs             own check, "lies in no closed p+
                                                                                   ring outside its PCell"
ramp_shield           the RAMP core is drawn without its floor, walls and roof     own check, "without VSS on Metal1
                                                                                   and Metal3"
cmim_spacing          the row of CF1, CF2 and CLAMP closes up until CF1 and CF2's  ``drc``, MIM.b
                      MIM shapes stand 0.595 um apart, under the 0.60 um of MIM.b
ramp_short_bias       a Metal1 bar ties MPK's RAMP strip to its gate bar, PCG      ``lvs``
ramp_short_bias_ramp  the same patch, judged on the ramp                           ``spec:ramp_nonlinearity``, over
                                                                                   the samples at tt
====================  ===========================================================  ==================================

The shorted ramp never reaches B at ss_hot, so the corner copy of the nonlinearity row ends there in a run error,
which signoff does not count as a catch. The row over the samples at tt gives a figure in every sample.
