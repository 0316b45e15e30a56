Whole circuit over mismatch
===========================

This file is written by ``benches/mismatch.py`` from ``signoff sim`` runs as ``make mismatch`` starts them: the
``image`` bench over the first 4 fixed-seed mismatch samples of the whole circuit at the typical corner, with
the extracted core. Each sample calibrates itself from reset, and the trimmed figures are taken
17 to 20.2 ns after reset release. The design target is an image amplitude, at its mean plus 3 sigma
over the samples, at least 34 dB below the tone. A sample that misses the
specification's 34 dB is listed as missed.

.. list-table:: Clock offset +15 mV, typical corner, extracted core
   :header-rows: 1

   * - Sample
     - Image, dB
     - Untrimmed image, dB
     - Residual duty, %
     - Untrimmed duty, %
     - Trim code
     - Settled, ns
     - Image target
   * - 1
     - 43.4
     - 19.6
     - -0.132
     - +2.119
     - 48
     - 15.0
     - met
   * - 2
     - 36.7
     - 32.9
     - +0.057
     - +0.818
     - 38
     - 14.5
     - met
   * - 3
     - 35.5
     - 27.2
     - -0.123
     - +0.347
     - 36
     - 13.8
     - met
   * - 4
     - 44.0
     - 17.0
     - +0.138
     - +3.536
     - 58
     - 13.6
     - met

.. list-table:: Clock offset -15 mV, typical corner, extracted core
   :header-rows: 1

   * - Sample
     - Image, dB
     - Untrimmed image, dB
     - Residual duty, %
     - Untrimmed duty, %
     - Trim code
     - Settled, ns
     - Image target
   * - 1
     - 40.4
     - 27.6
     - +0.020
     - -1.222
     - 23
     - 11.8
     - met
   * - 2
     - 34.4
     - 18.3
     - +0.017
     - -2.482
     - 14
     - 14.3
     - met
   * - 3
     - 37.4
     - 21.3
     - -0.312
     - -2.880
     - 12
     - 14.6
     - met
   * - 4
     - 43.1
     - 35.2
     - +0.006
     - +0.310
     - 34
     - 14.5
     - met


.. list-table:: Summary
   :header-rows: 1

   * - Clock offset
     - Samples
     - Missed 34 dB
     - Worst image, dB
     - Image at mean + 3 sigma, dB
     - Untrimmed, mean + 3 sigma, dB
     - Target
   * - +15 mV
     - 4
     - 0
     - 35.5
     - 31.3
     - 12.3
     - missed
   * - -15 mV
     - 4
     - 0
     - 34.4
     - 31.1
     - 13.8
     - missed
