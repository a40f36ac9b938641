Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.
Figures are from the schematic at the typical corner unless a corner is named.
Those of a failure that is fixed come from development decks that were run
while the block was designed and were not kept. Those of the fixes come from
the sign-off run named in the README, or from ``signoff sim`` of the named
testbench during the design.

Circuit
-------

CMFB pairs in triode
   A plain mirror load put the CMFB output at 0.45 V while the pair gates sat at
   0.73 V, so the pairs ran in triode. The CMFB gain was about 3 and the output
   common mode sat 12 mV low. The pairs now have diode loads set high enough to
   keep them saturated, and the output is taken through mirrors, so ``cmc`` can
   sit at the gate voltage of the controlled sinks.

Mirror ratios off by up to 27 %
   The stage-3 sinks and the stage-1 tail drew 19 to 27 % more than their ratios
   (253 uA for 200 uA, 475 uA for 400 uA). A 4 um single-finger diode drove
   10 um fingers whose drains also sat higher on 1 um channels. Every NMOS
   mirror now uses equal finger widths, with the ratio set by the finger count.

Common-mode positive feedback through Cm1
   With a common-source stage 2, Cm1 closed a positive common-mode loop once the
   stage-1 loads stopped acting as diodes above the midpoint pole (about
   12 MHz). A small capacitor from each output to the stage-1 midpoint cancelled
   it only below that pole, and the loop opened at ``cmc`` then showed a
   +13.5 dB resonance near 20 MHz with three 0 dB crossings. Stage 2 is now a
   tailed NMOS pair, which passes no common mode, so the Cm1 path is gone. The
   net positive common-mode gain with the CMFB held is 0.02 to 0.05 (stability
   testbench, ``cm_miller_net``).

Common-mode loop gain under 40 dB
   With the CMFB acting on the stage-2 load midpoint, each output sees its
   4.1 kohm gain string, and the loop gain stayed near 20 dB by hand. The CMFB
   now drives the gates of part of the stage-3 sinks from a compensated
   high-impedance output. A first split of 200 uA fixed and 133 uA controlled
   gave 38.2 to 40.1 dB, so more of the sink current was moved to the
   controlled part (165 uA fixed, 176 uA controlled), giving 41.7 to 42.8 dB.

Main-loop phase margin of 53 degrees
   Cm1 of 11 pF with Cm2 of 1.8 pF left 53 degrees at 0 dB. Cm1 of 12 pF and Cm2
   of 1.2 pF give 60 degrees, and node 1 still slews at about 34 V/us.

Wider input pair lost the margin at ff_hot
   An input pair of 360 um, tried for stage-1 headroom, raised gm1 and gave
   46.7 degrees at ff_hot. The pair is back at 240 um.

Stage-1 tail headroom at code 00
   At the slow corners and 1.08 V the tail had no margin at code 00, where the
   virtual ground sat at 0.40 V: VSD - VDsat was -4 mV at ss_cold and -15 mV at
   ss_hot, against 50 mV. A wider tail gained about 30 mV, and a wider or
   shorter pair cost phase margin. The gain network now pulls each summing node
   down with a switched 4.0 kohm rsil string at codes 00 and 01, so the virtual
   ground sits at 0.32 V and 0.30 V. With the shunts the margin at code 00 was 71 mV at ss_cold and 58 mV at
   ss_hot (function testbench, ``tail_margin_mv``), and 78 and 64 mV once the
   tail was widened (see below).

Common-mode loop gain lost to the shunts
   The shunts of the gain network load each output with 3.4 kohm instead of
   4.1 kohm at code 00, and the common-mode loop gain fell to 38.8 dB at
   ff_cold. The CMFB's load and mirror devices were lengthened from 2 um to
   4 um at the same W/L, which raises the gain at the high-impedance output
   without moving the loop's crossover much: 42.4 to 43.8 dB, with the
   common-mode margin at 71 degrees or more.

