Crossed corners
===============

The locked corners pair slow transistors with 1.08 V and worst-case (wcs) resistors and capacitors,
and fast transistors with 1.32 V and best-case (bcs) ones. The specification's ranges (1.08 to
1.32 V, -40 to 105 C) also allow the crossings below, so the front end's ten testbenches of the
first table were run once at each of them before the corners were taken as closed, and the
divider's and the filter's testbenches as the sections under Results say. These runs are outside
CI and add no sign-off row, except the row divider_hold, which holds the crossing ff_hot_1v08 in CI.

The table under Results comes from ``make -j8 crossed``, run whole on commit 62a5a9e with the
extracted mixer core and the other blocks as schematics, with the IF level loop, the matched bias
mirrors and the taller LO coupling MIMs. Earlier runs, on the schematic and on the circuits before
the loop, are in the history of this file.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - VDD
     - temperature
     - resistors and capacitors
     - options of ``signoff sim``
   * - ss_cold_1v32
     - slow
     - 1.32 V
     - -40 C
     - wcs
     - ``--corner ss_cold --at vdd=1.32``
   * - ff_hot_1v08
     - fast
     - 1.08 V
     - 105 C
     - bcs
     - ``--corner ff_hot --at vdd=1.08``
   * - ss_bcs
     - slow
     - 1.08 V
     - 105 C
     - bcs
     - ``--corner ss_bcs``
   * - ff_wcs
     - fast
     - 1.32 V
     - -40 C
     - wcs
     - ``--corner ff_wcs``
   * - tt_cold
     - typical
     - 1.2 V
     - -40 C
     - typical
     - ``--corner tt --at temp=-40``
   * - tt_hot
     - typical
     - 1.2 V
     - 105 C
     - typical
     - ``--corner tt --at temp=105``

The two crossings of the resistor and capacitor corners are the corners ss_bcs and ff_wcs of
corners/crossed.toml. That file includes signoff/indfold.toml, so it holds the same cells,
testbenches and rows, and adds only these two corners and a doubled time-out. Each of them swaps the
resistor and capacitor corner of a locked corner and keeps its supply and temperature (ss_hot and
ff_cold). The other temperature of each was not run.

Running the crossings
---------------------

You run every testbench at every crossing with::

    make -j8 crossed

Each run is one command of this form, with the options of its crossing::

    signoff sim corners/crossed.toml BENCH --corner ss_bcs --samples 0 --out build/crossed/ss_bcs/BENCH

Its output goes to build/crossed/CROSSING/BENCH.log. A run that stops with an error, or prints a
figure outside one of its rows, leaves no stamp (build/crossed/CROSSING/BENCH.ok), and the target
fails once all other runs have finished. The next call repeats only the runs without a stamp and
those whose circuits, testbenches or configuration have changed. Note that ``signoff sim --corner``
holds every row of a testbench at the crossing, including rows that the specification sets at
typical only (power), so such a row can fail the target without breaking the specification.
``--samples 0`` leaves out the image rejection row's mismatch samples, and the gain testbench then
reports the image rejection of the nominal circuit.

Results
-------

