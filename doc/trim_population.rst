Trim population of the model
============================

The production trim procedure (vreftrim/procedure.py) runs on 10,000 parts a corner, each a set of
the model's parameters drawn from the spread that mismatch gives them. Each part's readings are VREF
of the model at the temperature, supply and codes that the procedure asks for, and each trimmed part
is checked like the trim bench checks a sample: VREF at 27 C over 1.0 to 1.3 V, and the box
coefficient from -40 to 85 C at 1.0, 1.2 and 1.3 V at the trim bench's temperatures.

Every figure comes from ``make trim-population``, run on 2026-12-25 on the extracted netlists of
vref_core and the schematic netlists of the other cells. The runs took 57 minutes in all with ``-j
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
     - 36 of 40
     - 0.120 to 25.979
   * - ff_hot
     - 37 of 40
     - 0.584 to 27.472

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameter
     - Mean
     - Deviation
   * - tt
     - vgs1_0
     - 0.261218
     - 0.00284
   * - tt
     - vgs1_1
     - -0.000296808
     - 2.88e-06
   * - tt
     - dvgs_0
     - 0.0957026
     - 0.00209
   * - tt
     - dvgs_1
     - 0.000387498
     - 1.99e-06
   * - tt
     - r2_base_0
     - 1.28791
     - 0.000189
   * - tt
     - r2_step_0
     - 0.0131385
     - 0.00016
   * - tt
     - r3_base_0
     - 1.13219
     - 0.000125
   * - tt
     - r3_step_0
     - 0.0149149
     - 0.000166
   * - tt
     - mirror_0
     - 1.00018
     - 0.00393
   * - tt
     - offset_p_0
     - -8.79396e-05
     - 0.001
   * - tt
     - offset_n_0
     - 0.00026056
     - 0.00155
   * - ss_cold
     - vgs1_0
     - 0.28787
     - 0.00293
   * - ss_cold
     - vgs1_1
     - -0.000322686
     - 3.11e-06
   * - ss_cold
     - dvgs_0
     - 0.0942354
     - 0.00216
   * - ss_cold
     - dvgs_1
     - 0.000377788
     - 2.15e-06
   * - ss_cold
     - r2_base_0
     - 1.28787
     - 0.000192
   * - ss_cold
     - r2_step_0
     - 0.0131297
     - 0.00016
   * - ss_cold
     - r3_base_0
     - 1.13222
     - 0.000127
   * - ss_cold
     - r3_step_0
     - 0.0149255
     - 0.000158
   * - ss_cold
     - mirror_0
     - 0.999808
     - 0.00374
   * - ss_cold
     - offset_p_0
     - -3.14571e-05
     - 0.000989
   * - ss_cold
     - offset_n_0
     - 0.000241858
     - 0.00157
   * - ff_hot
     - vgs1_0
     - 0.236214
     - 0.00278
   * - ff_hot
     - vgs1_1
     - -0.000269107
     - 2.4e-06
   * - ff_hot
     - dvgs_0
     - 0.0974315
     - 0.00205
   * - ff_hot
     - dvgs_1
     - 0.000395906
     - 1.64e-06
   * - ff_hot
     - r2_base_0
     - 1.28797
     - 0.00019
   * - ff_hot
     - r2_step_0
     - 0.0131654
     - 0.000162
   * - ff_hot
     - r3_base_0
     - 1.13215
     - 0.000126
   * - ff_hot
     - r3_step_0
     - 0.0149407
     - 0.000163
   * - ff_hot
     - mirror_0
     - 1.00063
     - 0.00395
   * - ff_hot
     - offset_p_0
     - -0.000111904
     - 0.001
   * - ff_hot
     - offset_n_0
     - 0.00020365
     - 0.00135

