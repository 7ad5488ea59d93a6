Crossed corners
===============

The locked corners pair slow transistors with 1.08 V and worst-case (wcs) resistors and capacitors,
and fast transistors with 1.32 V and best-case (bcs) ones. The specification's ranges (1.08 to
1.32 V, -40 to 105 C) also allow the crossings below, so every testbench that a sign-off row reads
was run once at each of them before the corners were taken as closed. These runs are outside CI
and add no sign-off row.

The table under Results comes from the schematic with estimated wire loads, run on 2026-12-21
before the mixer core was drawn. The cases closest to a specification limit were then run again with
the extracted core (see With the extracted core). corners/crossed.toml includes
signoff/indfold.toml, so ``make crossed`` now simulates the extracted core everywhere, but it has not
been run whole on it. The bias cell has changed since (wider V/R amplifier loads and a new lift, see
doc/failures.rst). The V/R phase margin row and the IF level runs under With the extracted core come
from the changed cell, and the other rows were not run again.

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

    make -j2 crossed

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
     - at least 18
     - 27.03
     - 24.64
     - 23.85
     - 27.22
     - 25.49
     - 26.2
   * - DSB noise figure estimate (dB)
     - at most 6
     - 4.374
     - 5.184
     - 5.462
     - 4.33
     - 4.505
     - 5.011
   * - S11, 2.400 to 2.4835 GHz (dB)
     - at most -10
     - -27.363
     - -24.25
     - -18.536
     - -19.738
     - -23.787
     - -23.549
   * - input 1 dB compression (dBm)
     - at least -25
     - -21.73
     - -23.88
     - -23.52
     - -20.62
     - -20.62
     - -23.24
   * - IF flatness, 2 to 20 MHz (dB)
     - at most 0.5
     - 0.01719
     - 0.00948
     - 0.01422
     - 0.01321
     - 0.01283
     - 0.01309
   * - bias start-up (us)
     - at most 10
     - 0.0125
     - 0
     - 0
     - 0.0125
     - 0.0075
     - 0
   * - ringing 20 to 25 ns (dB)
     - at most -40
     - -104.8
     - -102.8
     - -103.7
     - -104.3
     - -103.3
     - -104.5
   * - V/R loop phase margin (deg)
     - at least 60
     - 78.443
     - 75.191
     - 75.033
     - 78.574
     - 77.62
     - 75.45
   * - conversion gain margin, own row (dB)
     - at least 20
     - 27.03
     - 24.64
     - 23.85
     - 27.22
     - 25.49
     - 26.2
   * - lowest IF level, own row (V)
     - at least 0.31
     - 0.4267
     - 0.2874 (missed)
     - 0.2533 (missed)
     - 0.4489
     - 0.3536
     - 0.3447
   * - highest IF level, own row (V)
     - at most 0.39
     - 0.4267 (missed)
     - 0.2874
     - 0.2533
     - 0.4489 (missed)
     - 0.3536
     - 0.3447
   * - gate headroom, own row (mV)
     - at least 50
     - 539.5
     - 531.8
     - 596.5
     - 465.2
     - 522.6
     - 562.3
   * - IFQ minus IFI phase, own row (deg)
     - 85 to 95
     - 89.99
     - 90
     - 90
     - 89.99
     - 90
     - 90
   * - M1 bias ratio, gain, own row
     - 0.9 to 1.1
     - 1.007
     - 1.006
     - 0.9976
     - 1.015
     - 1.005
     - 1.011
   * - M1 bias ratio, s11, own row
     - 0.9 to 1.1
     - 1.0058
     - 1.0059
     - 0.99714
     - 1.0142
     - 1.004
     - 1.0102
   * - noise budget, own row nf_ss_hot (dB)
     - at most 5.5
     - 4.374
     - 5.184
     - 5.462
     - 4.33
     - 4.505
     - 5.011
   * - supply power (mW)
     - at most 20 at tt, 1.2 V
     - 15.76
     - 18.75
     - 16.5
     - 17.17
     - 14.66
     - 20.06 (missed)
   * - image rejection, no mismatch (dB)
     - none here
     - 84.61
     - 82.49
     - 88.82
     - 82.64
     - 88.04
     - 89.25

A figure marked missed lies outside its row's limit. The specification sets power at typical and
1.2 V only, and the image rejection limit applies to the worst of 20 mismatch samples, so neither is
judged here. Note that the power at tt_hot (20.06 mW) is over 20 mW, so a typical part at 105 C
draws more than the specification's typical figure, and that gain run fails the target. Every held-phase guard and the gain testbench's coherence guard passed wherever a figure is
shown.

The V/R phase margins above come from the bias cell with the 2/6 um amplifier loads and the supply
share of the lift (see doc/failures.rst), rerun with the vrloop testbench at each crossing. The
earlier cell gave no phase margin at ff_hot_1v08, because its loop gain (19.1 dB) was under the
testbench's 20 dB guard. The loop gain is now 21.0 dB there and 21.8 to 24.8 dB at the other
crossings. Every other limit of the specification and of the rows that this page lists holds at
every crossing, except the own IF level rows, which are missed at four crossings: 0.427 V at
ss_cold_1v32 and 0.449 V at ff_wcs against 0.39 V, and 0.287 V at ff_hot_1v08 and 0.253 V at
ss_bcs against 0.31 V (schematic). Each of those gain runs therefore fails the target. The same
crossings on the extracted core, before and after the changes to the bias cell, are under With the
extracted core. The cause and the three attempts on the bias cell are in doc/failures.rst, and the
case stands on signoff/pending. The closest
specification figure is the noise figure at ss_bcs (5.46 dB against 6 dB), which also comes within
0.04 dB of the 5.5 dB budget that the own row nf_ss_hot sets at ss_hot.

