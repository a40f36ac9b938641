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

In the run named in the README the whole circuit is simulated with every
block extracted (``signoff/hayslew.toml``). The main loop's phase margin at
0 dB is 60.3 degrees at ff_hot (stability testbench, limit 55), and the OTA
input capacitance is 2.86 pF there. At the typical corner the gains at the
pins are -0.02, 5.99 and 11.97 dB (function testbench), the largest step
error is 0.030 dB and the output common mode is 0.8 mV from 0.5 V.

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

Every port reaches the bottom edge as a pin in the top cell, so that the
channel's macro can join it from outside: vss, vdd, pd and cmc on Metal3
risers left of the array, vocm and vbn on Metal3 risers right of it, and outp
and outn on their Metal4 risers. The inner nets gp, gn, ga, rp, rn, ra, top,
tail1, tail2, dn, dp and nm carry labels, so that probes find them in the
extracted netlist.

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
     - 6,566 um2
   * - Wiring capacitance, all nets
     - 297 fF
   * - Gain from the output common mode to cmc, extracted
     - 33.8 dB (ss_hot) to 36.6 dB, limit at least 30 dB
   * - N+ Activ farthest from a substrate tie
     - 9.2 um, limit 20 um

Gain network
------------

The gain network is drawn by ``layout/gain_network.py`` (``make layout``; add
``--png doc/gain_network_layout.png`` for the picture below).

.. image:: gain_network_layout.png
   :alt: Gain network layout, string column in the middle, tap switches beside it, shunt strings above and at the sides

Floor plan and matching
~~~~~~~~~~~~~~~~~~~~~~~

The 60 string units lie horizontally in one column on the centre line, at a
2.5 um pitch, with the inp and inn strings interleaved unit by unit (P1, N1,
P2, N2 and so on) and a dummy unit tied to vss at each end. The inp string
enters its odd units from the west and the inn string from the east, and the
Metal2 straps that chain the units run at two distances from the centre, so
the strings never cross. The taps of the inp string leave on the west side
and those of the inn string on the east side, except the 0 dB taps, which
cross the column on Metal3 to reach their own side.

Each tap's switch stands beside its tap, and each side's three switches drain
onto one Metal3 trunk that runs straight down to the south edge. The trunks
of vgp and vgn are mirror images at 28.6 um either side of the centre line,
the spacing of the OTA's own summing-node trunks, so the macro joins each to
the OTA with one straight riser. The buses of the inn side sit one pitch
lower than those of the inp side, because the inn units sit one place below
their inp partners in the column.

