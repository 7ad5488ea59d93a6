Model sweeps
============

The sweeps below run the Verilog-A model of the receiver (model/indfold.va), because on transistors
each would take hours. The model is fitted again at every corner by the model bench
(model/characterise.py, the row ``model`` of signoff/indfold.toml). The bench runs the receiver's
blocks on transistors, with the mixer core from its extraction and the other blocks as schematics,
fits the model's parameters to them and writes a model card for that corner. Every figure on this
page comes from the model with its own corner's card, so it is a figure of the model and not of the
receiver. The receiver's own figures are in doc/datasheet.rst.

The model holds only what its parameters describe. Its input is a series resonator, its LNA a tanh
followed by a band-pass, its RF pair a second tanh, and its LO a smooth limiter of the pin
difference. An ideal multiplier drives one IF pole for I and one for Q, and the outputs are
followers about a fixed level. It has no noise, no mismatch, no even-order distortion and no
coupling between I and Q. The sections below state where an omission matters for a sweep.

Running the sweeps
------------------

You run every sweep with::

    make -j2 sweeps

The target first runs the model bench at each corner::

    signoff sim signoff/indfold.toml model --corner CORNER --samples 0 --out build/sweeps/fit/CORNER

It leaves the card at build/sweeps/fit/CORNER/spec/model/CORNER/model_card.spice and a stamp at
build/sweeps/fit/CORNER.ok, so a repeated ``make sweeps`` fits again only after a change to the
circuits, the model, its bench or the corners. A fit takes 3 to 4 minutes on one core. A corner
whose fit fails is recorded as failed and the others go on.

``model/sweeps.py`` then runs the three sweeps on the model alone, two ngspice runs at a time,
prints a line for each result and writes these records to build/sweeps/.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - fit.txt
     - the model bench's gain of the model and of the transistors at each corner
   * - compression.txt, compression/CORNER/model_compression.txt
     - input 1 dB compression point of each corner, and each corner's whole curve
   * - band.txt, band_summary.txt
     - gain of I and Q at every LO step, and the lowest, highest and spread at each corner
   * - spectrum.txt, spectrum/tt/spectrum.txt
     - lines of the IF spectrum at tt, and its bins from -50 to 50 MHz
   * - failures.txt
     - every fit or run that failed, empty when all passed

The plots in doc/plots/model_compression.png, model_band.png and model_spectrum.png are drawn from
these records by the same script.

Results
-------

The figures below come from one ``make -j2 sweeps`` from an empty build/sweeps on 2026-12-21, on
commit a70d4c9 (the circuits of the CI run on commit ed960a4). It took about 50 minutes on two cores
while a CI run shared the machine. No fit or run failed.

Each corner's fit, as the model bench printed it, compares the model with the receiver on
transistors under the gain testbench's stimulus (-40 dBm, LO at 2.42 GHz, RF 20 MHz above, lower of
I and Q). This is the only point at which the model is held to the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD, temperature
     - model gain (dB)
     - transistor gain (dB)
     - difference (dB)
   * - tt
     - 1.2 V, 27 C
     - 27.56
     - 27.47
     - 0.09
   * - ss_cold
     - 1.08 V, -40 C
     - 26.86
     - 26.74
     - 0.12
   * - ss_hot
     - 1.08 V, 105 C
     - 27.14
     - 27.00
     - 0.13
   * - ff_cold
     - 1.32 V, -40 C
     - 26.68
     - 26.63
     - 0.05
   * - ff_hot
     - 1.32 V, 105 C
     - 27.48
     - 27.40
     - 0.09

Compression
-----------

The RF level steps from -60 to 0 dBm in 1 dB steps in one transient, with the gain testbench's LO
at 2.42 GHz and the RF 20 MHz above it. Each step lasts 55 ns (the first 85 ns) and is fitted over
its last IF period. The input 1 dB compression point is interpolated where the gain first falls 1 dB
below the mean of the first two steps, as in the bench. I and Q agree within 0.001 dB, so the table
gives one value.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at -60 dBm (dB)
     - input P1dB (dBm)
     - gain at -10 dBm (dB)
     - gain at 0 dBm (dB)
   * - tt
     - 27.58
     - -22.55
     - 19.67
     - 10.11
   * - ss_cold
     - 26.89
     - -24.29
     - 17.45
     - 7.74
   * - ss_hot
     - 27.17
     - -25.59
     - 16.45
     - 6.65
   * - ff_cold
     - 26.69
     - -19.89
     - 21.00
     - 11.92
   * - ff_hot
     - 27.50
     - -22.54
     - 19.58
     - 10.02

.. image:: plots/model_compression.png

The model's compression comes from two tanh stages, each fitted from two levels only. The LNA's is
fitted at -40 and -23 dBm, and the RF pair's at the gate amplitudes that -40 and -21 dBm give.
Around the 1 dB point the curve is therefore close to the fitted data, but above about -20 dBm it is
the tanh's own extrapolation. The model has no ESD clamp, no bias shift with level and no headroom
limit in the followers, whose outputs stay linear. The gains at -10 and 0 dBm are therefore not
figures of the receiver.