With the extracted core
-----------------------

Once the mixer core was drawn, the compression runs closest to the -25 dBm limit and the noise run
closest to the 6 dB limit were repeated with ``signoff sim corners/crossed.toml`` on the extracted
core (p1db with gear at a 5 ps limit, as in the schematic runs). The drawn core has about 1 dB more
conversion gain than the schematic had, so compression comes earlier.

.. list-table::
   :header-rows: 1

   * - crossing
     - figure
     - limit
     - schematic
     - extracted core
   * - tt_hot
     - p1db, dBm
     - at least -25
     - -23.24
     - -23.99
   * - ss_bcs
     - p1db, dBm
     - at least -25
     - -23.52
     - -24.20
   * - ff_hot_1v08
     - p1db, dBm
     - at least -25
     - -23.88
     - -24.50
   * - ss_bcs
     - nf, dB
     - at most 6
     - 5.46
     - 4.75

Every one of them meets its limit.

The gain testbench was then run on the extracted core at the four crossings where the IF level is
missed, first with the bias cell as it stood and then with the 2/6 um V/R loads and the supply share
of the lift (``signoff sim corners/crossed.toml gain`` with each crossing's options and
``--samples 0``). The table gives the lowest VIF at the low crossings and the highest at the high
ones.

.. list-table::
   :header-rows: 1

   * - crossing
     - limit
     - earlier bias cell
     - 2/6 um loads and supply share
   * - ss_bcs
     - at least 0.31 V
     - 0.2494
     - 0.2607
   * - ff_hot_1v08
     - at least 0.31 V
     - 0.2835
     - 0.2819
   * - ss_cold_1v32
     - at most 0.39 V
     - 0.4285
     - 0.4292
   * - ff_wcs
     - at most 0.39 V
     - 0.4515
     - 0.4304

Conversion gain, gate headroom, the M1 bias ratio and the quadrature phase of those runs hold their
rows. The compression and noise runs above were not repeated with the changed bias cell, and the
other testbenches were not repeated at the crossings.

The IF level rows now read the level testbench, which averages the IF level 300 to 350 ns after the
LO starts, with no bias line held, and the lift is 19.5 RL units. The level testbench alone was run
at the six crossings on commit ca93b38 (``make build/crossed/CROSSING/level.ok``, extracted core).

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest VIF
     - highest VIF
     - settled within 1 mV
     - power
   * - ss_cold_1v32
     - 0.4325
     - 0.4343
     - refused (0.21 mV drift over the final window)
     - 
   * - ff_hot_1v08
     - 0.2835
     - 0.2842
     - 146 ns
     - 19.26 mW
   * - ss_bcs
     - 0.2621
     - 0.2630
     - 128 ns
     - 17.23 mW
   * - ff_wcs
     - 0.4338
     - 0.4357
     - refused (0.21 mV drift over the final window)
     - 
   * - tt_cold
     - 0.3529
     - 0.3542
     - 221 ns
     - 15.22 mW
   * - tt_hot
     - 0.3436
     - 0.3446
     - 175 ns
     - 20.70 mW

At ss_cold_1v32 and ff_wcs the level was still moving when the run ended, so the testbench refused
its figures, and the levels above are read from its record. The IF level misses its window at the
same four crossings as before. The settled power at tt, 105 C is over 20 mW, where the
specification sets no power limit.

Run times
---------

Each run's ngspice time in seconds. The machine was shared with other work, so the times are only
a guide. The p1db time at tt_cold includes about 9 minutes for which that run was paused.

.. list-table::
   :header-rows: 1

   * - testbench
     - ss_cold_1v32
     - ff_hot_1v08
     - ss_bcs
     - ff_wcs
     - tt_cold
     - tt_hot
   * - p1db
     - 1186
     - 721
     - 923
     - 1393
     - 1772
     - 986
   * - gain
     - 185
     - 144
     - 155
     - 228
     - 187
     - 165
   * - noise
     - 238
     - 163
     - 209
     - 309
     - 234
     - 224
   * - s11
     - 60
     - 46
     - 49
     - 65
     - 64
     - 53
   * - ifflat
     - 71
     - 44
     - 48
     - 72
     - 57
     - 53
   * - ring
     - 106
     - 90
     - 96
     - 125
     - 79
     - 83
   * - startup
     - 15
     - 14
     - 14
     - 14
     - 11
     - 12
   * - vrloop
     - 2
     - 1
     - 2
     - 2
     - 2
     - 2

Runs and deviations
-------------------

The runs at ss_cold_1v32, ff_hot_1v08 and tt_hot that were made first used ``signoff sim
signoff/indfold.toml`` with the same options. That configuration holds the same corners, rows and
testbenches as corners/crossed.toml, apart from its 20-minute time-out for p1db.

The first p1db run at ff_wcs stopped at that time-out, and the p1db run at ss_cold_1v32 took
1186 s of it, so corners/crossed.toml doubles every time-out. The p1db run at ff_wcs above is the
second one.

The first p1db run at tt_cold gave no figure, because its waveform file repeated a time (see
doc/failures.rst). The p1db deck now writes 15 digits, and the tt_cold figure above comes from the
rerun. The p1db runs at the other crossings were made with the deck before that change, which
differs only in the digits written.
