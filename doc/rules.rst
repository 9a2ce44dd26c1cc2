Layout rules
============

The sign-off runs the kit's full DRC deck. On top of it we check three things
of our own on the merged GDS of lna_core, lna_bias and lna: the guard ring of
every cell, the latch-up rule LU.b with a stricter idea of a substrate tie, and
the space beside wide metal lines. ``make rules`` runs klayout/rules.py in
KLayout's batch mode on each cell and then the cases of tests/rules.sh. It is
part of ``make test``.

The script prints one line a check with the cell, the figure and pass or FAIL.
It exits with 1 when a check fails and with 2 when it cannot check at all: a
missing or unreadable GDS, a missing cell, no shapes on Activ, pSD, Cont or
Metal1, no device instance, or any exception.

Checks
------

==============  =========================================================  ==================
check           what is measured                                           limit
==============  =========================================================  ==================
ring.Activ      every device inside the hole of a ring of Activ            one hole a ring
ring.pSD        the part of the ring under pSD is closed                   closed
ring.Metal1     the part of the ring under Metal1 is closed                closed
ring.Cont       largest gap of the contact row of a side                   under 2 s + c
ring.VSS        the Metal1 of every ring reaches a VSS label of the cell   connected
LU.b            largest distance from N+ Activ to a contacted tie          20 um
M1.e            smallest space beside Metal1 wider than 0.3 um             0.22 um
M1.f            smallest space beside Metal1 wider than 10 um              0.6 um
M2.e to M5.e    smallest space beside Metal2 to Metal5 wider than 0.39 um  0.24 um
M2.f to M5.f    smallest space beside Metal2 to Metal5 wider than 10 um    0.6 um
TM2.bR          smallest space beside TopMetal2 wider than 5 um            5 um
==============  =========================================================  ==================

The parallel run must exceed 1 um for the .e rules, 10 um for the .f rules and
50 um for TM2.bR. Limits, widths and runs are those of the main rule table of
the kit's KLayout DRC (sections 5.16, 5.17, 5.25 and 7.2).

Guard ring
~~~~~~~~~~

A device is a placed instance of a leaf cell, which in a merged layout is a
PCell of pcells.py, and it counts by its bounding box. A ring is a merged
polygon of Activ with a hole that holds at least one device, so the p+ rings
that npn13G2 draws around itself are not taken for guard rings. When no ring
holds the devices, the check reports the ring open if some p+ Activ polygon
spans all of them and missing if none does.

pSD and Metal1 are cut when the ring's Activ under the layer no longer goes
round the hole. The contacts are taken one side at a time, between the corners
of the hole, because the project's rows stop short of the ring's corners.
Contacts that stand next to each other across the ring count as one place along
it. A side's row gives its own space s (the smallest) and contact size c, and a
gap fails when one more contact would fit in it, at 2 s + c (0.52 um for our
rows). The gaps from the hole's corners to the ends of the row count the same
way. A ring that is not a rectangle fails, because its sides are not defined.

The tie to VSS is made on Metal1 alone: the merged Metal1 over the ring must
touch a VSS text of the cell itself (8/0, 8/2 or 8/25), not one of a subcell.
In lna both rings pass through the Metal1 bars that join them across the shared
edge.

LU.b
~~~~

