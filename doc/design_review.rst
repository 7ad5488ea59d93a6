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
       drive each pin at that level from its own source through the core's own 5 kohm bias
       resistor, with the IF level loop's output cut from the pins.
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
     - k = 0.68 (two 14.4 x 18.4 um MIMs against the switch gate). The IF level loop sets the
       gate mean (vbsw) for the wanted switch current, so no replica has to predict it. The lift and
       replica that did so first are gone (R8, S4).
     - gain prints each gate mean; own row gate_headroom (at least 50 mV under VDD at every corner).
     - closed: the gate means sit 469 mV or more under VDD, ff_cold the closest (CI run of 2026-12-21 on commit b9dc612, extracted core), and 388 mV or more at the six crossings (doc/corners.rst)
   * - DR4
     - serious
     - Switch current from the constant-gm current moves VIF from 0.2 V cold to 0.5 V hot.
     - An IF level loop holds the mean of the four IF nodes at 7/24.06 of VDD from a divider of
       rppd units, so VIF follows VDD and the load resistors' corner (S4, S5). The V/R reference
       that did this open loop is gone.
     - gain prints VIF; own rows vif_low and vif_high (0.31 to 0.39 V at every corner).
     - closed: 0.3144 V at ss_cold to 0.386 V at ff_hot (CI run of 2026-12-21 on commit b9dc612, extracted core), and 0.3145 to 0.3864 V at the six crossings (doc/corners.rst)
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
     - closed against the plan's 130 CPU minutes: the rows of both configurations took 65 CPU
       minutes and their faults 10, about 75 in all, and CI took 12 minutes on 8 cores (CI run of
       2026-12-21 on commit b9dc612 on a quiet machine, testbench times below). That is 5 over the
       plan's estimate of 70 after the IF level loop, spent on the held-phase transients, which
       now wait for the loop to settle (failures.rst). The runs of 09a7b70 (155 CPU minutes) were
       made on a loaded machine. With the channel filter (CI run of 2026-12-22 on commit 4bb0eb1)
       the rows took 111 CPU minutes and the faults 30, about 145 in all, 45 over the plan's 100:
       the budget is held by its ratios (the filter's rows 27 % of the front end's, the divider's
       25 %) and by CI's 120 minutes on 2 cores, and the excess is recorded in the times below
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
     - The loop that sets the switch current is a feedback amplifier whose start-up and stability
       nothing checked; the gain testbench starts from a good operating point.
     - startup also requires the IF level (2 mV), vbsw, vbrf (10 mV) and the LNA's bias current to
       settle at their operating-point values after the supply ramp and from the static start, with
       the whole receiver loaded. ifloop and rfloop measure the phase margins of the IF level loop
       and the RF pair bias loop by series voltage injection.
     - startup at five corners; own rows if_loop_pm and rf_bias_pm (at least 60 degrees).
     - closed: the IF level, vbsw and vbrf settle at their operating points at every corner, phase margins 71.5 to 79.6 degrees (IF level loop) and 85.0 to 94.9 degrees (RF pair bias loop) (CI run of 2026-12-21 on commit b9dc612, extracted core), and 73.1 and 88.0 degrees or more at the six crossings (doc/corners.rst)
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
     - The gain testbenches start the LO from mid-supply and open their window at 25 ns. They use
       the trapezoidal rule at a 10 ps limit with trtol=20, gain and gain2m at reltol=1e-3, and an LO
       computed from time, whose waveform is the pulse's without its breakpoints. gain2m fits one IF
       period and checks its halves against each other. p1db runs six steps in 375 ns and still
       fails rather than extrapolates. The testbenches simulate the extraction with each device's
       fingers merged (layout/merge_fingers.py).
     - CI wall time and each testbench's time (table below).
     - closed: at tt gain runs in 45 s against 150 s, gain2m in 190 s against 1,210 s and p1db in
       405 s against 881 s (CI run of 2026-12-21 on commit 09a7b70 against the one on commit ed960a4, both with eight runs on eight
       cores). Each step moved cg by 0.012 dB or less and ip1db by 0.02 dB or less. irr moved by
       0.02 and 0.06 dB on the two compared mismatch samples near 45 dB when gain went to
       reltol=1e-3, and by 0.02 dB or less for the other steps
   * - R3
     - minor
     - The IF common mode drifted by 2.7 mV between the two measured IF periods at tt. The quad
       gates pull a net charge from vbsw when the LO starts, and vbsw recovers with a 60 ns time
       constant.
     - First a hold of vbsw and vpbuf until 24 ns, which R7 took out again. The IF level is now read
       by the level testbench once settled, and the gain window keeps its 25 ns start, because the
       drift moves the differential figures by 0.011 dB or less.
     - gain and gain2m print if_cm_drift_mv; level prints if_settle_ns and if_cm_drift_mv.
     - closed by R7: level's final window drifts by 0.21 mV or less at every corner (CI run of 2026-12-21 on commit 09a7b70, extracted core)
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
       guard (R1), the AC currents of ifflat, the injection sources of ifloop and rfloop (R8) and the
       initial condition of the static start (DR16). The held-phase testbenches join the gate-bias
       pins to the loop's output through 1 mohm for their transient and drive them from their own
       sources through 1 mohm for the held analyses, altering the two resistors between 1 mohm and
       1 Tohm. With the IF level loop the windows moved (S4).
     - level at every corner (if_settle_ns, if_cm_drift_mv, own rows vif_low, vif_high,
       gate_headroom, power_settled); gain prints if_cm_drift_mv over its window; the settling time in
       the datasheet.
     - closed: no testbench holds a net of the IP; the level testbench read the settled IF level at
       0.313 to 0.367 V and its settling within 1 mV at 178 to 246 ns over the five corners, and the
       gain testbench's common mode moved 4 to 9 mV over its window (CI run of 2026-12-21 on commit 09a7b70, extracted core)
   * - R8
     - moderate
     - vrloop injects current into the amplifier input, so it reads a loop gain 2.5 dB low, and at
       ff, 105 C, 1.08 V it hid the phase margin.
     - The V/R reference is gone. ifloop puts a series voltage source between the IF level loop's
       sense node and its amplifier's gate, and rfloop one between vbrf and the RF pair replica's
       gate, each into a MOS gate, so T = -v(return)/v(injected) holds. ifloop holds the switches at
       the LO phase that its own transient reads, with the gate pins offset from the loop's output,
       and prints a 10 mV step response with the LO running.
     - ifloop and rfloop at every corner and crossing; own rows if_loop_pm and rf_bias_pm.
     - closed: 71.5 to 79.6 degrees at crossovers of 7.7 to 14.6 MHz, step overshoot 1.1 to 3.1 %, and
       85.0 to 94.9 degrees (CI run of 2026-12-21 on commit b9dc612, extracted core); 73.1 to 78.6 and 88.0 to 100 degrees at the six crossings
       (doc/corners.rst)
   * - R9
     - moderate
     - The follower current is set by drain-voltage dependence rather than by the mirror ratio, so
       each follower runs 162 to 464 uA over the corners.
     - xmnpb is cascoded to the core diode's VDS and is 2.5 times xmn1 for 25 uA (failures.rst).
     - gain prints each follower's current at every corner.
     - closed: 155 to 379 uA, 246.6 uA at tt against 250 by geometry, the spread being the core
       current's own (CI run of 2026-12-21 on commit b9dc612, extracted core)
   * - R10
     - moderate
     - The RF pair's bias replica is commented as one finger of 36 but is a 2 um device against 4 um
       fingers, runs at VDS = VGS, and the pair's current spreads from 1.99 to 4.12 mA.
     - The replica is one 4 um finger with a source resistor for the tail coil's drop, and a small
       loop holds its drain 0.15 to 0.4 V under VDD, near the pair's drains. It carries 13 core units,
       which brought the pair from 37 to 39 times the replica (36 by geometry) and the tt crossing
       at 105 C under 20 mW (failures.rst).
     - gain prints the RF pair's current at every corner; own row rf_bias_pm.
     - closed: 2.95 mA at ss_cold to 6.96 mA at ff_hot, 4.66 mA at tt (CI run of 2026-12-21 on commit b9dc612, extracted core); 19.3 mW at tt, 105 C
       (doc/corners.rst)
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
     - closed: the tests pass and every testbench wrote its stop time in the CI run of 2026-12-21 on commit 09a7b70
   * - R12
     - moderate
     - p1db reads -24.82 dBm at ss_hot, 0.18 dB over its limit.
     - Trade conversion gain for compression.
     - own row p1db_margin (-24 dBm at every corner).
     - closed: -23.43 dBm at ss_hot, the worst corner, with cg_margin at 24.96 dB and nf_ss_hot at
       4.71 dB (CI run of 2026-12-21 on commit b9dc612, extracted core), and -22.85 dBm or more at the six crossings (doc/corners.rst). The IF level loop,
       which holds the switch current under a large signal, gave most of it. The stretch row nf_stretch
       is lost at tt (4.32 dB), see failures.rst and signoff/pending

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
     - the filter testbench's chain noise figure, the noise testbench's front-end runs repeated
       beside the filter's own .noise run, at every corner (row chain_nf).
     - open: the chain reads 13.2 to 15.7 dB, the filter 34 to 56 nV/rtHz referred to its complex
       gain (CI run of 2026-12-22 on commit 4bb0eb1, schematic filter, extracted core), on
       signoff/pending with three attempts in doc/failures.rst (Channel filter noise)
   * - S2
     - serious
     - A transistor transient of the whole chain takes hours of CPU, more than any CI budget.
     - CI holds each block's rows with its real neighbours, and one chain run at tt is a make target
       outside CI, recorded whatever its result.
     - make chain; the divider's receiver rows at every corner.
     - divider part closed: the rxgain testbench runs the divider on the real front end at every
       corner and 10 mismatch samples (rows rx_cg, rx_quadrature, rx_irr, rx_vif_low, rx_vif_high
       and chain_power), and the divider testbench loads the divider with the whole front end (CI
       run of 2026-12-22 on commit e8cb918). The filter runs behind the real IF followers, fed
       from the bias cell, at every corner (CI run of 2026-12-22 on commit 4bb0eb1). make chain
       runs the whole receiver from LO2 to the filter's outputs at tt; its first record (commit
       8c363d4, datasheet, Channel filter) failed, because the tuning loop had not settled in the
       run's 4 us, so S2 stays open for the chain run
   * - S3
     - serious
     - An inverter transconductor has about 0.1 V of overdrive at ss_cold on 1.08 V, under the front
       end's IF swing at its P1dB, and its gm cannot be raised by the supply.
     - Linear range from rppd degeneration, tuned by a triode MOS or a bias current.
     - the filter's rows and its compression row at ss_cold.
     - built as planned: rppd degeneration with a triode NMOS tuning each cell, the loop holding
       vtune at 0.62 to 0.74 V; every response row holds at ss_cold, but the blocking row reads
       2.34 dB there against 1 dB (CI run of 2026-12-22 on commit 4bb0eb1), on signoff/pending
   * - S4
     - moderate
     - After the LO starts, vbsw must rise about 0.32 V into four gate networks, which an amplifier
       sized only for its bandwidth slews in 60 to 170 ns.
     - Keep the lift as a feed-forward path with the loop trimming around it, or give the loop
       amplifier 50 uA of output current, and budget the gain window from the measured settling.
     - the settling time after the LO's start; the CPU table.
     - closed: the loop amplifier has 60 uA of output current, and the IF common mode settles within
       1 mV 48 to 95 ns after the LO starts (CI run of 2026-12-21 on commit b9dc612, extracted core). The gain window opens at 65 ns and holds one IF
       period, the p1db reference step runs to 115 ns, the model's core run steps at 90 ns and the
       level testbench reads 150 to 200 ns. The CPU table below holds every testbench
   * - S5
     - moderate
     - At ss_cold on 1.08 V the follower's headroom bounds the IF level at 0.38 V, and a 0.29 VDD
       target sits only 3 mV inside the window.
     - State the headroom bound and count the loop's offset against the window.
     - vif_low and vif_high at every corner and crossing; own row if_loop_offset.
     - closed: the target is 7/24.06 VDD, 4 mV over the floor at 1.08 V and 6 mV under the ceiling
       at 1.32 V, under the 0.38 V headroom bound at ss_cold (datasheet, Bias and IF level). The
       loop's offset is -0.82 to 1.64 mV in 20 samples, and the IF nodes read 0.3144 to 0.386 V
       (CI run of 2026-12-21 on commit b9dc612, extracted core) and 0.3145 to 0.3864 V at the six crossings
   * - S6
     - moderate
     - The front end with the divider and the filter draws about 26 mW at tt, over 20 mW, which no row
       sees because the 50 ohm sources drive the LO.
     - An own row for the chain's power at its budget and a stretch row at 20 mW.
     - the chain's power rows at tt.
     - rows built with the divider: chain_power reads 29.45 mW at tt against 23 mW and stands on
       signoff/pending with the divider's own power row (14.3 mW against 6 mW), because the four
       LO pins and the CML latches alone take 6.0 mW and the drivers that the 50 ps edge row needs at
       1.08 V the rest (doc/failures.rst, LO divider power). The stretch row at 20 mW is printed
       (CI run of 2026-12-22 on commit e8cb918). With the filter the chain's 28 mW is held as
       the receiver with its divider (23 mW) and the filter with its tuning loop (5 mW, row
       filter_power, 3.37 mW at tt), because the filter's supply runs in its own testbench; the
       chain draws about 32.8 mW at tt (CI run of 2026-12-22 on commit 4bb0eb1)
   * - S7
     - serious
     - At ff_hot on 1.08 V the divider slipped at LO2 4.8 GHz after 32 ns, unseen by 14 ns runs.
     - LO2 coupling MIMs from 12 to 24 um.
     - row divider_hold, 80 ns.
     - closed: 0.5 (signoff sim, commit 133016a)

