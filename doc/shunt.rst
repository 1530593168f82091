The node shunt
==============

Every bench runs with ``rshunt=1e11`` in the simulator options, a 100 GOhm shunt from every node to
ground, because the transient operating point stalls at -40 C without it. The shunts draw current
from the resistor strings and can move VREF, the supply rejection and the trimmed temperature
coefficient. The table compares runs of the same benches with the configuration as it is and with a
copy whose options leave rshunt out, made from it at the time of the run
(``build/records/shunt/vref_noshunt.toml``). The psrr bench prints the nominal codes first, and the
trim bench trims the nominal sample.

Every figure comes from ``make shunt``, run on 2026-12-25 on the schematic netlists. The runs took
21 minutes in all with ``-j 1``, and their folders are in ``build/records/shunt``.

These runs were made on the circuit before the mirror was widened, the diodes were made denser,
the filter went to 15 pF and the magnitude range was widened, with the core from its schematic. The
record has not been made again on the final netlists with the extracted core; it is listed in
signoff/pending.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Figure
     - With rshunt
     - Without
     - Change
   * - ss_cold
     - whole
     - vref_mv
     - 486.08
     - 486.17
     - -0.093
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.0 V, nominal codes
     - 67.883
     - none
     - none
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.0 V, worst code set
     - 57.798
     - none
     - none
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.2 V, nominal codes
     - 77.251
     - 77.348
     - -0.0965
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.2 V, worst code set
     - 73.469
     - 73.597
     - -0.1281
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.3 V, nominal codes
     - 77.656
     - 77.3
     - 0.3556
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.3 V, worst code set
     - 60.315
     - 60.124
     - 0.1911
   * - ss_cold
     - trim
     - tc_ppm, worst of the supplies
     - 18.015
     - 18.802
     - -0.7866
   * - ff_hot
     - whole
     - vref_mv
     - 409.51
     - 409.64
     - -0.131
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.0 V, nominal codes
     - 63.201
     - 63.126
     - 0.0751
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.0 V, worst code set
     - 60.471
     - 60.419
     - 0.0519
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.2 V, nominal codes
     - 66.611
     - 66.505
     - 0.1059
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.2 V, worst code set
     - 58.166
     - 58.127
     - 0.0388
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.3 V, nominal codes
     - 71.552
     - 71.397
     - 0.1557
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.3 V, worst code set
     - 56.275
     - 56.247
     - 0.028
   * - ff_hot
     - trim
     - tc_ppm, worst of the supplies
     - 108.11
     - 107.85
     - 0.2595

Failures
--------

A run without an operating point prints no figures, and its values above read none.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Shunt
     - Message
   * - ss_cold
     - psrr
     - without
     - 1.0 V, -40 C: ``error: slope 8 mag 13, no operating point``
