The node shunt
==============

Every bench runs with ``rshunt=1e11`` in the simulator options, a 100 GOhm shunt from every node to
ground, because the transient operating point stalls at -40 C without it. The shunts draw current
from the resistor strings and can move VREF, the supply rejection and the trimmed temperature
coefficient. The table compares runs of the same benches with the configuration as it is and with a
copy whose options leave rshunt out, made from it at the time of the run
(``build/records/shunt/vref_noshunt.toml``). The psrr bench prints the nominal codes first, and the
trim bench trims the nominal sample.

Every figure comes from ``make shunt``, run on 2026-12-25 on the extracted netlists of vref_core and
the schematic netlists of the other cells. The runs took 147 minutes in all with ``-j 1``, and their
folders are in ``build/records/shunt``.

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
     - 486.48
     - 486.23
     - 0.243
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.0 V, nominal codes
     - 71.228
     - 74.214
     - -2.986
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.0 V, worst code set
     - 65.627
     - 73.129
     - -7.5013
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.2 V, nominal codes
     - 82.427
     - 82.057
     - 0.3708
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.2 V, worst code set
     - 81.258
     - 80.87
     - 0.388
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.3 V, nominal codes
     - 85.759
     - 84.487
     - 1.2715
   * - ss_cold
     - psrr
     - psrr_dc_db at 1.3 V, worst code set
     - 82.237
     - 81.285
     - 0.9524
   * - ss_cold
     - trim
     - tc_ppm, worst of the supplies
     - 48.608
     - 47.778
     - 0.8299
   * - ff_hot
     - whole
     - vref_mv
     - 420.1
     - 420.01
     - 0.097
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.0 V, nominal codes
     - 66.877
     - 66.679
     - 0.1976
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.0 V, worst code set
     - 62.962
     - 62.843
     - 0.1186
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.2 V, nominal codes
     - 74.607
     - 92.212
     - -17.604
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.2 V, worst code set
     - 61.822
     - 61.728
     - 0.0937
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.3 V, nominal codes
     - 67.331
     - 67.479
     - -0.1479
   * - ff_hot
     - psrr
     - psrr_dc_db at 1.3 V, worst code set
     - 56.391
     - 56.435
     - -0.0442
   * - ff_hot
     - trim
     - tc_ppm, worst of the supplies
     - 41.164
     - 42.074
     - -0.9098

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
     - ``psrr ss_cold vdd=1.0: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/shunt/without/ss_cold/psrr/spec/psrr/ss_cold_vdd_1.0/run.log``, ``psrr ss_cold vdd=1.2: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/shunt/without/ss_cold/psrr/spec/psrr/ss_cold_vdd_1.2/run.log``, ``psrr ss_cold vdd=1.3: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/records/shunt/without/ss_cold/psrr/spec/psrr/ss_cold_vdd_1.3/run.log``