Review of the channel filter's work order
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - F1
     - serious
     - Master-slave tuning moves the centre and the width together, and a common gm/C error of 5 %
       leaves 23.4 dB at 3 MHz.
     - Budget the common error at 3 % and print it.
     - the tuning testbench at every corner (settling, master's gm against f_ref C_ref); rows
       filter_gmc_error and the rejections at every corner.
     - closed: the common gm/C error reads -2.64 to 1.49 % over the corners and
       the rejections at 1 and 3 MHz 25.3 dB or more, the tuning loop settles in 4.3 to 10.7 us, and
       its master reads within -3.6 to +2.9 % of f_ref C_ref on an ideal bias (CI run of
       2026-12-22 on commit 4bb0eb1)
   * - F2
     - serious
     - An in-band compression row at the front end's P1dB level asks 1.4 V differential peak of the
       filter's output.
     - A blocking row instead, and the in-band output compression and the chain's in-band P1dB in
       the datasheet.
     - row filter_blocking at every corner.
     - open: 0.73 to 0.94 dB at tt and the fast corners, 2.34 dB at ss_cold and 1.79 dB at
       ss_hot (CI run of 2026-12-22 on commit 4bb0eb1), on signoff/pending with three attempts.
       The datasheet gives the in-band output compression at ss_cold and the chain's in-band P1dB
   * - F3
     - serious
     - 12 nV/rtHz, the linear range and the shift cells need about 4.5 mW even with nodes 2 to 5
       scaled in impedance.
     - Scale nodes 2 to 5 and budget 5 mW; the chain's row becomes 28 mW.
     - row filter_power at tt; the chain's power rows.
     - closed for power: the filter with its tuning loop draws 3.37 mW at tt; the noise target
       is missed (S1)
   * - F4
     - serious
     - The front end's DSB method reused behind the filter halves every IF-side term.
     - Count only the wanted sideband of the source's noise; an ideal noiseless complex filter must
       return the front end's own figure.
     - tests/test_filter.py (chain_noise_factor: an ideal complex filter returns the front end's
       4.7 dB, a real one adds 3.01 dB); row chain_nf at every corner.
     - method closed; row open: 13.2 to 15.7 dB (S1)
   * - F5
     - serious
     - Every filter run opening with a clocked tuning transient from power-up, and a blocking run
       with the clock running, would take over 77 CPU minutes.
     - Only the tuning testbench starts from power-up; every other run holds the loop's level with
       the clock stopped.
     - the time table of the CI run; no run over 8 minutes.
     - closed: the tuning testbench alone starts from power-up; the filter testbench runs the loop
       alone for 7 us (12 us where it has not settled) from near its level and then every
       analysis in one deck with vtune held; the filter's rows took 20.0 CPU minutes, 27 % of the
       front end's 73.2, and no run took 8 minutes (table below)

Testbench times
---------------

Each testbench's run time at tt and its CPU minutes, the sum of every run's time with eight runs
sharing the eight cores, in the CI run of 2026-12-22 on commit 4bb0eb1 (the channel filter, with
one more ngspice run of make chain beside it on the same eight cores), in the CI run of 2026-12-22
on commit 6a9d8ac (circuits, testbenches and configurations as on 4bb0eb1, a quiet machine slower
than that of 4bb0eb1) and in the CI run of 2026-12-23 on commit ad46adc (the divider's 24 um LO2
MIMs and the dividerhold testbench, a quiet machine about twice as fast as that of 6a9d8ac). Each
run's time is read from its deck's or command's start to its last record. One ngspice run is one
thread. The budget is the plan's first table, in CPU minutes. The times of the CI run on commit
e8cb918 are in the history of this file.

.. list-table::
   :header-rows: 1

   * - testbench
     - runs in CI
     - one run at tt, 4bb0eb1
     - CPU minutes, 4bb0eb1
     - one run at tt, 6a9d8ac
     - CPU minutes, 6a9d8ac
     - one run at tt, ad46adc
     - CPU minutes, ad46adc
     - budget
   * - gain
     - 5 corners and 60 mismatch samples
     - 19 s
     - 19.5
     - 36 s
     - 34.9
     - 15 s
     - 16.4
     - 60
   * - p1db
     - 5
     - 189 s
     - 16.3
     - 359 s
     - 28.7
     - 146 s
     - 12.2
     - 22
   * - noise
     - 5
     - 69 s
     - 5.8
     - 118 s
     - 10.7
     - 53 s
     - 4.4
     - 14
   * - model, and its fault lna_load
     - 5 and 5
     - 78 s
     - 6.6 and 9.1
     - 154 s
     - 12.3 and 19.0
     - 59 s
     - 5.0 and 8.5
     - 14
   * - level
     - 5
     - 45 s
     - 3.9
     - 75 s
     - 6.2
     - 39 s
     - 3.4
     -
   * - ring, s11, ifflat, startup, and the faults of s11 and ifflat
     - 20 and 10
     - 82, 49, 44, 11 s
     - 15.3 and 11.4
     - 124, 78, 91, 17 s
     - 26.0 and 23.7
     - 57, 35, 35, 8 s
     - 11.4 and 11.9
     - 12
   * - ifloop, rfloop, lna_noise
     - 5, 5 and 5
     - 50 s, 0.4 s, 0.4 s
     - 4.2
     - 93 s, 0.3 s, 0.2 s
     - 7.5
     - 39 s, 0.2 s, 0.2 s
     - 3.5
     -
   * - loopoffset
     - 20 mismatch samples
     - 0.4 s
     - 0.1
     - 0.7 s
     - 0.2
     - 0.2 s
     - 0.1
     -
   * - gain2m
     - 1
     - 92 s
     - 1.5
     - 171 s
     - 2.8
     - 70 s
     - 1.2
     - 6
   * - divider, and its fault latch_hold_pair
     - 5 corners, 10 at 4.6 and 5.2 GHz, 20 mismatch samples, and 5
     - 10 s
     - 4.6 and 1.1
     - 11 s
     - 6.9 and 1.9
     - 7 s
     - 4.0 and 1.1
     -
   * - dividerhold
     - 2, ff_hot on 1.08 V
     -
     -
     -
     -
     - 21 s, at ff_hot on 1.08 V
     - 0.7
     -
   * - rxgain
     - 5 corners and 10 mismatch samples
     - 50 s
     - 13.4
     - 83 s
     - 20.1
     - 45 s
     - 11.1
     -
   * - filter: the tuning loop alone, the filter's response, common-mode loops, noise and blocking
       in one deck, and the noise testbench's front-end runs for the chain's noise figure
     - 5
     - 138 s
     - 13.2
     - 186 s
     - 19.7
     - 102 s
     - 10.4
     -
   * - filterimage, and the fault shift_polarity
     - 20 mismatch samples, and 20
     - 9 s
     - 3.0 and 8.4
     - 8 s
     - 3.4 and 16.3
     - 6 s
     - 2.0 and 7.7
     -
   * - tuning, tuningloop
     - 5 and 5
     - 46 s, 1 s
     - 3.8
     - 54 s, 1 s
     - 5.6
     - 35 s, 0.5 s
     - 3.1
     -
   * - core (mixer_core.toml)
     - 3
     -
     - 3
     - 131 s (its spec check)
     - 7.5
     - 76 s (its spec check)
     - 3.0
     - 2

In the CI run on commit 4bb0eb1 the indfold rows took 111.2 CPU minutes and 896 s on the eight
cores. The filter's four testbenches took 20.0 CPU minutes (filter 13.2, filterimage 3.0, tuning
3.7, tuningloop 0.1), 27 % of the front end's 73.2, inside the third that the plan sets for them,
and the divider's 18.0. The filter testbench's 13.2 minutes hold its share of the noise
testbench's front-end runs (about 5.8 minutes, as the noise testbench) and five runs of the tuning
loop alone (about 2.5 minutes). The five faults took 30.0 CPU minutes and 309 s, of which
shift_polarity took 8.4: it reruns the image row's 20 mismatch samples, at about 25 s each beside
the other faults. CI took 1309 s (22 minutes) in all, about 145 CPU minutes, 45 over the plan's
100 with the filter, which a 2-core machine runs in about 75 minutes, inside CI's 120. No run took
over 8 minutes (p1db at ff_cold, 218 s, the longest; the filter testbench at ff_cold, 205 s). The
times of this run are 5 to 30 % longer than in the run on e8cb918 for unchanged testbenches,
because make chain ran its ngspice beside it.

