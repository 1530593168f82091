Trim population of the model
============================

The production trim procedure (vreftrim/procedure.py) runs on 10,000 parts a corner, each a set of
the model's parameters drawn from the spread that mismatch gives them. Each part's readings are VREF
of the model at the temperature, supply and codes that the procedure asks for, and each trimmed part
is checked like the trim bench checks a sample: VREF at 27 C over 1.0 to 1.3 V, and the box
coefficient from -40 to 85 C at 1.0, 1.2 and 1.3 V at the trim bench's temperatures.

Every figure comes from ``make trim-population``, run on 2026-12-25 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 65 minutes in all with ``-j
1``, and their folders are in ``build/records/trim-population``. The model is model/vref_model.va
(SHA-256 b5d642dd7693), compiled by openvaf into build/osdi/vref_model.osdi.

Spread of the parameters
------------------------

The model bench fits the model on each of the 40 mismatch samples of a corner (``--samples 40``).
The parameters that mismatch moves are the diode voltages at 27 C and their first temperature terms,
the resistor ratios, the mirror ratio and the two amplifier offsets at 27 C. Resistors are taken as
ratios to R1, which keeps its mean. The parts are drawn from a normal distribution with the mean and
sample deviation of each parameter over the samples and their correlations. The table of
correlations lists the pairs that clearly move together, at 0.5 or more in magnitude. The draws keep
the weaker correlations too, because a matrix of the strong ones alone need not be a covariance. The
other parameters of every part are their means over the samples. The draws use Python's random
generator with seed 20260101 at tt, one more at ss_cold and two more at ff_hot. The model bench also
compares each sample's model with its transistors at SLOPE 8, MAG 16 from -40 to 85 C (error_mv, the
worst difference over temperature). Its block decks draw their own mismatch, apart from the draw of
the whole circuit, because the instances sit at other places in the hierarchy. A sample's model
therefore describes other draws than its transistor run, and error_mv reaches tens of millivolts,
mostly from the two amplifier offsets (at tt, sample 3 with equal loop-1 offsets in both runs gave
0.36 mV, sample 2 with 0.13 and -1.99 mV gave 14.9 mV). Every draw comes from the same
distributions, which is all that the spread needs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples fitted
     - error_mv over the samples (mV)
   * - tt
     - 38 of 40
     - 0.362 to 26.519
   * - ss_cold
     - 35 of 40
     - 0.120 to 25.979
   * - ff_hot
     - 39 of 40
     - 0.584 to 27.472

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameter
     - Mean
     - Deviation
   * - tt
     - vgs1_0
     - 0.26104
     - 0.0027
   * - tt
     - vgs1_1
     - -0.000296758
     - 2.94e-06
   * - tt
     - dvgs_0
     - 0.0955632
     - 0.00194
   * - tt
     - dvgs_1
     - 0.00038752
     - 2.01e-06
   * - tt
     - r2_base_0
     - 1.2879
     - 0.000184
   * - tt
     - r2_step_0
     - 0.0131418
     - 0.000161
   * - tt
     - r3_base_0
     - 1.1322
     - 0.000121
   * - tt
     - r3_step_0
     - 0.0149222
     - 0.000162
   * - tt
     - mirror_0
     - 0.999825
     - 0.00405
   * - tt
     - offset_p_0
     - -6.14763e-05
     - 0.000981
   * - tt
     - offset_n_0
     - 0.000194898
     - 0.00155
   * - ss_cold
     - vgs1_0
     - 0.287791
     - 0.00299
   * - ss_cold
     - vgs1_1
     - -0.000322731
     - 3.11e-06
   * - ss_cold
     - dvgs_0
     - 0.0941597
     - 0.0022
   * - ss_cold
     - dvgs_1
     - 0.000377744
     - 2.15e-06
   * - ss_cold
     - r2_base_0
     - 1.28787
     - 0.000191
   * - ss_cold
     - r2_step_0
     - 0.0131365
     - 0.000158
   * - ss_cold
     - r3_base_0
     - 1.13222
     - 0.000126
   * - ss_cold
     - r3_step_0
     - 0.0149141
     - 0.000164
   * - ss_cold
     - mirror_0
     - 1.00017
     - 0.0037
   * - ss_cold
     - offset_p_0
     - -0.000121155
     - 0.000972
   * - ss_cold
     - offset_n_0
     - 0.000294358
     - 0.0016
   * - ff_hot
     - vgs1_0
     - 0.23625
     - 0.00271
   * - ff_hot
     - vgs1_1
     - -0.000269031
     - 2.45e-06
   * - ff_hot
     - dvgs_0
     - 0.0974633
     - 0.002
   * - ff_hot
     - dvgs_1
     - 0.000395974
     - 1.67e-06
   * - ff_hot
     - r2_base_0
     - 1.28797
     - 0.000187
   * - ff_hot
     - r2_step_0
     - 0.0131593
     - 0.000159
   * - ff_hot
     - r3_base_0
     - 1.13215
     - 0.000123
   * - ff_hot
     - r3_step_0
     - 0.0149399
     - 0.000165
   * - ff_hot
     - mirror_0
     - 1.00054
     - 0.00399
   * - ff_hot
     - offset_p_0
     - -8.8247e-05
     - 0.000982
   * - ff_hot
     - offset_n_0
     - 0.000226669
     - 0.00153

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameter
     - Parameter
     - Correlation
   * - tt
     - vgs1_0
     - vgs1_1
     - -0.608
   * - tt
     - vgs1_0
     - dvgs_0
     - +0.996
   * - tt
     - vgs1_0
     - dvgs_1
     - -0.546
   * - tt
     - vgs1_0
     - mirror_0
     - +0.597
   * - tt
     - vgs1_1
     - dvgs_0
     - -0.595
   * - tt
     - vgs1_1
     - dvgs_1
     - +0.995
   * - tt
     - dvgs_0
     - dvgs_1
     - -0.530
   * - tt
     - dvgs_0
     - mirror_0
     - +0.586
   * - tt
     - r2_base_0
     - r3_base_0
     - -1.000
   * - ss_cold
     - vgs1_0
     - vgs1_1
     - -0.590
   * - ss_cold
     - vgs1_0
     - dvgs_0
     - +0.996
   * - ss_cold
     - vgs1_0
     - dvgs_1
     - -0.533
   * - ss_cold
     - vgs1_1
     - dvgs_0
     - -0.574
   * - ss_cold
     - vgs1_1
     - dvgs_1
     - +0.996
   * - ss_cold
     - dvgs_0
     - dvgs_1
     - -0.515
   * - ss_cold
     - r2_base_0
     - r3_base_0
     - -1.000
   * - ff_hot
     - vgs1_0
     - dvgs_0
     - +0.995
   * - ff_hot
     - vgs1_1
     - dvgs_1
     - +0.984
   * - ff_hot
     - r2_base_0
     - r3_base_0
     - -1.000