Node-3 slew bound under 25 V/us at ss_cold
   With the shunts, more of the stage-3 current goes into the network while
   the outputs slew, and the design script put node 3 at 23.0 V/us at
   ss_cold, under the 25 V/us row. Run on that corner's operating point with a
   25 V/us target, the script asked for 360 uA a side where stage 3 had 341 uA.
   The stage-3 devices were widened from 84 um to 96 um, which gives 420 uA a
   side at tt, and the bound is now at least 26.6 V/us at every corner.

Mean slew rate at the limit at ss_hot
   The slew row takes the peak dV/dt, 40.8 V/us at ss_hot, but part of that
   peak is the recovery from the step that the network feeds straight through
   to the outputs. The mean rate from 20 to 80 % of the edge was 24.7 V/us
   there. The tail was raised by a tenth (440 um), which lowered the tail
   margin at ss_hot to 48 mV, so the tail's W/L was doubled instead (880 um by
   0.5 um, with the bias diode doubled to keep the ratio). The tail now carries
   480 uA at tt, the mean rate is at least 27.5 V/us, and the tail margin is
   64 mV at ss_hot.

Input pair at the edge of saturation
   The pair's VSD - VDsat was 21.8 mV at ss_hot and code 00, and 0.3 mV at
   code 01, where the summing node sat lowest (0.30 V). The stage-1 loads ran
   at gm/Id 4.5 and held x1p and x1n at 0.65 V, and the pair's VDsat was
   0.19 V. The loads were widened to 30 um (gm/Id 5.4, x1 at 0.58 V), and the
   pair to 360 um in 20 um fingers (VDsat 0.17 V, gm/Id 11.5), which also
   lowered the noise at ss_hot from 11.6 to 10.7 nV/rtHz. Figures from
   ``signoff sim`` of a development deck on the schematic, not kept.

Threshold set by the finger width
   A trial of the pair as 12 fingers of 40 um gave a threshold of 0.53 V at
   ss_hot, against 0.39 V for 20 um fingers of the same length, and the tail
   lost its headroom. In the kit's models the PMOS threshold rises with the
   finger width, so every PMOS keeps its fingers at 20 um or less.

