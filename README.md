# Hayslew

Hayslew is a fully differential baseband variable-gain amplifier for the receive path of a radio on IHP SG13G2. It sits between the downconversion mixer and the ADC, takes the mixer's output at a 0.3 V common mode, amplifies it by 0, 6 or 12 dB, and drives the ADC's 2 pF sampling capacitors at a 0.5 V common mode. It has 12 nV/rtHz of input noise at 1 MHz and 5 MHz of bandwidth at 12 dB, and runs on sg13_lv devices from 1.08 to 1.32 V over -40 to 85 C. It takes an input common mode from 0.25 to 0.35 V and a vocm from 0.45 to 0.55 V, rejects a common-mode sine on its inputs by at least 60 dB at 100 kHz and 1 MHz, recovers from a six-fold overload within 0.3 us, and powers down to under 0.9 uA from one pin.

The amplifier is a three-stage nested-Miller OTA whose stage currents are sized with the lower-bound slew-rate method ("Design for Slew-Rate in Multi-Stage CMOS OTAs", Sections II and III), applied by `design/slew_bound.py` to the circuit's own operating point at each corner. Every block is drawn: the analog ones in KLayout from the kit's PCells, the gain decoder by the stock OpenROAD flow. Every row of the specification is judged with each block simulated from its extracted layout, and the whole channel is assembled as one macro, 332 by 768 um, with a LEF abstract and an xschem symbol, whose own configuration runs the function and bandwidth rows on its extraction with the wires between the blocks.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the gain codes, the conditions of use, the results and the main curves. This page describes the design and how to run its checks.

```
        100 R
 inp o--/\/\--+--[ inp string: 30 rsil units, taps for 12, 6, 0 dB ]--> outn
                        |sw12 |sw6 |sw0      (exactly one switch on)
                        +-----+----+------ vgp --------+
 inn o--/\/\--+--[ inn string, the same ]-------------|--> outp
                        +-----+----+------ vgn ----+   |
               [vg_hold] sources into vgp, vgn     |   |
      while a copy of stage 1 runs short of VSD    |   |
 gain[1:0] o--[gain_decode]-- sel0, sel6, sel12    |   |
 pd o---------[ flow's GDS ]-- pdo, pdb            |   |
                                        +----------v---v----------+
 iref o--[bias]-- vbp, vbn ------------>| ota                     |--o outp  2 pF
                                        |  stage 1 PMOS pair      |
 vocm o--[cmfb]-- cmc ----------------->|  stage 2 NMOS pair, x   |--o outn  2 pF
                                        |  stage 3 PMOS CS        |
                                        +-------------------------+
 every block drawn; the channel is one macro (layout/hayslew.py) with a LEF and an xschem symbol
```

## Results

<!-- results: written by doc/update_results.py -->

