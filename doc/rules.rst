Project rule script
===================

Besides the kit's DRC, which ``signoff`` runs, the project measures two groups of the kit's
rules with its own KLayout script, ``layout/rules.py``. The script reads each GDS with the
``klayout.db`` module, flattens its single top cell and measures latch-up rule LU.b and the
wide-metal spacing on Metal1 to Metal5 and TopMetal2. The figures come from the SG13G2 Layout
Rules (sections 5.16, 5.17, 5.25 and 7.2) and are the specification's.

LU.b
----

Every part of an N+ area outside NWell must lie within 20 um of a substrate tie. The script
works on these layers, each merged over the flattened cell:

- an N+ area is Activ (1/0) not covered by pSD (14/0) and outside NWell (31/0),
- a substrate tie is Activ inside pSD, outside NWell, that carries a Cont (6/0), as the kit's
  ``ptap1`` draws it.

Each tie is grown by a disc of 20 um radius (a Minkowski sum, so the reach is Euclidean and
round at the corners). The part of N+ left outside every grown tie is the violation. The count
is the number of N+ areas that have such a part, and the printed markers are the parts
themselves. An N+ area with only its far end beyond 20 um is a violation. One tie in reach is
enough, however far the others are.

The disc is a polygon with a vertex on the circle every degree. Between vertices it falls short
of the circle by less than 1 nm, so a part at exactly 20 um along a diagonal can be flagged.
Along the axes the reach is exact. The script knows no isolated PWell, so an N+ area inside
nBuLay is judged like any other.

Wide-metal spacing
------------------

The space beside a wide line is measured only where the wide part of the line faces another
edge over a parallel run longer than the rule's run.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer (GDS)
     - Line wider than
     - Run above
     - Space at least
   * - M1.e
     - Metal1 (8/0)
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M1.f
     - Metal1 (8/0)
     - 10 um
     - 10 um
     - 0.6 um
   * - M2.e to M5.e
     - Metal2 (10/0), Metal3 (30/0), Metal4 (50/0), Metal5 (67/0)
     - 0.39 um
     - 1 um
     - 0.24 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2 (134/0)
     - 5 um
     - 50 um
     - 5 um

Width and run are measured as follows:

- The wide part of a merged shape is what survives sizing down by half the rule's width and
  sizing back up. A line of exactly the rule's width vanishes, so only lines strictly wider
  count. A narrow line with a wide stub has a wide part only as long as the stub.
- The edges of the wide part are checked against every edge of the layer, including the other
  edges of the same shape, so a slot in a wide line counts. Where the wide part ends inside a
  shape (at a neck or a junction), its edge faces metal of its own and finds nothing.
- Facing edges closer than the space are paired with the Euclidean metric, and the run is the
  projection of one edge of a pair onto the other. A pair counts when that projection exceeds
  the run by at least one database unit (1 nm). Edges at 90 degrees to each other are never
  paired.
- The markers of a rule are merged, and the count is the number of merged markers. A gap
  between two wide lines therefore counts once, although both lines find it.

The narrow neighbour of a wide line can be of any width. A gap that breaks M1.f or Mn.f at
under 0.22 or 0.24 um also counts under M1.e or Mn.e. TopMetal1 has no rule in this script.

Running the script
------------------

Draw the blocks and run the script on them with::

    make rules

or run it on any GDS files of your own::

    $KLAYOUT_PYTHON layout/rules.py build/gds/narsen_cmp.gds build/gds/narsen_trim.gds

``KLAYOUT_PYTHON`` must be a Python with the ``klayout`` module (``$PYTHON_EXE`` on the
development machines). For each GDS the script prints the top cell, the polygon count of every
layer it reads (an unused layer is printed as absent with 0 polygons), the number of substrate
ties and one line for each rule in the form ``M2.e 1 violations``. Up to five markers follow a
failing rule as ``at x1 y1 to x2 y2 um``. The last line is PASS or FAIL.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every rule met in every GDS
   * - 1
     - at least one violation
   * - 2
     - a GDS could not be checked

A GDS cannot be checked when it is missing or unreadable, has no single top cell, or has no
Activ, pSD or Metal1 shape. The script then prints a line that begins with ``error:``, goes on
with the next GDS and ends with FAIL. A block without Cont or NWell is measured, and without
Cont it has no substrate tie, so every N+ area fails LU.b.

Tests
-----

``tests/test_rules.py`` draws its cases with ``tests/cases/rule_cases.py`` into a temporary
folder and runs the script on each. You can draw the cases yourself for a look in KLayout::

    $KLAYOUT_PYTHON tests/cases/rule_cases.py build/rule_cases

The script refuses a folder in the repository outside ``build/``. The cases bracket every
figure from both sides, so a wrong figure fails a test:

.. list-table::
   :header-rows: 1

   * - Rule
     - Passes at
     - Fails at
   * - LU.b
     - far edge of N+ at 19 and 20 um, corner at 19.8 um on a diagonal
     - far edge at 21 um, near edge at 25 um, corner at 21.2 um on a diagonal
   * - M1.e
     - space 0.22 um, width 0.3 um, run 1.0 um
     - space 0.21 um, width 0.32 um, run 1.1 um
   * - M2.e
     - space 0.24 um, width 0.39 um, run 1.0 um, wide stub 0.8 um long
     - space 0.2 and 0.22 um, width 0.4 um, run 1.1 um, wide stub 1.2 um long
   * - M1.f and M3.f
     - space 0.6 um, width 10 um, run 10 um
     - space 0.5 um at width 10.5 um and run 10.1 um
   * - TM2.bR
     - space 5 um, width 5 um, run 50 um
     - space 4 um at width 6 um and run 50.1 um

Other cases cover a tie without Cont or inside NWell, N+ inside NWell, P+ far from a tie, two
ties and two N+ areas in both orders, a wide line beside a narrow one in both orders, a slot, a
line placed twice from a child cell, three lines with two gaps, two lines at 30 degrees 0.2 and
0.25 um apart and the 0.2 and 0.24 um pairs on Metal3 to Metal5. A missing, truncated or garbled GDS, a GDS with two top cells and GDS files
without Activ, pSD or Metal1 must exit with status 2. Run the tests with::

    python3 -m pytest -q tests/test_rules.py

The 72 tests passed in about 11 s. A trial layout of an ``nmosHV`` beside a ``ptap1``, both
from the kit's PCells, passed LU.b with the tie 10 um away and failed with it 30 um away, so the
script finds the kit's own tie. The script has not yet been run on ``narsen_cmp`` or
``narsen_trim``.