Tail headroom at code 10 unmeasured
   The tail row looked at code 00 only, but at code 10 the summing node has no
   shunt and sat at 0.344 V, so the tail had 45 mV at ss_hot. Meanwhile code 01
   sat at 0.30 V, which starved the pair. The shunts at codes 00 and 01 were
   weakened (6.3 kohm and 14.1 kohm of rsil units of the strings' width), so
   every code holds the summing node at 0.34 to 0.35 V, and the headroom rows
   now take the least margin over the three codes.

Stage-2 tail near triode
   The stage-2 tail had 7 mV of VDS - VDsat at ss_hot, because the stage-2 pair
   needed 0.43 V of VGS at gm/Id 10. Lowering x1 for the input pair would have
   left it none. The stage-2 pair was widened to 144 um so that it runs near
   weak inversion, and its tail now has at least 28 mV at every corner.

Phase margin lost to the wider pair
   The wider pair raised gm1 and the OTA input capacitance (2.0 to 2.9 pF), and
   the 0 dB margin fell from 64.8 to 58.6 degrees at ff_hot, and to 57.1 once
   the shunts were weakened. A larger Cm2 made it worse (55.8 degrees with
   1.5 pF). Cm2 was lowered to 0.6 pF a side and Cm1 raised to 13.5 pF, which
   gives 59.5 degrees at ff_hot.

More tail current lifted the stage-1 drains
   With Cm1 at 14.7 pF, a tail of thirteen bias units (about 560 uA) was needed
   for a 10-90 % slew rate of 28.8 V/us at ss_hot, but it lifted x1, so the
   pair kept 52 mV at ff_hot and the stage-2 pair 7.7 mV at ss_hot. The tail
   stays at twelve units (520 uA at tt) with Cm1 at 13.5 pF, which gives the
   same 28.8 V/us.

Output common mode over mismatch near its limit
   Over 30 mismatch samples at tt the output common mode lay up to 16.1 mV
   from 0.5 V, against 20 mV, with a spread of about 6 mV. The CMFB's pairs
   of 4 um by 1 um set most of it, since their offset reaches the outputs
   multiplied by 1.5 through the dividers. Pairs of 8 um by 2 um, the same
   W/L at four times the area, bring the worst sample to 12.0 mV on the
   schematic, with the common-mode loop gain at 44 dB or more.

Testbenches
-----------

Vectors lost between analyses
   In ngspice a vector made with ``let`` belongs to the plot of the analysis
   that was current, so the worst gain error kept across three transient runs
   was not found. The function testbench now keeps running values in shell
   variables (``set`` with ``$&``).

No measure on a noise plot
   ngspice refuses ``meas`` on the plots of a noise analysis. The noise
   testbench runs one point at 1 MHz and prints the spectra directly.

Start-up figure below zero
   The outputs settled before the 1 us supply ramp ended, so the settling time
   came out negative, which a maximum-only limit must not accept. The figure is
   now the time from the end of the ramp, and 0 when the outputs were already
   settled.

Network resistance read from the pin current
   The operating-point deck of the design script took each output's resistance
   into the network from the current at the input pins. Once the shunts held
   the summing nodes, that current fell to about 11 uA and the resistance came
   out several times too high, which hid the network's share of the stage-3
   current. The deck now holds the outputs of two spare networks 0.1 V apart
   and takes the incremental resistance, 3.4 kohm at tt.

List variable taken for a vector index
   In an ngspice ``foreach`` loop, ``$name[0]`` is read as a list variable, which
   silently zeroed every phase margin of the stability testbench. The loop
   vector is copied to a plain name first.

Wrapped phase hid a negative margin
   A margin of -10.8 degrees read as +10.8 once the phase wrapped. The stability
   testbench follows the phase continuously from DC and takes a reading above
   180 degrees as a phase advance.

Operating point off at a crossing
   At ss, 1.32 V and 85 C, a crossing that no sign-off corner covers, the
   operating point of code 01 on the extracted OTA landed on a non-physical
   point (x1p and x1n at 0 V, m1 far out of range), and the function
   testbench's transient stopped with "timestep too small". The start-up
   testbench, which ramps the supply, settles normally there. Every testbench
   now sets ``.nodeset`` on both outputs at 0.5 V, and the case is kept as the
   project's row ``gain_error_slow_high_supply`` (make crossings, and the
   sign-off run).

Headroom read from a wrong operating point
   The headroom testbench landed on the same point at that crossing and still
   reported a pair margin of 84 mV, since it takes the least margin over the
   codes and the wrong point gave 535 mV. It now prints each code's output
   common mode and fails when the outputs are more than 50 mV from 0.5 V.

Open-loop gain read on inverted outputs
   With its input pins swapped, the OTA's gain testbench still read 71.3 dB,
   because the servo loops settle either way. It now prints -100 dB when the
   output is inverted.

Layout
------

Via stacks under the minimum metal area
   The kit's via_stack PCell draws landing pads on Metal1 to Metal4 smaller
   than rules M1.d to M4.d allow, so every stack of the first CMFB layout
   failed DRC. ``layout/kit.py`` adds 0.4 um pads on the metals inside a stack.

Wide-metal spacing not checked by the kit's deck
   As signoff runs the kit's DRC deck, two 0.5 um Metal1 lines 0.2 um apart over
   2 um, and two 11 um Metal2 plates 0.3 um apart, planted in a copy of the CMFB
   layout, gave no marker, while a narrow line beside a wide one did.
   ``layout/rules.py`` measures the wide-line spacing of every drawn block
   (rules M1.e, M1.f, Mn.e, Mn.f and the TopMetal2 rule) and flags both planted
   cases; its rows ``wide_spacing`` stand in for the deck.