Yield
-----

A part passes with VREF from 445.5 to 454.5 mV at every supply and a coefficient of at most 150
ppm/C at every supply, and passes the stretch limit at 80 ppm/C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Parts
     - Trimmed
     - Passed
     - Yield (%)
     - Within the stretch
   * - tt
     - 10000
     - 10000
     - 10000
     - 100.00
     - 9992
   * - ss_cold
     - 10000
     - 10000
     - 10000
     - 100.00
     - 10000
   * - ff_hot
     - 10000
     - 9992
     - 9992
     - 99.92
     - 9990

Trimmed parts
-------------

.. image:: trim_population.png
   :alt: histograms of trimmed Vref and box TC

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - 0.1%
     - 1%
     - 50%
     - 99%
     - 99.9%
     - Worst
   * - tt
     - Vref, lowest over the supplies (mV)
     - 447.36
     - 447.48
     - 449.94
     - 452.46
     - 452.56
     - 447.28 (part 6416)
   * - tt
     - Vref, highest over the supplies (mV)
     - 447.39
     - 447.51
     - 449.97
     - 452.49
     - 452.59
     - 452.68 (part 1086)
   * - tt
     - box TC, worst of the supplies (ppm/C)
     - 41.22
     - 41.92
     - 50.08
     - 69.99
     - 78.26
     - 88.08 (part 9639)
   * - ss_cold
     - Vref, lowest over the supplies (mV)
     - 447.18
     - 447.29
     - 449.99
     - 452.70
     - 452.88
     - 447.14 (part 5770)
   * - ss_cold
     - Vref, highest over the supplies (mV)
     - 447.24
     - 447.35
     - 450.05
     - 452.76
     - 452.94
     - 453.01 (part 453)
   * - ss_cold
     - box TC, worst of the supplies (ppm/C)
     - 41.45
     - 42.09
     - 49.30
     - 58.05
     - 58.62
     - 64.95 (part 8317)
   * - ff_hot
     - Vref, lowest over the supplies (mV)
     - 447.44
     - 447.64
     - 449.95
     - 452.24
     - 452.35
     - 447.30 (part 6897)
   * - ff_hot
     - Vref, highest over the supplies (mV)
     - 447.48
     - 447.68
     - 450.00
     - 452.29
     - 452.40
     - 452.52 (part 2330)
   * - ff_hot
     - box TC, worst of the supplies (ppm/C)
     - 27.14
     - 28.00
     - 35.59
     - 57.39
     - 74.54
     - 86.62 (part 6693)

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Codes used
   * - tt
     - SLOPE
     - 6 to 9
   * - tt
     - MAG
     - 8 to 24
   * - ss_cold
     - SLOPE
     - 8 to 10
   * - ss_cold
     - MAG
     - 0 to 17
   * - ff_hot
     - SLOPE
     - 6 to 8
   * - ff_hot
     - MAG
     - 13 to 31

