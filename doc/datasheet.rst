Hayslew datasheet
=================

Hayslew is a fully differential baseband variable-gain amplifier for the
receive path of a radio on IHP SG13G2. You place it between the
downconversion mixer and the ADC. It takes the mixer's output at a 0.3 V
common mode, amplifies it by 0, 6 or 12 dB, and drives the ADC's 2 pF
sampling capacitors at a 0.5 V common mode. It runs on sg13_lv devices alone,
from 1.08 to 1.32 V over -40 to 85 C, and draws about 1.7 mA.

The amplifier is a three-stage nested-Miller OTA with a differential-difference
common-mode feedback. The gain is set by one rsil string a side whose taps are
switched to the OTA's inputs, so the gain steps are ratios of equal resistor
units and are taken at the pins. The OTA and its common-mode feedback are drawn
and every figure below that comes from transistors was simulated with both
taken from their extracted layouts.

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
     - differential input at a 0.3 V common mode
   * - outp, outn
     - output
     - differential output at a 0.5 V common mode, outp - outn = +G (inp - inn)
   * - vocm
     - input
     - output common-mode reference, 0.5 V
   * - iref
     - input
     - 20 uA bias current, sunk into a diode-connected NMOS
   * - gain1, gain0
     - input
     - static gain code at CMOS levels

Gain codes
----------

The decoder turns the code into one-hot selects of the tap switches, so
exactly one switch is on for every code and the loop is never open. Code 11
gives 12 dB, as code 10 does. The gain G is defined at the pins. From a source
with 100 ohm a side the gain is lower by the input divider, by the figure in
the last column. The input pin current flows out of the amplifier into the
source. The figures are those of the function testbench at tt, with the least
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
     - 22.4 (17.1 to 32.1) uA
     - 0.42 dB
   * - 01
     - sel6
     - 6 dB
     - 33.3 (25.3 to 47.9) uA
     - 0.62 dB
   * - 10, 11
     - sel12
     - 12 dB
     - 49.4 (37.3 to 71.4) uA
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
     - 0.3 V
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