Design script
-------------

Capacitances of fingers drawn source first read on the wrong side
   ``design/ota_devices.py`` exchanged the drain-side and source-side
   quantities of a finger whose source terminal comes first, but the kit's
   PSP model names its capacitances after each finger's conducting drain. A
   PMOS at a fixed bias reports the same cgd, cjd and cgdol whichever way it
   is drawn. On the extracted pair the script read node 1's feedback
   capacitance as 1.17 pF where 0.135 pF is right, so the bound came out
   about 6 % low. The exchange is removed, the side of any other part on a
   node is taken from its terminal voltages, and a test runs PSP on the
   extracted stand-in netlist. The bound now lies 9 to 17 % under the
   10-90 % rate (row ``slew_bound_ratio``).

Model
-----

A tanh pair ran the step slow
   With a tanh current of the pair's gm limited at the script's node-1
   current, the model's peak rate at tt was 51.9 V/us against the
   transistors' 81.3. A tanh of the same gm gives 0.76 of the tail at the
   step's mid-edge gate drive where the pair gives 0.87, and the peak comes
   in the first 6 ns after the edge, while the pair is still splitting. Stage
   1 now follows the square law of the pair up to full steering, and stage 3
   the square law of its class-A driver inside a tanh limit at the driver's
   peak current. Stage 2, in weak inversion, stays a tanh.

Cold and slow corners 21 to 24 % off
   With those shapes the model was still 23.8 % slow at ss_cold and 21.1 %
   fast at ss_hot. At ss_cold the tail node falls 70 mV as the pair steers,
   so the pair draws up to 1.25 times its quiescent tail current. At ss_hot
   the stage-2 devices leave saturation as x2 falls and give 17.5 uA where
   the tanh gave 48.5. The model now has a tail node under each pair, with
   the gate capacitance of the input pair to it and the tail nets'
   capacitance from the operating point, and both pairs lose current below
   their saturation voltage, which the card takes from PSP's vdss. The worst
   error is 9.0 % (ss_hot, model testbench in the run named in the README).

Logic
-----

A false unknown from a concatenation
   Under Icarus 13, ``$isunknown({sel0, sel6, sel12})`` kept returning 1
   while the bits read 100. The reset test applies ``$isunknown`` to a
   declared vector that holds the three selects.

Power-down, input range and overload
------------------------------------

Figures of this section come from ``signoff sim`` of the named testbench at
one corner during the design, with the OTA and the CMFB extracted.

Input pair out of saturation at the input range's low end
   At 12 dB the summing nodes follow about 0.78 of an input common-mode
   shift, so with 0.25 V in the input pair kept -10.4 mV of VSD - VDsat with
   slow NMOS and fast PMOS at 1.32 V and 85 C, and 1.6 mV at 1.08 V. Lowering
   x1 by the 40 mV that needed would have taken the same 40 mV from the
   stage-2 tail, which had 43 mV at ss_cold. The summing nodes are now held
   from below by ``vg_hold``, a loop that senses their common mode at MOS
   gates and sources current into them until it reaches 0.7 of the outputs'
   common mode. The pair keeps at least 37.8 mV at every corner, skew and end
   of the range (headroom testbench).

Hold sources that never turned off
   The first hold drove its PMOS sources straight from its amplifier, whose
   output cannot rise above the amplifier's own tail node (about 0.8 V). At
   1.32 V the sources kept 32 uA flowing with 0.35 V in, and the loop gain
   was about 4. The amplifier now drives an NMOS into a degenerated PMOS
   diode that the sources mirror.

A loop probe on a port that senses and sources
   With the probe of the hold's loop on a port that both senses and sources
   current, the double injection read a loop gain of -50 dB for a loop that
   worked. The hold has separate sense and source ports, joined at the top
   level, and the probe sits on the sense path.