Agreement of the equations
--------------------------

The population evaluates the model's equations in Python, transcribed from the Verilog-A, because an
ngspice run for every reading would take hours. The first 300 parts of each corner are solved again
by the compiled model in one ngspice deck at their trimmed codes and at the nominal codes, at every
supply and temperature of the check, and the equations must agree within 1 uV.
tests/test_model_records.py makes the same comparison on a few parts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference (uV)
     - Verdict
   * - tt
     - 0.0029
     - agrees
   * - ss_cold
     - 0.0018
     - agrees
   * - ff_hot
     - 0.0033
     - agrees

Failures
--------

These parts could not be trimmed or missed a limit. The parameters are the drawn ones, the resistors
as ratios to R1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Part
     - Codes
     - Parameters
     - Message
   * - ff_hot
     - 1506
     - none
     - vgs1_0 0.2312, vgs1_1 -0.000272228, dvgs_0 0.0933522, dvgs_1 0.000393455, r2_base_0 1.28792, r2_step_0 0.0132828, r3_base_0 1.13218, r3_step_0 0.0148413, mirror_0 1.00015, offset_p_0 -0.00322284, offset_n_0 -0.000199797
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2582 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 2759
     - none
     - vgs1_0 0.229134, vgs1_1 -0.00026902, dvgs_0 0.0917807, dvgs_1 0.000395426, r2_base_0 1.28781, r2_step_0 0.0133418, r3_base_0 1.13225, r3_step_0 0.0147056, mirror_0 0.998402, offset_p_0 -0.00253814, offset_n_0 0.00297043
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2676 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 3544
     - none
     - vgs1_0 0.231384, vgs1_1 -0.00025998, dvgs_0 0.0938386, dvgs_1 0.000402215, r2_base_0 1.288, r2_step_0 0.0132221, r3_base_0 1.13213, r3_step_0 0.0146403, mirror_0 0.99584, offset_p_0 -0.00299321, offset_n_0 0.00242813
     - magnitude fit from the reading predicted for 27 C, 1.2 V, SLOPE 6, MAG 13 (370.328 mV): fitted magnitude code 32.10 is outside 0 to 31
   * - ff_hot
     - 6879
     - none
     - vgs1_0 0.230285, vgs1_1 -0.000267896, dvgs_0 0.0929835, dvgs_1 0.000396043, r2_base_0 1.288, r2_step_0 0.0136205, r3_base_0 1.13213, r3_step_0 0.0151992, mirror_0 1.00139, offset_p_0 -0.00207648, offset_n_0 -0.00239064
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2619 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 7242
     - none
     - vgs1_0 0.227347, vgs1_1 -0.000263292, dvgs_0 0.0909186, dvgs_1 0.000399274, r2_base_0 1.28765, r2_step_0 0.0132054, r3_base_0 1.13236, r3_step_0 0.0145909, mirror_0 1.00049, offset_p_0 -0.00252616, offset_n_0 0.00178136
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2695 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 7404
     - none
     - vgs1_0 0.228941, vgs1_1 -0.000265886, dvgs_0 0.0920893, dvgs_1 0.000397479, r2_base_0 1.28774, r2_step_0 0.0134479, r3_base_0 1.1323, r3_step_0 0.0147613, mirror_0 1.00198, offset_p_0 -0.0022135, offset_n_0 -0.000697431
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2640 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 8165
     - none
     - vgs1_0 0.226162, vgs1_1 -0.000262457, dvgs_0 0.0898412, dvgs_1 0.000399572, r2_base_0 1.28806, r2_step_0 0.0132257, r3_base_0 1.13209, r3_step_0 0.0146019, mirror_0 0.998089, offset_p_0 -0.00204177, offset_n_0 0.0036049
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2694 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 9573
     - none
     - vgs1_0 0.232435, vgs1_1 -0.000271006, dvgs_0 0.094381, dvgs_1 0.000394057, r2_base_0 1.28837, r2_step_0 0.0136697, r3_base_0 1.13188, r3_step_0 0.0150524, mirror_0 1.00182, offset_p_0 -0.0025427, offset_n_0 -0.00156211
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2589 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV

