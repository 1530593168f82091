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
MPB. Its cause is not understood yet, so the mirror stays at 2 um, where the core loop has
78 degrees of margin at tt.

The force switches later became 0.3 um NMOS and 8 um PMOS halves with their wells on X (see Supply
rejection at ff_hot). DC operating points at ss_cold, -40 C, 1.0 V then give a drop of 65.6 mV at
the nominal codes and 108.8 mV at slope 15, magnitude 0, with 152 to 227 mV across MPC3 (table in
the design review). The drop still exceeds the 60 mV of the plan at the low magnitude codes.

Core loop read at -180 degrees at ss_cold
-----------------------------------------

At ss_cold the ``loops`` bench reads the core return ratio at -180 degrees at 1 mHz for some code
sets: the nominal codes at 1.0 and 1.2 V (130 and 105 dB) and slope 15 at both magnitude ends at
every supply (135, 105 and 102 dB at 1.0, 1.2 and 1.3 V). It prints no core margin there, so those
runs give no value. The other code sets at the same corner read 49 to 83 dB at 0 degrees and 70 to
82 degrees of margin (the full sign-off run of the README's table). The nominal codes at 1.2 V read
46 dB at 0 degrees and 85 degrees of margin in an earlier run of the same circuit that differed only
in the settings of the transient operating point; the core current agreed to 1 nA and the cascode
loop to 0.4 degrees between the two runs, so the reading turns over on small differences in the
operating point. A loop gain formed as the difference of the two branch transfers (into node A and into the slope tap) can swing this
widely with code and supply. But a positive DC loop gain of 130 dB would make the operating point
unstable, and 2 s transients from the operating points at ss_cold, -40 C, nominal codes, 1.0 and
1.2 V, hold VREF within 0.1 uV (ngspice runs of the ``psrr`` bench's circuit, continued from its
operating point). On one earlier netlist at 1.2 V the voltage-injection ratio read 105 dB at
-180 degrees where the two-injection return ratio read 46 dB at 0 degrees. The reading is not
understood; the rows ``pm_core_loop``, ``pm_cascode_loop`` and ``core_conducts_loops`` stay open at
ss_cold.

Gate leakage of the force switches set the supply rejection
----------------------------------------------------------

With 4 um NMOS halves in the force switches, the ``psrr`` bench at tt gave 52.6 dB at 1.3 V with
both codes at 0, against 55 dB, and the rejection fell from 65 dB to 56 dB as the supply rose from
1.0 to 1.3 V at the nominal codes. The mirror currents moved by 0.1% per volt, far too little to
explain this. The cause is gate tunnelling of the switches whose gates sit at VDD. An ON NMOS of
4 um by 0.13 um with 0.94 V across its oxide draws about 30 pA, twice as much as at 1.2 V, and the
31 ON devices of the force tree put that current into the R3 string beside the mirror current.
Because the PMOS half carries the current at ss_cold, the NMOS halves were narrowed to 1 um, which
left the ss_cold drop at 113 mV and raised the worst DC rejection at tt to 62.9 dB.

Typical part trimmed away from the nominal slope code
----------------------------------------------------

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

At ff_hot, 85 C, the gate-source voltage of the M2 diodes falls to about 73 mV, which is also their
drain voltage. That is under four thermal voltages, so their current drops below the saturated
value and Vref falls about 5 mV between 50 and 85 C (3-point box of 93 ppm/C from the ``core_tc``
bench at ff_hot). A denser diode raises VGS and is the planned fix, which also moves R1/R2.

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
and the filter 10 pF, which brought the start-up at ss_cold, -40 C to 51.6 us. Since the gate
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
