Per-corner judge
================

The judge holds the figures measured at each corner and mismatch sample against the rows of the specification. It
gives every row a verdict, the point where the row comes closest to failing, the value there and the margin. In
memory, ``judge.judge`` takes the rows, the corners and a list of records, so that an optimiser can accept or reject
each candidate. The command ``python3 -m boats judge`` reads the same records from a file. The judge reads rows in
the way the sign-off tool reads them, as its help page on the specification table describes.

Inputs
------

==============================  ====================================================================================
File                            What the judge reads
==============================  ====================================================================================
``signoff/vtc.limits.toml``     the corners in their order, and the locked [[spec]] rows
``signoff/vtc.toml``            the project's own [[spec]] rows, which are added to the locked ones
figures file                    one record for each printed value of a figure
==============================  ====================================================================================

The rows of both files go through the same reader in ``boats/spec.py``. A row name used in both files is an error.

Records
-------

A record is one printed value. The figures file is CSV text whose first line is the header
``corner,sample,at,figure,value``, followed by one record on each line. Blank lines and lines that begin with ``#``
are skipped.

==========  =======================================================================================================
Column      Content
==========  =======================================================================================================
corner      a corner name of the limits file, or ``-`` for a figure that no corner bears on, such as
            ``vtc.area_um2``
sample      0 for the nominal run, 1 to N for the mismatch samples
at          the at conditions of the run as ``name=number`` pairs separated by spaces, such as ``vdd=3.3``,
            or empty when the run has none
figure      the figure as the row names it, ``BENCH.NAME``
value       the value in the unit of the row
==========  =======================================================================================================

A record with corner ``-`` has sample 0 and no at conditions, and stands for every corner, sample and at point. At
conditions compare by number, so ``vdd=3.30`` is the point ``vdd = 3.3`` of a row, and their order does not matter.

Judging a row
-------------

Each row needs a set of points, and each point is a corner, a sample and an at point.

==============================  ====================================================================================
Row                             Points it needs
==============================  ====================================================================================
no samples                      sample 0 at every corner, or at the corners of its ``corners`` list
``samples = N``                 samples 1 to N at the typical corner, the one whose process is tt, or at each
                                corner of its ``corners`` list
``at = { vdd = 3.3 }``          each of the above at every combination of the at values. A key with a list, such
                                as ``temp = [-40, 125]``, adds one point for each of its values
==============================  ====================================================================================

A row with samples does not judge the nominal run, and a row without samples does not judge the sample runs. A row
without at conditions judges only records with an empty at column, so the supply current at each corner's own supply
and the supply current at 3.3 V are kept apart.

Every value recorded at a needed point is judged, so a figure printed three times at one corner counts three times.
The margin of a value is in the unit of the row and is positive when the row is met.

==============  ========================================
Limit           Margin
==============  ========================================
max only        max - value
min only        value - min
min and max     the smaller of the two above
==============  ========================================

A value equal to its limit has a margin of zero and meets the row. The worst value is the one with the least
margin. Equal margins go to the first corner in the order of the limits file, then to the lowest sample, then to the
first at point, so the order of the records never changes the result.

Results
-------

==========  ========================================================================================================
Field       Content
==========  ========================================================================================================
name        the row's name
verdict     ``met``, ``failed`` or ``missing``
where       the worst point, such as ``ss_hot``, ``tt sample 12`` or ``tt vdd=3.3``, or ``-`` for a corner-free
            value
value       the worst value
margin      the margin of the worst value
limit       the limit as text, such as ``<= 1.5 V``
stretch     whether the row is a stretch row
reason      for a missing row, what is missing
==========  ========================================================================================================

A row with ``stretch = true`` is judged and printed but gates nothing. The judgement is met when every other row is
met.

What fails
----------

A row is missing when its figure has no record at all, or when any point it needs has no value. The reason names
the figure or the points, such as ``no vce.vce_max_v at ss_cold_3v6 samples 1-30``. A missing row has no worst
value and no margin, and fails like a row past its limit.

The reader refuses a figures file that it cannot read in full, and names the file and line. It refuses a missing
header, a line without five fields, an unknown corner, a sample that is not a whole number, at conditions that are
not ``name=number`` pairs, an empty figure, and a value that is empty, not a number, nan or infinite. Records given
in memory are checked in the same way. A figure that no row names is ignored.

Command line
------------

``python3 -m boats judge FIGURES.csv`` prints one line for each row, the reasons of the missing rows and a summary
line. ``--limits`` selects another limits file and ``--rows`` another project file, by default
``signoff/vtc.limits.toml`` and ``signoff/vtc.toml``.

======  ===================================================================
Exit    Meaning
======  ===================================================================
0       every gating row is met
1       a gating row failed or is missing
2       an input cannot be read, and the message names the file and line
======  ===================================================================

Cases
-----

The cases in ``tests/cases/per_corner`` come from ``generate.py`` in the same folder, which reads both TOML files.
For every bound of every row, one corner, or one sample of a sampled row, sits a step of 1e-4 of the limit past the
limit or inside it while the other points meet the row with wider margins. Each of these is written with the worst
record first and with it last. A row whose bounds are equal is just inside only at its limit, so all of its points
tie and the first corner is the worst. Each row also has a case with a point missing, one with its figure under
another name, and one with a garbled value. A sampled row adds a case with its samples at the wrong corner, and a
row with at conditions adds one with a point recorded without them. ``expected.csv`` in that folder lists the
verdict, worst point and margin sign of each case. ``tests/test_judge.py`` runs every case and checks that the
committed files match a fresh run of the generator.
