Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that showed them.

Temperature sweep closed by a behavioural loop
----------------------------------------------

The first core temperature sweep closed loop 1 with a tanh B-source between the slope tap and the
mirror gate. The run returned nan after five minutes of CPU. The cause is the high-gain loop around
a resistor string with hundreds of nodes, which Newton iteration cannot solve from a cold start.
The ``core_tc`` bench now holds the mirror gate with a source, sweeps it once per temperature, finds
the lock point where the tap equals node A, and re-solves the operating point there.

Unit resistors made every operating point slow
----------------------------------------------

With every string built from 629 unit rppd devices of 3.6 um, one whole-circuit operating point
took 3,900 iterations and 6 to 14 s at tt. The long parts of R1a, R1b, R2 and R3 are now strips of
five units' length, with single units and 8.4 um steps kept only where a tap sits, which leaves 180
resistors. The same operating point then takes 600 iterations and about 1.3 s with source stepping.

No DC operating point at -40 C
------------------------------

At -40 C (tt at 1.0 V and ss_cold) Newton, gmin stepping and source stepping all fail. ngspice then
falls back to a 10 us transient, which returns a state in which the output filter is still
charging behind the sense tree. At ss_cold that left VREF 21 mV below its tap, with the node
currents out of balance by 0.5 uA, while the run reported success. The sense switches were
0.3 um by 0.3 um transmission gates, whose resistance near mid-rail at ss_cold holds the filter for
hundreds of microseconds. The sense switches became 1 um by 0.13 um (later changed again, see Output filter charged through
the sense tree), and every bench runs with a 300 us transient operating point (``optran 1 0 1 1u 300u 0``, Newton first, then source stepping,
then the transient), after which VREF lies within 1 mV of its tap at ss_cold.

Transient operating point stalling
----------------------------------

The 300 us transient operating point then stalled now and then with "timestep too small": with a
1 us first step at ss_cold, 1.0 V in the ``loops`` bench and at 1.2 V in the ``psrr`` bench, and
with a 100 ns step at tt, -40 C in the ``startup`` bench, and a run with any stalled operating point
is void. Operating-point-only copies of every run of the ``startup``, ``loops`` and ``psrr`` benches
(96 operating points over the code sets) were tried with several settings. Every setting tried
without a supply ramp, and with a ramp every first step tried but 300 ns, left at least one
operating point unsolved; a 20 us supply
ramp at the start of the transient with a 300 ns first step (``optran 1 0 1 300n 300u 20u``) solved
all 96, and is the setting of the configuration.

Force tree drop and cascode headroom at ss_cold
-----------------------------------------------

At ss_cold and 0.99 V on the pin the five 2 um complementary force switches dropped 141 mV at the
nominal code, because both halves are near threshold with the tap at 0.49 V. The force node sat at
0.63 V with E at 0.69 V, so MPC3 had 60 mV and was out of saturation. Doubling the force
switches to 4 um and 8 um gave 113 mV. The cascode bias diode MPB was widened from 0.5 um to
1 um, so that F and E sit 0.22 V below the pin at ss_cold and MPC3 keeps 0.17 V (power-up
transient at ss_cold, -40 C, 1.0 V, nominal codes). Widening the mirror from 2 um to 4 um as well
gave the same headroom, but the ``loops`` bench at tt then showed the core loop at -180 degrees
below 1 Hz with 105 dB of gain, although the circuit settles in every transient. The turn-over
appears at 3 um and not at 2 um, with or without the start-up cell and whatever the bias leg and
MPB. The mirror stayed at 2 um then; the cause was the loops bench's own second loop through the
supply (Core loop read at -180 degrees at ss_cold), and the mirror was later widened (Mirror in the
linear region at 1.0 V).

The force switches later became 0.3 um NMOS and 8 um PMOS halves with their wells on X (see Supply
rejection at ff_hot). DC operating points at ss_cold, -40 C, 1.0 V then give a drop of 65.6 mV at
the nominal codes and 108.8 mV at slope 15, magnitude 0, with 152 to 227 mV across MPC3 (table in
the design review). The drop still exceeds the 60 mV of the plan at the low magnitude codes.
Core loop read at -180 degrees at ss_cold
-----------------------------------------

At ss_cold the ``loops`` bench read the core return ratio at -180 degrees at 1 mHz for some code
sets, while transients from the same operating points held still. The break at the ota_p output
does not cut a second loop that closes through the supply. The output stage of ota_p draws a
current that depends on its output, and the rectifier's 500 Ohm turns that current into a step on
the pin, which the sources of MP1 to MP4 see. That loop has a DC gain near 1.35 at ss_cold, so the
reading at the break was the product of both loops and could turn over on small changes of the
operating point. The turn-over seen at tt when the mirror was 3 um or wider (Force tree drop and
cascode headroom at ss_cold) is the same path, since a wider mirror has more gm from its sources.

The ``loops`` bench now finds each operating point on the rectifier and holds the pin for small
signals alone. Holding it in the circuit (1 mOhm to a source) stalled the transient operating point
with "timestep too small", since with the 1 nF at the pin it leaves a time constant of 1 ps. The
bench therefore takes the port matrix of one S-parameter analysis a code set, with ports at both
loop breaks and at the pin, and solves Tian's two injections of each loop with the pin port shorted.
The same matrix from one operating point replaced five ac runs, each of which had solved its own
transient operating point at -40 C, and gives the same margins within 0.001 degrees (``loops`` at tt, 1.2 V and ss_cold, 1.0 V with
both methods, 2026-12-25). The closed
loops on the rectifier are shown by the ``steps`` bench, which steps a small current into each
amplifier output.

