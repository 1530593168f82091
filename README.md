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

| Row | Limit | Unit | tt | ss_cold | ff_hot | Verdict of the run |
|---|---|---|---|---|---|---|
| vref_typical | ≥ 441, ≤ 459 | mV | 448.1 | - | - | met |
| trim_reach | ≥ 4.5 | mV | 67.37 | 34.82 | 54.97 | met |
| vref_trimmed | ≥ 445.5, ≤ 454.5 | mV | 447.5 to 452.4 | 447.3 to 452.7 | 447.8 to 452.3 | met |
| tc_trimmed | ≤ 150 | ppm/C | 35.79 to 72.85 | 39.5 to 60.44 | 23.97 to 53.06 | met |
| tc_trimmed_stretch ¹ | ≤ 80 | ppm/C | 35.79 to 72.85 | 39.5 to 60.44 | 23.97 to 53.06 | met (stretch) |
| psrr_dc | ≥ 55 | dB | 72.29 to 98.35 | 65.63 to 90.28 | 56.39 to 80.61 | met |
| psrr_dc_mismatch | ≥ 55 | dB | 63.07 to 110 | - | - | met |
| psrr_100k_stretch ¹ | ≥ 20 | dB | 11.72 to 13.16 | 13.86 to 20.81 | 9.866 to 11.35 | missed (stretch) |
| supply_current | ≤ 20 | uA | 11.51 | - | - | met |
| pm_core_loop | ≥ 50 | deg | 71.62 to 81.58 | 63.46 to 74.93 | 73.85 to 85.95 | met |
| pm_cascode_loop | ≥ 50 | deg | 76.21 to 78.4 | 82.68 to 85.37 | 71.25 to 73.74 | met |
| startup | ≤ 100 | us | 39.26 to 50.73 | 49.23 to 80.71 | 29.68 to 40.21 | met |
| model_agreement | ≤ 2 | mV | 0.0946 | 0.02835 | 0.2227 | met |
| start_released | ≥ 1 |  | 1 | 1 | 1 | met |
| start_op_released | ≥ 1 |  | 1 | 1 | 1 | met |
| start_op_error | ≤ 1 | % | 0.02923 to 0.07259 | 0.03549 to 0.08039 | 0.02433 to 0.06653 | met |
| core_conducts_whole | ≥ 0.535 | uA | 0.9843 | 1.076 | 0.9154 | met |
| core_conducts_psrr | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8278 to 0.9985 | met |
| core_conducts_loops | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8278 to 0.9985 | met |
| core_conducts_trim | ≥ 0.535 | uA | 0.9499 to 1.011 | 1.041 to 1.103 | 0.875 to 0.9308 | met |
| step_core_ring | ≤ 18 | % | 0 to 0.001 | 0 to 4.312 | 0 to 0.003 | met |
| step_cascode_ring | ≤ 18 | % | 4.701 to 7.236 | 7.174 to 10.04 | 3.807 to 6.287 | met |
| step_core_settle | ≤ 10 | us | 1.07 to 1.53 | 0.81 to 0.99 | 1.31 to 2.13 | met |
| step_cascode_settle | ≤ 10 | us | 0.15 | 0.15 to 0.31 | 0.13 to 0.15 | met |
| core_conducts_steps | ≥ 0.535 | uA | 0.9217 to 1.043 | 1.032 to 1.117 | 0.8279 to 0.9985 | met |
| core_dvgs | ≥ 89.6, ≤ 102.4 | mV | 95.83 | 94.34 | 97.51 | met |

Each range runs over the supplies, temperatures, code sets and, for the trim rows, the 40 mismatch
samples of each corner; psrr_dc_mismatch runs on 10 samples at tt. ¹ A stretch row, printed but
gating nothing. A dash is a corner the row does not name. Every figure comes from the `.ci/run` of
commit f4f4f53 on a clean clone on 2026-12-25 (`signoff run signoff/vref.toml`, SIGNOFF PASS, and
`signoff run signoff/vref_core.toml`, SIGNOFF PASS). model_agreement compares the Verilog-A model
with the transistors; every other row comes from transistor netlists. In every run vref_core was
simulated from its extraction and vref_ota_p, vref_ota_n, vref_start and vref_cap from their
schematics, which is why the sign-off tool words the whole circuit's rows as met on the schematic;
core_dvgs is the row of the core's own configuration, on the extracted core alone.

