Core layout
===========

The core (selector quad, output and dummy cascodes, final emitter followers and the two
rsil clock taps) is drawn by ``layout/core.tcl`` in Magic from the kit's npn13G2 cell and
Magic's rsil generator. ``make layout`` writes ``build/layout/core.gds`` in about 1.4 s, and
``doc/core_layout.png`` is drawn from it by ``klayout -zz -r layout/plot.py``.

Floorplan
---------

The cell is 139 um wide and 142 um high (19,752 um2), and it is the mirror image of itself about its
vertical centre line. The left half holds the ``clkp`` followers, the ``clk_selp`` tap and
the output cascodes, and the right half holds their ``clkn``, ``clk_seln`` and dummy
counterparts.

.. list-table::
   :header-rows: 1

   * - Part
     - Arrangement
   * - selector quad
     - 8 rows of 8 units at a pitch of 7.4 um by 11.0 um. The rows take, from the bottom,
       ``i1n i1p i2p i2n i2n i2p i1p i1n``. In each row the ``clk_selp`` and ``clk_seln``
       switches alternate, starting with ``clk_selp`` in even rows, so each of the eight
       switches has its centroid at the centre of the array.
   * - cascodes
     - two units beside each quad row, output cascodes on the left and dummy cascodes on
       the right. Each row's collector line feeds the cascodes of its own row, so the
       emitter current stays local, and a thin metal4 trunk per net ties the rows.
   * - followers
     - 4 rows of 6 units per side above the quad (``XQEP01`` to ``XQEP24`` left,
       ``XQEN01`` to ``XQEN24`` right), at the quad's pitch. Their emitters meet on one
       metal4 plate per side (``ef_sinkp``, ``ef_sinkn``), which also lands on the tap
       resistor. The plate is a comb of one strip per row on an 18 um spine, because
       metal4 wider than 30 um needs slits. Both collector lines of a row carry ``vcc``
       to a 15 um metal2 bar at each side.
   * - clock taps
     - ``XRKP`` and ``XRKN`` sit 6 um either side of the centre line above the quad. A
       metal5 feed runs from each resistor to the root of a three-level binary tree on
       metal4 in the centre of the quad, whose eight leaves land on the base lines of the
       eight rows.
   * - ports
     - ``i1p i1n i2p i2n`` (metal5 stripes), ``outp dump_p`` (metal3), ``outn dump_n``
       (metal4), ``vcasc`` (metal2) and ``gnd`` (substrate tap) at the bottom edge;
       ``vcc`` (metal2), ``clkp clkn`` (metal3) and ``ef_sinkp ef_sinkn`` (metal4) at the
       top edge; ``clk_selp clk_seln`` on the metal5 feeds.

Each tap is about 93 um long from its resistor to every base line (3.5 um of metal2, 49.5 um
of metal5 and 40 um of tree), equal within the 1.8 um by which the centres of the two base
lines of a row are apart. The two base lines of a row are 1.0 um apart at their edges, so
that the phases couple less, and the far line keeps 0.6 um to the collector line of the row
below. The ``i2n`` stripes over the centre columns stop 0.2 um short of the tree and are
widened outwards instead. Along a base line the bases lie between 1.3 um and 23.5 um from the leaf. The near
and far base lines swap between the phases from row to row, so both phases carry the same
stubs. A dummy ``cas_on`` line under the bottom row gives ``clk_seln`` there the neighbour
that ``clk_selp`` has in the top row.

Wires are sized for their mean current. The widest demand is about 1.1 mA per um of width
(quad collector and emitter lines, output bars, ``vcc`` lines). The kit's current-density
rules were not available on this machine in a readable form, so these widths still need a
check against them.

Sign-off
--------

``signoff run signoff/core.toml`` gives zero DRC errors in the kit's KLayout deck, an LVS
match of all 144 npn13G2 and both rsil, and a capacitance-only extraction with 1037 fF of
wiring. It then runs ``benches/coretap.sp`` on the extracted netlist at each corner. The
testbench drives the followers with a 20 GHz sine of 0.5 Vpp per phase from ``vcc`` - 0.35 V
behind 50 ohm, sinks about 15 mA per side through the clock buffer's 41 ohm rppd and a
second rppd, feeds 9 mA into each TAS node and loads the outputs with the back terminations
and 50 ohm lines. It prints the delay of ``clk_selp`` against ``clk_seln`` at their own mid
levels, averaged over ten periods and both edge pairings, and the duty of ``clk_selp -
clk_seln``.

