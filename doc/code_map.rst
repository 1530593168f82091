Code map of the model
=====================

The Verilog-A model gives VREF at every pair of trim codes at a cost far below that of the
transistors. At each corner the model bench fits the model's parameters from block runs, and the map
below is the compiled model with those parameters, solved by ngspice at 1.2 V for all 16 SLOPE by 32
MAG codes at the trim bench's temperatures, from -40 to 85 C. The box temperature coefficient is
taken over those temperatures. The model bench compares the model with the whole circuit at SLOPE 8
only, so the map is checked here against a transistor run of the whole circuit at the nominal codes
and at the four code corners, at the same corner, supply and temperatures.

Every figure comes from ``make code-map``, run on 2026-12-25 on the extracted netlists of vref_core
and the schematic netlists of the other cells. The runs took 3 minutes in all with ``-j 1``, and
their folders are in ``build/records/code-map``. The model is model/vref_model.va (SHA-256
b5d642dd7693), compiled by openvaf into build/osdi/vref_model.osdi. The transistor runs use the trim
bench's tester, a bench of the record's own (``code_points``) in a configuration that includes
signoff/vref.toml.

Agreement with the transistors
------------------------------

Errors are the model less the transistors. The worst error runs over the eleven temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - SLOPE, MAG
     - Model (mV)
     - Transistors (mV)
     - Error (mV)
     - Model TC (ppm/C)
     - Transistor TC (ppm/C)
     - Worst error (mV)
   * - tt
     - 8, 13
     - 448.36
     - 448.30
     - +0.06
     - 51.0
     - 50.2
     - 0.09 at 73.4 C
   * - tt
     - 0, 0
     - 345.46
     - 345.54
     - -0.08
     - 456.0
     - 458.5
     - 0.23 at -26.6 C
   * - tt
     - 0, 31
     - 486.61
     - 486.65
     - -0.04
     - 460.1
     - 464.8
     - 0.28 at -26.6 C
   * - tt
     - 15, 0
     - 420.90
     - 420.91
     - -0.01
     - 422.7
     - 422.8
     - 0.14 at 73.4 C
   * - tt
     - 15, 31
     - 592.87
     - 592.79
     - +0.08
     - 418.6
     - 416.7
     - 0.16 at 85 C
   * - ss_cold
     - 8, 13
     - 481.92
     - 481.92
     - +0.00
     - 80.2
     - 80.2
     - 0.02 at 73.4 C
   * - ss_cold
     - 0, 0
     - 375.13
     - 375.22
     - -0.09
     - 489.1
     - 490.5
     - 0.17 at -26.6 C
   * - ss_cold
     - 0, 31
     - 528.22
     - 528.32
     - -0.10
     - 492.9
     - 495.6
     - 0.23 at -26.6 C
   * - ss_cold
     - 15, 0
     - 448.59
     - 448.65
     - -0.06
     - 308.2
     - 308.1
     - 0.10 at 61.8 C
   * - ss_cold
     - 15, 31
     - 631.67
     - 631.72
     - -0.05
     - 304.4
     - 303.1
     - 0.09 at 61.8 C
   * - ff_hot
     - 8, 13
     - 417.36
     - 417.14
     - +0.22
     - 92.6
     - 87.4
     - 0.22 at 27 C
   * - ff_hot
     - 0, 0
     - 317.71
     - 317.88
     - -0.17
     - 456.2
     - 452.4
     - 0.51 at 61.8 C
   * - ff_hot
     - 0, 31
     - 447.69
     - 447.68
     - +0.02
     - 460.8
     - 462.3
     - 0.39 at 61.8 C
   * - ff_hot
     - 15, 0
     - 395.67
     - 395.51
     - +0.16
     - 534.9
     - 534.4
     - 0.16 at 27 C
   * - ff_hot
     - 15, 31
     - 557.55
     - 557.03
     - +0.51
     - 530.3
     - 525.7
     - 0.65 at 85 C

