Clock offsets between the rows
==============================

This file is written by ``benches/offsets.py`` from the ``signoff sim`` runs that ``make offsets``
starts: the ``image`` testbench at the slow corner with the extracted core, at clock offsets
between the -15, 0 and +15 mV that the specification's rows sample. The specification's limits hold
at every clock offset up to 15 mV: an image at least 34 dB below the tone, a residual duty error
of at most 0.6% and the calibration settled within 20 ns of the reset release. A run that misses
one of them is listed as missed. The untrimmed figures are taken from 4.0 to 7.2 ns, before the
circuit has settled after its 1 ns supply ramp.

.. list-table:: Image testbench, slow corner, extracted core
   :header-rows: 1

   * - Clock offset
     - Image, dB
     - Untrimmed image, dB
     - Residual duty, %
     - Untrimmed duty, %
     - Trim code
     - Settled, ns
     - Limits
   * - +7 mV
     - 41.4
     - 27.0
     - -0.164
     - +0.826
     - 39
     - 16.2
     - met
   * - -7 mV
     - 44.7
     - 28.4
     - +0.033
     - -0.815
     - 26
     - 13.2
     - met
