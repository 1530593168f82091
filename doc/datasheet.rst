anodyne-vref datasheet
======================

anodyne-vref is a trimmed 450 mV voltage reference hard macro in IHP SG13G2 for RF energy-harvesting
chips. It runs from a rectified supply of 1.0 to 1.3 V that carries ripple, and its output drives MOS
gates, typically the input pair of an LDO. The core is a Banba current-summing reference in which
diode-connected sg13_lv NMOS devices near weak inversion take the place of the bipolars, so it needs
about 0.3 V of headroom. The headroom left over pays for a regulated-cascode output mirror, which
gives the supply rejection. A 4-bit slope trim and a 5-bit magnitude trim are static pins, set once
per part by the production tester.

Block diagram
-------------

::

    VDD ---+--------------+---------------+------------------+-------------+
           |              |               |                  |             |
          MP1            MP2             MP3           vref_start     MP4 -> NBIAS
           | F            | F2            | E           (injects into     (amplifier
          MPC1 <- vcp    MPC2 <- vcp     MPC3 <- NG      PG until A        bias)
           | A            | B             | X            conducts)
           +-- M1 (x1)    +-- R2 string   +-- force tree [MAG]
           +-- R1a        |   +-- M2 (x8) |
           |              +-- R1b         R3 string ---- sense tree [MAG] ---- VREF
           |              |               |                                    |
          VSS      slope tap [SLOPE]     VSS                           vref_cap 15 pF
                          |
      vref_ota_p:  TAP vs A  -> PG   (loop 1, core)
      vref_ota_n:  F   vs E  -> NG   (loop 2, regulated cascode)

The output is

.. math::

   V_{REF} = R_3(\mathrm{MAG}) \left( \frac{V_{GS1}}{R_1} + \frac{\Delta V_{GS}}{R_2(\mathrm{SLOPE})} \right)

where VGS1 is the gate-source voltage of M1 and dVGS the difference of the gate-source voltages of
the 1:8 pair. Loop 1 holds the selected tap of the R2 string at node A. Loop 2 holds E at F, so that
MP3 sees the bias of MP1 and the output resistance of the mirror is multiplied by the gain of
vref_ota_n. The amplifiers take their bias from the core mirror (NBIAS), so the macro has a single
zero-current state, which the start-up injector leaves. Above its operating current the selected tap
of the R2 string stays over node A for any PG down to 0 V, and the slope switches, NMOS and PMOS
halves, pass it to vref_ota_p over the whole range, so loop 1 brings the core back down from any
higher current. This is shown with loop 1 cut at ss_cold and tt; at ff_hot the transient of that
bench stalls and it was not shown there.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Netlist in the figures below
   * - vref_core
     - M1 and M2 (1:8), the mirror MP1 to MP4, the cascodes MPC1 to MPC3, the cascode bias MPB with
       its sink MNB2, the amplifier bias diode MNB1, the trim gate rail VTRIM (MPT and MPF), R1a, R1b,
       the R2 and R3 strings, both switch trees and the two inverters of each trim bit
     - extracted layout, devices and wiring capacitance
   * - vref_ota_p
     - two-stage p-input Miller amplifier of loop 1, input pair in weak inversion
     - schematic
   * - vref_ota_n
     - two-stage n-input Miller amplifier of loop 2
     - schematic
   * - vref_start
     - start-up injector with hysteresis
     - schematic
   * - vref_cap
     - output filter, two 7.6 pF cap_cmim
     - schematic
   * - vref_top
     - hand-written SPICE that joins the cells
     -

Every device is a kit device. Schematics are simulated with junction areas and estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.0 to 1.3 V from the rectifier, with ripple
   * - VSS
     - ground
     -
   * - VREF
     - output
     - 450 mV after trim, drives MOS gates only
   * - SLOPE[3:0]
     - input
     - slope trim, static CMOS level on VDD, code 8 nominal
   * - MAG[4:0]
     - input
     - magnitude trim, static CMOS level on VDD, code 13 nominal

