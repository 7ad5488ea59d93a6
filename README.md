# indfold

indfold is a 2.4 GHz low-IF receiver front end for the IHP SG13G2 process. It takes a 50 ohm antenna
input to I and Q differential IF outputs at 2 MHz, for a Bluetooth radio that must hold its noise
figure from -40 to 105 C on a 1.08 to 1.32 V supply. The mixer is folded with LC tanks: the NMOS RF
pair takes its drain and tail currents through coils, so the PMOS switching quads sit on the drain
nodes with their own bias and no signal path stacks more than a switch and a resistor below a coil.
The technique follows the 1 V receivers of "Design Examples of CMOS RF Transceivers" (sections 4.1 and
4.2). A quadrature LO divider (lo_divider) makes the four LO phases from the VCO at twice the LO, a
complex gm-C channel filter (channel_filter) selects the wanted channel at +2 MHz, and indfold_rx
joins the three.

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
bias: constant-gm core with start-up, LNA bias, RF pair bias loop, follower bias
IF level loop: senses the four IF nodes, holds their mean at 7/24.06 VDD through the quad gate bias vbsw

indfold_rx:
LO2P, LO2N --Cc--> CML latch (master) <--> CML latch (slave)      divide by two, tails from the bias cell
                     |                      |
                     I                      Q, half an LO2 period later
                     |                      |
      class-AB stage, AC-coupled slicer, taper of 2.5  (one chain a pin)
                     |                      |
               LOIP, LOIN             LOQP, LOQN  --> indfold

IFIP, IFIN --> gm_in --> I ladder: five gm-C nodes, fifth-order Butterworth at 0.5 MHz --> OIP, OIN
                              ^  shift cells, 2 pi 2 MHz C at each node, I into Q and Q into I
IFQP, IFQN --> gm_in --> Q ladder: five gm-C nodes                                   --> OQP, OQN
REFCLK --> phase logic --> switched-capacitor resistor against a master gm --> amplifier --> vtune
                                                           (the triode of every tuned transconductor)