From the run of .ci/run on a fresh clone of commit 6bd55fb (2026-12-26, 52.2 minutes), whose sign-off of every configuration (bias, cmfb, gain_decode, gain_network, hayslew, macro, ota, skew, vg_hold) ended SIGNOFF PASS. Every block, the bias, gain network, summing-node hold and decoder among them, is simulated from its extracted layout, and the top level joins the blocks' extractions without the wires between them, which the macro's own configuration adds. The model's row sets the Verilog-A model beside those transistors, the logic row runs the decoder's RTL, the flow rows come from the decoder's routed layout, and the decode_timing rows time that layout with the load that the extracted blocks hang on its outputs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth at 12 dB | at least 5 | 7.1493 | MHz | ss_hot | 7.1493 | 13.079 | met |
| phase margin of the differential loop at 0 dB | at least 55 | 60.331 | deg | ff_hot | 60.331 | 66.297 | met |
| phase margin of the common-mode feedback loop | at least 50 | 64.584 | deg | ff_cold | 64.584 | 97.365 | met |
| peak differential dV/dt of a 0.8 V output step at 0 dB, the lesser of both edges | at least 25 | 59.122 | V/us | ss_hot | 59.122 | 116.44 | met |
| input-referred differential noise at 1 MHz and 12 dB, gain network included, source excluded | at most 12 | 11.05 | nV/rtHz | ss_hot | 6.8695 | 11.05 | met |
| stretch: input-referred noise at 1 MHz and 12 dB | at most 9 | 11.05 | nV/rtHz | ss_hot | 6.8695 | 11.05 | missed (stretch) |
| HD3 of a 0.8 Vppd output at 1 MHz and 12 dB, from transient | at most -45 | -80.225 | dBc | ss_cold | -92.637 | -80.225 | met |
| stretch: HD3 of a 0.8 Vppd output at 1 MHz and 12 dB | at most -55 | -80.225 | dBc | ss_cold | -92.637 | -80.225 | met (stretch) |
| input offset sigma, untrimmed, from a schematic mismatch run | at most 3 | 0.9276 | mV | tt, sigma of 30 samples | 0.9276 | 0.9276 | met |
| power from the supply at the typical corner | at most 2.4 | 2.1366 | mW | tt | 2.1366 | 2.1366 | met |
| largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit, typical corner | at most 0.2 | 0.0296 | dB | tt | 0.0296 | 0.0296 | met |
| largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit | at most 0.5 | 0.070139 | dB | ss_hot | 0.013501 | 0.070139 | met |
| distance of the output common mode from 0.5 V, whole circuit | at most 20 | 3.3685 | mV | ff_hot | 0.5097 | 3.3685 | met |
| time from the end of the supply ramp until both outputs stay within 10 mV of their final values | at most 10 | 0.48725 | us | ss_cold | 0 | 0.48725 | met |
| the design script's lower-bound slew rate over the transient slew rate | at most 1 | 0.8997 |  | ss_cold | 0.7961 | 0.8997 | met |
| the node that limits the slew rate, 1 to 3, as the design script names it | no limit | 1 |  | tt | 1 | 1 | measured (stretch) |
| the model's slew rate against the transistors' at the same corner | at most 15 | 4.629 | % | ss_cold | 1.869 | 4.629 | met |
| failures of the self-checking bench and of the reset test, where an unknown output counts | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the gain decoder's routed layout, slow and fast corners | at least 0 | 4.2142 | ns | tt | 4.2142 | 4.2142 | met |
| worst hold slack of the gain decoder's routed layout, slow and fast corners | at least 0 | 4.0936 | ns | tt | 4.0936 | 4.0936 | met |
| routing and antenna violations of the gain decoder's layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| stage-1 tail VSD - VDsat, every gain code | at least 50 | 64.178 | mV | ss_hot | 64.178 | 389.71 | met |
| input-pair VSD - VDsat, every gain code | at least 50 | 67.313 | mV | ff_hot | 67.313 | 228.84 | met |
| differential rate from 10 to 90 % of a 0.8 V output step at 0 dB, the lesser of both edges | at least 25 | 28.049 | V/us | ss_hot | 28.049 | 46.939 | met |
| 1 where the design script's slowest node is not the one that runs out of current in the transient | at most 0 | 0 |  | tt | 0 | 0 | met |
| current that the vocm pin sinks from the CMFB dividers | at most 5 | 2.0516 | uA | ff_hot | 0.66192 | 2.0516 | met |
| peak positive common-mode loop gain of the Miller paths with the CMFB held | at most 0.5 | 0.21446 |  | ss_cold | 0.020156 | 0.21446 | met |
| DC gain of the common-mode loop | at least 40 | 42.714 | dB | ss_hot | 42.714 | 45.031 | met |
| 1 where a common-mode current kick does not die away | at most 0 | 0 |  | tt | 0 | 0 | met |
| stage-2 pair VDS - VDsat, every gain code | at least 25 | 90.968 | mV | ss_hot | 90.968 | 501.7 | met |
| stage-2 tail VDS - VDsat, every gain code | at least 25 | 42.832 | mV | ss_cold | 42.832 | 117.18 | met |
| stage-1 tail VSD - VDsat, every gain code, input common mode 0.25 and 0.35 V | at least 25 | 38.535 | mV | ss_hot vcm_in=0.35 | 38.535 | 411.05 | met |
| input-pair VSD - VDsat, every gain code, input common mode 0.25 and 0.35 V | at least 25 | 56.706 | mV | ff_hot vcm_in=0.25 | 56.706 | 253.01 | met |
| stage-2 tail VDS - VDsat, every gain code, input common mode 0.25 and 0.35 V | at least 25 | 40.634 | mV | ss_cold vcm_in=0.35 | 40.634 | 117.34 | met |
| stage-2 pair VDS - VDsat, every gain code, input common mode 0.25 and 0.35 V | at least 25 | 90.568 | mV | ss_hot vcm_in=0.25 | 90.568 | 502.2 | met |
| largest error of the 0, 6 and 12 dB steps, input common mode 0.25 and 0.35 V | at most 0.5 | 0.07039 | dB | ss_hot vcm_in=0.35 | 0.013337 | 0.07039 | met |
| input offset sigma, untrimmed, from a schematic mismatch run, input common mode 0.25 and 0.35 V | at most 3 | 0.93277 | mV | tt vcm_in=0.25, sigma of 30 samples | 0.92354 | 0.93277 | met |
| phase margin of the differential loop at 0 dB, input common mode 0.25 and 0.35 V | at least 55 | 60.326 | deg | ff_hot vcm_in=0.25 | 60.326 | 66.417 | met |
| phase margin of the common-mode feedback loop, input common mode 0.25 and 0.35 V | at least 50 | 62.581 | deg | ff_cold vcm_in=0.25 | 62.581 | 98.444 | met |
| input-referred differential noise at 1 MHz and 12 dB, input common mode 0.25 and 0.35 V | at most 12 | 11.317 | nV/rtHz | ss_hot vcm_in=0.25 | 6.8698 | 11.317 | met |
| phase margin of the summing-node hold with the main loop closed, every gain code, zero where a kick into the summing nodes does not die away | at least 50 | 100.1 | deg | ss_hot vcm_in=0.25 | 100.1 | 110.26 | met |
| stage-1 tail VSD - VDsat, every gain code, vocm 0.45 and 0.55 V | at least 25 | 51.701 | mV | ss_hot vocm=0.55 | 51.701 | 403.04 | met |
| input-pair VSD - VDsat, every gain code, vocm 0.45 and 0.55 V | at least 25 | 61.389 | mV | ff_hot vocm=0.45 | 61.389 | 240.3 | met |
| stage-2 tail VDS - VDsat, every gain code, vocm 0.45 and 0.55 V | at least 25 | 41.612 | mV | ss_cold vocm=0.55 | 41.612 | 117.32 | met |
| stage-2 pair VDS - VDsat, every gain code, vocm 0.45 and 0.55 V | at least 25 | 90.815 | mV | ss_hot vocm=0.45 | 90.815 | 501.96 | met |
| distance of the output common mode from vocm, whole circuit, vocm 0.45 and 0.55 V | at most 20 | 4.3945 | mV | ss_hot vocm=0.55 | 0.2488 | 4.3945 | met |
| largest error of the 0, 6 and 12 dB steps, slow devices at 1.32 V and 85 C | at most 0.5 | 0.052459 | dB | ss_hot vdd=1.32 | 0.052459 | 0.052459 | met |
| largest error of the 0, 6 and 12 dB steps, every one of 30 mismatch samples | at most 0.5 | 0.038786 | dB | tt sample 5 | 0.020266 | 0.038786 | met |
| distance of the output common mode from 0.5 V, every one of 30 mismatch samples | at most 20 | 8.8456 | mV | tt sample 22 | 0.3814 | 8.8456 | met |
| supply current with pd high and with pd open, every gain code, last microsecond of 20 us in power-down | at most 1 | 0.85162 | uA | ff_hot | 0.0019268 | 0.85162 | met |
| supply current with pd high and with pd open, every gain code, input common mode 0.25 and 0.35 V | at most 1 | 0.86308 | uA | ff_hot vcm_in=0.25 | 0.0018701 | 0.86308 | met |
| time from the falling edge of pd until both outputs stay within 10 mV of the working state, every gain code | at most 2 | 0.83202 | us | ss_cold | 0.50719 | 0.83202 | met |
| distance of the outputs' common mode from the input pins' in power-down, every gain code | at most 10 | 1.891 | mV | ff_hot | 0.3921 | 1.891 | met |
| capacitance on vgp inside the drawn blocks, the wires between them left out | no limit | 160.1 | fF | tt | 160.1 | 160.1 | measured (stretch) |
| capacitance on outp inside the drawn blocks, the wires between them left out | no limit | 127.8 | fF | tt | 127.8 | 127.8 | measured (stretch) |
| worst setup slack of the gain decoder's routed layout, slow and fast corners, each output loaded by the channel's capacitance on it | at least 0 | 4.2802 | ns | ff_cold | 4.2802 | 4.3944 | met |
| worst hold slack of the gain decoder's routed layout, slow and fast corners, each output loaded by the channel's capacitance on it | at least 0 | 4.0833 | ns | ss_hot | 4.0833 | 4.0856 | met |
| gain decoder cells loaded beyond their Liberty tables' capacitance or slew, each output loaded by the channel's capacitance on it | at most 0 | 0 |  | tt | 0 | 0 | met |
| largest capacitance that the channel hangs on a gain decoder output, codes 00, 01, 10 and power-down, at 1 MHz | no limit | 1.503 | pF | tt | 1.406 | 1.594 | measured (stretch) |
| time after a 2 us burst at six times full scale until the differential output is within 1 % of full scale of its linear value and the output common mode within 10 mV of 0.5 V | at most 1 | 0.268 | us | ss_hot | 0.169 | 0.268 | met |
| rejection of a common-mode sine on both mixer outputs at 100 kHz and 1 MHz, referred to the gain at the pins, 12 dB, least of 10 mismatch samples | at least 60 | 70.285 | dB | tt sample 1 | 70.285 | 86.832 | met |

