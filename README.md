# Hayslew

Hayslew is a fully differential baseband variable-gain amplifier for the receive path of a radio on IHP SG13G2. It sits between the downconversion mixer and the ADC, takes the mixer's output at a 0.3 V common mode, amplifies it by 0, 6 or 12 dB, and drives the ADC's 2 pF sampling capacitors at a 0.5 V common mode. It has 12 nV/rtHz of input noise at 1 MHz and 5 MHz of bandwidth at 12 dB, and runs on sg13_lv devices from 1.08 to 1.32 V over -40 to 85 C.

The amplifier is a three-stage nested-Miller OTA whose stage currents are set by the lower-bound slew-rate method ("Design for Slew-Rate in Multi-Stage CMOS OTAs", Sections II and III), applied by `design/slew_bound.py` to the circuit's own operating point at each corner.

```
        100 R
 inp o--/\/\--+--[ inp string: 30 rsil units, taps for 12, 6, 0 dB ]--> outn
                        |sw12 |sw6 |sw0      (exactly one switch on)
                        +-----+----+------ vgp --------+
 inn o--/\/\--+--[ inn string, the same ]-------------|--> outp
                        +-----+----+------ vgn ----+   |
 gain[1:0] o--[gain_decode]-- sel0, sel6, sel12    |   |
                                        +----------v---v----------+
 iref o--[bias]-- vbp, vbn ------------>| ota  stage 1 PMOS pair  |--o outp  2 pF
 vocm o--[cmfb]-- cmc ----------------->|      stage 2 NMOS pair x|--o outn  2 pF
                                        |      stage 3 PMOS CS    |
                                        +-------------------------+
```

## Results

<!-- results: written by doc/update_results.py -->

From the run of .ci/run on a fresh clone of commit 39fff08 (2026-12-25), whose sign-off ended SIGNOFF OPEN. Every figure comes from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB bandwidth at 12 dB | at least 5 | 6.5119 | MHz | ss_hot | 6.5119 | 11.958 | met on the schematic |
| phase margin of the differential loop at 0 dB | at least 55 | 64.849 | deg | ff_hot | 64.849 | 69.521 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 50 | 70.667 | deg | ff_cold | 70.667 | 97.243 | met on the schematic |
| peak differential dV/dt of a 0.8 V output step at 0 dB, the lesser of both edges | at least 25 | 40.008 | V/us | ss_hot | 40.008 | 89.908 | met on the schematic |
| input-referred differential noise at 1 MHz and 12 dB, gain network included, source excluded | at most 12 | 11.617 | nV/rtHz | ss_hot | 7.5573 | 11.617 | met on the schematic |
| stretch: input-referred noise at 1 MHz and 12 dB | at most 9 | 11.617 | nV/rtHz | ss_hot | 7.5573 | 11.617 | missed on the schematic (stretch) |
| HD3 of a 0.8 Vppd output at 1 MHz and 12 dB, from transient | at most -45 | -79.861 | dBc | ff_hot | -92.229 | -79.861 | met on the schematic |
| stretch: HD3 of a 0.8 Vppd output at 1 MHz and 12 dB | at most -55 | -79.861 | dBc | ff_hot | -92.229 | -79.861 | met on the schematic (stretch) |
| input offset sigma, untrimmed, from a schematic mismatch run | at most 3 | 1.1317 | mV | tt, sigma of 30 samples | 1.1317 | 1.1317 | met on the schematic |
| power from the supply at the typical corner | at most 2.4 | 2.0004 | mW | tt | 2.0004 | 2.0004 | met on the schematic |
| largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit, typical corner | at most 0.2 | 0.072718 | dB | tt | 0.072718 | 0.072718 | met on the schematic |
| largest error of the 0, 6 and 12 dB steps at 1 MHz, whole circuit | at most 0.5 | 0.20628 | dB | ff_hot | 0.040788 | 0.20628 | met on the schematic |
| distance of the output common mode from 0.5 V, whole circuit | at most 20 | 7.2037 | mV | ff_hot | 1.6855 | 7.2037 | met on the schematic |
| time from the end of the supply ramp until both outputs stay within 10 mV of their final values | at most 10 | 0.091284 | us | ss_hot | 0 | 0.091284 | met on the schematic |
| the design script's lower-bound slew rate over the transient slew rate | at most 1 | 0.8471 |  | ff_hot | 0.3733 | 0.8471 | met on the schematic |
| the node that limits the slew rate, 1 to 3, as the design script names it | no limit | 3 |  | tt | 1 | 3 | measured on the schematic (stretch) |
| the model's slew rate against the transistors' at the same corner | at most 15 |  | % |  |  |  | not measured |
| failures of the self-checking bench and of the reset test, where an unknown output counts | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the gain decoder's routed layout, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the gain decoder's routed layout, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the gain decoder's layout | at most 0 |  |  |  |  |  | not measured |
| stage-1 tail VSD - VDsat at code 00 | at least 50 | 64.243 | mV | ss_hot | 64.243 | 388.62 | met on the schematic |
| current that the vocm pin sinks from the CMFB dividers | at most 5 | 4.1249 | uA | ff_hot | 1.3274 | 4.1249 | met on the schematic |
| on-resistance of the 0 dB switch | at most 60 | 41.924 | ohm | ss_hot | 13.988 | 41.924 | met on the schematic |
| peak positive common-mode loop gain of the Miller paths with the CMFB held | at most 0.5 | 0.044966 |  | ss_cold | 0.020043 | 0.044966 | met on the schematic |
| DC gain of the common-mode loop | at least 40 | 42.437 | dB | ff_cold | 42.437 | 43.784 | met on the schematic |
| 1 where a common-mode current kick does not die away | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