### CPU time of the benches

| Bench | Runs | CPU minutes | Longest run (min) | Rows |
|---|---|---|---|---|
| psrr | 39 | 66.7 | 2.5 | psrr_dc, psrr_dc_mismatch, psrr_100k_stretch, core_conducts_psrr |
| trim | 120 | 65.3 | 1.1 | vref_trimmed, tc_trimmed, core_conducts_trim |
| steps | 9 | 28.9 | 4.1 | step_core_ring, step_cascode_ring, step_core_settle, step_cascode_settle, core_conducts_steps |
| startup | 6 | 19.5 | 4.3 | startup, start_released, start_op_released, start_op_error |
| loops | 9 | 13.7 | 2.6 | pm_core_loop, pm_cascode_loop, core_conducts_loops |
| whole | 3 | 5.9 | 2.4 | vref_typical, trim_reach, core_conducts_whole |
| model | 3 | 1.5 | 0.5 | model_agreement |
| supply | 1 | 0.6 | 0.6 | supply_current |

The minutes are the wall time of each run of the same `.ci/run`, added up, 202 CPU minutes in all.
The whole `.ci/run` took 28.2 minutes on 8 cores, of which the runs of signoff/vref.toml spanned
26.1 minutes and its two planted faults 1.4 minutes; the core's own configuration (DRC, LVS,
extraction, core_dvgs and its fault) took under a minute. One run of the shunt record (the psrr
bench without the node shunt at ss_cold, 1.3 V) ran beside it on one core. The loops bench takes one
S-parameter analysis a code set, so each code set solves a single transient operating point at
-40 C, where it took five before. The psrr bench (tb/psrr_bench.py) solves a transient operating point
once, at the nominal codes, and then runs tb/psrr.spice with a nodeset on every node of it but the
trim nodes, so that each code set converges by Newton in about a dozen iterations.

## Status

Every row of the specification is built and run at tt, ss_cold and ff_hot, the trim rows on 40
mismatch samples a corner and the DC rejection on 10 samples at tt, with vref_core simulated from
its extraction. Every binding row is met, and both configurations end SIGNOFF PASS in the run named
above. The stretch row on the trimmed coefficient (80 ppm/C) is met. The stretch row on the
rejection at 100 kHz (20 dB) is not, at 9.9 to 20.8 dB: the output pole of R3 with the 15 pF filter
and the loop-1 gain left at 100 kHz fall short of the gm3 R3 path through MP3, and more would take a
larger filter or more loop-1 bandwidth, against a start-up at ss_cold, -40 C that already takes
89.0 us of the 100 us on the worst mismatch sample. That row is the one entry of `signoff/pending`. doc/failures.rst keeps the design failures met
so far with their causes and fixes, and doc/design_review.rst the review cases with the runs that
cover them. doc/datasheet.rst is the reference manual of the macro.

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

Records too long for CI are make targets whose results are written to doc/, each from the final
netlists with the extracted core: `make crossings` (doc/crossings.rst, every row met at the four
crossings), `make startup-samples` (doc/startup_samples.rst, 40 of 40 samples settle at both
temperature ends, within 89.0 us at -40 C), `make shunt` (doc/shunt.rst), `make code-map`
(doc/code_map.rst) and `make trim-population` (doc/trim_population.rst).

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
| `make shunt` | the whole, psrr and trim benches at ss_cold and ff_hot with and without the 100 GOhm node shunt, written to doc/shunt.rst |
| `make code-map` | Vref at 27 C and its temperature coefficient for all 16 by 32 codes at each corner from the model, with the model's error against the transistors at the nominal and corner codes, written to doc/code_map.rst |
| `make trim-population` | the trim procedure on 10,000 model parts a corner, drawn from the spreads of the model's parameters fitted on the 40 mismatch samples, written to doc/trim_population.rst |
| `make models` | build/osdi/vref_model.osdi from model/vref_model.va with OpenVAF |
| `bash .ci/run` | installs what the checks use, then `make check` |

The five records run outside CI. `python3 tb/records.py NAME --from-runs` writes a record's document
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