<!-- end of results -->

Every block of `signoff/hayslew.toml` is simulated from its extracted layout, so signoff labels its rows as met on the extraction. That configuration's top level joins the blocks' extracted netlists without the wires between the blocks, which only the macro's configuration has. Each drawn block has a configuration of its own that checks DRC, LVS and extraction, runs a row on the block alone at the five corners, and measures the project's layout rules; in the run named above each ended SIGNOFF PASS:

| Configuration | Own rows over the five corners (the worst, or the range) | Area (um2) |
|---|---|---|
| signoff/ota.toml | open-loop DC gain 69.1 dB (at least 60) | 48,094 |
| signoff/cmfb.toml | gain from output common mode to `cmc` 33.8 dB (at least 30) | 6,566 |
| signoff/bias.toml | stage-1 tail finger 9.76 to 11.55 uA (9 to 12.5), sink unit 18.5 to 19.6 uA (17 to 21), lines in power-down 0.033 uA (at most 0.1) | 7,370 |
| signoff/vg_hold.toml | current at 0.40 V 0.69 uA (at most 2), at 0.25 V 63.3 uA (at least 40), side difference 5.9 % over 30 samples (at most 8) | 25,450 |
| signoff/gain_network.toml | tap ratio error 0.0018 dB (at most 0.02), 0 dB switch 53.0 ohm at a 0.40 V summing node (at most 60) | 42,630 |
| signoff/gain_decode.toml | high select 0.032 mV under vdd, low select 0.005 mV (each at most 10), no wrong select | 13,354 |
| signoff/macro.toml | gain error 0.070 dB (at most 0.5), 12 dB bandwidth 7.15 MHz (at least 5), on the whole extracted macro | 255,165 |