A low core-loop reading at 1.3 V (45 dB, with 97 dB by voltage injection at the same point) came
from operating points in which the start-up injector had not released (see Injector held on at the
operating point). The comparator of vref_start then sits at its balance point, so its sense of PG
through MPR and MPH drives the injector MINJ back into PG with high gain, a local loop at the
amplifier output that Tian's method counts and voltage injection does not. With the widened mirror
and the old injector, the ss_cold, 1.0 V operating point at the nominal codes had MINJ sinking
517 nA from PG and the bench read 58 dB; once the injector released there, the same bench read
100 to 103 dB at ss_cold.

Mirror in the linear region at 1.0 V
------------------------------------

The supply rejection on mismatch samples fell to 48 dB at tt. MP1 to MP3 were 2 um by 8 um at
1.1 uA, in strong inversion with a VDSsat of 0.28 V at tt, and ran with 0.25 V across them at 1.0 V,
so that gm/gds was near 7 and any mismatch of the drain voltages set by MPC1, MPC2 and loop 2 moved
the mirror ratios with the supply. The mirror is now 8 um by 8 um (MP4 4 um by 8 um). At ss_cold,
1.0 V and the nominal codes MP1 to MP3 then carry 1.0 uA with 202 mV across them against a VDSsat
of 144 mV, and gm/gds is 98 (operating point of the ``psrr`` bench's circuit).

The mirror's gate load at PG grew four times, and the core loop's margin at ss_cold, 1.2 V fell to
30 degrees at 1.45 MHz with the old compensation. The ota_p Miller capacitor went from 1.5 to
3 pF and its nulling resistor from 83 to 42 kOhm, which gave 70 degrees at 0.81 MHz in the same run.

Injector held on at the operating point
---------------------------------------

After the mirror and the diodes changed, the DC operating point at ss_cold, 1.0 V and the nominal
codes still had the injector on (s at 0.85 V, 517 nA into PG), with the supply rejection at 52 to
57 dB at ss_cold. Denser diodes leave M1 a smaller part of the branch current (0.16 uA of 1.0 uA),
and the comparator of vref_start compared half a copy of M1 (78 nA) against the replica (63 nA
while injecting) and the keeper (25 nA). Both states of the hysteresis then solved at the
operating point. MSA is now a full copy of M1 and the replica legs MPR and MPH are 0.3 um by 26 um
(14 nA each), so that at ss_cold, 1.2 V and SLOPE 0, where M1 carries least (120 nA), MSA sinks
twice what the injecting replica and the keeper source, and the injecting state has no solution at
the operating point. The start-up transients at ss_cold then release at all five code sets and
both temperatures and settle in 38 to 60 us.


Gate leakage of the force switches set the supply rejection
-----------------------------------------------------------

With 4 um NMOS halves in the force switches, the ``psrr`` bench at tt gave 52.6 dB at 1.3 V with
both codes at 0, against 55 dB, and the rejection fell from 65 dB to 56 dB as the supply rose from
1.0 to 1.3 V at the nominal codes. The mirror currents moved by 0.1% per volt, far too little to
explain this. The cause is gate tunnelling of the switches whose gates sit at VDD. An ON NMOS of
4 um by 0.13 um with 0.94 V across its oxide draws about 30 pA, twice as much as at 1.2 V, and the
31 ON devices of the force tree put that current into the R3 string beside the mirror current.
Because the PMOS half carries the current at ss_cold, the NMOS halves were narrowed to 1 um, which
left the ss_cold drop at 113 mV and raised the worst DC rejection at tt to 62.9 dB.

Typical part trimmed away from the nominal slope code
-----------------------------------------------------

With R2 taken from the core temperature sweep alone (R1/R2 = 1.55 at code 8), the trim bench at tt
chose slope code 5 and magnitude code 15. The sweep reads the slopes at the two ends of the range
and ignores the curvature, while the procedure aims the 27 to 85 C chord at its target. R2 below
tap 0 was lengthened by two units, so that R1/R2 is 1.52 at code 8, and the part of R3 below tap 0
was set again so that the untrimmed output at tt stays near 450 mV.

Start-up keeper stronger than its sense device
----------------------------------------------

A first injector with a 0.3 um by 20 um keeper never released at tt. The keeper sourced about
0.3 uA into the release node, as much as the copy of M1 could sink, so the node stayed at 0.66 V and
the injector kept pulling on the mirror gates, moving Vref by 5 mV. The keeper was made 0.15 um by
40 um as a stop-gap, and the injector was then redesigned with a replica comparison.
Diode drain voltage at ff_hot
-----------------------------

At ff_hot, 85 C, the gate-source voltage of the M2 diodes fell to about 73 mV, which is also their
drain voltage. That is under four thermal voltages, so their current dropped below the saturated
value and Vref fell about 5 mV between 50 and 85 C (3-point box of 147 ppm/C from the ``core_tc``
bench at ff_hot, and 156 ppm/C after trim on one ff_hot sample).

Denser diodes raise VGS, but they also take M1 towards moderate inversion, where the slope of VGS1
at its own PTAT current shrinks. ``core_tc`` runs with the same branch current gave a VGS1 slope
of -0.47 mV/K at 4 um by 6 um, -0.27 at twice the density and -0.14 at 2 um by 8 um, where M2 keeps
130 mV at ff, 85 C. At that last density the best R1/R2 was 0.31 at tt and 0.23 at ff_hot, a spread
of 30% that the slope trim of +-8% cannot cover, and the CTAT current would be ten times the PTAT
current. The diodes are now 2 um by 11 um, twice as dense as before at the same branch current,
with R1, R2 and R3 set again from the ``core_tc`` sweep: M2 keeps 100 mV (3.2 thermal voltages) at
ff, 85 C, which cuts the lost current from about 9% to 4%, and the untrimmed 3-point box at ff_hot
fell to 63 ppm/C.

Core temperature sweep locked on a second crossing
--------------------------------------------------

With the widened mirror the ``core_tc`` sweep of the mirror gate reaches far higher currents, and
at ss_cold, -40 C, the slope tap crossed node A a second time near 18 uA, where the cascodes leave
saturation. The bench took the last crossing and printed 932 mV for Vref at -40 C. It now takes the
last crossing at which the tap rises through node A, which is the operating point, since the
crossing at high current falls.


Output filter charged through the sense tree
--------------------------------------------

At ss_cold, -40 C and 1.0 V the start-up run ended with VREF 1.28% below the released operating
point, and the ``psrr`` bench gave 34.1 dB at the nominal codes. Both came from one cause: the
20 pF filter charges through the sense tree and through R3 below the force tap (about 450 kOhm),
and there the sense switches sit below threshold, the NMOS halves with their gates at VDD and the
PMOS halves with their wells at VDD. The 1 um transmission gates measured about 0.5 to 0.7 MOhm
each, so the filter settled with a time constant of about 70 us: a start-up run continued to
800 us reached the operating point only after 300 us, which puts the true settling near 165 us
against 100 us, beyond the 150 us the bench watches. The 300 us transient operating point then
left VREF 0.6 mV short of its tap, with a charging current through switches whose resistance
follows the supply, which the ``psrr`` bench read as a supply dependence. Widening only the PMOS
halves to 12 and 36 um did not help, and 36 um was slower, since below threshold the PMOS with its
well at VDD carries far less than the NMOS. The switches became 2 um NMOS and 2 um PMOS halves
and the filter 10 pF, which brought the start-up at ss_cold, -40 C to 51.6 us (later 15 pF, see Ripple
outside the start-up band at ff_hot). Since the gate
leakage of the ON NMOS halves reaches R3 (the ``psrr`` bench at tt fell from 62.5 to 57.6 dB at
worst with 2 um), the NMOS halves went back to 1 um once the PMOS wells were moved to X (see Supply
rejection at ff_hot), where the PMOS halves carry; the start-up at ss_cold, -40 C is then 59.0 us
(``signoff sim`` of the ``startup`` bench at ss_cold). The cost is the 100 kHz rejection, whose
stretch row the filter no longer meets. An earlier note here said that 5 and
10 pF of filter left the same 3.8 mV offset at 150 us; that reading was wrong, and no run of the
current circuit shows such an offset.

Supply rejection at ff_hot
--------------------------

At ff_hot the ``psrr`` bench gave 44.8 to 51.7 dB at DC over the five code sets and the three
supplies, against 55 dB. At 1.3 V and the nominal codes the core branch current fell by 0.4% per
volt, while the current in R3 below the force tap rose by 1% per volt although MP3 and MPC3 carried
0.8% per volt less: a current that grows with the supply entered the trees on R3. The device
currents of an operating point at ff_hot, 1.3 V show it as gate tunnelling. An ON 2 um NMOS half of
a sense switch, its gate at VDD and its channel near 0.4 V, draws 53 pA; an OFF 2 um PMOS half,
its gate at VDD, 10 pA through its gate overlaps; an ON PMOS half, 6 pA; the junctions, 0.14 pA.
Half of the NMOS halves of both trees are ON, and each of them feeds its gate current into R3 with a
slope of about a factor of two per 0.3 V. The NMOS halves now carry as little as the corners allow:
0.3 um in the force tree and 1 um in the sense tree, and the PMOS halves of both trees, which carry
at ss_cold, have their wells on X, the top of both trees, which removes most of their body effect
(the wells' own effect on the rejection was not separated). With these switches the ``psrr``
bench gives 56.3 to 86.3 dB at ff_hot and 57.4 to 81.9 dB at ss_cold (``signoff sim`` runs of the
``psrr`` bench at those corners).

Chord targets after the switch change
-------------------------------------

After the switch changes above, the full sign-off run trimmed the ff_hot samples to 107.7 to
165.2 ppm/C against 150 ppm/C, while their best chords lay 0.4 to 2.1 mV below the targets the
procedure aimed at. The targets come from the nominal samples, and the leakage of the switches at
85 C had moved both the untrimmed output and the curvature. The three points were taken again from
trim runs of the nominal samples, which lowered the nominal ff_hot part from 137 to 108 ppm/C.

Ripple outside the start-up band at ff_hot
------------------------------------------

In the full sign-off run after the mirror was widened, the start-up at ff_hot, 85 C, with SLOPE 0
and MAG 0 gave 148.9 us against 100 us, while the other 29 start-up values lay between 20 and
59.7 us. Vref settles there at 315.5 mV, so the 1% band is only 3.2 mV wide, and the 100 kHz ripple
on VREF (8.3 dB of rejection at that code set in the ``psrr`` bench, about 7.3 mV peak-to-peak from
19 mV at the pin) crossed it until the end of the run. The rejection at 100 kHz fell by about 7 dB
when the mirror moved into moderate inversion, since the supply reaches Vref through the VSG of
MP3 with a gain of gm3 R3, which rises with gm/Id. The filter went from 10 to 15 pF. ``signoff sim``
runs of the ``startup`` bench then gave 29.5 to 39.7 us at ff_hot, 85 C, and 49.4 to 80.6 us at
ss_cold, -40 C, where the filter charges through the sense tree, over the five code sets.

Trim bench stalls on the extracted core
---------------------------------------

On the extracted core two ss_cold samples of the full sign-off run ended the trim bench with
"Timestep too small" at the second time point after a resume, once after the 1.2 to 1.3 V supply
step of the check and once after a code step. The stall does not depend on the integration method
or the pin slew, and it was not traced further. The check now starts its supply sweeps from
nodesets of the part settled at 1.2 V, the 85 C transient starts from the state settled at 27 C,
and a step that stalls is run once more as a new transient from a settled state at the new codes;
a second stall still fails the bench. Both samples then trimmed (42.3 and 41.6 ppm/C).

The run of 16 samples on cd5993a (``signoff sim signoff/vref.toml trim --corner ss_cold --samples
16``) still needed that retry 14 times on 11 samples, and a part whose retry stalls as well fails
the row. Five stalls came at the first reading at 27 C, SLOPE 8, MAG 13, 0.61 to 0.66 us after the
code step, one in the 27 C power-up at SLOPE 4, MAG 13, 1.19 us after the start, one at the 27 C
seed of the dc sweeps, and seven at the first step after a resume at 85 C.

Cause. At every stall each node of the solution held NaN (``set ngdebug``). The node that ngspice
names, net_82_36_18 of the R3 string below tap 0, is only the first node of the matrix, because it
opens the extracted netlist. PSP103 and r3_cmc are OSDI modules, which ngspice evaluates at the last
Newton iterate, and a rejected step keeps that iterate. Once it holds NaN, every shorter step
evaluates the devices at NaN again, down to 3e-18 s. In replays of samples 5 and 12 the method,
reltol, itl4, gmin and the matrix solver (KLU) did not remove the stall. With linear resistors in
place of the rppd devices a power-up still ended in NaN where the MAG inverters switch, so the
resistor model is not the cause, and every stall was at 27 or 85 C, none at -40 C. Two things sent
the iterate astray.

The 85 C transient started from a deck with a nodeset on each node, the state settled at 27 C, and
so did a retry wherever the other temperature had settled at the new codes. ngspice loads those
nodesets again at every resume as the first Newton iterate of the OSDI models, so each 10 us window
at 85 C began with the part in its 27 C state, at other codes. A probe in PSP103 read the first
evaluation after each resume of sample 5 at the nodeset values to nine digits (a force tree node at
482.6 mV against 452.5 mV settled). A batch replay of that transient stalled at the start of its
window at 194.5 us, and ran on when the halt before it was left out. An ``.ic`` on each node with
``uic`` was loaded again in the same way.

The transients ran with trtol=7 in place of the trtol=1 of the configuration. A code step brings a
trim pin through the threshold of its bit inverter about 0.6 us later, and the edge of that inverter
then reroutes a switch tree. With trtol=7 the steps crossed that edge 0.15 us apart and the step
after it ended in NaN (sample 12, 27 C, SLOPE 12 to 8). With trtol=1 the same window takes 57 points
in its first 1.5 us, down to 3 ns apart at the edge. The power-up takes the MAG pins through their
inverters about 1.2 us after the start, where sample 5 stalled in the same way at trtol=7. Gear at
order 1 (maxord=1) left 12 retries, all at 85 C, and took three times as long.

Fix. Every transient of the trim bench powers up from zero at the codes it is asked for, with no
nodesets, and keeps the trtol of the configuration. The dc sweeps after the trim, which are never
resumed, still start from nodesets of the settled part. A step that stalls is still run once more as
a power-up at the new codes with half the step. The model bench, which reads the whole circuit at a
single code pair, kept trtol=7 at first and then stalled at tt and ss_cold on the core with the trim
gate rail (the ``.ci/run`` of 1cac472), so it keeps the trtol of the configuration as well. The
trim bench on the same 16 samples gave these retries, and no sample failed in any of the runs.

.. list-table::
   :header-rows: 1

   * - Transient at 85 C
     - trtol
     - Retries
   * - from the 27 C state (cd5993a)
     - 7
     - 14, at 27 and 85 C
   * - from the 27 C state
     - 1
     - 8, all at 85 C
   * - power-up
     - 7
     - 7, all at 27 C
   * - power-up (the fix)
     - 1
     - 0

On the ten samples of CI (``--samples 10``) the fix left every code and the worst value of every row
as they were. The trimmed readings moved by at most 0.0001 mV, the coefficients by at most 0.0004
ppm/C and the untrimmed reading by 0.0034 mV, within the 0.01 mV to which a reading settles. The
windows took 14% more time.

Trim procedure refused the parts after the diode change
-------------------------------------------------------

After the diodes were made denser, the trim bench at tt and ff_hot refused the nominal parts: the
chord changed by 1.73 and 1.98 mV a slope code against the design value of 1.215 mV, more than the
30% that the procedure accepts, and the chord targets lay 2 to 5 mV from the best chords. The
design values of the procedure (chord and 27 C change a slope code, the chord points and the
magnitude gain) were taken again from trim runs of the nominal samples, twice, each run with the
points of the run before. The nominal samples then trimmed to 51, 50 and 49 ppm/C at ff_hot, tt and
ss_cold (``signoff sim`` runs of the ``trim`` bench on the schematic).

High-current state at ss_cold, -40 C on three samples
-----------------------------------------------------

``make startup-samples`` released and settled 37 of the 40 samples at ss_cold, -40 C, and all 40 at
85 C, but the DC operating points that the runs of samples 8, 27 and 36 are compared with did not
land on the reference's operating point. That of sample 27 had PG at 48 mV, node A at 683 mV
against 594 mV at the slope tap, 58.8 uA from the pin and VREF at 928 mV. Those of samples 8 and 36
sat at a low current (A at 114 and 130 mV) with the injector still on.

Cause. A DC sweep of PG on sample 27 (ota_p's output cut, PG forced; ngspice runs of that sample's
deck from ``make startup-samples`` at ss_cold, -40 C, 1.0 V, 2026-12-25) shows the tap above node A
from PG = 0.445 V (the operating point, 1.09 uA) down to 0.205 V (A at 0.60 V, about 2.4 uA), and
below it again at lower PG. Node B rises with the current through R1b and the R2 string while node
A is held by M1, so MP2 and MPC2 run out of headroom first at 1.0 V, the B branch carries less than
the A branch, and the sign of the error reverses: a third equilibrium. Its amplifier side is
defined by leakage, because with A above about 0.55 V at 0.97 V the p-input pair of vref_ota_p has
no room for its VSG and its tail. The starved pair still tips the first stage towards a high
output, so the driver holds PG low. A transient started from that state stays there (PG 47.8 mV
after 400 us).

Fix. Two matched sg13_lv NMOS of 0.15 um by 20 um pull both first-stage outputs of vref_ota_p
(d1 and o1) down with about 15 nA from NBIAS. Matched, they add no systematic offset (Vref at tt
448.2 mV against 448.3 mV before, ``signoff sim signoff/vref.toml whole --corner tt``, 2026-12-25). When the pair starves, the mirror carries nothing and the
pull-down on o1 takes the driver's gate down, so PG rises and the current falls back below the
crossing. The transient from the high state of sample 27 now leaves it within 100 us (one pull-down
of 0.15 um by 40 um took 800 us), and the DC operating points of samples 8, 27 and 36 land on the
reference's operating point (Vref 473.3, 496.2 and 478.0 mV, untrimmed, at the nominal codes). The new record is in
Start-up on the mismatch samples.

Core loop margin at the slow, cold crossing with bcs passives
-------------------------------------------------------------

``make crossings`` read 48.4 degrees of core-loop margin at ss, -40 C, 1.0 V with the bcs resistor
and capacitor corners, at SLOPE 15 (52.4 at the nominal codes), against 58.0 at ss_cold with the
wcs passives. The bcs corner shrinks the ota_p Miller capacitor and its rppd nulling resistor
together, so the crossover rose to 1.05 MHz while the nulling zero moved up, and at SLOPE 15 the
lowest tap gives the loop its highest gain. A nulling resistor of 63 kOhm (two strips of 60 um)
alone, which brings the zero below the crossover, gave 50.2 degrees there and raised the ff_hot
margins from 65.1 to 66.6 degrees at worst. With the Miller capacitor at 3.6 pF (49 um by 49 um) as
well, the crossing reads 57.6 degrees at worst, and the start-up at ss_cold settles in 80.7 us
against 80.6 us before (``loops`` at the crossing and ``startup`` at ss_cold, 2026-12-25).

Model bench stopped under its planted fault
-------------------------------------------

With the MAG bus reversed in vref_top, the planted fault of the model, the model bench stopped at tt
instead of printing error_mv ("e is +136.946 mV from f, the ideal loop has let go"), so the fault
check counted the fault as not caught. The core block's ideal loops are closed at the offsets of the
settled whole circuit, which keeps them closed on mismatch samples, but the faulted whole circuit
sits at MAG 1 while the block runs at MAG 16, and its offsets cannot be held there. The bench now
closes the loops again from zero offsets when the first closing fails. Under the fault it then
reads 76.1, 82.1 and 70.9 mV at tt, ss_cold and ff_hot, and 0.095 mV at tt without it (``signoff
sim signoff/vref.toml model`` on a copy with the patch applied and on the product, 2026-12-25).

With the trim gate rail the fault stopped the bench again, in the ``.ci/run`` of dd44b90: the sweep
that takes the first offset to zero failed its first operating point ("Transient op failed,
timestep too small"), and the closing from zero offsets then let loop 1 go (tap 2.9 mV from a).
ngspice starts every dc sweep with an operating point from the deck's nodesets, which still held the
faulted whole circuit's state at MAG 1, while the loops were already closed at MAG 16 by the sweep
of their gain. Leaving the bit inverters' outputs out of those nodesets did not help. The bench now
loads the block again with nodesets from its own closed state before it sweeps the offsets, as it
already did after each offset. Under the fault it then prints 76.1 mV at tt, in 47 s where the
stopped run had taken 5 minutes, and 0.094 mV without it (``signoff sim signoff/vref.toml model
--corner tt`` on a copy with the patch applied and on the product).

Trim switch gates followed the supply
-------------------------------------

With every switch at its narrowest, the gates of the ON switches still sat at VDD, and their
tunnelling current still followed the supply into the R2 and R3 strings. Once psrr_dc_mismatch ran
at every corner, the extracted core gave 54.5 dB on ff_hot sample 2 at 1.3 V (``signoff sim`` of the
``psrr`` bench at ff_hot on two samples). A copy of that deck with the nine bit inverters and the
trim pins on a quiet source gave 73.9 to 84.0 dB over the five code sets, against 54.5 to 77.4 dB.
Quieting only the magnitude bits or only the slope bits gave 45 to 51 dB on the nominal part at
ff_hot, 1.3 V, because the currents of the two trees partly cancel, so every gate had to leave VDD.

Every switch gate is now driven through two inverters on VTRIM, a rail that the core makes from an
eighth of the mirror current (MPT) and a PMOS source follower on X, the top of both trees (MPF).
VTRIM sits one VSG above X, 0.78 V at ff_hot, 1.0 V, SLOPE 0, MAG 31, and the pins reach only the
gates of the first inverters. Copies of the ``psrr`` deck that drove VTRIM on its own read a
VREF change of 0.64 mV per volt of VTRIM at ff_hot, 0.1 mV at tt and 0.03 mV at ss_cold (SLOPE 0,
MAG 31), so VTRIM may follow VDD by a tenth before it costs a decibel at ff_hot. Where MPT runs out
of headroom, at ss_cold, 1.0 V and at SLOPE 15, MAG 31 at ff_hot, 1.0 V, VTRIM clips toward VDD,
which is harmless there. The start-up cell pulls VTRIM to VDD while it injects, so that the trees
conduct before the core starts.

Trim gate rail below VDD at ss_cold
-----------------------------------

With a 1 um by 1 um follower, VTRIM clipped 34 mV below VDD at ss_cold, 1.0 V, and the ON NMOS halves
of the sense tree, in weak inversion there, lost about a factor of three of conductance. The
``psrr`` bench at ss_cold, 1.0 V gave 46.8 dB at SLOPE 15, MAG 0 (``signoff sim`` at ss_cold on the
schematic). Its 300 us transient operating point left VREF 0.35 mV short of the tap, and with the
filter still charging, the small-signal run read VTRIM, which followed the supply by 0.49 with MPT
in its linear region, through the transconductance of the ON switch. With a 4 um long follower
VTRIM stays within about 11 mV of VDD there and the same code set gives 65.1 dB, but the start-up at
ss_cold, -40 C still took 90.8 us at the nominal codes against 80.7 us with the gates on VDD
(``signoff sim`` of the ``startup`` bench on the schematic), since the filter charges through the
sense tree. A copy of that deck with VTRIM tied to VDD gave 80.7 us, so the rail alone made the
difference. The gate current of the sense switches no longer follows VDD where VTRIM does not, so
their NMOS halves went back to 2 um, which changed the DC rejection by less than 0.6 dB at ff_hot
and tt and brought the start-up to 71.9 us.

Bias currents followed the supply on mismatch samples
-----------------------------------------------------

With the switch gates on VTRIM the nominal parts gave 68 dB and more at ff_hot, but the mismatch
samples spread down to 60.0 dB at ff_hot, 1.0 V, MAG 31 and to 52.6 dB at ss_cold, 1.0 V, where one
sample lay between 52.6 and 55.7 dB at every code set (``signoff sim`` runs of the ``psrr`` bench on
the schematic). Small-signal ratios of every node to the pin showed a change of the core current,
with the slope tap still on node A and the same relative change at every R3 tap, so no current
entered the strings. The current followed the supply through the NMOS sinks, whose gds is 0.3 to
0.45 of their current per volt at ff_hot and ss_cold and still 0.18 at 20 um length. MNB2 let vcp
follow VDD by only 0.944, so the mirror's VDS moved by 6% of the supply, and the gds mismatch of
MP1, MP2 and MP3 turned that into a current ratio that followed VDD. On the worst sample at ss_cold
the mirror sat only 36 mV over VDSsat. MP4 and the sink in vref_ota_p moved the amplifiers' bias,
and with it their offsets, in the same way. Replacing either sink by an ideal current source in a
copy of the deck raised the worst sample by 6 to 12 dB.

Cascodes were tried first. MP4 cascoded on vcp gave the core a second zero-current state, in which
a high vcp held the cascode off and NBIAS at zero, and the start-up run at ss_cold, -40 C never
released its injector. An NMOS cascode on MNB2 with its gate on X latched at X = 0.92 V at ss_cold.
Self-cascodes on MP4 (a 16 um by 0.5 um device on PG) and on both sinks (8 um by 1 um devices on
NBIAS) made vcp follow VDD by 0.99 and gave 67.0 to 78.3 dB on the ten samples at ff_hot, but with
them the ``psrr`` bench at ss_cold, 1.0 V found three of the ten samples in a state with the
injector on and the core at a third of its current (6 to 9 dB), and a 1 ms supply ramp at ss_cold
reached that state on samples the 10 us ramp of the start-up bench does not. They were taken out
again. The mirror instead takes more VDS from a longer MPB: 11 um, which leaves it 69 mV over
VDSsat at ss_cold, 1.0 V and 92 mV at ff_hot at the nominal codes, against 55 and 70 mV with 10 um.
At 13 um the worst sample at ss_cold rose from 61.3 to 65.5 dB in copies of the deck, but loop 2 lost
its headroom at SLOPE 15, MAG 31 at the crossing of ss with 85 C and 1.0 V, which then gave 57.4 dB
(``signoff sim`` of the ``psrr`` bench at the ss_hot crossing); 11 um gives 71.5 dB there and 63.2 dB
on that sample at ss_cold. The thinnest case is ff_hot, 1.0 V, sample 10, whose offsets follow the
amplifiers' bias through MP4: 60.6 to 60.9 dB in copies of the deck for MPB from 10 to 13 um. The
results of the whole bench are in the README.

A further try lengthened the bias diode of vref_ota_p, MNB, from 1 um by 4 um to 2 um by 8 um, for
half its gds at the same current density. At ss_cold, 1.0 V the nominal part fell from 71.5 to
67.6 dB and sample 10 from 59.62 to 59.42 dB (``signoff sim signoff/vref.toml psrr --corner ss_cold
--samples 10 --at vdd=1.0``), so it was taken out.

MPB at 12 um, between the 11 um that left sample 10 at 59.6 dB and the 13 um that crushed loop 2 at
the ss_hot crossing, lifted every sample over 60 dB: 62.5, 60.9 and 61.0 dB at worst at tt,
ss_cold and ff_hot, and 66.2 dB at worst at the four crossings, and its ``.ci/run`` (6378002)
passed every row. But a 1 ms supply ramp at ss_cold, 1.0 V (a deck outside CI, ``signoff sim`` on
10 samples) left sample 5 in the high-current state of the note below, VREF at 925 mV and the core
at 2.54 uA after 1.3 ms, where the same ramp with MPB at 11 um settles it at 468 mV and 1.04 uA, as
it does the other nine samples at 12 um. A start-up state is worse than 0.4 dB under a target, so
MPB went back to 11 um, where the ramp settles all ten samples at 1.04 to 1.10 uA (tb/slow_ramp.spice,
``signoff sim signoff/vref.toml slow_ramp --corner ss_cold --samples 10 --at vdd=1.0``; no row uses
the bench, so CI does not run it). After the cascodes, the self-cascodes, the longer MPB at 12 and 13 um and
the longer MNB, sample 10 at ss_cold, 1.0 V stays 0.4 dB under the design's 60 dB target, 4.6 dB
over the specification's 55 dB; signoff/pending keeps the target as a row of the project.

Two settled operating points in the psrr bench
----------------------------------------------

The psrr bench took 130 to 140 CPU seconds a run at tt and ss_cold, because Newton and source
stepping failed there and each of the five code sets ran the 300 us transient operating point. It
now solves that transient once, at the nominal codes, and runs the code sets by Newton from a
nodeset on every node but the trim nodes (tb/seeded_bench.py), about 18 CPU seconds a run. The
first run keeps source stepping: without it, the transient alone took 7 to 11 minutes a run at
ff_hot on the core with the trim gate rail, where source stepping converges at once. Newton
cannot start from a converged point within one ngspice run on this circuit (its first iteration
returns NaN, and every ac run overwrites the solution), so the nodesets come from a first run. The
Newton solutions are not exactly where the transient operating points of the old bench stopped:
at tt, 1.0 V and the nominal codes VREF is 448.2737 mV against 448.2915 mV, and the core current is
0.01% lower. A 300 us transient from zero settles on the Newton solution, while the old point did
not move over 2 s of transient at tt, and Newton started from the old point returns the new one.
The DC rejection at 1 mHz reads up to 3.1 dB apart between the two points (ss_cold, 1.0 V, one
sample), the rejection at 100 kHz and the core current within 0.01 dB and 0.013%. What holds the
old point was not found; the start-up cell's node s moves most between the two. The bench reports
the Newton solution, the circuit's DC solution.

A later change of the first run: it is now a 100 us transient from zero with the fixture's 10 us
supply ramp, at the configured tolerances and without KLU, whose last point gives the nodesets
(tb/seeded_bench.py). Its cost is the power-up itself: at ss_cold, 1.0 V, sample 1 the transient
took 2,570 iterations whether it stopped at 40, 60 or 100 us, and 20 s against 38 s for the 150 us
transient operating point with KLU that it replaced. The same transient with KLU took 7,290
iterations, and a looser reltol (1e-3) or trtol (7) made the transient operating point four times
slower. Newton then reached the same point from either seed: the five code sets read within 0.03 dB,
except the nominal codes of that sample, whose rejection is near a null (86.7 to 108.4 dB as the
seed moved). Runs at ss_cold, 1.0 V and ff_hot, 1.2 V on ten samples each repeated the worst values
of the old bench to 0.001 dB (59.6185 and 62.336 dB), and at ff_hot, 1.2 V, sample 7, where the old
first run had crawled for 23 minutes in the ``.ci/run`` of b3753f4, the new one took under a minute.

KLU was also tried for the second run, which took the operating points four times faster, but its
ac solution read the DC rejection of SLOPE 15, MAG 31 at ss_cold, 1.0 V, sample 1 at 77.6 dB, where
the default solver reads 76.6 dB. A central difference of two operating points 10 mV either side of
1.0 V gives 76.2 dB with either solver, so the default solver's ac run, 0.3 dB over it, is kept for
the second run. The two one-sided differences give 75.0 and 77.6 dB: the rejection there changes
quickly with the supply.

Trim readings held at the seed's codes
--------------------------------------

The trim bench took a reading by settling its transient: a code step, then 10 us windows until two
agreed within 0.01 mV. At ss_cold a part took about 95 s, 24 s of it in the power-up and 35 s in the
first window after each of the eight code steps, where trtol=1 steps through the bit inverters'
edges. Only the first reading now settles in the transient. Every later one is an operating point of
a copy of the deck with nodesets from that settled state, by Newton at the new codes and supply, and
a dc sweep of temp carries it to 85 C (tb/spice_tester.py). The first copy held a nodeset on every
node, the trim pins and the bit inverters' outputs as well, and Newton, held at the seed's codes,
failed at every other code pair: each reading fell back to a 300 us transient operating point of 40
to 55 s. With those nodes left out each reading converges in about 20 iterations. The copy solves
with KLU, whose iterations loaded in 21 ms against 85 ms with the default solver, to the same VREF
within 1 nV. On ss_cold samples 1 and 2 (``signoff sim signoff/vref.toml trim --corner ss_cold``
before and after) the codes were the same, the trimmed readings within 0.0001 mV, the coefficients
within 0.0003 ppm/C and the untrimmed reading and per-code steps within 0.0005 mV, and a part took
about 39 s alone. A reading that Newton cannot reach, or whose core current or loops the check
refuses, is settled in the transient as before, and the bench lists it.


High-current state after a slow supply ramp at ss_cold
------------------------------------------------------

After a 1 ms or a 100 us ramp of the source to 1.05 V at ss_cold, mismatch sample 23 stayed with
VREF at 966.1 mV against its operating point of 450.0 mV at SLOPE 10, MAG 3, and at 973.9 mV
against 498.4 mV at the nominal codes, VREF unloaded and no ripple (tb/ramp_bench.py run by hand
with the sign-off header of sample 23 on the extracted core before the repair). In that state 46 uA
flowed from the source, PG sat at 0.22 V, node A at 0.633 V and TAP at 0.622 V, and the injector
had released. The nominal sample went into the same state on the way up, near 0.75 V on the pin,
and left it once the pin passed 0.95 V (a deck of the same fixture with a 1.03 V source, run by hand
on the core before the repair, 2026-12-27). The 10 us ramp of the startup bench goes past that window
before the core starts.

Cause. The slope sense tree was built of NMOS switches alone, their gates on VTRIM. Such a tree
passes a tap only up to VTRIM less the threshold of its switches, about 0.62 V with the pin at
1.025 V at ss_cold. In the state, node B sat at 0.925 V and the selected tap of the R2 string at
0.870 V, 0.24 V over node A, so the core itself asked for less current, while TAP, the output of
the tree, was clipped under A and loop 1 held PG at the bottom of the ota_p output. With loop 1
cut and PG held (a dc sweep deck run by hand, nominal sample, ss_cold, pin at 1.025 V, extracted
core before the repair) the string's tap stood
170 to 300 mV over A from the operating point down to PG = 0 V, while TAP stayed at 0.635 V and
fell under A below PG = 0.22 V. The note High-current state at ss_cold, -40 C on three samples read
TAP for the tap and put the reversal down to the headroom of MP2 and MPC2. Node B does reach the
top of its headroom, but the taps of the string stay over A all the way.

Fix. Every slope switch is a transmission gate: a 0.3 um by 0.13 um PMOS half beside the 0.5 um
NMOS, its gate on the complementary bit and its well on VTRIM. At the operating point the taps sit
under 0.35 V and the NMOS halves carry, as before; above VTRIM less a threshold the PMOS halves
pass the tap. The core was drawn again by its script, with the same area and no DRC or LVS error.
With the loop cut, TAP now stands 98.9 to 109.4 mV over A at ss_cold (1.0 and 1.3 V, SLOPE 8 and
15, the ``.ci/run`` of 3e15e79) and 73.6 to 80.4 mV at tt (the pg_sweep deck run by hand at tt,
2026-12-27), where before it fell 110.7 mV under A at 1.0 V and 44.2 mV at 1.3 V at ss_cold
(``signoff sim`` of pg_sweep on 05d5547); the ``tap_over_a`` row holds it at ss_cold. The mismatch of each device is drawn in netlist order,
and the core now has 30 more devices, so sample 23 of the repaired core is another draw; it settles
within 0.007% of its operating point after both ramps at both code sets (tb/ramp_bench.py by hand
with its header), and every sample does in the record Slow supply ramps on the mismatch samples.

The slow_ramp bench runs a transient of 3.3 to 4.2 ms a ramp, and at ss_cold a transient often
stopped with "timestep too small" 44 us into a 100 us ramp, near 0.45 V on the pin, at the same
time point whatever the largest step (10, 4 and 2 us), the iteration limit, gmin or reltol. A copy
with the four series devices of the keeper in vref_start replaced by one device of the same length
ran through, so the nan comes from the inner nodes of that stack, which float while the pin is
under the PMOS threshold. The fixture now ramps the source in 20 equal pieces, whose corners keep
the step short there, and tb/ramp_bench.py runs a ramp that still stops once more at a smaller
largest step, in a run of its own. The keeper itself was left as it is. In ``make slow-ramp-samples``
25 of the 328 ramp transients stopped at the first largest step and ran through at a smaller one,
and in the ``.ci/run`` of 3e15e79 none did. The pg_sweep bench stops in the same way at ff_hot near
the onset of the core current, at a largest step of 10 and 2 us and with PG swept either way, so its
row runs at ss_cold only.
