Whole circuit over mismatch
===========================

This file is written by ``benches/mismatch.py`` from the runs that ``make mismatch`` starts,
``signoff sim signoff/hoimux.toml image --corner typical --samples 20 --at clock_offset=0.015`` and
``signoff sim signoff/hoimux.toml image --corner typical --samples 20 --at clock_offset=-0.015``:
the ``image`` testbench over the first 20 fixed-seed mismatch samples of the whole circuit at the
typical corner, with the extracted core. Each sample calibrates itself from the reset release at 4.2
ns, with the routed delays of the logic. The untrimmed figures are taken from 4.0 to 7.2 ns, before
the code first moves and before the circuit has settled after its 1 ns supply ramp, and the trimmed
figures from 21.8 to 25.0 ns. The design target is an image amplitude, at its mean plus 3 sigma over
the samples, at least 34 dB below the tone. A sample that misses the specification's 34 dB is listed
as missed.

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
     - 33.6
     - 19.8
     - +0.327
     - +2.052
     - 45
     - 14.6
     - missed
   * - 2
     - 38.1
     - 33.9
     - +0.211
     - +0.807
     - 37
     - 16.2
     - met
   * - 3
     - 37.7
     - 27.2
     - -0.232
     - +0.364
     - 37
     - 16.6
     - met
   * - 4
     - 42.9
     - 17.4
     - +0.161
     - +3.370
     - 57
     - 13.9
     - met
   * - 5
     - 40.1
     - 30.7
     - +0.099
     - +0.644
     - 37
     - 16.0
     - met
   * - 6
     - 35.3
     - 28.0
     - +0.011
     - +1.392
     - 43
     - 16.2
     - met
   * - 7
     - 32.4
     - 21.5
     - -0.128
     - +2.177
     - 51
     - 12.7
     - missed
   * - 8
     - 39.2
     - 20.6
     - -0.074
     - +2.032
     - 49
     - 18.6
     - met
   * - 9
     - 42.9
     - 25.6
     - +0.041
     - +1.569
     - 45
     - 15.8
     - met
   * - 10
     - 36.6
     - 22.1
     - -0.046
     - +1.507
     - 45
     - 15.0
     - met
   * - 11
     - 46.4
     - 21.3
     - +0.169
     - +2.335
     - 49
     - 13.9
     - met
   * - 12
     - 39.0
     - 25.3
     - -0.021
     - +1.332
     - 43
     - 14.2
     - met
   * - 13
     - 41.1
     - 20.6
     - +0.098
     - +2.307
     - 49
     - 13.0
     - met
   * - 14
     - 39.6
     - 23.2
     - -0.026
     - +1.682
     - 45
     - 15.0
     - met
   * - 15
     - 38.2
     - 24.5
     - +0.303
     - +1.384
     - 41
     - 14.4
     - met
   * - 16
     - 44.7
     - 20.7
     - +0.270
     - +2.597
     - 51
     - 13.0
     - met
   * - 17
     - 38.7
     - 20.8
     - -0.013
     - +1.648
     - 45
     - 14.9
     - met
   * - 18
     - 35.0
     - 27.0
     - +0.139
     - +0.702
     - 37
     - 12.9
     - met
   * - 19
     - 41.3
     - 32.1
     - +0.186
     - +0.738
     - 37
     - 12.9
     - met
   * - 20
     - 41.6
     - 19.7
     - +0.128
     - +2.535
     - 51
     - 13.0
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
     - +0.128
     - -1.185
     - 22
     - 15.6
     - met
   * - 2
     - 39.9
     - 18.6
     - +0.228
     - -2.395
     - 12
     - 16.0
     - met
   * - 3
     - 37.3
     - 21.8
     - -0.241
     - -2.765
     - 12
     - 13.1
     - met
   * - 4
     - 41.2
     - 36.3
     - +0.072
     - +0.252
     - 33
     - 18.6
     - met
   * - 5
     - 39.9
     - 19.3
     - +0.137
     - -2.565
     - 12
     - 16.5
     - met
   * - 6
     - 34.8
     - 21.0
     - -0.016
     - -1.752
     - 18
     - 15.9
     - met
   * - 7
     - 34.9
     - 27.2
     - -0.272
     - -0.949
     - 26
     - 16.1
     - met
   * - 8
     - 38.6
     - 28.4
     - +0.028
     - -1.106
     - 22
     - 16.0
     - met
   * - 9
     - 40.3
     - 22.8
     - -0.053
     - -1.561
     - 20
     - 15.5
     - met
   * - 10
     - 38.5
     - 25.1
     - -0.194
     - -1.625
     - 20
     - 15.4
     - met
   * - 11
     - 38.0
     - 26.9
     - -0.141
     - -0.837
     - 26
     - 15.9
     - met
   * - 12
     - 39.6
     - 21.1
     - -0.034
     - -1.846
     - 16
     - 15.5
     - met
   * - 13
     - 49.9
     - 29.0
     - +0.013
     - -0.836
     - 24
     - 15.8
     - met
   * - 14
     - 37.7
     - 24.3
     - -0.250
     - -1.467
     - 22
     - 15.7
     - met
   * - 15
     - 45.7
     - 23.4
     - +0.037
     - -1.734
     - 18
     - 15.5
     - met
   * - 16
     - 43.3
     - 29.6
     - +0.165
     - -0.540
     - 26
     - 15.7
     - met
   * - 17
     - 47.2
     - 25.5
     - -0.255
     - -1.588
     - 22
     - 16.1
     - met
   * - 18
     - 38.4
     - 21.7
     - -0.035
     - -2.435
     - 12
     - 15.7
     - met
   * - 19
     - 41.0
     - 19.6
     - +0.049
     - -2.389
     - 14
     - 15.5
     - met
   * - 20
     - 41.8
     - 31.8
     - -0.006
     - -0.622
     - 26
     - 15.9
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
     - 2
     - 32.4
     - 31.4
     - 15.8
     - missed
   * - -15 mV
     - 20
     - 0
     - 34.8
     - 32.9
     - 16.4
     - missed

