Slow supply ramps on the mismatch samples
=========================================

The slow_ramp bench (tb/slow_ramp.spice) ramps the rectifier's source linearly from 0 V in 1 ms and
in 100 us at ss_cold, with VREF unloaded and no ripple, and reads VREF averaged from 3.0 to 3.2 ms
after the end of the ramp against the released DC operating point at the same codes. It runs here at
sources of 1 V and 1.05 V on the 40 mismatch samples that signoff draws for a row with samples
(seeds 1 to 40) and on the nominal sample (0). op_error_pct is the distance of VREF from that
operating point, and a part left in another state reads tens of percent.

Every figure comes from ``make slow-ramp-samples``, run on 2026-12-27 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 86 minutes in all with ``-j
7``, and their folders are in ``build/records/slow-ramp-samples``.

Worst samples
-------------

.. list-table::
   :header-rows: 1

   * - Source (V)
     - Case
     - Limit (%)
     - Worst op_error_pct
     - Samples with no value
   * - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - ≤ 1
     - 0.0075448 (sample 4)
     - none
   * - 1
     - SLOPE 10, MAG 3, 1 ms ramp
     - ≤ 1
     - 0.0075448 (sample 4)
     - none
   * - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - ≤ 1
     - 0.0070357 (sample 4)
     - none
   * - 1
     - SLOPE 8, MAG 13, 1 ms ramp
     - ≤ 1
     - 0.0070357 (sample 4)
     - none
   * - 1.05
     - SLOPE 10, MAG 3, 100 us ramp
     - ≤ 1
     - 0.0075445 (sample 4)
     - none
   * - 1.05
     - SLOPE 10, MAG 3, 1 ms ramp
     - ≤ 1
     - 0.0075445 (sample 4)
     - none
   * - 1.05
     - SLOPE 8, MAG 13, 100 us ramp
     - ≤ 1
     - 0.0072487 (sample 4)
     - none
   * - 1.05
     - SLOPE 8, MAG 13, 1 ms ramp
     - ≤ 1
     - 0.0072487 (sample 4)
     - none

Every sample
------------

