# anodyne-vref

anodyne-vref is a trimmed 450 mV voltage reference hard macro in IHP SG13G2 for RF
energy-harvesting chips, supplied from a rectified rail of 1.0 to 1.3 V. It is a Banba
current-summing reference whose bipolars are replaced by weak-inversion, diode-connected sg13_lv
NMOS devices, so the core needs about 0.25 V of headroom. The headroom left over pays for a
regulated-cascode output mirror, which gives the supply rejection. A 4-bit slope trim and a 5-bit
magnitude trim are static pins, and a Python procedure for the production tester sets them.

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
       VSS      slope tap [SLOPE]     VSS                           vref_cap 20 pF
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

RESULTS_TABLE

## Status

The whole circuit is built as schematics and meets its rows at the typical corner. The slow and
fast corners still miss rows, and the Verilog-A model, the drawn core, the planted faults and the
datasheet are not built yet. Each of these stands in `signoff/pending` with its reason and figure,
and doc/failures.rst keeps the design failures met so far with their causes.

Every bench runs with `rshunt=1e11` (a 100 GOhm shunt on each node) and a 300 us transient
operating point, because no DC operating point converges at -40 C without them. The shunts lower
Vref by 0.11 mV at tt, 1.2 V and the nominal codes (operating points with and without them).

## Sign-off

The project needs the `signoff` command (read `signoff help`), which judges every row of the
specification from the benches in tb/. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which the run
prints, and that the reference is not signed off.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists from the xschem schematics, then the whole circuit at tt, printing Vref |
| `make check` | `signoff run` on each configuration in signoff/, then the unit tests |
| `make core-tc` | temperature sweep of the core at each corner, printing the diode slopes and R1/R2 |
| `make schematics` | types out the regular schematics again from their generators |
| `bash .ci/run` | installs what the checks use, then `make check` |

The tools are those of the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk): ngspice with the
kit's OSDI models, xschem, and Python 3 with pytest and NumPy.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics with their generators, and vref_top.spice, the hand-written top level |
| tb/ | benches and fixtures |
| vreftrim/ | the production trim procedure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests, with their inputs in tests/cases |
