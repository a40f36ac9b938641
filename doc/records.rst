Curves and long records
=======================

The datasheet's curves are simulated on the whole circuit with the OTA and the
CMFB taken from their extracted layouts and the bias, the gain network and the
decoder from their schematics. The records that take too long for CI (the slew
rate against load, the output noise at every gain code and a two-tone test)
are run on the Verilog-A model ``hayslew_model``, with the transistors beside
it where the two can be compared. Every plot is labelled in its lower right
corner with its source and with the date and commit of its run.

Running them
------------

Both are make targets outside CI, and each stops at the first simulation that
fails. A row that the model testbench misses does not stop the records. It is
printed and kept in ``build/records/cards.log``.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Writes
   * - ``make curves``
     - ``bench/curves/*.sp`` through ``bench/curves.toml`` on the extracted core
     - tables under ``build/curves/``, then ``doc/gain_frequency.png``,
       ``doc/noise_frequency.png``, ``doc/step_corners.png`` and
       ``doc/hd3_level.png``
   * - ``make records-slew``
     - ``bench/records/slew_load.sp`` on the model at each corner, and
       ``bench/records/core_slew_load.sp`` on the transistors at tt
     - ``build/records/slew_load.csv``, then ``doc/slew_load.png``
   * - ``make records-noise``
     - ``bench/records/noise.sp`` on the model at tt
     - ``build/records/noise_tt.csv``
   * - ``make records-two-tone``
     - ``bench/records/two_tone.sp`` on the model at tt
     - ``build/records/two_tone_tt.csv`` and ``two_tone_spectrum_tt.csv``
   * - ``make records``
     - the three records
     - all of the above

``bench/curves.toml`` takes the whole circuit from ``signoff/hayslew.toml``
and adds the curve testbenches, and each deck writes its table into its own
run folder under ``build/curves/*/spec/``. ``doc/curves.py`` reads those
tables and refuses a missing, short or garbled one, and a gain curve that sits
more than 0.5 dB away from its code's step at 100 kHz.

The model records need the compiled model (``make model``) and the model card
of each corner. The card is written by the model testbench from the
transistors' operating point at that corner (``signoff sim
signoff/hayslew.toml model``), so the records target runs that testbench
first. ``bench/records/run.sh`` then copies the card and the compiled model
into a folder of each record and corner under ``build/records/``, sets the
corner's supply and temperature from ``signoff/hayslew.limits.toml``, runs
ngspice there and fails on any error in its log.

The model decks drive the model as the testbench fixture drives the circuit:
100 ohm a side from the source, 2 pF a side at the outputs and the vocm
reference through 2 kohm. The selects are driven directly, sel0 for 0 dB,
sel6 for 6 dB and sel12 for 12 dB.

Curves
------

The curves below come from ``make curves`` on 2026-12-25, on a fresh clone
of commit 4a51c00, in 12 min 52 s with at most two ngspice runs at a time
while the model records and a sign-off run shared the machine. The bandwidths are read off
the tables by ``doc/curves.py`` (3 dB under the gain at 100 kHz, interpolated
in log frequency). The gain is taken at the pins, as in the closed-loop
testbench.

.. list-table:: -3 dB bandwidth (MHz)
   :header-rows: 1

   * - Corner
     - 0 dB
     - 6 dB
     - 12 dB
   * - tt
     - 27.54
     - 19.18
     - 10.09
   * - ss_hot
     - 20.55
     - 14.40
     - 7.62
   * - ff_cold
     - 39.27
     - 26.81
     - 13.92

No gain curve rises more than 0.001 dB over its value at 100 kHz before its
edge. Every curve dips near 85 to 125 MHz and rises again by 1 to 4 dB near
130 to 200 MHz, and the highest point of that rise, -1.1 dB (12 dB, ff_cold),
stays under unity gain.

.. image:: gain_frequency.png

The input-referred noise at 12 dB is 8.78 nV/rtHz at 1 MHz at tt and
10.68 nV/rtHz at ss_hot, and stays within 1 nV/rtHz of that from 350 kHz to
22 MHz (tt) or 16 MHz (ss_hot). Below 100 kHz it rises as 1/sqrt(f), as
flicker noise does, to 12.8 (tt) and 14.9 nV/rtHz (ss_hot) at 100 kHz.

.. image:: noise_frequency.png

The 0.8 V step at 0 dB settles within 1 % of its final value 34 to 62 ns after
the input edge (ff_cold the fastest, ss_hot the slowest, read off the 2 ns
grid of the plot). The table gives the testbench's own figures at each corner,
from the step's simulation before it is resampled on the 2 ns grid of the
plot.

.. list-table:: 0.8 V differential step at 0 dB, lesser edge
   :header-rows: 1

   * - Corner
     - Peak dV/dt (V/us)
     - 10-90 % rate (V/us)
   * - tt
     - 81.33
     - 35.21
   * - ss_cold
     - 86.30
     - 28.98
   * - ss_hot
     - 46.02
     - 28.85
   * - ff_cold
     - 115.46
     - 46.76
   * - ff_hot
     - 72.02
     - 41.11

.. image:: step_corners.png

HD3 of a 1 MHz tone at 12 dB rises from -119.8 dBc at 0.2 Vppd to -91.0 dBc
at 0.8 Vppd and -84.7 dBc at 1.2 Vppd at tt. At 0.8 Vppd that is 46 dB under
the specification's limit of -45 dBc.

.. list-table:: HD3 at 1 MHz and 12 dB, tt
   :header-rows: 1

   * - Output (Vppd)
     - HD3 (dBc)
   * - 0.199
     - -119.79
   * - 0.397
     - -106.90
   * - 0.596
     - -98.25
   * - 0.795
     - -90.98
   * - 0.993
     - -85.58
   * - 1.192
     - -84.74