The shunt strings take the rest of the block: the 0 dB units stand above the
column and the 6 dB units at both sides, each with its switch at its far end.
They are rsil like the strings, so the level shift at codes 00 and 01
tracks the strings over corners, but their units are 1 um wide and half the
strings' length per unit. A 2 um unit of twice the length has the same
resistance within 0.12 % at every corner and temperature (a development run of
the kit's rsil model), and the narrower units take a quarter of the area. At
2 um the shunts took 47 % of a block 426 um tall. Their mismatch only moves
the summing node's level, by well under a millivolt.

Every port is a Metal3 pin on an edge: inp and inn on the north edge, vgp,
vgn, outn, outp and vss on the south edge, and the selects on the west edge.
The taps (tp6, tp10, tp15, tn6, tn10, tn15) and the shunts' switched ends
(sh0p, sh0n, sh6p, sh6n) carry labels.

Sign-off
~~~~~~~~

``signoff run signoff/gain_network.toml`` checks DRC, LVS and extraction and
runs two testbenches on the extracted block at the five corners.
``bench/tap_ratio.sp`` turns one tap's switches on and reads the tap voltage
at vgp and vgn twice, once driving the string inputs with the outputs
grounded and once the other way round. The ratio of the two readings is the
closed-loop gain that the tap sets, with the switch and the shunt divided
out, and its error from 4 and 2 (12 and 6 dB) must stay within 0.02 dB on
either side. ``bench/switch_on.sp`` drives about 100 uA through each 0 dB
switch with the summing node at 0.40 V, more than any level the channel
gives that switch, and reads its on-resistance (row ``switch_resistance``,
at most 60 ohm). The planted fault ``tests/faults/gain_tap_crossed.patch``
wires two units to the other string's tap, and LVS catches it.

Bias and summing-node hold
--------------------------

The bias and the hold are drawn by ``layout/bias.py`` and
``layout/vg_hold.py`` (``make layout``; add ``--png`` with a file name for a
picture). Both use rows of devices with Metal2 tracks across each row and
Metal3 trunks at one side, as the OTA does, and bring every port to an edge
on Metal3.

.. image:: bias_layout.png
   :alt: Bias layout, mirror rows at the bottom, PMOS diode above them, the two filter capacitors on top

In the bias the NMOS mirror row is dummy, XMB2, XMB1, XMB2, dummy of 4 by
1 um units, so the reference diode sits between the two halves of the tail
line's mirror. The PMOS diode XMB3 stands between 20 um dummies with well
ties above and below, and the two 25.8 um filter capacitors sit on top. The
line ports (vbp, vbn, pd, pdb) leave on the east edge toward the OTA, iref and
the pd pin's pull-up on the west edge, and vdd and vss on the south edge.

.. image:: vg_hold_layout.png
   :alt: Summing-node hold layout, the 10 pF capacitor at the left, device rows in the middle, dividers at the right

In the hold the two PMOS sources XMIP and XMIN, whose mismatch turns
common-mode current differential, are drawn as IP, IN, XMD, IN, IP with
dummies at the row's ends, and their degeneration resistors stand side by
side between dummy resistors. The copy's pair XMFP and XMFN and the error
amplifier's pair XMEA and XMEB each sit side by side between dummies in a
well of their own. The kit's deck allows at most 5,625 um2 in one MIM
(MIM.g), so the 10 pF capacitor is two halves of 81.6 by 40.8 um in parallel.
Every pin is on the south edge, the four summing-node pins as mirror images
about the block's centre.

``signoff run signoff/bias.toml`` drives 20 uA into iref and reads each bias
line's current into a test device of the size it drives: one 20 by 0.5 um
finger of the stage-1 tail on vbp, one 4 by 1 um unit on vbn, and both with
pd high. ``signoff run signoff/vg_hold.toml`` holds the summing nodes at a
level, with the lines from a bias, and reads the hold's current into each:
at most 2 uA at 0.40 V, the 0 dB summing-node level, at least 40 uA at
0.25 V, settled, and the two sides within 8 % of each other over 30 mismatch
samples. At the hot corners the hold already acts at 0.34 V (75.6 uA at
ss_hot in a development run of the testbench), because it holds the input
pair's headroom there; the testbench prints that current as ``hold_034_ua``.

Gain decoder
------------

The decoder's layout is the stock flow's GDS (``make flow`` copies
``6_final.gds`` to ``build/gds/gain_decode.gds``), 115.2 by 115.9 um with a
core of 80 by 81 um, the smallest that the flow's power grid accepts. Its
pins are fixed by ``flow/pins.tcl``, so that they stay where the macro's
wires meet them when the flow changes the cells: gain0 and pd on Metal3 at
the west edge, pdo and the three selects on Metal3 at the east edge, and
gain1 and pdb on Metal2 at the north edge. vdd and vss are rings round the core on TopMetal1 and TopMetal2,
vdd outside vss.

``circuit/gain_decode.spice``, the flow's cells as a transistor view, no
longer carries the flow's wire loads, because the extraction of the GDS now
gives them. ``signoff run signoff/gain_decode.toml`` checks DRC, LVS and
extraction of the flow's GDS and runs ``bench/select_levels.sp``, which steps
the gain code through 00, 01, 10 and 11 and pd high with each select loaded
by the switch gates it drives, and reads the levels: a high select at most
10 mV under vdd, a low one at most 10 mV above vss, and no select of the
wrong state.

Each of the flow's fill cells holds a floating piece of poly, which extracts
as a net with no path to ground. The flow fills with the widest cell first,
which leaves 428 fill cells in place of 1,733, and every configuration that
simulates the decoder sets ngspice's ``rshunt`` to 1e12 ohm
(``doc/failures.rst``).

Channel macro
-------------

``layout/hayslew.py`` reads the blocks' GDS files, places each block once and
types the wires between them, and writes ``build/gds/hayslew.gds`` with its
LEF abstract ``build/lef/hayslew.lef`` (``make macro``, part of ``make
layout``; add ``--png doc/hayslew_layout.png`` for the picture below). The
labels of each block are renamed to the top level's nets, taken from the
instance lines of ``circuit/hayslew.spice`` (the OTA's o3p becomes outp, a
block's pd becomes pdo), and each inner label takes its instance's name as a
prefix (``xota_tail``), so that no two nets share a name in the flattened
layout.

.. image:: hayslew_layout.png
   :alt: Channel macro, gain network on top, hold below it, OTA in the middle, CMFB at the bottom, bias and decoder to the west

Floor plan
~~~~~~~~~~

The OTA sits in the middle with the CMFB below it, upside down so that the
CMFB's ports face the OTA across a channel. The summing-node hold sits above
the OTA and the gain network above the hold, both centred on the OTA's
centre line, so the two summing-node risers run straight up on Metal4 from
the OTA's gate trunks, over the hold, to the gain network's switch trunks.
They are mirror images and 263 um long each. The bias and, above it, the
decoder (upside down, so its power rings face south) sit west of the hold.

Wires between the blocks run in three channels: between the OTA and the
hold, between the hold and the gain network, and between the OTA and the
CMFB. In each, horizontal tracks are Metal5 or Metal3 and risers are Metal4,
so a track crosses any riser but its own. The bias lines and the power-down
lines reach the channel above the OTA on risers in the gap between the bias
and the hold, and the selects run down the gap between the decoder and the
gain network. The strings' output ends go round the hold to that channel,
and out to two output columns beside the OTA, which also take the OTA's
output rails and the CMFB's outputs and end at the south edge. Three wires
must pass the OTA's output rails to reach the CMFB (cmc, pdo, vbn); they hop
over them on Metal5, clear of the Miller capacitors' plates.

vdd and vss come in on two TopMetal2 trunks from the south edge, which run up
west of the hold to the decoder's rings. TopMetal1 straps across the channels
feed the OTA, the hold, the bias, the CMFB and the gain network through via
stacks, and the trunks meet the decoder's rings on the rings' south side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 332.4 by 767.5 um (255,165 um2), of which the blocks take 143,463 um2
   * - Capacitance on vgp and vgn, blocks and wires between them
     - 184.5 and 177.3 fF
   * - Capacitance on vgp and vgn, blocks' own wiring
     - 160.1 and 161.0 fF
   * - Capacitance on outp and outn, blocks and wires between them
     - 197.6 and 206.7 fF
   * - Capacitance on outp and outn, blocks' own wiring
     - 127.8 and 129.6 fF

The wires between the blocks add 24.4 fF to vgp and 16.3 fF to vgn, and
69.8 and 77.1 fF to outp and outn, whose columns run the macro's height. The
summing nodes' two figures differ by 7.2 fF in the macro against 0.9 fF in
the blocks alone, because the vgp riser passes under the
hold's 10 pF capacitor, whose bottom plate is vss, and the vgn riser over the
hold's devices. With about 1 kohm at each summing node that difference is a
time constant of 7 ps, which turns an input common mode at 1 MHz into a
differential error near -87 dB, far below the 60 dB row ``cmrr``.

Ports and abstract
~~~~~~~~~~~~~~~~~~

Each port is a pin shape and label in the top cell at the macro's edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - inp, inn
     - Metal3
     - north
   * - outp, outn, vocm
     - Metal4
     - south
   * - vdd, vss
     - TopMetal2, 3 um wide
     - south
   * - iref, gain0, pd
     - Metal3
     - west
   * - gain1
     - Metal2
     - west

The abstract's origin is the layout's lower left corner. It gives the
macro's size, each pin on its own metal, and an obstruction over the whole
macro on every metal that the layout uses, cut back 0.5 um round the pins.

Sign-off
~~~~~~~~

``signoff run signoff/macro.toml`` checks DRC, LVS, extraction and the LEF of
the whole macro, with the wires between the blocks. On the extracted macro
it runs the function testbench (gain error, at most 0.5 dB) and the
closed-loop testbench (bandwidth at 12 dB, at least 5 MHz) at the five
corners, the project's layout rules on the whole GDS, and
``bench/wiring.py``, which adds up the extracted capacitance on the summing
nodes and the outputs. The same script runs in ``signoff/hayslew.toml`` on
the blocks' own extractions, and the difference between the two is the
wiring between the blocks. The stability testbench cannot run on the macro,
because it breaks the loops inside the channel and so instantiates the
blocks one by one; in ``signoff/hayslew.toml`` it simulates the extracted
blocks without the wires between them.

The figures are those of the run named in the README, whose
``signoff/macro.toml`` ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
   * - Gain error of the 0, 6 and 12 dB steps at 1 MHz
     - at most 0.5 dB
     - 0.070 dB (ss_hot)
   * - Closed-loop bandwidth at 12 dB
     - at least 5 MHz
     - 7.15 MHz (ss_hot)
   * - LU.b and wide-line spacing violations
     - none
     - none (farthest N+ Activ 15.9 um from a tie)

With the blocks alone (``signoff/hayslew.toml``, same run) the 12 dB
bandwidth is 7.15 MHz at ss_hot as well, so the wires between the blocks
cost it nothing that shows. Drawing the blocks lowered it from the 7.47 MHz
that the channel gave with the bias, gain network, hold and decoder on their
schematics (the run of ``.ci/run`` on commit a63383c), mostly through the
gain network's extracted capacitance on the taps and summing nodes.

xschem symbol
-------------

``xschem/hayslew.sym`` places the channel in an xschem schematic. Its pins
are the ports of ``.subckt hayslew`` in order, and its netlist line calls the
subcircuit and includes ``circuit/hayslew.spice`` (``xschem/README.md``).
``make symbol`` netlists the example ``xschem/hayslew_example.sch`` without
a display, and ``tests/test_symbol.py`` compares the netlisted instance's
nets with the subcircuit's ports, each net labelled as its port. With two
pins of the symbol exchanged the test reports the pins that moved.

Rules measured by the project
-----------------------------

``layout/rules.py`` measures two of the kit's rules on a GDS with KLayout's
region operations, and runs as the ``layout_rules`` testbench of every drawn
block and of the macro, whose rows allow no violation:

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