Each figure comes from the testbench named in its row, at the crossing of its column. A figure
marked missed lies outside its row's limit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_bcs
     - ff_wcs
     - tt_cold
     - tt_hot
   * - conversion gain, 20 MHz IF (dB)
     - at least 18 (own row 20)
     - 26.55
     - 25.17
     - 24.08
     - 26.68
     - 25.06
     - 26.61
   * - image rejection, nominal circuit (dB)
     - 
     - 57.69
     - 53.98
     - 53.46
     - 59.38
     - 58.31
     - 56.51
   * - IFQ minus IFI phase (deg)
     - 85 to 95
     - 89.85
     - 89.79
     - 89.78
     - 89.88
     - 89.86
     - 89.83
   * - supply power with the LO running (mW)
     - at most 20, typical only
     - 14.01
     - 18.4
     - 16.63
     - 14.86
     - 13.45
     - 19.26
   * - M1 over 40 times its replica
     - 0.9 to 1.1
     - 1.006
     - 1.006
     - 0.9975
     - 1.014
     - 1.004
     - 1.01
   * - RF pair current (mA)
     - 
     - 3.253
     - 6.523
     - 5.874
     - 3.572
     - 3.554
     - 6.026
   * - highest follower current (uA)
     - 
     - 178.4
     - 347.4
     - 308.6
     - 197.7
     - 194
     - 312.4
   * - lowest IF level, settled (V)
     - at least 0.31
     - 0.384
     - 0.3147
     - 0.3145
     - 0.3848
     - 0.349
     - 0.3498
   * - highest IF level, settled (V)
     - at most 0.39
     - 0.3864
     - 0.3157
     - 0.3154
     - 0.3858
     - 0.3509
     - 0.3512
   * - IF level settling after the LO starts (ns)
     - 
     - 92
     - 53.9
     - 60.8
     - 79.7
     - 70.2
     - 69.5
   * - supply minus the highest gate mean (mV)
     - at least 50
     - 479.6
     - 537.8
     - 642.7
     - 387.9
     - 491.1
     - 541.7
   * - input 1 dB compression (dBm)
     - at least -25 (own row -24)
     - -20.7
     - -22.64
     - -22.85
     - -19.84
     - -19.85
     - -21.98
   * - DSB noise figure estimate (dB)
     - at most 6
     - 4.122
     - 4.82
     - 5.352
     - 4.011
     - 4.4
     - 4.615
   * - S11, 2.400 to 2.4835 GHz (dB)
     - at most -10
     - -27
     - -24.33
     - -18.6
     - -19.56
     - -23.51
     - -23.71
   * - IF path flatness, 2 to 20 MHz (dB)
     - at most 0.5
     - 0.02043
     - 0.01153
     - 0.01526
     - 0.01722
     - 0.01545
     - 0.01575
   * - held-phase off switch current (%)
     - under 1
     - 6.23e-06
     - 0.228
     - 0.269
     - 4.7e-05
     - 1.55e-05
     - 0.0164
   * - ringing 20 to 25 ns after a kick (dB)
     - at most -40
     - -105.4
     - -102.3
     - -103
     - -105
     - -103.7
     - -104.3
   * - bias start-up after the ramp (us)
     - at most 10
     - 0.0075
     - 0
     - 0
     - 0.0075
     - 0.0035
     - 0
   * - IF level after the start-up, against its operating point (mV)
     - under 2
     - 0.0003
     - 0.0002
     - 0.0003
     - 0.0002
     - 0.0003
     - 0.0004
   * - IF level loop phase margin (deg)
     - at least 60
     - 74.09
     - 77.25
     - 78.55
     - 73.08
     - 73.93
     - 77.46
   * - IF level loop crossover (MHz)
     - 
     - 11.69
     - 9.975
     - 9.167
     - 12.21
     - 12.06
     - 9.455
   * - IF level loop step overshoot (%)
     - 
     - 1.663
     - 0.4683
     - 0.9753
     - 1.921
     - 1.519
     - 1.22
   * - IF level loop step settling to 2 % (ns)
     - 
     - 33.06
     - 41.32
     - 47.52
     - 33.06
     - 37.19
     - 51.65
   * - RF pair bias loop phase margin (deg)
     - at least 60
     - 89.17
     - 91.79
     - 100
     - 88.01
     - 89.7
     - 88.37

Every row of signoff/indfold.toml that these front-end testbenches read is met at every crossing,
the own IF level rows included, except the stretch row nf_stretch (4 dB at typical), which the runs
hold at every crossing and which gates nothing: the noise estimate at tt_cold and tt_hot reads 4.40
and 4.62 dB, as it reads 4.3 dB at tt (doc/failures.rst, Compression margin at ss_hot). The
specification sets power at typical and 27 C, and the testbench holds that row at every crossing:
tt_hot, a typical part at 105 C, reads 19.3 mW. Every held-phase guard and the gain testbench's
coherence guard passed. ``--samples 0`` leaves out the image rejection row's mismatch samples, so
the gain testbench reports the image rejection of the nominal circuit.