Split of the trimmed image
--------------------------

Each run also gives its trimmed and untrimmed image as a complex ratio to the tone, at a fixed
output delay of 6 ps, so that the ratios of the two records can be subtracted. The two records of a
sample differ only by the trim code, so their difference over the difference of their duties is the
sample's own duty vector, the image per 1% of duty. The trimmed image is split into its component
along that vector (the duty part) and the rest across it (the blind part). The duty part holds the
clock's own duty error, which is the vector times the trimmed duty, and the blind error along the
vector, which acts as a duty error that the detector does not see. A sample whose two duties differ
by less than 0.1% of duty gives no vector and is listed without a split. The first row of each table
is the circuit without mismatch, which the RMS figures leave out.

.. list-table:: Trimmed image at 6 ps, clock offset +15 mV, typical corner, extracted core, % of the tone
   :header-rows: 1

   * - Sample
     - Duty vector, % per % of duty
     - Image
     - Duty part
     - Blind part
     - Clock's duty times the vector
     - Blind error along the vector
   * - nominal
     - 3.98 at +15 degrees
     - 0.586
     - -0.115
     - +0.575
     - -0.132
     - +0.017
   * - 1
     - 4.26 at +10 degrees
     - 2.079
     - +2.074
     - -0.140
     - +1.394
     - +0.680
   * - 2
     - 3.81 at +19 degrees
     - 1.238
     - -0.682
     - +1.032
     - +0.802
     - -1.484
   * - 3
     - 4.73 at +19 degrees
     - 1.371
     - +1.347
     - +0.253
     - -1.096
     - +2.443
   * - 4
     - 3.93 at +15 degrees
     - 1.027
     - +0.462
     - +0.917
     - +0.631
     - -0.170
   * - 5
     - 4.28 at +19 degrees
     - 1.250
     - +0.108
     - +1.245
     - +0.424
     - -0.316
   * - 6
     - 3.65 at +19 degrees
     - 1.807
     - -1.465
     - +1.057
     - +0.039
     - -1.504
   * - 7
     - 3.77 at +19 degrees
     - 1.588
     - -0.849
     - +1.342
     - -0.483
     - -0.366
   * - 8
     - 4.12 at +14 degrees
     - 1.371
     - +0.176
     - +1.360
     - -0.305
     - +0.481
   * - 9
     - 3.79 at +17 degrees
     - 0.719
     - -0.676
     - +0.245
     - +0.157
     - -0.832
   * - 10
     - 4.38 at +14 degrees
     - 1.479
     - +0.493
     - +1.395
     - -0.202
     - +0.695
   * - 11
     - 3.89 at +15 degrees
     - 0.639
     - -0.130
     - +0.625
     - +0.658
     - -0.788
   * - 12
     - 4.15 at +13 degrees
     - 1.142
     - -0.825
     - +0.790
     - -0.086
     - -0.739
   * - 13
     - 3.93 at +15 degrees
     - 0.488
     - +0.407
     - +0.270
     - +0.386
     - +0.021
   * - 14
     - 3.98 at +16 degrees
     - 1.053
     - -0.240
     - +1.026
     - -0.105
     - -0.135
   * - 15
     - 4.16 at +15 degrees
     - 1.338
     - +1.159
     - +0.669
     - +1.262
     - -0.104
   * - 16
     - 3.75 at +15 degrees
     - 0.628
     - +0.096
     - +0.620
     - +1.014
     - -0.918
   * - 17
     - 4.34 at +10 degrees
     - 1.120
     - +1.119
     - -0.041
     - -0.057
     - +1.176
   * - 18
     - 4.46 at +15 degrees
     - 1.790
     - +1.786
     - -0.125
     - +0.620
     - +1.166
   * - 19
     - 3.82 at +22 degrees
     - 0.934
     - +0.057
     - +0.932
     - +0.712
     - -0.655
   * - 20
     - 3.99 at +15 degrees
     - 0.983
     - +0.356
     - +0.917
     - +0.511
     - -0.156

