indfold datasheet
=================

indfold is a 2.4 GHz low-IF receiver front end for IHP SG13G2. An inductively degenerated cascode LNA
drives one gate of a folded NMOS RF pair, whose drain nodes feed I and Q PMOS switching quads. Each
quad's IF load resistors are buffered by PMOS source followers. A constant-gm bias sets the LNA and RF
pair, and a V/R reference sets the switch current, so the IF level follows the supply.

The mixer core (RF pair, both quads, their coupling and neutralizing MIMs, gate bias resistors, IF
load resistors and IF filter MIMs) is drawn, and every figure below that a testbench of the receiver
gives comes from transistors with the extracted core and the other blocks as schematics. A Verilog-A
model of the whole receiver, fitted at each corner from block runs on the same netlists, is given for
system simulations. The figures that come from it are marked as the model's.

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
     - buffered IF outputs, each for a 2 pF load, DC level about 0.77 V at tt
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

The table holds every row of ``signoff run signoff/indfold.toml`` from the CI run of 2026-12-21 on commit 09a7b70, on
transistors with the extracted mixer core and the other blocks as schematics, at the five corners
(image rejection: 20 fixed-seed mismatch samples at each of -40, 27 and 105 C, tt, 1.2 V). The two
model rows compare the Verilog-A model, fitted at each corner, with the same transistors. The first
rows are the specification's, the later ones the project's own from the design review. The core's
own row comes from ``signoff run signoff/mixer_core.toml`` in the same CI run: 6.27 dB at ss_hot to
7.42 dB at ff_cold against 4.8 dB. No trim is used, so every figure is untrimmed.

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
     - 26.65
     - dB
     - ff_cold
     - 26.65
     - 27.48
     - met, extracted core
   * - DSB noise figure, .noise estimate with the switches held at each LO phase
     - at most 6
     - 4.514
     - dB
     - ss_hot
     - 3.798
     - 4.514
     - met, extracted core
   * - DSB noise figure at typical (stretch)
     - at most 4
     - 3.945
     - dB
     - tt
     - 3.945
     - 3.945
     - met, extracted core (stretch)
   * - Input reflection, worst from 2.400 to 2.4835 GHz, schematic LNA with its pad and ESD load
     - at most -10
     - -22.489
     - dB
     - ss_hot
     - -26.593
     - -22.489
     - met, extracted core
   * - Image rejection, worst fixed-seed mismatch sample at -40, 27 and 105 C and 1.2 V
     - at least 30
     - 42.72
     - dB
     - tt temp=105 sample 18
     - 42.72
     - 57.11
     - met, extracted core
   * - Input 1 dB compression point, available source power
     - at least -25
     - -24.85
     - dBm
     - ss_hot
     - -24.85
     - -20.28
     - met, extracted core
   * - Supply power with the LO running, at typical and 1.2 V
     - at most 20
     - 17.63
     - mW
     - tt
     - 17.63
     - 17.63
     - met, extracted core
   * - IF load and buffers into 2 pF: largest minus smallest gain from 2 to 20 MHz
     - at most 0.5
     - 0.02487
     - dB
     - ss_cold
     - 0.00678
     - 0.02487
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
     - -100.3
     - dB
     - ff_cold
     - -105.3
     - -100.3
     - met, extracted core
   * - Verilog-A model's conversion gain against the transistors, larger of I and Q
     - at most 1
     - 0.1136
     - dB
     - ss_hot
     - 0.03559
     - 0.1136
     - met, model against extracted core
   * - Phase margin of the V/R reference amplifier loop
     - at least 60
     - 75.092
     - deg
     - ff_hot
     - 75.092
     - 77.88
     - met, extracted core
   * - Lowest quad IF level, running LO, settled
     - at least 0.31
     - 0.3132
     - V
     - ss_hot
     - 0.3132
     - 0.3651
     - met, extracted core
   * - Highest quad IF level, running LO, settled
     - at most 0.39
     - 0.3665
     - V
     - ff_cold
     - 0.3142
     - 0.3665
     - met, extracted core
   * - Supply power once the IF level has settled, at typical and 1.2 V
     - at most 20
     - 17.69
     - mW
     - tt
     - 17.69
     - 17.69
     - met, extracted core
   * - Supply minus the highest mean switch gate voltage
     - at least 50
     - 493.6
     - mV
     - ff_cold
     - 493.6
     - 587.8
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
     - 89.81
     -  
     - tt
     - 89.81
     - 89.81
     - met, extracted core
   * - Conversion gain at least 2 dB over the 18 dB floor at every corner
     - at least 20
     - 26.65
     - dB
     - ff_cold
     - 26.65
     - 27.48
     - met, extracted core
   * - DSB noise figure estimate at ss_hot
     - at most 5.5
     - 4.514
     - dB
     - ss_hot
     - 4.514
     - 4.514
     - met, extracted core
   * - Verilog-A model's conversion gain with the gain testbench's stimulus, lower of I and Q
     - at least 18
     - 26.68
     - dB
     - ff_cold
     - 26.68
     - 27.56
     - met, model
   * - Held-phase guard of the ifflat testbench, 1 when every held gate and switch copies the running transient
     - at least 1
     - 1
     -  
     - every corner
     - 1
     - 1
     - met, extracted core

