Detector systematic offset at the slow corner
=============================================

What was seen
-------------

Over 30 mismatch samples the first cut had a mean offset of 0.15% of duty
at the slow corner, against about zero at the typical and fast corners.
The ``detector`` testbench without mismatch, at the clock common mode of
the whole circuit, gave the same: 0.147% (slow), 0.012% (typical) and
-0.006% (fast).

Cause
-----

The comparator did not decide in time. The testbench reads ``cmp`` 0.75 ns
after the falling edge of ``cal_clk``, as the logic does. At the slow
corner (1.14 V, -5 C) an input of 1.9 mV at the detector, about 13 mV at
the comparator, still left ``cmp`` at 0.58 V. The PMOS StrongARM stacks the
tail switch, an input device, a latch PMOS and a latch NMOS on vdd. Its
outputs rose together to about 0.5 V, where the latch NMOS sat at its
threshold and the latch PMOS near its own, and then regenerated with a
time constant of about 0.1 ns. Near the trip point the decision was taken
from a half-resolved output and from the state that the NOR latch held,
which is not symmetric.

Fix
---

Attempt 1 shortened the StrongARM latch devices to 0.13 um. The mean
offset without mismatch at the slow corner fell to 0.12%, and inputs of
2 mV were still not resolved in time.

Attempt 2 replaced the StrongARM by a double-tail comparator. The PMOS
input stage integrates onto ``d1`` and ``d2``, which are held low in reset,
and a separate latch of two cross-coupled inverters has only its tail below
it. Its outputs are held high in reset by PMOS devices gated by ``d1`` and
``d2``, so a NAND latch replaces the NOR latch. The slow corner improved
(-0.009%), but the typical and fast corners moved to -0.074% and -0.087%,
and -0.071% remained at the typical corner with no clock at all. The latch
tail was switched by ``k1``, one gate before the input stage started, and
the 4 um release devices could not hold the outputs up, so the latch
decided on its own before ``d1`` and ``d2`` moved.

Attempt 3 switches the latch tail one gate after the input tail (``ckd``)
and widens the release devices to 12 um. Without mismatch the offset is now
-0.010% (typical), -0.004% (slow) and -0.013% (fast). At the slow corner an
input of 0.1 mV at the detector (0.7 mV at the comparator) sets ``cmp``
1.4 ns into the run, 0.1 ns before it is read.

The ``detector`` testbench now feeds the clock at the common mode of the
whole circuit, and takes 8 bisection steps (0.12 mV) instead of 11, to
stay under 30 s a run. Over 30 mismatch samples the final detector gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst of mean +- 3 sigma
     - First cut, 3 sigma, clock at vcc - 1.05 V
   * - typical
     - -0.023%
     - 0.117%
     - -0.374%
     - 0.20%
   * - slow
     - -0.011%
     - 0.109%
     - -0.338%
     - 0.30%
   * - fast
     - -0.026%
     - 0.152%
     - -0.482%
     - 0.27%

The spread is larger than in the first cut. The preamplifier gain is lower
(see the note on the preamplifier gain), so the comparator's own offset
counts for more, and it has not been broken down by device yet.

Attempt 4 replaced the double-tail comparator by an NMOS-input StrongARM with output inverters
and a NAND latch (see the note on the StrongARM comparator). Without mismatch the offset is
0.005% (typical), -0.023% (slow) and -0.005% (fast) (``detector``, schematic). At the slow corner
inputs under about 0.5 mV at the detector are not resolved when ``cmp`` is read, which shifts the
trip point. The mismatch runs are listed in that note.