Stage-3 current lost to wider fingers
   Widening the stage-3 PMOS fingers from 16 to 20 um, to keep their ratio to
   the re-centred stage-2 loads, raised their threshold and dropped the
   stage-3 current from 429 to 351 uA at ss_hot. The finger width stays at
   16 um and the finger count is doubled.

Power-down leakage over budget
   The first power-down drew 1.08 uA at ff_hot, because vbn sat 15 mV above
   ground behind its pull-down while iref flowed into it, and the tail-line
   mirror leaked from vdd. A series switch now opens the path from iref to
   the vbn filter, and another opens the mirror at its source.

Tail line starved at ss_cold
   A PMOS switch at the drain of the tail-line mirror had about 0.4 V of
   gate drive at ss_cold, and the stage-1 tail fell from 449 to 250 uA. The
   wake testbench's check of the working state caught it. The switch is now
   a wide NMOS at the mirror's source, which takes 0.4 % off the tail.

Timestep too small with the hold in
   With the hold in, the power-down testbench stopped on the pd edge with
   "timestep too small" at the reference pin, a decoder node or the gain
   strings (ff_hot, tt, ss_hot), and the function testbench's operating point
   failed at mismatch sample 24 with singular matrices in the shunt strings.
   Every simulation of ``signoff/hayslew.toml`` and ``signoff/skew.toml`` now
   gives each node a 1e12 ohm path to ground (``rshunt``), which moves the
   currents read by far less than 1 nA.

Select outputs unseen by the co-simulation
   Icarus passes an output to ngspice's bridge only when it changes, so pdb
   never arrived while pd sat low from time zero. The logic testbench starts
   with pd high for 1 us.

Output common mode off by the vocm pin current
   At ff_hot the overload testbench's output common mode touched 510.1 mV at
   every peak of the full-scale tone's 2 MHz ripple, before any burst, so the
   recovery read 4.6 us against 1 us. The ripple rode on an 8 mV shift from
   the vocm pin current (4.1 uA) through the 2 kohm vocm source. One vocm
   divider now feeds both reference gates of the CMFB, which halves the pin
   current.

Model row with no figure
   In ``bench/model.sh`` awk read ``printf ..., a > b ? a : b`` as an output
   redirection, wrote the figure into a file named after it and printed no
   ``sr_error_pct``, so the row was not measured. The expression is in
   parentheses.

Metal3 risers too close in the redrawn CMFB
   With one vocm divider the CMFB's resistor array was redrawn, and a
   separate Metal3 riser for the divider switch's drain sat 0.15 um from the
   outp divider's riser (M3.b). The switch's drain now comes down on that
   riser.

Power-down current at the limit at ff_hot
   With the hold in, the power-down testbench read 0.999 uA at ff_hot with
   0.25 V in, against 1 uA. The split testbench (``pd_leakage``) put 552 nA
   in the OTA, 259 nA in the decoder and its lines, 70 nA each in the CMFB and
   the hold, and 48 nA in the bias. Most of the OTA's share flows through
   devices at zero gate drive that carry the working currents: the stage-2
   tail (352 nA), the stage-1 tail (117 nA) and the stage-3 PMOS (83 nA). A
   source switch under any of them would need a width whose own leakage
   stacks nothing away, and would take its drop from the tail's headroom, so
   they are left as they are. The smaller paths below were cut, and the
   testbench now reads 0.789, 0.778 and 0.769 uA at ff_hot with 0.25, 0.3 and
   0.35 V in.

A source switch that stacked little
   The tail-line mirror of the bias leaked 45 nA from vdd with its source
   switch open. The switch is 80 by 0.13 um for a small drop while working,
   so its own leakage held the mirror's source only 32 mV above ground. In
   power-down the source is now taken to the reference diode, about 0.35 V,
   which puts the mirror's gate below its source, and the bias draws 3 nA.