The divider and the filter miss rows at two crossings. Their testbenches were run there alone, each
with ``signoff sim corners/crossed.toml BENCH --samples 0`` and the options of its crossing
(schematic divider and filter, extracted mixer core), and gave the figures below: the divider on
commit 133016a, with its LO2 coupling MIMs of 24 um, and the filter on commit e9dfc27. At ss_bcs
the divider divides at the band's centre and at 5.2 GHz but not at 4.6 GHz, below the band. At
ff_hot_1v08 it divides at 4.6 GHz, at the band's centre and at 5.2 GHz, and its duty cycle lies
just over 52 %. At both crossings the tuned filter sits high (the common gm/C error), with its
centre above its row at ss_bcs, and the 3 MHz rejection falls under 25 dB at both. The divider
testbench's rows and the filter's were not run at the other four crossings (the dividerhold
testbench was, under Divider at the band's edges), and the rxgain, tuning, tuningloop and
filterimage testbenches were not run at any crossing, except the single rxgain run there.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs
     - ff_hot_1v08
   * - lo_division, LO cycles per LO2 cycle at 4.8815 GHz
     - 0.5
     - 0.5
     - 0.5
   * - divider_ratio, the same at 4.6 and 5.2 GHz
     - 0.5
     - 0.0625 and 0.5, missed
     - 0.5 and 0.5
   * - lo_duty_low and lo_duty_high (%)
     - 48 to 52
     - 51.89 to 51.99
     - 52.15 to 52.18, missed
   * - lo_iq_error (deg)
     - within 1
     - -0.32
     - -0.09
   * - lo_edge (ps)
     - at most 50
     - 81.26, missed
     - 53.65, missed
   * - divider_power (mW)
     - at most 6, typical only
     - 9.92
     - 11.91
   * - filter_centre (MHz)
     - 1.9 to 2.1
     - 2.237, missed
     - 2.095
   * - filter_bandwidth (MHz)
     - 0.9 to 1.1
     - 1.045
     - 0.911
   * - filter_rejection_1m and filter_rejection_3m (dB)
     - at least 25
     - 32.3 and 12.8, missed
     - 27.6 and 20.8, missed
   * - filter_rejection_0m and filter_rejection_4m (dB)
     - at least 45
     - 57.9 and 47.8
     - 55.1 and 51.6
   * - filter_gmc_error (%)
     - within 3
     - 11.85, missed
     - 4.73, missed
   * - chain_nf (dB)
     - at most 6
     - 17.9, missed
     - 17.6, missed
   * - filter_blocking (dB)
     - at most 1
     - 2.00, missed
     - 2.37, missed
   * - filter_cm_pm (deg)
     - at least 60
     - 64.5
     - 66.6
   * - filter_power (mW)
     - at most 5, typical only
     - 3.63
     - 4.19

lo_edge, divider_power, chain_nf and filter_blocking are also missed at some of the five corners
(signoff/pending).

The IF level stays 4.5 to 4.7 mV over its floor at 1.08 V and 3.6 to 4.2 mV under its ceiling at
1.32 V. The lift that the loop replaced left it 48 mV under the floor at ss_bcs and 46 mV over the
ceiling at ff_wcs. The closest specification figures are the noise estimate at ss_bcs and the
compression point at ss_bcs and ff_hot_1v08 (table above).

Divider at the band's edges
---------------------------

A divider just outside its lock range keeps step for tens of nanoseconds before it slips, which the
divider testbench's 14 ns do not show. The dividerhold testbench runs the same circuit for 80 ns
and reads the LO cycles per LO2 cycle at every LO pin in every 16 LO2 periods from 5 ns; the table
gives the value farthest from 0.5 at the band's lowest and highest LO2, 4.800 and 4.963 GHz. Each
column is one run of ``signoff sim signoff/indfold.toml dividerhold`` (``corners/crossed.toml`` for
ss_bcs and ff_wcs) with the options of its crossing and its supply given again as ``--at vdd=``,
because the row divider_hold sets 1.08 V, on commit 133016a (schematic divider, extracted mixer
core). Every run held the division to the end of its last window.

.. list-table::
   :header-rows: 1

   * - LO2
     - ss_cold_1v32
     - ff_hot_1v08 (row divider_hold)
     - ss_bcs
     - ff_wcs
     - tt_cold
     - tt_hot
   * - 4.800 GHz
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - 4.963 GHz
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5

At ff_hot_1v08 the division also holds over 80 ns at 4.4, 4.5, 4.6 and 4.7 GHz. The receiver with
its divider there at LO 2.400 GHz, the rxgain testbench with its tone 20 MHz above the LO
(``--corner ff_hot --at vdd=1.08 --at flo=2.4e9 --at frf=2.42e9 --samples 0``, commit 133016a,
schematic divider, extracted mixer core), reads 25.38 dB of conversion gain, 89.8 degrees between
IFQ and IFI and 54.9 dB of image rejection.

Run times
---------

Each run's wall time in seconds, from its deck's start to its log's last line, with eight runs
sharing the eight cores of a machine that ran nothing else. The 60 runs took 44 minutes of CPU and
8 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - testbench
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_bcs
     - ff_wcs
     - tt_cold
     - tt_hot
   * - gain
     - 15
     - 16
     - 19
     - 15
     - 15
     - 16
   * - level
     - 44
     - 41
     - 44
     - 36
     - 45
     - 42
   * - p1db
     - 178
     - 132
     - 136
     - 175
     - 171
     - 141
   * - noise
     - 62
     - 47
     - 50
     - 60
     - 57
     - 49
   * - s11
     - 41
     - 32
     - 35
     - 41
     - 39
     - 33
   * - ifflat
     - 38
     - 29
     - 32
     - 38
     - 38
     - 32
   * - ring
     - 59
     - 51
     - 54
     - 60
     - 58
     - 55
   * - startup
     - 7
     - 7
     - 7
     - 7
     - 7
     - 7
   * - ifloop
     - 41
     - 41
     - 43
     - 35
     - 44
     - 39
   * - rfloop
     - under 1
     - under 1
     - under 1
     - under 1
     - under 1
     - under 1
