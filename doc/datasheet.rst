Hayslew datasheet
=================

Hayslew is a fully differential baseband variable-gain amplifier for the
receive path of a radio on IHP SG13G2. You place it between the
downconversion mixer and the ADC. It takes the mixer's output at a 0.3 V
common mode, amplifies it by 0, 6 or 12 dB, and drives the ADC's 2 pF
sampling capacitors at a 0.5 V common mode. It runs on sg13_lv devices alone,
from 1.08 to 1.32 V over -40 to 85 C, draws about 1.8 mA, and under 0.9 uA
when powered down.

The amplifier is a three-stage nested-Miller OTA with a differential-difference
common-mode feedback. The gain is set by one rsil string a side whose taps are
switched to the OTA's inputs, so the gain steps are ratios of equal resistor
units and are taken at the pins. Every block is drawn, and every figure below
that comes from transistors was simulated with each block taken from its
extracted layout. The channel is delivered as one macro with a LEF abstract
and an xschem symbol (Integration, below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, and ground
   * - inp, inn
     - input
     - differential input at a 0.25 to 0.35 V common mode (0.3 V nominal)
   * - outp, outn
     - output
     - differential output at a 0.5 V common mode, outp - outn = +G (inp - inn)
   * - vocm
     - input
     - output common-mode reference, 0.45 to 0.55 V (0.5 V nominal)
   * - iref
     - input
     - 20 uA bias current, sunk into a diode-connected NMOS
   * - gain1, gain0
     - input
     - static gain code at CMOS levels
   * - pd
     - input
     - power-down at CMOS levels, high is off; a weak pull-up takes an open
       pin high

Gain codes
----------

The decoder turns the code into one-hot selects of the tap switches, so
exactly one switch is on for every code and the loop is never open. Code 11
gives 12 dB, as code 10 does. The gain G is defined at the pins. From a source
with 100 ohm a side the gain is lower by the input divider, by the figure in
the last column. The input pin current flows out of the amplifier into the
source. The figures are those of the function testbench at tt with 0.3 V in, with the least
and greatest over the five corners in parentheses (sign-off run named under
Performance).

.. list-table::
   :header-rows: 1

   * - gain1 gain0
     - Select
     - Gain at the pins
     - Input pin DC current
     - Loss from a 100 ohm source
   * - 00
     - sel0
     - 0 dB
     - 22.0 (19.9 to 31.3) uA
     - 0.42 dB
   * - 01
     - sel6
     - 6 dB
     - 32.8 (29.4 to 46.9) uA
     - 0.62 dB
   * - 10, 11
     - sel12
     - 12 dB
     - 48.9 (45.9 to 70.4) uA
     - 1.01 dB

Conditions of use
-----------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - input common mode
     - 0.25 to 0.35 V
   * - vocm
     - 0.45 to 0.55 V
   * - source resistance
     - 100 ohm a side, the mixer's output (figures assume this)
   * - load
     - 2 pF a side, the ADC's sampling capacitors
   * - reference current
     - 20 uA into iref, ramped with the supply
   * - vocm source resistance
     - at most 2 kohm
   * - gain code
     - static; change it only while the output is not in use
   * - pd
     - low in use; high or open powers the channel down

Each input pin carries DC current out of the amplifier into the mixer,
because the OTA's summing nodes sit above the input's common mode. The mixer
must take the current of the table above, which grows with the gain code.
It also grows as the input common mode falls, and where the summing-node
hold sources current into the summing nodes. Over every run of the function
testbench in the sign-off run named under Performance (the five corners, the
input common mode at 0.25, 0.3 and 0.35 V, and vocm at 0.45 and 0.55 V) the
most is 94.2 uA, at code 10 with 0.25 V in at ff_hot. A development run of the
whole channel's schematic with slow NMOS and fast PMOS at 1.32 V and 85 C,
where the hold sources most, gave 127 uA with 0.25 V in. The vocm pin sinks the current of the common-mode
feedback's vocm divider, 0.66 to 2.05 uA over the corners. Through 2 kohm that
moves the output common mode by about 4.1 mV at most. Start-up is shown with
the reference current ramped together with the supply (start-up testbench,
within 0.49 us of the ramp's end at every corner); other power-up sequences
were not simulated.

Input common-mode range
-----------------------

The channel takes an input common mode from 0.25 to 0.35 V, the mixer's
output tolerance. At 12 dB the summing nodes would follow about 0.78 of an
input common-mode shift and take the input pair out of saturation at the low
end. The summing-node hold (``circuit/vg_hold.spice``) holds it there. It
carries a copy of one half of stage 1: a tail of three stage-1 tail fingers,
two input-pair fingers whose gates sit on the summing nodes, and a load at the
stage-1 load's current density, so the copy's tail node and load sit where
the input pair's do. A comparator sets the current of two degenerated PMOS
sources, one into each summing node, until the copy's tail node stands at 1.52
times its load's gate. That keeps about 55 to 100 mV of VSD - VDsat on the
input pair over the corners and skews, and the level depends on no pin, so it
does not follow vocm. The hold only sources, so it rests off wherever the
input pair has its headroom, and at the high end the stage-1 tail carries
the shift. The copy draws about 32 uA (a development run of the whole
channel's schematic at tt). The hold's share of the input-referred noise at
12 dB is 2.93 nV/rtHz at ss_hot with 0.3 V in and 3.88 with 0.25 V in, added
in power (noise testbench, ``vn_hold_nv``). The channel draws 2.137 mW at tt
with 0.3 V in and 2.161 mW with 0.25 V in (power testbench, ``power_mw`` and
``power_low_input_mw``). Both figures are from the sign-off run named under
Performance.

The hold's loop crosses over at 0.4 to 2.6 kHz wherever it is active (hold
stability testbench, ``fc_hold_mhz_*``), far below the band. Its two sources
differ by about 2 % over mismatch, so a loop that answered an input
common-mode sine with current would turn it into differential output.
Below about 100 kHz, where the hold's loop answers, a common-mode sine is
rejected by less than 60 dB at the hot corners. The rejection of a
common-mode sine on both inputs, referred to the gain at the pins at 12 dB,
is at least 70.3 dB at 100 kHz and 1 MHz over 10 mismatch samples at tt
(cmrr testbench). The differential PSRR is set by mismatch, spreads widely
between samples and is not specified. The slow loop has a cost you should
plan for. After power-up or wake the hold reaches its level
about 0.4 ms later. In a development run of the whole channel's schematic at
ss_hot with 0.25 V in at code 10, its current came within 10 % of its final
value 327 us after pd fell, and the summing nodes within 2 mV after 392 us.
Until then the input pair has the headroom it has without the hold, about
25 mV at worst at the five corners with 0.25 V in, and -10.4 mV with slow
NMOS and fast PMOS at 1.32 V and 85 C (development runs of the schematic
without a hold). The start-up and wake rows, judged at
0.3 V in without mismatch, are met regardless. With mismatch, the hold's own
source mismatch moves the differential output slowly by its share of the
offset while the hold settles.

The table gives the least margin VDS - VDsat (or VSD - VDsat) of each stage
over the three gain codes and the five corners, and over the four skewed
corners (slow NMOS with fast PMOS at 85 C, fast NMOS with slow PMOS at
-40 C, each at 1.08 and 1.32 V), from the headroom testbench in the sign-off
run named under Performance. vocm is 0.5 V unless the row names it.

.. list-table::
   :header-rows: 1

   * - Corners
     - Input common mode
     - stage-1 tail (mV)
     - input pair (mV)
     - stage-2 tail (mV)
     - stage-2 pair (mV)
   * - five corners
     - 0.25 V
     - 68.3 (ss_hot)
     - 56.7 (ff_hot)
     - 43.9 (ss_cold)
     - 90.6 (ss_hot)
   * - five corners
     - 0.3 V
     - 64.2 (ss_hot)
     - 67.3 (ff_hot)
     - 42.8 (ss_cold)
     - 91.0 (ss_hot)
   * - five corners
     - 0.35 V
     - 38.5 (ss_hot)
     - 89.2 (ff_hot)
     - 40.6 (ss_cold)
     - 91.8 (ss_hot)
   * - five corners, vocm 0.45 V
     - 0.3 V
     - 67.5 (ss_hot)
     - 61.4 (ff_hot)
     - 43.6 (ss_cold)
     - 90.8 (ss_hot)
   * - five corners, vocm 0.55 V
     - 0.3 V
     - 51.7 (ss_hot)
     - 76.2 (ff_hot)
     - 41.6 (ss_cold)
     - 91.2 (ss_hot)
   * - skewed corners
     - 0.25 V
     - 93.1 (sf_hot_lv)
     - 83.5 (sf_hot_lv)
     - 50.1 (fs_cold_lv)
     - 152.8 (sf_hot_lv)
   * - skewed corners
     - 0.3 V
     - 90.4 (sf_hot_lv)
     - 95.7 (sf_hot_lv)
     - 49.1 (fs_cold_lv)
     - 153.3 (sf_hot_lv)
   * - skewed corners
     - 0.35 V
     - 60.8 (fs_cold_lv)
     - 101.1 (sf_hot_lv)
     - 47.1 (fs_cold_lv)
     - 153.6 (sf_hot_lv)

The gain error at both ends of the range is at most 0.070 dB at every corner
(function testbench, ss_hot at 0.35 V), and the output common mode is at most
4.4 mV from vocm at both ends of the vocm range (ss_hot, vocm 0.55 V).

Power-down
----------

Pin pd powers the channel down when it is high or left open. The decoder
then selects the 12 dB tap alone, so the shunts of codes 00 and 01 are open,
and gives every block pd and its complement. The bias lines go to their
rails, the CMFB's dividers are opened at their supply end and its load
diodes pulled to vdd, the CMFB output and the stage-2 and stage-3 gates are
clamped, and the summing-node hold is off. The outputs then rest at the input
common mode through the gain strings. The reference current into iref still flows, to vss. While pd is
held low its pull-up draws 0.30 to 1.06 uA.

The figures come from the power-down testbench in the sign-off run named
under Performance, which holds the channel in power-down for 20 us and
averages the supply current over the last microsecond, with pd driven high
and with pd left open, at each gain code, with 0.3 V in unless the column
names the ends of the input range.
The wake time runs from pd's falling edge until both outputs stay within
10 mV of the working state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, pd high or open (uA)
     - Same, 0.25 or 0.35 V in (uA)
     - Wake time (us)
     - Outputs from the input common mode (mV)
     - Pull-up current, pd low (uA)
   * - tt
     - 0.0224
     - 0.0235
     - 0.63
     - 0.55
     - 0.58
   * - ss_cold
     - 0.00193
     - 0.00201
     - 0.83
     - 0.39
     - 0.45
   * - ss_hot
     - 0.0609
     - 0.0614
     - 0.72
     - 0.44
     - 0.30
   * - ff_cold
     - 0.0272
     - 0.0317
     - 0.62
     - 0.49
     - 1.06
   * - ff_hot
     - 0.852
     - 0.863
     - 0.51
     - 1.89
     - 0.71

Overload
--------

At 12 dB a 2 us burst at six times full scale (0.675 V peak differential at
the source) drives the outputs into clipping, 2.06 to 2.51 V peak to peak
differential over the corners (overload testbench in the sign-off run named
under Performance). The
overload testbench compares the output after the burst with a run of the
same full-scale tone without it, and takes the recovery as the time until
the differential output stays within 1 % of full scale (4 mV) of that run
and the output common mode within 10 mV of 0.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential recovery (us)
     - Common-mode recovery (us)
     - Output common mode during the burst (V)
     - Summing nodes during the burst (V)
   * - tt
     - 0.052
     - 0.223
     - 0.426 to 0.603
     - 0.224 to 0.506
   * - ss_cold
     - 0.056
     - 0.254
     - 0.420 to 0.555
     - 0.201 to 0.505
   * - ss_hot
     - 0.079
     - 0.268
     - 0.463 to 0.544
     - 0.204 to 0.521
   * - ff_cold
     - 0.032
     - 0.169
     - 0.404 to 0.657
     - 0.259 to 0.501
   * - ff_hot
     - 0.049
     - 0.209
     - 0.433 to 0.654
     - 0.249 to 0.511

The hold's loop is far slower than the burst, so it does not lift the
summing nodes during it, and they dip lower than with a fast hold.

Performance
-----------

The table is copied from the sign-off run by ``doc/update_results.py``. Each
row gives the worst value over the five corners (tt at 1.2 V and 27 C, slow
devices at 1.08 V and -40 or 85 C, fast devices at 1.32 V and -40 or 85 C),
or over 10 or 30 mismatch samples where the row says so. The source column says
where the figure comes from: "extracted blocks" is the whole circuit with
every block taken from its extracted layout and the top level joining them
without the wires between the blocks, "extracted macro" the whole channel
macro extracted with those wires, "drawn block" a drawn block alone, from
its extracted netlist or its layout, "layout" an area, "model
against transistors" the Verilog-A model beside the same transistor netlist,
"RTL and model" the decoder's RTL under Icarus driving the model, "routed
decoder" the decoder's layout from the stock OpenROAD flow, and "routed
decoder, extracted load" that layout timed with the capacitance that the
extracted blocks hang on its outputs.

.. results: written by doc/update_results.py

From the run of .ci/run on a fresh clone of commit 6bd55fb (2026-12-26, 52.2 minutes), whose sign-off of every configuration (bias, cmfb, gain_decode, gain_network, hayslew, macro, ota, skew, vg_hold) ended SIGNOFF PASS. The last column names each figure's source.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - Source
   * - closed-loop -3 dB bandwidth at 12 dB
     - at least 5
     - 7.149
     - MHz
     - ss_hot
     - met
     - extracted blocks
   * - phase margin of the differential loop at 0 dB
     - at least 55
     - 60.33
     - deg
     - ff_hot
     - met
     - extracted blocks
   * - phase margin of the common-mode feedback loop
     - at least 50
     - 64.58
     - deg
     - ff_cold
     - met
     - extracted blocks
   * - peak differential dV/dt of a 0.8 V output step at 0 dB, the lesser of both edges
     - at least 25
     - 59.12
     - V/us
     - ss_hot
     - met
     - extracted blocks
   * - input-referred differential noise at 1 MHz and 12 dB, gain network included, source excluded
     - at most 12
     - 11.05
     - nV/rtHz
     - ss_hot
     - met
     - extracted blocks
   * - stretch: input-referred noise at 1 MHz and 12 dB
     - at most 9
     - 11.05
     - nV/rtHz
     - ss_hot
     - missed (stretch)
     - extracted blocks
   * - HD3 of a 0.8 Vppd output at 1 MHz and 12 dB, from transient
     - at most -45
     - -80.23
     - dBc
     - ss_cold
     - met
     - extracted blocks
   * - stretch: HD3 of a 0.8 Vppd output at 1 MHz and 12 dB
     - at most -55
     - -80.23
     - dBc
     - ss_cold
     - met (stretch)
     - extracted blocks
   * - input offset sigma, untrimmed, from a schematic mismatch run
     - at most 3
     - 0.9276
     - mV
     - tt, sigma of 30 samples
     - met
     - extracted blocks
   * - power from the supply at the typical corner
     - at most 2.4
     - 2.137
     - mW
     - tt
     - met
     - extracted blocks
   * - largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit, typical corner
     - at most 0.2
     - 0.0296
     - dB
     - tt
     - met
     - extracted blocks
   * - largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit
     - at most 0.5
     - 0.07014
     - dB
     - ss_hot
     - met
     - extracted blocks
   * - distance of the output common mode from 0.5 V, whole circuit
     - at most 20
     - 3.369
     - mV
     - ff_hot
     - met
     - extracted blocks
   * - time from the end of the supply ramp until both outputs stay within 10 mV of their final values
     - at most 10
     - 0.4873
     - us
     - ss_cold
     - met
     - extracted blocks
   * - the design script's lower-bound slew rate over the transient slew rate
     - at most 1
     - 0.8997
     - 
     - ss_cold
     - met
     - extracted blocks
   * - the node that limits the slew rate, 1 to 3, as the design script names it
     - no limit
     - 1
     - 
     - tt
     - measured
     - extracted blocks
   * - the model's slew rate against the transistors' at the same corner
     - at most 15
     - 4.629
     - %
     - ss_cold
     - met
     - model against transistors
   * - failures of the self-checking bench and of the reset test, where an unknown output counts
     - at most 0
     - 0
     - 
     - tt
     - met
     - RTL and model
   * - worst setup slack of the gain decoder's routed layout, slow and fast corners
     - at least 0
     - 4.214
     - ns
     - tt
     - met
     - routed decoder
   * - worst hold slack of the gain decoder's routed layout, slow and fast corners
     - at least 0
     - 4.094
     - ns
     - tt
     - met
     - routed decoder
   * - routing and antenna violations of the gain decoder's layout
     - at most 0
     - 0
     - 
     - tt
     - met
     - routed decoder
   * - stage-1 tail VSD - VDsat, every gain code
     - at least 50
     - 64.18
     - mV
     - ss_hot
     - met
     - extracted blocks
   * - input-pair VSD - VDsat, every gain code
     - at least 50
     - 67.31
     - mV
     - ff_hot
     - met
     - extracted blocks
   * - differential rate from 10 to 90 % of a 0.8 V output step at 0 dB, the lesser of both edges
     - at least 25
     - 28.05
     - V/us
     - ss_hot
     - met
     - extracted blocks
   * - 1 where the design script's slowest node is not the one that runs out of current in the transient
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted blocks
   * - current that the vocm pin sinks from the CMFB dividers
     - at most 5
     - 2.052
     - uA
     - ff_hot
     - met
     - extracted blocks
   * - peak positive common-mode loop gain of the Miller paths with the CMFB held
     - at most 0.5
     - 0.2145
     - 
     - ss_cold
     - met
     - extracted blocks
   * - DC gain of the common-mode loop
     - at least 40
     - 42.71
     - dB
     - ss_hot
     - met
     - extracted blocks
   * - 1 where a common-mode current kick does not die away
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted blocks
   * - stage-2 pair VDS - VDsat, every gain code
     - at least 25
     - 90.97
     - mV
     - ss_hot
     - met
     - extracted blocks
   * - stage-2 tail VDS - VDsat, every gain code
     - at least 25
     - 42.83
     - mV
     - ss_cold
     - met
     - extracted blocks
   * - stage-1 tail VSD - VDsat, every gain code, input common mode 0.25 and 0.35 V
     - at least 25
     - 38.54
     - mV
     - ss_hot vcm_in=0.35
     - met
     - extracted blocks
   * - input-pair VSD - VDsat, every gain code, input common mode 0.25 and 0.35 V
     - at least 25
     - 56.71
     - mV
     - ff_hot vcm_in=0.25
     - met
     - extracted blocks
   * - stage-2 tail VDS - VDsat, every gain code, input common mode 0.25 and 0.35 V
     - at least 25
     - 40.63
     - mV
     - ss_cold vcm_in=0.35
     - met
     - extracted blocks
   * - stage-2 pair VDS - VDsat, every gain code, input common mode 0.25 and 0.35 V
     - at least 25
     - 90.57
     - mV
     - ss_hot vcm_in=0.25
     - met
     - extracted blocks
   * - largest error of the 0, 6 and 12 dB steps, input common mode 0.25 and 0.35 V
     - at most 0.5
     - 0.07039
     - dB
     - ss_hot vcm_in=0.35
     - met
     - extracted blocks
   * - input offset sigma, untrimmed, from a schematic mismatch run, input common mode 0.25 and 0.35 V
     - at most 3
     - 0.9328
     - mV
     - tt vcm_in=0.25, sigma of 30 samples
     - met
     - extracted blocks
   * - phase margin of the differential loop at 0 dB, input common mode 0.25 and 0.35 V
     - at least 55
     - 60.33
     - deg
     - ff_hot vcm_in=0.25
     - met
     - extracted blocks
   * - phase margin of the common-mode feedback loop, input common mode 0.25 and 0.35 V
     - at least 50
     - 62.58
     - deg
     - ff_cold vcm_in=0.25
     - met
     - extracted blocks
   * - input-referred differential noise at 1 MHz and 12 dB, input common mode 0.25 and 0.35 V
     - at most 12
     - 11.32
     - nV/rtHz
     - ss_hot vcm_in=0.25
     - met
     - extracted blocks
   * - phase margin of the summing-node hold with the main loop closed, every gain code, zero where a kick into the summing nodes does not die away
     - at least 50
     - 100.1
     - deg
     - ss_hot vcm_in=0.25
     - met
     - extracted blocks
   * - stage-1 tail VSD - VDsat, every gain code, vocm 0.45 and 0.55 V
     - at least 25
     - 51.7
     - mV
     - ss_hot vocm=0.55
     - met
     - extracted blocks
   * - input-pair VSD - VDsat, every gain code, vocm 0.45 and 0.55 V
     - at least 25
     - 61.39
     - mV
     - ff_hot vocm=0.45
     - met
     - extracted blocks
   * - stage-2 tail VDS - VDsat, every gain code, vocm 0.45 and 0.55 V
     - at least 25
     - 41.61
     - mV
     - ss_cold vocm=0.55
     - met
     - extracted blocks
   * - stage-2 pair VDS - VDsat, every gain code, vocm 0.45 and 0.55 V
     - at least 25
     - 90.82
     - mV
     - ss_hot vocm=0.45
     - met
     - extracted blocks
   * - distance of the output common mode from vocm, whole circuit, vocm 0.45 and 0.55 V
     - at most 20
     - 4.394
     - mV
     - ss_hot vocm=0.55
     - met
     - extracted blocks
   * - largest error of the 0, 6 and 12 dB steps, slow devices at 1.32 V and 85 C
     - at most 0.5
     - 0.05246
     - dB
     - ss_hot vdd=1.32
     - met
     - extracted blocks
   * - largest error of the 0, 6 and 12 dB steps, every one of 30 mismatch samples
     - at most 0.5
     - 0.03879
     - dB
     - tt sample 5
     - met
     - extracted blocks
   * - distance of the output common mode from 0.5 V, every one of 30 mismatch samples
     - at most 20
     - 8.846
     - mV
     - tt sample 22
     - met
     - extracted blocks
   * - supply current with pd high and with pd open, every gain code, last microsecond of 20 us in power-down
     - at most 1
     - 0.8516
     - uA
     - ff_hot
     - met
     - extracted blocks
   * - supply current with pd high and with pd open, every gain code, input common mode 0.25 and 0.35 V
     - at most 1
     - 0.8631
     - uA
     - ff_hot vcm_in=0.25
     - met
     - extracted blocks
   * - time from the falling edge of pd until both outputs stay within 10 mV of the working state, every gain code
     - at most 2
     - 0.832
     - us
     - ss_cold
     - met
     - extracted blocks
   * - distance of the outputs' common mode from the input pins' in power-down, every gain code
     - at most 10
     - 1.891
     - mV
     - ff_hot
     - met
     - extracted blocks
   * - capacitance on vgp inside the drawn blocks, the wires between them left out
     - no limit
     - 160.1
     - fF
     - tt
     - measured
     - extracted blocks
   * - capacitance on outp inside the drawn blocks, the wires between them left out
     - no limit
     - 127.8
     - fF
     - tt
     - measured
     - extracted blocks
   * - worst setup slack of the gain decoder's routed layout, slow and fast corners, each output loaded by the channel's capacitance on it
     - at least 0
     - 4.28
     - ns
     - ff_cold
     - met
     - routed decoder, extracted load
   * - worst hold slack of the gain decoder's routed layout, slow and fast corners, each output loaded by the channel's capacitance on it
     - at least 0
     - 4.083
     - ns
     - ss_hot
     - met
     - routed decoder, extracted load
   * - gain decoder cells loaded beyond their Liberty tables' capacitance or slew, each output loaded by the channel's capacitance on it
     - at most 0
     - 0
     - 
     - tt
     - met
     - routed decoder, extracted load
   * - largest capacitance that the channel hangs on a gain decoder output, codes 00, 01, 10 and power-down, at 1 MHz
     - no limit
     - 1.594
     - pF
     - ff_cold
     - measured
     - routed decoder, extracted load
   * - time after a 2 us burst at six times full scale until the differential output is within 1 % of full scale of its linear value and the output common mode within 10 mV of 0.5 V
     - at most 1
     - 0.268
     - us
     - ss_hot
     - met
     - extracted blocks
   * - rejection of a common-mode sine on both mixer outputs at 100 kHz and 1 MHz, referred to the gain at the pins, 12 dB, least of 10 mismatch samples
     - at least 60
     - 70.29
     - dB
     - tt sample 1
     - met
     - extracted blocks
   * - macro: largest error of the 0, 6 and 12 dB steps at 1 MHz, the extracted macro
     - at most 0.5
     - 0.06998
     - dB
     - ss_hot
     - met
     - extracted macro
   * - macro: area of the channel macro
     - no limit
     - 255,165
     - um2
     - the bounding box of hayslew
     - measured
     - layout
   * - macro: closed-loop -3 dB bandwidth at 12 dB, the extracted macro
     - at least 5
     - 7.154
     - MHz
     - ss_hot
     - met
     - extracted macro
   * - macro: capacitance on vgp in the extracted macro, wiring inside the blocks included
     - no limit
     - 184.5
     - fF
     - tt
     - measured
     - extracted macro
   * - macro: difference of the extracted capacitance on vgp and on vgn
     - no limit
     - 7.154
     - fF
     - tt
     - measured
     - extracted macro
   * - macro: capacitance on outp in the extracted macro, wiring inside the blocks included
     - no limit
     - 197.6
     - fF
     - tt
     - measured
     - extracted macro
   * - macro: difference of the extracted capacitance on outp and on outn
     - no limit
     - 9.189
     - fF
     - tt
     - measured
     - extracted macro
   * - macro: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted macro
   * - macro: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted macro
   * - ota: area of the drawn OTA
     - no limit
     - 48,094
     - um2
     - the bounding box of ota
     - measured
     - layout
   * - ota: open-loop differential DC gain of the OTA alone, outputs held at 0.5 V by servos
     - at least 60
     - 69.09
     - dB
     - ff_hot
     - met
     - drawn block
   * - ota: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - ota: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - cmfb: DC gain from the output common mode to cmc, CMFB alone into the stage-3 sink gates
     - at least 30
     - 33.85
     - dB
     - ss_hot
     - met
     - drawn block
   * - cmfb: area of the drawn CMFB
     - no limit
     - 6566
     - um2
     - the bounding box of cmfb
     - measured
     - layout
   * - cmfb: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - cmfb: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - bias: current of one stage-1 tail finger (20u/0.5u) on vbp, drain 0.3 V below vdd, 20 uA into iref; XMB3 carries 40 uA in four such fingers, and the band is the schematic's 9.76 to 11.55 uA widened by about 8 %
     - at least 9, at most 12.5
     - 9.759
     - uA
     - ss_cold
     - met
     - drawn block
   * - bias: current of one 4u/1u NMOS unit on vbn, drain at 0.3 V, 20 uA into iref; the band is the schematic's 18.5 to 19.6 uA widened by about 8 %
     - at least 17, at most 21
     - 18.51
     - uA
     - ss_cold
     - met
     - drawn block
   * - bias: larger of the two test devices' currents with pd high and iref still driven, 33 nA at ff_hot in the schematic, most of it the test NMOS's own leakage
     - at most 0.1
     - 0.03296
     - uA
     - ff_hot
     - met
     - drawn block
   * - bias: area of the drawn bias
     - no limit
     - 7370
     - um2
     - the bounding box of bias
     - measured
     - layout
   * - bias: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - bias: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - vg_hold: larger source current into a summing node held at 0.40 V, 0.69 uA at ff_hot in the schematic
     - at most 2
     - 0.6949
     - uA
     - ff_hot
     - met
     - drawn block
   * - vg_hold: lesser source current into a summing node held at 0.25 V, below the onset at every corner; the schematic gives 63 uA at ss_cold and up to 171 uA at ff_hot
     - at least 40
     - 63.31
     - uA
     - ss_cold
     - met
     - drawn block
   * - vg_hold: difference of the two sides' currents at 0.25 V over their lesser; 30 samples gave a sigma near 2 % for the signed difference, and the limit is four sigma
     - at most 8
     - 5.926
     - %
     - tt sample 21
     - met
     - drawn block
   * - vg_hold: largest change of a side's current over the last 200 us of each 1 ms window, and against the operating point at 0.25 V
     - at most 0.5
     - 0.0043
     - uA
     - ff_hot
     - met
     - drawn block
   * - vg_hold: area of the drawn hold
     - no limit
     - 25,450
     - um2
     - the bounding box of vg_hold
     - measured
     - layout
   * - vg_hold: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - vg_hold: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - gain_network: worst error of the 12 and 6 dB taps' closed-loop gain from 4 and 2, read at vgp and vgn
     - at most 0.02
     - 0.001842
     - dB
     - ff_hot
     - met
     - drawn block
   * - gain_network: on-resistance of the 0 dB switch at code 00, the worse side, with the summing node held at 0.40 V, above every level the channel gives it, so at the least gate drive
     - at most 60
     - 53
     - ohm
     - ss_hot
     - met
     - drawn block
   * - gain_network: area of the drawn gain network
     - no limit
     - 42,630
     - um2
     - the bounding box of gain_network
     - measured
     - layout
   * - gain_network: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - gain_network: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - gain_decode: area of the gain decoder as the flow placed and routed it
     - no limit
     - 13,354
     - um2
     - the bounding box of gain_decode
     - measured
     - layout
   * - gain_decode: worst distance of a high select from vdd, every code and power-down
     - at most 10
     - 0.03194
     - mV
     - ff_hot
     - met
     - drawn block
   * - gain_decode: worst level of a low select, every code and power-down
     - at most 10
     - 0.004555
     - mV
     - ff_hot
     - met
     - drawn block
   * - gain_decode: selects on the wrong side of vdd/2, with exactly sel0, sel6, sel12, sel12 and sel12 high at codes 00, 01, 10, 11 and power-down
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - gain_decode: N+ Activ areas outside a well beyond 20 um of a substrate tie (LU.b)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - gain_decode: wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
     - at most 0
     - 0
     - 
     - tt
     - met
     - drawn block
   * - skew: stage-1 tail VSD - VDsat, every gain code, input common mode 0.25 to 0.35 V
     - at least 25
     - 60.78
     - mV
     - fs_cold_lv vcm_in=0.35
     - met
     - extracted blocks
   * - skew: input-pair VSD - VDsat, every gain code, input common mode 0.25 to 0.35 V
     - at least 25
     - 83.5
     - mV
     - sf_hot_lv vcm_in=0.25
     - met
     - extracted blocks
   * - skew: stage-2 tail VDS - VDsat, every gain code, input common mode 0.25 to 0.35 V
     - at least 25
     - 47.11
     - mV
     - fs_cold_lv vcm_in=0.35
     - met
     - extracted blocks
   * - skew: stage-2 pair VDS - VDsat, every gain code, input common mode 0.25 to 0.35 V
     - at least 25
     - 152.8
     - mV
     - sf_hot_lv vcm_in=0.25
     - met
     - extracted blocks

.. end of results

Curves
------

The curves are drawn by ``doc/curves.py`` from the tables that ``make curves``
and ``make records`` write, and ``doc/records.rst`` gives the figures read off
them. Each plot names its source and its run in its lower right corner. The
gain, noise, step and distortion curves come from ``make curves`` on commit
95d8cee, whose circuits and testbenches are those of the run of .ci/run on
commit 20dff22, with the OTA and the CMFB taken from their extracted layouts and
the other blocks from their schematics, and the figures below are read from
the same run (``curves.py`` prints them). The slew rate against load comes from the model,
with the transistors at three loads beside it, from commit 4a51c00, before
stage 2 was re-centred and the hold and power-down were added; it was not
drawn again.

The gain at the pins at 100 kHz is -0.015, 6.004 and 12.018 dB at tt. The
-3 dB bandwidth at 12 dB is 9.9 MHz at tt and 7.47 MHz at ss_hot, the
slowest corner, and 26.7 MHz at 0 dB (tt).

.. image:: gain_frequency.png
   :alt: gain at the pins against frequency at codes 00, 01 and 10, tt, ss_hot and ff_cold

The input-referred noise at 12 dB, gain network included and source
excluded, is 8.78 nV/rtHz at 1 MHz at tt and 11.05 nV/rtHz at ss_hot. At low
frequencies the flicker noise of the input stage takes over.

.. image:: noise_frequency.png
   :alt: input-referred noise density against frequency at 12 dB, tt and ss_hot

The 0.8 V differential step at 0 dB first moves the wrong way by the part of
the input edge that the gain network passes straight to the outputs, then
slews and settles well inside the 120 ns shown at every corner. Its 10-90 %
rate is at least 27.7 V/us (ss_hot) and its peak rate, the specification's
figure, at least 56.9 V/us (Performance).

.. image:: step_corners.png
   :alt: differential output against time after a rising input edge at the five corners

HD3 of a 1 MHz output at 12 dB at tt is -88.6 dBc at the specification's
0.8 Vppd and stays under -80 dBc up to 1.2 Vppd.

.. image:: hd3_level.png
   :alt: HD3 against differential output amplitude at 1 MHz and 12 dB, tt

On the model the peak rate falls with the load and the 10-90 % rate rises
slightly. Both stay above 25 V/us from 0.5 to 10 pF a side at every corner,
and the transistors at tt lie within 10 % of the model at 0.5, 2 and 10 pF.

.. image:: slew_load.png
   :alt: peak and 10-90 % slew rate against load, model at five corners and transistors at tt

Behavioural model
-----------------

``model/hayslew.va`` is a Verilog-A model of the whole amplifier for system
simulation and for records too long for transistors. You compile it with
OpenVAF (``make model`` writes ``build/model/hayslew.osdi``), load it in
ngspice with ``pre_osdi`` and place it with an instance whose name begins
with N::

    .model hayslew_card hayslew_model
    N1 inp inn outp outn vocm sel0 sel6 sel12 pd vdd vss hayslew_card

The model takes the decoder's selects (sel0, sel6, sel12, high at the supply)
in place of the gain code, and the decoder's pd output, so you drive them
from the decoder's RTL or from sources. With pd high its stage currents and
its common-mode feedback are off and the outputs rest at the input common
mode through the strings. With no parameters it is the typical corner. For another corner, use
the card that the model testbench writes from the transistors' operating
point at that corner (``hayslew_card.sp`` in the testbench's run folder of
``signoff sim signoff/hayslew.toml model --corner NAME``).

The model contains the gain network with its resistors, switches and shunts,
the OTA as three nodes (the stage-1 and stage-2 outputs and the outputs), each
driven by a limited current into its capacitance with the Miller capacitors
between them, a tail node under each input pair, the common-mode feedback as
a transconductance from the output common mode to the stage-3 sinks, and the
thermal and flicker noise of the input stage and the thermal noise of every
resistor. Stage 2 is a tanh. Stage 1 follows the square law of the pair up to
full steering and stage 3 that of its class-A driver, limited by a tanh at the
driver's peak current, because a tanh of the same small-signal
transconductance ran the step at tt 36 % slow. It uses only continuous-time
constructs (ddt and node capacitances).

The model testbench (``bench/model.sh``) runs the same 0.8 V step at 0 dB on
the transistors and on the model with the card of each corner. The table
gives its figures from the sign-off run named under Performance. The
transistor figures come from the extracted blocks. Every other figure is the
model's. The row ``model_slew_error`` takes the larger of the two errors at
each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak rate, transistors / model (V/us)
     - Error
     - 10-90 % rate, transistors / model (V/us)
     - Error
     - Model gain at 00, 01, 10 (dB)
     - Input noise at 1 MHz, transistors / model (nV/rtHz)
   * - tt
     - 82.93 / 83.08
     - 0.2 %
     - 35.44 / 36.10
     - 1.9 %
     - -0.01, 6.01, 12.02
     - 8.775 / 8.765
   * - ss_cold
     - 85.99 / 82.01
     - 4.6 %
     - 28.78 / 27.77
     - 3.5 %
     - -0.01, 6.01, 12.03
     - 7.536 / 7.517
   * - ss_hot
     - 59.12 / 58.09
     - 1.8 %
     - 28.05 / 28.61
     - 2.0 %
     - -0.02, 6.00, 12.01
     - 11.05 / 10.65
   * - ff_cold
     - 116.4 / 113.6
     - 2.4 %
     - 46.92 / 45.89
     - 2.2 %
     - -0.01, 6.01, 12.02
     - 6.869 / 6.862
   * - ff_hot
     - 76.52 / 78.30
     - 2.3 %
     - 41.95 / 43.22
     - 3.0 %
     - -0.03, 5.99, 11.99
     - 9.912 / 9.702

The model's long records (``doc/records.rst``) give the slew rate against load
at every corner, the output noise at each code from 1 kHz to 100 MHz and a
two-tone test at 12 dB (IM3 of -94.1 dBc at 0.8 Vppd in all, tt, a figure of
the model).

The model does not carry mismatch, supply rejection, start-up, the bias
block or the summing-node hold, so its input noise at 12 dB leaves out the
hold's share (10.65 against the transistors' 11.05 nV/rtHz at ss_hot), and its noise above about 20 MHz is lower than
the transistors'.

Gain decoder
------------

The decoder ``gain_decode`` is combinational. While pd is high it drives
sel12 alone, and it gives the analog blocks pd (pdo) and its complement
(pdb). Its RTL is
``rtl/gain_decode.sv`` and its transistor view ``circuit/gain_decode.spice``,
written from the routed layout of the kit's stock OpenROAD flow by
``flow/netlist.py``. Its layout is the flow's GDS, and every testbench of the
whole circuit simulates that layout's extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - setup slack against a 10 ns virtual clock, 5 % derate
     - 4.21 ns
     - 5.17 ns
   * - hold slack, 5 % derate
     - 4.37 ns
     - 4.09 ns
   * - routing and antenna violations
     - 0
     - 0

The constraint file, ``flow/constraint.sdc``, loads each output with what the
channel hangs on it, so that the flow sizes the drivers for it: 1.7 pF on
sel0 and sel6, whose tap switches' gates make them the heaviest, 0.5 pF on
sel12, 0.4 pF on pdo and 0.3 pF on pdb. These are the largest capacitances
of the ``decode_timing`` testbench over the five corners and the four
states, on the extracted blocks, with the macro's wires added and rounded up
to 0.1 pF. The flow places 13 cells (three sg13g2_buf_8 on sel0, sel6 and
pdb, two sg13g2_buf_4 on sel12 and pdo, three sg13g2_buf_1 on the inputs,
two sg13g2_inv_1, two sg13g2_nor2_2 and one sg13g2_or2_2) in a core that the
flow reports as 6,401 um2, on a die of 115.2 by 115.9 um that the stock power
grid needs, and keeps off sg13g2_buf_2, whose own Metal1 breaks rule M1.e as
``layout/rules.py`` measures it. The pins are fixed by ``flow/pins.tcl``
where the macro's wires meet them. The path from the inputs to the outputs
takes about 1.69 ns at the slow corner with the derate (the 10 ns period
less the 2 ns input and output budgets, the 0.1 ns uncertainty and the setup
slack). The ``decode_timing`` testbench times the same routed layout with
the capacitance that it measured at each corner in place of the
constraint's, at both Liberty corners, and finds at least 4.28 ns of setup
slack and no cell loaded beyond its Liberty tables (rows
``decode_loaded_setup_slack`` and ``decode_drive_violations``). The logic
testbench runs the RTL under Icarus around the model and reads -0.02, 5.99, 11.96 and 11.96 dB at
codes 00, 01, 10 and 11 with exactly one select high. With pd high it reads
sel12 alone and the model's outputs at the input common mode through the
strings (-1.56 dB, inverted), and after pd falls code 00 reads -0.02 dB
again. The reset test steps through every state of pd, gain1 and gain0 from
unknown inputs and finds no unknown output once the inputs are defined (no
failure in the sign-off run named under Performance).

Integration and layout
----------------------

The channel is one macro, ``hayslew``, of 332.4 by 767.5 um (255,165 um2). ``make macro`` writes its
GDS, ``build/gds/hayslew.gds``, and its LEF abstract,
``build/lef/hayslew.lef``, whose origin is the macro's lower left corner. The
abstract gives each port on its own metal at the macro's edge and obstructs
every metal that the macro uses elsewhere, so route to the pins only.

.. list-table::
   :header-rows: 1

   * - Pins
     - Layer
     - Edge
   * - inp, inn
     - Metal3
     - north, toward the mixer
   * - outp, outn, vocm
     - Metal4
     - south, toward the ADC
   * - vdd, vss
     - TopMetal2, 3 um wide
     - south
   * - iref, gain0, pd
     - Metal3
     - west
   * - gain1
     - Metal2
     - west

To place the channel in an xschem schematic, use ``xschem/hayslew.sym``. Its
pins are the subcircuit's ports in order, and its netlist line calls
``circuit/hayslew.spice``, which you must give your simulation together with
the kit's models and standard cells (``xschem/README.md``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - OTA
     - 229.6 by 209.5 um
     - 48,094 um2
     - layout
   * - CMFB
     - 68.3 by 96.2 um
     - 6,566 um2
     - layout
   * - bias
     - 58.0 by 127.1 um
     - 7,370 um2
     - layout
   * - summing-node hold
     - 167.2 by 152.2 um
     - 25,450 um2
     - layout
   * - gain network
     - 157.0 by 271.5 um
     - 42,630 um2
     - layout
   * - decoder, the flow's layout
     - 115.2 by 115.9 um, core 80.6 by 80.6 um
     - 13,354 um2
     - layout
   * - channel macro
     - 332.4 by 767.5 um
     - 255,165 um2
     - layout

The blocks take 56 % of the macro, and the rest is channels and space that
the floor plan does not use (``doc/layout.rst``). The OTA's input pair is drawn in
common centroid with dummies and a guard ring, each Miller capacitor in two
halves placed crosswise, and the gain network's two strings interleaved unit
by unit with dummies at both ends (``doc/layout.rst``).

.. image:: hayslew_layout.png
   :alt: Channel macro, gain network on top, hold below it, OTA in the middle, CMFB at the bottom, bias and decoder to the west