At ss_hot the model's input P1dB is -25.59 dBm, below the specification's -25 dBm. The receiver
itself meets the limit at that corner (-24.82 dBm from the p1db testbench on transistors, see
doc/datasheet.rst). The model is 0.8 dB pessimistic there, so its compression must not be used to
judge the limit. At ff_cold the model gives -19.89 dBm where the transistors give -20.23 dBm.

Gain across the band
--------------------

The LO steps from 2.400 to 2.480 GHz in 2 MHz steps, and once more at 2.4815 GHz, with -40 dBm at
LO + 2 MHz (the product's own IF), so the RF covers 2.402 to 2.4835 GHz. Each run lasts 530 ns and
I and Q are fitted over the last IF period. The gain given is the lower of I and Q, which agree
within 0.001 dB. At every corner the gain falls steadily from the lowest LO to the highest.

.. list-table::
   :header-rows: 1

   * - corner
     - LO 2.400 GHz (dB)
     - LO 2.440 GHz (dB)
     - LO 2.4815 GHz, lowest (dB)
     - spread (dB)
   * - tt
     - 27.69
     - 27.59
     - 27.43
     - 0.26
   * - ss_cold
     - 27.03
     - 26.90
     - 26.69
     - 0.34
   * - ss_hot
     - 27.34
     - 27.16
     - 26.91
     - 0.44
   * - ff_cold
     - 26.75
     - 26.69
     - 26.61
     - 0.14
   * - ff_hot
     - 27.58
     - 27.50
     - 27.37
     - 0.21

.. image:: plots/model_band.png

Only the input resonator and the LNA's band-pass give the model a frequency response across the
band, and both are fitted from AC runs at just 2.40, 2.44 and 2.48 GHz. The fitted band-pass centres
lie between 2.378 and 2.407 GHz with a Q of 2.9 to 3.6, which is why the gain falls towards the top
of the band. The mixer core, with its drain and tail tanks, is fitted at 2.44 GHz only, and the
model's mixer gain does not depend on frequency (the LO pins' 50 ohm and clo change the LO drive
by far less than 0.1 dB across the band). The tanks' own slope across the band
is therefore missing, and the spread here covers the input and the LNA alone.

IF spectrum
-----------

At tt the model runs for 20 us with -40 dBm at 2.442 GHz and the LO at 2.44 GHz. The I and Q
differences are recorded every 0.25 ns, and the spectrum of I + jQ is taken from 1 to 20 us (76,000
points, a 4-term Blackman-Harris window, 52.6 kHz bins). Each line's level is the energy over its
main lobe. For a tone above the LO, IFQ leads IFI by 90 degrees, so the wanted tone lies at -2 MHz
in I + jQ and the image side at +2 MHz. The run uses reltol=1e-6 in place of the bench's 1e-4 (see
below).

.. list-table::
   :header-rows: 1

   * - line
     - frequency in I + jQ
     - level
   * - wanted tone
     - -2 MHz
     - 27.58 dB conversion gain
   * - image side
     - +2 MHz
     - -124.5 dBc
   * - DC
     - 0
     - -128.2 dBc
   * - second harmonic
     - -4 and +4 MHz
     - -123.1 and -126.7 dBc
   * - third harmonic
     - +6 MHz (-6 MHz)
     - -81.4 dBc (-125.5 dBc)
   * - fourth harmonic
     - -8 and +8 MHz
     - -127.9 and -125.4 dBc
   * - fifth harmonic, largest spur from 0 to 20 MHz
     - -10 MHz (+10 MHz)
     - -81.0 dBc (-131.0 dBc)
   * - largest line that is neither DC nor a multiple of the IF
     - -9.53 MHz
     - -122.3 dBc

.. image:: plots/model_spectrum.png

The lines above the floor of about -125 dBc lie only at -2 + 8k MHz, that is at the odd multiples of
the IF, each on the side towards which that multiple turns. They repeat four times in every IF
period, as often as the I and Q LO edges pass the RF phase. They fell by 6 to 15 dB when reltol went
from 1e-4 to 1e-6, and did not move when the largest time step was halved from 10 to 5 ps at 1e-6.
The fifth harmonic at -81 dBc is far larger than the model's tanh stages give at -40 dBm, so part of
these lines is probably left by the simulator at the LO edges. Take them as an upper bound on the
model's own spurs.

The model's quadrature is ideal: the I and Q paths are equal and the testbench's LO phases are
exact. Its image at -124.5 dBc is therefore a numerical floor and not a figure of the receiver, whose
image rejection is at least 39.8 dB over 20 mismatch samples on transistors. Nor does the model hold
noise, flicker noise, DC offset, even-order distortion or LO leakage, so the floor, the DC line and
the even harmonics say nothing about the receiver.
