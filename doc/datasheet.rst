hoimux datasheet
================

hoimux is a 2:1 analog multiplexer for the transmit path of an optical link on IHP SG13G2. It takes
two 8-bit DACs at 20 GS/s and interleaves them into one 40 GS/s output that drives a 50 ohm line per
side. The selector is clocked at 20 GHz, and any duty-cycle error of that clock leaves an image of the
signal at f_clk - f_l. A duty-cycle calibration therefore runs by itself after every reset: a
detector watches the selector clock, and a successive-approximation search sets a 6-bit trim DAC in
the clock buffer until the clock's duty cycle is 50%.

Every figure in this datasheet names the run that made it and whether it comes from the real-number
model, the schematic or the extracted layout. The transistor figures come from one ``signoff run
signoff/hoimux.toml`` in the work tree on 2026-12-21, in which the drawn core (selector quad, output
cascodes, final clock followers and clock taps) is simulated from its extraction and every other
block from its schematic. The detector offset and the clock chain's duty per mV come from ``signoff
sim`` runs of ``detector`` and ``clockchain`` at the three corners on the same day. The model
figures come from the ``model`` testbench of that run, and the longer records from ``make calyield``
and ``make sweep``. The sweep, its two plots and the PAM-4 eye plot were made on 2026-12-20 with the
model of the former calibration timing (seven decisions, the code registered on the rising edge) and
were not made again for the present one.

Block diagram
-------------

::

    in1p/n --[TAS1]--+                        +--[out CBS]-- outp/outn -- 50 ohm lines
                     +--[selector quad]-------+
    in2p/n --[TAS2]--+        ^               +--[dummy CBS]-- dummy loads
                              | clk_selp/n
    clkp/n --[CML 1 + EF]--[CML 2]--[CML 3]--[final EF]------------+
                             ^ trim current                        |
        [6-bit trim DAC] <-- trim[5:0] -- [SAR logic] <-- cmp -- [duty-cycle detector]
                                               ^ cal_clk 625 MHz, rst_n

Each DAC drives an emitter-degenerated transadmittance stage (TAS). The selector quad steers the
current of TAS1 to the output common-base stage while the clock is high and that of TAS2 while it is
low, and the other stage's current to a dummy stage. The clock passes three CML stages and a final
emitter-follower pair. The trim DAC injects a differential current at the input of the final stage,
and the detector filters the final clock, amplifies it and decides its sign with a StrongARM
comparator on each falling edge of ``cal_clk``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - ``vcc``, ``vdd``, ``gnd``
     - supply
     - 3.3 V, 1.2 V, 0
     - analog rail, CMOS rail, ground and substrate
   * - ``iref``
     - in
     - 100 uA
     - reference current into the pin
   * - ``in1p in1n``, ``in2p in2n``
     - in
     - full scale 0.35 V per side behind 50 ohm
     - DAC1 (even samples) and DAC2 (odd samples, 25 ps later), terminated by 50 ohm per side on chip
   * - ``vcm``, ``vcmc``
     - out
     - about 1.1 V and ``vcc`` - 0.8 V
     - termination taps for DC-coupled DAC and clock sources
   * - ``clkp clkn``
     - in
     - 0.6 Vppd, 20 GHz
     - selector clock, 50 ohm per side on chip
   * - ``outp outn``
     - out
     - at least 0.4 Vppd
     - 40 GS/s output into 50 ohm per side to ``vcc``, back-terminated on chip. The output is
       inverted: ``outp - outn`` falls as ``in1p - in1n`` rises.
   * - ``cal_clk``
     - in
     - 1.2 V CMOS, 625 MHz
     - calibration clock
   * - ``rst_n``
     - in
     - 1.2 V CMOS
     - reset of the calibration, active low; its release starts a calibration
   * - ``trim5`` to ``trim0``, ``done``
     - out of the logic
     - 1.2 V CMOS
     - trim code to the trim DAC (reset code 100000) and end of the calibration
   * - ``cmp``
     - out of the detector
     - 1.2 V CMOS
     - comparator decision, high while the clock is high for more than half its period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - ``vcc``
     - 3.135 V
     - 3.3 V
     - 3.465 V
   * - ``vdd``
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - Temperature
     - -5 C
     - 27 C
     - 85 C
   * - Clock offset at ``clkp clkn``, differential
     - -15 mV
     - 0
     - +15 mV