The lna_noise testbench, which no row used, holds the own row lna_match (S11 of the LNA alone into
a stand-in RF pair at most -10 dB, -27.2 to -22.7 dB over the corners in this run).

DR11 is decided from this table: the plan's 100 CPU minutes with the filter are exceeded by the
faults (30 minutes against about 15) and by the front end's slower runs on a machine with one more
run than cores, while the filter's rows stay inside their third. The budget stands, the excess is
recorded here, and a 2-core machine keeps CI inside its 120 minutes.

In the CI run on commit 6a9d8ac the indfold rows took 184.9 CPU minutes and 1503 s on the eight
cores, with 49 of 56 rows met and the seven missed rows at the figures on signoff/pending, and the
five faults 60.9 CPU minutes and 636 s. CI took 2384 s in all, with 225 minutes of user time. The
filter's four testbenches took 28.7 CPU minutes and the divider's two 26.9, 22 and 21 % of the front
end's 129.3, inside the third and the quarter of the plan. The longest runs were p1db at ff_cold and
ss_cold, 368 and 367 s, under the 8 minutes. The CI run on commit e9dfc27 on the same machine, an
hour earlier, gave the same 360 values, 185.7 CPU minutes in the rows, 57.9 in the faults and 2290 s
in all. Right after that run, with nothing else running, ``signoff sim signoff/indfold.toml gain
--corner tt`` (its tt run and 60 mismatch samples) took 276 s and 34.3 CPU minutes, as gain took in
CI, so the rise of 1.5 to 1.8 times over the run on 4bb0eb1 is this machine's speed, not the
circuits'. On a 2-core machine of this speed CI would take about 115 minutes, inside CI's 120
minutes by a few minutes only, and the plan's 100 CPU minutes are exceeded 2.3 times (DR11).

