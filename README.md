# anodyne-vref

anodyne-vref is a trimmed 450 mV voltage reference hard macro in IHP SG13G2 for RF
energy-harvesting chips, supplied from a rectified rail of 1.0 to 1.3 V. It is a Banba
current-summing reference whose bipolars are replaced by diode-connected sg13_lv NMOS devices near
weak inversion, so the core needs about 0.3 V of headroom. The headroom left over pays for a
regulated-cascode output mirror, which gives the supply rejection. A 4-bit slope trim and a 5-bit
magnitude trim are static pins, and a Python procedure for the production tester sets them. The
core (vref_core) is drawn by a script and simulated from its extraction; the amplifiers, the
start-up injector and the output filter stay schematic.

## Block diagram

```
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
   VTRIM = X + VSG(MPF), fed by MPT from PG: the rail of the bit inverters that drive both trees
```

Vref = R3(MAG) (VGS1/R1 + dVGS/R2(SLOPE)). Loop 1 holds the selected tap of the R2 string at node A,
loop 2 holds E at F so that MP3 sees exactly the bias of MP1. The trim pins reach only a first
inverter each. The switch gates are driven from VTRIM, a rail one VSG above X, so that their gate
tunnelling, which enters the strings, does not follow the supply. The start-up cell pulls VTRIM to
VDD while it injects.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.3 V from the rectifier, with ripple |
| VSS | ground | |
| VREF | output | 450 mV after trim, drives MOS gates only |
| SLOPE[3:0] | input | slope trim, static CMOS level on VDD, code 8 nominal |
| MAG[4:0] | input | magnitude trim, static CMOS level on VDD, code 13 nominal |

## Results

| Row | Limit | Unit | tt | ss_cold | ff_hot | Worst margin | Verdict of the run |
|---|---|---|---|---|---|---|---|
| vref_typical | ≥ 441, ≤ 459 | mV | 448.1 | - | - | 7.12 | met |
| trim_reach | ≥ 4.5 | mV | 67.38 | 34.85 | 55.02 | 30.35 | met |
| vref_trimmed | ≥ 445.5, ≤ 454.5 | mV | 447.4 to 452.5 | 447.2 to 452.5 | 447.5 to 452.3 | 1.739 | met |
| tc_trimmed | ≤ 150 | ppm/C | 39.22 to 69.72 | 37.18 to 59 | 24.49 to 53.72 | 80.28 | met |
| tc_trimmed_stretch ¹ | ≤ 80 | ppm/C | 39.22 to 69.72 | 37.18 to 59 | 24.49 to 53.72 | 10.28 | met (stretch) |
| psrr_dc ² | ≥ 55 | dB | 77.78 to 87.6 | 71.53 to 89.29 | 68.23 to 74.61 | 13.23 | met |
| psrr_dc_mismatch ² | ≥ 55 | dB | 62.54 to 105.1 | 61.15 to 121.9 | 60.88 to 86.81 | 5.876 | met |
| psrr_100k_stretch ¹ | ≥ 20 | dB | 12.38 to 14.81 | 14.45 to 20.21 | 10.45 to 12.47 | -9.548 | missed (stretch) |
| supply_current | ≤ 20 | uA | 11.62 | - | - | 8.38 | met |
| pm_core_loop | ≥ 50 | deg | 68.85 to 80.15 | 60.95 to 73.5 | 71.35 to 84.45 | 10.95 | met |
| pm_cascode_loop | ≥ 50 | deg | 76.16 to 78.39 | 82.61 to 85.34 | 71.2 to 74.5 | 21.2 | met |
| startup | ≤ 100 | us | 40.06 to 68.88 | 49.73 to 79.88 | 31.39 to 49.53 | 20.12 | met |
| model_agreement | ≤ 2 | mV | 0.1038 | 0.0382 | 0.2205 | 1.779 | met |
| start_released | ≥ 1 |  | 1 | 1 | 1 | 0 | met |
| start_op_released | ≥ 1 |  | 1 | 1 | 1 | 0 | met |
| start_op_error | ≤ 1 | % | 0.02884 to 0.07185 | 0.03509 to 0.08431 | 0.02131 to 0.06858 | 0.9157 | met |
| core_conducts_whole | ≥ 0.535 | uA | 0.9844 | 1.076 | 0.9162 | 0.3812 | met |
| core_conducts_psrr | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8287 to 0.9986 | 0.2937 | met |
| core_conducts_loops | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8287 to 0.9986 | 0.2937 | met |
| core_conducts_trim | ≥ 0.535 | uA | 0.9546 to 1.015 | 1.04 to 1.103 | 0.8788 to 0.9376 | 0.3438 | met |
| step_core_ring | ≤ 18 | % | 0 to 0.001 | 0 to 6.353 | 0.001 to 0.004 | 11.65 | met |
| step_cascode_ring | ≤ 18 | % | 4.698 to 7.333 | 7.052 to 10.19 | 3.786 to 6.365 | 7.81 | met |
| step_core_settle | ≤ 10 | us | 1.07 to 1.51 | 0.83 to 0.99 | 1.31 to 2.13 | 7.87 | met |
| step_cascode_settle | ≤ 10 | us | 0.15 | 0.15 to 0.33 | 0.13 to 0.15 | 9.67 | met |
| core_conducts_steps | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8287 to 0.9985 | 0.2937 | met |
| slow_ramp_op_error ⁴ | ≤ 1 | % | - | 0.005345 to 0.005689 | - | 0.9943 | met |
| tap_over_a ⁴ | ≥ 10 | mV | - | 98.88 to 109.4 | - | 88.88 | met |
| core_dvgs ³ | ≥ 89.6, ≤ 102.4 | mV | 94.34 to 97.6 over the three corners | | | 4.74 | met |