.. image:: hd3_level.png

Model records
-------------

The records below come from ``make records`` on 2026-12-25, on the same
clone of commit 4a51c00, right after the curves, in 12 min 42 s. About half of
that time is the model testbench, which simulates the transistors at every
corner to write the cards, and most of the rest is the transistors' slew
record.

The model testbench met its row at every corner on that run. The model's
peak slew rate at 2 pF was 0.02 to 9.0 % off the transistors' (ss_hot the
worst) and its 10-90 % rate 1.8 to 6.0 %. The records are run on the cards of
that run.

Slew rate against load
~~~~~~~~~~~~~~~~~~~~~~

The 0.8 V step of the slew testbench is run at code 00 into eight loads from
0.5 to 10 pF a side, on the model at each corner's card and on the
transistors at 0.5, 2 and 10 pF at tt. Both figures are those of the
specification's row and of the project's own row: the peak of
d(outp - outn)/dt and the rate from 10 to 90 % of the step, each the lesser
of the two edges.

.. list-table:: Peak dV/dt, lesser edge (V/us)
   :header-rows: 1

   * - Load a side
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - transistors, tt
   * - 0.5 pF
     - 87.4
     - 91.0
     - 52.6
     - 123.2
     - 76.6
     - 81.5
   * - 2 pF
     - 84.1
     - 84.3
     - 50.1
     - 115.5
     - 76.2
     - 81.3
   * - 10 pF
     - 65.6
     - 59.5
     - 36.0
     - 90.7
     - 65.0
     - 71.6

.. list-table:: 10-90 % rate, lesser edge (V/us)
   :header-rows: 1

   * - Load a side
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - transistors, tt
   * - 0.5 pF
     - 35.1
     - 27.4
     - 28.8
     - 45.1
     - 42.5
     - 34.8
   * - 2 pF
     - 36.3
     - 27.9
     - 29.5
     - 45.9
     - 43.5
     - 35.2
   * - 10 pF
     - 40.0
     - 29.4
     - 30.4
     - 50.0
     - 47.5
     - 37.9

The peak rate falls with load, by 25 % on the model and 12 % on the
transistors from 0.5 to 10 pF at tt. The 10-90 % rate rises slightly with load
on both, by 14 % on the model and 9 % on the transistors. Every figure stays
above 25 V/us up to 10 pF, the least being the model's 10-90 % rate of
28.8 V/us at ss_hot and 0.5 pF. All eight loads of every corner are in
``build/records/slew_load.csv``.

.. image:: slew_load.png

Output noise at each gain code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise of ``v(outp, outn)`` is swept from 1 kHz to 100 MHz on the model at
the tt card, at each code, and referred to the source as in the noise
testbench (inn held, the 100 ohm sources noiseless). The transistors' curve
at 12 dB, from the curves above, is given beside it.

.. list-table:: Noise at tt (nV/rtHz)
   :header-rows: 1

   * - Frequency
     - Output, 0 dB
     - Output, 6 dB
     - Output, 12 dB
     - Input, 12 dB
     - Input, 12 dB, transistors
   * - 1 kHz
     - 174.4
     - 234.2
     - 349.3
     - 98.6
     - 99.2
   * - 1 MHz
     - 16.7
     - 22.2
     - 30.9
     - 8.76
     - 8.78
   * - 10 MHz
     - 15.5
     - 19.1
     - 21.4
     - 8.30
     - 8.56
   * - 100 MHz
     - 5.85
     - 5.50
     - 5.39
     - 11.9
     - 22.4

The model's input-referred noise at 12 dB follows the transistors' within 3 %
up to 10 MHz, is 10 % under theirs at 20 MHz (8.39 against 9.33 nV/rtHz) and
about half of theirs at 100 MHz. The whole sweep is in
``build/records/noise_tt.csv``.

Two-tone test
~~~~~~~~~~~~~

Two tones at 0.9 and 1.1 MHz, each 0.4 Vppd at the outputs and 0.8 Vppd
together, are run through the model at 12 dB at the tt card for 25 us. The
differential output is resampled every 5 ns, and the last 20 us, a whole
number of periods of every tone and product, are taken apart by
``doc/curves.py`` at each 50 kHz bin up to 5 MHz. The script refuses a test
whose tones are more than 10 % from 0.2 V peak.

.. list-table:: Two-tone test on the model, 12 dB, tt
   :header-rows: 1

   * - Figure
     - Value
   * - tone at 0.9 MHz
     - 0.1986 V peak (-14.04 dBV)
   * - tone at 1.1 MHz
     - 0.1983 V peak (-14.05 dBV)
   * - product at 0.7 MHz
     - 3.06 uV peak (-110.3 dBV)
   * - product at 1.3 MHz
     - 3.92 uV peak (-108.1 dBV)
   * - IM3, the larger product over the smaller tone
     - -94.1 dBc

The spectrum is in ``build/records/two_tone_spectrum_tt.csv``. Apart from the
tones, the largest bins are the two third-order products and the products at
2.9 and 3.1 MHz (-121.5 and -117.8 dBV). This IM3 is a figure of the model,
whose stages are limited currents of simple laws, and not of the transistors. For
comparison, the transistors' HD3 of a single tone at 0.8 Vppd is -91.0 dBc at
tt.

Records that failed
-------------------

None on the run above. An earlier run of the same records, on the first cut
of the model before it was committed, ran to its end, but its model testbench
missed its own row at ss_cold, ss_hot and ff_cold (23.8, 21.1 and 22.1 %
against 15 %). ``doc/failures.rst`` gives the cause and the fix.