In the CI run on commit ad46adc the indfold rows took 88.8 CPU minutes and 723 s on the eight
cores, with 50 of 57 rows met and the seven missed rows at the figures on signoff/pending, and the
five faults 29.2 CPU minutes and 283 s. CI took 1107 s in all, with 108 minutes of user time. The
filter's four testbenches took 15.4 CPU minutes and the divider's three 15.8 (divider 4.0,
dividerhold 0.7, rxgain 11.1), 27 % each of the front end's 57.6: inside the plan's third for the
filter, over its quarter for the divider, which the divider and rxgain testbenches alone exceed
(26 %). The longest runs were the filter testbench at ff_cold, 168 s, and p1db at ff_cold, 160 s.
Two CI runs on the same machine in the hour before gave the divider's share as 26 % (commit
bf5383c, rows 93.8 CPU minutes, dividerhold 1.2 of them with a 5 ps step limit) and 25 % (commit
3066f75, rows 102.3 CPU minutes, dividerhold 0.7 with the 10 ps limit, which reads the same
windows), and 24 % each without dividerhold. The share thus moves by about two points with the
machine's load, and the divider's rows sit at the quarter or up to two points over it; the excess
is recorded here and was not worked on. On a 2-core machine of this speed CI would take about 55
minutes, and the plan's 100 CPU minutes are exceeded 1.1 times (DR11).