Each input pin carries DC current out of the amplifier into the mixer,
because the OTA's summing nodes sit at 0.345 V against the input's 0.3 V. The
mixer must take the current of the table above, which grows with the gain
code and is greatest with fast devices at -40 C and 1.32 V. The vocm pin
sinks the current of the common-mode feedback's dividers, at most 5 uA.
Through 2 kohm that moves the output common mode by about 8 mV. Start-up is
shown with the reference current ramped together with the supply (start-up
testbench, within 0.15 us of the ramp's end at every corner); other power-up
sequences were not simulated.

Performance
-----------

The table is copied from the sign-off run by ``doc/update_results.py``. Each
row gives the worst value over the five corners (tt at 1.2 V and 27 C, slow
devices at 1.08 V and -40 or 85 C, fast devices at 1.32 V and -40 or 85 C),
or over 30 mismatch samples where the row says so. The source column says
where the figure comes from: "extracted core" is the whole circuit with the
OTA and the CMFB taken from their extracted layouts and the bias, gain network
and decoder from their schematics, "drawn block" a drawn block alone, from
its extracted netlist or its layout, "layout" an area, "model
against transistors" the Verilog-A model beside the same transistor netlist,
"RTL and model" the decoder's RTL under Icarus driving the model, and "routed
decoder" the decoder's layout from the stock OpenROAD flow.

.. results: written by doc/update_results.py

From the run of .ci/run on a fresh clone of commit bdd15c5 (2026-12-25), whose sign-off of hayslew, ota and cmfb ended SIGNOFF PASS. The last column names each figure's source.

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
     - 7.625
     - MHz
     - ss_hot
     - met
     - extracted core
   * - phase margin of the differential loop at 0 dB
     - at least 55
     - 59.52
     - deg
     - ff_hot
     - met
     - extracted core
   * - phase margin of the common-mode feedback loop
     - at least 50
     - 65.33
     - deg
     - ff_cold
     - met
     - extracted core
   * - peak differential dV/dt of a 0.8 V output step at 0 dB, the lesser of both edges
     - at least 25
     - 46.03
     - V/us
     - ss_hot
     - met
     - extracted core
   * - input-referred differential noise at 1 MHz and 12 dB, gain network included, source excluded
     - at most 12
     - 10.68
     - nV/rtHz
     - ss_hot
     - met
     - extracted core
   * - stretch: input-referred noise at 1 MHz and 12 dB
     - at most 9
     - 10.68
     - nV/rtHz
     - ss_hot
     - missed (stretch)
     - extracted core
   * - HD3 of a 0.8 Vppd output at 1 MHz and 12 dB, from transient
     - at most -45
     - -80.29
     - dBc
     - ss_hot
     - met
     - extracted core
   * - stretch: HD3 of a 0.8 Vppd output at 1 MHz and 12 dB
     - at most -55
     - -80.29
     - dBc
     - ss_hot
     - met (stretch)
     - extracted core
   * - input offset sigma, untrimmed, from a schematic mismatch run
     - at most 3
     - 1.05
     - mV
     - tt, sigma of 30 samples
     - met
     - extracted core
   * - power from the supply at the typical corner
     - at most 2.4
     - 2.087
     - mW
     - tt
     - met
     - extracted core
   * - largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit, typical corner
     - at most 0.2
     - 0.0316
     - dB
     - tt
     - met
     - extracted core
   * - largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit
     - at most 0.5
     - 0.07175
     - dB
     - ss_hot
     - met
     - extracted core
   * - distance of the output common mode from 0.5 V, whole circuit
     - at most 20
     - 7.288
     - mV
     - ff_hot
     - met
     - extracted core
   * - time from the end of the supply ramp until both outputs stay within 10 mV of their final values
     - at most 10
     - 0.1494
     - us
     - ss_cold
     - met
     - extracted core
   * - the design script's lower-bound slew rate over the transient slew rate
     - at most 1
     - 0.9127
     - 
     - ss_cold
     - met
     - extracted core
   * - the node that limits the slew rate, 1 to 3, as the design script names it
     - no limit
     - 1
     - 
     - tt
     - measured
     - extracted core
   * - the model's slew rate against the transistors' at the same corner
     - at most 15
     - 8.955
     - %
     - ss_hot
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
     - 5.412
     - ns
     - tt
     - met
     - routed decoder
   * - worst hold slack of the gain decoder's routed layout, slow and fast corners
     - at least 0
     - 4.024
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
     - 71.4
     - mV
     - ss_hot
     - met
     - extracted core
   * - input-pair VSD - VDsat, every gain code
     - at least 50
     - 64.04
     - mV
     - ff_hot
     - met
     - extracted core
   * - differential rate from 10 to 90 % of a 0.8 V output step at 0 dB, the lesser of both edges
     - at least 25
     - 28.85
     - V/us
     - ss_hot
     - met
     - extracted core
   * - 1 where the design script's slowest node is not the one that runs out of current in the transient
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted core
   * - current that the vocm pin sinks from the CMFB dividers
     - at most 5
     - 4.125
     - uA
     - ff_hot
     - met
     - extracted core
   * - on-resistance of the 0 dB switch
     - at most 60
     - 44.81
     - ohm
     - ss_hot
     - met
     - extracted core
   * - peak positive common-mode loop gain of the Miller paths with the CMFB held
     - at most 0.5
     - 0.1508
     - 
     - ss_cold
     - met
     - extracted core
   * - DC gain of the common-mode loop
     - at least 40
     - 44.05
     - dB
     - ff_hot
     - met
     - extracted core
   * - 1 where a common-mode current kick does not die away
     - at most 0
     - 0
     - 
     - tt
     - met
     - extracted core
   * - largest error of the 0, 6 and 12 dB steps, slow devices at 1.32 V and 85 C
     - at most 0.5
     - 0.05087
     - dB
     - ss_hot vdd=1.32
     - met
     - extracted core
   * - largest error of the 0, 6 and 12 dB steps, every one of 30 mismatch samples
     - at most 0.5
     - 0.04001
     - dB
     - tt sample 13
     - met
     - extracted core
   * - distance of the output common mode from 0.5 V, every one of 30 mismatch samples
     - at most 20
     - 11
     - mV
     - tt sample 13
     - met
     - extracted core
   * - ota: area of the drawn OTA
     - no limit
     - 44,547
     - um2
     - the bounding box of ota
     - measured
     - layout
   * - ota: open-loop differential DC gain of the OTA alone, outputs held at 0.5 V by servos
     - at least 60
     - 65.92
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
     - 33.84
     - dB
     - ss_hot
     - met
     - drawn block
   * - cmfb: area of the drawn CMFB
     - no limit
     - 9933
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

.. end of results

Curves
------

The curves are drawn by ``doc/curves.py`` from the tables that ``make curves``
and ``make records`` write, and ``doc/records.rst`` gives the figures read off
them. Each plot names its source and its run in its lower right corner. The
gain, noise, step and distortion curves come from the transistors, with the
OTA and the CMFB taken from their extracted layouts and the other blocks from
their schematics. The slew rate against load comes from the model, with the
transistors at three loads beside it.

The gain at the pins is flat to within 0.001 dB up to its edge at every code.
The -3 dB bandwidth at 12 dB is 10.1 MHz at tt and 7.62 MHz at ss_hot, the
slowest corner, and 27.5 MHz at 0 dB (tt).

.. image:: gain_frequency.png
   :alt: gain at the pins against frequency at codes 00, 01 and 10, tt, ss_hot and ff_cold

The input-referred noise at 12 dB, gain network included and source
excluded, is 8.78 nV/rtHz at 1 MHz at tt and 10.68 nV/rtHz at ss_hot. Below
about 300 kHz the flicker noise of the input stage takes over.

.. image:: noise_frequency.png
   :alt: input-referred noise density against frequency at 12 dB, tt and ss_hot

The 0.8 V differential step at 0 dB first moves the wrong way by the part of
the input edge that the gain network passes straight to the outputs, then
slews and settles within 1 % in 34 to 62 ns. Its 10-90 % rate is at least
28.8 V/us (ss_hot) and its peak rate, the specification's figure, at least
46.0 V/us.

.. image:: step_corners.png
   :alt: differential output against time after a rising input edge at the five corners

HD3 of a 1 MHz output at 12 dB stays under -84 dBc up to 1.2 Vppd at tt, and
is -91.0 dBc at the specification's 0.8 Vppd.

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
    N1 inp inn outp outn vocm sel0 sel6 sel12 vdd vss hayslew_card

The model takes the decoder's selects (sel0, sel6, sel12, high at the supply)
in place of the gain code, so you drive them from the decoder's RTL or from
sources. With no parameters it is the typical corner. For another corner, use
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
transistor figures come from the extracted core. Every other figure is the
model's.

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
     - 81.31 / 84.15
     - 3.5 %
     - 35.22 / 36.26
     - 3.0 %
     - -0.02, 6.00, 12.01
     - 8.78 / 8.76
   * - ss_cold
     - 86.29 / 84.36
     - 2.2 %
     - 28.98 / 27.92
     - 3.6 %
     - -0.01, 6.01, 12.02
     - 7.53 / 7.51
   * - ss_hot
     - 46.03 / 50.15
     - 9.0 %
     - 28.85 / 29.50
     - 2.3 %
     - -0.03, 5.99, 12.00
     - 10.68 / 10.64
   * - ff_cold
     - 115.5 / 115.4
     - 0.02 %
     - 46.75 / 45.92
     - 1.8 %
     - -0.02, 6.00, 12.01
     - 6.87 / 6.86
   * - ff_hot
     - 71.93 / 76.26
     - 6.0 %
     - 41.10 / 43.56
     - 6.0 %
     - -0.05, 5.97, 11.97
     - 9.76 / 9.70

The model's long records (``doc/records.rst``) give the slew rate against load
at every corner, the output noise at each code from 1 kHz to 100 MHz and a
two-tone test at 12 dB (IM3 of -94.1 dBc at 0.8 Vppd in all, tt, a figure of
the model).

The model does not carry mismatch, supply rejection, start-up or the bias
block, and its noise above about 20 MHz is lower than the transistors'.

Gain decoder
------------

The decoder ``gain_decode`` is combinational. Its RTL is
``rtl/gain_decode.sv`` and its transistor view ``circuit/gain_decode.spice``,
written from the routed layout of the kit's stock OpenROAD flow by
``flow/netlist.py`` (kit cells with the wire capacitance of the flow's own
extraction). Every testbench of the whole circuit uses that view.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - setup slack against a 10 ns virtual clock, 5 % derate
     - 5.41 ns
     - 5.70 ns
   * - hold slack, 5 % derate
     - 4.20 ns
     - 4.02 ns
   * - routing and antenna violations
     - 0
     - 0

The flow places seven cells (sg13g2_nor2_1, sg13g2_nor2b_2 and five
sg13g2_buf_1) in a core that the flow reports as 6,401 um2, on a die of 115.2
by 115.9 um that the stock power grid needs. The path from the gain
pins to the selects takes about 0.49 ns at the slow corner with the derate
(the 10 ns period less the 2 ns input and output budgets, the 0.1 ns
uncertainty and the setup slack). The logic testbench runs the RTL under Icarus around the model and
reads -0.02, 5.99, 11.96 and 11.96 dB at codes 00, 01, 10 and 11 with exactly one
select high, and the reset test finds no unknown output once the inputs are
defined (no failure in the sign-off run named under Performance).

Layout and area
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - OTA, drawn
     - 229.6 by 194.0 um
     - 44,547 um2
     - layout
   * - CMFB, drawn
     - bounding box
     - 9,933 um2
     - layout
   * - decoder, placed and routed
     - core about 80.6 by 80.6 um
     - 6,401 um2
     - the flow's report

The bias block and the gain network are not drawn yet, so the area of the
whole IP is not given. The OTA's input pair is drawn in common centroid with
dummies and a guard ring, and each Miller capacitor in two halves placed
crosswise (``doc/layout.rst``).

.. image:: ota_layout.png
   :alt: OTA layout, transistor rows in the middle, Cm1 halves at both sides, Cm2 halves below