```

## Results

The figures below come from `signoff run signoff/indfold.toml` and `signoff run
signoff/mixer_core.toml` in the CI run of 2026-12-22 on commit 4bb0eb1, on transistors with the drawn
mixer core simulated from its extraction and the other blocks as schematics, at the five corners of
the specification. The testbenches simulate Magic's extraction with each device's fingers merged
(layout/merge_fingers.py), and mixer_core.toml simulates Magic's netlist finger by finger. The model
rows compare the Verilog-A model, fitted at each corner from block runs, with the same transistors.
The noise figure is a .noise estimate with the switches held at each LO phase (see
doc/datasheet.rst). No trim is used, so every figure is untrimmed. CI ran again on a clean clone of commit 9e78cc9, whose circuits and
testbenches are those of 4bb0eb1, and gave every value unchanged (1313 s).

| figure | limit | worst | where | range over the run | status |
|---|---|---|---|---|---|
| conversion gain at 2 MHz IF (function_tt) | at least 18 dB | 26.28 dB | tt | | met, extracted core |
| conversion gain at 20 MHz IF, lower of I and Q | at least 18 dB | 24.96 dB | ff_cold | 24.96 to 26.56 dB | met, extracted core |
| DSB noise figure estimate | at most 6 dB | 4.71 dB | ss_hot | 4.31 to 4.71 dB | met, extracted core |
| DSB noise figure estimate at typical (stretch) | at most 4 dB | 4.31 dB | tt | | missed, stretch row, on `signoff/pending` |
| S11, 2.400 to 2.4835 GHz | at most -10 dB | -22.5 dB | ss_hot | -26.6 to -22.5 dB | met, extracted core |
| image rejection, 20 mismatch samples at -40, 27, 105 C | at least 30 dB | 41.2 dB | 105 C, sample 17 | 41.2 to 58.5 dB | met, extracted core |
| input 1 dB compression (and own row p1db_margin, -24 dBm) | at least -25 dBm | -23.45 dBm | ss_hot | -23.45 to -19.48 dBm | met, extracted core |
| power at 1.2 V | at most 20 mW | 16.1 mW | tt | | met, extracted core |
| IF path flatness, 2 to 20 MHz | at most 0.5 dB | 0.025 dB | ss_hot | 0.010 to 0.025 dB | met, extracted core |
| bias start-up after a 5 us ramp | at most 10 us | 0.0035 us | ff_cold | 0 to 0.0035 us | met, extracted core |
| ringing 20 to 25 ns after an RF kick | at most -40 dB | -101.6 dB | ff_cold | -106.2 to -101.6 dB | met, extracted core |
| model gain against the transistors, larger of I and Q | at most 1 dB | 0.065 dB | ff_hot | 0.027 to 0.065 dB | met, model against extracted core |
| model gain (own row model_cg) | at least 18 dB | 25.0 dB | ff_cold | 25.0 to 26.6 dB | met, model |
| IF level with the LO running, settled (own rows) | 0.31 to 0.39 V | 0.3142 V, 0.3857 V | ss_cold, ff_cold | 0.3142 to 0.3857 V | met, extracted core, and at the six crossings |
| IF level loop phase margin (own row) | at least 60 degrees | 71.5 degrees | ff_cold | 71.5 to 79.6 degrees | met, extracted core |
| IF level loop offset, 20 mismatch samples at tt (own row) | within 3 mV | 2.70 mV | sample 13 | -0.65 to 2.70 mV | met |
| RF pair bias loop phase margin (own row) | at least 60 degrees | 85.0 degrees | ff_hot | 85.0 to 94.9 degrees | met |
| IF level settling within 1 mV after the LO starts | | 95 ns | ss_cold | 48 to 95 ns | printed, no limit |
| core gain from the RF pair's gate (mixer_core.toml) | at least 4.8 dB | 5.48 dB | ss_hot | 5.48 to 5.96 dB | met, extracted core |

The receiver with its LO divider (indfold_rx_if, the divider as a schematic driving the same
front end, LO2 at 0.2 V peak on each side through 50 ohm) gives these figures in `signoff sim` runs
of the divider, dividerhold and rxgain testbenches on commit 133016a, whose LO2 coupling MIMs are
24 um square, with the extracted mixer core:

| figure | limit | worst | where | range over the run | status |
|---|---|---|---|---|---|
| LO cycles per LO2 cycle at 4.8815 GHz | 0.5 | 0.5 | every corner | | met |
| LO cycles per LO2 cycle at 4.6 and 5.2 GHz | 0.5 | 0.5 | every corner | | met |
| LO cycles per LO2 cycle in every 16 LO2 periods of 80 ns, at 4.800 and 4.963 GHz, fast transistors at 1.08 V and 105 C | 0.5 | 0.5 | ff_hot at 1.08 V | | met |
| I/Q phase error at the LO pins | within 1 degree | -0.38 degrees | ss_cold | -0.38 to -0.08 degrees | met |
| I/Q phase error, 20 mismatch samples at 27 C | within 1 degree | -4.17 degrees | sample 1 | -4.17 to 2.32 degrees | missed, on `signoff/pending` |
| duty cycle at the LO pins | 48 to 52 % | 49.09 %, 51.88 % | ss_cold, ff_hot | 49.09 to 51.88 % | met |
| 10 to 90 % edge at the LO pins | at most 50 ps | 82.1 ps | ss_hot | 34.8 to 82.1 ps | missed, on `signoff/pending` |
| divider power at 1.2 V | at most 6 mW | 14.3 mW | tt | | missed, on `signoff/pending` |
| conversion gain with the divider | at least 20 dB | 24.99 dB | ff_cold | 24.99 to 26.77 dB | met |
| image rejection with the divider, 10 mismatch samples at 27 C | at least 30 dB | 30.99 dB | sample 1 | 30.99 to 55.21 dB | met |
| IF level with the divider, settled | 0.31 to 0.39 V | 0.3140 V, 0.3858 V | ss_cold, ff_hot | 0.3140 to 0.3858 V | met |
| receiver power with the divider at 1.2 V | at most 23 mW (stretch 20 mW) | 29.45 mW | tt | | missed, on `signoff/pending` |

The receiver's complex channel filter (channel_filter, schematic, tuned from the 16 MHz reference,
driven through the front end's real IF followers with its tuning held at the loop's level) gives
these figures in the same run:

| figure | limit | worst | where | range over the run | status |
|---|---|---|---|---|---|
| centre of the pass band | 2.0 MHz +- 5 % | 1.947 MHz | ss_cold | 1.947 to 2.030 MHz | met |
| -3 dB bandwidth | 1.0 MHz +- 10 % | 0.893 MHz | ff_hot | 0.893 to 0.986 MHz | missed at ff_hot, on `signoff/pending` |
| rejection at 1 and 3 MHz | at least 25 dB | 25.3 dB | ff_hot, 3 MHz | 25.3 to 32.9 dB | met |
| rejection at 0 and 4 MHz | at least 45 dB | 55.2 dB | ff_hot, 4 MHz | 55.2 to 62.5 dB | met |
| image rejection at -2 MHz, 20 mismatch samples at 27 C | at least 45 dB | 46.5 dB | sample 8 | 46.5 to 70.5 dB | met |
| common gm/C error | within 3 % | -2.64 % | ss_cold | -2.64 to 1.49 % | met |
| chain noise figure estimate (front end and filter) | at most 6 dB | 15.73 dB | ff_hot | 13.18 to 15.73 dB | missed, on `signoff/pending` |
| compression of a 2 MHz tone by a blocker at the front end's P1dB level | at most 1 dB | 2.34 dB | ss_cold | 0.73 to 2.34 dB | missed at ss_cold and ss_hot, on `signoff/pending` |
| phase margin, common-mode loops and tuning loop | at least 60 degrees | 60.8 degrees | ff_cold | 60.8 to 86.2 degrees | met |
| filter power with its tuning loop at 1.2 V | at most 5 mW | 3.37 mW | tt | | met |

![Channel filter responses at the five corners](doc/plots/filter.png)

The mixer core is clean in DRC and matches its schematic in LVS. mixer_core.toml ends in
`SIGNOFF PASS`, and indfold.toml in `SIGNOFF OPEN`: every row of the specification and every own row
of the front end is met at every corner, and every planted fault is caught (the divider's latch
fault and the filter's reversed shift among them), but four of the divider's rows and three of the
filter's (chain noise, blocking, and the bandwidth at ff_hot) stand on `signoff/pending` with their
reasons, beside the stretch rows nf_stretch and chain_power_stretch, which gate nothing. The
attempts at those rows are in doc/failures.rst. The crossed corners
(other supply, temperature and resistor and capacitor pairings) are recorded in doc/corners.rst,
from `make crossed` run whole on commit 62a5a9e, whose front end and crossed testbenches are the same
apart from the bias cell's divider and filter outputs, which the front end ties to its source, and
every row of the front end's crossed testbenches holds there too. The divider holds its division
over 80 ns at the band's edges, 4.800 and 4.963 GHz, at every crossing (commit 133016a). At ss_bcs it
does not divide at 4.6 GHz, below the band, and the tuned filter misses its centre, 3 MHz rejection
and gm/C error rows; at ff_hot_1v08 the LO duty cycle misses its 52 % row and the filter its 3 MHz
rejection and gm/C error rows; and the divider's other rows and the filter's were not run at the
other four crossings (doc/corners.rst, divider on commit 133016a, filter on commit e9dfc27).

![Gain and noise at each corner](doc/plots/corners.png)
![Compression at each corner](doc/plots/compression.png)
![Noise contributions at tt](doc/plots/noise.png)
![IF outputs](doc/plots/if_outputs.png)
![Drawn mixer core](doc/plots/layout.png)

The plots are drawn by `make plots` (doc/plots/make_plots.py) from that run's records. The
Verilog-A model (model/indfold.va, cards per corner in model/cards/) and its use in a system
simulation are described in doc/datasheet.rst, and the long sweeps on it in doc/sweeps.rst.

## Use

Set-up, the drawn core and the main runs (the mixer core's DRC, LVS, extraction and own row, then
every row at every corner on the extracted core, 22 minutes for the whole CI run on 8 cores, about
145 CPU minutes):

    python3 -m pip install -r requirements.txt
    make all
    signoff run signoff/mixer_core.toml
    signoff run signoff/indfold.toml

`make all` draws the core (`make layout`), extracts it with Magic through `signoff extract` and merges
each device's fingers into m copies of one finger (`make extracted`, into
build/extracted/mixer_core_merged.spice, which signoff/indfold.toml signs off on), and compiles the
Verilog-A model with OpenVAF (`make model`, into build/model/indfold.osdi).

Tests:

    make test

The project needs these tools, which it does not build: ngspice (45 or later), OpenVAF (which
compiles the model), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, KLayout's
Python module (`klayout`, which draws the kit's PCells for the layout script), and `signoff`, the
sign-off command of this workplace,
which runs the testbenches at every corner and holds each figure to the specification's limits. Only
a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the
specification that are not built, are listed with their reasons in `signoff/pending`, and a run that
fails only on those ends in `SIGNOFF OPEN`.

While you work on one block, run one testbench at one corner:

    signoff sim signoff/indfold.toml gain --corner tt --samples 0

The crossed corners, which pair the transistor corners with the other supply, temperature or
resistor and capacitor corner, are run outside CI (44 CPU minutes, 8 minutes on 8 cores, results in
doc/corners.rst):

    make -j8 crossed

The long sweeps on the Verilog-A model (compression from -60 to 0 dBm and gain across the band at
every corner, and a 20 us IF spectrum at tt) fit the model at each corner and then run on the model
alone (about 25 minutes on two cores, results in doc/sweeps.rst):

    make -j2 sweeps

One transistor run of the whole receiver at tt, LO2 in and the filter's outputs read for gain and
image rejection, runs outside CI (about 90 CPU minutes for each of its two runs; the first record,
in doc/datasheet.rst under Channel filter, failed because the tuning loop had not settled in its
4 us):

    make chain

After a sign-off run, redraw the datasheet's plots from its records and copy its fitted model cards
into model/cards/, naming the run:

    make plots
    make cards RUN="the CI run of <date> on commit <hash>"

## Files

| path | contents |
|---|---|
| circuits/ | one block a file (pad_esd, lna, fold_tanks, mixer_core, if_buffer, bias, if_loop, lo_divider, filter_gm, filter_gm_in, filter_cmfb, filter_tuning and the filter's ladders, channel_filter), the coil model, the front end's top netlist indfold.spice and the receiver with its divider and filter, indfold_rx.spice |
| benches/ | ngspice testbenches and their post scripts |
| meas/ | measurement code (tone fit, gain, image rejection, compression, noise figure, ringing, held-phase checks, I/Q spectrum, LO divider figures) |
| sizing/ | gm/ID tables of the kit's devices and the sizing scripts that read them |
| layout/ | mixer_core.py, the gdstk script that draws the mixer core from the kit's PCells into build/gds/, and merge_fingers.py, which merges the fingers of Magic's extraction into the netlist that the testbenches simulate |
| model/ | indfold.va (the Verilog-A model), characterise.py (the model testbench's command) with its decks, sweeps.py (the long sweeps), cards/ (fitted parameters per corner, copied from a run by `make cards`) |
| signoff/ | indfold.toml, mixer_core.toml (the drawn core alone), the locked limits copy and pending |
| doc/ | datasheet.rst, design_review.rst, failures.rst, corners.rst, sweeps.rst |
| corners/ | crossed.toml, the sign-off configuration with the crossed resistor and capacitor corners |
| tests/ | pytest files, cases/ and faults/ |

The coil model (circuits/coil.spice) is given to signoff with every block's schematic, not through
`spice.include`, because signoff takes a subcircuit only from a cell's own files, another cell or the
kit.