N+ Activ and the well follow the kit's own derivations: Activ not under pSD or
nSD:block, inside PWell (the cell's extent less NWell and PWell:block). We leave
out the one-nanometre DigiSub border of the kit. A substrate tie is p+ Activ in
PWell that holds a contact. The kit takes every p+ Activ in PWell as a tie,
contacted or not.

The rule says any portion of N+ Activ, so we measure the farthest point of N+
Activ from the nearest tie. The reach of the ties is built from the ties, a
360-gon at each corner and a band along each edge, which keeps it within 1 nm of
the true circle at 20 um. The pass or fail comes from the reach at exactly 20 um,
and the figure from a bisection of the reach to 1 nm.

Space beside wide lines
~~~~~~~~~~~~~~~~~~~~~~~

Wide parts are found as the kit finds them, by sizing a layer down and up by half
the width, which keeps lines strictly wider than it. The space is measured from
every line of the layer to the wide parts, Euclidean, with a projection longer
than the run plus 1 nm, and the smallest one is printed. The search reaches ten
times the limit. A class with no wide line, or no line within the search, prints
"none found" and passes. Unlike the kit, TM2.bR is also measured inside IND,
which our cells do not draw.

Results on the cells
--------------------

``make rules`` on the layout of commit f0842a5 gives:

=============  =========  =========  =========
check          lna_core   lna_bias   lna
=============  =========  =========  =========
rings          1          1          2
devices        52         138        190
contact gap    0.320 um   0.300 um   0.320 um
LU.b           6.580 um   13.640 um  13.640 um
M1.e           2.040 um   0.250 um   0.250 um
M2.e           none       1.920 um   1.920 um
M5.f           none       1.880 um   1.880 um
=============  =========  =========  =========

Every other class prints none found, and every check passes. The farthest N+
Activ of lna_bias lies at (50.150, 82.189), the collector of a device in the
middle row of the PTAT array, 13.64 um from the contacted tie below the array.

The layout of commit 6cdfaf7 failed LU.b at 27.86 um in lna_bias, and in lna
through it. The farthest N+ Activ was the collector of XQMULT at (43.817,
96.409), in the top row of the npn13G2 array. Every npn13G2 sits in the p+ ring
that its PCell draws, and those rings hold no contact, so the top row was far
from every contacted tie. Commit f0842a5 adds a second contacted tie over the
top row, joined like the first to the Metal1 of the guard ring. The kit's LU.b
passes both layouts, because it counts the rings of the PCells as ties. The
crate test every_npn_near_a_contacted_tie fails where the centre of any npn13G2
of lna_bias lies more than 15 um from a contacted tie outside NWell (XQB_17 at
19.46 um without the new tie).

Test cases
----------

tests/cases/rules/make_cases.py writes the GDS of every case into
build/test/rules/cases, each time ``make rules-test`` runs. A case is
drawn around a closed ring with one device and a VSS label, and adds the shape
under test. The GDS files use a database unit of 1 nm, so the cases 1 nm either
side of a space limit (0.219 and 0.221 um, for example) lie off the kit's 5 nm
grid. Our script measures to 1 nm and ignores the grid. The kit runs below leave
out its off-grid table.

tests/rules.sh runs 50 cases, each with its expected exit code and the words of
the expected line:

- the ring closed, missing, cut by 1 um on Activ, pSD, Cont and Metal1, a
  contact gap of 0.515 um (pass) and 0.520 um (fail), two unequal gaps in both
  orders, two rows of contacts side by side across the ring, no VSS label, a VSS label apart from the ring, and a device just
  outside the ring, on the hole's edge and 5 nm over it;
- LU.b at 19.9 um, 20.1 um, an island wholly beyond 20.1 um, two islands at
  15.0 and 19.9 um in both orders, a tie without contact and an island in NWell;
- each space class 1 nm inside and 1 nm past its limit, two Metal1 pairs at
  0.23 and 0.26 um in both orders, and the run and width at their limits;
- a missing file, a missing cell, a garbled and a truncated GDS, an empty cell
  and a ring without devices, which must give exit code 2.

Most cases run under the plain Python with the klayout module, because KLayout
takes 2 s to start. Four of them run in KLayout's batch mode, to show its exit
codes. A case that disagrees with its expectation is kept and named in
tests/cases/rules/known_misses, which is empty at present. ``make rules`` takes
about 32 s on one core.

Against the kit's deck
----------------------

We ran the kit's DRC on the case GDS with KLayout 0.30.8, for example::

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE \
    $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/test/rules/cases/m1e_0p219.gds --topcell=m1e_0p219 \
    --table=latchup --table=metal1 --table=metaln --table=topmetal2 \
    --run_dir=build/kitdrc/m1e_0p219 --no_density

and read the markers of its report database.

====================  ========================  ====================================================
case                  ours                      kit
====================  ========================  ====================================================
m1e_0p219             M1.e 0.219 um, fail       M1.e, edge pair (45.719,5;45.719,7)/(45.5,7;45.5,5)
m1e_0p221             M1.e 0.221 um, pass       no marker
m1e_width_0p305       M1.e 0.200 um, fail       M1.e, edge pair at x 45.305 to 45.505
m1e_width_0p300       none found, pass          no marker
m1e_run_1p005         M1.e 0.200 um, fail       M1.e, edge pair over y 5 to 6.005
m1e_run_1p000         none found, pass          no marker
m1f_0p599             M1.f 0.599 um, fail       M1.f, edge pair (56.099,5;56.099,16)/(55.5,16;55.5,5)
m1f_0p601             M1.f 0.601 um, pass       no marker
m2e_0p239             M2.e 0.239 um, fail       M2.e, edge pair (45.739,5;45.739,7)/(45.5,7;45.5,5)
m2e_0p241             M2.e 0.241 um, pass       no marker
m3f_0p599             M3.f 0.599 um, fail       M3.f, edge pair (56.099,5;56.099,16)/(55.5,16;55.5,5)
m3f_0p601             M3.f 0.601 um, pass       no marker
tm2_4p999             TM2.bR 4.999 um, fail     TM2.bR, edge pair (55.499,5;55.499,56)/(50.5,56;50.5,5)
tm2_5p001             TM2.bR 5.001 um, pass     no marker
lu_whole_20p1         LU.b 20.400 um, fail      LU.b, polygon (71.1,28;71.4,30)
lu_20p1               LU.b 20.100 um, fail      no marker
lu_19p9               LU.b 19.900 um, pass      no marker
lu_tie_without_cont   LU.b 27.290 um, fail      no marker
lna_bias of 6cdfaf7   LU.b 27.860 um, fail      no marker (latchup table alone)
====================  ========================  ====================================================

The space rules agree at every point, on the same edges, and the kit's width and
run thresholds fall where ours do. Note that the kit's messages print half the
width (M1.e "wider than 0.15 µm", M2.e "0.195 µm", M1.f "5.0 µm", TM2.bR
"2.5 µm"), because they print the sizing value. The checks themselves use the
whole width, as the width cases show.

LU.b differs in meaning in two ways, both on purpose. The kit marks an N+
polygon only when no part of it comes within 20 um of a tie, so lu_20p1, whose
island spans 19.8 to 20.1 um, passes the kit and fails ours. And the kit counts
p+ Activ without contacts as a tie, so lu_tie_without_cont and lna_bias pass the
kit. Where the whole island lies beyond the limit (lu_whole_20p1), both mark the
same polygon.

Faults
------

Two fault patches of the layout generator act on lna_core only and leave
lna_bias.gds unchanged. On a fresh clone with the patch applied,
``make gds build/gds/lna_core.gds build/gds/lna_bias.gds`` and ``make rules``
fail with these lines:

==========================  ==================================================================
patch                       line of lna_core
==========================  ==================================================================
missing_guard_ring.patch    ring.Activ  no closed ring of p+ Activ around the devices (52),
                            the ring is missing
broken_guard_ring.patch     ring.Activ  no closed ring of p+ Activ around the devices (52),
                            the ring is open
==========================  ==================================================================

lna then reports 52 of 190 devices outside every ring, and with the ring left
out its VSS label no longer reaches the ring of lna_bias.