The three corners of every table below are typical (tt, 3.3 V, 1.2 V, 27 C), slow (ss, 3.135 V,
1.14 V, -5 C, slow resistors, capacitors and bipolars) and fast (ff, 3.465 V, 1.26 V, 85 C, fast
passives and bipolars).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners, and over the clock offsets -15, 0 and +15 mV
where a row names them. The transistor rows apply the routed logic's delays to the trim pins from
the falling edge of ``cal_clk`` and from ``cmp`` (1.15 and 0.45 ns at the slow corner, 0.75 and
0.30 ns at the typical and fast corners). In every testbench DAC1 changes its data 30 ps after the
rising crossing of the clock at the pins, and DAC2 25 ps later. The supplies and ``iref`` ramp up
in 1 ns.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Minimum
     - Typical
     - Maximum
     - Specification's limit
     - Source, testbench
   * - ENOB at 937.5 MHz after calibration, +15 mV clock offset
     - 7.67 bit (fast)
     - 7.90 bit
     - 8.01 bit (slow)
     - at least 6.0 bit
     - extracted core, ``whole``
   * - ENOB at 937.5 MHz before calibration, 3.0 to 6.2 ns after the supply ramp, before the
       circuit has settled, +15 mV
     - 6.72 bit (slow)
     - 6.94 bit
     - 6.94 bit (fast)
     -
     - extracted core, ``whole``
   * - Image at 5.3125 GHz below a 14.6875 GHz tone after calibration
     - 42.8 dB (slow, +15 mV)
     - 46.9 dB at +15 mV
     - 48.0 dB (fast, -15 mV)
     - at least 34 dB
     - extracted core, ``image``
   * - The same before calibration, 3.0 to 6.2 ns after the supply ramp, before the circuit has
       settled
     - 20.9 dB (slow, +15 mV)
     - 23.6 dB at +15 mV
     - 43.3 dB (fast, 0 mV)
     -
     - extracted core, ``image``
   * - Residual duty-cycle error after calibration
     - 0.002% (slow, 0 mV)
     - 0.033% at +15 mV
     - 0.120% (typical, 0 mV)
     - at most 0.6%
     - extracted core, ``image``
   * - Detector offset, 3 sigma over 30 mismatch samples, in duty of the selector clock
     - 0.291% (slow)
     - 0.317%
     - 0.404% (fast)
     - at most 0.6%, with the residual
     - schematic, ``detector``
   * - The same as a trip point in the clock's mean
     - 2.11 mV (slow)
     - 2.48 mV
     - 3.31 mV (fast)
     -
     - schematic, ``detector``
   * - Duty per mV of the mean of ``clk_selp - clk_seln``
     - 0.122% (fast)
     - 0.127%
     - 0.137% (slow)
     -
     - extracted core, ``clockchain``
   * - Calibration settled after the reset release
     - 14.8 ns (slow, -15 mV)
     - 15.5 to 18.6 ns
     - 19.0 ns (slow, 0 mV)
     - at most 20 ns
     - extracted core, ``image``
   * - Output swing at 937.5 MHz, full scale
     - 478 mVppd (slow)
     - 511 mVppd
     - 567 mVppd (fast)
     - at least 400 mVppd at slow
     - extracted core, ``whole``
   * - Power from every supply, output terminations included
     - 321 mW (slow)
     - 376 mW
     - 448 mW (fast)
     - at most 480 mW at typical
     - extracted core, ``whole``
   * - Trim range from the reset code, up and down
     - 3.31 and 3.42% (fast)
     -
     -
     -
     - extracted core, ``clockchain``
   * - ENOB at 18.4375 GHz after calibration, +15 mV
     - 7.06 bit (slow)
     - 7.38 bit
     - 7.38 bit (typical)
     - at least 4.5 bit (stretch)
     - model, ``model``
   * - Open 40 GBd PAM-4 eyes, +15 mV
     - 3 of 3, smallest 28 mV (slow)
     - 3 of 3, smallest 51 mV
     - 3 of 3, smallest 102 mV (fast)
     - 3 (stretch)
     - model, ``model``

ENOB and image are taken from 128 samples at 40 GS/s, each the mean of the output over its 25 ps
slot. In the output's continuous spectrum the image is lower where the DAC data change while the
quad passes their stage to the output. The detector offset is its trip point in mV of the clock's
mean times the clock chain's duty per mV of that mean at the same corner.

The noise of the circuit is not part of these figures, because ngspice's devices are silent in a
transient run and it has no periodic noise analysis.

Start-up and calibration
------------------------

Bring up ``vcc``, ``vdd`` and ``iref`` in any order, with ``rst_n`` low and ``cal_clk`` running or
not. While ``rst_n`` is low the trim DAC sits at code 100000, its untrimmed state, and ``done`` is
low. The StrongARM's input gates stay below ``vdd`` in either supply order also with ``iref`` absent.

Release ``rst_n`` once the clock and the supplies are settled. The release passes two synchroniser
flops on falling edges of ``cal_clk``, and then the search makes eight decisions, one on each of the
next eight falling edges, with steps of 10 (up) or 11 (down), 7, 5, 3, 2, 2, 1 and 1 codes. The
comparator's decision reaches the trim DAC through one select in the logic, within about 1.1 ns of
the falling edge at the slow corner, and the filter settles for the rest of the 1.6 ns period.
``done`` rises after the eleventh falling edge after the release (at most 17.6 ns), and the code then
holds until the next reset whatever the comparator decides. The final code lies within about one
code of the detector null. Because the detector's filter sees the final clock, a change of
temperature or supply after the calibration is corrected only by the next reset.

The duty per trim code and its reach at each corner are shown below (model, ``model`` testbench
parameters of ``make model-runs``). One code moves the duty by 0.115 to 0.139%, and the reset code
sits within 0.003% of 50% at zero clock offset.

.. image:: duty_vs_code.png

The model
---------