Each range runs over the supplies, temperatures, code sets and, for the trim rows, the 40 mismatch
samples of each corner; psrr_dc_mismatch runs on 10 samples at each of tt, ss_cold and ff_hot. The
worst margin is the worst figure's distance from its limit, in the row's unit. ¹ A stretch row,
printed but gating nothing. ² The design's own target for the DC rejection is 60 dB, 5 dB over the
specification's 55 dB, and every sample keeps it in this run (60.9 dB at worst, ff_hot, 1.0 V,
sample 3). The mismatch of each device is drawn in netlist order, so the 30 devices added to the
core give every sample another draw; in the draw before, sample 10 at ss_cold, 1.0 V read 59.6 dB,
and the margin over the target is no larger than the spread between draws. ³ From `signoff run
signoff/vref_core.toml` in the same `.ci/run`, over the three corners. ⁴ Rows of the project at
ss_cold only, on the nominal part: slow_ramp_op_error holds VREF 3 ms after a 1 ms and a 100 us
ramp of the source to 1.05 V against the released operating point, and tap_over_a the tap of the R2
string over node A with loop 1 cut and PG held from 0 V up to the operating point, at 1.0 and 1.3 V
(Status, below). A dash is a corner the row does not name.

Every figure comes from the `.ci/run` of commit 3e15e79 on a clean clone on 2026-12-27, which ended
SIGNOFF PASS for both configurations: `signoff/vref.toml` passed every row (25 of 25) and both
planted faults (the MAG bus reversed read 71.1 to 82.1 mV against model_agreement's 2 mV), and
`signoff/vref_core.toml` passed DRC, LVS (575 devices and 20 ports), the extraction, core_dvgs and
its planted fault, with an area of 36,145 um2. model_agreement compares the Verilog-A model with
the transistors; every other row comes from transistor netlists. In every run vref_core was
simulated from its extraction and vref_ota_p, vref_ota_n, vref_start and vref_cap from their
schematics, which is why the sign-off tool words the whole circuit's rows as met on the schematic.
The `.ci/run` of 2ce10d7 on a clean clone, after the parameter helper of the slow-ramp bench moved
into tb/seeded_bench.py and the documents named their runs, ended SIGNOFF PASS for both
configurations with the same figures on every row, in 49.5 minutes and 339.9 CPU minutes.

### CPU time of the benches

| Bench | Runs | Minutes | Longest run (min) | Rows |
|---|---|---|---|---|
| trim | 120 | 112.9 | 1.3 | vref_trimmed, tc_trimmed, core_conducts_trim |
| psrr | 99 | 76.5 | 2.3 | psrr_dc, psrr_dc_mismatch, psrr_100k_stretch, core_conducts_psrr |
| startup | 6 | 53.3 | 12.0 | startup, start_released, start_op_released, start_op_error |
| steps | 9 | 47.8 | 5.8 | step_core_ring, step_cascode_ring, step_core_settle, step_cascode_settle, core_conducts_steps |
| whole | 3 | 14.4 | 5.5 | vref_typical, trim_reach, core_conducts_whole |
| loops | 9 | 9.5 | 1.3 | pm_core_loop, pm_cascode_loop, core_conducts_loops |
| slow_ramp | 1 | 6.5 | 6.5 | slow_ramp_op_error |
| model | 3 | 5.4 | 1.9 | model_agreement |
| pg_sweep | 2 | 3.7 | 2.0 | tap_over_a |
| supply | 1 | 1.6 | 1.6 | supply_current |
| all | 253 | 331.5 | | |

The minutes are the wall time of each run of the `.ci/run` of 3e15e79, from its first file to its
last, added up; every run shared the 8 cores with seven others. The whole `.ci/run` took 49.6
minutes on 8 cores and 340.7 CPU minutes of user time (2.3 of system time), with the planted faults
(4.0 minutes), the core's configuration, the build and the unit tests. That is over the project's
30 minutes on 8 cores and 200 CPU minutes, which `signoff/pending` lists. Every bench took about 1.7
times its minutes in the `.ci/run` of f7fd174 (196.3 CPU minutes), whether or not the slope switches
bear on it, while the netlists with the NMOS-only slope switches and the current ones took the same
time side by side on this machine: the psrr bench at tt, 1.2 V in 41.2 and 42.1 s, and the trim
bench on two samples at tt in 107.6 and 118.0 CPU seconds (`signoff sim` of 05d5547 and of the
current tree, 2026-12-27). The slow_ramp and pg_sweep benches add 10.2 of the 331.5 minutes. On 2
cores this run would take about 170 minutes, over the 120 allowed.

The trim bench settles only its first reading in a transient and takes the others as operating
points from nodesets at that settled state (tb/spice_tester.py). tb/seeded_bench.py runs the psrr,
loops and steps decks twice, a 100 us power-up transient and then every code set by Newton from
nodesets at its last point. The start-up bench solves each of its five operating points as
configured, because its rows judge that operating point, and the steps bench spends its time in the
42 us transients of its code sets at a 20 ns step; a 40 ns step moved the cascode ring by up to 4.4
points. tb/ramp_bench.py runs the slow ramps each in a run of its own and runs one again at a smaller
largest step where the transient stalls (none did in this run).

## Status

Every row of the specification is built and run at tt, ss_cold and ff_hot, the trim rows on 40
mismatch samples a corner and the DC rejection on 10 samples at each of the three corners, with
vref_core simulated from its extraction. The `.ci/run` of 3e15e79 on a clean clone ended SIGNOFF
PASS for both configurations, every row met, both planted faults of the whole reference caught and
the core's DRC, LVS and extraction clean. It took 49.6 minutes on 8 cores and 340.7 CPU minutes,
over the 30 minutes and 200 CPU minutes that the project allows, on a machine on which every bench
ran about 1.7 times as long as in the run before (CPU time of the benches, above); `signoff/pending`
lists it. The stretch row on the trimmed coefficient (80 ppm/C) is met. The stretch row on the
rejection at 100 kHz (20 dB) is not, at 10.5 to 20.2 dB: the output pole of R3 with the 15 pF
filter and the loop-1 gain left at 100 kHz fall short of the gm3 R3 path through MP3;
`signoff/pending` lists it. doc/failures.rst keeps the design failures met so far with their causes
and fixes, and doc/design_review.rst the review cases with the runs that cover them.
doc/datasheet.rst is the reference manual of the macro; its tables and plots come from the
`.ci/run` of 3e15e79 (`make datasheet-plots` on that run's folder).

The slope switches are transmission gates, an NMOS half for the taps at the operating point and a
PMOS half, its well on VTRIM, for taps above VTRIM less a threshold. With NMOS halves alone TAP
clipped there, and after a slow supply ramp at ss_cold a part could hold a second state with the
string's tap over node A but TAP under it (Design failures, High-current state after a slow supply
ramp at ss_cold). Two rows of the project hold the repair at ss_cold on the nominal part:
tap_over_a, which cuts loop 1 and holds PG from the supply to 0 V, and slow_ramp_op_error, which
ramps the source to 1.05 V in 1 ms and in 100 us at two code sets. On the netlists before the
repair (`signoff sim` of each bench on 05d5547, 2026-12-27), tap_over_a read -110.7 and -44.2 mV at
1.0 and 1.3 V, while slow_ramp_op_error passed on the nominal part (0.0057%); the slow-ramp state was on mismatch sample 23, which read 114.7% at SLOPE
10, MAG 3 and 95.4% at the nominal codes (tb/ramp_bench.py run by hand with that sample's header). A
row with samples would run samples 1 to 23 at about 6 minutes each, so `make slow-ramp-samples`
runs the bench on the 40 samples at 1.0 and 1.05 V instead: every sample settles within 0.0076% of
its operating point (doc/slow_ramp_samples.rst). With the PMOS halves the core loop's margin, taken
on the nominal part, moved from 69.65 to 68.85 degrees at tt and from 61.82 to 60.95 degrees at
ss_cold. Sample 23 of the repaired netlists is another draw than the one that failed.

The core is drawn by layout/vref_core.py from the sizes and string makeups in
cells/vref_core_gen.py, so a resize redraws it. Its configuration, signoff/vref_core.toml, holds the
kit's DRC and LVS, the extraction and one row of its own on the core alone (core_dvgs, the dVGS of
the 1:8 pair from the core temperature sweep). layout/rules.py measures three kit rules on the same
layout (LU.a in every n-well, LU.b and the wide-metal spacing), and `make plot` draws
doc/vref_core_layout.png.

The Verilog-A model (model/vref_model.va) takes every parameter from block runs at the corner of
its bench (tb/model_bench.py) and agrees with the whole circuit within 0.23 mV from -40 to 85 C at
SLOPE 8, MAG 16. Three planted faults are `[[fault]]` entries whose patches sign-off applies to a
copy: the inputs of vref_ota_n exchanged in vref_top (caught by vref_typical), the MAG bus wired
into vref_core in reverse bit order (caught by model_agreement, 71 to 82 mV), and two magnitude tap
leaves crossed in the core layout (caught by LVS).

Every bench runs with `rshunt=1e11` (a 100 GOhm shunt on each node) and a 300 us transient
operating point that ramps the supplies over its first 20 us, because no DC operating point
converges at -40 C without them. doc/shunt.rst gives the shunt's effect at ss_cold and ff_hot.

Records too long for CI are make targets whose results are written to doc/: `make crossings`
(doc/crossings.rst), `make startup-samples` (doc/startup_samples.rst), `make slow-ramp-samples`
(doc/slow_ramp_samples.rst), `make shunt` (doc/shunt.rst), `make code-map` (doc/code_map.rst) and
`make trim-population` (doc/trim_population.rst). The slow-ramp record was made on the current
netlists. The crossings and the start-up record were made on 2026-12-26 on the netlists before the
slope switches gained their PMOS halves, and the shunt, code-map and trim-population records hold
the runs of the circuit before the trim gate rail, as their dates say; none of them was run again
on the current netlists.

## Sign-off

The project requires the `signoff` command (read `signoff help`), which judges every row of the
specification from the benches in tb/, and the drawn core's DRC, LVS and extraction. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`, which the run prints, and that the reference is not signed off.
signoff/vref.toml holds the locked rows of the whole reference and the project's own rows;
signoff/vref_core.toml, of kind analog, holds the drawn core.

## Trimming on the tester

The trim procedure (vreftrim/procedure.py) reads VREF at 27 C and 1.2 V, fits SLOPE from a reading at
85 C, then fits MAG, and reads every point twice. `python3 -m vreftrim --replay FILE` trims a part from
a CSV of its readings (columns temp_c, vdd, slope, mag, vref_mv) and prints the codes to program, or
the next measurement the procedure needs. `python3 -m vreftrim --serve` asks for one measurement a
line on standard output and reads one value in mV a line on standard input. A missing, garbled,
repeated-but-different or out-of-range reading, a wrong set of columns and an empty file end the
run with an error that names the reading, and no codes are written for a part that cannot be
trimmed (`python3 -m vreftrim --help` gives the protocol and the exit statuses). The trim bench
writes the readings of each sample in the same format (readings.csv in its run folder), and
tests/test_command.py replays one of them.

## Schematics and logic

vref_ota_p, vref_ota_n and vref_start are irregular cells whose xschem sheets are drawn by hand.
They replaced sheets typed out by scripts, and their netlists were equal to those line for line;
every bench at tt (core_tc, ota_p, ota_n, whole, supply, psrr, startup, steps, loops and trim on the
nominal sample, `signoff sim signoff/vref.toml BENCH --corner tt --samples 0`, run on 2026-12-25 on
both sets of netlists) printed the same figures on both. The starve pull-downs and the later
compensation of vref_ota_p were drawn on its sheet by hand. The resistor strings and switch trees of
vref_core are regular, so cells/vref_core_gen.py types out its sheet, which says so.

The macro has no logic: the trim pins are static levels that drive switch trees directly, and
nothing is clocked. It therefore has no logic bench, no reset test and no OpenROAD flow, and its
configurations judge transistor netlists, the drawn core and the Verilog-A model only.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists from the xschem schematics and the core's GDS from layout/vref_core.py, then the whole circuit at tt, printing Vref |
| `make layouts` | build/gds/vref_core.gds from layout/vref_core.py |
| `make plot` | doc/vref_core_layout.png from the core's GDS |
| `make check` | `signoff run` on each configuration in signoff/, then `make rules` and the unit tests |
| `make rules` | LU.a, LU.b and the wide-metal spacing measured by layout/rules.py on the drawn core (build/gds/vref_core.gds), one line a rule with its count of violations, failing on any violation |
| `make core-tc` | temperature sweep of the core at each corner, printing the diode slopes and R1/R2 |
| `make schematics` | types out vref_core's schematic again from cells/vref_core_gen.py, and the symbols |
| `make datasheet-plots` | the datasheet's plots in doc/ and its table rows, from the sign-off run in build/signoff |
| `make crossings` | every bench once at the crossings of process, supply, temperature and passives in tb/crossings.toml, outside CI, written to doc/crossings.rst |
| `make startup-samples` | the startup bench at ss_cold, 1.0 V, -40 and 85 C on the 40 mismatch samples, written to doc/startup_samples.rst |
| `make slow-ramp-samples` | the slow_ramp bench at ss_cold, 1.0 and 1.05 V on the nominal part and the 40 mismatch samples, written to doc/slow_ramp_samples.rst |
| `make shunt` | the whole, psrr and trim benches at ss_cold and ff_hot with and without the 100 GOhm node shunt, written to doc/shunt.rst |
| `make code-map` | Vref at 27 C and its temperature coefficient for all 16 by 32 codes at each corner from the model, with the model's error against the transistors at the nominal and corner codes, written to doc/code_map.rst |
| `make trim-population` | the trim procedure on 10,000 model parts a corner, drawn from the spreads of the model's parameters fitted on the 40 mismatch samples, written to doc/trim_population.rst |
| `make models` | build/osdi/vref_model.osdi from model/vref_model.va with OpenVAF |
| `bash .ci/run` | installs what the checks use, then `make check` |

The six records run outside CI. `python3 tb/records.py NAME --from-runs` writes a record's document
again from the runs left in build/records. `RECORD_JOBS` (default 2) is the number of runs side by side, one
core each, the longest benches first.

The tools are those of the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk): ngspice with the
kit's OSDI models, xschem, KLayout with its Python module, Magic and Netgen (which `signoff` runs
for LVS and extraction), and Python 3 with pytest, numpy and matplotlib. The trim and model benches
load ngspice's shared library (libngspice) into Python. It is found through the loader's cache, in
the lib folder beside the ngspice program or in the usual library folders, and `NGSPICE_LIBRARY`
gives its path where it lies elsewhere.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols, the generator of vref_core's regular schematic, and vref_top.spice, the hand-written top level |
| layout/ | the layout script of vref_core, its plot and the project's own rule measurements |
| tb/ | benches and fixtures, and the libngspice driver of the trim and model benches (tb/spice_tester.py) |
| vreftrim/ | the production trim procedure and the tester's command (`python3 -m vreftrim`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the records made outside CI and the layout plot |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