.. list-table::
   :header-rows: 1

   * - Corner
     - Parameter
     - Parameter
     - Correlation
   * - tt
     - vgs1_0
     - vgs1_1
     - -0.552
   * - tt
     - vgs1_0
     - dvgs_0
     - +0.995
   * - tt
     - vgs1_0
     - mirror_0
     - +0.538
   * - tt
     - vgs1_1
     - dvgs_0
     - -0.526
   * - tt
     - vgs1_1
     - dvgs_1
     - +0.994
   * - tt
     - dvgs_0
     - mirror_0
     - +0.516
   * - tt
     - r2_base_0
     - r3_base_0
     - -1.000
   * - ss_cold
     - vgs1_0
     - vgs1_1
     - -0.585
   * - ss_cold
     - vgs1_0
     - dvgs_0
     - +0.996
   * - ss_cold
     - vgs1_0
     - dvgs_1
     - -0.525
   * - ss_cold
     - vgs1_1
     - dvgs_0
     - -0.565
   * - ss_cold
     - vgs1_1
     - dvgs_1
     - +0.995
   * - ss_cold
     - dvgs_0
     - dvgs_1
     - -0.504
   * - ss_cold
     - r2_base_0
     - r3_base_0
     - -1.000
   * - ff_hot
     - vgs1_0
     - dvgs_0
     - +0.995
   * - ff_hot
     - vgs1_0
     - mirror_0
     - +0.530
   * - ff_hot
     - vgs1_1
     - dvgs_1
     - +0.982
   * - ff_hot
     - dvgs_0
     - mirror_0
     - +0.506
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
     - 9989
   * - ss_cold
     - 10000
     - 10000
     - 10000
     - 100.00
     - 10000
   * - ff_hot
     - 10000
     - 9987
     - 9987
     - 99.87
     - 9986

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
     - 447.34
     - 447.49
     - 449.96
     - 452.44
     - 452.58
     - 447.06 (part 3623)
   * - tt
     - Vref, highest over the supplies (mV)
     - 447.37
     - 447.52
     - 449.99
     - 452.47
     - 452.60
     - 452.67 (part 6078)
   * - tt
     - box TC, worst of the supplies (ppm/C)
     - 41.26
     - 41.97
     - 49.94
     - 71.11
     - 80.03
     - 89.47 (part 2939)
   * - ss_cold
     - Vref, lowest over the supplies (mV)
     - 447.15
     - 447.27
     - 449.98
     - 452.67
     - 452.85
     - 447.06 (part 2291)
   * - ss_cold
     - Vref, highest over the supplies (mV)
     - 447.21
     - 447.33
     - 450.03
     - 452.72
     - 452.91
     - 453.00 (part 4993)
   * - ss_cold
     - box TC, worst of the supplies (ppm/C)
     - 41.22
     - 41.93
     - 49.01
     - 57.95
     - 58.62
     - 65.83 (part 8317)
   * - ff_hot
     - Vref, lowest over the supplies (mV)
     - 447.41
     - 447.65
     - 449.99
     - 452.25
     - 452.37
     - 447.26 (part 2594)
   * - ff_hot
     - Vref, highest over the supplies (mV)
     - 447.45
     - 447.70
     - 450.03
     - 452.29
     - 452.42
     - 452.48 (part 1351)
   * - ff_hot
     - box TC, worst of the supplies (ppm/C)
     - 27.01
     - 28.00
     - 35.61
     - 57.45
     - 72.15
     - 87.57 (part 7277)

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
     - 8 to 25
   * - ss_cold
     - SLOPE
     - 8 to 10
   * - ss_cold
     - MAG
     - 0 to 16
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
     - 0.0031
     - agrees
   * - ss_cold
     - 0.0019
     - agrees
   * - ff_hot
     - 0.0034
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
     - 407
     - none
     - vgs1_0 0.231218, vgs1_1 -0.000264488, dvgs_0 0.093567, dvgs_1 0.000398711, r2_base_0 1.28813, r2_step_0 0.013658, r3_base_0 1.13204, r3_step_0 0.0150535, mirror_0 0.998306, offset_p_0 -0.00212375, offset_n_0 -0.00109759
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2543 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 1506
     - none
     - vgs1_0 0.231025, vgs1_1 -0.000272299, dvgs_0 0.0932043, dvgs_1 0.00039338, r2_base_0 1.28791, r2_step_0 0.0132958, r3_base_0 1.13219, r3_step_0 0.0148233, mirror_0 1.00089, offset_p_0 -0.00327704, offset_n_0 -0.000133119
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2660 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 2759
     - none
     - vgs1_0 0.228903, vgs1_1 -0.00026916, dvgs_0 0.0915924, dvgs_1 0.000395291, r2_base_0 1.28781, r2_step_0 0.0133652, r3_base_0 1.13226, r3_step_0 0.0147177, mirror_0 0.998356, offset_p_0 -0.00259316, offset_n_0 0.00227575
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2779 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 3544
     - none
     - vgs1_0 0.231215, vgs1_1 -0.000260243, dvgs_0 0.0937145, dvgs_1 0.000401986, r2_base_0 1.28801, r2_step_0 0.0132568, r3_base_0 1.13212, r3_step_0 0.0146658, mirror_0 0.995567, offset_p_0 -0.00306828, offset_n_0 0.00164757
     - magnitude fit from the reading predicted for 27 C, 1.2 V, SLOPE 6, MAG 13 (369.382 mV): fitted magnitude code 32.38 is outside 0 to 31
   * - ff_hot
     - 4270
     - none
     - vgs1_0 0.230323, vgs1_1 -0.000264951, dvgs_0 0.0927697, dvgs_1 0.000398184, r2_base_0 1.28827, r2_step_0 0.0135068, r3_base_0 1.13195, r3_step_0 0.0151319, mirror_0 0.997131, offset_p_0 -0.00226621, offset_n_0 -0.000117261
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2552 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 5463
     - none
     - vgs1_0 0.22797, vgs1_1 -0.000266934, dvgs_0 0.091352, dvgs_1 0.000396529, r2_base_0 1.2878, r2_step_0 0.0132481, r3_base_0 1.13226, r3_step_0 0.0147945, mirror_0 1.00217, offset_p_0 -0.00235792, offset_n_0 -0.000123797
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2571 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 5854
     - none
     - vgs1_0 0.225903, vgs1_1 -0.000268372, dvgs_0 0.0894771, dvgs_1 0.000395206, r2_base_0 1.28758, r2_step_0 0.0131551, r3_base_0 1.13241, r3_step_0 0.0148363, mirror_0 0.995757, offset_p_0 -0.00178838, offset_n_0 -0.000566597
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2530 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 5858
     - none
     - vgs1_0 0.229156, vgs1_1 -0.000264904, dvgs_0 0.0921034, dvgs_1 0.000398163, r2_base_0 1.28779, r2_step_0 0.0133137, r3_base_0 1.13227, r3_step_0 0.0147907, mirror_0 0.996377, offset_p_0 -0.00242267, offset_n_0 -0.000417283
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2514 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 6879
     - none
     - vgs1_0 0.230086, vgs1_1 -0.000268043, dvgs_0 0.0928248, dvgs_1 0.000395898, r2_base_0 1.288, r2_step_0 0.0136477, r3_base_0 1.13213, r3_step_0 0.0152391, mirror_0 1.00077, offset_p_0 -0.00223719, offset_n_0 -0.0022423
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2774 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 7242
     - none
     - vgs1_0 0.227067, vgs1_1 -0.000263539, dvgs_0 0.0907041, dvgs_1 0.000399039, r2_base_0 1.28765, r2_step_0 0.0132439, r3_base_0 1.13236, r3_step_0 0.0146341, mirror_0 0.99991, offset_p_0 -0.00262363, offset_n_0 0.000660447
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2854 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 7404
     - none
     - vgs1_0 0.228705, vgs1_1 -0.000266077, dvgs_0 0.0919054, dvgs_1 0.000397293, r2_base_0 1.28774, r2_step_0 0.0134824, r3_base_0 1.1323, r3_step_0 0.014802, mirror_0 1.00132, offset_p_0 -0.00231609, offset_n_0 -0.0013081
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2784 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 8165
     - none
     - vgs1_0 0.225849, vgs1_1 -0.000262727, dvgs_0 0.0896005, dvgs_1 0.00039932, r2_base_0 1.28807, r2_step_0 0.0132596, r3_base_0 1.13208, r3_step_0 0.0146505, mirror_0 0.997096, offset_p_0 -0.00217356, offset_n_0 0.00237481
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2870 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV
   * - ff_hot
     - 9573
     - none
     - vgs1_0 0.232295, vgs1_1 -0.000271085, dvgs_0 0.0942623, dvgs_1 0.000393978, r2_base_0 1.28838, r2_step_0 0.0136828, r3_base_0 1.13188, r3_step_0 0.0150597, mirror_0 1.00154, offset_p_0 -0.00266301, offset_n_0 -0.00129809
     - readings at 27 and 85 C, 1.2 V, SLOPE 4 and 12, MAG 13: the chord changes by +2.2691 mV per slope code at 450 mV, more than 30% off the design value +1.728 mV

