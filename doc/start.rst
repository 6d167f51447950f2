Starting sizes
==============

``python3 -m boats start`` derives the starting sizes of the voltage-to-time cell from the equation layer and writes
them into ``design/vtc.sizes.toml``. ``python3 -m boats apply`` then stamps the sizes file into the xschem
schematics, and ``make`` builds the netlist and the layout from them. The sizes file stays the one source of device
sizes, and the schematic test holds the schematics to it.

Decisions
---------

Each decision takes the least size on a grid that meets its limit at every corner. A candidate is judged by one run
of the device deck of the equation layer at each corner, and the decisions are taken in the order of the table,
each on the sizes that the ones before it left.

=====================  ==========================  ===============================================================
Devices                Grid                        Limit
=====================  ==========================  ===============================================================
CR                     square side, 20 um to 80    sqrt(kT/C) at most the kT/C share of the noise budget
                       um in 0.5 um steps
MPS and MPK count      1 to 12 units               slope I/C at least the slowest slope of the targets
MNI count              1 to 12 units               the largest count whose reset fall (I_limit - I)/C stays at
                                                   most ``reset_fall_max_v_per_us`` at tt
MPS, MPR, MPD length   1 um to 10 um               ramp source noise at most its share, with the source and
                                                   cascode still in saturation at RAMP = B
MNT and what follows   the tail of the targets     comparator noise at most its share, and the headroom rows
=====================  ==========================  ===============================================================

The reset limit must also bring RAMP from the clamp to the reset level at every corner while leaving
``reset_settle_ns`` of the reset for the reset level to settle. The search assumes that each limit fails below some
point of its grid and holds above it, and fails with the decision's name when no point of the grid holds.

The layer has no relation for the comparator's delay, so the tail comes from ``tail_ua`` of the targets and the
comparator noise share checks it rather than sets it. With a free tail the noise share alone would take a single
5 uA unit, at which the comparator's speed is not known. The folding sources, the bootstrap and the loads follow
from the tail.

================  =============================================================================================
Devices           Rule
================  =============================================================================================
MPF1, MPF2        one unit over the tail, so each cascode conducts and the reset diode's current is covered
MPS (bootstrap)   length at the unit's width for I_s, the lesser of ``bootstrap_max_ua`` and
                  ``bootstrap_share`` of the tail, plus the replica sink's current, rounded up to whole um
RS                whole stripes of the measured rppd stripe for I_s R_s = ``collector_offset_v``
RL1, RL2          length for I_cascode R_L = ``load_level_v`` at balance, in 0.5 um steps
================  =============================================================================================

Every other device keeps the size and note that the sizes file gives it, which are the unit rules of the
hand sizing. The rules are the ``[sizing]`` table of ``design/vtc.targets.toml``.

Running it
----------

==================================  ===============================================================================
Command                             What it does
==================================  ===============================================================================
``make start``                      runs ``python -m boats start`` in the virtual environment
``python3 -m boats start``          prints each decision with its worst corner and writes the sizes file;
                                    ``--output`` writes another file, ``--sizes`` names the file whose undecided
                                    devices are kept
``python3 -m boats apply``          sets every kit device's sizes in ``xschem/vtc_ramp.sch`` and
                                    ``xschem/vtc_comparator.sch`` from the sizes file and prints what changed
==================================  ===============================================================================

``start`` rewrites only the values and notes that it decides and the file's first line, so the groups and comments
of the file stay. ``apply`` keeps the spelling of each instance (``4u`` or ``36.5e-6``), and fails when an entry has
no instance, an instance has no entry, a model differs or a size has no attribute line to set. The netlist rule of
the Makefile runs ``apply`` before xschem.

Start sizes against the hand sizes
----------------------------------

On the committed targets, ``start`` changes three decisions of the hand sizing and confirms the rest. The square
side of CR falls from 36.5 um to 35.0 um, where sqrt(kT/C) reaches its 0.05 mV share at fs. MNI falls from 6 to 5
units, since 6 units fall at 10.6 V/us at tt with the smaller capacitor. RL1 and RL2 shorten from 19.0 um to
18.5 um. The ramp source count (2), its length (4 um), the tail (4 units), the folding sources (5 units), the
bootstrap length (8 um) and RS (65 stripes) come out as drawn.

A copy of the project with the start sizes was built with ``make all`` and signed off with ``signoff run
signoff/vtc.toml``. DRC, LVS and extraction passed, and the same 24 of 27 rows were met. The table gives the rows in
which the two cells differ most, each at its worst corner or sample, against the committed cell's sign-off run.

==========================================  ====================  ====================  ===========
Row                                         Hand sizes            Start sizes           Better
==========================================  ====================  ====================  ===========
ramp_nonlinearity_corners                   0.0383 % (ss_hot)     0.0404 % (ss_hot)     hand
ramp_window_corners                         220.3 ns (ss_hot)     202.8 ns (ss_hot)     start
hbt_vce                                     0.998 V               1.001 V               hand
pair_vce_in_window_samples                  0.530 V               0.524 V               hand
last_stage_low_samples                      0.033 V               0.045 V               hand
supply_current                              124.3 uA              122.3 uA              start
reset_diode_current                         5.45 nA (ss_hot)      3.92 nA (ss_hot)      start
==========================================  ====================  ====================  ===========

The equation layer predicts a total noise of 0.504 mV at fs for the start sizes against 0.498 mV for the hand sizes
(``make equations`` with ``--sizes`` on each file). The start sizes are worse on four of the rows and on the noise,
so the hand sizes stay in ``design/vtc.sizes.toml``.
