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
``signoff/hayslew.toml`` and adds the five crossings below and the four
skewed process corners as corners. The table of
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

Skewed process corners
----------------------

``bench/crossings.toml`` also holds the four skewed process corners, slow
NMOS with fast PMOS (sf) at 85 C and fast NMOS with slow PMOS (fs) at -40 C,
each at 1.08 and 1.32 V, with the passives of the neighbouring sign-off
corner. The input pair's VSD is the summing node plus a PMOS VSG less an NMOS
VGS, so sf adds the two shifts that ss and ff cancel. The headroom rows at
these corners are 25 mV, held by ``signoff/skew.toml`` in CI at 0.25, 0.3 and
0.35 V in; the 50 mV rows of the stage-1 devices belong to the five sign-off
corners.

The table is from ``signoff sim bench/crossings.toml`` with the testbenches of
``make crossings`` at the four skewed corners alone and 0.3 V in, on a fresh
clone of commit 15dd535 (2026-12-25), with the OTA and the CMFB simulated from
their extracted layouts and the other blocks from their schematics. The five
crossings above were not run again on that commit. Every figure meets its
limit; the input pair's 41.3 mV at sf_hot_hv lies under the 50 mV of the
sign-off corners' row, which does not apply here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - sf_hot_hv
     - sf_hot_lv
     - fs_cold_lv
     - fs_cold_hv
   * - Bandwidth at 12 dB, MHz
     - at least 5
     - 8.58
     - 8.02
     - 11.71
     - 13.05
   * - Phase margin at 0 dB, degrees
     - at least 55
     - 61.4
     - 62.3
     - 65.1
     - 63.6
   * - Common-mode phase margin, degrees
     - at least 50
     - 95.3
     - 94.5
     - 65.1
     - 64.3
   * - Peak slew rate, V/us
     - at least 25
     - 56.8
     - 55.4
     - 106.8
     - 115.0
   * - 10-90 % slew rate, V/us
     - at least 25
     - 31.6
     - 29.1
     - 37.3
     - 43.0
   * - Input noise at 1 MHz, nV/rtHz
     - at most 12
     - 10.85
     - 10.97
     - 7.28
     - 7.14
   * - Largest gain-step error, dB
     - at most 0.5
     - 0.037
     - 0.049
     - 0.019
     - 0.015
   * - Output common mode from 0.5 V, mV
     - at most 20
     - 2.1
     - 1.2
     - 1.5
     - 0.4
   * - Start-up settling after the ramp, us
     - at most 10
     - 0
     - 0.0902
     - 0.187
     - 0.0683
   * - Stage-1 tail VSD - VDsat, mV
     - at least 25
     - 360
     - 131
     - 90
     - 317
   * - Input-pair VSD - VDsat, mV
     - at least 25
     - 41
     - 54
     - 272
     - 260
   * - Stage-2 tail VDS - VDsat, mV
     - at least 25
     - 112
     - 88
     - 49
     - 71
   * - Stage-2 pair VDS - VDsat, mV
     - at least 25
     - 369
     - 152
     - 222
     - 440
   * - Common-mode loop DC gain, dB
     - at least 40
     - 48.2
     - 46.8
     - 44.8
     - 46.5
   * - 0 dB switch resistance, ohm
     - at most 60
     - 27.9
     - 42.9
     - 22.9
     - 14.9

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