These samples left no fitted parameters, and the spread is taken over the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Message
   * - tt
     - 31
     - ``model bench: closing at the whole circuit's offsets failed (tap is -2.006 mV from a at 1.2 V, vcascode_offset at zero, the ideal loop has let go), closing from zero offsets`` ``model bench: tap is +3.091 mV from a at 1.2 V, the ideal loop has let go``
   * - tt
     - 37
     - ``model bench: closing at the whole circuit's offsets failed (tap is -2.223 mV from a at 1.2 V, vcascode_offset at zero, the ideal loop has let go), closing from zero offsets`` ``model bench: tap is +3.070 mV from a at 1.2 V, the ideal loop has let go``
   * - ss_cold
     - 3
     - ``model bench: tap is -126.721 mV from a at 27 C, the ideal loop has let go``
   * - ss_cold
     - 12
     - ``model bench: closing at the whole circuit's offsets failed (tap is -106.901 mV from a at 1 V, vcascode_offset at zero, the ideal loop has let go), closing from zero offsets`` ``model bench: tap is -106.901 mV from a at 1 V, the ideal loop has let go``
   * - ss_cold
     - 13
     - ``model bench: closing at the whole circuit's offsets failed (tap is -120.536 mV from a at 1 V, vcascode_offset at zero, the ideal loop has let go), closing from zero offsets`` ``model bench: tap is -120.536 mV from a at 1 V, the ideal loop has let go``
   * - ss_cold
     - 22
     - ``model bench: ngspice 'dc temp 27 -40 -16.75': stderr Error: Transient op failed, timestep too small; stderr Error: The operating point could not be simulated successfully.; stderr Any of the following steps may fail.!; stderr doAnalyses: DC:  Timestep too small;  temp = 27: trouble with node "xcore.net_82_36_18"; stderr dc simulation(s) aborted``
   * - ff_hot
     - 21
     - ``model bench: tap is +4.920 mV from a at 27 C, the ideal loop has let go``
   * - ff_hot
     - 31
     - ``model bench: closing at the whole circuit's offsets failed (tap is +4.732 mV from a at 1.3 V, vcascode_offset at zero, the ideal loop has let go), closing from zero offsets`` ``model bench: tap is +4.719 mV from a at 1.3 V, the ideal loop has let go``
   * - ff_hot
     - 40
     - ``model bench: ngspice 'dc temp 27 -40 -16.75': stderr Error: Transient op failed, timestep too small; stderr Error: The operating point could not be simulated successfully.; stderr Any of the following steps may fail.!; stderr doAnalyses: DC:  Timestep too small;  temp = 27: trouble with node "bng#branch"; stderr dc simulation(s) aborted``
