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
| vref_typical | ≥ 441, ≤ 459 | mV | 449.1 | - | - | met on the schematic |
| trim_reach | ≥ 4.5 | mV | 62.66 | 30.87 | 37.36 | met on the schematic |
| vref_trimmed | ≥ 445.5, ≤ 454.5 | mV | 447.5 to 452.2 | 447.6 to 453 | 447.7 to 452 | met on the schematic |
| tc_trimmed | ≤ 150 | ppm/C | 26.84 to 73.17 | 15.52 to 38.38 | 98.51 to 156.1 | missed on the schematic |
| tc_trimmed_stretch ¹ | ≤ 80 | ppm/C | 26.84 to 73.17 | 15.52 to 38.38 | 98.51 to 156.1 | missed on the schematic (stretch) |
| psrr_dc | ≥ 55 | dB | 67.92 to 108.9 | 57.8 to 81.93 | 56.28 to 86.31 | met on the schematic |
| psrr_100k_stretch ¹ | ≥ 20 | dB | 15.6 to 16.38 | 17.37 to 24.35 | 13.29 to 14.27 | missed on the schematic (stretch) |
| supply_current | ≤ 20 | uA | 13.13 | - | - | met on the schematic |
| pm_core_loop | ≥ 50 | deg | 77.86 to 79.33 ² | 70.52 to 81.77 ² | 82.21 to 86.14 ² | not measured |
| pm_cascode_loop | ≥ 50 | deg | 77.9 to 80.18 ² | 84.76 to 87.6 ² | 72.76 to 74.66 ² | not measured |
| startup | ≤ 100 | us | 30.13 to 31.64 | 38.96 to 58.93 | 22.6 to 27.42 | met on the schematic |
| model_agreement | ≤ 2 | mV | - | - | - | not measured |
| start_released | ≥ 1 |  | 1 | 1 | 1 | met on the schematic |
| start_op_error | ≤ 1 | % | 0.003072 to 0.006676 | 0.005946 to 0.006615 | 0.001713 to 0.006278 | met on the schematic |
| core_conducts_whole | ≥ 0.535 | uA | 1.063 | 1.156 | 0.9629 to 0.9629 | met on the schematic |
| core_conducts_psrr | ≥ 0.535 | uA | 1.024 to 1.099 | 1.129 to 1.182 | 0.9065 to 1.016 | met on the schematic |
| core_conducts_loops | ≥ 0.535 | uA | 1.024 to 1.099 ² | 1.129 to 1.182 ² | 0.9065 to 1.016 ² | not measured |
| core_conducts_trim | ≥ 0.535 | uA | 1.033 to 1.092 | 1.122 to 1.177 | 0.976 to 1.023 | met on the schematic |

Each range runs over the supplies, temperatures, code sets and, for the trim rows, the 40 mismatch
samples of its corner. ¹ A stretch row, printed but gating nothing. ² The row has no value in the run
because some of its runs were void (the loops runs at ss_cold; see `signoff/pending`); the figures
shown are those that its runs printed. A dash is a corner the row does not name. Every figure comes
from one `signoff run signoff/vref.toml` of the schematic netlists of this circuit (its
spec/values.csv, spec/table.md and run logs), which `.ci/run` repeats on a clean clone.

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
(doc/shunt.rst).

## Sign-off

The project requires the `signoff` command (read `signoff help`), which judges every row of the
specification from the benches in tb/, and the drawn core's DRC, LVS and extraction. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`, which the run prints, and that the reference is not signed off.
signoff/vref.toml holds the locked rows of the whole reference and the project's own rows;
signoff/vref_core.toml, of kind analog, holds the drawn core.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists from the xschem schematics and the core's GDS from layout/vref_core.py, then the whole circuit at tt, printing Vref |
| `make layouts` | build/gds/vref_core.gds from layout/vref_core.py |
| `make plot` | doc/vref_core_layout.png from the core's GDS |
| `make check` | `signoff run` on each configuration in signoff/, then `make rules` and the unit tests |
| `make rules` | LU.b and the wide-metal spacing measured by layout/rules.py on the drawn core (build/gds/vref_core.gds), one line a rule with its count of violations, failing on any violation |
| `make core-tc` | temperature sweep of the core at each corner, printing the diode slopes and R1/R2 |
| `make schematics` | types out the regular schematics again from their generators |
| `make crossings` | every bench once at the crossings of process, supply, temperature and passives in tb/crossings.toml, outside CI, written to doc/crossings.rst |
| `make startup-samples` | the startup bench at ss_cold, 1.0 V, -40 and 85 C on the 40 mismatch samples, written to doc/startup_samples.rst |
| `make shunt` | the whole, psrr and trim benches at ss_cold and ff_hot with and without the 100 GOhm node shunt, written to doc/shunt.rst |
| `bash .ci/run` | installs what the checks use, then `make check` |

The three records run outside CI. `python3 tb/records.py NAME --from-runs` writes a record's document
again from the runs left in build/records, and `RECORD_JOBS=1` halves the cores that each run takes.

The tools are those of the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk): ngspice with the
kit's OSDI models, xschem, KLayout with its Python module, Magic and Netgen (which `signoff` runs
for LVS and extraction), and Python 3 with pytest.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics with their generators, and vref_top.spice, the hand-written top level |
| layout/ | the layout script of vref_core, its plot and the project's own rule measurements |
| tb/ | benches and fixtures |
| vreftrim/ | the production trim procedure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the records made outside CI and the layout plot |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