The first comparison, at tt, found the model's slope dependence wrong. Each diode then had one log
slope, n in VGS = VGS0 + n VT ln(I/I0), measured with a single 5 mV offset on loop 1 at 27 C. M1
runs in moderate inversion, where its log slope grows from 2.12 at SLOPE 0 to 2.29 at SLOPE 15 at
tt, 27 C, and the slope also changes with temperature (2.10 at -40 C and 2.36 at 85 C, taken about
SLOPE 8). With the single slope the model missed the transistors at tt by up to 5.7 mV (SLOPE 15,
MAG 31, 85 C) and gave a coefficient up to 103 ppm/C too low at the code corners. The R2 string
makeup and the share of the R2 current that reaches M1 (1 + R2 above the tap over R1) were right.
The model now adds a curvature k, VGS = VGS0 + VT (n x + k x^2) with x = ln(I/I0), and takes n and k
of each diode as quadratics in temperature. The model bench measures them with loop-1 offsets from
-10 to +10 mV in 2.5 mV steps at every block temperature, which move the M1 current about as far as
the slope codes do, and solves the diode currents with 12 passes of its fixed point in place of 5.
The table above is the model after this change.

Map
---

.. image:: code_map.png
   :alt: Vref at 27 C and box TC against SLOPE and MAG at each corner

The table gives each SLOPE code at the lowest, nominal and highest MAG codes. The temperature
coefficient falls to its least where the slope code cancels the part's own curvature, and MAG scales
VREF without moving that code.