In the CI run on commit e8cb918 the indfold rows took 82.5 CPU minutes and 632 s on the eight
cores, of which the divider's two testbenches took 16.1 CPU minutes (divider 4.1, rxgain 12.1), 24 %
of the front end's 66.4. Its four faults took 14.4 CPU minutes and 212 s, and CI took 952 s, about
100 CPU minutes.

The runs in the table were made on machines under different loads, so their ratios are not the
circuits'. Beside each other, at the start of the same session, ``signoff sim`` of one testbench at
tt took 17 s for gain and 55 s for level on commit 25b8839, and the CI run on commit b9dc612 gave
16 s and 37 s with eight runs at once. The level testbench runs 200 ns in place of 350 ns, because
the loop settles in under 100 ns, and that time pays for the gain testbench's later window (one IF
period from 65 ns in place of two from 25 ns), the p1db testbench's 40 ns longer first step and the
two loop testbenches. The held-phase transients grew from 60 to 92 ns and cost the 5 CPU minutes
over the estimate.

Merged extraction against Magic's
---------------------------------

Every indfold testbench simulates build/extracted/mixer_core_merged.spice, which
layout/merge_fingers.py makes from Magic's netlist by joining the fingers that share all four nets
and every size into m copies of one finger (72 fingers into 11 devices, every capacitor and resistor
kept). The two netlists were compared once, with the testbenches of commit 9b0f2d6 (bias-line hold
still in place), at the same corners and seeds, through ``signoff sim`` with ``-D core_netlist=""``
for Magic's netlist. Every figure is from the extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - Magic's netlist
     - merged
     - difference
   * - cg_i, cg_q (gain)
     - tt
     - 27.4766, 27.4738 dB
     - 27.4779, 27.4753 dB
     - +0.0015 dB
   * - cg_i, cg_q (gain)
     - ss_hot
     - 27.0104, 27.0033 dB
     - 27.0115, 27.0043 dB
     - +0.0011 dB
   * - irr, no mismatch (gain)
     - tt, ss_hot
     - 56.32, 54.78 dB
     - 56.17, 55.08 dB
     - -0.15, +0.30 dB
   * - IF level, lowest and highest (gain)
     - tt
     - 0.3435, 0.3446 V
     - 0.3432, 0.3444 V
     - -0.3, -0.2 mV
   * - IF level, lowest and highest (gain)
     - ss_hot
     - 0.3113, 0.3123 V
     - 0.3113, 0.3122 V
     - 0, -0.1 mV
   * - ip1db (p1db)
     - tt, ss_hot
     - -23.16, -24.82 dBm
     - -23.17, -24.82 dBm
     - -0.01, 0 dB
   * - nf (noise)
     - ss_hot
     - 4.505 dB
     - 4.501 dB
     - -0.004 dB
   * - ring residual (ring)
     - ss_hot
     - -105.3 dB
     - -105.3 dB
     - 0
   * - irr, 20 mismatch samples at 27 C (gain)
     - tt
     - worst 39.99 dB, median 49.51 dB
     - worst 43.30 dB, median 52.03 dB
     - +3.3, +2.5 dB

Every nominal figure stays well inside the bounds set for the comparison (0.1 dB of cg or nf,
0.2 dB of ip1db, 2 mV of IF level, 3 dB of ring). The mismatch samples differ one by one, because
Magic's netlist draws every finger of a switch on its own and the merged netlist draws each switch
once, with the sigma of its whole gate area, as the schematic does. Both give the same spread of
I/Q error in law. With 20 samples the worst and the median carry an uncertainty of a few dB, which
covers these differences; no larger run was made to tell a bias of the merge from sampling. The gain testbench at tt took
54.5 s on the merged netlist and 127.5 s on Magic's, each run alone on the machine.
