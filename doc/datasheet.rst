indfold datasheet
=================

indfold is a 2.4 GHz low-IF receiver front end for IHP SG13G2. An inductively degenerated cascode LNA
drives one gate of a folded NMOS RF pair, whose drain nodes feed I and Q PMOS switching quads. Each
quad's IF load resistors are buffered by PMOS source followers. A constant-gm bias sets the LNA and RF
pair, and a V/R reference sets the switch current, so the IF level follows the supply.

Every figure below comes from the schematic with estimated wire loads. The mixer core is not drawn
yet, so no figure comes from an extracted layout, and the Verilog-A model is not built, so none comes
from the model.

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
     - buffered IF outputs, each for a 2 pF load, DC level about 0.9 V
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

PERFORMANCE_TABLE

How the figures are measured
----------------------------

Conversion gain is counted from the available source voltage (half the source EMF) to each
differential IF output and is the lower of I and Q. It is fitted over the last two IF periods of a
transient with the RF tone 20 MHz above the LO (121 LO cycles per IF period), once the IF load and
followers are shown flat within 0.5 dB from 2 to 20 MHz. The 2 MHz figure (function_tt) is the same
run with the LO 2 MHz below the tone. A figure is refused when the last two IF periods differ by more
than 0.05 dB or 0.3 degree.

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

Input compression is read from one transient with the RF level stepped from -45 to -5 dBm in 5 dB
steps, each fitted over its last IF period, and interpolated between steps where the gain first falls
1 dB under its small-signal value. The testbench fails rather than extrapolates.

Image rejection is computed from the I and Q gain and phase error of one transient, with an exact
quadrature LO, in 20 fixed-seed mismatch samples at -40, 27 and 105 C and 1.2 V.

No trim is used, so every figure is untrimmed.
