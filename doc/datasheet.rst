indfold datasheet
=================

indfold is a 2.4 GHz low-IF receiver front end for IHP SG13G2. An inductively degenerated cascode LNA
drives one gate of a folded NMOS RF pair, whose drain nodes feed I and Q PMOS switching quads. Each
quad's IF load resistors are buffered by PMOS source followers. A constant-gm bias sets the LNA and RF
pair, and a V/R reference sets the switch current, so the IF level follows the supply.

The mixer core (RF pair, both quads, their coupling and neutralizing MIMs, gate bias resistors, IF
load resistors and IF filter MIMs) is drawn, and every figure below that a testbench of the receiver
gives comes from transistors with the extracted core and the other blocks as schematics. The
Verilog-A model is not built yet, so no figure comes from the model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RFIN
     - input
     - 50 ohm antenna input at 0 V DC, through the bond pad and ESD diodes (150 fF in all)
   * - LOIP, LOIN, LOQP, LOQN
     - input
     - quadrature LO, square waves from 0 to VDD at 50 % duty, Q lags I by 90 degrees
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - buffered IF outputs, each for a 2 pF load, DC level about 0.78 V at tt
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The LO is low-side, so the wanted channel lies at LO + IF and the image at LO - IF. For a tone above
the LO, IFQ (IFQP - IFQN) leads IFI (IFIP - IFIN) by 90 degrees. A complex channel filter must be
built for that sign, and the gain testbenches refuse a figure unless they see it within 5 degrees.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold, ss_hot
     - slow
     - 1.08 V
     - -40 C, 105 C
     - worst case
   * - ff_cold, ff_hot
     - fast
     - 1.32 V
     - -40 C, 105 C
     - best case

The testbenches drive each LO pin through 50 ohm with 40 ps edges (10 to 90 %), swinging from 0 to
VDD as an on-chip CMOS LO buffer would, and load each IF output with 2 pF.

Performance
-----------

