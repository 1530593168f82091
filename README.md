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
```

Vref = R3(MAG) (VGS1/R1 + dVGS/R2(SLOPE)). Loop 1 holds the selected tap of the R2 string at node A,
loop 2 holds E at F so that MP3 sees exactly the bias of MP1.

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
| vref_typical | ≥ 441, ≤ 459 | mV | 448.3 | - | - | met |
| trim_reach | ≥ 4.5 | mV | 67.26 | 34.77 | 55.39 | met |
| vref_trimmed | ≥ 445.5, ≤ 454.5 | mV | 447.8 to 452.3 | 447.3 to 452.6 | 447.8 to 452.4 | met |
| tc_trimmed | ≤ 150 | ppm/C | 36.38 to 72.36 | 39.69 to 61.17 | 24.63 to 51.4 | met |
| tc_trimmed_stretch ¹ | ≤ 80 | ppm/C | 36.38 to 72.36 | 39.69 to 61.17 | 24.63 to 51.4 | met (stretch) |
| psrr_dc | ≥ 55 | dB | 72.56 to 110.9 | 65.81 to 92.77 | 56.04 to 86.35 | met |
| psrr_dc_mismatch | ≥ 55 | dB | 62.22 to 111.6 | - | - | met |
| psrr_100k_stretch ¹ | ≥ 20 | dB | 12.7 to 14.25 | 14.9 to 21.95 | 10.72 to 12.41 | missed (stretch) |
| supply_current | ≤ 20 | uA | 11.51 | - | - | met |
| pm_core_loop | ≥ 50 | deg | 63.06 to 72.59 | 58.02 to 67.43 | 65.11 to 77.92 | met |
| pm_cascode_loop | ≥ 50 | deg | 76.16 to 78.34 | 82.5 to 85.22 | 71.27 to 73.77 | met |
| startup | ≤ 100 | us | 39.08 to 50.67 | 48.99 to 80.61 | 29.51 to 40.14 | met |
| model_agreement | ≤ 2 | mV | - | - | - | not measured, open in `signoff/pending` |
| start_released | ≥ 1 |  | 1 | 1 | 1 | met |
| start_op_released | ≥ 1 |  | 1 | 1 | 1 | met |
| start_op_error | ≤ 1 | % | 0.02331 to 0.05776 | 0.02616 to 0.06315 | 0.01915 to 0.05451 | met |
| core_conducts_whole | ≥ 0.535 | uA | 0.9845 | 1.076 | 0.9159 | met |
| core_conducts_psrr | ≥ 0.535 | uA | 0.9218 to 1.044 | 1.032 to 1.117 | 0.8284 to 0.9989 | met |
| core_conducts_loops | ≥ 0.535 | uA | 0.9218 to 1.044 | 1.032 to 1.117 | 0.8284 to 0.9989 | met |
| core_conducts_trim | ≥ 0.535 | uA | 0.9493 to 1.01 | 1.04 to 1.102 | 0.8711 to 0.9301 | met |
| step_core_ring | ≤ 18 | % | 0 to 0.001 | 0 to 4.989 | 0 to 0.001 | met |
| step_cascode_ring | ≤ 18 | % | 4.926 to 7.451 | 7.217 to 10.01 | 3.937 to 6.602 | met |
| step_core_settle | ≤ 10 | us | 0.51 to 1.27 | 0.39 to 0.49 | 1.21 to 1.75 | met |
| step_cascode_settle | ≤ 10 | us | 0.15 | 0.15 to 0.33 | 0.13 to 0.15 | met |
| core_conducts_steps | ≥ 0.535 | uA | 0.9218 to 1.044 | 1.032 to 1.117 | 0.8284 to 0.9989 | met |
| core_dvgs | ≥ 89.6, ≤ 102.4 | mV | 95.83 | 94.34 | 97.51 | met |

Each range runs over the supplies, temperatures, code sets and, for the trim rows, the 40 mismatch
samples of each corner; psrr_dc_mismatch runs on 10 samples at tt. ¹ A stretch row, printed but
gating nothing. A dash is a corner the row does not name. Every figure comes from the `.ci/run`
of commit 7be7cd3 on a clean clone on 2026-12-25 (`signoff run signoff/vref.toml`, SIGNOFF OPEN
with model_agreement the only open item, and `signoff run signoff/vref_core.toml`, SIGNOFF PASS):
vref_core was simulated from its extraction in every run, and vref_ota_p, vref_ota_n, vref_start
and vref_cap from their schematics, which is why the sign-off tool reports the whole circuit's
rows as met on the schematic. core_dvgs is the row of the core's own configuration. The drawn core
is 34,898 um2 with zero DRC errors and an LVS match, and both planted faults were caught.

### CPU time of the benches

| Bench | Runs | CPU minutes | Longest run (min) | Rows |
|---|---|---|---|---|
| trim | 120 | 84.7 | 1.4 | vref_trimmed, tc_trimmed, core_conducts_trim |
| psrr | 39 | 78.0 | 3.6 | psrr_dc, psrr_dc_mismatch, psrr_100k_stretch, core_conducts_psrr |
| loops | 9 | 72.5 | 16.8 | pm_core_loop, pm_cascode_loop, core_conducts_loops |
| steps | 9 | 38.6 | 6.3 | step_core_ring, step_cascode_ring, step_core_settle, step_cascode_settle, core_conducts_steps |
| startup | 6 | 23.9 | 6.0 | startup, start_released, start_op_released, start_op_error |
| whole | 3 | 7.0 | 2.7 | vref_typical, trim_reach, core_conducts_whole |
| supply | 1 | 0.9 | 0.9 | supply_current |

The minutes are the wall time of each run of the same `.ci/run`, added up; the machine ran the
crossings and shunt records beside it, so they are longer than on an idle machine. The whole
`.ci/run` took 41.6 minutes on 8 cores and 237 CPU minutes, so about 30 minutes at full use of the
8 cores; the run of the loops bench at ss_cold, 1.0 V (five code sets, each with five ac runs whose
operating points need the transient operating point at -40 C) is the longest single run. The
core's own configuration (DRC, LVS, extraction, core_dvgs and its fault) took under 2 minutes, and
the fault of vref_top 1.7 minutes.

## Status

Every row of the specification but the model's is built and run at tt, ss_cold and ff_hot, the
trim rows on 40 mismatch samples a corner and the DC rejection on 10 samples at tt, with vref_core
simulated from its extraction. The Verilog-A model with its bench, its planted fault and
model_agreement, the datasheet, and hand-drawn sheets for vref_ota_p, vref_ota_n and vref_start are
not built yet and stand in `signoff/pending`. doc/failures.rst keeps the design failures met so far
with their causes and fixes, and doc/design_review.rst the review cases with the runs that cover
them.

The core is drawn by layout/vref_core.py from the sizes and string makeups in
cells/vref_core_gen.py, so a resize redraws it. Its configuration, signoff/vref_core.toml, holds the
kit's DRC and LVS, the extraction and one row of its own on the core alone (core_dvgs, the dVGS of
the 1:8 pair from the core temperature sweep). layout/rules.py measures two kit rules on the same
layout (LU.b and the wide-metal spacing), and `make plot` draws doc/vref_core_layout.png.

Two planted faults are `[[fault]]` entries whose patches sign-off applies to a copy: the inputs of
vref_ota_n exchanged in vref_top (caught by vref_typical) and two magnitude tap leaves crossed in
the core layout (caught by LVS).

Every bench runs with `rshunt=1e11` (a 100 GOhm shunt on each node) and a 300 us transient
operating point that ramps the supplies over its first 20 us, because no DC operating point
converges at -40 C without them. doc/shunt.rst gives the shunt's effect at ss_cold and ff_hot.

Records too long for CI are make targets whose results are written to doc/: `make crossings`
(doc/crossings.rst), `make startup-samples` (doc/startup_samples.rst) and `make shunt`
(doc/shunt.rst). The start-up record on the final netlists settles all 40 samples at 85 C and 37 at
-40 C; the DC operating points of the other three lie in a zero-current or a high-current state,
a fault of the circuit that is open in `signoff/pending` (doc/failures.rst, High-current state at
ss_cold, -40 C on three samples).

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
They replaced sheets typed out by scripts, and their netlists are equal to those line for line;
every bench at tt (core_tc, ota_p, ota_n, whole, supply, psrr, startup, steps, loops and trim on the
nominal sample) printed the same figures on both. The resistor strings and switch trees of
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
| `make rules` | LU.b and the wide-metal spacing measured by layout/rules.py on the drawn core (build/gds/vref_core.gds), one line a rule with its count of violations, failing on any violation |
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
for LVS and extraction), and Python 3 with pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols, the generator of vref_core's regular schematic, and vref_top.spice, the hand-written top level |
| layout/ | the layout script of vref_core, its plot and the project's own rule measurements |
| tb/ | benches and fixtures |
| vreftrim/ | the production trim procedure and the tester's command (`python3 -m vreftrim`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the records made outside CI and the layout plot |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
