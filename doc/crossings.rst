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

The figures are from ``make crossings`` on commit 6eb58fb (2026-12-25, 13
minutes), whose circuits are those of the run of .ci/run on commit 20dff22
(the headroom testbench ran as committed in ed4699d, which changed how it
reads its points and no figure),
with the OTA and the CMFB simulated from their extracted layouts and the
bias, gain network, summing-node hold and decoder from their schematics. The
run covers the nine crossings of both tables, and at each of them every row
of the specification and of the project that these testbenches print,
including those at the ends of the input common-mode and vocm ranges. Every
row was met at every crossing, except the noise stretch row, which is listed
in ``signoff/pending``. The tables give the figures at 0.3 V in and vocm
0.5 V.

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
     - 8.09
     - 10.06
     - 12.43
     - 9.06
     - 11.20
   * - Phase margin at 0 dB, degrees
     - at least 55
     - 62.2
     - 60.9
     - 63.2
     - 62.9
     - 62.2
   * - Common-mode phase margin, degrees
     - at least 50
     - 99.7
     - 81.5
     - 65.0
     - 85.6
     - 80.9
   * - Peak slew rate, V/us
     - at least 25
     - 60.9
     - 71.8
     - 106.9
     - 69.6
     - 90.4
   * - 10-90 % slew rate, V/us
     - at least 25
     - 30.4
     - 37.8
     - 40.3
     - 34.1
     - 37.3
   * - Input noise at 1 MHz, nV/rtHz
     - at most 12
     - 11.06
     - 9.92
     - 7.00
     - 10.14
     - 7.22
   * - Largest gain-step error, dB
     - at most 0.5
     - 0.042
     - 0.049
     - 0.017
     - 0.068
     - 0.008
   * - Output common mode from 0.5 V, mV
     - at most 20
     - 2.2
     - 2.4
     - 2.0
     - 3.4
     - 1.1
   * - Start-up settling after the ramp, us
     - at most 10
     - 0.0707
     - 0
     - 0.122
     - 0.0902
     - 0.15
   * - Stage-1 tail VSD - VDsat, mV
     - at least 50
     - 275
     - 161
     - 161
     - 72
     - 391
   * - Input-pair VSD - VDsat, mV
     - at least 50
     - 114
     - 77
     - 207
     - 100
     - 194
   * - Stage-2 tail VDS - VDsat, mV
     - at least 25
     - 102
     - 95
     - 59
     - 76
     - 79
   * - Stage-2 pair VDS - VDsat, mV
     - at least 25
     - 306
     - 168
     - 281
     - 90
     - 502
   * - Common-mode loop DC gain, dB
     - at least 40
     - 43.8
     - 42.9
     - 42.8
     - 43.0
     - 46.5
   * - 0 dB switch resistance, ohm
     - at most 60
     - 29.9
     - 35.3
     - 21.2
     - 44.8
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

The table is from the same run of ``make crossings``.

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
     - 8.57
     - 8.02
     - 11.61
     - 12.91
   * - Phase margin at 0 dB, degrees
     - at least 55
     - 61.0
     - 61.9
     - 64.7
     - 63.2
   * - Common-mode phase margin, degrees
     - at least 50
     - 103.1
     - 99.7
     - 66.7
     - 66.3
   * - Peak slew rate, V/us
     - at least 25
     - 61.0
     - 57.8
     - 105.7
     - 113.7
   * - 10-90 % slew rate, V/us
     - at least 25
     - 31.9
     - 29.3
     - 37.5
     - 43.2
   * - Input noise at 1 MHz, nV/rtHz
     - at most 12
     - 11.22
     - 11.26
     - 7.12
     - 6.96
   * - Largest gain-step error, dB
     - at most 0.5
     - 0.033
     - 0.046
     - 0.018
     - 0.014
   * - Output common mode from 0.5 V, mV
     - at most 20
     - 2.3
     - 1.4
     - 1.6
     - 0.4
   * - Start-up settling after the ramp, us
     - at most 10
     - 0
     - 0.0917
     - 0.255
     - 0.0722
   * - Stage-1 tail VSD - VDsat, mV
     - at least 25
     - 302
     - 90
     - 96
     - 323
   * - Input-pair VSD - VDsat, mV
     - at least 25
     - 100
     - 96
     - 265
     - 252
   * - Stage-2 tail VDS - VDsat, mV
     - at least 25
     - 110
     - 86
     - 49
     - 71
   * - Stage-2 pair VDS - VDsat, mV
     - at least 25
     - 370
     - 153
     - 222
     - 440
   * - Common-mode loop DC gain, dB
     - at least 40
     - 44.1
     - 42.9
     - 42.5
     - 44.0
   * - 0 dB switch resistance, ohm
     - at most 60
     - 30.8
     - 48.4
     - 22.5
     - 14.8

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