.. list-table:: Trimmed image at 6 ps, clock offset -15 mV, typical corner, extracted core, % of the tone
   :header-rows: 1

   * - Sample
     - Duty vector, % per % of duty
     - Image
     - Duty part
     - Blind part
     - Clock's duty times the vector
     - Blind error along the vector
   * - nominal
     - 4.00 at +10 degrees
     - 0.447
     - -0.288
     - +0.342
     - -0.322
     - +0.035
   * - 1
     - 4.04 at +7 degrees
     - 1.553
     - +1.538
     - -0.214
     - +0.518
     - +1.020
   * - 2
     - 4.26 at +9 degrees
     - 1.012
     - -0.577
     - +0.831
     - +0.972
     - -1.549
   * - 3
     - 3.76 at +16 degrees
     - 1.363
     - +1.345
     - +0.221
     - -0.907
     - +2.251
   * - 4
     - 4.87 at +32 degrees
     - 0.783
     - +0.399
     - +0.674
     - +0.351
     - +0.048
   * - 5
     - 4.06 at +11 degrees
     - 1.090
     - +0.173
     - +1.077
     - +0.556
     - -0.384
   * - 6
     - 4.16 at +12 degrees
     - 1.770
     - -1.625
     - +0.701
     - -0.069
     - -1.556
   * - 7
     - 3.83 at +9 degrees
     - 1.811
     - -1.503
     - +1.010
     - -1.042
     - -0.461
   * - 8
     - 3.46 at +10 degrees
     - 1.348
     - +0.459
     - +1.268
     - +0.096
     - +0.363
   * - 9
     - 4.22 at +11 degrees
     - 0.882
     - -0.881
     - +0.043
     - -0.223
     - -0.658
   * - 10
     - 3.57 at +11 degrees
     - 1.191
     - -0.054
     - +1.190
     - -0.692
     - +0.638
   * - 11
     - 4.42 at +6 degrees
     - 1.234
     - -1.211
     - +0.236
     - -0.624
     - -0.587
   * - 12
     - 4.12 at +8 degrees
     - 1.028
     - -0.790
     - +0.657
     - -0.141
     - -0.649
   * - 13
     - 4.02 at +8 degrees
     - 0.115
     - +0.049
     - +0.105
     - +0.054
     - -0.005
   * - 14
     - 3.89 at +10 degrees
     - 1.247
     - -1.025
     - +0.711
     - -0.975
     - -0.050
   * - 15
     - 3.98 at +12 degrees
     - 0.560
     - +0.282
     - +0.484
     - +0.147
     - +0.135
   * - 16
     - 4.06 at +9 degrees
     - 0.565
     - -0.285
     - +0.488
     - +0.672
     - -0.957
   * - 17
     - 4.03 at +6 degrees
     - 0.437
     - +0.398
     - -0.180
     - -1.030
     - +1.428
   * - 18
     - 3.93 at +13 degrees
     - 1.256
     - +1.226
     - -0.273
     - -0.138
     - +1.364
   * - 19
     - 4.07 at +12 degrees
     - 0.890
     - -0.569
     - +0.685
     - +0.201
     - -0.769
   * - 20
     - 3.71 at +8 degrees
     - 0.808
     - -0.078
     - +0.804
     - -0.022
     - -0.056


.. list-table:: Split of the trimmed image, RMS over the samples with a duty vector, % of the tone
   :header-rows: 1

   * - Clock offset
     - Samples with a vector
     - Without a vector
     - Image
     - Duty part
     - Blind part
     - Blind error along the vector
   * - +15 mV
     - 20
     - none
     - 1.270
     - 0.929
     - 0.866
     - 0.943
   * - -15 mV
     - 20
     - none
     - 1.129
     - 0.891
     - 0.694
     - 0.961
