Crossed corners
===============

The locked corners put slow devices with low supply and cold, and fast devices with high supply
and hot. ``make crossed`` runs each block's shortest testbenches once at the crossings that the
specification's ranges allow (3.3 V and 1.2 V within 5%, -5 to 85 C), outside CI, with the corners
of ``benches/crossed.toml``. The core is its extraction and every other block its schematic, and
no mismatch is drawn.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Devices
     - Passives
     - Supplies
     - Temperature
   * - ``slow_cold_high``
     - ss MOS, wcs npn13G2
     - wcs
     - 3.465 V, 1.26 V
     - -5 C
   * - ``slow_hot_low``
     - ss MOS, wcs npn13G2
     - wcs
     - 3.135 V, 1.14 V
     - 85 C
   * - ``fast_hot_low``
     - ff MOS, bcs npn13G2
     - bcs
     - 3.135 V, 1.14 V
     - 85 C
   * - ``fast_cold_high``
     - ff MOS, bcs npn13G2
     - bcs
     - 3.465 V, 1.26 V
     - -5 C
   * - ``slow_fast_passives``
     - ss MOS, wcs npn13G2
     - bcs
     - 3.135 V, 1.14 V
     - -5 C
   * - ``fast_slow_passives``
     - ff MOS, bcs npn13G2
     - wcs
     - 3.465 V, 1.26 V
     - 85 C

Results
-------

The run ``make crossed`` (``detector``, ``detstart``, ``clocknull``, ``clockchain``, ``trimbits``,
``coretap`` and ``tasgain``) judged every row that those testbenches carry at all six corners. The
rows ``trim_range_up`` and ``trim_range_down`` (at least 3.11% and 3.14%, at ``fast_cold_high``),
``null_difference_positive`` and ``null_difference_negative`` (within 0.011%), ``trim_bit_weight``
(at most 0.061 LSB) and the core's ``phase_skew`` (-2.1 to -2.5 fs) hold at every crossing.

.. list-table:: Figures at the crossed corners
   :header-rows: 1

   * - Corner
     - ``decision_ps``
     - ``offset_pct``
     - ``sa_gate_margin_v``
     - ``clockchain`` worst conducting VCE
     - ``clocknull`` trim step
   * - ``slow_cold_high``
     - 449 ps
     - -0.005%
     - 0.101 V
     - 1.653 V
     - 0.129%
   * - ``slow_hot_low``
     - 587 ps
     - -0.005%
     - no figure
     - 1.529 V
     - no figure (0.159% after the fix below)
   * - ``fast_hot_low``
     - 400 ps
     - -0.005%
     - 0.080 V
     - 1.486 V
     - 0.114%
   * - ``fast_cold_high``
     - 317 ps
     - -0.005%
     - 0.070 V
     - 1.629 V
     - 0.101%
   * - ``slow_fast_passives``
     - 573 ps
     - -0.005%
     - 0.153 V
     - 1.687 V
     - 0.130%
   * - ``fast_slow_passives``
     - 342 ps
     - -0.005%
     - 0.024 V
     - 1.511 V
     - 0.115%

Two testbenches gave no figure at one crossing each:

* ``clocknull`` at ``slow_hot_low``: gmin stepping, source stepping and the transient operating
  point all failed. The options that skip the plain Newton attempt and select KLU had made the
  operating point fragile, and the deck no longer carries them (see the note on the clock testbench
  run time, Attempts 8 and 9). Rerun at ``slow_hot_low`` and ``typical`` without mismatch, the null
  difference is -0.014% and -0.002% at +15 mV.
* ``detstart`` at ``slow_hot_low``: the transient without bias stopped on a too small time step in
  the input pair of the preamplifier (``xqap01``) just after the second supply had ramped. The
  cause and the fix, a junction gmin of 1e-10 S in the testbench, are in the note on the detector
  start-up testbench at that corner. With the fix, ``detstart`` completes at all six crossed corners
  and the three locked ones (0.111 V at ``slow_hot_low``), and every other figure of it moves by at
  most 0.12 mV (``signoff sim benches/crossed.toml detstart``, schematic, no mismatch).

``detstart`` at ``fast_cold_high`` also stopped in the same way with the 300 ns testbench, and
completed with the 150 ns testbench that CI now runs (0.070 V). The runs of the first ``make
crossed`` used the testbenches as they were before those changes, and the reruns above used the
changed ones. The ``decision_ps`` column is the decision time that the ``detector`` testbench then
printed, to 0.85 ``vdd`` with one inverter as the load. The ``decision`` testbench now measures the
decision time with the routed logic's load, and was not run at the crossed corners.

The ``offset_pct`` column refers the trip point to duty with the slope of the testbench's 0.4 V sine
(0.080% per mV), so -0.005% is a trip point of -0.06 mV. The ``detector`` testbench now refers it
with the clock chain's duty per mV of mean, which is measured at the typical, slow and fast corners
only. At a crossed corner its post script therefore stops with an error, and the run's ``trip_mv``
gives the trip point.