These samples left no fitted parameters, and the spread is taken over the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Message
   * - tt
     - 12
     - ``model bench: tap is +3.241 mV from a at 1.2 V, vcascode_offset at zero, the ideal loop has let go``
   * - tt
     - 34
     - ``model bench: ngspice 'dc temp 27 -40 -16.75': stderr Error: Transient op failed, timestep too small; stderr Error: The operating point could not be simulated successfully.; stderr Any of the following steps may fail.!; stderr doAnalyses: DC:  Timestep too small;  temp = 27: trouble with node "bng#branch"; stderr dc simulation(s) aborted``
   * - ss_cold
     - 3
     - ``model bench: tap is -126.721 mV from a at 27 C, the ideal loop has let go``
   * - ss_cold
     - 7
     - ``model bench: no settled value for the reading at 27 C, 1 V, SLOPE 8, MAG 16 in two attempts: ngspice 'tran 1.25e-06 1 0 1.25e-06 uic': stderr doAnalyses: TRAN:  Timestep too small; time = 6.27042e-06, timestep = 1.5625e-18: trouble with node "xvref.xcore.net_82_36_18"; stderr tran simulation(s) aborted``
   * - ss_cold
     - 13
     - ``model bench: tap is -132.145 mV from a at vcore_offset at 10 mV, the ideal loop has let go``
   * - ss_cold
     - 22
     - ``model bench: ngspice 'dc temp 27 -40 -16.75': stderr Error: Transient op failed, timestep too small; stderr Error: The operating point could not be simulated successfully.; stderr Any of the following steps may fail.!; stderr doAnalyses: DC:  Timestep too small;  temp = 27: trouble with node "xcore.net_82_36_18"; stderr dc simulation(s) aborted``
   * - ss_cold
     - 31
     - ``model bench: tap is -115.839 mV from a at 1 V, vcascode_offset at zero, the ideal loop has let go``
   * - ff_hot
     - 37
     - ``model bench: tap is +4.678 mV from a at 1.3 V, vcascode_offset at zero, the ideal loop has let go``