The trim pins draw no static current and must be held at VDD or VSS.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - As simulated
   * - Supply at the VDD pin
     - 1.0 to 1.3 V
     - a source behind 500 Ohm with 1 nF at the pin, carrying 20 mV peak to peak of ripple at
       100 kHz
   * - Temperature
     - -40 to 85 C
     - -40, 27 and 85 C, and sweeps over the range in the trim bench
   * - Load on VREF
     - MOS gates, DC load below 1 nA
     - an sg13_lv PMOS pair, 4 um by 1 um, with a 1 uA tail, its other gate at 450 mV through
       100 kOhm
   * - Trim pins
     - static, VDD or VSS
     - driven from the VDD pin or from ground through 1 kOhm

The figures are taken at three corners, each of which pairs a process with the supply and the
temperature that are hardest for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - Supply (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.2
     - 27
   * - ss_cold
     - ss
     - wcs
     - 1.0
     - -40
   * - ff_hot
     - ff
     - bcs
     - 1.3
     - 85

Benches that sweep the supply (psrr, loops) run at 1.0, 1.2 and 1.3 V at each corner's
temperature, and the startup bench at 1.0 V and at both temperature ends. The trim bench trims each
part at 27 C and 1.2 V whatever the corner, and then sweeps it over temperature and supply itself.

Electrical characteristics
--------------------------

Minimum and maximum run over the three corners, the supplies and temperatures of each bench, the
code sets that the bench applies (the nominal codes and the four pairs of end codes, SLOPE 0 or 15
with MAG 0 or 31) and the mismatch samples. The trim bench runs on 40 mismatch samples at each
corner, and the psrr bench on 10 samples at each of the three corners beside its nominal runs. The
typical value is that of the tt run at the nominal codes, at 1.2 V where the bench sweeps the supply and at -40 C for the
start-up. The trim bench runs on mismatch samples only, so its typical value is the median of the
40 tt samples at 1.2 V.

Every figure comes from one ``signoff run signoff/vref.toml``, named under the table by the digest
of its inputs. In that run vref_core is simulated from its extraction and the other cells from
their schematics (extracted core in the Netlist column). The Bench column names the bench and the
number of its runs, each of which keeps its deck and log in
``build/signoff/vref/spec/BENCH/RUN``. The limits are those of the specification.

The rows are printed by ``make datasheet-plots`` from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
     - Netlist
   * - VREF untrimmed
     - SLOPE 8, MAG 13
     - 420
     - 448.1
     - 486.4
     - mV
     - at least 441, at most 459 at tt
     - whole, 3 runs
     - extracted core
   * - VREF untrimmed, mismatch samples
     - 27 C, 1.2 V, SLOPE 8, MAG 13
     - 402.1
     - 449.9
     - 503.1
     - mV
     -
     - trim, 120 runs
     - extracted core
   * - VREF trimmed
     - 27 C, 1.0 to 1.3 V
     - 447.2
     - 450.4
     - 452.5
     - mV
     - at least 445.5, at most 454.5
     - trim, 120 runs
     - extracted core
   * - Temperature coefficient, trimmed
     - box, -40 to 85 C, 1.0, 1.2 and 1.3 V
     - 24.49
     - 48.99
     - 69.72
     - ppm/C
     - at most 150
     - trim, 120 runs
     - extracted core
   * - PSRR at DC
     - 1.0, 1.2 and 1.3 V, every code set
     - 60.88
     - 84.86
     - 121.9
     - dB
     - at least 55
     - psrr, 99 runs
     - extracted core
   * - PSRR at 100 kHz
     - 1.0, 1.2 and 1.3 V, every code set
     - 9.971
     - 13.9
     - 22.43
     - dB
     - at least 20 (stretch)
     - psrr, 99 runs
     - extracted core
   * - Ripple on VREF, peak to peak
     - 20 mV peak to peak at 100 kHz behind 500 Ohm, MAG 13, 0 and 31
     - 1.851
     - 3.817
     - 5.211
     - mV
     -
     - whole, 3 runs
     - extracted core
   * - Supply current
     - 27 C, 1.2 V, settled
     - 11.62
     - 11.62
     - 11.62
     - uA
     - at most 20 at tt
     - supply, 1 run
     - extracted core
   * - Phase margin, core loop
     - 1.0, 1.2 and 1.3 V, supply held stiff, every code set
     - 60.95
     - 73.73
     - 84.45
     - deg
     - at least 50
     - loops, 9 runs
     - extracted core
   * - Phase margin, regulated-cascode loop
     - 1.0, 1.2 and 1.3 V, supply held stiff, every code set
     - 71.2
     - 77.34
     - 85.34
     - deg
     - at least 50
     - loops, 9 runs
     - extracted core
   * - Start-up time to 1% of final
     - 10 us ramp to 1.0 V, -40 and 85 C, every code set
     - 31.39
     - 49.98
     - 79.88
     - us
     - at most 100
     - startup, 6 runs
     - extracted core
   * - Model against transistors, largest VREF difference
     - -40 to 85 C, 1.2 V, SLOPE 8, MAG 16
     - 0.0382
     - 0.1038
     - 0.2205
     - mV
     - at most 2
     - model, 3 runs
     - extracted core

Sign-off run: the ``.ci/run`` of commit 3e15e79 on a clean clone on 2026-12-27, SIGNOFF PASS (input
digest bd54b35b).

The untrimmed output at tt is centred by the nominal codes. At the other corners it is held only
by the trim range. The supply current is specified at tt alone. A stretch limit is printed by the
sign-off run and gates nothing.

Untrimmed spread
----------------

The untrimmed output is read by the trim procedure at 27 C and 1.2 V with SLOPE 8 and MAG 13,
before any code is fitted. The spread across corners comes mostly from the threshold of the diode
M1, and the spread within a corner from mismatch of the 1:8 pair, the input pair of vref_ota_p and
the mirror.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Sigma / mean (%)
     - Min (mV)
     - Max (mV)
   * - tt
     - 40
     - 448.9
     - 9.305
     - 2.073
     - 433.4
     - 469.6
   * - ss_cold
     - 40
     - 482.5
     - 9.379
     - 1.944
     - 466.9
     - 503.1
   * - ff_hot
     - 40
     - 417.7
     - 9.231
     - 2.21
     - 402.1
     - 438.6

.. figure:: datasheet_untrimmed.png

   Untrimmed VREF at 27 C and 1.2 V at the nominal codes on every mismatch sample (trim bench,
   sign-off run bd54b35b in the ``.ci/run`` of 3e15e79, plotted by doc/plots.py).

Trimmed results
---------------

Each sample is trimmed by the production procedure against the simulated circuit, then swept from
-40 to 85 C in steps of about 13 C at 1.0, 1.1, 1.2 and 1.3 V. VREF after trim is read at 27 C at
each supply, and the temperature coefficient is the box coefficient of each sweep at 1.0, 1.2 and
1.3 V. The trim reads the part at 27 and 85 C only, so the curvature of VREF over temperature
remains after trim. The slope is fitted to a chord target from characterization rather than to a
flat 27 to 85 C chord, because a flat chord puts the vertex of the curve near 56 C, far from the
middle of the range, and widens the box.

.. figure:: datasheet_temperature.png

   Trimmed VREF against temperature at 1.2 V on every mismatch sample of tt, ss_cold and ff_hot
   (trim bench, sign-off run bd54b35b in the ``.ci/run`` of 3e15e79, plotted by doc/plots.py).

Supply rejection
----------------

The supply rejection is VREF against the VDD pin, not against the source behind the rectifier
model, from an AC run at the operating point of each code set. At DC it is set by the gain of loop 1
and by the output resistance of the regulated-cascode mirror, and on mismatch samples by the
amplifiers' bias, which follows the supply through the output conductance of MP4 and of the NMOS
sinks and moves the amplifiers' offsets with it (the worst, 60.9 dB, is at ff_hot, 1.0 V). It falls
as the gain of loop 1 rolls off, and near 100 kHz the output filter sets it.

.. figure:: datasheet_psrr.png

   Supply rejection at the nominal codes, runs ``tt_vdd_1.2``, ``ss_cold_vdd_1.0`` and
   ``ff_hot_vdd_1.3`` (psrr bench, sign-off run bd54b35b in the ``.ci/run`` of 3e15e79, plotted by
   doc/plots.py).

Supply current
--------------

The supply current is the settled current into the VDD pin of the macro alone, without the LDO
pair, from a transient at tt, 27 C and 1.2 V at the nominal codes, with the start-up injector
released.

Stability
---------

Each loop is broken at its amplifier output with the supply held stiff for small signals, because
the 500 Ohm of the rectifier model closes a second loop from the output stage of vref_ota_p through
VDD into the mirror sources, which a break at the amplifier output does not cut. The closed loops on
the real supply impedance are shown by small current steps into PG and into the gate of MPC3, whose
ring and settling are held by rows of the sign-off run.

Start-up
--------

The start-up injector senses node A against a replica diode and injects into PG until the core
conducts, then releases with hysteresis. The startup bench ramps the supply from zero to 1.0 V in
10 us with the ripple on and measures the time from the start of the ramp until VREF stays within
1% of its final value. The final value must agree within 1% with a released DC operating point at
the same corner, temperature and codes, so that a part held in a wrong state is not counted as
started.

.. figure:: datasheet_startup.png

   Start-up from a 10 us supply ramp at SLOPE 8, MAG 13, run ``ss_cold_temp_-40_vdd_1.0`` (startup
   bench, sign-off run bd54b35b in the ``.ci/run`` of 3e15e79, plotted by doc/plots.py).

A harvested rail often rises over 100 us to a few ms. The slow_ramp bench ramps the source linearly
from 0 V in 1 ms and in 100 us at ss_cold, -40 C, with VREF unloaded and no ripple, and compares
VREF from 3.0 to 3.2 ms after the end of the ramp with the released DC operating point, at SLOPE 10,
MAG 3 and at SLOPE 8, MAG 13. On the nominal part with a 1.05 V source VREF lies within 0.0057% of
that point after every ramp (row slow_ramp_op_error, at most 1%, in the ``.ci/run`` of 3e15e79), and
on the 40 mismatch samples and the nominal part with sources of 1.0 and 1.05 V within 0.0076%
(``make slow-ramp-samples``, recorded in doc/slow_ramp_samples.rst). Ramps slower than 1 ms, the
other corners, ripple during a slow ramp and the LDO load on VREF were not simulated with slow
ramps.

Trim
----

Codes
~~~~~

.. list-table::
   :header-rows: 1

   * - Pins
     - Codes
     - Nominal
     - Action
   * - SLOPE[3:0]
     - 0 to 15
     - 8
     - selects the tap of the R2 string that vref_ota_p senses, which sets the share of R2 in the
       PTAT loop, 0.95% of R2 a code
   * - MAG[4:0]
     - 0 to 31
     - 13
     - selects a Kelvin tap of the R3 string, forced through one switch tree and sensed through
       another, 1.13% of R3 a code, so codes 0 and 31 give -14.6% and +20.3% against code 13

Both trims select taps through which no DC current flows to the output, so the resistance of the
switches and its change with supply and temperature do not enter VREF. Each level of a switch tree
is driven by one bit and its inverse, so no decoder is needed.

Procedure
~~~~~~~~~

The procedure is vreftrim/procedure.py. Every reading is VREF at 1.2 V, taken twice, and the two
readings of a point must agree within 0.3 mV.

1. VREF is read at 27 and 85 C at SLOPE 4 and SLOPE 12 with MAG 13.
2. The untrimmed part is read at 27 C at SLOPE 8 and MAG 13, and the chord target is interpolated
   from it between three characterization points.
3. The changes per slope code of the 27 to 85 C chord and of the 27 C reading, scaled to 450 mV,
   must have the sign of the design values (1.728 and 5.921 mV) and lie within 30% of them.
4. SLOPE is fitted so that the 27 to 85 C chord meets the target.
5. MAG is fitted from the 27 C reading predicted at that SLOPE, read, fitted again if the reading
   asks for another code, and the neighbour toward 450 mV is read. The code nearest 450 mV is kept.
6. VREF is read at 85 C with both codes set and SLOPE is fitted once more. If it changes, MAG is
   predicted again and the part is read at 27 C.
7. The final 27 C reading must lie within 445.5 to 454.5 mV.

A missing, non-numeric, unrepeatable or implausible reading (outside 300 to 600 mV), a code out of
range or a fit that leaves the range ends the procedure with an error that names the point, and no
code is returned. Codes are never clamped.

Tester command
~~~~~~~~~~~~~~

``python3 -m vreftrim --serve`` runs the procedure over a line protocol. It writes
``measure TEMP_C VDD SLOPE MAG`` for each reading and reads one number in mV a line in return. A
trimmed part ends with its figures (``figure NAME VALUE``) and ``program SLOPE MAG``.
``python3 -m vreftrim --replay FILE`` runs it from a CSV file of readings with the columns
``temp_c,vdd,slope,mag,vref_mv``, the format that the trim bench writes for each sample
(``readings.csv`` in its run folder). ``python3 -m vreftrim --help`` describes both.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - trimmed, the program line was written
   * - 1
     - the procedure cannot trim the part
   * - 2
     - wrong input: usage, file, columns or a reading
   * - 3
     - with ``--replay``, the file lacks the reading named on the measure line

Trim results
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench
     - Netlist
   * - VREF at MAG 0
     - SLOPE 8
     - 358.6
     - 382.6
     - 415.1
     - mV
     -
     - whole, 3 runs
     - extracted core
   * - VREF at MAG 31
     - SLOPE 8
     - 505
     - 538.9
     - 584.8
     - mV
     -
     - whole, 3 runs
     - extracted core
   * - Margin of the MAG range around 450 mV
     - SLOPE 8
     - 34.85
     - 67.38
     - 67.38
     - mV
     - at least 4.5
     - whole, 3 runs
     - extracted core
   * - 27 C VREF change per SLOPE code
     - 1.2 V, at 450 mV
     - 5.205
     - 5.926
     - 6.856
     - mV
     -
     - trim, 120 runs
     - extracted core
   * - 27 to 85 C chord change per SLOPE code
     - 1.2 V, at 450 mV
     - 1.459
     - 1.727
     - 2.088
     - mV
     -
     - trim, 120 runs
     - extracted core
   * - Chord target
     - 27 to 85 C, 1.2 V
     - 0.636
     - 2.396
     - 2.399
     - mV
     -
     - trim, 120 runs
     - extracted core
   * - SLOPE code after trim
     -
     - 6
     - 8
     - 10
     -
     -
     - trim, 120 runs
     - extracted core
   * - MAG code after trim
     -
     - 2
     - 13
     - 26
     -
     -
     - trim, 120 runs
     - extracted core

Verilog-A model
---------------

vref_model (model/vref_model.va) is a Verilog-A model with the ports of vref_top, compiled with
OpenVAF by ``make``. It computes the CTAT current from VGS of M1 across R1, the PTAT current from the
dVGS of the 1:8 pair across R2 below the selected slope tap, and their sum mirrored into R3 below the
selected magnitude tap, each with cubic temperature fits, together with the input offsets of both
amplifiers, the supply gain, the supply current against VDD, the output resistance with the filter
capacitance and the release of the start-up injector. The trim pins are read against VDD/2 through a
steep tanh, since ngspice runs OpenVAF models in continuous time only.

The ``model`` bench fits every parameter at the corner of its run from block runs: the rppd units
of the strings, vref_core with both loops closed by ideal controlled sources, the two amplifiers at
the core's levels, the start-up cell and vref_cap. It then compares the model with the whole circuit
(vref_core extracted) from -40 to 85 C at SLOPE 8, MAG 16, on the trim bench's fixture. No parameter
comes from the whole circuit's VREF.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Max
     - Unit
     - Limit
     - Bench
     - Netlist
   * - Model against transistors
     - -40 to 85 C, mid codes
     - 0.2205
     - mV
     - at most 2
     - model, 3 runs
     - model against extracted core

The MAG bus wired in reverse bit order in vref_top, a planted fault, moves the whole circuit by about
70 mV at MAG 16 while the block runs see nothing, and the agreement row catches it.

Area
----

vref_core is drawn by layout/vref_core.py from the kit's PCells, with the 1:8 pair as a 3 by 3
common centroid ringed by dummies, the mirror and the cascodes in interdigitated rows, and the
resistor strips interleaved beside their switch trees. The amplifiers, the start-up injector and the
filter stay schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
     - Run
   * - vref_core
     - 36,145
     - 0 errors
     - match, 575 devices and 20 ports
     - ``signoff run signoff/vref_core.toml`` in the ``.ci/run`` of commit 3e15e79, SIGNOFF PASS (input
       digest a596a808)

.. figure:: vref_core_layout.png

   vref_core as drawn by layout/vref_core.py, plotted by layout/plot.py (``make plot``).