Gate tunnelling of the switches that are on
   The 12 dB tap switches, which the decoder turns on in power-down, drew
   143 nA from sel12 through their 100 by 0.5 um gates, and the NMOS clamps
   on pdo drew 42 nA, most of it through the 3 by 1 um stage-2 gate clamps.
   The 12 dB switches are now 66 by 0.25 um, with 41 ohm at ss_hot against
   44, and draw 45 nA. The clamps and the bias's pd switches are 0.13 um
   long, which in this kit also leaks less at zero gate drive than 1 um, and
   pdo now feeds 8 nA. The smaller switch gates take capacitance off the
   summing nodes, so the 12 dB closed-loop bandwidth at ss_hot went from 7.55
   to 7.43 MHz and the gain error there from 0.057 to 0.060 dB, while the
   main loop's phase margin at ff_hot rose from 60.4 to 60.5 degrees.

CMFB leakage mirrored twice
   With the dividers open, the CMFB tails leaked 31 nA through the dp load
   diode, which then sat 0.12 V under vdd, and XMCL4 mirrored the same
   current again into nm. Two small PMOS now pull dn and dp to vdd in
   power-down. Their gates sit on the dividers' switched end, which is at vdd
   while working and falls to the outputs' level when the switch opens, so
   the CMFB needs no new port. The CMFB draws 40 nA instead of 70 nA.

Common-mode rejection and the hold
----------------------------------

Figures of this section come from ``signoff sim`` of the named testbench,
with the OTA and the CMFB extracted, or from development decks of the whole
channel's schematic that were not kept.

Hold that turned common mode into differential output
   The first hold answered a common-mode swing at the summing nodes within
   its 2 to 3 MHz loop with about 9 uA a side, and its two sources differ by
   about 2 %. The cmrr testbench read 33.2 to 58.2 dB over 10 mismatch
   samples at tt, against 60 dB. The hold's error amplifier now runs on
   about 70 nA into 10 pF, so the loop crosses over near 1 kHz and answers
   a 100 kHz sine with about 1 % of the current. The same 10 samples read
   70.5 to 92.1 dB, and 67.3 to 92.4 dB once every block was drawn. The price is the hold's settling after power-up or
   wake, about 0.4 ms (392 us until the summing nodes are within 2 mV, at
   ss_hot with 0.25 V in).

Floor that followed vocm
   The first hold raised the summing nodes to 0.7 of the outputs' common
   mode, so with vocm at 0.55 V it held them 35 mV higher than needed and
   the stage-1 tail kept 33 mV at ss_hot. The hold now compares the tail
   node and load of a copy of one half of stage 1, whose gates sit on the
   summing nodes, and acts when the copy's tail node falls below 1.52 times
   its load's gate. That keeps the input pair's own VSD whatever vocm or
   the process skew, and the hold rests off at the five corners wherever the
   pair has its headroom.

Error amplifier that could not turn the hold off
   The first comparator of the copy's levels was an NMOS pair at about
   0.8 V, whose output could fall no lower than its tail node, about
   0.5 V. That left the hold's driver on, and the hold sourced 4 to 59 uA at
   every corner with nothing to hold. The levels are now divided to about
   0.38 V and compared by a PMOS pair, whose NMOS mirror takes the output to
   within 0.1 V of ground.

Driver on at zero gate drive at ff_hot
   At ff_hot a 1 um NMOS in this kit conducts 2.9 uA at 78 mV of gate
   voltage, so the driver of the hold's diode stayed on at the comparator's
   lowest output, and the input pair kept 25 mV instead of the hold's
   target. The driver is now 8 by 0.3 um, whose higher threshold turns it
   off, with a 5 kohm source resistor, and the comparator's load is 4 um
   long. The pair keeps 53.5 mV at ff_hot with 0.25 V in.

Driver leakage in power-down
   With the diode's gate pulled to vdd in power-down, the short driver
   leaked 140 nA at ff_hot and took the power-down current to 1.09 uA. A
   series switch on pdb under the driver cuts the path, and the hold draws
   23 nA in power-down (``pd_leakage`` testbench, ff_hot, 0.25 V in).

