Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from ``signoff sim`` runs of the
schematic at the corner named, unless the entry says otherwise.

LNA gain short in the first cut
-------------------------------

The first LNA gave 14.7 dB from the available source voltage to the RF pair's gate at tt, against
18 dB. Miller capacitance on M1's gate, body effect and the RF model's gate resistance put the
effective fT near 6 GHz. M1 was narrowed and the gate-source MIM shrunk, and Lg grew to 8.97 nH,
which gave 18.3 dB.

LNA current off its replica at the corners
------------------------------------------

M1 drew 17 % less than 40 times its replica at ss_cold and 15 % more at ff_hot, so the s11 testbench
printed no figure there. At L = 0.13 um the output conductance is about 0.7 per volt, and M1's VDS
(VDD less the cascode's VGS) moved by 0.5 V against the diode replica's (its VGS). The replica is now
the whole cascode stack: current enters the cascode replica's gate line, a 3.5 kohm rppd drops 0.35 V
to M1's replica gate, and the main cascode's gate sits on the same line, so M1 and its replica see
the same VDS. M1 now tracks within 2 % at every corner.

LNA noise
---------

At tt the LNA's devices added a noise factor of 1.1 (M1 0.81, Lg 0.27, M2 0.18) against a budget of
0.35. Most of M1's share came from the RF model's gate resistance, which the model puts on every
instance whatever its finger count. M1 and M2 are now drawn as 16 and 12 parallel RF cells, Lg fell to
7.1 nH and Rd rose to 245 ohm for 20 dB of gain. The LNA's own added noise factor is 0.52 at tt. The
gain from splitting the gate resistance holds only if the layout contacts each cell's gate as the
model assumes, so the drawn LNA must be checked against it.

IF level low with the LO running
--------------------------------

VIF read 0.266 V at tt (0.35 V wanted) while the held switches carried the replica's current. The
LO edges and the gates' own slew leave each switch partly off for part of every half period, so a
switch's mean current is 20 to 30 % under its plateau current, which is what the replica copies. The
replica's current was raised to 2.5 times the V/R reference current, so the plateau sits above
VIF / RL by that loss. The lift resistor was also set for the coupling ratio the quads show
(k = 0.634) rather than 0.66.

IF level tracking over the corners
----------------------------------

The own rows vif_low and vif_high hold the IF level to 0.31 to 0.39 V, which with a perfect
0.29 VDD leaves only 1.4 % of tracking error at 1.08 V and at 1.32 V. The replica copies a
switch's plateau current, but the part of each LO half period that the switch spends in its
transitions differs between corners, so VIF / VDD spreads by about 3 % (gain testbench, five
corners, schematic).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - VIF, lowest and highest
   * - 1
     - replica at 2.5 Iref, lift matched to k = 0.634, supply fraction 0.2775
     - 0.315 V (ss_hot), 0.393 V (ff_cold)
   * - 2
     - supply fraction 0.274, switch current 25 % higher with RL of 400 ohm, sink without
       degeneration
     - 0.297 V (ss_hot), 0.413 V (ff_cold)
   * - 3
     - 25 mV of sink degeneration
     - 0.299 V (ss_hot), 0.390 V (ff_cold)

The row vif_low stays open with 0.299 V at ss_hot. A slow common-mode loop that holds each quad's IF
level, with its own stability row, is the remedy that the architecture allows.

IF level collapsed at ss_hot
----------------------------

With 0.5 um switches VIF fell to 0.254 V at ss_hot. The switch's on gate level was 0.18 V there, and
the NMOS sink under the replica, with 0.1 V of degeneration and its drain 0.04 VDD under that gate,
left saturation. The switches were widened to 48 um for a lower overdrive, the replica became diode
connected (its VSD equals its VSG, close to the switch's own VSD), and the degeneration was halved.

V/R loop gain at ff_hot
-----------------------

With the switch current raised and Rref shortened, the V/R reference amplifier's loop gain fell to
19.4 dB at ff_hot and its testbench withheld the phase margin. The amplifier's PMOS input pair sits
at 0.27 VDD, and its output, a pass-device VGS above Rref, left the input device with almost no VSD.
A PMOS pass device driven from the amplifier, whose gate line would also serve the mirrors, was
tried and gave 43 degrees of phase margin, because the mirrors' gate capacitance adds a second pole,
so it was taken out again. The fix kept is the supply fraction at 0.274 with one more Rref unit (15)
and a pass device twice as wide, which runs in weak inversion at a lower VGS. The loop gain is now
20.4 dB at ff_hot and 23 to 25 dB elsewhere, with 75 to 78 degrees of phase margin.

Held-phase check against the IF level
-------------------------------------

The first held-phase check compared the held IF node level with the running transient's mean IF
level and failed by 25 % at tt. The running mean includes the LO transitions, so it is no on-current.
The check then compared each switch's held current with its mean current over its own on plateau in
the transient, read with device probes.

Held-phase check through nets
-----------------------------

The extracted mixer core renames its devices, so the device probes of the held check would find
nothing once the core is drawn. The check now reads only the IF nodes ahead of the followers and the
labelled gate nets. Two simpler readings failed on the schematic at tt. The IF level averaged over a
switch's on plateau read 13 % under its on-current, because the IF node's filter (about 1.4 pF on
400 ohm) does not follow the plateau. Rebuilding the node's current from its voltage and its
impedance at the first 20 LO harmonics still read 3.6 % low, because the gate is still settling in
the plateau window and moves charge into the drain through about 70 fF of gate-to-drain
capacitance. held.ctl now also measures that capacitance at three times the LO frequency (at the LO
itself the drain tank swings with the gate and hides it), and meas/held.py takes the gate charge
out. The rebuilt running currents then agree with the device probes within 0.3 % at tt and ss_hot.

Noise testbench without its held check
--------------------------------------

noise_post.py never ran the held check. Run on the noise testbench's own records, the check fails at
tt, ss_hot and ff_cold (held on-current 1.104 to 1.117 of the running one with device probes, 1.126
to 1.195 through the nets), because the RF tone runs during the held transient and the 20 MHz IF
signal moves the running switch currents by up to 12 % within the plateau windows. The tone is now
silenced while the held levels are read, and noise_post.py runs the check. The held levels then match
those of the other held testbenches, which moves the noise figure by at most 0.001 dB.

Gate bias not settled at the plateau read
-----------------------------------------

The held testbenches read the gate plateaus 30 ns into the transient, but the operating point holds
the LO pins at their initial levels, and the gates then settle to their mean with a 14 ns time
constant. The positive and negative gates of a phase sat 70 mV apart, and the running switch currents
spread from 0.60 to 0.77 mA. The gate-bias rppd fell from 20 to 10 kohm (coupling corner 45 MHz) and
the plateaus are read after 140 LO periods (58 ns).

Gain transient not settled at the slow corners
----------------------------------------------

The gain testbench refused its figure at ss_cold and ss_hot, because the last two IF periods
differed by 0.054 to 0.071 dB against the 0.05 dB guard. The IF amplitude was still falling with a
time constant near 18 ns: the switch gates settle from the operating point's LO levels through their
bias resistors, and the bias cell's vbsw line, fed through a 33 kohm lift resistor into 2.4 pF,
recovers more slowly still. The gate-bias rppd fell to 5 kohm (coupling corner near 30 MHz), the lift
current rose from a quarter to seven eighths of Iref so the lift resistor fell to about 8 kohm, and
the transient settles for 80 ns before its two IF periods. Every corner now settles within the guard.

Noise figure
------------

The first noise estimate at tt was 11.65 dB against the 6 dB limit. Each conducting switch puts its
whole channel noise into RL at the IF, because the drain coils ground its source there, and at 2 MHz
the PMOS switch's flicker noise was 25 times its thermal noise. The attempts so far:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - nf_db at tt
   * - 1
     - switches from L = 0.15 um to 0.3 um (9.6 um2 of gate), followers from 40/0.13 um to 80/0.5 um
     - 7.79
   * - 2
     - switches to L = 0.5 um, RF pair from 2 to 3 mA each
     - 7.24
   * - 3
     - LNA reworked for noise and 20 dB of gain (M1 and M2 as parallel RF cells, Lg 7.1 nH, Rd
       245 ohm), switches widened to 48 um
     - 4.27 (4.83 at ss_hot)

The third attempt meets the 6 dB limit and the 5.5 dB budget at ss_hot. The switch current was then
raised by a quarter for compression headroom (next entry) and the followers widened, which gives
4.56 dB at tt and 5.14 dB at ss_hot in the CI run. The 4 dB stretch goal is missed by 0.56 dB,
mostly by the switches' flicker noise (an added noise factor of 0.85 at tt).

Compression short of -25 dBm
----------------------------

With 28 dB of conversion gain the input 1 dB compression point was -25.9 dBm at tt and -28.0 dBm
at ss_cold. A two-level transient that fits the tone at each node showed the follower losing 1.15 dB
at -25 dBm at ss_cold, because the IF peak plus its 0.55 V VSG left the current source out of
saturation at 1.08 V, with the RF pair and the switches losing about 0.2 dB each. The followers were
widened to 320 um (VSG near 0.5 V) with a current source of twice the width, which gave -24.2 dBm at
ss_cold. The switch plateau current was then raised by a quarter with a 400 ohm RL, the same rppd
unit as Rref, so the switches clip later at the same IF level. The CI run gives -23.9 dBm at ss_hot,
the worst corner.

Extracted core too slow to simulate
-----------------------------------

The first drawn core kept the schematic's fingers: the RF pair in 2 um fingers (four RF cells of 18)
and the switches in 6 um fingers. The extraction lists every finger as a device, so the core became
72 RF cells, each with the RF model's gate network, and 64 switch fingers, where the schematic has
ten devices. The core testbench (40 MHz IF, 80 ns, gear at 5 ps) then took about 6 minutes at tt on
the extracted core against 2.5 minutes on the schematic, with the eight cores shared by other runs.
Switch fingers of 12 um alone changed the time little. The RF pair in 4 um fingers (36 RF cells in
all), the LO started from mid-supply so that 15 ns of settling suffice, and the trapezoidal rule at a
10 ps limit bring one core run to 89 to 108 s over tt, ss_hot and ff_cold. The core's gain at tt is
7.19 dB with gear at 5 ps and 7.20 dB with the trapezoidal rule at 10 ps.

IF level above its window once settled
--------------------------------------

The gain testbenches used to read the IF level while the bias line vbsw was still recovering from
the kick that the quad gates give it when the LO starts (about 60 ns time constant), which read the
level about 3.5 mV low. With the line held at its operating point until 24 ns and the window opened
at 25 ns, the IF common mode drifts by 0.18 mV over the window instead of 2.7 mV. On the schematic the
settled level at ff_cold is 0.3932 V, over the 0.39 V bound of the own row vif_high. With the
extracted core it is 0.3879 V there (signoff sim, gain testbench), so vif_high holds, while the low
side reads 0.2959 V at ss_hot and 0.3087 V at ss_cold against 0.31 V. The spread over the corners
(about 90 mV) is wider than the 80 mV window, so no shift of the level would meet both rows with
margin. The cause is the one recorded under "IF level tracking over the corners". A share of the lift
that grows with VDD - VSG (third attempt under the next entry) narrows the spread to 51 mV, with
0.3113 V at ss_hot and 0.3622 V at ff_cold on the extracted core, so vif_low is off signoff/pending.

IF level outside its window at the crossed corners
--------------------------------------------------

The crossed-corner runs (doc/corners.rst) put VIF outside the own 0.31 to 0.39 V window at four of
the six crossings: 0.427 V with slow transistors at -40 C on 1.32 V (ss_cold_1v32), 0.449 V with
fast transistors and wcs resistors and capacitors at -40 C on 1.32 V (ff_wcs), 0.287 V with fast
transistors at 105 C on 1.08 V (ff_hot_1v08), and 0.253 V with slow transistors and bcs resistors
and capacitors at 105 C on 1.08 V (ss_bcs). Conversion gain, noise figure and compression stay
within their limits there.

The window is fixed in volts while VIF follows the supply at about 0.29 VDD. Its lower bound is
0.287 VDD on 1.08 V and its upper bound 0.295 VDD on 1.32 V. The noise testbench's held levels
and running switch currents show where the crossings leave that band.

.. list-table::
   :header-rows: 1

   * - crossing
     - gate swing over VDD
     - on level against the lift's
     - plateau current times RL over VDD
     - VIF over VDD
   * - design
     - 0.634
     - 0
     - 0.347
     - 0.29
   * - ss_cold_1v32
     - 0.677
     - 16 mV lower
     - 0.373
     - 0.323
   * - ff_wcs
     - 0.662
     - 6 mV lower
     - 0.391
     - 0.340
   * - ff_hot_1v08
     - 0.582
     - 33 mV higher
     - 0.293
     - 0.266
   * - ss_bcs
     - 0.603
     - 23 mV higher
     - 0.261
     - 0.235

The bias cell places the mean gate level (vbsw) 0.317 VDD above the replica's on level, which is
right only for a coupling ratio of 0.634. The MIM coupling capacitor follows the cap corner, while
the switch gate capacitance on the other side of the divider follows the MOS corner and its bias,
so the swing moves from 0.58 to 0.68 of VDD. A larger swing puts the on level under the replica's
and the switch carries more than its design current, and a smaller one does the reverse. That
accounts for ss_cold_1v32, ff_hot_1v08 and ss_bcs. At ff_wcs the on level is only 6 mV low, yet the plateau
current is 13 % high, so the replica's own tracking of the running switch at -40 C on 1.32 V also
falls short. The RL values behind the third column are estimated from the rppd corner and its
temperature coefficient, not probed.

On the extracted core, with the bias cell as it was before the attempts below, the gain testbench
gives 0.2494 V at ss_bcs, 0.2835 V at ff_hot_1v08, 0.4285 V at ss_cold_1v32 and 0.4515 V at ff_wcs
(``signoff sim corners/crossed.toml gain`` with each crossing's options and ``--samples 0``). The
attempts below change only the lift (vbsw less the replica's on level). It is the strongest lever
that the gain runs show, since 1 mV more lift lowers VIF by about 0.3 %. They start from the
V/R amplifier with 2/6 um loads (next entry), except the first, which was run on the earlier cell,
and every figure comes from the extracted core. The crossings are given as the lowest VIF at the two low crossings and the highest at the two high
ones.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - VIF at ss_bcs, ff_hot_1v08, ss_cold_1v32, ff_wcs
     - VIF at the five corners, other effects
   * - 1
     - 59 % of the lift resistor in rhigh and rsil in series, whose mix has the temperature
       coefficient of rppd and twice its corner spread, so the lift follows the resistor and
       capacitor corner as k does
     - 0.2643, not run, not run, 0.4199 V
     - 0.2793 V at ss_hot, 0.4206 V at ff_cold. The locked corners pair slow transistors with wcs
       and fast ones with bcs, so they lose what the crossings gain. Not kept.
   * - 2
     - lift resistor built from 19.75 RL units (w=2u l=2.8u, like Rref) in place of one rppd of
       w=1u l=30.2u, whose heads give it another temperature coefficient and corner spread
     - 0.2521, 0.2864, 0.4312, 0.4542 V
     - 0.3027 V (ss_hot) to 0.3820 V (ff_cold), tt 0.3454 V. The crossings stay within 3 mV of
       the earlier cell's. Kept.
   * - 3
     - lift current from the reference mirror cut from 7/8 to 5/8 Iref, and a share of (VDD - VSG)
       over an rppd, 2/8 Iref at tt, added from a PMOS diode's mirror
     - 0.2607, 0.2819, 0.4292, 0.4304 V
     - 0.3113 V (ss_hot) to 0.3622 V (ff_cold), tt 0.3435 V, so vif_low and vif_high hold at every
       corner. Gate headroom 488 mV or more, start-up and V/R loop unchanged, compression -24.82 dBm
       at ss_hot (-24.64 dBm in the CI run) and -24.04 dBm at ss_cold. Kept.

With the kept cell the specification's other testbenches were run at the five corners as well
(``signoff sim signoff/indfold.toml BENCH --corner CORNER --samples 0``). The noise figure is 3.78
to 4.51 dB (4.51 dB at ss_hot against the 5.5 dB budget, 4.44 dB in the CI run), S11 -22.5 dB or
lower, IF flatness 0.025 dB or less with every held guard passing, and ringing -100.3 dB or lower.
Compression was run only at ss_hot and ss_cold, and the 2 MHz gain testbench (gain2m) was not run.

The third attempt makes the lift grow faster than the supply and grow at the fast corners, where VIF
ran high, and it narrows the spread over the five corners from 92 mV to 51 mV. It cannot close the
crossings. They pair the transistor corner with the other resistor and capacitor corner, and the
lift would have to follow that corner as in the first attempt, which the locked corners do not
allow. A lift that follows the coupling ratio itself needs a capacitive replica of the quad's gate,
and the IF common-mode loop corrects every term at once. The case stands on signoff/pending with
the third attempt's figures.

V/R loop gain short at fast transistors, 105 C, 1.08 V
------------------------------------------------------

At ff_hot on 1.08 V (crossing ff_hot_1v08) the V/R reference amplifier's loop gain is 19.1 dB, so
the vrloop testbench withholds the phase margin (it needs more than 20 dB). The locked corners give
20.4 dB (ff_hot) to 25.2 dB. The amplifier output (ng) sits one pass-device VGS above Rref's top at
0.274 VDD, about 0.49 V on 1.08 V, and that level is the VDS of the 1/6 um NMOS mirror load. The
PMOS input pair's headroom does not depend on the supply, so the load side sets the gain on the
low supply.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - loop gain at ff_hot_1v08
     - other effects (vrloop, startup, gain)
   * - 1
     - pass device doubled to 160 um, output 30 mV lower
     - 17.6 dB
     - ff_hot 19.4 dB, worse
   * - 2
     - both NMOS loads doubled to 2/6 um
     - 21.0 dB, 75.2 degrees
     - 22.1 to 24.0 dB at the five corners and 21.8 to 24.8 dB at the other crossings, 75.1 to
       78.6 degrees, start-up unchanged, but VIF rose to 0.3915 V at ff_cold (over 0.39 V) and to
       0.301 V at ss_hot
   * - 3
     - 2/6 um loads with the supply fraction 0.5 % lower (xrdb 103.6 um), extracted core
     - 21.0 dB, 75.2 degrees
     - VIF 0.3904 V at ff_cold (over 0.39 V), 0.2992 V at ss_hot, 0.3111 V at ss_cold
   * - 4
     - 2/6 um loads alone, extracted core
     - 21.0 dB, 75.2 degrees
     - 22.1 to 24.0 dB and 75.1 to 77.9 degrees at the five corners, start-up 0 to 0.0125 us, VIF
       0.2985 V at ss_hot, 0.3104 V at ss_cold, 0.3896 V at ff_cold
   * - 5
     - 2/6 um loads with the supply fraction 0.5 % higher (xrdb 105.0 um), extracted core
     - 21.1 dB, 75.3 degrees
     - VIF 0.2979 V at ss_hot and 0.3888 V at ff_cold, but the gain testbench gave no figure at
       ss_cold (a repeated time in gain_if.txt)

The wider loads move the amplifier's offset by 3 to 11 mV, so the reference current and the lift
fall by 1 to 4 %. The third attempt followed the earlier reading that a lower supply fraction would
bring VIF back down, but VIF rose instead. The lift carries the same fraction as the reference
current, and its effect on the switch's on level outweighs the smaller replica current, so a lower
supply fraction raises VIF (about 0.4 % for each 1 % of fraction at ss_hot and ff_cold).

The fourth attempt is in circuits/bias.spice. Every row of the gain, vrloop and startup testbenches
that passed before still passes at the five corners (``signoff sim signoff/indfold.toml BENCH
--corner CORNER --samples 0``), vif_low improves at both corners where it is missed, and vif_high
keeps 0.4 mV at ff_cold. The lift changes of the previous entry then moved those levels again. At
ff_hot_1v08 (``signoff sim corners/crossed.toml vrloop --corner ff_hot --at vdd=1.08 --samples 0``)
the loop gain is 21.0 dB with 75.2 degrees of phase margin, so the row vr_stability holds there and
the case is off signoff/pending. The fifth attempt was not kept because its gain run at ss_cold
printed no figure (see the p1db entry below).

p1db testbench void at typical, -40 C
-------------------------------------

The p1db testbench gave no figure at tt, -40 C, because its post script found a repeated time in
p1db_if.txt. Two transient steps near 502 ns, less than 1e-17 s apart, printed with the same ten
decimals. The deck now sets numdgt to 15 before wrdata. The gain deck then showed the same fault
once, at ss_cold with the bias cell of the fifth V/R attempt (a repeated time at 112.19 ns), so
every deck that writes a transient record (gain, core, noise, ring, the held-phase control file and
the model testbench's decks) now sets numdgt to 15 before wrdata.

Held-guard fault seen as an error
---------------------------------

The planted fault held_gate_level holds one off gate at its on level. In the first CI run with the
extracted core the ifflat testbench refused it at every corner (the I nodes carried 1.8 mA against
about 0.98 mA running), but its post script exited with an error, so the if_flat row had no value
rather than a failing one, and the fault check counted no catch. A failed guard now prints
held_guard_ok = 0 and withholds the testbench's other figures, and the own row held_guard holds
ifflat's flag to 1, so the fault turns a passing row into a failing one. A record that cannot be
read still stops the post script with an error.

Model input admittance inductive at typical
-------------------------------------------

The first model held the RF input as a resistor and a capacitor in parallel, fitted at 2.44 GHz. At
tt the receiver's input admittance there is 20.40 mS minus 14 uS (model bench, extracted core), a
slight inductance that no positive capacitor gives, and a negative one makes the model's input
unstable. The input is now a series resistor, coil and capacitor to VSS, fitted to the impedance at
2.40, 2.44 and 2.48 GHz (49.0 ohm, 7.40 nH and 575 fF at tt). It blocks DC as the receiver's input
does and keeps the reflection's sign across the band.

Quad steering invisible at DC
-----------------------------

The LO limiter's slope was first to be fitted from a DC sweep of the I quad's gate difference, read
as the difference of the two IF nodes. Both nodes moved together to ten digits. A double-balanced quad
sends each phase's two switch currents to opposite IF nodes, and at DC the drain coils hold A and B at
the supply, so a gate difference steers no DC current. The sweep now repeats an AC run at 2.44 GHz
at every gate difference from -1 to 1 V, with the RF tone driving the RF pair, and reads the steered
RF current at the IF nodes.

Model compression read at too low a level
-----------------------------------------

With the core's large level at the gate amplitude of -23 dBm at the receiver input, the model's input
1 dB compression point at tt was -21.8 dBm, where the p1db testbench reads -23.16 dBm on transistors.
The model's tanh compresses more gently than the switches, which cut off once the RF current's peak
reaches their plateau current, so a fit below the 1 dB point places that point too high. The core's
large level is now the gate amplitude of -21 dBm, just past the 1 dB point, which gives -22.5 dBm.
A gain testbench run at -21 dBm (tt, extracted core, outside CI) compressed by 1.44 dB, against
0.47 dB at -25 dBm in the p1db testbench, so the receiver's own 1 dB point lies near -22.8 dBm, and the
p1db testbench's interpolation between its -25 and -20 dBm steps reads it about 0.3 dB low, on the
safe side of the limit.

Finger merge with ng moved the IF level
---------------------------------------

The first merge of Magic's netlist joined each switch's four 12 um fingers into one device with
ng = 4 and the widths, areas and perimeters summed. It ran the gain testbench at tt 2.3 times faster,
but the IF level read 6.5 mV higher. The kit's PSP cards divide the outer fringe capacitance (cfrw)
by ng, so one ng = 4 device carries a quarter of the fringe of four single fingers. An operating
point of one switch (0.2 V on the gate, 0.3 V and 0.7 V on its ends) gave 13.5 fF of gate-drain
capacitance with ng = 4 against 17.1 fF finger by finger, and the smaller gate capacitance raised
the LO's coupling ratio and the on current. layout/merge_fingers.py now writes every merged device
as m copies of one finger with the areas and perimeters shared out, which gave the same currents
and capacitances as the fingers to six digits. A switch merged with m keeps one mismatch draw
whose sigma follows its whole gate area, as the schematic's ng = 4 device does.

IF level under its floor once read settled
------------------------------------------

With the bias-line hold taken out of the gain testbenches, the IF level is read by the level
testbench once it has settled (350 ns after the LO starts). It read 0.3099 V at ss_hot, under the
0.31 V floor of the own row vif_low, where the held gain testbench had read 0.3113 V. The hold kept
vbsw at its operating point, about 1.4 mV of IF level above where it settles with the LO running.

- Attempt 1: the supply divider's fraction rose from 0.274 to 0.279. The IF level moved by 0.2 mV at
  tt and fell by 0.4 mV at ss_hot (0.3095 V), because a larger Iref raises the lift as much as it
  deepens the replica. The divider went back to 0.274.
- Attempt 2: the lift was cut from 19.75 to 19.5 RL units (xrlift20 across one unit in place of
  three). The settled IF level rose by 4.5 mV to 0.314 V at ss_hot, and reads 0.331 V at ss_cold,
  0.347 V at tt, 0.362 V at ff_hot and 0.367 V at ff_cold (level testbench, extracted core, signoff
  sim of the five corners). This is the fix kept.

Sign-off over its CPU budget
----------------------------

The plan allows the sign-off 130 CPU minutes, and the CI run on commit ed960a4 took 384. Each CPU
minute below is the sum of every run's time with eight runs sharing the eight cores.

- Attempt 1 (CI run of 2026-12-21 on commit 03ef6aa): the merged extraction, no bias-line hold, the
  level testbench, the held transient on the trapezoidal rule, gain at reltol=1e-3 and gain2m over
  one IF period. The indfold rows took 155 CPU minutes, p1db alone 32.5 (434 s at most a run).
- Attempt 2 (commit ca93b38): the LO of the gain, level, p1db, gain2m and core testbenches computed
  from time without pulse breakpoints, gain2m at reltol=1e-3 and the noise testbench's gain
  transient at reltol=1e-3. The indfold rows took 127 CPU minutes.
- Attempt 3 (commit d226363): the held-phase testbenches on the same LO. The rows took 132 CPU minutes
  (the run times move by about 5 % from run to run), and the level testbench refused its figures at
  ss_hot and ff_cold (next entry).
- Attempt 4 (commit 09a7b70): p1db's -20 and -15 dBm steps cut to 60 ns, which moved ip1db by
  0.02 dB or less. The indfold rows took 155 CPU minutes, with the same runs up to a fifth slower
  than in attempt 2 (design_review.rst, Testbench times). The plan's 130 CPU minutes stay open under
  DR11.

Level refused on the simulator's noise
--------------------------------------

In the CI run on commit d226363 the level testbench refused its figures at ss_hot and ff_cold: the
IF common mode moved by 0.20 and 0.21 mV between the halves of its final window, over the 0.2 mV
that the testbench allowed. The same circuit had read 0.05 mV at ss_hot before the LO sources took
their enable input. The means were plain means of the samples, which weigh the LO edges where the
steps crowd, and the common mode's 25 ns means still move by up to 0.2 mV from run to run with the
time steps. The means are now taken over time, and the final window may drift by 0.5 mV, half the
1 mV in which the level must have settled before the window opens.

IF level loop, first cuts
-------------------------

The IF level loop replaced the lift and the V/R reference. Its first cuts missed in settling, in
offset or in phase margin. The figures come from the level, ifloop and loopoffset testbenches
(signoff sim, extracted core) and a longer copy of the level testbench that also wrote vbsw.

- Attempt 1: a 4 pF MIM on vbsw beside the four gate networks (about 1 pF each) and 10 kohm between
  the input pair's sources. vbsw slewed at 3.5 V/us against the 10 V/us expected, and the IF common
  mode took about 150 ns to come within 1 mV after the LO started at tt. The gate networks alone
  hold about 4 pF, twice the estimate. The MIM went and the source resistor fell to 5 kohm, and the
  common mode settled in about 60 ns.
- Attempt 2: the loop then held the IF level 2.0 mV over its target at tt. The output sink's VDS
  (vbsw, 0.64 V) sat 0.25 V over its diode's, and the degenerated pair refers that current error to
  the input four times larger than a plain pair would. A cascode on the sink alone swung the offset
  to -6.7 mV, because the uncascoded mirror xmnc (drain near 0.7 V) had been cancelling part of it.
  Cascodes on both NMOS mirror outputs left 0.4 mV.
- Attempt 3: 20 mismatch samples of that circuit gave a sigma of 2.4 mV and a worst sample of
  -4.9 mV, against the 4 to 5 mV that the IF level window leaves. Turning the kit's mismatch on one
  device group at a time showed the NMOS mirrors at 2.1 mV, referred through the degenerated pair's
  low gm. The pair's source resistor went, and a 4 pF MIM with 1.6 kohm in series on vbsw took back
  the crossover, its zero near 25 MHz lifting the phase margin from 59.6 to 71.2 degrees at tt.
- Attempt 4: 5 kohm under each NMOS mirror brought the sigma to 0.6 mV, but at ss_hot vbsw sits near
  0.49 V, under what the cascodes need, and the loop gain fell to 37 dB with the IF level settling
  in 130 ns. The cascodes went, because the degenerated mirrors hold the output's VDS error low on
  their own, and the mirrors became 20/1 um with 2.5 kohm. This is the circuit kept: sigma 0.7 to
  0.8 mV, settling within 1 mV in 48 to 95 ns over the five corners.
- Attempt 5: 2.5 kohm back between the pair's sources, without the MIM, settled ss_hot in 54 ns but
  doubled the sigma to 1.5 mV, and went back to attempt 4.

With attempt 4 the gain testbench's window, which opened at 25 ns, refused ss_cold and ss_hot: the
halves of its window differed by 0.09 and 0.20 dB while the common mode still settled. The window
now opens at 65 ns and holds one IF period, as gain2m's does, and the p1db reference step and the
model's core run were lengthened to match.

Follower current set by drain voltage
-------------------------------------

Each follower's current source is ten units of the bias cell's diode xmppb, which took its current
from xmnpb, drawn as twice the core's diode xmn1. In the operating point of the whole receiver (LO
pins at mid-supply) xmnpb ran 2.47 (ss_cold), 2.82 (tt) and 3.07 (ff_hot) times xmn1, and the gain
testbench read 150 to 454 uA per follower over the five corners. xmn1 runs at its own VGS (0.13 to
0.29 V) and xmnpb's drain sat at vpbuf (0.5 to 0.8 V), which at L = 1 um in weak inversion is worth
up to 50 % of current.

xmnpb now sits under a cascode (xmnpc) whose gate is one cascode VGS above a diode copy of vng, so
both devices run at the same VDS to within 17 mV. xmnpb is 2.5 times xmn1 for the 25 uA that the
followers were sized for, and runs 2.47 to 2.56 times xmn1 at the five corners. The followers read
151 to 379 uA (gain testbench, five corners), and what spread remains is the core current's own.

RF pair current off its replica's geometry
------------------------------------------

The replica xmnrf was described as one of the RF pair's 36 fingers, but it was a single 2 um finger
against the pair's 4 um fingers. It ran as a diode at VDS = VGS (0.68 V at tt) while the pair's
drains sit within 40 mV of vdd and its sources 40 mV over vss on the tail coil. The pair carried 31.7
to 35.1 times the current of a 4 um finger at the replica's density, against 36 by geometry, and
the ratio moved with the corner.

- Attempt 1: a 4 um replica whose drain a small loop holds near vdd, with a source resistor for the
  tail coil's drop. The resistor was tied to node nrs, which is already the switch replica's source
  node, and the operating point put vbrf at 1.16 V and 29 mA into the RF pair at tt. The new nodes
  were given names of their own.
- Attempt 2: 17 units of the core mirror into the replica gave 6.04 mA at tt, 3.5 % over the
  5.83 mA that the gain, noise and compression rows were met with (operating point as above).
- Attempt 3: 16 units. The pair runs 37.0 to 39.0 times its replica over the five corners, within
  8 % of the geometry. What remains is the replica's drain, which stays 0.15 to 0.4 V under the
  pair's so that the PMOS source feeding it keeps its saturation. The noise figure at tt rose from
  3.945 to 4.101 dB (noise testbench), over the 4 dB stretch row, with the gate bias's share of the
  added noise factor up from 0.080 to 0.140. Most of it was the core's own noise (xmp4 and xrs),
  which 16 units of xmprf carry onto the pair's gates at the 2 MHz IF.
- Attempt 4, kept: xmprf's gate takes vpg through 100 kohm with 2.4 pF to vdd. The gate bias's
  share fell to 0.035, and the noise figure reads 3.921 dB at tt and 4.372 dB at ss_hot (4.514 dB
  in the CI run on commit 09a7b70).

The pair's own current still follows the constant-gm core and reads 3.62 mA at ss_cold to 8.48 mA
at ff_hot (5.69 mA at tt), against 3.98 to 8.24 mA before. The cold corners lost about 9 %, because
the replica's source runs with only 0.16 V of VSD at -40 C, and the conversion gain fell by 0.5 dB
there. The table gives the gain testbench's figures (signoff sim, extracted core) for commit
25b8839 with the new current probes and for the final circuit. The compression point at ss_hot, the
corner closest to its row, reads -24.88 dBm against -24.85 dBm before (p1db testbench, attempt 3).
The loop that holds the replica's drain had 82 to 96 degrees of phase margin over the five corners
(loop broken at the replica's gate in an AC run of the operating point). The rfloop testbench now
measures it with a series voltage source at the replica's gate pin, and the replica carries 13
units since (Power at typical, 105 C).

.. list-table::
   :header-rows: 1

   * - corner
     - follower before (uA)
     - follower after (uA)
     - RF pair before (mA)
     - RF pair after (mA)
     - cg before (dB)
     - cg after (dB)
     - power before (mW)
     - power after (mW)
   * - tt
     - 274.8
     - 245.0
     - 5.834
     - 5.694
     - 27.48
     - 27.36
     - 17.63
     - 17.44
   * - ss_cold
     - 150.5
     - 150.7
     - 3.984
     - 3.623
     - 26.76
     - 26.26
     - 11.21
     - 10.91
   * - ss_hot
     - 260.6
     - 253.5
     - 6.015
     - 6.218
     - 27.01
     - 27.17
     - 15.15
     - 15.44
   * - ff_cold
     - 292.9
     - 236.9
     - 5.603
     - 5.087
     - 26.65
     - 26.12
     - 19.71
     - 18.88
   * - ff_hot
     - 454.4
     - 379.3
     - 8.240
     - 8.476
     - 27.40
     - 27.54
     - 26.97
     - 27.05


Compression margin at ss_hot
----------------------------

The own row p1db_margin holds the input 1 dB compression point at -24 dBm or more at every corner,
and -23.8 dBm was the aim at the worst corner. With the 245 ohm Rd the p1db testbench read -24.85 dBm
at ss_hot in the CI run on commit 09a7b70. Rd was shortened to trade the LNA's gain for compression.
Each attempt below changed only Rd's length (w = 4 um), and every figure comes from ``signoff sim``
at ss_hot with the extracted core (gain, p1db and noise testbenches, ``--samples 0``).

.. list-table::
   :header-rows: 1

   * - attempt
     - Rd
     - cg_db
     - ip1db_dbm
     - nf_db
   * - 0
     - 245 ohm (l = 3.5 um), as before
     - 27.01
     - -24.85 (CI run)
     - 4.51
   * - 1
     - 205 ohm (l = 2.89 um)
     - 26.07
     - -24.30
     - not run
   * - 2
     - 195 ohm (l = 2.735 um)
     - 25.79
     - -24.11
     - not run
   * - 3
     - 185 ohm (l = 2.58 um)
     - 25.52 (the p1db testbench's -40 dBm step)
     - -23.89
     - 5.22
   * - 4
     - 178 ohm (l = 2.47 um)
     - 25.27
     - -23.73
     - 5.33

The first two attempts miss the row, and the third meets it by 0.11 dB but falls short of the aim.
The compression point moves by only about 0.65 dB for each dB of LNA gain, because the stages after
the LNA clip at a nearly fixed IF level. The gain at the -20 dBm step hardly moves (23.50, 23.38 and
23.24 dB in the first three attempts), so the 1 dB point that the testbench interpolates between its
-25 and -20 dBm steps lags the small-signal gain. The noise of the RF pair, switches, loads and
followers is referred to the input through the LNA's gain, so it grows by the full dB. At ss_hot
their added noise factor rose from 1.15 to 1.71 in the fourth attempt.

The fourth attempt met every corner's p1db_margin, with cg_margin at 24.97 dB at ff_cold and the
noise estimate at 5.33 dB at ss_hot against the 5.5 dB of nf_ss_hot, but lost the stretch row
nf_stretch (4.72 dB at tt against 3.95 dB). The attempts below came after the IF level loop, which
holds the switch current at its target under a large RF signal (p1db at ss_hot, signoff sim,
extracted core):

- Attempt 5 (scratch copies of commit cf4be76 with Rd changed): 245 ohm gave -24.12 dBm and 205 ohm
  -23.30 dBm, with the noise estimate at tt at 3.95 and 4.34 dB. 210 ohm was taken.
- Attempt 6, kept: Rd back at 245 ohm, the coupling MIMs taller (coupling ratio 0.68, see Off
  switches at slow, hot crossings) and the RF pair at 13 replica units (see Power at typical,
  105 C). The p1db testbench reads -23.44 dBm at ss_hot, and the noise estimate 4.74 dB at ss_hot
  and 4.33 dB at tt. The stretch row stays lost, because the lower pair current refers the IF-side
  noise through 0.5 dB less gain.

The lower loaded Q (about 2.1 at tt, from 2.4) also moves the LNA's gain peak from 2.443 to 2.411
GHz at tt, while the gain at 2.44 GHz stays within 0.01 dB of the peak (lna_noise testbench with an
AC sweep added, run from a scratch copy). A smaller tuning MIM of 18.5 um and 18.3 um moved the peak
to 2.427 and 2.437 GHz but lowered the gain at 2.44 GHz by 0.05 and 0.08 dB and raised S11 by 0.4
and 0.6 dB at tt, so xctune stays at 18.9 um.

Off switches at slow, hot crossings
-----------------------------------

``make crossed`` on commit 531d09a refused the held-phase testbenches at ss_bcs, because the off
switches into IF node ip carried 1.07 % of the running on-current, over the held guard's 1 %.
ff_hot_1v08 read 0.95 %. The IF level loop now holds the IF level at its target there, where the
lift had left it 30 to 50 mV low, so the gates sit about 40 mV lower. The best-case MIMs of ss_bcs
also cut the coupling ratio to 0.59, so the off gate rose only 0.32 V over the on gate's source
level. The coupling MIMs grew from 14.4 to 18.4 um tall (coupling ratio near 0.68), which reads
0.28 % at ss_bcs and 0.23 % at ff_hot_1v08 (ifflat testbench, signoff sim).

Power at typical, 105 C
-----------------------

The same ``make crossed`` read 20.9 mW at tt_hot (typical transistors, 1.2 V, 105 C), where the
previous circuit read 20.06 mW. The constant-gm core raises every current that it sets by about a
quarter from 27 to 105 C to hold gm, and the matched RF pair replica gives the pair 0.2 mA more at the
hot corners than the old diode did. The specification sets power at typical and 27 C, but the
crossing is a typical part in its own temperature range. Both attempts were run from scratch copies
of commit 531d09a with the taller coupling MIMs (gain and noise testbenches, signoff sim):

- Attempt 1: 14 replica units and Rd at 210 ohm. tt_hot read 19.82 mW, 0.2 mW under the limit, and
  the noise estimate 4.97 dB at ss_hot.
- Attempt 2, kept: 13 replica units, which lower the pair's current to 4.66 mA at tt, and Rd back at
  245 ohm. tt_hot reads 19.27 mW and tt 16.09 mW, the conversion gain 24.96 dB at ff_cold, the
  lowest, and the noise estimate 4.74 dB at ss_hot.


Held plateaus read before the loop settled
------------------------------------------

The held-phase testbenches read their gate plateaus 58 ns after the LO started, which the lift's
gate coupling had allowed. The IF level loop settles more slowly at the slow corners: in the CI run
on commit bc38dff the level testbench's common mode still stood 27 mV over its settled level at
58 ns at ss_cold and 8 mV at ss_hot. The held states of that run therefore copied a switch current
about 9 % high at ss_cold. The held guard passed, because it compares the held states with the
same transient (held on-current 3.8 % from the running one), and the noise estimate read 4.42 dB at
ss_cold. The plateaus are now read 91 ns after the LO starts, where the common mode lies within
1.1 mV of its settled level at every corner: the noise estimate at ss_cold reads 4.32 dB and the
held on-current lies 2.0 % from the running one (signoff sim, extracted core). gain2m's window
moved to 65 ns for the same reason.

LO divider output stages at the slow corners
--------------------------------------------

The first divider coupled each CML output into an inverter self-biased at its trip point, then
tapered by four into the LO pin. At ss_hot and ss_cold the pins stayed at a rail (signoff sim,
divider testbench). At 1.08 V the two thresholds add up to about the supply at ss_cold, so an
inverter at its trip point runs in weak inversion: an AC run read a gain of 0.67 at 2.4 GHz at
ss_cold and 1.0 at ss_hot for a fanout of one. The input stage is now class AB, its NMOS gate held
at a reference for 150 uA and its PMOS gate self-biased from its output, and an AC-coupled
self-biased slicer follows it. The CML latches were also too slow at ss_hot with 2 kohm loads and
25 fF on each node (the division stopped); they now run 0.45 to 0.6 mA into 1.14 kohm with a wider
clock pair.

LO divider power
----------------

The divider is budgeted at 6 mW at tt. The LO pins take about 0.3 pF each, measured as the
divider's supply current against fixed 120 fF loads, so they alone draw 4.2 mW at 2.44 GHz and
1.2 V, and the two CML latches 1.5 mW (1.8 mW after the slow-corner fix below). The attempts (divider testbench at tt, schematic, each with
the receiver as the load):

- Attempt 1: self-biased input inverters, CML latches at 0.4 mA, a final inverter of 24 um NMOS and
  60 um PMOS. 10.6 mW, but the slow corners did not divide (above).
- Attempt 2: class-AB input stage and a taper of 2.5 to a final inverter of 40 um and 100 um.
  14.1 mW, edges of 42 ps at tt and 88 to 93 ps at ss_hot, and no full swing at ss_cold.
- Attempt 3: the same front with a final inverter of 25 um and 75 um. 13.2 mW, edges of 51.9 ps
  at tt and 84 to 93 ps at the ss corners.
- Kept: the drivers that divide at 5.2 GHz at the slow corners (LO divider at 5.2 GHz on the slow
  corners, attempt 4). 14.3 mW, edges of 50.1 ps at tt and 78 to 88 ps at the ss corners.

The row divider_power stays open. The pins and latches leave 0.3 mW or less for drivers that must switch
0.3 pF in 50 ps at 1.08 V, so the row cannot be met while the edge row stands. The chain's own
power row (23 mW) is missed by the same amount, at 28.3 mW.

LO divider edges
----------------

The final inverter alone, driven by 30 ps edges into 285 fF, needs 48 um of NMOS for 50 ps at ss_hot
(AC-coupled test deck, schematic). Its input must then be driven with a taper of about 1.7, which
roughly triples the drivers' power. The attempts are those of the power entry: 51 ps at tt and 95 ps
at ss_hot, then 42 ps and 88 to 93 ps, then 51.9 ps and 84 to 93 ps, and the kept drivers 50.1 ps
and 78 to 88 ps. The row lo_edge stays open. The receiver's conversion gain with these edges is 25.01 dB at ss_cold against 25.12 dB with
the testbench LO (CI run of 2026-12-22 on commit e8cb918), so the slower edges cost 0.1 dB there.

LO divider I/Q phase error under mismatch
-----------------------------------------

Without mismatch the I/Q phase error is within 0.45 degrees at every corner, but the worst of 20
mismatch samples at 27 C reads several degrees (divider testbench, schematic, sample 9 the worst each
time). Offsets applied one at a time in a test deck gave the sensitivities: 0.15 degrees a millivolt
on a master clock device, 0.05 on the input stage's NMOS and on the slicer's devices, 0.03 on a
track device, and 1.7 degrees for a master tail 10 % off the slave's. The attempts:

- Attempt 1: clock pair 16 um by 0.13 um, tails 15 um by 0.5 um. Sigma 1.62 degrees, worst -4.15.
- Attempt 2: clock pair 64 um, four times the area, with 1 pF input coupling. Sigma 1.61, worst
  -4.49, so the clock pair is not the main share.
- Attempt 3, kept: clock pair back at 16 um, tails 30 um by 1 um. Sigma 1.58, worst -3.76. With
  the drivers resized for 5.2 GHz (next entry but one) it reads sigma 1.83 and worst 3.18 in 20
  new samples.

- Attempt 4: each PMOS of the chains and the clock devices drawn as six separate instances, so
  that each draws its own 2 nm length offset (1.5 % of a 0.13 um gate, whatever the width), the
  clock pair at 72 um with 1 pF input coupling, and the input stage's NMOS at 6 um by 0.26 um.
  Sigma 1.28, worst 2.80 (sample 4), but the latches and drivers no longer switched fully at
  ss_cold and ss_hot, even at the band's centre, and it drew 0.3 mW more. Not kept.

Runs of a test deck with the divider alone into 300 fF, with one mismatch source at a time, split
the error of attempt 4 into 0.85 degrees from threshold offsets, 0.66 from length offsets, 0.34 from
mobility and 0.05 from width. Most of it sits in the four chains' input stages and slicers, whose
devices hold 0.4 to 1.6 um2 each at 0.13 um length, and in the clock pairs. Four times their area
would halve it, with the drivers' power and the slow corners' speed paying for it. The row
lo_iq_error_mismatch stays open. The receiver's image rejection
with the divider, the row that the error serves, holds 30 dB in its 10 mismatch samples.

LO divider at 5.2 GHz on the slow corners
-----------------------------------------

With LO2 at 5.2 GHz the pins of the first divider no longer swung between 10 and 90 % of the supply
at ss_cold, so the divider testbench gave no figures there, and at ss_hot they made one LO cycle per
two LO2 cycles only with 101 ps edges and 54.5 % duty (CI run of 2026-12-22 on commit d964fd1).
The bias cell gives the divider about a quarter less current at ss_cold than at tt, and the latches
and the slicers ran out of speed together. The attempts (divider testbench, schematic, with the
receiver as the load):

- Attempt 1: slicer and its cross-coupled inverters one and a half times larger. ss_hot divided
  cleanly (86 ps edges), ss_cold still did not swing.
- Attempt 2: also five units of bias current in place of four (0.75 mA a latch at tt) and a final
  inverter of 27 um and 81 um. Every corner divides at 4.6 and 5.2 GHz, and the edge at tt fell to
  48.3 ps, but the duty cycle at ss_cold fell to 46.9 %, under the lo_duty_low row.
- Attempt 3: attempt 2 with the slicer back at its first size. 47.7 % at ss_cold and 50.1 ps at tt.
- Attempt 4, kept: attempt 2 with the middle stage's PMOS at 28 um in place of 30 um, found between
  25 um (52.0 % at ss_cold, 52.7 % at ff_hot) and 30 um. The duty cycle reads 49.3 to 52.0 % over
  the corners, every corner divides at 4.6 and 5.2 GHz, the edge is 50.1 ps at tt, and the divider
  draws 14.3 mW at tt, 0.9 mW more than before.

Channel filter ratios in weak inversion
---------------------------------------

The first filter cells scaled each device's width with the cell's units, in one or a few fingers.
At the sinks' 5 uA per 2 um finger a single 20 um finger carried 1.5 times the current of five
4 um ones at the same gate voltage, so the cells' currents, and through 2/gm their Gm, did not follow
their unit counts. The triode tuning devices showed the same in reverse: fingers under 1 um barely
conducted. Every device of filter_gm, filter_gm_in and filter_cmfb is now built of fingers of one
width, half a unit each, and the unit Gm of a k = 1, 2.5 and 10 cell agree within 0.5 % at every
corner.

Channel filter damped by its cells' output conductance
------------------------------------------------------

With the bias held by hand, the first ladder gave 0 dB of gain in place of 12 dB, a -3 dB width of
0.77 of its centre frequency against 0.5, and node amplitudes that fell by a fifth from each node
to the next. An AC current into each node at 10 MHz read 3 to 5 uS of conductance at the nodes that
the ladder holds lossless, against their 25 uS. Most of it came from the input pairs at 1 um and
0.35 V of VDS, whose output conductance was about 2 % of a unit's Gm. The attempts (filter
testbench at tt, tuning held by hand):

- Attempt 1: input pairs at 4 um length. Gain 6.4 dB, but their gate charge added about two degrees
  of phase lag at 2 MHz, which the shift cells turn into negative conductance, and with 8 um the
  response peaked to 0.1 MHz wide.
- Attempt 2: PMOS loads at 2 um and 4 um. The conductance fell only to 2.3 to 3.7 uS.
- Attempt 3, kept: a cascode on every cell's output, input pairs back at 1 um. The lossless nodes
  read 1.5 to 1.9 uS, and with the node capacitors recalibrated (next entries) the filter reads its
  centre and width at every corner.

The node capacitors are set from an AC current into each node at 50 MHz, where the capacitance
swamps every transconductance, so that each node's total (floating capacitor, common-mode
capacitors, wiring and gates) equals its shift cell's Gm over 2 pi times 2 MHz within 0.2 %. A
complex filter is sensitive to this: at the centre frequency a node with 15 % too much capacitance
sees a susceptance of 0.6 of its ladder conductance.

Channel filter tuning loop at ss_cold
-------------------------------------

The tuning loop as first built switched its reference capacitor and sampled its master's inputs
through CMOS gates at 0.58 VDD. At ss_cold on 1.08 V neither device of a gate conducts there, so
the capacitor moved too little charge and the tuned gm came out 29 % low, with vtune at 0.53 V
(tuning testbench). The master's inputs now come straight from a resistor string that nothing
switched loads, the reference capacitor is charged from a second string of the same segments near
0.82 VDD, and the master node sits at 0.75 VDD, where the PMOS of each gate conducts. The tuned gm
then reads within 3 % of f_ref C_ref at every corner.

Channel filter tuned off its master
-----------------------------------

With the loop settled, the filter's centre read 2.167 MHz at tt, 8 % high (filter testbench). The
nodes' common-mode loops hold the filter's states 20 to 50 mV under vcm, while the master's inputs
sat at vcm, and the triode's conduction follows its source, so the filter's cells ran about 2 % of
Gm higher for every 10 mV. The master's string now centres 25 mV under vcm at 1.2 V. The common
gm/C error then reads -2.6 to +1.6 % over the corners against the budget of 3 %.

Channel filter common-mode loops
--------------------------------

The first node loads at 1 um and 0.5 pF of common-mode capacitance a unit gave 40 to 62 degrees at
tt (the filter testbench's common-mode runs), the diode node of the loads' mirror being the second
pole.

- Attempt 1: sense pair degeneration 2.5 times larger. 54 to 77 degrees at tt, but at ss_hot the
  tail had no headroom left and the nodes sat 100 mV under vcm.
- Attempt 2: degeneration at a quarter, 1 pF a unit. 49 to 65 degrees at ff_cold, nodes 20 to 50 mV
  under vcm.
- Attempt 3, kept: degeneration at half, the larger nodes' diodes and tails at 2.5 and 3 units, so
  that every node's loads run at four to five times their diode. 61 degrees or more at every corner.

Channel filter under a blocker
------------------------------

A blocker at the front end's IF amplitude at its own P1dB (0.36 V differential peak) lies 3 MHz
from the centre, where the first node of a ladder filters little. With 12 dB of gain in the first
node it swung that node by 0.63 V, more than the cells' 0.4 V of linear range. The attempts
(the filter testbench's blocking runs, 10 mV wanted tone at +2 MHz, blocker at +5 and -1 MHz):

- Attempt 1: the first node at 3.3 times the input in the pass band. 7.9 and 12.0 dB at tt.
- Attempt 2: the first node at half that, the coupling from node 1 to node 2 doubled and the input
  transconductor halved, so that the output level stays. 2.3 and 3.0 dB at tt.
- Attempt 3, kept: a quarter, with the input transconductor at 0.17 mS on 0.1 mA a side. 0.90 dB at
  tt and 0.94 dB at ff_hot, but 2.34 dB at ss_cold and 1.79 dB at ss_hot, where the constant-gm
  bias gives the cells about a third less current. The row filter_blocking stays open.

Channel filter noise
--------------------

The chain's noise figure estimate reads 13.6 dB at tt against 6 dB (filter testbench): the
filter adds 41 nV/rtHz referred to its complex gain, where about 8 nV would keep the chain at 6 dB.
Its noise comes from the bias currents of the shift cells and of the nodes' PMOS loads at nodes 2 to
5, whose impedance level (25 uS) the plan raised four times to save current. Each unit carries
10 uA a side for 0.4 V of linear range, and its load and sink put about 4 kT times 4 gm of noise
current on a node that the ladder holds at 25 uS. The attempts:

- Attempt 1: the first cut, 12 dB in the first node and the input transconductor at 0.8 mS.
  38 nV/rtHz at tt.
- Attempt 2: the first node at half the gain (for the blocker, entry above). 36 nV/rtHz.
- Attempt 3, kept for the blocker: a quarter. 41 nV/rtHz, chain 13.6 dB.

Reaching 8 nV/rtHz takes the later nodes' noise down by 14 dB, which at this topology means about
25 times their current or a class-AB input and a lower-noise load, far over the 5 mW budget. The row
chain_nf stays open.

Channel filter bandwidth at ff_hot
----------------------------------

The -3 dB bandwidth reads 0.893 MHz at ff_hot against at least 0.9 MHz, where the other corners
read 0.963 to 0.986 MHz (CI run of 2026-12-22 on commit 4bb0eb1). At ff_hot the bias cell gives
the cells half as much current again as at tt, and the nodes' loads and cascodes leave more
conductance at the nodes that the ladder holds lossless, which narrows the pass band and lowers
the gain to 6.7 dB. The attempts (filter testbench, schematic):

- Attempt 1: the nodes' shift cells 15 % smaller than their ideal values to offset the loss
  (before the cascodes). The band widened by a fifth at every corner together, so it cannot take
  the spread between ff_hot and the others.
- Attempt 2: node loads at 4 um in place of 2 um. 1.001 MHz at tt, but the common-mode loops fell
  to 36 degrees there, and the ff_hot run stopped in its filter deck. Not kept.
- Attempt 3: the cascodes' gate line at 0.73 VDD in place of 0.76 VDD, because at ff_hot the
  cascodes had only about 0.1 V of VDS. 0.916 MHz at ff_hot, 0.989 MHz at tt, 0.977 MHz at ss_hot,
  the common-mode loops at 64 degrees or more and the image row at 46.2 dB in its 20 samples, but
  the blocking figure at ff_hot rose from 0.94 to 1.08 dB and the tuning loop's run alone at
  ff_cold stopped with 'timestep too small' on the bias cell's core at the first clock edge. Not
  kept, for lack of time to make that run robust and repeat CI.

The row filter_bandwidth stays open. Attempt 3 is the way to close it once the run alone at
ff_cold is made robust.

Whole receiver run (make chain)
-------------------------------

The first ``make chain`` run, on commit 8c363d4 (the filter's circuits as in 4bb0eb1), ran the
whole receiver for 4 us in 93 minutes of one core. The tuning loop starts from its typical states
by .ic, but in the whole chain its other states (the master node, the holds and the reference
capacitor) start from the operating point, where the clock stands still, and vtune fell to 0.43 V
before it recovered to 0.683 V at 4 us, still rising. The filter was off its band for the whole
run, and the chain read 26.2 dB at OI and 23.6 dB at OQ against about 35 dB. The run needs the
loop held at its level for its first microseconds (a bench source on vtune that the deck releases),
or a run of about 15 us. Neither was tried in this record.

Divider and filter at the crossings ss_bcs and ff_hot_1v08
----------------------------------------------------------

Runs of the divider and filter testbenches at these two crossings miss rows that the five corners
meet (doc/corners.rst, table under Results). With the LO2 coupling MIMs of 24 um (next entry) the
divider divides at both at the band's centre and edges. At ss_bcs it does not divide at 4.6 GHz,
below the band (0.0625 LO cycles per LO2 cycle), and at ff_hot_1v08 its duty cycle lies just over
52 % (52.15 to 52.18 %), on commit 133016a. At both the tuned filter's common gm/C error exceeds
3 %, and its 3 MHz rejection falls under 25 dB (commit e9dfc27). With the earlier MIMs of 12 um the
LO pins never toggled at ss_bcs, and at ff_hot_1v08 the divider did not divide at 4.6 GHz (commit
e9dfc27).

The division at ss_bcs at 4.6 GHz, the duty cycle at ff_hot_1v08 and the filter's gm/C error were
not analysed, and no fix was tried for them. These crossings add no sign-off row, so the misses
stand here and in doc/corners.rst.

LO divider slip at the band's lowest LO2 at ff_hot_1v08
-------------------------------------------------------

With LO2 at 4.800 GHz, 0.2 V peak on each side through 50 ohm, at fast transistors on 1.08 V and
105 C (crossing ff_hot_1v08), the divider held its division for about 30 ns and then slipped. The
dividerhold testbench (the divider testbench's circuit for 80 ns, read in every 16 LO2 periods from
5 ns) gave 0.3125 LO cycles per LO2 cycle in the worst window, the division held to 31.8 ns, and
0.5 at 4.963 GHz. The rxgain testbench there at LO 2.400 GHz gave no settled IF (2.1 dB and 68
degrees of drift over its last half IF period). The divider testbench reads only the last 16 LO2
periods of 14 ns, and the five corners put fast transistors only on 1.32 V, where the division
held, so no row saw it. The same 80 ns runs held 0.5 at 4.800 and 4.963 GHz at tt, ss_cold_1v32,
ff_wcs, tt_cold and tt_hot, while at ss_bcs the pins did not toggle at either. These runs used the
circuits of commit 639d40e with the dividerhold testbench of commit 133016a (schematic divider,
extracted mixer core), as do the attempts below.

Cause: the MIMs of 12 um (216 fF) between LO2 and the clock pairs' gates passed 0.78 of LO2, 0.62 V
peak to peak differential at the gates at ff_hot_1v08 (the same deck run to 8 ns). The attempts
show the low edge of the lock range falling as that swing grows. At ss_bcs the MIMs sit at their
bcs low end, which lowers the same ratio.

The attempts (dividerhold testbench at ff_hot on 1.08 V with LO2 at 4.6, 4.7 and 4.8 GHz, and at
ss_bcs at 4.800 and 4.963 GHz):

- Attempt 1: MIMs of 15 um. ff_hot_1v08 holds at 4.7 and 4.8 GHz and slips at 4.6 GHz (0.3125,
  held to about 64 ns); at ss_bcs the pins stay dead at both.
- Attempt 2: 17 um, 0.69 V at the clock gates. ff_hot_1v08 holds from 4.5 GHz up and slips at
  4.4 GHz (0.25, held to about 23 ns); ss_bcs holds at 4.963 GHz, but its pins stay dead at 4.8 GHz.
- Attempt 3: 20 um. ff_hot_1v08 holds at 4.6 to 4.8 GHz; at ss_bcs the pins stop at 4.8 GHz after
  about 72 ns.
- The held times of the attempts were read with each window bounded at the last pin's phase, which
  reads up to one LO2 period (0.2 ns) later than the present rule, the earliest pin's window.
- Kept: 24 um (0.86 pF), 0.74 V at the clock gates, 0.93 of LO2. ff_hot_1v08 holds at 4.4, 4.5,
  4.6, 4.7, 4.8 and 4.963 GHz, and the five corners and the six crossings hold 0.5 at 4.800 and
  4.963 GHz over 80 ns (commit 133016a). ss_bcs still does not divide at 4.6 GHz (previous entry).

Beside a run of the 12 um MIMs on the same machine, the divider testbench's figures at the five
corners and at 4.6 and 5.2 GHz moved by at most 0.10 degrees of I/Q error (-0.376 against -0.301
degrees at ss_cold, the worst), 0.37 % of duty cycle and 1.4 ps of edge (both less at ss_hot and
5.2 GHz) and 0.08 mW of power, and the worst of 20 mismatch samples reads -4.17 against -4.27
degrees. The rxgain rows hold at every corner, the image rejection's worst
sample at 30.99 against 30.58 dB, and at ff_hot_1v08 with LO 2.400 GHz the receiver now reads
25.38 dB of conversion gain. The row divider_hold holds this crossing in CI.

The dividerhold testbench's first reading placed every window's bounds at LO2's rising zero
crossings. At ff_wcs the pins' rising edges sit within a few picoseconds of those crossings and
drift across them, so a divider that held its division read 0.5625 in one window. The windows'
bounds now lie half an LO2 period from each pin's mean edge phase (meas.lo.cycles_per_window), and
the held time is the start of the first window off 0.5 at any pin. Its 5 ps step limit put the
divider's testbenches at 26 % of the front end's CPU time in CI, over the plan's quarter. A 10 ps
limit reads the same windows in 40 % less time (benches/dividerhold.sp), and the share then read 25
and 27 % in two CI runs, as the load moved it; 26 % of the 27 comes from the divider and rxgain
testbenches alone (doc/design_review.rst, Testbench times).
