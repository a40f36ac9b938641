Layout
======

OTA
---

The OTA is drawn by ``layout/ota.py`` from the kit's PCells in KLayout, with
every wire typed in the script. From the project's root you build it with::

    $PYTHON_EXE layout/ota.py build/gds/ota.gds

or with ``make layout``. Add ``--png doc/ota_layout.png`` to write the picture
below as well. The script stops with a non-zero exit when a PCell draws nothing
or a device comes out with other fingers than it asked for.

.. image:: ota_layout.png
   :alt: OTA layout, transistor rows in the middle, Cm1 halves at both sides, Cm2 halves below

Floor plan
~~~~~~~~~~

The transistors are placed in rows in the middle, mirrored about the vertical
centre line. The Cm1 halves stand in a column on each side, and the Cm2 halves
in a row at the bottom. Six Metal4 buses (outp, x1p, x2p, x2n, x1n, outn) run
between the transistors and the Cm2 row and join every capacitor half.

.. list-table::
   :header-rows: 1

   * - Row, top to bottom
     - Devices
     - Well or tie
   * - Power-down clamps of x2p and x2n
     - two PMOS of 3/1 um, gate pdb
     - the vdd n-well, tie above
   * - Stage-3 PMOS and stage-2 loads
     - XMP5, XMP3L, XMP4L, XMP6
     - n-well on vdd, ties above and below
   * - Stage-1 tail
     - XMPT
     - the same n-well, tie below
   * - Input pair, two rows
     - XMP1, XMP2
     - own n-well on tail, inside the guard ring
   * - Stage-1 loads
     - XMN1L, XMN2L
     - substrate tie above
   * - Midpoint resistors
     - XR2P, XR1P, XR1N, XR2N
     - substrate tie below
   * - Stage-2 pair and its tail
     - XMN3, XMN4, XMNT2
     - substrate ties above and below
   * - Stage-3 sinks
     - XMN7, XMN5, XMN6, XMN8
     - substrate tie below
   * - Power-down clamps of x1p and x1n
     - two NMOS of 3/0.13 um, gate pd
     - substrate tie below

Every row is wired in the same way. The Metal1 strips of the source and drain
fingers drop through Via1 onto Metal2 tracks that run across the row, one track
for each net. The gate fingers are joined by a poly bar below the Activ and
taken to a Metal2 gate track under the row. The tracks end on Metal3 trunks
at both sides of the rows, one trunk for each net. The trunks of a pair of nets
(x1p and x1n, x2p and x2n, o3p and o3n, vgp and vgn) are mirror images, so both
halves of the amplifier see the same wiring.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
     - Units
   * - XMP1, XMP2
     - common centroid, cross-coupled over two rows (A B above, B A below), a dummy at each end of each row
     - four units of 180/1 um, 9 fingers
   * - XMN1L, XMN2L
     - interdigitated (A B A B ...), a dummy at each end
     - ten units of 6/2 um, 1 finger
   * - XMN3, XMN4
     - common centroid (A B, tail, B A), a dummy at each end
     - four units of 108/1 um, 9 fingers
   * - XMP3L, XMP4L
     - common centroid (A B B A), between XMP5 and XMP6, a dummy at each end of the row
     - four units of 26/0.5 um, 2 fingers
   * - XMN5 to XMN8
     - mirrored about the centre line, a dummy at each end
     - as listed in circuit/ota.spice
   * - Cm1 halves
     - cross-coupled, XCM1P above on the left and below on the right, XCM1N the other way round
     - four halves of 67.1 um square
   * - Cm2 halves
     - common centroid in one row (P N N P)
     - four halves of 14.1 um square

The units of a device add up exactly to the width, length and finger count in
``circuit/ota.spice``, so LVS merges them into the listed device and the
netlist lists each device once. Every dummy has its gate, source and drain on
the rail of its well or on vss, and LVS drops it.

The input pair sits in an n-well of its own, tied to tail. An n+ guard ring
in that well surrounds the pair and has a rung between the two rows. Without
the rung the middle of a 20 um finger lies farther than the 20 um from a well
tie that LU.a allows. Every NMOS row has a substrate tie next to it, so the
farthest N+ Activ lies 9.2 um from a tie, well inside the 20 um of LU.b.

A MIM top plate (TopMetal1) is the first terminal in the netlist, so the top
plates of Cm1 and Cm2 go to outp and outn and the bottom plates (Metal5) go to
x1p, x1n, x2p and x2n. The lower Cm1 halves reach the buses straight down. The
upper halves reach them through Metal5 and TopMetal1 lanes at the outer edges.

Ports
~~~~~

Every port is a pin shape and a label in the top cell. The inner nets carry
labels too, so probes such as ``v(xdut.xota.x1p)`` still find them in the
extracted netlist.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Kind
   * - vgp, vgn, o3p, o3n, cmc, vbp, vbn, pd, pdb, vdd, vss
     - Metal3, on the net's trunk
     - port
   * - outp, outn
     - Metal4, on the net's bus
     - port
   * - tail, x1p, x1n, m1, tail2, x2p, x2n, m2
     - Metal3, on the net's trunk
     - label

Sign-off
~~~~~~~~