Hold margin zero where the hold rests off
   The hold's stability testbench gave no margin where the loop's gain
   never reaches one, which was right for the first hold, on at 0.25 and
   0.3 V everywhere. The new hold rests off wherever the input pair has its
   headroom, so the row read 0 degrees at tt with 0.25 V in at codes 00
   and 01. The testbench now steps the input common mode down 25 mV at a
   time until the return ratio at 1 Hz exceeds one, prints the input common
   mode where it judged the loop (``vcm_hold_v_*``), and still gives 0 for a
   hold that never turns on within ten steps. With the comparator's
   tail cut in a scratch copy, it read 0 degrees.

Offset figure lost to a plot prefix
   With the input common mode printed on the same line, ngspice named the
   offset ``op2.vos_mv``, which the stand-in test's reader could not match.
   The figures are printed apart.

The whole channel drawn
-----------------------

Gain network 426 um tall
   The first drawing of the gain network kept the shunt strings' 2 um wide
   units of 178 and 402 um. The shunts took 47 % of the block, and the 402 um
   units set its height. The shunt units are now 1 um wide and half as long
   per unit (89.2 and 202.3 um), the same resistance within 0.12 % at every
   corner and temperature, and the block is 157 by 272 um (42,630 um2 against
   66,855).

Decoder output shorted to ground after extraction
   The flow names one inner net of the decoder ``_0_``. signoff names an
   extracted net after the schematic net that it matches and strips the
   underscores around the name, so the net became ``0``, which is ngspice's
   ground, and shorted an inverter's output: at code 00 sel0 and sel6 were
   both high and the decoder drew 236 uA. ``flow/netlist.py`` now names such
   nets ``n0`` and stops where a new name would join two nets. The fault in
   signoff stands in ``signoff/pending`` as a 'tool:' row.

Decoder fill slowed every testbench
   Each of the flow's 1,739 fill cells holds a piece of poly that extracts as
   a net of its own with no DC path. A 20 ns transient of the decoder alone
   took 58 s, against 1.3 s with those nets tied, so every configuration that
   simulates the decoder sets ngspice's ``rshunt`` to 1e12 ohm. Even so the
   function testbench of the whole channel took 131 to 139 s a run with the
   decoder extracted against 71 to 75 s with its schematic (development runs
   at tt, on a loaded machine), and the first CI run of the drawn channel
   took 55 minutes. The flow now fills with the widest fill cell
   first, which leaves 428 cells and as many floating nets, and the same
   runs took 68 to 82 s.

Model card and switch probes lost with the drawn network
   ``design/model_card.py`` found the strings, shunts and switches through the
   schematic's hierarchy, and the stability testbench read the 0 dB switch's
   conductance from ``@n.xnetwork.xms0p``. The extracted network is flat and
   renumbered, with a device a finger, so the model testbench stopped and the
   on-resistance row read nothing. The card now finds each part by its
   connections and sums the fingers, and the on-resistance row moved to the
   gain network's own configuration, on a testbench that drives a current
   through the switch.

Noise shares of the network read as other
   ``bench/noise_split.py`` sorted the network's devices by instance name,
   which the extraction replaces. The network's rsil units and its switch
   fingers are now told apart by the kind of device.

Macro supply shorted at the decoder
   The macro first took the decoder's power rings by their labelled sides.
   With the decoder placed upside down, the labelled sides lie at its north
   edge, so the vdd trunk ran up through the decoder's vss ring extension and
   LVS reported vdd and vss as one net. The macro now takes the side of each
   ring that faces south, found by the labelled side's extent, and stops with
   an error unless the vdd ring lies outside the vss ring there.

Abstract shifted from its layout
   The first LEF gave coordinates from the macro's lower left corner while the
   GDS kept the OTA's origin, and signoff's lef check found every pin off its
   net. The macro is now moved so that its lower left corner is the origin of
   both.