The table holds every row of ``signoff run signoff/indfold.toml`` from the CI run of 2026-12-21 (the
second that day, whose figures equal the first's), on
transistors with the extracted mixer core and the other blocks as schematics, at the five corners
(image rejection: 20 fixed-seed mismatch samples at each of -40, 27 and 105 C, tt, 1.2 V). The first
rows are the specification's, the later ones the project's own from the design review. The core's
own row comes from ``signoff run signoff/mixer_core.toml`` in the same CI run: 6.31 dB at ss_hot to
7.40 dB at ff_cold against 4.8 dB.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - unit
     - where
     - least
     - greatest
     - status
   * - Conversion gain at a 2 MHz IF, lower of I and Q, whole receiver at typical
     - at least 18
     - 27.49
     - dB
     - tt
     - 27.49
     - 27.49
     - met, extracted core
   * - Conversion gain, available source voltage to each differential IF output (lower of I and Q), 20 MHz IF
     - at least 18
     - 26.61
     - dB
     - ff_cold
     - 26.61
     - 27.47
     - met, extracted core
   * - DSB noise figure, .noise estimate with the switches held at each LO phase
     - at most 6
     - 4.443
     - dB
     - ss_hot
     - 3.775
     - 4.443
     - met, extracted core
   * - DSB noise figure at typical (stretch)
     - at most 4
     - 3.929
     - dB
     - tt
     - 3.929
     - 3.929
     - met, extracted core (stretch)
   * - Input reflection, worst from 2.400 to 2.4835 GHz, schematic LNA with its pad and ESD load
     - at most -10
     - -22.485
     - dB
     - ss_hot
     - -26.592
     - -22.485
     - met, extracted core
   * - Image rejection, worst fixed-seed mismatch sample at -40, 27 and 105 C and 1.2 V
     - at least 30
     - 39.8
     - dB
     - tt temp=105 sample 8
     - 39.8
     - 56.72
     - met, extracted core
   * - Input 1 dB compression point, available source power
     - at least -25
     - -24.64
     - dBm
     - ss_hot
     - -24.64
     - -20.38
     - met, extracted core
   * - Supply power with the LO running, at typical and 1.2 V
     - at most 20
     - 17.66
     - mW
     - tt
     - 17.66
     - 17.66
     - met, extracted core
   * - IF load and buffers into 2 pF: largest minus smallest gain from 2 to 20 MHz
     - at most 0.5
     - 0.02453
     - dB
     - ss_cold
     - 0.0068
     - 0.02453
     - met, extracted core
   * - Bias start-up: time from the end of a 5 us supply ramp until the reference current stays within 2 % of its settled value, with the start-up branch off
     - at most 10
     - 0.0125
     - us
     - ss_cold
     - 0
     - 0.0125
     - met, extracted core
   * - Ringing 20 to 25 ns after a kick at the RF input, relative to its first peak, switches held at an LO phase and with all held off
     - at most -40
     - -100.2
     - dB
     - ff_cold
     - -105.4
     - -100.2
     - met, extracted core
   * - Verilog-A model's conversion gain against the transistors, larger of I and Q
     - at most 1
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - Phase margin of the V/R reference amplifier loop
     - at least 60
     - 75.718
     - deg
     - ss_hot
     - 75.718
     - 78.038
     - met, extracted core
   * - Lowest quad IF level, running LO
     - at least 0.31
     - 0.2959
     - V
     - ss_hot
     - 0.2959
     - 0.3866
     - missed, extracted core
   * - Highest quad IF level, running LO
     - at most 0.39
     - 0.3879
     - V
     - ff_cold
     - 0.2969
     - 0.3879
     - met, extracted core
   * - Supply minus the highest mean switch gate voltage
     - at least 50
     - 510.4
     - mV
     - ff_cold
     - 510.4
     - 567.9
     - met, extracted core
   * - M1 current over 40 times its replica's, RF source at 0 V DC
     - at least 0.9, at most 1.1
     - 1.014
     -  
     - ff_hot
     - 1.002
     - 1.014
     - met, extracted core
   * - M1 current over 40 times its replica's in the held S11 testbench
     - at least 0.9, at most 1.1
     - 1.0132
     -  
     - ff_hot
     - 1.0011
     - 1.0132
     - met, extracted core
   * - IFQ phase minus IFI phase for RF above the LO, 20 MHz IF
     - at least 85, at most 95
     - 89.78
     -  
     - ff_hot
     - 89.78
     - 89.84
     - met, extracted core
   * - IFQ phase minus IFI phase for RF above the LO, 2 MHz IF
     - at least 85, at most 95
     - 89.83
     -  
     - tt
     - 89.83
     - 89.83
     - met, extracted core
   * - Conversion gain at least 2 dB over the 18 dB floor at every corner
     - at least 20
     - 26.61
     - dB
     - ff_cold
     - 26.61
     - 27.47
     - met, extracted core
   * - DSB noise figure estimate at ss_hot
     - at most 5.5
     - 4.443
     - dB
     - ss_hot
     - 4.443
     - 4.443
     - met, extracted core

The model row is open because the Verilog-A model is not built, and the IF level's lower bound
is missed at ss_hot and ss_cold (see failures.rst). Both stand on ``signoff/pending``. The held-phase
guard row (held_guard, 1 at every corner) is left out of the table.

.. image:: plots/corners.png

.. image:: plots/compression.png

The plots are drawn by ``doc/plots/make_plots.py`` from the same run.

Drawn mixer core
----------------

The mixer core is drawn by ``layout/mixer_core.py`` (``make layout``) from the kit's PCells, and
every testbench simulates its extraction (Magic, capacitance only) in place of its schematic. The
other blocks stay schematics. ``signoff run signoff/mixer_core.toml`` runs the kit's DRC, LVS against
circuits/mixer_core.spice and the extraction, and holds the core's own gain from the RF pair's gate
through the followers to at least 4.8 dB at tt, ss_hot and ff_cold.

.. image:: plots/layout.png

The layout cell measures 20,206 um2. Its matching is drawn as follows.

.. list-table::
   :header-rows: 1

   * - group
     - arrangement
     - gradient it cancels
   * - RF pair M3, M4
     - four RF cells of nine 4 um fingers, ABBA about the switch row's centre line, one tail line
     - linear gradient along the row in the pair's gm, so the drain nodes A and B stay balanced
   * - quads I and Q
     - eight switches of four 12 um fingers in one n-well row, sip1 sqp1 sin1 sqn1 on node A and
       sqn2 sin2 sqp2 sip2 on node B, mirrored about the centre, dummies at both ends
     - linear gradient along the row in the I/Q gain and phase balance: each LO phase's two
       switches, and the I and Q switches of each IF node, share one centroid
   * - IF load resistors
     - one row dummy, ifip, ifqp, ifqn, ifin, dummy
     - linear gradient in the I/Q gain: the I and Q pairs share one centroid
   * - LO coupling MIMs and gate bias resistors
     - four alike columns, one per LO phase, each with two 14.4 um MIMs and its rppd beside them
     - differences between the phases' coupling ratios and corners
   * - neutralizing MIMs
     - one each side of the pair, B to M3's gate on the right and A to M4's gate on the left
     - left-right asymmetry of the drain nodes

The labelled inner nets (a, b, t, g3, g4, gip, gin, gqp, gqn) are the ones the testbenches read.
The extraction adds 416 fF of wiring capacitance (``mixer_core.wiring_fF`` of the mixer_core
sign-off run), most of it on the tail node (57 fF), the drain nodes A and B (50 fF each), the IF nodes
(39 to 45 fF) and the switch gate lines (34 to 38 fF each).

How the figures are measured
----------------------------

Conversion gain is counted from the available source voltage (half the source EMF) to each
differential IF output and is the lower of I and Q. It is fitted over the last two IF periods of a
transient with the RF tone 20 MHz above the LO (121 LO cycles per IF period), once the IF load and
followers are shown flat within 0.5 dB from 2 to 20 MHz. The 2 MHz figure (function_tt) is the same
run with the LO 2 MHz below the tone. A figure is refused when the last two IF periods differ by more
than 0.05 dB or 0.3 degree. The LO starts from mid-supply, and the bias lines vbsw and vpbuf are held
at their operating point for the first 24 ns through a switch that is open from then on, so the
window opens at 25 ns with the IF common mode settled within 0.2 mV.

The noise figure is an estimate from ngspice's .noise, because ngspice has no periodic noise
analysis. The switches are held, through their gate-bias pins, at the gate levels that each of the
four quadrature LO states gives in a running transient. A .noise run at 2.44 GHz on the drain nodes
gives the noise factor of the RF-side devices (source, pad, LNA, RF pair and tanks). A .noise run at
2 MHz on each IF output gives the output noise of the IF-side devices (switches, gate bias, loads,
followers and the bias cell), which is referred to the input through the conversion gain of the same
testbench's transient, for both sidebands. The four states are averaged, and the source resistor is
held at 290 K. Switch noise during LO transitions is not in the estimate. Note that a held switch
passes its flicker noise to the IF all the time, while a running one passes it for half of each LO
period, so the estimate is pessimistic for flicker noise.

Input compression is read from one transient with the RF level stepped through -45, -40, -25, -20,
-15, -10 and -5 dBm, each step fitted over its last IF period, and interpolated between steps where
the gain first falls 1 dB under its small-signal value (the mean of the first two steps). No step is
run at -35 or -30 dBm, because a crossing there fails the -25 dBm limit whichever steps bracket it.
The testbench fails rather than extrapolates.

Image rejection is computed from the I and Q gain and phase error of one transient, with an exact
quadrature LO, in 20 fixed-seed mismatch samples at -40, 27 and 105 C and 1.2 V.

At tt the noise estimate of 3.93 dB splits into these added noise factors (noise testbench of the
same run, extracted core): pad and Lg loss 0.21, LNA devices and load 0.31, RF pair and tanks 0.06,
switches 0.63, gate bias and the bias cell 0.08, load resistors 0.06 and followers 0.11. The
extracted core's devices are grouped by their model and nets, which the post script reads from the
run's own netlist. The switches' share is
mostly flicker noise, which a conducting switch passes straight into RL because the drain coils
ground its source at the IF.

No trim is used, so every figure is untrimmed.