op_error_pct in % for each case, in the order (1) SLOPE 10, MAG 3, 100 us ramp, (2) SLOPE 10, MAG 3,
1 ms ramp, (3) SLOPE 8, MAG 13, 100 us ramp, (4) SLOPE 8, MAG 13, 1 ms ramp.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1 V, (1)
     - 1 V, (2)
     - 1 V, (3)
     - 1 V, (4)
     - 1.05 V, (1)
     - 1.05 V, (2)
     - 1.05 V, (3)
     - 1.05 V, (4)
   * - 0
     - 0.0056894
     - 0.0056894
     - 0.0051391
     - 0.0051391
     - 0.0056892
     - 0.0056892
     - 0.0053446
     - 0.0053446
   * - 1
     - 0.0067396
     - 0.0067396
     - 0.006085
     - 0.006085
     - 0.0067393
     - 0.0067393
     - 0.0062944
     - 0.0062944
   * - 2
     - 0.0049098
     - 0.0049098
     - 0.0044301
     - 0.0044301
     - 0.0049098
     - 0.0049098
     - 0.0044301
     - 0.0044301
   * - 3
     - 0.0054222
     - 0.0054222
     - 0.0048977
     - 0.0048977
     - 0.0051961
     - 0.0051961
     - 0.0048975
     - 0.0048975
   * - 4
     - 0.0075448
     - 0.0075448
     - 0.0070357
     - 0.0070357
     - 0.0075445
     - 0.0075445
     - 0.0072487
     - 0.0072487
   * - 5
     - 0.0047101
     - 0.0047101
     - 0.0042545
     - 0.0042545
     - 0.0047098
     - 0.0047098
     - 0.0042543
     - 0.0042543
   * - 6
     - 0.006205
     - 0.006205
     - 0.0060201
     - 0.0060201
     - 0.0064346
     - 0.0064346
     - 0.0060199
     - 0.0060199
   * - 7
     - 0.0054002
     - 0.0054002
     - 0.0048809
     - 0.0048809
     - 0.0054003
     - 0.0054003
     - 0.004881
     - 0.004881
   * - 8
     - 0.0063211
     - 0.0063211
     - 0.005922
     - 0.005922
     - 0.0065552
     - 0.0065552
     - 0.0059219
     - 0.0059219
   * - 9
     - 0.0064881
     - 0.0064881
     - 0.0060704
     - 0.0060704
     - 0.0067194
     - 0.0067194
     - 0.0062793
     - 0.0062793
   * - 10
     - 0.0062593
     - 0.0062593
     - 0.0056542
     - 0.0056542
     - 0.0062587
     - 0.0062587
     - 0.005863
     - 0.005863
   * - 11
     - 0.0064647
     - 0.0064647
     - 0.0058352
     - 0.0058352
     - 0.0064644
     - 0.0064644
     - 0.0060433
     - 0.0060433
   * - 12
     - 0.0049156
     - 0.0049156
     - 0.0046405
     - 0.0046405
     - 0.0051391
     - 0.0051391
     - 0.0044388
     - 0.0044388
   * - 13
     - 0.0049266
     - 0.0049266
     - 0.0044507
     - 0.0044507
     - 0.0049265
     - 0.0049265
     - 0.004653
     - 0.004653
   * - 14
     - 0.005416
     - 0.005416
     - 0.0050989
     - 0.0050989
     - 0.0056416
     - 0.0054159
     - 0.0050989
     - 0.0050989
   * - 15
     - 0.0049384
     - 0.0049384
     - 0.0046617
     - 0.0046617
     - 0.0051626
     - 0.0051626
     - 0.0044588
     - 0.0044588
   * - 16
     - 0.0052017
     - 0.0052017
     - 0.0049039
     - 0.0049039
     - 0.0052016
     - 0.0052016
     - 0.0046994
     - 0.0046994
   * - 17
     - 0.0059236
     - 0.0059236
     - 0.0053511
     - 0.0053511
     - 0.0059234
     - 0.0059234
     - 0.0055566
     - 0.0055566
   * - 18
     - 0.0053763
     - 0.0053763
     - 0.0048566
     - 0.0048566
     - 0.0051523
     - 0.0051523
     - 0.0048566
     - 0.0048566
   * - 19
     - 0.0043657
     - 0.0043657
     - 0.0039421
     - 0.0039421
     - 0.0043655
     - 0.0043655
     - 0.0039421
     - 0.0039421
   * - 20
     - 0.0067559
     - 0.0067559
     - 0.0063145
     - 0.0063145
     - 0.0067561
     - 0.0067561
     - 0.0063146
     - 0.0063146
   * - 21
     - 0.0061645
     - 0.0061645
     - 0.0057771
     - 0.0057771
     - 0.0061645
     - 0.0061645
     - 0.0057771
     - 0.0057771
   * - 22
     - 0.0054224
     - 0.0054224
     - 0.004897
     - 0.004897
     - 0.0056478
     - 0.0056478
     - 0.0051006
     - 0.0051006
   * - 23
     - 0.0062123
     - 0.0062123
     - 0.0056128
     - 0.0056128
     - 0.0062117
     - 0.0062117
     - 0.00582
     - 0.00582
   * - 24
     - 0.0056693
     - 0.0056693
     - 0.0051201
     - 0.0049153
     - 0.0056689
     - 0.0056689
     - 0.0051197
     - 0.0051197
   * - 25
     - 0.0059551
     - 0.0059551
     - 0.0055857
     - 0.0055857
     - 0.0061838
     - 0.0061838
     - 0.0057921
     - 0.0057921
   * - 26
     - 0.0051252
     - 0.0051252
     - 0.0046269
     - 0.0046269
     - 0.0053481
     - 0.0053481
     - 0.0046269
     - 0.0046269
   * - 27
     - 0.0062336
     - 0.0060027
     - 0.0056306
     - 0.0056306
     - 0.0062338
     - 0.0062338
     - 0.0058394
     - 0.0058394
   * - 28
     - 0.0054166
     - 0.0054166
     - 0.0050948
     - 0.0050948
     - 0.0054163
     - 0.0054163
     - 0.0050945
     - 0.0050945
   * - 29
     - 0.0054442
     - 0.0054442
     - 0.0049177
     - 0.0049177
     - 0.005444
     - 0.005444
     - 0.0049176
     - 0.0049176
   * - 30
     - 0.0059652
     - 0.0057358
     - 0.0053897
     - 0.0053897
     - 0.0059653
     - 0.0059653
     - 0.0055971
     - 0.0055971
   * - 31
     - 0.0046477
     - 0.0046477
     - 0.0041952
     - 0.0041952
     - 0.0048691
     - 0.0048691
     - 0.0041953
     - 0.0041953
   * - 32
     - 0.0053887
     - 0.0053887
     - 0.0050695
     - 0.0050695
     - 0.0053886
     - 0.0053886
     - 0.0048667
     - 0.0048667
   * - 33
     - 0.0065158
     - 0.0065158
     - 0.0060992
     - 0.0060992
     - 0.0065156
     - 0.0065156
     - 0.006099
     - 0.006099
   * - 34
     - 0.0049043
     - 0.0049043
     - 0.0044267
     - 0.0044267
     - 0.0049043
     - 0.0049043
     - 0.0044266
     - 0.0044266
   * - 35
     - 0.0043631
     - 0.0043631
     - 0.0041359
     - 0.0041359
     - 0.0043632
     - 0.0043632
     - 0.0039391
     - 0.0039391
   * - 36
     - 0.0064704
     - 0.0064704
     - 0.0060581
     - 0.0060581
     - 0.0062392
     - 0.0062392
     - 0.005849
     - 0.005849
   * - 37
     - 0.0067808
     - 0.0067808
     - 0.0063389
     - 0.0063389
     - 0.0067807
     - 0.0067807
     - 0.0063388
     - 0.0063388
   * - 38
     - 0.0056438
     - 0.0056438
     - 0.0053022
     - 0.0053022
     - 0.0056433
     - 0.0056433
     - 0.0053017
     - 0.0053017
   * - 39
     - 0.0046623
     - 0.0046623
     - 0.0042092
     - 0.0042092
     - 0.0046621
     - 0.0046621
     - 0.0044094
     - 0.0044094
   * - 40
     - 0.0068007
     - 0.0068007
     - 0.006358
     - 0.006358
     - 0.0068011
     - 0.0068011
     - 0.0065702
     - 0.0065702