Stability testbench on the macro
   The stability testbench breaks the loops inside the channel, so it places
   the blocks one by one and has no place for the macro. In the macro's
   configuration signoff refused its rows for holding only kit cells. The
   macro runs the closed-loop testbench instead, whose 12 dB bandwidth at
   ss_hot is 7.15 MHz with the wires between the blocks and without them
   (the run named in the README).

Summing nodes loaded unequally in the macro
   The vgp riser passes under the hold's 10 pF capacitor, whose bottom plate
   is vss, and the vgn riser over the hold's devices. The two summing nodes
   differ by 7.2 fF in the macro against 0.9 fF in the blocks alone.
   That is too small to matter (``doc/layout.rst``), so it was left.

Decoder flow failed under the parallel sign-off
   To bring CI nearer its 30 minutes, the sign-off runs two configurations
   at a time under ``make -j 2``. The flow testbench of
   ``signoff/hayslew.toml`` then inherited make's jobserver, the flow's own
   make ran its steps in parallel, and one step found no floorplan to read,
   so that run of CI failed at the flow rows after 31 minutes.
   ``flow/run.sh`` now clears make's inherited flags before it starts the
   flow.

Decoder under its load
----------------------

Figures of this section come from ``signoff sim`` of the named testbench on
the extracted blocks during the repair, and from the flow's own timing,
unless a run of .ci/run is named.

Decoder drivers sized for 20 fF
   The constraint file loaded each decoder output with 20 fF, while the tap
   switches' gates put up to 1.594 pF on sel0 and 1.586 pF on sel6 at
   ff_cold, 0.447 pF on sel12, 0.306 pF on pdo and 0.256 pF on pdb. The flow
   kept sg13g2_buf_1, rated for 0.3 pF, on every output, and with the
   measured loads the routed decoder had -2.014 ns of setup slack at its slow
   corner and 5 to 7 capacitance and slew violations. The flow's own
   rows passed because the constraint was their only load, and the
   whole-circuit testbenches hold the code static. The constraint now takes
   each output's load from the testbench's largest figure with the macro's
   wires added, the flow puts sg13g2_buf_8 on sel0, sel6 and pdb and
   sg13g2_buf_4 on sel12 and pdo, and the measured loads leave 4.28 ns. A
   development deck of the extracted channel at ss_hot puts the selects 0.76
   to 1.00 ns after an edge on gain0 through an sg13g2_buf_1. The larger
   drivers leak more: the decoder's cells draw 197 nA at ff_hot with pd
   high (``pd_leakage``), and the power-down current at ff_hot with 0.25 V
   in rose from 0.737 uA in the run of .ci/run on commit e5ae6fb to
   0.863 uA in the run named in the README, against 1 uA. The decoder's
   extraction now holds 128 transistors against 60, and one run of the
   function testbench at tt took 109 s against 91 s with the earlier
   decoder, one after the other on the same machine.

Decoder pins moved with its cells
   With the new loads the flow's pin placer put sel0, sel12, gain0 and gain1
   on other edges, and the macro script stopped because the decoder had no
   sel12 on Metal3 at its east edge. ``flow/pins.tcl`` now fixes every pin
   where it stood, so the macro's wires and its LEF are unchanged.

Wide-line spacing inside sg13g2_buf_2
   The resizer first drove sel12 and pdo with sg13g2_buf_2. Its output line
   is 0.565 um wide and runs 1.23 um at 0.18 um from the cell's own Metal1,
   which the decoder's ``wide_spacing`` row (``layout/rules.py``, M1.e,
   0.22 um) counted twice. The kit's deck as signoff runs it does not flag
   such spacing (``signoff/pending``). The flow now keeps off sg13g2_buf_2.
   Of 23 of the kit's cells measured alone (buffers, inverters and two- and
   three-input gates), it was the only one that broke the rule.