The planted layout faults of the OTA (a Miller capacitor half with its plates reversed) and of the gain network (two string units wired to the other side's tap) are caught by LVS. The bias's two planted faults now change its layout with its schematic, and the start-up and slew-rate rows of `signoff/hayslew.toml` catch them on the extraction.

The rows of the project's own design review are in the same table: the headroom of both stages' pairs and tails at every gain code, also at the ends of the input common-mode range (0.25 and 0.35 V) and of the vocm range (0.45 and 0.55 V), the gain error, offset, noise and both loops' phase margins at the ends of the input range, the output common mode at the ends of the vocm range, the rejection of input common mode over 10 mismatch samples, the summing-node hold's phase margin, the power-down supply current (also at the ends of the input range), wake time and rest level, the overload recovery, the 10-90 % slew rate, the agreement of the design script's slowest node with the transient's, the common-mode loop, the crossing of slow devices with the highest supply, and the function over 30 mismatch samples. The model's row compares the Verilog-A model with the transistors, the logic row runs the decoder's RTL, the three flow rows judge the decoder's routed layout, and the decode_timing rows time that layout with the capacitance that the extracted blocks hang on its outputs (up to 1.59 pF on sel0 and sel6), which `flow/constraint.sdc` also gives the flow. A small configuration of kind models, `signoff/skew.toml`, holds the four headroom figures to 25 mV at the skewed process corners (slow NMOS with fast PMOS at 85 C, fast NMOS with slow PMOS at -40 C, each at 1.08 and 1.32 V) and at 0.25, 0.3 and 0.35 V in; it ended SIGNOFF PASS in the run named above. The missed noise stretch row, a gap in the kit's DRC deck as signoff runs it, and a fault in signoff's naming of extracted nets that the decoder's netlist works round are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, and ground |
| inp, inn | input | differential input at 0.25 to 0.35 V common mode (0.3 V nominal), driven through 100 ohm per side |
| outp, outn | output | 0.5 V common mode, 2 pF per side, outp - outn = +G (inp - inn), G at the pins |
| vocm | input | output common-mode reference, 0.45 to 0.55 V (0.5 V nominal); it sinks the current of the CMFB's vocm divider, at most 5 uA (0.66 to 2.05 uA over the corners in the run named under Results), so drive it from at most 2 kohm, which moves the output common mode by about 4.1 mV at most |
| iref | input | 20 uA, sunk into a diode-connected NMOS |
| gain1, gain0 | input | static gain code, CMOS levels: 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB |
| pd | input | power-down, CMOS level, high is off; a weak pull-up powers an open pin down, and draws 0.30 to 1.06 uA while the pin is held low |

The gain is defined at the pins. From a source with 100 ohm per side it is lower by the input divider: by 0.42, 0.62 and 1.01 dB at 0, 6 and 12 dB at the typical corner (function testbench, `gain_source_db_*`, in the run named under Results). Each input pin carries DC current out of the amplifier into the mixer, because the summing nodes sit above the input's common mode: 22.0, 32.8 and 48.9 uA at codes 00, 01 and 10 at tt with 0.3 V in (`i_inp_ua_*`, same run). It grows as the input common mode falls, and where the summing-node hold sources current into the summing nodes, to 94.2 uA at code 10 with 0.25 V in (ff_hot), the most over every run of the function testbench in that run. A development run of the whole channel's schematic at slow NMOS with fast PMOS, 1.32 V and 85 C gave 127 uA with 0.25 V in.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuit/ota.spice, drawn by layout/ota.py | PMOS input pair with self-biased NMOS loads, tailed NMOS second stage with self-biased PMOS loads and crossed outputs, class-A PMOS output stage with fixed and CMFB-controlled sinks, cap_cmim Miller capacitors in halves |
| cmfb | circuit/cmfb.spice, drawn by layout/cmfb.py | differential-difference amplifier with rhigh dividers of the outputs and one of vocm, driving the controlled stage-3 sinks; the dividers' supply end is switched off, the load diodes pulled to vdd and cmc clamped in power-down |
| bias | circuit/bias.spice, drawn by layout/bias.py | NMOS and PMOS gate lines from iref, taken to their rails in power-down, and the pd pin's pull-up |
| vg_hold | circuit/vg_hold.spice, drawn by layout/vg_hold.py | summing-node hold: a copy of one half of stage 1 with its gates on the summing nodes, a slow comparator of the copy's tail node with its load's gate, and two degenerated PMOS sources that feed both summing nodes while the copy runs short of VSD |
| gain_network | circuit/gain_network.spice, drawn by layout/gain_network.py | one 30-unit rsil string a side with NMOS tap switches, and switched rsil shunts that pull the summing node at codes 00 and 01 down to its level at 12 dB |
| gain_decode | rtl/gain_decode.sv, circuit/gain_decode.spice, laid out by the flow | gain1 and gain0 to one-hot sel0, sel6, sel12, sel12 alone while pd is high, and pd with its complement for the blocks; the netlist is the flow's, written by flow/netlist.py |
| hayslew | circuit/hayslew.spice, assembled by layout/hayslew.py | top level; the macro places the blocks and types the wires between them |

Every analog block is a hand-written SPICE subcircuit with the reason for each size beside the device. No block carries estimated wire loads, because every one is simulated from its extraction. The decoder's netlist is generated: the flow's routed cells as a transistor view, whose wiring comes from the extraction of the flow's GDS. The testbenches are plain ngspice decks under `bench/`, and the command testbenches (`slew_bound`, `headroom`, `model`, `logic`, `flow`, `layout_rules`) are shell scripts that run ngspice, Icarus or the flow, the analog ones through the sign-off command's netlists.

## Layout

Each analog block is drawn by a short KLayout script under `layout/` on the kit's SG13_dev PCells, with wires typed in the script, and written to `build/gds/` (`make layout`). The OTA's input pair is common-centroid, cross-coupled over two rows with dummies and a guard ring, and each Miller capacitor is split in two halves placed crosswise. The gain network's two strings are interleaved unit by unit in one column with dummies at both ends, each tap's switch stands beside its tap, and its summing-node trunks are mirror images that line up with the OTA's. The bias's mirrors and the hold's sources and copy pair are matched with dummies. The decoder's layout is the stock flow's GDS. Every port of every block is a pin at the block's edge, or on a trunk that the macro reaches from above.

`layout/hayslew.py` assembles the channel macro, `build/gds/hayslew.gds`, and writes its LEF abstract, `build/lef/hayslew.lef` (`make macro`). The OTA is in the middle with the CMFB below it, the summing-node hold and the gain network above it on its centre line, so the two summing-node risers are straight and mirror images, and the bias and the decoder are placed to the west. vdd and vss come in on TopMetal2 at the south edge with the outputs and vocm, inp and inn at the north edge, and iref, pd and the gain code at the west edge. `doc/layout.rst` gives every block's floor plan, matching and sign-off, and the macro's floor plan, wiring capacitance and pins.

![Channel macro](doc/hayslew_layout.png)

`xschem/hayslew.sym` places the channel in an xschem schematic, with its pins in the order of the subcircuit's ports and a netlist line that calls `circuit/hayslew.spice` (`xschem/README.md`). `make symbol` netlists the example `xschem/hayslew_example.sch` without a display, and `tests/test_symbol.py` checks that the netlisted instance's nets are the subcircuit's ports in order and that a symbol with two pins exchanged fails.

`layout/rules.py` measures two of the kit's rules on each drawn block and on the macro: LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. It runs as the `layout_rules` testbench of every drawn block. As signoff runs the kit's DRC deck, planted wide-line spacing errors gave no marker, so this script is the only check of those rules; that gap stands in `signoff/pending` under `wide_metal_spacing_deck`.

## Slew-rate design

`bench/slew_bound.sh` writes the whole circuit's operating point at code 00 for each corner, and `design/slew_bound.py` takes from it each node's least available current and its equivalent shunt, feedback and nested capacitance ("Design for Slew-Rate in Multi-Stage CMOS OTAs", Section II, equations 3 to 11). Node 1's current is the pair's real split for the step's differential input, taken from a spare OTA whose gates see the step through a spare gain network, the network's current is taken at mid-edge, and the stage-3 driver's peak current comes from spare OTAs with stage 2 fully steered. The script prints the three node rates, the lower bound and the slowest node, and with `--target` the stage currents that reach a target rate. The testbench also runs the step itself and names the node whose devices run out of current, which must be the script's slowest node (row `slowest_node_agreement`). Node 1 is the slowest at every corner.

The bound is compared with the 10-90 % rate of the step, as the paper's Table IX does, and stays 10 to 20 % under it (row `slew_bound_ratio`, 0.80 to 0.90 in the run named under Results). The 10-90 % rate is at least 28.0 V/us (ss_hot). The tail is set at twelve bias units for that transient rate with the headroom rows met. For a bound of 25 V/us the script asks for a tail of 500 uA at ss_hot, where the tail carries 479 uA (`make slew-currents`, same run), and the trial of thirteen units in `doc/failures.rst` shows what more tail current costs in headroom. Stage 3 carries 394 to 471 uA a side against the 259 to 305 uA the script asks for, and stage 2 is set by the main loop's phase margin, far above the 19 to 21 uA that its node needs.

The specification's slew row takes the peak of d(outp - outn)/dt, which includes the recovery from the step that the gain network feeds straight through to the outputs. The testbench prints the 10-90 % rate beside it, and the project's row `slew_rate_1090` holds it to 25 V/us at every corner.

## Model

`model/hayslew.va` is a Verilog-A model of the whole amplifier, compiled with OpenVAF (`make model`). It carries the gain network with its three steps selected by the select pins, the OTA as three nodes with a limited current into each node's capacitance and the Miller capacitors between them, the common-mode feedback as a loop to vocm, and the noise of the input stage and of every resistor. It takes the decoder's pd, which turns its stage currents and its common-mode feedback off. It does not carry the summing-node hold. It uses only continuous-time constructs. Its card is written at each corner by `design/model_card.py` from the same operating point that the design script reads, with the node currents and capacitances that the script takes from the transistors. `bench/model.sh` runs the specification's 0.8 V step on the transistors and on the model at each corner and prints the model's error on the peak rate and on the 10-90 % rate, the larger of which is the row `model_slew_error`, the model's gain at each code and its input noise at 1 MHz beside the transistors'. The model's long records, the slew rate against load, the output noise at each code and a two-tone test, run outside CI (`make records`, `doc/records.rst`).

## Decoder logic and flow

`rtl/gain_decode.sv` is the decoder's RTL. `bench/logic.sh` runs its reset test in Icarus, which fails on any unknown output once the inputs are defined, and a testbench in which ngspice's `d_cosim` runs the RTL under Icarus and drives the model's selects, checking the gain at each of the four codes and that exactly one select is high, and with pd high that sel12 alone is high and the outputs rest at the input common mode (row `logic_bench`). `flow/run.sh` takes the RTL through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5 % derate against a virtual clock, prints the worst setup and hold slack and the routing and antenna violations (rows `flow_setup_slack`, `flow_hold_slack`, `flow_violations`), copies the routed GDS to `build/gds/gain_decode.gds`, and writes the routed netlist as a transistor view of kit cells. That view is committed as `circuit/gain_decode.spice` (`make decode-netlist`), and the sign-off's `rebuilt` check compares it with the flow's fresh one, so every testbench of the whole circuit runs the decoder that the flow built.

## Input range, power-down and overload

The summing-node hold keeps the input pair in saturation down to 0.25 V of input common mode. At 12 dB the summing nodes would otherwise follow about 0.78 of an input shift, and the pair had -10.4 mV of margin at 0.25 V with slow NMOS and fast PMOS at 1.32 V and 85 C. The hold carries a copy of one half of stage 1 (a tail of three stage-1 tail fingers, two input-pair fingers with their gates on the summing nodes, and a load at the stage-1 load's current density), so the copy's tail node and load sit where the input pair's do. A comparator with a 10 pF capacitor sets the two sources' current until the copy's tail node stands at 1.52 times its load's gate, which keeps about 55 to 100 mV of VSD - VDsat on the input pair over corners and skews. The level depends on no pin, so it does not follow vocm, and the hold rests off wherever the input pair has its headroom. It only sources current, so at the high end the stage-1 tail carries the shift.

The hold's loop crosses over near 1 kHz, far below the band, because its two sources differ by about 2 % and would turn any common-mode current that they answer into differential output. `bench/cmrr.sp` drives the same sine on both mixer outputs at 12 dB and prints the rejection at 100 kHz and 1 MHz, referred to the gain at the pins, with the differential PSRR beside it; the row `cmrr` holds the least of 10 mismatch samples at tt to 60 dB. The price of the slow loop is the hold's settling: after wake it reaches its level about 0.4 ms later (a development run at ss_hot with 0.25 V in, code 10: its current within 10 % after 327 us, the summing nodes within 2 mV after 392 us), and until then the input pair has the headroom it has without the hold. The loop is judged by `bench/hold_stability.sp` with the main loop closed (row `hold_phase_margin`); where the hold rests off at the row's input common mode, the testbench steps the input down 25 mV at a time until the loop is active. The hold's current noise takes 2.93 nV/rtHz of the input-referred noise at 12 dB at ss_hot with 0.3 V in and 3.88 with 0.25 V in (noise testbench, `vn_hold_nv`, a share added in power, in the run named under Results).

With pd high or open, the decoder selects the 12 dB tap alone, the bias lines go to their rails, the CMFB's dividers are opened at their supply end, and cmc and the stage-2 and stage-3 gates are clamped, so the outputs rest at the input common mode through the strings. `bench/power_down.sp` holds the channel in power-down for 20 us at each gain code, with pd driven and with pd open, and reads the supply current over the last microsecond (row `pd_supply_current`, at most 1 uA, and `pd_supply_current_input_range` at 0.25 and 0.35 V in), the outputs' rest level against the inputs (`pd_output_rest`) and the wake time after pd falls (`pd_wake_time`, at most 2 us), judging the working state on absolute values as the start-up testbench does.

`bench/pd_leakage.sp` splits the power-down supply current by block at the operating point with pd high: each block on a supply of its own, and the decoder's pd and select lines through ammeters, so the gate tunnelling that those lines feed reads apart. It runs the whole top level beside the split and stops with an error where the two disagree. No row reads it; run it with `signoff sim signoff/hayslew.toml pd_leakage --corner ff_hot --samples 0 --at vcm_in=0.25`.

`bench/overload.sp` runs a 2 us burst at six times full scale at 12 dB and measures the time until the differential output is back within 1 % of full scale of a run without the burst and the output common mode within 10 mV of 0.5 V (row `overload_recovery`, at most 1 us). The datasheet gives the figures at each corner.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its `d_cosim` Icarus bridge, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), xschem for the symbol's test (CI installs Debian's where the machine has none) and the sign-off command `signoff`, which the project uses to check the drawn blocks and to run every testbench at every corner and judge the figures against the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine, run the whole circuit's function testbench at the typical corner (the three gains at the pins and the output common mode); it builds the layouts, the decoder's flow and the macro first, and took 98 s on a fresh clone of commit e5ae6fb:

    make function

and the tests and the sign-off run, as CI does:

    bash .ci/run

`make test` runs the same without installing anything; it builds the layouts, the model and the decoder's flow first. `make layout` builds only the GDS files and the macro's LEF (`make macro` the macro alone), `make model` the compiled model and `make flow` the decoder's routed layout and netlist, `make symbol` netlists the xschem example, and `make logic` runs the decoder's testbenches. `make curves` draws the datasheet's curves and `make records` runs the model's long records; both install matplotlib and NumPy in a virtual environment under `build/`. `make crossings` runs the short testbenches at the crossings of the supply, temperature and process ranges, the skewed process corners among them (`doc/crossings.rst`). `make slew-currents` prints the stage currents that the design script asks for at 25 V/us, from the operating points of the last sign-off run.
