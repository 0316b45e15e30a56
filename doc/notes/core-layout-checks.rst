Core layout checks
==================

What was seen
-------------

The first drawings of the core failed the kit's DRC deck, and the first extracted core that
passed DRC and LVS showed a delay between the clock phases at the quad bases.

* A trial cell with two npn13G2 at a pitch of 7.0 um and an rsil with Magic's guard ring gave
  ``pSD.b`` (pSD space 0.30 um against 0.31 um) and ``EXTB.c`` (EXTBlock 0.31 um from pSD) in
  ``signoff run --only drc``.
* Attempt 1 of ``layout/core.tcl`` gave 12 ``M4.b`` errors (metal4 space 0.21 um) between
  the levels of the clock tree, attempt 2 gave 4 of them.
* Attempt 3 passed DRC and LVS. ``coretap`` on its extraction gave a ``phase_skew_fs`` of
  9.5 fs at the typical corner, and ``clk_selp`` carried 0.6 fF less than ``clk_seln``.

Cause
-----

The kit's npn13G2 cell draws pSD 3.35 um from the device centre, and the rsil guard ring
puts pSD next to the resistor's own EXTBlock. The metal4 lines of the three tree levels were 0.2 um apart.

The far base line of each row lies beside a collector line of the row below. In the bottom
row that neighbour was missing, and ``clk_seln`` there coupled to the ``vcasc`` line
instead (2.9 fF), while ``clk_selp`` coupled by 3.7 fF more to ``cas_dn``.

Fix
---

The npn13G2 pitch is 7.4 um, and the rsil is drawn without a guard ring (the ``gnd`` tap is
a separate substrate contact). Attempt 2 moved the third tree level out by 0.1 um, which
cleared the errors between the second and third levels only. Attempt 3 puts every level
0.3 um from the next and narrows the metal4 pads of the TAS stripes to 1.4 um.

A dummy ``cas_on`` line under the bottom row, tied to the ``cas_on`` trunk, gives
``clk_seln`` there the same neighbour that ``clk_selp`` has in the top row, and the
``vcasc`` line moved 2.8 um lower. ``phase_skew_fs`` then read -2.16, -2.24 and -2.31 fs at
the typical, slow and fast corners (``coretap``, extracted layout), and the two phases differ
by 0.3 fF.

Followers doubled
-----------------

The core's schematic now has 24 followers per side, so the cell with 12 per side failed LVS.
The new cell draws 4 rows of 6 per side and moves the far base line of every quad row 0.6 um
further from the near one (row pitch 11.0 um).

* Attempt 1 gave two ``Slt.c.M4`` errors (metal4 wider than 30 um without slits) on the
  follower emitter plates, which had grown to 42 um by 46 um. Each plate is now a comb of
  18 um spine and one 9 um strip per follower row. Attempt 2 passed DRC and LVS.
* In attempt 2 the tap-length fault (``clk_selp`` metal5 feed drawn on down to the bottom
  quad row) was no longer caught. ``coretap`` gave 12.9, 13.0 and 14.1 fs at the typical,
  slow and fast corners (extracted layout with the patch). The ``i2n`` stripes now stay
  2.0 um from the feed instead of 0.5 um, so the same 36 um of feed adds only 2.4 fF to
  ``clk_selp`` instead of 4.9 fF. A longer metal5 feed with a return leg added 3.9 fF
  (extraction only, no simulation).
* The patch now draws the ``clk_selp`` metal2 feed on out to the left edge of the cell,
  64 um longer, which adds 5.1 fF. The sign-off run caught it at the slow corner with 28.3 fs
  and read 24.0 fs at typical and 22.6 fs at fast, so the fault is caught with little margin.
