# indfold

indfold is a 2.4 GHz low-IF receiver front end for the IHP SG13G2 process. It takes a 50 ohm antenna
input to I and Q differential IF outputs at 2 MHz, for a Bluetooth radio that must hold its noise
figure from -40 to 105 C on a 1.08 to 1.32 V supply. The mixer is folded with LC tanks: the NMOS RF
pair takes its drain and tail currents through coils, so the PMOS switching quads sit on the drain
nodes with their own bias and no signal path stacks more than a switch and a resistor below a coil.
The technique follows the 1 V receivers of "Design Examples of CMOS RF Transceivers" (sections 4.1 and
4.2).

```
                 VDD                    VDD    VDD
                  |                      |      |
                 Ld || Rd                LA     LB            drain tanks
                  |                      |      |
RFIN -pad-Cdc-Lg-M1/M2 cascode --Cc--> M3  x  M4 <-- AC ground   (neutralized by Cn)
      ESD         |                         \  /
                  Ls                         LT               tail tank
                  |                          |
                 VSS                        VSS

A, B --> PMOS quad I (LOIP, LOIN) --> RL to VSS --> PMOS follower --> IFIP, IFIN
A, B --> PMOS quad Q (LOQP, LOQN) --> RL to VSS --> PMOS follower --> IFQP, IFQN
bias: constant-gm core with start-up (LNA and RF pair), V/R reference (switch current), gate bias
```

## Results

RESULTS_TABLE

## Use

Set-up and the main run (the sign-off of every row at every corner, about 30 minutes on 8 cores):

    python3 -m pip install -r requirements.txt
    signoff run signoff/indfold.toml

Tests:

    make test

The project needs these tools, which it does not build: ngspice (45 or later), the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this workplace,
which runs the testbenches at every corner and holds each figure to the specification's limits. Only
a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the
specification that are not built, are listed with their reasons in `signoff/pending`, and a run that
fails only on those ends in `SIGNOFF OPEN`.

While you work on one block, run one testbench at one corner:

    signoff sim signoff/indfold.toml gain --corner tt --samples 0

## Files

| path | contents |
|---|---|
| circuits/ | one block a file (pad_esd, lna, fold_tanks, mixer_core, if_buffer, bias), the coil model and the top netlist indfold.spice |
| benches/ | ngspice testbenches and their post scripts |
| meas/ | measurement code (tone fit, gain, image rejection, compression, noise figure, ringing, held-phase checks) |
| sizing/ | gm/ID tables of the kit's devices and the sizing scripts that read them |
| signoff/ | indfold.toml, the locked limits copy and pending |
| doc/ | datasheet.rst, design_review.rst, failures.rst |
| tests/ | pytest files, cases/ and faults/ |

The coil model (circuits/coil.spice) is given to signoff with every block's schematic, not through
`spice.include`, because signoff takes a subcircuit only from a cell's own files, another cell or the
kit.
