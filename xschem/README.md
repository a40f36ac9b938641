# Hayslew xschem symbol

hayslew.sym places one Hayslew channel in an xschem schematic. Its pins are the ports of `.subckt hayslew` in circuit/hayslew.spice, in the same order, and each instance is netlisted as a call of that subcircuit.

| Pin | Direction | Connect to |
|---|---|---|
| inp, inn | in | mixer outputs, 0.3 V common mode, through 100 ohm a side |
| outp, outn | out | ADC inputs, 2 pF a side |
| vocm | in | output common-mode reference, 0.5 V |
| iref | in | 20 uA bench current into the pin |
| gain1, gain0 | in | gain code, 00 is 0 dB, 01 is 6 dB, 10 and 11 are 12 dB |
| pd | in | power-down, high or open is off |
| vdd, vss | inout | 1.08 to 1.32 V supply, and ground |

## Netlist

The symbol's spice_sym_def writes one `.include` of circuit/hayslew.spice into the netlist, found from the folder that holds hayslew.sym (`../circuit/hayslew.spice`). The netlist gets the absolute path, so you can simulate it from any folder. If you copy the symbol into a library of your own, change that relative path in spice_sym_def to point at your copy of circuit/hayslew.spice. xschem reads the `.subckt` line of the included file and orders each instance's nets by pin name, so the file must exist when you netlist.

You still have to add the kit's models and standard cells to your simulation, as the testbenches under bench/ do through signoff.

hayslew_example.sch connects the channel to supplies, vocm, iref, gain code 01, pd held low and the 2 pF loads, with every net labelled as its port. To netlist it without a display, run

    make symbol

which writes build/xschem/hayslew_example.spice through netlist.sh and fails when xschem fails, reports a missing symbol or include, or writes no netlist. In your own flow, add this folder to XSCHEM_LIBRARY_PATH, as xschemrc here does.
