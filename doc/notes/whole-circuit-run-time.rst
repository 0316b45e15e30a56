Whole-circuit run time
======================

What was seen
-------------

Splitting every transistor of the core into separate Nx=1 instances (120 npn13G2 instead of 16)
doubled the time of a whole-circuit run: ``whole`` at the typical corner took 11 min 35 s of CPU
over 31.3 ns with the schematic core, against about 5 min before. CI runs twelve such runs, and the
specification's 30-sample mismatch rows add 180 short runs, so the sum of CI's run times at the
slower machine's speed went far over the 200 minutes that CI can spend on two cores.

Cause
-----

Every npn13G2 is a VBIC device with self-heating, evaluated at every time point whether it switches
or not. A 3 ns run of the whole circuit without the detector took 34.7 s against 58.7 s with it, and
28.3 s without the trim DAC as well, so the cost follows the device count. The time step is set by
the DAC edges: with both DACs at mid code the same 3 ns took 3063 time points instead of 3952, and
27.6 s instead of 58.7 s once the largest step was raised from 1 to 2 ps (profile runs of the
design bench ``budget`` cut to 3 ns, typical corner, schematic, on the shared machine).

Fix
---

Attempt 1 ends the whole-circuit runs at 28.3 ns instead of 31.3 ns, with the trimmed record 17 to
20.2 ns after the reset release. The settling figure still covers 20.2 ns after the release.

Attempt 2 lets the DACs idle at mid code outside the two records and raises the largest step to
2 ps. ``image`` at the typical corner and +15 mV then took 12 min 18 s instead of 15 min 29 s (both
with the extracted core, on a loaded machine), with the same figures within 0.2 dB.

Attempt 3 runs the two whole-circuit benches at ngspice's default relative tolerance of 1e-3
instead of 1e-4, with a largest step of 4 ps. ``whole`` at the typical corner (extracted core, the
same design) took 5 min 59 s instead of 10 min 14 s, and its figures moved as follows.

.. list-table:: ``whole``, typical corner, extracted core
   :header-rows: 1

   * - Figure
     - reltol 1e-4, 2 ps
     - reltol 1e-3, 4 ps
     - trapezoidal, reltol 1e-4, 2 ps
   * - ENOB after calibration, bit
     - 7.562
     - 7.617
     - 7.554
   * - Untrimmed duty error, %
     - 2.138
     - 2.228
     - 2.138
   * - Trimmed duty error, %
     - -0.045
     - -0.038
     - -0.044
   * - Settling, ns
     - 14.02
     - 14.27
     - 14.17
   * - Trim code
     - 52
     - 52
     - 52
   * - CPU time
     - 10 min 14 s
     - 5 min 59 s
     - 8 min 18 s

The looser tolerance moves the trimmed duty by less than 0.01% and the ENOB by 0.06 bit, and
Attempt 3 is kept. The untrimmed duty moves by 0.09%, which is the size of the error that the
untrimmed figures carry. The other benches keep 1e-4, because their rows resolve null differences of
a few hundredths of a percent.

Attempt 4 releases ``rst_n`` at 4.8 ns instead of 8 ns, during the untrimmed record. The release
passes the two synchroniser flops of the logic, so the code still moves only at 8.4 ns, after the
record, and every later event comes 3.2 ns (two ``cal_clk`` periods) earlier. The trimmed record is
now 21.8 to 25.0 ns and the runs end at 25.1 ns. The 3.2 ns cut from the calibration took about
1800 of the 16700 time points of ``image``, 11%.

Attempt 5 integrates the two whole-circuit benches with the trapezoidal rule at the same tolerance.
It took 23% fewer time points than Gear in the idle calibration (412 against 567 points a
nanosecond), and a raised ``trtol`` left Gear's steps exactly as they were. The two ``whole`` runs
below ran side by side on the same design and the same loaded machine, so their times compare. The
two ``image`` runs ran at different times beside other simulations.

.. list-table:: Attempt 4 design, typical corner, extracted core
   :header-rows: 1

   * - Figure
     - ``whole``, Gear
     - ``whole``, trapezoidal
     - ``image`` +15 mV, Gear
     - ``image`` +15 mV, trapezoidal
   * - ENOB or image after calibration
     - 7.842 bit
     - 7.891 bit
     - 46.7 dB
     - 47.0 dB
   * - Untrimmed ENOB or image
     - 6.896 bit
     - 6.944 bit
     - 23.3 dB
     - 23.6 dB
   * - Trimmed duty error, %
     - -0.047
     - +0.008
     - -0.030
     - -0.038
   * - Untrimmed duty error, %
     - 1.629
     - 1.609
     - 1.626
     - 1.585
   * - Settling, ns
     - 12.57
     - 12.27
     - 12.37
     - 12.87
   * - Trim code
     - 45
     - 45
     - 45
     - 45
   * - CPU time
     - 8 min 42 s
     - 6 min 42 s
     - 6 min 55 s
     - 5 min 58 s

The search ends on the same code, and the figures move by at most 0.05 bit, 0.3 dB and 0.055% of
duty, about the resolution of the crossing-time measurement at these steps. Attempt 5 is kept.