The row ``phase_skew`` holds the delay within 25 fs, which is 0.05% of the 50 ps period.
The table gives the figures of the sign-off run (``build/signoff/core``, extracted layout,
no mismatch).

.. list-table::
   :header-rows: 1

   * - ``coretap``, extracted layout
     - typical
     - slow
     - fast
   * - ``phase_skew_fs`` (limit 25)
     - -2.20
     - -2.15
     - -2.34
   * - ``duty_error_pct``
     - 0.000
     - 0.000
     - 0.002
   * - ``phase_skew_fs`` with ``tests/faults/layout_tap_length.patch``
     - 24.0
     - 28.3
     - 22.6
   * - ``duty_error_pct`` with the patch
     - 0.002
     - 0.008
     - 0.000

The patch draws the ``clk_selp`` feed on metal2 out to the left edge of the cell, 64 um more
than the ``clk_seln`` feed, which adds 5.1 fF to ``clk_selp``. The row catches it at the
slow corner only, so the fault has little margin. Note that this fault moves the duty by no
more than 0.008%, less than the delay over the period. The earlier fault on the metal5 feed
moved both by about the same amount. One ``coretap`` run takes about 25 s. The whole
``signoff run signoff/core.toml -j 2`` took 117 to 133 s, and ``make layout`` takes 1.4 s.

Extracted capacitance
---------------------

The extraction replaces the estimated wire loads of the schematic. The table gives the total
capacitance of each net to every other net and to the substrate, from the extraction of the
sign-off run (``build/signoff/core/netlists/core.spice``). The column before gives the
extraction of the earlier cell with 12 followers per side and base lines 0.4 um apart.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted before
     - Extracted
   * - ``clk_selp``, ``clk_seln``
     - 60 fF
     - 141 fF, 60 fF of it between the phases
     - 109 fF, 32 fF of it between the phases
   * - ``i1p``, ``i1n``, ``i2p``, ``i2n``
     - 20 fF
     - 62 to 81 fF
     - 63 to 71 fF
   * - ``cas_op``, ``cas_on``, ``cas_dp``, ``cas_dn``
     - 25 fF
     - 102 to 115 fF
     - 102 to 115 fF
   * - ``ef_sinkp``, ``ef_sinkn``
     - 25 fF
     - 41 fF
     - 79 fF
   * - ``clkp``, ``clkn``
     - 10 fF
     - 22 fF
     - 41 fF
   * - ``outp``, ``dump_p`` and ``outn``, ``dump_n``
     - 15 fF and 10 fF
     - 45 fF and 36 fF
     - 46 fF and 37 fF
   * - ``vcasc``
     - 10 fF
     - 59 fF
     - 59 fF

The phases still couple by 32 fF, which a differential clock sees twice. Each phase also
carries 11 fF to ``i2n`` and 5.4 fF to each collector net. The collector lines of a row
still run 0.4 um apart (``cas_op`` to ``cas_dp`` 29 fF). ``ef_sinkp`` and ``clkp`` doubled
with the followers, and 36 fF of ``ef_sinkp`` is to ``vcc``.

Whole circuit
-------------

``signoff/hoimux.toml`` simulates the extracted core in every whole-circuit bench. One
``signoff sim signoff/hoimux.toml clocknull --corner typical`` run on the extracted cell with
24 followers per side (30 mismatch samples, the other blocks from their schematics, 77 s on
several cores) gave the figures below.

.. list-table::
   :header-rows: 1

   * - ``clocknull``, extracted core, typical
     - Mean
     - Sigma
     - Row
   * - ``null_diff_pct_osp15``
     - -0.034%
     - 0.077%
     - missed, 3 sigma -0.265% (limit 0.15%)
   * - ``null_diff_pct_osm15``
     - -0.034%
     - 0.077%
     - missed, 3 sigma -0.266% (limit 0.15%)
   * - ``null_code_osp15``
     - 44.6
     - 5.4
     - met, 60.7 (at most 63)
   * - ``null_code_osm15``
     - 18.9
     - 5.4
     - met, 2.6 (at least 0)
   * - ``follower_offset_mv``
     - 0.75 mV
     - 1.35 mV
     -
   * - ``trim_step_pct``
     - 0.116%
     - 0.008%
     -

The extracted core simulates in the whole circuit, but the null difference over mismatch
still misses its row. The row is judged on the schematic of the other blocks.