Every row is met. The receiver's run ends in ``SIGNOFF PASS`` with its three planted faults caught.
The own IF level rows are met at the five corners but missed at four crossed corners, which stand on
``signoff/pending`` with three recorded attempts (doc/corners.rst and failures.rst).

.. image:: plots/corners.png

.. image:: plots/compression.png

.. image:: plots/noise.png

The plots are drawn by ``make plots`` (``doc/plots/make_plots.py``) from the records of the same run.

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
sign-off run in the CI run of 2026-12-21 on commit ffd371f), most of it on the tail node (57 fF), the drain nodes A and B (50 fF each), the IF nodes
(39 to 45 fF) and the switch gate lines (34 to 38 fF each).

How the figures are measured
----------------------------

Conversion gain is counted from the available source voltage (half the source EMF) to each
differential IF output and is the lower of I and Q. It is fitted over the last two IF periods of a
transient with the RF tone 20 MHz above the LO (121 LO cycles per IF period), once the IF load and
followers are shown flat within 0.5 dB from 2 to 20 MHz. The 2 MHz figure (function_tt) is the same
run with the LO 2 MHz below the tone. A figure is refused when the last two IF periods differ by more
than 0.05 dB or 0.3 degree, or when the IF record ends before the stop time that the testbench
writes beside it. The 2 MHz run is fitted over one IF period, whose two halves are held to the same
bounds. The LO starts from mid-supply and nothing else is held, so the window opens at 25 ns while
the IF common mode is still settling. The gain and image rejection barely see it, because they are
differential: in a 600 ns run of the gain stimulus outside CI (tt and ss_cold, extracted core) the
20 MHz window from 25 ns read cg within 0.011 dB of a window 400 ns later. The IF level, the gate
bias and the settled power are read by the level testbench, 300 to 350 ns after the LO starts.

After the LO starts, the IF common mode settles within 1 mV of its final level in 209 ns at tt and
246 ns at ss_cold, and in 178 to 246 ns over the five corners (figure if_settle_ns of the level
testbench, CI run of 2026-12-21 on commit 09a7b70, extracted core). The LO's start pushes
charge from the quad gates into the gate-bias line vbsw, which recovers with a time constant of about
65 ns, set by the lift resistor and the gate networks. Allow for it when the receiver is switched on
from an idle LO.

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

