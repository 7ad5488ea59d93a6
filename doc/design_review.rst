Design review
=============

The plan was reviewed before any design work, and a second review read the plan and the
specification again. The table keeps each finding in short form, with the fix that the design carries,
the testbench or run that covers it, and its status. A row is closed only once its run has passed.
Statuses name the run that showed them, and whether the mixer core was a schematic or its
extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - DR1
     - serious
     - The quad gates are AC-coupled, so the operating point of .noise, .ac and the held testbenches
       puts every gate at its bias whatever the LO pins hold, and the four LO states collapse into one.
     - mixer_core brings out one gate-bias pin per LO phase (vbip, vbin, vbqp, vbqn). The held
       testbenches read each gate's on and off plateau from their own transient (benches/held.ctl) and
       offset each pin from the bias cell's output by that level through the core's own 5 kohm bias
       resistor.
     - noise, s11, ifflat and ring check every held state through nets (see R1) and withhold their
       figures unless each on switch is within 10 % of its running on-current and the off switches
       under 1 %.
     - closed: the held guards pass in noise, s11, ifflat and ring at every corner on the extracted core (CI run of 2026-12-21 on commit ed960a4); the largest on-current error over the corners is 5.2 %
   * - DR2
     - serious
     - The drain coils ground nodes A and B at the IF, so every conducting switch puts its whole
       channel noise into RL. With 14 dB of LNA gain the estimate was 6.6 to 7.7 dB at ss_hot.
     - Gain ahead of the switches (LNA 20 dB, RF pair 3 mA each), the noise kept per device group,
       one bias rppd per LO phase. The switches' flicker noise, which the review did not count,
       dominated at 2 MHz and set L = 0.5 um (see failures.rst).
     - noise prints each group's added noise factor; own row nf_ss_hot (5.5 dB at ss_hot).
     - closed: 4.51 dB at ss_hot, 3.93 dB at tt (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR3
     - serious
     - A replica gives the gate's mean, not its on level. The mean is VA - VSG_on + k VDD / 2, which
       exceeds VDD at ff_hot for k above 0.81.
     - k = 0.64 (310 fF MIM against the switch gate). The bias cell's replica switch, diode
       connected with its source at the drain node's DC level, gives the on level, and a lift of
       0.317 VDD at tt across 19.75 RL units gives the mean. A share of the lift current grows with
       VDD - VSG, so the lift follows the supply and the fast corners.
     - gain prints each gate mean; own row gate_headroom (at least 50 mV under VDD at every corner).
     - closed: the gate means sit 488 mV or more under VDD, ff_cold the closest (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR4
     - serious
     - Switch current from the constant-gm current moves VIF from 0.2 V cold to 0.5 V hot.
     - A V/R reference copies 0.29 VDD onto 14 RL units with an amplifier loop, and the replica
       carries 2.375 times that current, so VIF follows VDD.
     - gain prints VIF; own rows vif_low and vif_high (0.31 to 0.39 V at every corner).
     - closed at the five corners: 0.311 V at ss_hot to 0.362 V at ff_cold (CI run of 2026-12-21 on commit ed960a4, extracted core), after the lift took a share that grows with VDD - VSG (failures.rst); missed at four crossed corners, which stand on signoff/pending
   * - DR5
     - serious
     - A coil Q law that the specification does not give, and a high-Q LNA load that detuned at the
       MIM corners, put CG at 17.5 dB at ss_hot.
     - Coils are Q = 10 at every temperature (circuits/coil.spice). The LNA load has a loaded Q near
       2.7 with a 245 ohm rppd, and the fold tanks take part of their capacitance from thin-oxide MOS.
     - gain at five corners; own row cg_margin (at least 20 dB at every corner).
     - closed: 26.63 to 27.47 dB over the corners, 0.84 dB of spread (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR6
     - moderate
     - A pessimistic compression rule, and steps that stopped at -15 dBm, above which a low-gain
       corner never compressed by 1 dB.
     - p1db steps from -45 to -5 dBm in one transient and fails rather than extrapolates
       (meas/compression.py).
     - p1db at five corners, printing last_step_compression_db.
     - closed: -24.82 to -20.23 dBm, each run compressed by at least 14.9 dB at -5 dBm (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR7
     - moderate
     - With no DC block the 50 ohm source at 0 V held M1's gate near 0 V, and every gain row was dead.
     - 6 pF DC-block MIM at the LNA input, M1 biased through a 39 kohm rppd from a replica of the whole
       cascode.
     - gain and s11 print m1_bias_ratio; own rows m1_bias and m1_bias_s11 (0.9 to 1.1).
     - closed: 1.001 to 1.014 in both testbenches (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR8
     - serious
     - With the switches off, tank A is unloaded and the RF pair's Miller conductance nearly cancels
       its loss at ff_cold.
     - Each RF device is neutralized by a MIM equal to its Cgd from the opposite drain node.
     - ring at every corner, held at one phase and with every switch off.
     - closed on the extracted core: -100.3 dB or less at every corner (CI run of 2026-12-21 on commit ed960a4)
   * - DR9
     - moderate
     - Gear with 20 to 40 ps steps damps a sustained 2.44 GHz oscillation, so the ring row reads stable.
     - The ring transients use trap integration with a 2 ps step limit.
     - ring_post.py refuses a figure unless the lone RLC tanks kicked in the same transient read
       -6.7 +- 1 dB (Q = 200) and under -40 dB (Q = 10).
     - closed: both lone tanks read within their bounds in every ring run (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR10
     - serious
     - A strong-inversion constant-gm core settles at 0.46 to 0.6 of typical at ss_cold, and a stuck
       start-up branch or a relaxing reference still passed.
     - The core runs in weak inversion (ratio 16). startup prints t_start_us only when the last 5 us
       vary under 1 %, the start-up branch carries under 1 % and the settled current is at least 0.3
       of typical.
     - startup at five corners, printing startup_ratio and startup_branch_pct.
     - closed: settled current at ss_cold 0.66 of typical, start-up branch under 1e-10 of the reference (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR11
     - moderate
     - The CPU table had no margin and left out checks and reruns.
     - The gain transient stops at settling plus two IF periods with a coherence guard (0.05 dB,
       0.3 degree between the last two periods).
     - CI wall time and each testbench's CPU time at tt (table below).
     - open: CI took 60 minutes on 8 cores with the extracted core and the model against the 30-minute aim (CI run of 2026-12-21 on commit ed960a4, shared with a sweep), and 50 minutes alone on commit ffd371f (R2, table below)
   * - DR12
     - moderate
     - The model fault sat where the model's block runs could not see it.
     - The model fault is a mistyped IF load resistor in mixer_core, caught by the own row model_cg.
     - replaced by R5, because the drawn core's schematic reaches no simulation.
     - closed by R5
   * - DR13
     - moderate
     - A minimum-width rppd RL gives 0.2 dB of I/Q gain sigma on its own.
     - RL is rppd 2 um wide, each switch has 24 um2 of gate.
     - irr, 20 mismatch samples at -40, 27 and 105 C (schematic until the core is drawn).
     - closed on the extracted core: worst sample 39.8 dB, 105 C sample 8 (CI run of 2026-12-21 on commit ed960a4)
   * - DR14
     - serious
     - A reversed Q output (swapped IFQP and IFQN, or LOQP and LOQN) passes every magnitude row and
       the image rejection, and the channel filter then selects the image.
     - The wanted tone lies at LO + IF with LO Q lagging LO I, so IFQ leads IFI by 90 degrees
       (datasheet, Ports). gain_post.py refuses a gain figure unless Q minus I is +90 +- 5 degrees.
     - gain and gain2m print quad_phase_deg; own rows quadrature and quadrature_2m (85 to 95).
     - closed: 89.8 degrees at every corner and at 2 MHz (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - DR15
     - serious
     - The V/R reference that sets the switch current is a feedback amplifier whose start-up and
       stability nothing checked; the gain testbench starts from a good operating point.
     - startup also requires the V/R current (2 %), vbsw, vbrf (10 mV) and the LNA's bias current to
       settle at their operating-point values, with the whole receiver loaded. vrloop measures the
       loop's phase margin and step overshoot.
     - startup at five corners; own row vr_stability (phase margin at least 60 degrees).
     - closed: V/R current and vbsw settle at their operating points at every corner, phase margin 75.1 to 77.9 degrees (CI run of 2026-12-21 on commit ed960a4, extracted core), and 75.0 degrees or more at the six crossings (doc/corners.rst)
   * - DR16
     - serious
     - A 5 us supply ramp can start the bias core through its gate-line capacitance even when the
       start-up branch is dead.
     - startup holds a second receiver on a steady supply with the core's gate lines initialised to
       the zero-current state (no uic, so no supply edge), and requires the same settled current.
     - startup prints static_start_ok and withholds t_start_us unless it holds, at every corner.
     - closed: static_start_ok at every corner (CI run of 2026-12-21 on commit ed960a4)

Review of the first landing
---------------------------

The landed receiver was read again as netlists, testbenches and waveforms before the core was drawn.
These findings were fixed with the drawn core, except R5, which concerns the model's circuit fault
and was taken with the model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - serious
     - The held testbenches read each switch's current with device probes inside mixer_core, which
       the extracted core renames, so noise, s11, ifflat and ring would stop or lose their guard.
       The noise testbench had never run the guard, and with its RF tone running during the held
       transient the old guard failed there (held current 1.10 to 1.12 of running).
     - The guard reads only the IF nodes ahead of the followers and the labelled gate nets. Each
       running on-current is rebuilt from its IF node's waveform, the node's impedance at 20 LO
       harmonics and the gate-to-IF capacitance measured at three times the LO. Each held
       on-current is the node's DC level over its load resistance. The noise testbench silences its
       tone while the held levels are read.
     - noise, s11, ifflat and ring print held_on_error_pct, held_off_pct and held_gate_offset_mv at
       every corner; the planted fault held_gate_level (an off gate held at its on level) must make
       ifflat withhold its figure at every corner.
     - closed on the extracted core: the guard passes in all 20 held runs (worst on error 5.2 %, off 0.07 %, gate offset 9.9 mV, CI run of 2026-12-21 on commit ed960a4); held_gate_level makes ifflat print held_guard_ok = 0, caught by the own row held_guard
   * - R2
     - moderate
     - CI took 41 to 50 minutes against its 30-minute aim before the drawn core. The 65 gain runs
       (174 s each at tt), p1db (771 s) and gain2m (996 s) set the time.
     - The gain testbenches start the LO from mid-supply, hold the bias lines until 24 ns and open
       their window at 25 ns. gain, gain2m and the core testbench use the trapezoidal rule at a
       10 ps limit with trtol=20. p1db runs seven steps in 465 ns and still fails rather than
       extrapolates. The drawn core keeps its fingers wide (4 um RF, 12 um switches), because the
       extraction simulates every finger.
     - CI wall time and each testbench's time (table below).
     - open: on the schematic (signoff sim, shared machine) gain fell from 175 to 66 s at tt and
       from 141 to 66 s at ss_hot, gain2m from 972 to 556 s, p1db from 990 to 473 s at tt, with cg
       moving by 0.003 dB or less and ip1db by 0.045 dB or less. irr moved by 0.48 dB on one sample,
       where the old window was itself 0.37 dB off a long settled run. The extracted core then made
       every transient about 2.5 times slower, and the second CI run of 2026-12-21 took 54 minutes on
       8 cores. With the model testbench and its fault the CI run on commit ed960a4 took 60 minutes
       (table below)
   * - R3
     - minor
     - The IF common mode drifted by 2.7 mV between the two measured IF periods at tt. The quad
       gates pull a net charge from vbsw when the LO starts, and vbsw recovers with a 60 ns time
       constant.
     - The testbenches hold vbsw and vpbuf at their operating point until 24 ns, 1 ns before the
       window, through a switch that is open during the measurement. No circuit changed.
     - gain and gain2m print if_cm_drift_mv.
     - closed: if_cm_drift_mv 0.18 at tt, 0.14 at ss_hot and 0.06 in gain2m (CI run of 2026-12-21 on commit ed960a4, extracted core)
   * - R4
     - minor
     - ``make plots`` imported matplotlib, which nothing installed.
     - matplotlib (and gdstk for the layout script) are in requirements.txt.
     - ``make plots`` after the CI install.
     - closed: ``make plots`` redrew the datasheet plots in the clean clone of the CI run of 2026-12-21
   * - R5
     - moderate
     - The model fault planned in DR12 (a mistyped IF load resistor in mixer_core) reaches no
       simulation once the core is drawn, because every testbench simulates the extraction and LVS
       does not compare resistor bodies.
     - The circuit fault that must move the model sits in a block that stays schematic: the LNA's
       load resistor Rd typed with a tenth of its length (tests/faults/lna_load.patch). The model
       testbench reads the LNA's gain from its own block run, so the model's gain falls with it.
     - the fault lna_load in signoff/indfold.toml (fails = spec:model_cg), rerun at every corner.
     - closed: lna_load makes model_cg read 14.60 to 15.64 dB at the five corners, so the row fails and the fault is caught (CI run of 2026-12-21 on commit ed960a4)
   * - R6
     - moderate
     - The RF pair is drawn as RF cells, which the extraction simulates cell by cell with more gate
       capacitance, while the neutralizing MIMs equal the schematic's Cgd.
     - The MIMs were kept at 4.4 by 4.4 um, because the ring row kept its margin on the extraction.
     - ring at ff_cold and ss_cold on the extracted core.
     - closed on the extracted core: ring residual -100.3 dB at ff_cold and -103.9 dB at ss_cold, -105.3 to -100.3 dB over the five corners (CI run of 2026-12-21 on commit ed960a4)

Review after the drawn core and the model
-----------------------------------------

The signed-off receiver was read again as netlists, testbenches and measurement code, with short
operating-point runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R7
     - serious
     - gain, gain2m and p1db held vbsw and vpbuf through ideal switches and a 1 nF store until 24 ns,
       on nets between blocks of the IP, and the time that the IF level needs after the LO starts
       appeared nowhere.
     - The hold is gone. The three testbenches start the LO from mid-supply and settle on their own.
       Their differential figures read within 0.011 dB of a settled window, so the gain window still
       opens at 25 ns. The IF level, the gate bias and the settled power come from the level
       testbench, averaged 300 to 350 ns after the LO starts, which also prints the settling time.
       Read settled, the IF level at ss_hot fell under its floor, and the lift lost a quarter unit
       (failures.rst). The sources that stay on IP nets are the specification's methods: the held
       gate-bias sources of the held-phase testbenches (DR1), the idle IF test currents of the held
       guard (R1), the AC currents of ifflat, the loop probe of vrloop (R8) and the initial
       condition of the static start (DR16).
     - level at every corner (if_settle_ns, if_cm_drift_mv, own rows vif_low, vif_high,
       gate_headroom, power_settled); gain prints if_cm_drift_mv over its window; the settling time in
       the datasheet.
     - STATUS_R7
   * - R8
     - moderate
     - vrloop injects current into the amplifier input, so it reads a loop gain 2.5 dB low, and at
       ff, 105 C, 1.08 V it hid the phase margin.
     - A series voltage injection in the loop testbench, with the IF level loop that takes over from
       the V/R reference.
     - the loop testbench at every corner and crossing.
     - open
   * - R9
     - moderate
     - The follower current is set by drain-voltage dependence rather than by the mirror ratio, so
       each follower runs 162 to 464 uA over the corners.
     - Match the mirror's VDS and size by geometry.
     - gain prints each follower's current at every corner.
     - open
   * - R10
     - moderate
     - The RF pair's bias replica is commented as one finger of 36 but is a 2 um device against 4 um
       fingers, runs at VDS = VGS, and the pair's current spreads from 1.99 to 4.12 mA.
     - Correct the comment and match the replica's VDS, or justify the spread.
     - gain prints the RF pair's current at every corner.
     - open
   * - R11
     - moderate
     - The post scripts anchored their window at the record's last sample, so a record cut at 110 ns
       of 125 ns was fitted partly before the window.
     - Each testbench whose record is fitted at its end writes its stop time below its tran line,
       and every post script and the model testbench refuse a record whose last sample is more
       than 1 ps from it (tone.require_stop). gain2m also writes the run's own last time before it
       resamples.
     - tests/test_gain.py: a 20 MHz record cut at 110 ns (2.2 IF periods) must fail, and so must a
       missing or garbled stop file; likewise for core, p1db, noise, level and the model.
     - STATUS_R11
   * - R12
     - moderate
     - p1db reads -24.82 dBm at ss_hot, 0.18 dB over its limit.
     - Trade conversion gain for compression.
     - own row p1db_margin (-24 dBm at every corner).
     - open

Review of the second-phase plan
-------------------------------

The second phase (sign-off cost, IF level loop, LO divider, complex channel filter, budgets) was
read by hand arithmetic against the specification. Each finding stays open until the block that
covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - serious
     - A filter input noise of 15 nV/rtHz would add 1.5 dB to the front end's 4.5 dB at ss_hot and
       leave the chain at 5.96 dB.
     - The row is the chain's noise figure estimate (at most 6 dB at every corner) and the filter's
       design target is 12 nV/rtHz, with the gain in its first section.
     - the filter's noise testbench with the front end's figures, at every corner.
     - open
   * - S2
     - serious
     - A transistor transient of the whole chain takes hours of CPU, more than any CI budget.
     - CI holds each block's rows with its real neighbours, and one chain run at tt is a make target
       outside CI, recorded whatever its result.
     - make chain; the divider's receiver rows at every corner.
     - open
   * - S3
     - serious
     - An inverter transconductor has about 0.1 V of overdrive at ss_cold on 1.08 V, under the front
       end's IF swing at its P1dB, and its gm cannot be raised by the supply.
     - Linear range from rppd degeneration, tuned by a triode MOS or a bias current.
     - the filter's rows and its compression row at ss_cold.
     - open
   * - S4
     - moderate
     - After the LO starts, vbsw must rise about 0.32 V into four gate networks, which an amplifier
       sized only for its bandwidth slews in 60 to 170 ns.
     - Keep the lift as a feed-forward path with the loop trimming around it, or give the loop
       amplifier 50 uA of output current, and budget the gain window from the measured settling.
     - the settling time after the LO's start; the CPU table.
     - open for the loop; the settling without it is measured by the level testbench (R7)
   * - S5
     - moderate
     - At ss_cold on 1.08 V the follower's headroom bounds the IF level at 0.38 V, and a 0.29 VDD
       target sits only 3 mV inside the window.
     - State the headroom bound and count the loop's offset against the window.
     - vif_low and vif_high at every corner and crossing.
     - open
   * - S6
     - moderate
     - The front end with the divider and the filter draws about 26 mW at tt, over 20 mW, which no row
       sees because the 50 ohm sources drive the LO.
     - An own row for the chain's power at its budget and a stretch row at 20 mW.
     - the chain's power rows at tt.
     - open

Testbench times
---------------

Each testbench's run time at tt, with eight runs sharing the eight cores, in three CI runs: the
CI run of 2026-12-20 (schematic core), the second CI run of 2026-12-21 (extracted core, before the
model) and the CI run of 2026-12-21 on commit ed960a4 (extracted core, with the model testbench and
its fault). The last one shared the machine with a ``make -j2 sweeps`` for most of its hour, so its
times run a little high. One ngspice run is one thread, so these are close to CPU times. The
extracted core lists every finger of the RF pair and the switches as a device (68 transistors where
the schematic has ten, and four dummy fingers), which costs about 2.5 times the schematic's time in
each transient and takes back most of what the shorter testbenches saved.

.. list-table::
   :header-rows: 1

   * - testbench
     - runs in CI
     - one run at tt, 2026-12-20
     - one run at tt, before the model
     - one run at tt, ed960a4
     - CPU minutes in the run, ed960a4
   * - gain
     - 5 corners and 60 mismatch samples
     - 174 s
     - 173 s
     - 150 s
     - 179
   * - gain2m
     - 1
     - 996 s
     - 1372 s
     - 1210 s
     - 20
   * - p1db
     - 5
     - 771 s
     - 814 s
     - 881 s
     - 74
   * - noise
     - 5
     - 238 s
     - 519 s
     - 504 s
     - 43
   * - model
     - 5, and 5 more for the planted fault lna_load
     -
     -
     - 216 s (274 s at most)
     - 19, and about 19 for the fault
   * - ring
     - 5
     - 72 s
     - 234 s
     - 312 s
     - 22
   * - s11
     - 5, and 5 more for the planted fault
     - 53 s
     - 128 s
     - 133 s
     - 10
   * - ifflat
     - 5, and 5 more for the planted fault
     - 39 s
     - 134 s
     - 148 s
     - 13
   * - startup
     - 5
     - 14 s
     - 46 s
     - 50 s
     - 4
   * - vrloop
     - 5
     - 2 s
     - 2 s
     - 1 s
     - 0
   * - core (mixer_core.toml)
     - 3
     -
     - 90 s
     - 68 s for the three
     - 3

In the CI run on commit ed960a4 the indfold configuration's rows took 3,009 s and its three faults
508 s, and the mixer_core configuration (DRC, LVS, extraction, its row and the layout fault) about a
minute, so CI took 60 minutes in all, against the 30-minute aim (384 CPU minutes in the rows). The
model testbench, whose fault reruns it at every corner, adds about 38 CPU minutes and stays under
five minutes a run. The 60 mismatch samples of the irr row still take close to half of the CPU
time, and p1db and gain2m set the tail. A repeat on commit ffd371f, which changed only documents,
plots and model cards, had the machine to itself. It gave the same figure for every row and took 50
minutes (rows 2,314 s, faults 581 s, model testbench 185 to 232 s a corner). Further cuts are open
under R2.