``signoff run signoff/ota.toml`` checks DRC, LVS and extraction, measures the
OTA's open-loop gain on the extracted netlist at the five corners, and plants
the layout fault ``tests/faults/miller_plates.patch``. In that fault one Cm1
half has its plates reversed, and LVS catches it. The figures below are from
the run of ``.ci/run`` on commit bdd15c5, before the stage-2 devices were
resized and the power-down clamps added, whose run of ``signoff/ota.toml``
ended SIGNOFF PASS. They were not read again from later runs, except the
bounding box and the gain, which come from the run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bounding box
     - 229.6 by 209.5 um, 48,094 um2
   * - Wiring capacitance, all nets
     - 992 fF
   * - Wiring capacitance on x1p and x1n
     - 217 and 214 fF, mostly the Cm1 bottom plates to the substrate
   * - Wiring capacitance on vgp and vgn
     - 68 fF each
   * - Open-loop differential DC gain, extracted
     - 69.1 dB (ff_hot) to 78.6 dB (ss_cold), limit at least 60 dB
   * - N+ Activ farthest from a substrate tie
     - 9.2 um, limit 20 um

The gain testbench (``bench/ota_gain.sp``) drives the OTA alone into 2 pF per
side, with vbp and vbn from bias diodes at 20 uA. Two slow integrators hold the
output common mode at 0.5 V through cmc and the differential output at zero
through the gates, and stay open above a microhertz. The testbench prints a
gain of -100 dB when the servos cannot settle the outputs or the output is
inverted. The limit of 60 dB was set 6 dB under the first drawn OTA's worst
corner, 65.9 dB at ff_hot. With stage 2 re-centred the extraction reads
69.1 dB there.

In the run named in the README the whole circuit is simulated with the
extracted OTA and CMFB (``signoff/hayslew.toml``). The main loop's phase
margin at 0 dB is 60.0 degrees at ff_hot (stability testbench, limit 55), and
the OTA input capacitance is 2.86 pF there. At the typical corner the gains
at the pins are -0.02, 6.00 and 11.98 dB (function testbench), the largest
step error is 0.023 dB and the output common mode is 0.7 mV from 0.5 V.

CMFB
----

The CMFB is drawn by ``layout/cmfb.py`` in the same way, from the kit's PCells
with every wire typed in the script::

    $PYTHON_EXE layout/cmfb.py build/gds/cmfb.gds --png doc/cmfb_layout.png

.. image:: cmfb_layout.png
   :alt: CMFB layout, capacitors on top, PMOS and NMOS rows in the middle, resistor array below

Floor plan and matching
~~~~~~~~~~~~~~~~~~~~~~~

The two 1.5 pF capacitors from the outputs to cmc sit side by side at the top,
with their plates joined to cmc between them. Below them the PMOS row (the
dividers' switch XMSW, the power-down pull-ups XMPUN and XMPUP of the load
diodes, dummy, XMCL3, XMCL1, XMCL2, XMCL4, dummy) stands in its n-well with
n+ ties above and below. The pull-ups' gates sit on top, the dividers'
switched supply end, which is at vdd while working and falls when the switch
opens. The NMOS row holds the output mirror (XMCN1, XMCN2), the two pairs and
the tails, each group between dummies. The pairs are placed as XMC1, XMC2,
XMC4, XMC3, so that the devices on dn and those on dp share one centroid.
The rhigh dividers form one row of 38 units with a dummy at each end. The one
vocm string of 30 units sits in the middle, with its tap ga between the gates
of XMC2 and XMC4, and the output dividers (3 units a side) stand at its ends
as mirror images, so both output dividers see the same neighbours. The
power-down switch XMSW feeds the joined supply ends of the three dividers,
and the clamp of cmc sits in the NMOS row.

Every port (outp, outn, vocm, cmc, vbn, pd, vdd, vss) is a pin on metal in
the top cell, and the inner nets gp, gn, ga, rp, rn, ra, top, tail1, tail2,
dn, dp and nm carry labels, so that probes find them in the extracted netlist.

Sign-off
~~~~~~~~

``signoff run signoff/cmfb.toml`` checks DRC, LVS and extraction and runs the
CMFB's gain testbench (``bench/cmfb_gain.sp``) on the extracted netlist. The
testbench loads cmc with the gates of two stage-3 sinks, sweeps the outputs'
common mode from 0.44 to 0.56 V with vocm at 0.5 V through 2 kohm, and takes
the steepest rise of cmc. In the run of ``.ci/run`` named in the README the
configuration ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bounding box
     - 6,463 um2
   * - Wiring capacitance, all nets
     - 357 fF
   * - Gain from the output common mode to cmc, extracted
     - 33.8 dB (ss_hot) to 36.6 dB, limit at least 30 dB
   * - N+ Activ farthest from a substrate tie
     - 9.2 um, limit 20 um

Rules measured by the project
-----------------------------

``layout/rules.py`` measures two of the kit's rules on a GDS with KLayout's
region operations, and runs as the ``layout_rules`` testbench of both drawn
blocks, whose rows allow no violation:

* LU.b: every part of an N+ Activ area outside an n-well lies within 20 um of
  a substrate tie. The script prints the farthest distance and each area
  beyond the limit.
* Wide-line spacing: 0.22 um on Metal1 beside lines wider than 0.3 um and
  0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, over a parallel
  run above 1 um; 0.6 um where width and run both pass 10 um; 5 um on
  TopMetal2 beside lines wider than 5 um over a run above 50 um. The script
  prints the least margin of each rule and the place of each violation.

As signoff runs the kit's DRC deck, spacing errors beside wide lines that were
planted in a copy of the CMFB layout gave no marker, so this script is the only
check of those rules. The gap is listed in ``signoff/pending``. The tests in
``tests/test_layout_rules.py`` draw small layouts just inside and just outside
each limit and check the script's answer.
