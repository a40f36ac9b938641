Crossings
=========

The sign-off corners pair slow devices with the lowest supply and fast
devices with the highest. The crossings below pair them the other way, and
pair the devices with the other extreme of the passives, so that a block
which only works at the sign-off corners is found. You run them with::

    make crossings

which runs the function, stability, start-up, closed-loop, slew, noise and
headroom testbenches at each crossing, without mismatch samples, through
``bench/crossings.toml``. That configuration takes the whole circuit from
``signoff/hayslew.toml`` and adds the five crossings as corners. The table of
the run lands in ``build/crossings/spec/table.md``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_hv
     - ss
     - 1.32 V
     - 85 C
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_lv
     - ff
     - 1.08 V
     - -40 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

Slow and cold at the lowest supply is the sign-off corner ss_cold, so it is
not repeated here.

Results
-------

The figures are from ``make crossings`` on a fresh clone of commit 2038f97
(2026-12-25), with the OTA and the CMFB simulated from their extracted
layouts and the bias, gain network and decoder from their schematics. Every
row of the specification and of the project that these testbenches print was
met at every crossing, except the noise stretch row, which is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_hv
     - ff_hot_lv
     - ff_cold_lv
     - ss_hot_bcs
     - ff_cold_wcs
   * - Bandwidth at 12 dB, MHz
     - at least 5
     - 8.25
     - 10.29
     - 12.67
     - 9.26
     - 11.43
   * - Phase margin at 0 dB, degrees
     - at least 55
     - 61.9
     - 60.4
     - 62.9
     - 62.2
     - 62.1
   * - Common-mode phase margin, degrees
     - at least 50
     - 95.3
     - 83.3
     - 66.2
     - 87.4
     - 75.1
   * - Peak slew rate, V/us
     - at least 25
     - 60.0
     - 67.1
     - 108.5
     - 54.1
     - 95.5
   * - 10-90 % slew rate, V/us
     - at least 25
     - 30.6
     - 38.0
     - 40.3
     - 35.0
     - 37.2
   * - Input noise at 1 MHz, nV/rtHz
     - at most 12
     - 10.51
     - 9.88
     - 7.00
     - 10.15
     - 7.22
   * - Largest gain-step error, dB
     - at most 0.5
     - 0.051
     - 0.071
     - 0.024
     - 0.098
     - 0.010
   * - Output common mode from 0.5 V, mV
     - at most 20
     - 4.3
     - 5.2
     - 0.8
     - 6.4
     - 0.7
   * - Start-up settling after the ramp, us
     - at most 10
     - 0
     - 0
     - 0
     - 0
     - 0.053
   * - Tail VSD - VDsat, mV
     - at least 50
     - 300
     - 160
     - 159
     - 70
     - 390
   * - Input-pair VSD - VDsat, mV
     - at least 50
     - 84
     - 76
     - 207
     - 100
     - 194
   * - Common-mode loop DC gain, dB
     - at least 40
     - 46.1
     - 42.8
     - 42.7
     - 42.9
     - 46.4
   * - 0 dB switch resistance, ohm
     - at most 60
     - 28.7
     - 35.4
     - 21.3
     - 44.9
     - 14.4

Mended at a crossing
--------------------

At ss_hot_hv the first run stopped: at code 01 ngspice's operating point on
the extracted OTA landed on a non-physical point, with x1p and x1n at 0 V, and
the function testbench's transient failed with "timestep too small". The
headroom testbench reached the same point and still reported a margin, because
it takes the least over the codes. The start-up testbench, which ramps the
supply, settles normally at that crossing. Every testbench now starts its
operating points with ``.nodeset`` at 0.5 V on both outputs, the headroom
testbench fails when a code's outputs lie more than 50 mV from 0.5 V, and the
case stays in the sign-off run as the project's row
``gain_error_slow_high_supply`` (slow devices at 1.32 V and 85 C).