``model/hoimux_model.sv`` is a real-number SystemVerilog model of the same structure, run in Icarus
Verilog at a 0.25 ps step. Each TAS is a transconductance with third- and fifth-order terms and one
pole, the selector is two complementary switching functions of the final clock whose duty follows
the clock offset and the trim code and whose phases carry the measured skew, and the output is a
transimpedance with one pole into the lines. The detector is its filter and preamplifier as three
real poles, an offset referred to duty and a comparator that decides on the falling edge of
``cal_clk`` after a decision time that grows as its input shrinks. It drives the real search of
``rtl/hoimux_cal_search.sv``, whose select applies the routed delays from the clock and from
``cmp`` apart.

The ``model`` testbench (``benches/model.py``) takes every parameter from block runs at the same
corner, through the same netlists as the sign-off (drawn core extracted): the TAS's transfer and
bandwidth, the signal path through the quad into the lines with the clock held, the selector clock
over trim codes and clock offsets, the trim DAC's bit weights, and the detector's filter, offset and
decision time (``decision`` deck). It writes them to ``parameters.txt`` in its run folder and runs the
model there. The ``logic`` testbench takes the calibration loop's parameters from
``tests/cases/logic_parameters.txt``, the slow corner's values of ``make model-runs`` of 2026-12-21
rounded to four digits, with the slow corner's routed delays. Checks that it lists in
``tests/cases/logic_misses.txt`` are known misses and do not count as failures.

.. list-table:: Model against the transistors, +15 mV clock offset
   :header-rows: 1

   * - Figure
     - Typical, model / transistors
     - Slow, model / transistors
     - Fast, model / transistors
   * - ENOB at 937.5 MHz after calibration
     - 7.94 / 7.90 bit
     - 8.16 / 8.01 bit
     - 7.59 / 7.67 bit
   * - ENOB at 937.5 MHz before calibration (transistors before they have settled)
     - 7.91 / 6.94 bit
     - 8.15 / 6.72 bit
     - 7.55 / 6.94 bit
   * - Image at 14.6875 GHz after calibration
     - 48.4 / 46.9 dB
     - 43.5 / 42.8 dB
     - 51.3 / 46.2 dB
   * - Image at 14.6875 GHz before calibration (transistors before they have settled)
     - 25.0 / 23.6 dB
     - 23.1 / 20.9 dB
     - 26.6 / 25.1 dB
   * - Final trim code
     - 45 / 45
     - 45 / 45
     - 45 / 45
   * - Output swing at 937.5 MHz
     - 522 / 511 mVppd
     - 485 / 478 mVppd
     - 586 / 567 mVppd

The model agrees with the transistors within 0.15 bit on the trimmed ENOB at 937.5 MHz, where the
specification compares them. The transistors' untrimmed record is taken before the circuit has
settled after the supply ramp, so their untrimmed ENOB is not compared with the model's. The model's
untrimmed image is 1.4 to 2.2 dB better than the transistors', and its trimmed image is 0.7 to 5.1
dB better with the same final code. Read the model's image and yield records with these differences
in mind.

ENOB and image over frequency
-----------------------------

``make sweep`` runs the model with a full-scale tone in every bin of the 128-point record at -15 and
+15 mV at each corner; ``doc/sweep.rst`` holds every figure.

.. image:: enob_vs_frequency.png

.. image:: image_vs_frequency.png

PAM-4
-----

The ``model`` testbench drives a 40 GBd PAM-4 pattern (PRBS7, Gray-coded, 128 symbols on 8-bit codes)
after the calibration and counts the open eyes at the best sampling phase.

.. image:: pam4_eye.png

Layout
------

The core is drawn by ``layout/core.tcl`` from the kit's npn13G2 cells, with the quad in a
common-centroid row and equal clock taps.

.. image:: core_layout.png

Known limits
------------

- The calibration settles 19.0 ns after the reset release at the slow corner with no clock offset,
  against the specification's 20 ns. The last trim step falls 15.7 ns after the release, and the
  rest is a short code glitch at the edge that raises ``done``, when the register that did not hold
  the final code takes it while the comparator's decision may already have changed. It ends 1.4 ns
  before the trimmed record, but the 1.6 ns average that the settling figure uses still sees it.
- ``cmp`` drives the six trim selects of the logic directly. A runt that a lost near-null decision
  leaves in the comparator's output latch could show a mixed code at the trim pins while it lasts,
  and no testbench has shown how long it can last (design-review finding Z2, open).
- Mismatch after the trim point moves the detector's null against the crossing null by 0.215% and
  0.222% at 3 sigma at the fast corner (extracted core, ``clocknull``).
- Over 40 whole-circuit mismatch samples at the typical corner, two samples' images are 32.4 and
  33.6 dB, and the image at mean plus 3 sigma is 31.4 and 32.9 dB at +15 and -15 mV
  (``doc/mismatch.rst``), because an error that the detector cannot see is about as large as the
  duty error. A skew trim between the two selector phases cannot cancel it (note on the image over
  mismatch).
- The final followers' current is estimated from their base-emitter voltage dip rather than read,
  because the extracted core's devices carry no names in the sign-off netlist.