<!-- end of results -->

Every row is judged on the schematic, with estimated wire loads. The OTA's layout and its extraction, the Verilog-A model, the decoder's RTL and flow, the planted faults and the datasheet are not built yet; they and the missed stretch row are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, and ground |
| inp, inn | input | differential input at 0.3 V common mode, driven through 100 ohm per side |
| outp, outn | output | 0.5 V common mode, 2 pF per side, outp - outn = +G (inp - inn), G at the pins |
| vocm | input | output common-mode reference, 0.5 V; it sinks the CMFB dividers' current, at most 5 uA (1.3 to 4.1 uA over the corners in the run named under Results, schematic), so drive it from at most 2 kohm, which moves the output common mode by about 8 mV at most |
| iref | input | 20 uA, sunk into a diode-connected NMOS |
| gain1, gain0 | input | static gain code, CMOS levels: 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB |

The gain is defined at the pins. From a source with 100 ohm per side it is lower by the input divider: by 0.42, 0.62 and 1.01 dB at 0, 6 and 12 dB at the typical corner (function testbench, `gain_source_db_*`, in the run named under Results, schematic). At code 00 each input pin carries about 11 uA of DC current out of the amplifier into the mixer (`i_inp_ua`, same run). At code 10 it is about 50 uA, the string's 0.2 V over 4 kohm, and at code 01 near zero, because the shunt there holds the summing node at the input common mode.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | circuit/ota.spice | PMOS input pair with self-biased NMOS loads, tailed NMOS second stage with self-biased PMOS loads and crossed outputs, class-A PMOS output stage with fixed and CMFB-controlled sinks, cap_cmim Miller capacitors |
| cmfb | circuit/cmfb.spice | differential-difference amplifier with rhigh input dividers, driving the controlled stage-3 sinks |
| bias | circuit/bias.spice | NMOS and PMOS gate lines from iref |
| gain_network | circuit/gain_network.spice | one 30-unit rsil string a side with NMOS tap switches, and switched shunt strings that lower the summing node at 0 and 6 dB |
| gain_decode | circuit/gain_decode.spice | kit standard cells, gain1 and gain0 to one-hot sel0, sel6, sel12 |
| hayslew | circuit/hayslew.spice | top level |

Every block is a hand-written SPICE subcircuit with the reason for each size beside the device and estimated wire loads (the kit's `cparasitic`). The testbenches are plain ngspice decks under `bench/`.

## Slew-rate design

`bench/slew_bound.sh` writes the whole circuit's operating point at code 00 for each corner, and `design/slew_bound.py` takes from it each node's least available current and its equivalent shunt, feedback and nested capacitance ("Design for Slew-Rate in Multi-Stage CMOS OTAs", Section II, equations 3 to 11). It prints the three node rates, the lower bound and the slowest node, and with `--target` the stage currents that reach a target rate. The tail and stage-3 currents are held to the script's figures for 25 V/us at every corner (`make slew-currents`, on the operating points of the run named under Results, schematic): at ss_hot the tail needs 343 uA and carries 441 uA, and at ss_cold stage 3 needs 360 uA a side and carries 381 uA. Stage 2 is set by the main loop's phase margin, far above the 23 uA that its node needs. The bound stays below the transient slew rate at every corner, as the row `slew_bound_ratio` requires.

The slew row takes the peak of d(outp - outn)/dt. Part of that peak is the recovery from the step that the gain network feeds straight through to the outputs, so the slew testbench also prints the mean rate from 20 to 80 % of each edge, which is at least 27.5 V/us (ss_hot, same run, schematic).

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 and the sign-off command `signoff`, which the project uses to run every testbench at every corner and to judge the figures against the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine, run the whole circuit's function testbench at the typical corner (the three gains at the pins and the output common mode):

    make function

and the tests and the sign-off run, as CI does:

    bash .ci/run

`make test` runs the same without installing anything. `make slew-currents` prints the stage currents that the design script asks for at 25 V/us, from the operating points of the last sign-off run.