Input compression is read from one transient with the RF level stepped through -40, -25, -20, -15,
-10 and -5 dBm, each step fitted over its last IF period, and interpolated between steps where the
gain first falls 1 dB under its small-signal value (the -40 dBm step, the gain testbench's level). No step is
run at -35 or -30 dBm, because a crossing there fails the -25 dBm limit whichever steps bracket it.
The testbench fails rather than extrapolates. Between -25 and -20 dBm the interpolation reads the
point low: at tt the gain testbench at -21 dBm compressed by 1.44 dB, which puts the 1 dB point
near -22.8 dBm where the row read -23.16 dBm (see failures.rst; the row now reads -23.20 dBm there).

Image rejection is computed from the I and Q gain and phase error of one transient, with an exact
quadrature LO, in 20 fixed-seed mismatch samples at -40, 27 and 105 C and 1.2 V.

At tt the noise estimate of 3.95 dB splits into these added noise factors (noise testbench of the
same run, extracted core): pad and Lg loss 0.21, LNA devices and load 0.31, RF pair and tanks 0.06,
switches 0.63, gate bias and the bias cell 0.08, load resistors 0.06 and followers 0.11. The
extracted core's devices are grouped by their model and nets, which the post script reads from the
run's own netlist. The switches' share is
mostly flicker noise, which a conducting switch passes straight into RL because the drain coils
ground its source at the IF.

Behavioural model
-----------------

``model/indfold.va`` is a Verilog-A model of the whole receiver, with the IP's own pins (RFIN, LOIP,
LOIN, LOQP, LOQN, IFIP, IFIN, IFQP, IFQN, VDD, VSS), for system simulations in which the transistors
would be too slow. ``make model`` compiles it with OpenVAF into ``build/model/indfold.osdi``. It has
no events (no cross, timer, transition, idtmod or absdelay), only smooth functions and time
derivatives, so ngspice's transient integrates it like any other device.

The signal path is the receiver's, block by block:

.. list-table::
   :header-rows: 1

   * - stage
     - model
     - parameters
   * - RF input
     - rin, lin and cin in series from RFIN to VSS
     - rin, lin, cin
   * - LNA
     - vsat_lna tanh(V(RFIN) / vsat_lna) through a second-order band-pass of peak gain a_lna,
       centre f_lna and quality q_lna, giving the RF pair's gate voltage
     - vsat_lna, a_lna, f_lna, q_lna
   * - RF pair
     - vsat tanh(gate / vsat)
     - vsat
   * - LO
     - tanh((V(LOIP) - V(LOIN)) / vlo) for I and the same for Q, and clo from each LO pin to VSS
     - vlo, clo
   * - mixer and IF load
     - g_mix times the RF pair's output times the limited LO, through a one-pole low-pass at f_if
     - g_mix, f_if
   * - followers
     - IFIP = vcm + IF / 2 and IFIN = vcm - IF / 2 (likewise Q), each behind rout
     - vcm, rout
   * - supply
     - idd from VDD to VSS
     - idd

Every parameter is fitted at each corner by the model testbench (``model`` in
``signoff/indfold.toml``, command ``model/characterise.py``) from block runs on transistors, with
the mixer core from the sign-off netlist (its extraction) and the other blocks as schematics:

.. list-table::
   :header-rows: 1

   * - block run
     - what it gives
   * - the receiver in small signal, the quad gates held at the bias cell's level
       (``model/decks/blocks.sp``)
     - the input impedance at 2.40, 2.44 and 2.48 GHz (rin, lin, cin); the LNA's gain from RFIN to the
       RF pair's gate at the same frequencies (a_lna, f_lna, q_lna); the LO pins' admittance and
       coupling ratio at 2.42 GHz (clo); the IF node's impedance at 20 MHz (f_if); the followers'
       output resistance at 1 MHz (rout); the I quad's steering of the RF current against its gate
       difference at 2.44 GHz, referred to the LO pins through the coupling ratio (vlo); the LNA's
       current
   * - the receiver held as above, an RF transient at -40 and -23 dBm (same deck)
     - the LNA's compression (vsat_lna)
   * - the mixer core with its tanks, followers and bias cell, LO at 2.40 GHz, the RF tone at the gate
       amplitudes that -40 and -21 dBm give at RFIN (``model/decks/core_steps.sp``)
     - the core's gain from the gate to the IF outputs at 40 MHz (g_mix, once the limiter's mixing
       coefficient for the testbench's LO, the IF pole and the output pole are divided out), its
       compression (vsat), the output level (vcm) and, with the LNA's current, idd

