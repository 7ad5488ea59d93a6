indfold datasheet
=================

indfold is a 2.4 GHz low-IF receiver front end for IHP SG13G2. An inductively degenerated cascode LNA
drives one gate of a folded NMOS RF pair, whose drain nodes feed I and Q PMOS switching quads. Each
quad's IF load resistors are buffered by PMOS source followers. A constant-gm bias sets the LNA, the RF
pair and the followers, and a common-mode loop holds the IF level at 7/24.06 of VDD through the
quads' gate bias, so the switch current follows the supply and the load resistors' corner.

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

Bias and IF level
-----------------

The constant-gm core (10 uA per unit at tt) sets three currents by mirror ratio: the LNA's 100 uA
reference, which its replica cascode multiplies by 40, the followers' 25 uA reference, which their
current sources multiply by 10, and the RF pair's 130 uA replica, one 4 um finger of the pair's 36.
Each mirror runs at its reference's VDS. The followers' sink is cascoded to the core diode's VDS, and
a small loop holds the RF pair replica's drain within 0.15 to 0.4 V of the pair's drains, near VDD,
because at L = 0.13 um the current rises by about a third per volt of VDS. The gain testbench prints
each follower's current and the RF pair's current at every corner (follower_ua_max,
follower_ua_min, rf_pair_ma).

The IF level loop (circuits/if_loop.spice) holds the mean of the four IF nodes, ahead of the
followers, at a target of 7/24.06 of VDD: 0.314 V at 1.08 V and 0.384 V at 1.32 V. Four 24 kohm
rppd sense the IF nodes (0.14 dB of gain) and a PMOS-input amplifier drives the quad gate-bias line
vbsw, which reaches each gate through its 5 kohm bias resistor. The target is a divider of 10 kohm
rppd units, so it tracks the load resistors over their corner and temperature. The window of the own
rows vif_low and vif_high is 0.31 to 0.39 V at both supply ends, and at ss_cold on 1.08 V the
follower's headroom bounds the level at 0.38 V (IF swing at the compression point 0.16 V, follower
VSG 0.47 V, current source 0.07 V). The target sits 4 mV over the floor at 1.08 V and 6 mV under
the ceiling at 1.32 V, because the amplifier's own offset and the spread between the I and Q nodes
put the highest IF node 1 to 3 mV over the target.

.. list-table::
   :header-rows: 1

   * - loop property
     - value
   * - amplifier
     - PMOS pair (80/0.5 um each) with a 60 uA tail, 2.5 kohm degenerated NMOS mirrors, 1:1 to the
       output, 4 pF with 1.6 kohm on vbsw for a zero near 25 MHz
   * - output current
     - 60 uA, for the 0.15 to 0.2 V step on vbsw when the LO starts
   * - supply current
     - 120 uA, and 5 uA in the target divider
   * - offset
     - within 3 mV in every one of 20 mismatch samples at tt (own row if_loop_offset)

When the LO starts from its idle state, the conducting switches' current roughly triples and the
loop must raise vbsw by 0.15 to 0.2 V. The IF common mode then settles within 1 mV after the time
that the level testbench prints as if_settle_ns (see Performance). Allow for it when the receiver is
switched on from an idle LO. The loop's phase margin is held at 60 degrees or more at every corner
(own row if_loop_pm), measured with a series voltage source between the sense node and the
amplifier's gate while the switches are held at an LO phase, and the same testbench prints the IF
common mode's overshoot and 2 % settling time after a 10 mV step on the loop's input with the LO
running.

