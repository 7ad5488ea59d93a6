# Sizing

The first-cut sizes of indfold's devices are taken from gm/ID tables of sg13_lv_nmos and
sg13_lv_pmos. The tables are committed in `sizing/tables/`, so you can run the size scripts without
a simulator. Every table holds one device at one length, swept in ngspice over |VGS| from 0.05 to
1.2 V at |VDS| = 0.6 V, tt, 27 C, with W = 10 um, and is normalized to 1 um of width.

## Running

Regenerate the tables after a PDK or model change, then run the size scripts:

    python3 sizing/gmid.py
    python3 sizing/size_lna.py
    python3 sizing/size_mixer.py
    python3 sizing/size_bias.py

`gmid.py` takes a few seconds. It writes no table at all when ngspice fails or prints no data, and
exits with a non-zero status.

| script | prints |
|---|---|
| `gmid.py` | gm/ID peak, current density, fT and Cgg at gm/ID = 10/V for every table written |
| `size_lna.py` | the L = 0.13 um device curve, the M1 width scan, M1 and M2 cells, Ld, Rd, Ls, Lg and the replica resistor |
| `size_mixer.py` | the RF pair, switches, LO coupling MIM, IF load, follower and its current source, then a table of script size, drawn size and the figure that set each |
| `size_bias.py` | the bias core in weak inversion (with a corner sweep of the core NMOS), the mirrors, and the IF level loop's target, input pair, mirrors, crossover and slew |

Where `size_mixer.py` differs from the drawn size by more than 20 %, it marks the row and names the
testbench on which the drawn size was trimmed.

## Tables

| column | unit | meaning |
|---|---|---|
| `vgs` | V | gate-source voltage, magnitude for PMOS |
| `id_per_um` | A/um | drain current per um of width |
| `gm_id` | 1/V | gm over drain current |
| `gds_id` | 1/V | output conductance over drain current |
| `ft_hz` | Hz | gm / (2 pi Cgg) |
| `cgg_per_um` | F/um | gate capacitance per um of width |

The files are named `sg13_lv_<kind>_l<L>.csv`. NMOS is tabled at L = 0.13, 0.5, 1 and 2 um, PMOS at
0.13, 0.3, 0.5, 1 and 2 um. `sg13_lv_nmos_l0.13_rf.csv` holds the rfmode=1 model used by M1, M2 and
the RF pair, whose gate capacitance is about 10 % above the plain model's.

Cgg is read from the gate's AC current at 1 GHz. The kit's `[cgg]` probe reads far lower and is not
used. The NMOS at L = 0.13 um is swept with 2 um fingers, as drawn in the RF devices, and every other
table with 5 um fingers. Note that a narrow NMOS finger reads up to 30 mV higher VGS in weak
inversion, so bias devices drawn with wider fingers sit slightly below the table's VGS.

`sizing/lookup.py` reads a table and interpolates any column at a given gm/ID, current density or
VGS. A gm/ID lookup uses only the falling branch above the gm/ID peak. A point outside the table's
range, a missing table and a garbled table all raise `TableError`.