The testbench then runs the model with the gain testbench's stimulus (``benches/gain_sources.inc``,
-40 dBm 20 MHz above a 2.42 GHz LO through 50 ohm, 2 pF loads) and in steps from -45 to 0 dBm, runs
``benches/gain.sp`` itself on the receiver, and prints ``model.cg_db``, ``model.ip1db_dbm``,
``model.transistor_cg_db`` and ``model.cg_error_db`` (the larger of the I and Q differences). It
refuses a model whose IFQ does not lead IFI by 90 degrees.

At every corner the model's gain lies within 0.12 dB of the transistors' (model testbench of the CI
run of 2026-12-21 on commit 09a7b70). Its compression point lies within 0.8 dB of the p1db row,
pessimistic at ss_hot and optimistic at tt and ff_hot, because the model's tanh compresses more gently
than the switches, which cut off once the RF current's peak reaches their plateau current. The
compression point is printed by the model testbench and held by no row.

.. list-table::
   :header-rows: 1

   * - corner
     - model gain (dB)
     - transistor gain (dB)
     - difference, larger of I and Q (dB)
     - model input P1dB (dBm)
     - p1db row, transistors (dBm)
   * - tt
     - 27.56
     - 27.48
     - 0.081
     - -22.60
     - -23.20
   * - ss_cold
     - 26.86
     - 26.76
     - 0.102
     - -24.29
     - -24.03
   * - ss_hot
     - 27.12
     - 27.01
     - 0.114
     - -25.56
     - -24.85
   * - ff_cold
     - 26.68
     - 26.65
     - 0.036
     - -19.89
     - -20.28
   * - ff_hot
     - 27.48
     - 27.40
     - 0.079
     - -22.58
     - -23.24

The fitted parameters at tt are rin 49.0 ohm, lin 7.40 nH, cin 575 fF, a_lna 10.5 (peak) at f_lna
2.390 GHz with q_lna 3.22 (20.36 dB to the gate at 2.44 GHz), vsat_lna 0.187 V, vsat 0.342 V, vlo
0.745 V, clo 254 fF, g_mix 4.04, f_if 304 MHz, rout 229 ohm, vcm 0.778 V and idd 14.6 mA (cards
from the CI run on commit 09a7b70). The model testbench takes about two minutes a corner in CI. The records too long for CI (the whole compression
curve, the gain across the band and a long IF spectrum) run on the model and are kept in
doc/sweeps.rst.

Using the model in a system simulation
--------------------------------------

``model/cards/`` holds one fitted parameter set a corner, copied by ``make cards`` from the model
testbench of a sign-off run (each card names its run). Load the compiled model before the netlist is
read, include the card of the corner you want, and place the receiver as an N device:

.. code-block:: spice

   * receiver model at typical
   .include model/cards/tt.spice
   nrx rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold_model

   .control
   pre_osdi build/model/indfold.osdi
   tran 2p 1u
   .endc

Drive it as you would drive the IP: the RF source through 50 ohm at 0 V DC (the input's series
capacitor blocks DC), the quadrature LO as square waves from 0 to VDD through 50 ohm, and each IF
output into its load (the card's rout is the followers' output resistance). For a tone above the LO,
IFQ leads IFI by 90 degrees, as on the IP. The model draws idd from VDD, but its parameters do not
follow the supply or temperature within a card: take the card of the corner you need.

The model holds the gain, its band shape and compression, the input match near the band, the LO
drive's limiting and the IF pole. It leaves out these, so take them from the datasheet's rows:

- noise (use the noise figure estimate),
- I/Q mismatch and image rejection (the model's quadrature is exact),
- DC offsets, LO feedthrough and the IF level's spread over the corners beyond the fitted vcm,
- the RF and IF frequency response outside the band where the LNA's band-pass and the IF pole were
  fitted (2.40 to 2.48 GHz, and up to 40 MHz at the IF).

A transient with the gain testbench's stimulus runs in about half a second on the model, against one
to three minutes on transistors with the extracted core.