The table gives the settled IF level of the lowest and the highest of the four IF nodes and the
settling time after the LO starts (level testbench, extracted core), at the five corners from the CI
run of 2026-12-21 on commit b9dc612 and at the six crossed corners from ``make crossed`` on commit
62a5a9e, whose circuits are the same (doc/corners.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - lowest IF node (V)
     - highest IF node (V)
     - settling within 1 mV (ns)
   * - tt
     - 1.2 V
     - 0.3494
     - 0.3510
     - 67
   * - ss_cold
     - 1.08 V
     - 0.3144
     - 0.3160
     - 95
   * - ss_hot
     - 1.08 V
     - 0.3150
     - 0.3163
     - 92
   * - ff_cold
     - 1.32 V
     - 0.3838
     - 0.3857
     - 71
   * - ff_hot
     - 1.32 V
     - 0.3844
     - 0.3860
     - 48
   * - ss_cold_1v32
     - 1.32 V
     - 0.3840
     - 0.3864
     - 92
   * - ff_hot_1v08
     - 1.08 V
     - 0.3147
     - 0.3157
     - 54
   * - ss_bcs
     - 1.08 V
     - 0.3145
     - 0.3154
     - 61
   * - ff_wcs
     - 1.32 V
     - 0.3848
     - 0.3858
     - 80
   * - tt_cold
     - 1.2 V
     - 0.3490
     - 0.3509
     - 70
   * - tt_hot
     - 1.2 V
     - 0.3498
     - 0.3512
     - 70

Performance
-----------

The table holds every row of ``signoff run signoff/indfold.toml`` from the CI run of 2026-12-21 on
commit b9dc612, on transistors with the extracted mixer core and the other blocks as schematics, at
the five corners (image rejection: 20 fixed-seed mismatch samples at each of -40, 27 and 105 C, tt,
1.2 V; the loop's offset: 20 samples at tt). The two model rows compare the Verilog-A model, fitted
at each corner, with the same transistors. The first rows are the specification's, the later ones
the project's own from the design review. The core's own row comes from ``signoff run
signoff/mixer_core.toml`` in the same CI run: 5.48 dB at ss_hot to 5.96 dB at tt against 4.8 dB. No
trim is used, so every figure is untrimmed.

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
     - 26.28
     - dB
     - tt
     - 26.28
     - 26.28
     - met, extracted core
   * - Conversion gain, available source voltage to each differential IF output (lower of I and Q), 20 MHz IF
     - at least 18
     - 24.96
     - dB
     - ff_cold
     - 24.96
     - 26.56
     - met, extracted core
   * - DSB noise figure, .noise estimate with the switches held at each LO phase
     - at most 6
     - 4.711
     - dB
     - ss_hot
     - 4.315
     - 4.711
     - met, extracted core
   * - DSB noise figure at typical (stretch)
     - at most 4
     - 4.322
     - dB
     - tt
     - 4.322
     - 4.322
     - missed (stretch row, gates nothing), extracted core
   * - Input reflection, worst from 2.400 to 2.4835 GHz, schematic LNA with its pad and ESD load
     - at most -10
     - -22.497
     - dB
     - ss_hot
     - -26.583
     - -22.497
     - met, extracted core
   * - Image rejection, worst fixed-seed mismatch sample at -40, 27 and 105 C and 1.2 V
     - at least 30
     - 41.14
     - dB
     - tt temp=105 sample 17
     - 41.14
     - 58.51
     - met, extracted core
   * - Input 1 dB compression point, available source power
     - at least -25
     - -23.43
     - dBm
     - ss_hot
     - -23.43
     - -19.48
     - met, extracted core
   * - Supply power with the LO running, at typical and 1.2 V
     - at most 20
     - 16.08
     - mW
     - tt
     - 16.08
     - 16.08
     - met, extracted core
   * - IF load and buffers into 2 pF: largest minus smallest gain from 2 to 20 MHz
     - at most 0.5
     - 0.02474
     - dB
     - ss_hot
     - 0.00954
     - 0.02474
     - met, extracted core
   * - Bias start-up: time from the end of a 5 us supply ramp until the reference current stays within 2 % of its settled value, with the start-up branch off
     - at most 10
     - 0.0035
     - us
     - ff_cold
     - 0
     - 0.0035
     - met, extracted core
   * - Ringing 20 to 25 ns after a kick at the RF input, relative to its first peak, switches held at an LO phase and with all held off
     - at most -40
     - -101.6
     - dB
     - ff_cold
     - -106.2
     - -101.6
     - met, extracted core
   * - Verilog-A model's conversion gain against the transistors, larger of I and Q
     - at most 1
     - 0.06427
     - dB
     - ff_hot
     - 0.03279
     - 0.06427
     - met, model against extracted core
   * - Phase margin of the IF level loop, series voltage injection with the switches held at an LO phase
     - at least 60
     - 71.516
     - deg
     - ff_cold
     - 71.516
     - 79.568
     - met, extracted core
   * - Phase margin of the loop that holds the RF pair replica's drain near the pair's, series voltage injection at the replica's gate
     - at least 60
     - 85.026
     - deg
     - ff_hot
     - 85.026
     - 94.928
     - met, extracted core
   * - IF level loop offset from its 7/24.06 VDD target, worst of 20 mismatch samples, the loop's cells around a linear stand-in for the receiver
     - at least -3, at most 3
     - 1.6368
     - mV
     - tt sample 5
     - -0.82488
     - 1.6368
     - met, extracted core
   * - Lowest quad IF level, running LO, settled
     - at least 0.31
     - 0.3144
     - V
     - ss_cold
     - 0.3144
     - 0.3844
     - met, extracted core
   * - Highest quad IF level, running LO, settled
     - at most 0.39
     - 0.386
     - V
     - ff_hot
     - 0.316
     - 0.386
     - met, extracted core
   * - Supply power once the IF level has settled, at typical and 1.2 V
     - at most 20
     - 16.06
     - mW
     - tt
     - 16.06
     - 16.06
     - met, extracted core
   * - Supply minus the highest mean switch gate voltage
     - at least 50
     - 469.1
     - mV
     - ff_cold
     - 469.1
     - 561.1
     - met, extracted core
   * - M1 current over 40 times its replica's, RF source at 0 V DC
     - at least 0.9, at most 1.1
     - 1.013
     -  
     - ff_hot
     - 1.001
     - 1.013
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
     - 89.83
     -  
     - ss_hot
     - 89.83
     - 89.86
     - met, extracted core
   * - IFQ phase minus IFI phase for RF above the LO, 2 MHz IF
     - at least 85, at most 95
     - 89.86
     -  
     - tt
     - 89.86
     - 89.86
     - met, extracted core
   * - Conversion gain at least 2 dB over the 18 dB floor at every corner
     - at least 20
     - 24.96
     - dB
     - ff_cold
     - 24.96
     - 26.56
     - met, extracted core
   * - DSB noise figure estimate at ss_hot
     - at most 5.5
     - 4.711
     - dB
     - ss_hot
     - 4.711
     - 4.711
     - met, extracted core
   * - Input 1 dB compression at least 1 dB over the specification's -25 dBm at every corner
     - at least -24
     - -23.43
     - dBm
     - ss_hot
     - -23.43
     - -19.48
     - met, extracted core
   * - Verilog-A model's conversion gain with the gain testbench's stimulus, lower of I and Q
     - at least 18
     - 25
     - dB
     - ff_cold
     - 25
     - 26.63
     - met, model
   * - Held-phase guard of the ifflat testbench, 1 when every held gate and switch copies the running transient
     - at least 1
     - 1
     -  
     - tt
     - 1
     - 1
     - met, extracted core

Every row is met except the stretch row nf_stretch, which gates nothing: the noise estimate at tt
reads 4.32 dB against its 4 dB, after the LNA gain and the RF pair current were traded for the own
rows p1db_margin and for power at typical and 105 C (doc/failures.rst). The run of
signoff/indfold.toml ends in ``SIGNOFF OPEN``, with the divider's and the filter's missed rows on
signoff/pending, as README.md says. The rows of this table that the ten crossed testbenches read
also hold at the six crossed corners, again except nf_stretch and with the image rejection of the
nominal circuit (doc/corners.rst). The 2 MHz, model and loop offset rows were not run there.

.. image:: plots/corners.png

.. image:: plots/compression.png

.. image:: plots/noise.png

The plots are drawn by ``make plots`` (``doc/plots/make_plots.py``) from the records of the same run.

LO divider
----------

lo_divider (circuits/lo_divider.spice) takes the VCO's differential output at twice the LO and
gives the four LO phases at the front end's LO pins. circuits/indfold_rx.spice joins it to the front
end, with the divider's tail current taken from the bias cell's constant-gm core.

Two CML latches in a loop divide LO2 by two. Each latch has 1.14 kohm rppd loads and a 15-replica
NMOS tail (0.75 mA at tt), and both latches' clock pairs take LO2 through MIMs of 24 um square
(0.86 pF), which pass about 0.93 of LO2 to their gates. The master gives I and the slave Q, half
an LO2 period later, so Q lags I by 90 degrees by wiring. Each of the four latch outputs drives its
own chain: a class-AB input stage whose NMOS gate sits at a reference and whose PMOS gate is
self-biased from its output, an AC-coupled slicer self-biased at its trip point, and a taper of 2.5
to 3 into the pin. Weak cross-coupled inverters between the two slicers of a phase pull
their edges together, which holds each pin near 50 % duty. The operating point leaves both latches
balanced, so the testbenches start them off balance, and noise does the same on silicon.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - LO2P, LO2N
     - input
     - twice the LO, 4.800 to 4.963 GHz, AC-coupled inside the divider; the testbenches drive a
       sine of 0.2 V peak on each side through 50 ohm
   * - LOIP, LOIN, LOQP, LOQN
     - output
     - 0 to VDD square waves at the LO, Q lagging I by 90 degrees, into the front end's LO pins
   * - IDIV
     - input
     - 50 uA at tt from the bias cell (five units of its constant-gm core)
   * - VDD, VSS
     - supply
     - the front end's

indfold_rx_if, the receiver with its divider up to the followers, has the ports RFIN, LO2P, LO2N,
IFIP, IFIN, IFQP, IFQN, VDD and VSS.

The divider's rows are read by the divider testbench at the receiver's LO pins, with the whole front
end as their load, over the last 16 LO2 periods of a 14 ns transient. The row divider_hold reads the
dividerhold testbench, the same circuit for 80 ns, in every 16 LO2 periods from 5 ns, with fast
transistors on 1.08 V at 105 C (the crossing ff_hot_1v08 of doc/corners.rst). The receiver
rows come from the rxgain testbench, the gain testbench's RF tone and IF loads with the divider in
place of the bench LO, read over one IF period from 115 to 165 ns. The divider is a schematic and
the mixer core is its extraction (``signoff sim signoff/indfold.toml BENCH`` of the divider,
dividerhold and rxgain testbenches on commit 133016a).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - where
     - range
     - status
   * - LO cycles per LO2 cycle, LO2 at 4.8815 GHz (lo_division)
     - 0.5
     - 0.5
     - every corner
     -
     - met
   * - LO cycles per LO2 cycle, LO2 at 4.6 and 5.2 GHz (divider_ratio)
     - 0.5
     - 0.5
     - every corner
     -
     - met
   * - LO cycles per LO2 cycle in every 16 LO2 periods of 80 ns, LO2 at 4.800 and 4.963 GHz, fast
       transistors at 1.08 V and 105 C (divider_hold)
     - 0.5
     - 0.5
     - ff_hot at 1.08 V
     -
     - met
   * - I/Q phase error at the LO pins (lo_iq_error)
     - within 1 degree
     - -0.376 degrees
     - ss_cold
     - -0.376 to -0.078 degrees
     - met
   * - I/Q phase error, worst of 20 mismatch samples at 27 C (lo_iq_error_mismatch)
     - within 1 degree
     - -4.17 degrees
     - sample 1
     - -4.17 to 2.32 degrees
     - missed, on signoff/pending
   * - duty cycle at the LO pins (lo_duty_low, lo_duty_high)
     - 48 to 52 %
     - 49.09 %, 51.88 %
     - ss_cold, ff_hot
     - 49.09 to 51.88 %
     - met
   * - 10 to 90 % edge at the LO pins (lo_edge)
     - at most 50 ps
     - 82.1 ps
     - ss_hot
     - 34.8 to 82.1 ps (50.1 ps at tt)
     - missed, on signoff/pending
   * - divider power at tt (divider_power)
     - at most 6 mW
     - 14.3 mW
     - tt
     -
     - missed, on signoff/pending
   * - receiver conversion gain with the divider (rx_cg)
     - at least 20 dB
     - 24.99 dB
     - ff_cold
     - 24.99 to 26.77 dB
     - met
   * - IFQ phase minus IFI phase with the divider (rx_quadrature)
     - 85 to 95 degrees
     - 89.64 degrees
     - ss_hot
     - 89.64 to 89.91 degrees
     - met
   * - receiver image rejection, worst of 10 mismatch samples at 27 C (rx_irr)
     - at least 30 dB
     - 30.99 dB
     - sample 1
     - 30.99 to 55.21 dB
     - met
   * - quad IF level with the divider, settled (rx_vif_low, rx_vif_high)
     - 0.31 to 0.39 V
     - 0.3140 V, 0.3858 V
     - ss_cold, ff_hot
     - 0.3140 to 0.3858 V
     - met
   * - receiver power with the divider at tt (chain_power)
     - at most 23 mW
     - 29.45 mW
     - tt
     -
     - missed, on signoff/pending
   * - receiver power with the divider at tt (chain_power_stretch)
     - at most 20 mW
     - 29.45 mW
     - tt
     -
     - missed, stretch row

The I/Q phase error under mismatch, the edge, the divider's power and the chain's power stand on
signoff/pending, with their attempts in doc/failures.rst. At 1.08 V the drivers are slower than the
pins need, and the pins and latches alone draw 6.0 mW at tt. The receiver's own figures hold with
the divider: the conversion gain reads 24.99 to 26.77 dB over the corners, and the image rejection
holds 30 dB in the worst of 10 mismatch samples, although the divider testbench's phase error
reaches 4.2 degrees in its worst sample. The division holds over 80 ns at LO2 of 4.800 and 4.963 GHz
at the five corners and at the six crossings of doc/corners.rst, and from 4.4 GHz up at fast
transistors on 1.08 V and 105 C (dividerhold testbench, commit 133016a).

The divider's operating point leaves its pins near the supply. From there the quad gates' coupling
capacitors must recharge to their running mean once the divider starts, and the IF level settles
about 30 ns later than from the bench LO's mid-supply start. The rxgain testbench starts the pins
from mid-supply, as the gain testbench starts its LO.

Channel filter
--------------

channel_filter (circuits/channel_filter.spice) takes the four IF outputs and passes the wanted
channel at +2 MHz, where IFQ leads IFI, with a -3 dB width of 1 MHz, and rejects the image side at
-2 MHz. It follows the complex band-pass of "Design Examples of CMOS RF Transceivers" (section 5.2):
a fifth-order Butterworth low-pass with a 0.5 MHz cutoff, built as a leapfrog gm-C ladder on each of
the I and Q paths and shifted to 2 MHz by transconductors from each node of one path into the same
node of the other. Unlike that prototype it is tuned on the chip, so it holds its centre at the five
corners of the sign-off with no trim. At the crossing ss_bcs (doc/corners.rst) the tuning loop sets
the centre above 2.1 MHz, and there and at ff_hot_1v08 the common gm/C error exceeds 3 %.

Each path's five integrator nodes are fully differential, with a floating cap_cmim and the PMOS
loads and common-mode loop of filter_cmfb. Node 1 works at 100 uS and nodes 2 to 5 at 25 uS. The
tuned transconductor (filter_gm) is a degenerated NMOS pair with rppd, a triode NMOS across the
degeneration whose gate is the tuning line vtune, a cascode on each output and NMOS sinks, built of
units of 25 uS at 10 uA a side, every device of half-unit fingers so that the cells' ratios hold in
weak inversion. The shift cells (10, 6.5, 8, 6.5 and 2.5 units) set each node's capacitance to their
Gm over 2 pi times 2 MHz, so that the ladder's g values are met within 1.1 %. The input
transconductor (filter_gm_in, 0.17 mS) is fixed, and takes the front end's level at its own P1dB on
0.1 mA a side. Node 1 carries a quarter of the output's level, so that a blocker 3 MHz away, which
the first node barely filters, stays inside the cells' linear range, and node 2 takes the gain back.

The tuning loop (filter_tuning) servoes a master of filter_gm cells to a switched-capacitor
resistor clocked by REFCLK, so that a unit's Gm equals 16 MHz times C_ref over its unit count, and
the centre and the width follow a capacitor ratio. Its two non-overlapping phases come from CMOS
gates inside the block. The master's inputs are taps of a resistor string centred where the
filter's nodes sit, and the reference capacitor is charged from a second string of the same
segments near 0.82 VDD, where its switches conduct at ss_cold. A two-stage amplifier integrates
the charge balance onto vtune through a 2 pF hold capacitor.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - IFIP, IFIN, IFQP, IFQN
     - input
     - the front end's follower outputs, about 0.72 to 0.84 V of common mode, into the input pair's
       gates (40 um2 each, about 0.4 pF by their area, not simulated)
   * - OIP, OIN, OQP, OQN
     - output
     - the filtered I and Q, each into 1 pF, common mode about 0.58 VDD less 20 to 50 mV
   * - REFCLK
     - input
     - the radio's 16 MHz reference, 0 to VDD
   * - IFILT
     - input
     - 10 uA at tt from the bias cell's constant-gm core (one unit)
   * - VDD, VSS
     - supply
     - the front end's

indfold_rx joins the divider, the front end and the filter, with the ports RFIN, LO2P, LO2N, REFCLK,
OIP, OIN, OQP, OQN, VDD and VSS. indfold_rx_if is the same receiver without the filter, with the
IF outputs as its ports, which the rxgain testbench uses.

The tuning loop runs only in a transient. The tuning testbench starts it from power-up at every
corner and reads its settling time and the master's gm against f_ref C_ref on a static copy. The
filter testbench first runs the loop alone (benches/tuning_alone.sp, with the bias cell and the
filter's bias, started near the states that it settles to at the corner, and a 5 Mohm resistor
across the master node that gives the operating point a defined node difference) for 7 us, or
12 us if the last 0.5 us moved vtune by 1 mV or more. It then drives the filter's vtune pin from
the bench source vhold (benches/filter_sources.inc) at that level with the clock stopped, and runs
the AC, common-mode, noise and blocking analyses in one deck (benches/filter_held.sp, run by
benches/filter_held.py). This is the method of the held LO phases. The common-mode loops are
measured on the I path, whose netlist and operating point the Q path repeats. The mismatch samples
of the image row hold vtune at the loop's typical level (0.6623 V), because the loop moves I and Q
together. The filter is driven through the front end's real followers, each behind a stand-in of
its quad's load (RL and 1 pF) and fed from the bias cell.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - where
     - range over the corners
     - status
   * - centre of the pass band (IFQ leading IFI)
     - 2.0 MHz +- 5 %
     - 1.947 MHz
     - ss_cold
     - 1.947 to 2.030 MHz
     - met
   * - -3 dB bandwidth
     - 1.0 MHz +- 10 %
     - 0.893 MHz
     - ff_hot
     - 0.893 to 0.986 MHz
     - missed at ff_hot, on signoff/pending
   * - rejection at 1 MHz
     - at least 25 dB
     - 26.4 dB
     - ff_hot
     - 26.4 to 28.8 dB
     - met
   * - rejection at 3 MHz
     - at least 25 dB
     - 25.3 dB
     - ff_hot
     - 25.3 to 32.9 dB
     - met
   * - rejection at 0 MHz
     - at least 45 dB
     - 55.6 dB
     - ff_hot
     - 55.6 to 60.2 dB
     - met
   * - rejection at 4 MHz
     - at least 45 dB
     - 55.2 dB
     - ff_hot
     - 55.2 to 62.5 dB
     - met
   * - image rejection at -2 MHz, 20 mismatch samples at 27 C
     - at least 45 dB
     - 46.5 dB
     - sample 8
     - 46.5 to 70.5 dB
     - met
   * - common gm/C error (centre against 2 MHz)
     - within 3 %
     - -2.64 %
     - ss_cold
     - -2.64 to 1.49 %
     - met
   * - chain noise figure estimate, wanted sideband
     - at most 6 dB
     - 15.73 dB
     - ff_hot
     - 13.18 to 15.73 dB
     - missed, on signoff/pending
   * - compression of a 2 MHz tone by a blocker at 5 or -1 MHz
     - at most 1 dB
     - 2.34 dB
     - ss_cold
     - 0.73 to 2.34 dB
     - missed at ss_cold and ss_hot, on signoff/pending
   * - phase margin of the nodes' common-mode loops
     - at least 60 degrees
     - 61.0 degrees
     - ff_cold
     - 61.0 to 71.2 degrees
     - met
   * - phase margin of the tuning loop (branch averaged)
     - at least 60 degrees
     - 60.8 degrees
     - ff_cold
     - 60.8 to 86.2 degrees
     - met
   * - tuning loop settling from power-up to 1 mV
     - at most 13 us (own)
     - 10.7 us
     - ss_hot
     - 4.3 to 10.7 us
     - met
   * - filter power with its tuning loop at 1.2 V
     - at most 5 mW
     - 3.37 mW
     - tt
     - 
     - met

The figures come from the CI run of 2026-12-22 on commit 4bb0eb1: the filter testbench at the five
corners, the filterimage testbench for the mismatch samples, and the tuning and tuningloop
testbenches, with the filter and its tuning loop as schematics and the front end's mixer core from
its extraction. The filter's gain from its inputs to OI at 2 MHz reads 6.5 to 11.9 dB and its own
noise 34 to 56 nV/rtHz referred to that gain. The tuning testbench reads the master's gm against
f_ref C_ref within -3.6 to +2.9 % on an ideal 10 uA bias, and the loop draws 0.09 to 0.13 mW.

.. image:: plots/filter.png

The filter's gain from its inputs to OI in the pass band is 6.2 to 11.8 dB over the corners,
under the 12 dB of the reference design, because node 1's termination is set for the extra
conductance of the input transconductor's loads, which falls with temperature. In band, the
filter's output clips near 0.225 V differential peak at ss_cold on 1.08 V, and a 2 MHz tone
compresses by 1 dB at about 88 mV differential peak at its input (a run of the blocking
testbench's deck at ss_cold with the blocker off and the wanted tone raised, not a row). With the
front end's 25 dB of conversion gain that puts the chain's in-band input P1dB near -36 dBm. A
constant-envelope signal that strong is limited downstream anyway. The filter's linearity row is
the blocking test above.

The whole receiver runs on transistors outside CI with ``make chain`` (benches/chain.sp through
corners/chain.toml at tt, LO2 at 4.88 GHz, RF at -60 dBm 2 MHz above the LO and then 2 MHz below
it, read by benches/chain_post.py). Its record, from commit 8c363d4, whose circuits are those of
4bb0eb1, with the divider's earlier LO2 coupling MIMs of 12 um:

- The wanted run took 93 minutes of one core for its 4 us. The tuning loop, started from its
  typical states, had not settled by its end: vtune fell from 0.662 V to 0.43 V in the first
  1.5 us and stood at 0.683 V, still rising, at 4 us. The filter was therefore off its band, and
  the chain read 26.2 dB at OI and 23.6 dB at OQ from the available source voltage, against about
  35 dB for the front end's 26 dB and the filter's 9.5 dB in its rows. This is a failed record,
  not a figure of the chain.
- The image run was started beside it from the same commit and was stopped after 33 minutes of
  one core, once the wanted run showed the loop unsettled, so the chain's image rejection is not
  measured.

A record that stands needs the loop held at its level for the run's first microseconds, or a run
of about 15 us, about 6 hours of one core each.

Using the front end with the divider or with an external LO
-----------------------------------------------------------

With the divider and the filter, instantiate indfold_rx, drive LO2P and LO2N from the VCO buffer
through AC coupling of your own or directly, with at least 0.2 V peak on each side, and REFCLK from
the radio's 16 MHz reference. That level divides, and holds the division over 80 ns, at 4.800
and 4.963 GHz at the five corners and the six crossings of doc/corners.rst. It also divides at 4.6
GHz at the five corners and at ff_hot_1v08, but not at ss_bcs; the other crossings were not run
there. Without the filter, instantiate indfold_rx_if. The divider takes its bias from the front
end's bias cell, so it needs no other pin, and it adds its power (14.3 mW at tt) to the front
end's.

With an external quadrature LO, instantiate indfold and drive LOIP, LOIN, LOQP and LOQN with 0 to
VDD square waves at 50 % duty, Q lagging I by 90 degrees, through 50 ohm or a driver of your own.
The specification's rows are measured that way. In indfold the bias cell's divider output is tied
to its source and draws nothing.

Drawn mixer core
----------------

The mixer core is drawn by ``layout/mixer_core.py`` (``make layout``) from the kit's PCells, and
every testbench simulates its extraction (Magic, capacitance only) in place of its schematic. The
other blocks stay schematics. ``signoff run signoff/mixer_core.toml`` runs the kit's DRC, LVS against
circuits/mixer_core.spice and the extraction, and holds the core's own gain from the RF pair's gate
through the followers to at least 4.8 dB at tt, ss_hot and ff_cold.

.. image:: plots/layout.png

The layout cell measures 21,340 um2 (CI run of 2026-12-21 on commit b9dc612). Its matching is drawn as follows.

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
     - four alike columns, one per LO phase, each with two 14.4 x 18.4 um MIMs and its rppd beside them
     - differences between the phases' coupling ratios and corners
   * - neutralizing MIMs
     - one each side of the pair, B to M3's gate on the right and A to M4's gate on the left
     - left-right asymmetry of the drain nodes

The labelled inner nets (a, b, t, g3, g4, gip, gin, gqp, gqn) are the ones the testbenches read.
The extraction adds 427 fF of wiring capacitance (``mixer_core.wiring_fF`` of the mixer_core
sign-off run in the CI run of 2026-12-21 on commit b9dc612). In the CI run on commit ffd371f, before
the coupling MIMs grew, most of its 416 fF lay on the tail node (57 fF), the drain nodes A and B
(50 fF each), the IF nodes (39 to 45 fF) and the switch gate lines (34 to 38 fF each).

How the figures are measured
----------------------------

Conversion gain is counted from the available source voltage (half the source EMF) to each
differential IF output and is the lower of I and Q. It is fitted over the last IF period of a
transient with the RF tone 20 MHz above the LO (121 LO cycles per IF period), once the IF load and
followers are shown flat within 0.5 dB from 2 to 20 MHz. The 2 MHz figure (function_tt) is the same
run with the LO 2 MHz below the tone. A figure is refused when the two halves of its IF period
differ by more than 0.05 dB or 0.3 degree, or when the IF record ends before the stop time that the
testbench writes beside it. The LO starts from mid-supply and nothing else is held, so the IF level
loop must first raise the quad gate bias. The 20 MHz window therefore opens at 65 ns, and the p1db
testbench's first step, the small-signal reference, runs to 115 ns for the same reason. The IF level, the gate bias and the settled power are
read by the level testbench, 150 to 200 ns after the LO starts.

After the LO starts, the IF common mode settles within 1 mV of its final level in 67 ns at
tt and in 48 to 95 ns over the five corners (figure if_settle_ns of the level testbench, CI run of 2026-12-21 on commit b9dc612,
extracted core).

The noise figure is an estimate from ngspice's .noise, because ngspice has no periodic noise
analysis. The switches are held, through their gate-bias pins, at the gate levels that each of the
four quadrature LO states gives in a running transient, read 91 ns after the LO starts, once the
IF level loop has settled. Each pin is joined to the loop's output
vbsw for that transient and driven from its own source for the held analyses, so the IF level loop
is open there and cannot pull the held on-currents toward the running mean. A .noise run at 2.44 GHz on the drain nodes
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
point low: at tt, on an earlier circuit, the gain testbench at -21 dBm compressed by 1.44 dB, which
put the 1 dB point near -22.8 dBm where the row read -23.16 dBm (see failures.rst). With the IF
level loop the row reads -20.89 dBm at tt, between the -20 and -15 dBm steps.

Image rejection is computed from the I and Q gain and phase error of one transient, with an exact
quadrature LO, in 20 fixed-seed mismatch samples at -40, 27 and 105 C and 1.2 V.

At tt the noise estimate of 4.32 dB splits into these added noise factors (noise testbench of the
same run, extracted core): pad and Lg loss 0.21, LNA devices and load 0.31, RF pair and tanks 0.08,
switches 0.83, gate bias and the bias cell 0.03, load resistors 0.08, the IF level loop's sense
resistors 0.001 and followers 0.16. The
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
   * - the receiver in small signal, the quad gates on the IF level loop's output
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

At every corner the model's gain lies within 0.07 dB of the transistors' (model testbench of the CI
run of 2026-12-21 on commit b9dc612). Its compression point lies within 0.4 dB of the p1db row,
pessimistic at ss_hot and optimistic at the other corners, because the model's tanh compresses more
gently than the switches, which cut off once the RF current's peak reaches their plateau current. The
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
     - 26.31
     - 26.27
     - 0.049
     - -20.49
     - -20.89
   * - ss_cold
     - 25.15
     - 25.12
     - 0.033
     - -21.68
     - -22.01
   * - ss_hot
     - 26.29
     - 26.24
     - 0.049
     - -23.56
     - -23.43
   * - ff_cold
     - 25.00
     - 24.96
     - 0.040
     - -19.09
     - -19.48
   * - ff_hot
     - 26.63
     - 26.56
     - 0.064
     - -20.47
     - -20.60

The fitted parameters at tt are rin 49.1 ohm, lin 7.37 nH, cin 577 fF, a_lna 10.5 (peak) at f_lna
2.386 GHz with q_lna 3.23, vsat_lna 0.195 V, vsat 0.440 V, vlo 1.131 V, clo 283 fF, g_mix 4.16,
f_if 334 MHz, rout 249 ohm, vcm 0.787 V and idd 13.4 mA (cards from the CI run on commit b9dc612). The model testbench takes about two minutes a corner in CI. The records too long for CI (the whole compression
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
