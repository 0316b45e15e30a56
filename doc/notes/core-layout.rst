Core layout
===========

The core (selector quad, output and dummy cascodes, final emitter followers and the two
rsil clock taps) is drawn by ``layout/core.tcl`` in Magic from the kit's npn13G2 cell and
Magic's rsil generator. ``make layout`` writes ``build/layout/core.gds`` in about 2 s, and
``doc/core_layout.png`` is drawn from it by ``klayout -zz -r layout/plot.py``.

Floorplan
---------

The cell is 139 um wide and 125 um high, and it is the mirror image of itself about its
vertical centre line. The left half holds the ``clkp`` followers, the ``clk_selp`` tap and
the output cascodes, and the right half holds their ``clkn``, ``clk_seln`` and dummy
counterparts.

.. list-table::
   :header-rows: 1

   * - Part
     - Arrangement
   * - selector quad
     - 8 rows of 8 units at a pitch of 7.4 um by 10.4 um. The rows take, from the bottom,
       ``i1n i1p i2p i2n i2n i2p i1p i1n``. In each row the ``clk_selp`` and ``clk_seln``
       switches alternate, starting with ``clk_selp`` in even rows, so each of the eight
       switches has its centroid at the centre of the array.
   * - cascodes
     - two units beside each quad row, output cascodes on the left and dummy cascodes on
       the right. Each row's collector line feeds the cascodes of its own row, so the
       emitter current stays local, and a thin metal4 trunk per net ties the rows.
   * - followers
     - 3 rows of 4 units per side above the quad. Their emitters meet on one metal4 plate
       per side (``ef_sinkp``, ``ef_sinkn``), which also lands on the tap resistor.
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

Each tap is 89 um long from its resistor to every base line (3.5 um of metal2, 47 um of
metal5 and 38 um of tree), equal within the 0.6 um by which the two base lines of a row are
apart. Along a base line the bases lie between 1.3 um and 23.5 um from the leaf. The near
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
match of all 120 npn13G2 and both rsil, and a capacitance-only extraction with 930 fF of
wiring. It then runs ``benches/coretap.sp`` on the extracted netlist at each corner. The
testbench drives the followers with a 20 GHz sine of 0.5 Vpp per phase from ``vcc`` - 0.35 V
behind 50 ohm, sinks about 15 mA per side through the clock buffer's 41 ohm rppd and a
second rppd, feeds 9 mA into each TAS node and loads the outputs with the back terminations
and 50 ohm lines. It prints the delay of ``clk_selp`` against ``clk_seln`` at their own mid
levels, averaged over ten periods and both edge pairings, and the duty of ``clk_selp -
clk_seln``.

The row ``phase_skew`` holds the delay within 25 fs, which is 0.05% of the 50 ps period.
With the planted fault the duty moved by 0.06 to 0.07%, as much as the delay over the
period, so the limit tracks the duty budget.

.. list-table::
   :header-rows: 1

   * - ``coretap``, extracted layout, no mismatch
     - typical
     - slow
     - fast
   * - ``phase_skew_fs`` (limit 25)
     - -2.16
     - -2.21
     - -2.26
   * - ``duty_error_pct``
     - 0.004
     - 0.004
     - 0.002
   * - ``phase_skew_fs`` with ``tests/faults/layout_tap_length.patch``
     - 31.7
     - 31.3
     - 33.4
   * - ``duty_error_pct`` with the patch
     - -0.064
     - -0.068
     - -0.060

The patch draws the ``clk_selp`` feed on down to the bottom quad row, 34 um more than the
``clk_seln`` feed, which adds 4.9 fF to ``clk_selp``. One ``coretap`` run takes about 25 s,
and the whole ``signoff run signoff/core.toml`` takes 67 s on 8 cores and 165 s with ``-j 1``.

Extracted capacitance
---------------------

The extraction replaces the estimated wire loads of the schematic. The table gives the total
capacitance of each net to every other net and to the substrate, from the extraction of the
sign-off run.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
   * - ``clk_selp``, ``clk_seln``
     - 60 fF
     - 141 fF, of which 60 fF is between the two phases
   * - ``i1p``, ``i1n``, ``i2p``, ``i2n``
     - 20 fF
     - 62 to 81 fF
   * - ``cas_op``, ``cas_on``, ``cas_dp``, ``cas_dn``
     - 25 fF
     - 102 to 115 fF
   * - ``ef_sinkp``, ``ef_sinkn``
     - 25 fF
     - 41 fF
   * - ``clkp``, ``clkn``
     - 10 fF
     - 22 fF
   * - ``outp``, ``dump_p`` and ``outn``, ``dump_n``
     - 15 fF and 10 fF
     - 45 fF and 36 fF
   * - ``vcasc``
     - 10 fF
     - 59 fF

The two base lines of a row run side by side 0.4 um apart, so the phases couple by 60 fF,
which a differential clock sees twice. The collector lines of a row couple in the same way
(``cas_op`` to ``cas_dp`` 29 fF). Both are the first things to widen if the whole-circuit
rows lose margin on the extracted core.

Whole circuit
-------------

``signoff/hoimux.toml`` simulates the extracted core in every whole-circuit bench. One
``clockchain`` run at the typical corner on the extracted core (3.5 minutes) gave a trim reach
of 3.45% up and 3.42% down, a step of 0.109% per code, a null difference of -0.002% at +15 mV
and +0.009% at -15 mV of clock offset, and the quad bases between 1.89 V and 2.27 V. The run
is still void, because the extracted netlist numbers its devices (``X0`` to ``X121``), so the
testbench's probes of the follower currents (``@q.xcore.xqep01.qnpn13g2[ic]`` and the rest)
are unknown to ngspice.