Transients run again
--------------------

25 of the 328 ramp transients stopped with "timestep too small" and ran again at a smaller largest
step, in a run of their own (tb/ramp_bench.py); their figures above come from the run that
completed. Each row is one stop.

.. list-table::
   :header-rows: 1

   * - Sample
     - Source (V)
     - Case
     - Largest step of the run that stopped
   * - 3
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 3
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 3
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 3
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 3
     - 1.05
     - SLOPE 8, MAG 13, 1 ms ramp
     - 10u
   * - 3
     - 1.05
     - SLOPE 10, MAG 3, 1 ms ramp
     - 10u
   * - 13
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 13
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 13
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 13
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 15
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 15
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 17
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 17
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 17
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 17
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 18
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 18
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 18
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 18
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 22
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 22
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 22
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 22
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 27
     - 1.05
     - SLOPE 8, MAG 13, 1 ms ramp
     - 10u
   * - 27
     - 1.05
     - SLOPE 10, MAG 3, 1 ms ramp
     - 10u
   * - 28
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 28
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 28
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 28
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 30
     - 1.05
     - SLOPE 8, MAG 13, 1 ms ramp
     - 10u
   * - 30
     - 1.05
     - SLOPE 10, MAG 3, 1 ms ramp
     - 10u
   * - 31
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 31
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 34
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 34
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 3u
   * - 34
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u
   * - 34
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 3u
   * - 39
     - 1
     - SLOPE 8, MAG 13, 100 us ramp
     - 10u
   * - 39
     - 1
     - SLOPE 10, MAG 3, 100 us ramp
     - 10u

Failures
--------

Every run completed with all its figures.
