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
the last column.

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
     - CURRENT00 uA
     - LOSS00 dB
   * - 01
     - sel6
     - 6 dB
     - CURRENT01 uA
     - LOSS01 dB
   * - 10, 11
     - sel12
     - 12 dB
     - CURRENT10 uA
     - LOSS10 dB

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
     - 20 uA into iref, present when the supply rises
   * - vocm source resistance
     - at most 2 kohm
   * - gain code
     - static; change it only while the output is not in use

Each input pin carries DC current out of the amplifier into the mixer,
because the OTA's summing nodes sit at 0.345 V against the input's 0.3 V. The
mixer must take the current of the table above, which grows with the gain
code. The vocm pin sinks the current of the common-mode feedback's dividers,
at most 5 uA. Through 2 kohm that moves the output common mode by about 8 mV.
The reference current must ramp with the supply, as the start-up testbench
drives it.

Performance
-----------

The table is copied from the sign-off run by ``doc/update_results.py``. Each
row gives the worst value over the five corners (tt at 1.2 V and 27 C, slow
devices at 1.08 V and -40 or 85 C, fast devices at 1.32 V and -40 or 85 C),
or over 30 mismatch samples where the row says so. The source column says
where the figure comes from: "extracted core" is the whole circuit with the
OTA and the CMFB taken from their extracted layouts and the bias, gain network
and decoder from their schematics, "extracted" a drawn block alone, "model
against transistors" the Verilog-A model beside the same transistor netlist,
"RTL and model" the decoder's RTL under Icarus driving the model, and "routed
decoder" the decoder's layout from the stock OpenROAD flow.

.. results: written by doc/update_results.py

.. end of results

Curves
------

CURVES

Behavioural model
-----------------

MODEL

Gain decoder
------------

DECODER

Layout and area
---------------

AREA