.. list-table::
   :header-rows: 1

   * - Corner
     - SLOPE
     - Vref, MAG 0 (mV)
     - Vref, MAG 13 (mV)
     - Vref, MAG 31 (mV)
     - TC, MAG 0 (ppm/C)
     - TC, MAG 13 (ppm/C)
     - TC, MAG 31 (ppm/C)
   * - tt
     - 0
     - 345.5
     - 404.7
     - 486.6
     - 456.0
     - 458.1
     - 460.1
   * - tt
     - 1
     - 349.8
     - 409.7
     - 492.7
     - 396.5
     - 398.6
     - 400.7
   * - tt
     - 2
     - 354.2
     - 414.9
     - 499.0
     - 337.1
     - 339.2
     - 341.3
   * - tt
     - 3
     - 358.8
     - 420.2
     - 505.3
     - 277.8
     - 279.9
     - 282.0
   * - tt
     - 4
     - 363.4
     - 425.6
     - 511.8
     - 218.6
     - 220.7
     - 222.8
   * - tt
     - 5
     - 368.1
     - 431.1
     - 518.5
     - 159.6
     - 161.7
     - 163.8
   * - tt
     - 6
     - 372.9
     - 436.8
     - 525.2
     - 101.8
     - 103.7
     - 105.6
   * - tt
     - 7
     - 377.8
     - 442.5
     - 532.1
     - 61.9
     - 63.2
     - 64.5
   * - tt
     - 8
     - 382.8
     - 448.4
     - 539.2
     - 52.2
     - 51.0
     - 49.8
   * - tt
     - 9
     - 387.9
     - 454.3
     - 546.4
     - 92.5
     - 91.0
     - 89.6
   * - tt
     - 10
     - 393.1
     - 460.4
     - 553.7
     - 139.5
     - 137.8
     - 136.2
   * - tt
     - 11
     - 398.4
     - 466.7
     - 561.2
     - 192.2
     - 190.3
     - 188.4
   * - tt
     - 12
     - 403.9
     - 473.1
     - 568.9
     - 249.7
     - 247.6
     - 245.5
   * - tt
     - 13
     - 409.4
     - 479.6
     - 576.7
     - 307.6
     - 305.5
     - 303.4
   * - tt
     - 14
     - 415.1
     - 486.2
     - 584.7
     - 365.2
     - 363.1
     - 361.1
   * - tt
     - 15
     - 420.9
     - 493.0
     - 592.9
     - 422.7
     - 420.6
     - 418.6
   * - ss_cold
     - 0
     - 375.1
     - 439.3
     - 528.2
     - 489.1
     - 491.0
     - 492.9
   * - ss_cold
     - 1
     - 379.4
     - 444.3
     - 534.2
     - 436.0
     - 437.9
     - 439.8
   * - ss_cold
     - 2
     - 383.7
     - 449.4
     - 540.3
     - 382.9
     - 384.8
     - 386.7
   * - ss_cold
     - 3
     - 388.1
     - 454.5
     - 546.5
     - 329.8
     - 331.7
     - 333.6
   * - ss_cold
     - 4
     - 392.6
     - 459.8
     - 552.8
     - 276.7
     - 278.6
     - 280.5
   * - ss_cold
     - 5
     - 397.2
     - 465.2
     - 559.3
     - 223.5
     - 225.4
     - 227.3
   * - ss_cold
     - 6
     - 401.9
     - 470.6
     - 565.9
     - 170.3
     - 172.2
     - 174.1
   * - ss_cold
     - 7
     - 406.6
     - 476.2
     - 572.6
     - 119.2
     - 121.0
     - 122.7
   * - ss_cold
     - 8
     - 411.5
     - 481.9
     - 579.4
     - 78.8
     - 80.2
     - 81.5
   * - ss_cold
     - 9
     - 416.5
     - 487.7
     - 586.4
     - 48.0
     - 49.0
     - 50.0
   * - ss_cold
     - 10
     - 421.5
     - 493.7
     - 593.6
     - 67.8
     - 66.7
     - 65.6
   * - ss_cold
     - 11
     - 426.7
     - 499.8
     - 600.9
     - 106.0
     - 104.5
     - 103.0
   * - ss_cold
     - 12
     - 432.0
     - 506.0
     - 608.3
     - 151.1
     - 149.3
     - 147.6
   * - ss_cold
     - 13
     - 437.4
     - 512.3
     - 615.9
     - 202.0
     - 200.1
     - 198.2
   * - ss_cold
     - 14
     - 442.9
     - 518.8
     - 623.7
     - 255.1
     - 253.2
     - 251.3
   * - ss_cold
     - 15
     - 448.6
     - 525.4
     - 631.7
     - 308.2
     - 306.3
     - 304.4
   * - ff_hot
     - 0
     - 317.7
     - 372.2
     - 447.7
     - 456.2
     - 458.5
     - 460.8
   * - ff_hot
     - 1
     - 322.2
     - 377.5
     - 454.0
     - 387.6
     - 389.9
     - 392.2
   * - ff_hot
     - 2
     - 326.8
     - 382.8
     - 460.5
     - 319.3
     - 321.6
     - 323.9
   * - ff_hot
     - 3
     - 331.4
     - 388.3
     - 467.0
     - 251.3
     - 253.7
     - 255.9
   * - ff_hot
     - 4
     - 336.2
     - 393.9
     - 473.7
     - 183.7
     - 186.1
     - 188.3
   * - ff_hot
     - 5
     - 341.1
     - 399.6
     - 480.6
     - 116.5
     - 118.8
     - 121.1
   * - ff_hot
     - 6
     - 346.0
     - 405.4
     - 487.6
     - 49.6
     - 52.0
     - 54.2
   * - ff_hot
     - 7
     - 351.1
     - 411.3
     - 494.7
     - 41.2
     - 39.6
     - 38.2
   * - ff_hot
     - 8
     - 356.2
     - 417.4
     - 502.0
     - 94.5
     - 92.6
     - 90.8
   * - ff_hot
     - 9
     - 361.5
     - 423.5
     - 509.4
     - 153.4
     - 151.4
     - 149.3
   * - ff_hot
     - 10
     - 366.9
     - 429.9
     - 517.0
     - 214.1
     - 211.8
     - 209.5
   * - ff_hot
     - 11
     - 372.4
     - 436.3
     - 524.8
     - 279.0
     - 276.7
     - 274.4
   * - ff_hot
     - 12
     - 378.0
     - 442.9
     - 532.7
     - 343.6
     - 341.3
     - 339.0
   * - ff_hot
     - 13
     - 383.8
     - 449.6
     - 540.8
     - 407.8
     - 405.4
     - 403.2
   * - ff_hot
     - 14
     - 389.7
     - 456.5
     - 549.1
     - 471.5
     - 469.2
     - 466.9
   * - ff_hot
     - 15
     - 395.7
     - 463.6
     - 557.5
     - 534.9
     - 532.6
     - 530.3

error_mv is the model bench's own comparison at SLOPE 8, MAG 16, the worst over temperature, and the
last column compares the model's equations in Python (tb/model_records.py) with the compiled model
over the whole map.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vref over the codes (mV)
     - Least TC (ppm/C) at SLOPE, MAG
     - error_mv (mV)
     - Equations against the compiled model (uV)
   * - tt
     - 345.5 to 592.9
     - 49.8 at 8, 31
     - 0.094773
     - 0.007
   * - ss_cold
     - 375.1 to 631.7
     - 48.0 at 9, 0
     - 0.028507
     - 0.006
   * - ff_hot
     - 317.7 to 557.5
     - 38.2 at 7, 31
     - 0.22248
     - 0.007

Failures
--------

Every run completed.
