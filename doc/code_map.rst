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
     - 345.62
     - 345.54
     - +0.08
     - 456.0
     - 458.5
     - 0.12 at 85 C
   * - tt
     - 0, 31
     - 486.83
     - 486.65
     - +0.19
     - 460.1
     - 464.8
     - 0.34 at 85 C
   * - tt
     - 15, 0
     - 420.93
     - 420.91
     - +0.02
     - 422.6
     - 422.8
     - 0.11 at 73.4 C
   * - tt
     - 15, 31
     - 592.91
     - 592.79
     - +0.12
     - 418.4
     - 416.7
     - 0.21 at 85 C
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
     - 375.28
     - 375.22
     - +0.07
     - 489.2
     - 490.5
     - 0.09 at 50.2 C
   * - ss_cold
     - 0, 31
     - 528.44
     - 528.32
     - +0.12
     - 493.0
     - 495.6
     - 0.22 at 85 C
   * - ss_cold
     - 15, 0
     - 448.62
     - 448.65
     - -0.03
     - 308.0
     - 308.1
     - 0.07 at 61.8 C
   * - ss_cold
     - 15, 31
     - 631.70
     - 631.72
     - -0.02
     - 304.2
     - 303.1
     - 0.07 at 85 C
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
     - 317.88
     - 317.88
     - -0.00
     - 455.7
     - 452.4
     - 0.34 at 61.8 C
   * - ff_hot
     - 0, 31
     - 447.93
     - 447.68
     - +0.26
     - 460.3
     - 462.3
     - 0.26 at 85 C
   * - ff_hot
     - 15, 0
     - 395.69
     - 395.51
     - +0.19
     - 535.0
     - 534.4
     - 0.19 at 27 C
   * - ff_hot
     - 15, 31
     - 557.58
     - 557.03
     - +0.55
     - 530.4
     - 525.7
     - 0.71 at 85 C

The first comparison, at tt, found the model's slope dependence wrong. Each diode then had one log
slope, n in VGS = VGS0 + n VT ln(I/I0), measured with a single 5 mV offset on loop 1 at 27 C. M1
runs in moderate inversion, where its log slope grows from 2.12 at SLOPE 0 to 2.29 at SLOPE 15 at
tt, 27 C, and the slope also changes with temperature (2.10 at -40 C and 2.36 at 85 C, taken about
SLOPE 8). With the single slope the model missed the transistors at tt by up to 5.7 mV (SLOPE 15,
MAG 31, 85 C) and gave a coefficient up to 103 ppm/C too low at the code corners. The R2 string
makeup and the share of the R2 current that reaches M1 (1 + R2 above the tap over R1) were right.
The model now adds a curvature k, VGS = VGS0 + VT (n x + k x^2) with x = ln(I/I0), and takes n and k
of each diode as quadratics in temperature. The model bench measures them with loop-1 offsets of -5,
+5 and +10 mV, each swept over the block temperatures, which move the M1 current by about -19% to
+35% at 27 C against -24% to +26% for the slope codes. The model solves the diode currents with 12
passes of its fixed point in place of 5. The table above is the model after this change, and a law
fitted at 27 C alone, with n and k scaled by VT only, still missed by up to 5 mV at 85 C.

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
     - 345.6
     - 404.8
     - 486.8
     - 456.0
     - 458.1
     - 460.1
   * - tt
     - 1
     - 349.9
     - 409.9
     - 492.9
     - 396.5
     - 398.6
     - 400.7
   * - tt
     - 2
     - 354.3
     - 415.1
     - 499.1
     - 337.1
     - 339.2
     - 341.3
   * - tt
     - 3
     - 358.8
     - 420.3
     - 505.5
     - 277.8
     - 279.9
     - 282.0
   * - tt
     - 4
     - 363.4
     - 425.7
     - 511.9
     - 218.7
     - 220.8
     - 222.8
   * - tt
     - 5
     - 368.1
     - 431.2
     - 518.5
     - 159.6
     - 161.7
     - 163.8
   * - tt
     - 6
     - 372.9
     - 436.8
     - 525.3
     - 101.9
     - 103.8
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
     - 188.5
   * - tt
     - 12
     - 403.9
     - 473.0
     - 568.9
     - 249.7
     - 247.6
     - 245.5
   * - tt
     - 13
     - 409.4
     - 479.6
     - 576.7
     - 307.5
     - 305.4
     - 303.3
   * - tt
     - 14
     - 415.1
     - 486.2
     - 584.7
     - 365.1
     - 363.0
     - 361.0
   * - tt
     - 15
     - 420.9
     - 493.1
     - 592.9
     - 422.6
     - 420.5
     - 418.4
   * - ss_cold
     - 0
     - 375.3
     - 439.5
     - 528.4
     - 489.2
     - 491.1
     - 493.0
   * - ss_cold
     - 1
     - 379.5
     - 444.4
     - 534.4
     - 436.2
     - 438.1
     - 440.0
   * - ss_cold
     - 2
     - 383.8
     - 449.5
     - 540.4
     - 383.0
     - 385.0
     - 386.8
   * - ss_cold
     - 3
     - 388.2
     - 454.6
     - 546.6
     - 329.9
     - 331.8
     - 333.7
   * - ss_cold
     - 4
     - 392.6
     - 459.8
     - 552.9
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
     - 470.7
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
     - 499.7
     - 600.9
     - 106.0
     - 104.5
     - 103.0
   * - ss_cold
     - 12
     - 432.0
     - 505.9
     - 608.3
     - 151.0
     - 149.3
     - 147.6
   * - ss_cold
     - 13
     - 437.4
     - 512.3
     - 615.9
     - 201.9
     - 200.0
     - 198.1
   * - ss_cold
     - 14
     - 443.0
     - 518.8
     - 623.7
     - 255.0
     - 253.0
     - 251.2
   * - ss_cold
     - 15
     - 448.6
     - 525.4
     - 631.7
     - 308.0
     - 306.1
     - 304.2
   * - ff_hot
     - 0
     - 317.9
     - 372.4
     - 447.9
     - 455.7
     - 458.0
     - 460.3
   * - ff_hot
     - 1
     - 322.3
     - 377.6
     - 454.2
     - 387.2
     - 389.5
     - 391.8
   * - ff_hot
     - 2
     - 326.9
     - 383.0
     - 460.6
     - 319.0
     - 321.4
     - 323.6
   * - ff_hot
     - 3
     - 331.5
     - 388.4
     - 467.1
     - 251.2
     - 253.5
     - 255.8
   * - ff_hot
     - 4
     - 336.3
     - 393.9
     - 473.8
     - 183.6
     - 186.0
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
     - 51.9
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
     - 429.8
     - 517.0
     - 214.1
     - 211.8
     - 209.5
   * - ff_hot
     - 11
     - 372.4
     - 436.3
     - 524.8
     - 279.1
     - 276.7
     - 274.5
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
     - 405.5
     - 403.2
   * - ff_hot
     - 14
     - 389.7
     - 456.5
     - 549.1
     - 471.6
     - 469.3
     - 467.0
   * - ff_hot
     - 15
     - 395.7
     - 463.6
     - 557.6
     - 535.0
     - 532.6
     - 530.4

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
     - 345.6 to 592.9
     - 49.8 at 8, 31
     - 0.094602
     - 0.007
   * - ss_cold
     - 375.3 to 631.7
     - 48.0 at 9, 0
     - 0.028352
     - 0.006
   * - ff_hot
     - 317.9 to 557.6
     - 38.2 at 7, 31
     - 0.22269
     - 0.007

Failures
--------

Every run completed.
