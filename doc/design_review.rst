Design review
=============

The plan of Hayslew was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through it (headroom, range, stability
and start-up at the worst corner, with real loads and parasitics) and reported
only faults they could show. A second review of the plan against the
specification added four cases (S1 to S4), and a review of the first cut of
the whole circuit, by reading its netlists and testbenches and working the
design script by hand, added five more (R1 to R5). A review of the drawn
channel, by reading its netlists, testbenches and layouts and running single
testbenches at corners outside the project's set, added R6 to R10, and a
review of the plan for power-down and the input range added P1 to P4. A
review of the robust channel, by reading its netlists and testbenches and
running single testbenches over mismatch samples and at the ends of the
conditions of use, added R11 to R16. The table keeps each finding, the fix
and the run that covers it. The figures of R11 to R17 are from the sign-off
run named in the README, those of R6 to P4 from the run of .ci/run on commit
15dd535, before the hold was redesigned, and those of the rows above them
from the run of .ci/run on commit bdd15c5, before stage 2 was re-centred and
the hold added; the README's table gives every row's current figure. Both runs simulate the OTA and the CMFB from their extracted layouts
and the other blocks from their schematics, at the five corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot) unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - Common-mode positive feedback through Cm1: with mirrored currents the
       Cm1 path gains about 1.5 for common mode, and a trial build with
       54 and 100 kohm midpoint pairs oscillated in common mode at 15.6 MHz.
     - high
     - Midpoint pairs of 2 x 10 kohm. Stage 2 is a tailed NMOS pair, which
       passes no common mode, so the Cm1 path is removed at its cause
       (see S1). The CMFB acts on part of the stage-3 sinks.
     - Stability testbench: ``pm_cmfb_deg`` (the lower of the margins at the
       outputs and at the CMFB output), ``cm_miller_net``, the common-mode
       kick and ``cm_growth``. Met: 65 to 95 degrees, net Miller gain 0.015 to
       0.15, the kick decays to 0.024 to 0.041 of its first peak, no growth.
   * - 2
     - The CMFB pairs cannot sense the low half of the output swing: an
       output at 0.3 V leaves an NMOS sense device -150 mV of headroom at
       ss_cold.
     - high
     - rhigh dividers take all four DDA inputs a third of the way to vdd;
       the pairs are not degenerated.
     - Function testbench: ``vocm_error_mv`` at 0.8 Vppd (at most 7.3 mV)
       and ``vocm_swing_mv``, the worst output common-mode shift of a DC sweep
       over the 0.8 Vppd output range at 0 dB (at most 11.7 mV, at ss_cold).
   * - 3
     - Stage-1 tail headroom at ss_cold, 1.08 V and code 00: gate 0.40 V plus
       VSG plus the tail leaves no margin.
     - medium
     - Tail of 960 um by 0.5 um, pair with its well at the source, and the
       virtual ground lowered at codes 00 and 01 by switched rsil shunts of
       6.3 and 14.1 kohm, so every code holds the summing node at 0.345 V
       (see R5).
     - Headroom testbench: ``tail_margin_mv``, the least over the three
       codes, held by the project's row ``tail_headroom`` (at least 50 mV).
       Met: 71.4 mV at ss_hot. The first cut without the shunts gave -4 and
       -15 mV at code 00.
   * - 4
     - The input-pair pole at the virtual ground costs the 0 dB phase margin
       (a trial build gave 47.6 degrees).
     - high
     - Stage 2 near 120 uA, Cm2 0.6 pF a side and Cm1 13.5 pF; the shunts
       at code 00 also lower the loop's crossover. The wider pair of R5
       raised the OTA input capacitance to about 2.9 pF.
     - Stability testbench at code 00: ``pm_main_deg`` 59.5 to 65.5 degrees,
       ``cin_ota_pf`` 2.67 to 2.99 pF.
   * - 5
     - Gain measured from the source misses the gain rows by up to 1 dB.
     - medium
     - Gain is taken at the pins; the loss from the source is a datasheet
       figure.
     - Function testbench: ``gain_error_db`` at the pins (at most 0.072 dB, ss_hot),
       and ``gain_source_db_*`` reported. The measurement has known-answer
       tests on an ideal stand-in (tests/test_benches.py).
   * - 6
     - Noise budgeted with nominal rsil at 85 C.
     - high
     - Loads of 2 um at gm/Id 5.4, pair at gm/Id 11.5 at ss_hot, noise
       judged at ss_hot.
     - Noise testbench with ``vn_network_nv``, ``vn_switch_nv`` and
       ``vn_ota_nv``. Met: 10.68 nV/rtHz at ss_hot (network 7.4, switch 1.7,
       OTA 7.5). The 9 nV/rtHz stretch row is missed; its four attempts are
       in ``signoff/pending``.
   * - 7
     - The 0 dB switch barely turns on at ss_cold.
     - medium
     - Switches of 100 um by 0.5 um.
     - Switch testbench on the drawn gain network alone
       (``bench/switch_on.sp``), with the summing node at 0.40 V, more than
       the channel gives that switch: ``ron_sw0_ohm`` 15.5 to 53.0 ohm, held by
       the project's row ``switch_resistance`` of
       ``signoff/gain_network.toml`` (at most 60 ohm, the noise budget's
       figure).
   * - 8
     - Differential polarity drawn two ways.
     - low
     - Connection table by net name; inp's string ends at outn.
     - Function testbench: the signed gain (a wrong sign adds 100 dB to
       ``gain_error_db``) and ``polarity_vod_mv``, the output of a 10 mV
       differential operating point (+9.3 to +9.6 mV).
   * - 9
     - The network's DC current was left out.
     - low
     - Budgeted in stage 3; the input pins' current is a datasheet figure.
     - Function testbench: ``i_inp_ua`` at code 00 (17 to 33 uA out of each
       pin).
   * - 10
     - A loop-gain method can pass a failing amplifier: a plain voltage break
       read 61 degrees where the true margin was 47.6.
     - high
     - Tian's double injection with zero-valued probes: differential at the
       OTA gates, common mode at the outputs and at the CMFB output, and a
       common-mode current kick.
     - Stability testbench, with its arithmetic checked on ideal blocks with
       hand answers (tests/test_loop_gain.py). ``kick_decay`` at most 0.041.
   * - 11
     - The CMFB has too little DC gain for the 20 mV row.
     - medium
     - The CMFB drives the gates of part of the stage-3 sinks from a
       compensated high-impedance output (see S2).
     - Stability testbench: ``dc_cm_db`` 44.1 to 45.0 dB; function
       testbench ``vocm_error_mv`` at most 7.3 mV.
   * - S1
     - The budgeted stages break the common-mode rule: the two Miller paths
       net 0.89 to 1.17 against 0.5, and a larger Cm2 costs the main margin.
     - high
     - A capacitor from each output to the stage-1 midpoint cancelled Cm1
       only below the midpoint pole and left a +13.5 dB common-mode
       resonance near 20 MHz, so stage 2 became a tailed pair instead.
     - Stability testbench: ``cm_miller_net``, the peak positive
       common-mode loop gain with the CMFB held, 0.015 to 0.15, held by the
       project's row ``cm_miller_rule`` (at most 0.5).
   * - S2
     - The CMFB cannot reach 40 dB through the stage-2 load midpoint, because
       each output is loaded by its 4 kohm string.
     - medium
     - The CMFB drives part of the stage-3 sinks (about half their current)
       from a high-impedance output compensated by 1.5 pF from each output.
     - Stability testbench: ``dc_cm_db``, as for finding 11, held by the
       project's row ``cm_loop_dc_gain`` (at least 40 dB).
   * - S3
     - The common-mode margin depends on where the loop is opened.
     - medium
     - Both probes are measured, and ``pm_cmfb_deg`` is the lower; a kick
       that does not decay sets it to 0.
     - Stability testbench: ``pm_cm_out_deg`` and ``pm_cm_cmc_deg``, and
       tests of both orders and of a growing kick; the project's row
       ``cm_kick_growth`` fails on a kick that does not die away.
   * - S4
     - The vocm pin must sink the divider current, which the port table
       omitted and the testbenches hid.
     - medium
     - The vocm dividers have ten times the resistance of the output
       dividers, from the same rhigh units, so the pin sinks 1.3 to 4.1 uA.
       The port table gives the current and a 2 kohm source limit, and
       every testbench drives vocm through 2 kohm.
     - Every testbench; ``output_common_mode`` at most 7.3 mV with the
       2 kohm source, and the project's row ``vocm_pin_current`` (at most
       5 uA) on the function testbench's ``i_vocm_ua``.
   * - R1
     - The slew row's peak is mostly recovery from the step that the gain
       network feeds straight through: the output first moves 77 mV the
       wrong way at tt, and the peak comes 6 ns later while stage 1
       recovers. At ss_hot the output slews at about 29 V/us while the peak
       read 40.
     - high
     - The specification's peak figure stays. The slew testbench also prints
       the 10-90 % rate of each edge and the lesser.
     - Slew testbench: ``sr_1090_vus``, held by the project's row
       ``slew_rate_1090`` (at least 25 V/us). Met: 28.8 V/us at ss_hot. With
       the tail halved in a scratch copy it fell to 12.7 V/us while the peak
       row still passed.
   * - R2
     - The design script's bound lay above the real slewing rate (ratio 1.17
       at ss_hot against the steady rate), and the row hid it by dividing by
       the peak. The pair keeps 27 to 45 uA of its tail at 0 dB, so the tail
       is never fully steered.
     - high
     - The bound is compared with the 10-90 % rate, as the slew-rate paper's
       Table IX does, and node 1's current is the pair's split for the
       step's differential input, from a spare OTA whose gates see the step
       through a spare gain network.
     - Slew-bound testbench: ``bound_ratio`` 0.83 to 0.91 (row
       ``slew_bound_ratio``, at most 1). Known answers for the new terms in
       tests/test_slew_bound.py.
   * - R3
     - The script took the network's end-of-edge current through the whole
       edge and a driver peak of twice its quiescent current, so it named
       node 3 at four corners while the transient showed stage 1 out of
       current.
     - medium
     - The network's current is taken at mid-edge and the stage-3 driver's
       peak from spare OTAs with stage 2 fully steered. The testbench names
       the node whose devices run out of current in the transient.
     - Slew-bound testbench: ``slowest_node`` and ``tran_slowest_node`` are
       node 1 at every corner, held by the project's row
       ``slowest_node_agreement``. Tests with the slowest node neither the
       one with least current nor the one with least capacitance, in both
       orders.
   * - R4
     - The start-up testbench could not fail: with IREF at zero it reported
       0 us, both outputs at 0.286 V, because it judged settling against the
       same run's end and IREF was on before the supply rose.
     - high
     - IREF ramps with the supply, and the final state is judged against
       absolute values: output common mode within 20 mV of 0.5 V,
       differential output within 50 mV, supply current from 1.3 to 2.2 mA.
       A wrong state reports 19 us.
     - Start-up testbench: at most 0.15 us (ss_cold). With IREF at zero in a
       scratch copy it reports 19 us and fails. The planted fault
       ``tests/faults/bias_gate.patch`` (a bias mirror's gate on its drain)
       is caught by the row ``startup`` in the sign-off run's faults check.
   * - R5
     - The input pair was at the edge of saturation: 21.8 mV of VSD - VDsat
       at ss_hot and code 00, 0.3 mV at code 01, and -35 mV at ff_hot and
       code 01. The tail had 45 mV at code 10, which the tail row, at code
       00 only, did not see.
     - medium
     - Stage-1 loads of 30 um for lower drains, a pair of 360 um in 20 um
       fingers, a stage-2 pair in weak inversion so that its tail keeps its
       headroom, and every code's summing node at 0.345 V. Cm1 and Cm2 were
       resized for the phase margin (``doc/failures.rst``).
     - Headroom testbench, from devices found by their connections on the
       extracted netlist: ``pair_margin_mv`` at least 64.0 mV (ff_hot) and
       ``tail_margin_mv`` at least 71.4 mV (ss_hot), the least over the
       three codes, held by the project's rows ``pair_headroom`` and
       ``tail_headroom`` (at least 50 mV).
   * - R6
     - Headroom was never judged at the skewed process corners nor in stage 2:
       the input pair kept 30.1 mV at sf, 1.32 V, 85 C and code 10, the stage-2
       pair 20.8 mV at ss_hot and the stage-2 tail 33.9 mV at fs, 1.08 V, -40
       C, none of them held by a row.
     - high
     - Stage 2 re-centred: loads of 52 um and stage-3 mirrors of 192 um, both
       in their old fingers so the stage-3 current is unchanged, and a 216 um
       stage-2 pair. Four skewed crossings added to ``make crossings``.
     - Headroom testbench: rows ``pair2_headroom`` and ``tail2_headroom`` (at
       least 25 mV) at the five corners, and ``signoff/skew.toml``, whose rows
       hold the four figures to 25 mV at sf and fs at both supply ends and at
       0.25, 0.3 and 0.35 V in. Met: stage-2 pair at least 91.0 mV (ss_hot) and
       stage-2 tail 42.5 mV (ss_cold) at 0.3 V; at the skews stage-1 tail at
       least 60.8 mV (fs_cold_lv, 0.35 V), input pair at least 36.7 mV
       (sf_hot_hv, 0.25 V), stage-2 tail at least 47.1 mV (fs_cold_lv, 0.35 V),
       stage-2 pair at least 151.5 mV (sf_hot_lv, 0.25 V).
   * - R7
     - The input common-mode range was neither stated nor held: with 0.25 V in,
       the input pair left saturation at sf, 1.32 V, 85 C (-8.6 mV), and with
       0.35 V the tail kept 37.8 mV at ss_hot.
     - high
     - The range is 0.25 to 0.35 V. The summing-node hold (``vg_hold``) sources
       current into vgp and vgn until their common mode reaches 0.7 of the
       outputs', so the pair keeps its margin at the low end. It only sources,
       so the tail carries the high end.
     - Headroom and function testbenches at 0.25 and 0.35 V, every corner: the
       four ``*_headroom_input_range`` rows (at least 25 mV) and
       ``gain_error_input_range`` (at most 0.5 dB). Met: stage-1 tail at least
       38.5 mV (ss_hot, 0.35 V), input pair at least 71.5 mV (ff_hot, 0.25 V),
       stage-2 tail at least 40.6 mV (ss_cold, 0.35 V), stage-2 pair at least
       90.8 mV (ss_hot, 0.25 V), gain error at most 0.057 dB. The hold's loop:
       ``hold_phase_margin`` (at least 50 degrees) at least 76.1 degrees
       (ff_cold, 0.25 V).
   * - R8
     - The model's row compared the peak rate only, which is mostly recovery
       from feedthrough: with the tail halved the 10-90 % rate fell to 12.7
       V/us while the peak still agreed.
     - medium
     - The row's figure is the larger of the peak and the 10-90 % errors.
     - Model testbench: ``sr_error_pct``. With node 1's current halved in the
       card writer, at ss_hot, the peak error read 6.6 % and the 10-90 % error
       48.4 %, so the row read 48.4 % and missed. Met: at most 4.85 % (ff_hot).
   * - R9
     - Overload was not described: a 2 us burst at six times full scale swung
       the output common mode from 0.284 to 0.591 V.
     - medium
     - The overload testbench measures the recovery. It first missed at ff_hot
       (4.6 us) because the output common mode sat 8 mV high from the vocm pin
       current through 2 kohm; one vocm divider now feeds both reference gates
       of the CMFB, which halves that current.
     - Overload testbench: ``overload_recovery`` (at most 1 us, differential
       output within 1 % of full scale of the linear run and output common mode
       within 10 mV of 0.5 V). Met: at most 0.275 us (ss_hot).
   * - R10
     - ``make function`` stopped at once on a fresh clone for want of the
       layouts, and ran 32 simulations when given them.
     - high
     - ``make function`` builds the layouts and runs the typical corner alone,
       without mismatch samples.
     - A fresh clone's ``make function`` printed the three gains and the output
       common mode in 32 s.
   * - P1
     - Moving the summing node only trades the pair's margin for the tail's:
       two 50 mV rows over the range would need 178 mV where the worst corner
       has about 101.
     - high
     - Rows of 25 mV at the range's ends and at the skews; the hold holds the
       low end from below. Its noise and power have their own lines.
     - As R7. The hold's share of the noise at 12 dB is printed by the noise
       testbench (``vn_hold_nv``); the noise row (at most 12 nV/rtHz) reads
       11.08 nV/rtHz at ss_hot, where the hold's share is 2.98, and power at tt
       2.147 mW.
   * - P2
     - The stage-2 pair and tail share one stack of about 80 mV at slow and
       1.08 V.
     - medium
     - Rows of 25 mV on each, and stage 2 re-centred (R6).
     - ``pair2_headroom`` and ``tail2_headroom``, as R6.
   * - P3
     - Power-down would leave the gain shunts on at codes 00 and 01, which
       would pull the outputs to 0.225 V and draw 36 uA from each input pin.
     - high
     - The decoder forces sel12 alone while pd is high.
     - Logic testbench and reset test over every pd and code (row
       ``logic_bench``, 0 failures); ``pd_supply_current`` at every code. With
       pd no longer forcing sel12 in a scratch copy the logic bench counted 520
       failures.
   * - P4
     - Two nodes would float in power-down: cmc, which could pull the outputs
       low, and an open pd pin, which would sit mid-rail.
     - high
     - cmc and the stage-2 and stage-3 gates are clamped, and the pd pin has a
       weak pull-up.
     - Power-down testbench, every corner and code, pd high and pd open:
       ``pd_supply_current`` (at most 1 uA) at most 0.965 uA (ff_hot),
       ``pd_wake_time`` (at most 2 us) at most 0.81 us (ss_cold), and
       ``pd_output_rest`` (at most 10 mV) at most 1.93 mV (ff_hot). In
       development runs on an earlier bias revision, without the pull-up the
       open pin sat at 0.7 V and drew 31.6 uA at tt, and without the cmc clamp
       the outputs rested 25.7 mV from the input pins. The planted fault
       ``tests/faults/pd_divider_switch.patch`` is caught by
       ``pd_supply_current``.
   * - R11
     - The offset testbench stepped its 10 mV around 0.3 V, so at 0.25 V in
       its two operating points sat 50 mV apart in common mode and each
       sample's offset was scaled by up to 12 %.
     - low
     - The step is taken around the input common mode.
     - Offset testbench: ``offset_sigma_input_range`` (at most 3 mV, sigma
       of 30 samples, 0.25 and 0.35 V). Met: 0.933 mV (0.25 V). With the step
       made 0.5 V wide in a scratch copy the gain read 47.5 instead of 0.951.
   * - R12
     - The power-down current was met by 0.1 % at the input range's low end:
       0.999 uA at ff_hot with 0.25 V in.
     - high
     - The leakage is split by block (``pd_leakage`` testbench). The 12 dB
       switches, which are on in power-down, are 66 by 0.25 um, the clamps
       and the bias's pd switches 0.13 um long, the tail-line mirror's source
       goes to the reference diode, the CMFB's load diodes are pulled to vdd,
       and the hold's driver has a series switch.
     - Power-down testbench: ``pd_supply_current_input_range`` (at most
       1 uA, 0.25 and 0.35 V). Met: 0.863 uA (ff_hot, 0.25 V), and
       ``pd_supply_current`` 0.852 uA (ff_hot). The split at ff_hot with
       0.25 V in, from ``signoff sim`` of ``pd_leakage`` on the same circuit
       (no row reads it): OTA 550 nA, decoder and its lines 242 to 248 nA, CMFB 40 nA,
       hold 23 nA, bias 3 nA.
   * - R13
     - The main and CMFB phase margins were judged at 0.3 V in only; the CMFB
       margin read 58.0 degrees at ff_cold, code 00, 0.25 V in.
     - medium
     - None needed; the margins are held at both ends.
     - Stability testbench: ``phase_margin_main_input_range`` (at least 55
       degrees) and ``phase_margin_cmfb_input_range`` (at least 50). Met:
       60.33 degrees (ff_hot, 0.25 V) and 62.58 degrees (ff_cold, 0.25 V).
   * - R14
     - The noise was judged at 0.3 V in only, where the first hold sourced
       least: 11.36 nV/rtHz at ss_hot with 0.25 V in, of which the hold gave
       3.95; power 2.276 mW at tt with 0.25 V in.
     - medium
     - The hold now sources only where the input pair runs short of VSD.
     - Noise testbench: ``noise_1mhz_input_range`` (at most 12 nV/rtHz).
       Met: 11.32 nV/rtHz (ss_hot, 0.25 V), of which the hold gives 3.88.
       Power testbench: 2.137 mW at tt, and 2.161 mW with 0.25 V in
       (``power_low_input_mw``, printed).
   * - R15
     - The first hold turned input common mode into differential output: a
       common-mode sine gave 35.8 to 60.8 dB of rejection over 10 samples,
       because its two sources answered each swing within a 2 to 3 MHz loop
       and differ by about 2 %.
     - high
     - The hold's error amplifier runs on about 70 nA into 10 pF, so its loop
       crosses over at 0.4 to 2.6 kHz, far below the band. Its settling after
       power-up or wake now takes about 0.4 ms (392 us at ss_hot with 0.25 V
       in, a development run), which the
       datasheet states.
     - cmrr testbench: ``cmrr`` (at least 60 dB at 100 kHz and 1 MHz, least
       of 10 samples at tt). Met: 70.3 dB with every block drawn; the first
       hold read 33.2 dB in the same testbench (a development run).
       The differential PSRR is set by mismatch, spreads widely between
       samples and is not specified. With the sine made
       differential in a scratch copy the testbench read -119.8 dB. The hold
       stability testbench now steps the input common mode down until the
       hold is active: ``hold_phase_margin`` at least 100.1 degrees (ss_hot,
       0.25 V); with the comparator's tail cut in a scratch copy it read 0.
   * - R16
     - The first hold's floor was 0.7 of the outputs' common mode, so it
       followed vocm: at vocm 0.55 V the stage-1 tail kept 33 mV at ss_hot,
       and each input pin sent 202.6 uA into the mixer at ff_cold with
       0.25 V in.
     - medium
     - vocm's range is stated (0.45 to 0.55 V). The hold compares the tail
       node and the load of a copy of one half of stage 1, so it holds the
       input pair's VSD and takes nothing from vocm.
     - Headroom testbench at vocm 0.45 and 0.55 V, every corner
       (``*_headroom_vocm_range``, at least 25 mV): stage-1 tail 51.7 mV
       (ss_hot, 0.55 V), input pair 61.4 mV (ff_hot, 0.45 V), stage-2 tail
       41.6 mV, stage-2 pair 90.8 mV. Function testbench:
       ``output_common_mode_vocm_range`` (at most 20 mV from vocm) 4.4 mV.
       The input pin current is at most 94.2 uA over every run of the
       function testbench (ff_hot, 0.25 V in, code 10).
       Because the hold now answers the summing nodes' level at DC, and that
       level follows the outputs' common mode through the strings, the
       common-mode loop's DC gain fell from 46.6 to 42.7 dB at ss_hot
       (``cm_loop_dc_gain``, at least 40 dB), and the output common mode over
       30 mismatch samples reads 8.8 mV against 7.1 mV before
       (``output_common_mode_mismatch``, at most 20 mV).
   * - R17
     - The decoder was constrained for 20 fF outputs. The switches load sel0
       and sel6 with 1.59 pF, leaving -2.01 ns of setup slack.
     - low
     - Constraint loads from the measured capacitance.
     - ``decode_timing``: setup slack 4.28 ns, no drive violation.
