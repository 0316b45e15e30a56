Whole circuit over mismatch
===========================

This file is written by ``benches/mismatch.py`` from ``signoff sim`` runs as ``make mismatch`` starts them: the
``image`` bench over the first 20 fixed-seed mismatch samples of the whole circuit at the typical corner, with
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
     - 35.7
     - 19.8
     - +0.205
     - +2.052
     - 46
     - 14.5
     - met
   * - 2
     - 37.9
     - 33.9
     - +0.212
     - +0.807
     - 37
     - 12.5
     - met
   * - 3
     - 37.2
     - 27.2
     - -0.233
     - +0.364
     - 37
     - 12.3
     - met
   * - 4
     - 39.3
     - 17.4
     - +0.038
     - +3.370
     - 58
     - 14.9
     - met
   * - 5
     - 40.1
     - 30.7
     - +0.098
     - +0.643
     - 37
     - 12.3
     - met
   * - 6
     - 35.3
     - 28.1
     - +0.011
     - +1.392
     - 43
     - 10.7
     - met
   * - 7
     - 34.9
     - 21.5
     - -0.241
     - +2.177
     - 52
     - 14.3
     - met
   * - 8
     - 38.3
     - 20.6
     - +0.052
     - +2.032
     - 48
     - 15.1
     - met
   * - 9
     - 50.2
     - 25.6
     - +0.170
     - +1.570
     - 44
     - 13.6
     - met
   * - 10
     - 37.4
     - 22.1
     - -0.172
     - +1.507
     - 46
     - 14.1
     - met
   * - 11
     - 42.7
     - 21.3
     - +0.055
     - +2.336
     - 50
     - 14.2
     - met
   * - 12
     - 36.4
     - 25.3
     - -0.147
     - +1.332
     - 44
     - 14.9
     - met
   * - 13
     - 51.9
     - 20.6
     - -0.020
     - +2.307
     - 50
     - 15.0
     - met
   * - 14
     - 36.8
     - 23.2
     - -0.273
     - +1.682
     - 47
     - 10.9
     - met
   * - 15
     - 41.1
     - 24.5
     - +0.194
     - +1.383
     - 42
     - 14.2
     - met
   * - 16
     - 41.4
     - 20.7
     - +0.143
     - +2.597
     - 52
     - 14.0
     - met
   * - 17
     - 56.5
     - 20.8
     - -0.269
     - +1.648
     - 47
     - 10.9
     - met
   * - 18
     - 37.5
     - 27.0
     - +0.016
     - +0.702
     - 38
     - 14.1
     - met
   * - 19
     - 40.0
     - 32.1
     - +0.037
     - +0.738
     - 38
     - 14.6
     - met
   * - 20
     - 40.6
     - 19.7
     - -0.120
     - +2.536
     - 53
     - 12.3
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
     - 36.3
     - 27.9
     - +0.129
     - -1.185
     - 22
     - 13.8
     - met
   * - 2
     - 40.0
     - 18.6
     - +0.229
     - -2.395
     - 12
     - 13.6
     - met
   * - 3
     - 40.7
     - 21.8
     - -0.365
     - -2.765
     - 13
     - 12.3
     - met
   * - 4
     - 41.2
     - 36.3
     - +0.071
     - +0.252
     - 33
     - 12.6
     - met
   * - 5
     - 39.1
     - 19.3
     - +0.010
     - -2.565
     - 13
     - 10.9
     - met
   * - 6
     - 33.1
     - 21.0
     - -0.145
     - -1.752
     - 19
     - 12.3
     - missed
   * - 7
     - 34.9
     - 27.2
     - -0.272
     - -0.949
     - 26
     - 14.2
     - met
   * - 8
     - 39.2
     - 28.4
     - -0.097
     - -1.107
     - 23
     - 10.5
     - met
   * - 9
     - 40.3
     - 22.8
     - -0.055
     - -1.560
     - 20
     - 13.6
     - met
   * - 10
     - 38.5
     - 25.1
     - -0.194
     - -1.623
     - 20
     - 11.1
     - met
   * - 11
     - 38.0
     - 26.9
     - -0.141
     - -0.838
     - 26
     - 13.9
     - met
   * - 12
     - 37.0
     - 21.1
     - -0.161
     - -1.847
     - 17
     - 12.0
     - met
   * - 13
     - 50.0
     - 29.0
     - +0.013
     - -0.839
     - 24
     - 13.9
     - met
   * - 14
     - 35.6
     - 24.3
     - -0.383
     - -1.468
     - 23
     - 10.7
     - met
   * - 15
     - 45.6
     - 23.4
     - +0.038
     - -1.734
     - 18
     - 13.6
     - met
   * - 16
     - 40.8
     - 29.6
     - +0.041
     - -0.539
     - 27
     - 10.7
     - met
   * - 17
     - 47.1
     - 25.5
     - -0.255
     - -1.589
     - 22
     - 14.1
     - met
   * - 18
     - 41.5
     - 21.7
     - -0.147
     - -2.435
     - 13
     - 12.2
     - met
   * - 19
     - 41.0
     - 19.6
     - +0.048
     - -2.388
     - 14
     - 13.6
     - met
   * - 20
     - 41.3
     - 31.8
     - -0.135
     - -0.624
     - 27
     - 10.7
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
     - 20
     - 0
     - 34.9
     - 32.0
     - 15.8
     - missed
   * - -15 mV
     - 20
     - 1
     - 33.1
     - 32.1
     - 16.4
     - missed
