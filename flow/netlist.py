"""Hayslew gain decoder transistor view from the flow's netlist"""

import argparse
import math
import os
import re
import sys

PORTS = ("gain1", "gain0", "pd", "sel0", "sel6", "sel12", "pdo", "pdb", "vdd", "vss")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap)_")


class NetlistError(Exception):
    pass


def read_lines(path):
    """Lines of a SPICE or CDL file with continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines]


def subcircuit_pins(path):
    """Pin order of each .subckt in a library."""
    pins = {}
    for line in read_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def read_cdl(path, name):
    """Ports and instances of one subcircuit of write_cdl's output."""
    ports = None
    instances = []
    for line in read_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != name:
                raise NetlistError(f"{path}: unexpected subcircuit {words[1]}")
            if ports is not None:
                raise NetlistError(f"{path}: {name} given twice")
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            return ports, instances
        elif words[0][0] in "Xx" and ports is not None:
            if len(words) < 3:
                raise NetlistError(f"{path}: short instance line {line!r}")
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"{path}: unparsed line {line!r}")
    raise NetlistError(f"{path}: no complete subcircuit {name}")


def read_spef_caps(path):
    """Total capacitance of each net in farads, from a SPEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    scales = {"FF": 1e-15, "PF": 1e-12}
    if not unit or unit.group(2).upper() not in scales:
        raise NetlistError(f"{path}: no capacitance unit in fF or pF")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(PORTS|D_NET)", text, flags=re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1]
            elif words:
                raise NetlistError(f"{path}: unparsed name map line {line!r}")
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE):
        net = names.get(key, key).replace("\\", "")
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: unparsed capacitance of {net}: {value!r}")
        if not math.isfinite(farads) or farads < 0:
            raise NetlistError(f"{path}: capacitance of {net} is {value}")
        caps[net] = farads
    if not caps:
        raise NetlistError(f"{path} has no nets")
    return caps


def local(net):
    return SUPPLIES.get(net, net)


def build(cdl, masters, cells, spef, name, generator):
    ports, instances = read_cdl(cdl, name)
    if sorted(local(port) for port in ports) != sorted(PORTS):
        raise NetlistError(f"{cdl}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    master_pins = subcircuit_pins(masters)
    cell_pins = subcircuit_pins(cells)
    caps = read_spef_caps(spef)

    # keep the logic cells, each checked against the simulated library
    kept = []
    dropped = 0
    for instance, nets, master in instances:
        if PHYSICAL_ONLY.match(master):
            dropped += 1
            continue
        if master not in cell_pins:
            raise NetlistError(f"{master} of {instance} is not in {cells}")
        if master_pins.get(master) != cell_pins[master]:
            raise NetlistError(f"{master}: pin order differs between {masters} and {cells}")
        if len(nets) != len(cell_pins[master]):
            raise NetlistError(f"{instance}: {len(nets)} nets for the {len(cell_pins[master])} pins of {master}")
        kept.append((instance, [local(net) for net in nets], master))
    if not kept:
        raise NetlistError(f"{cdl}: no logic cells")

    # check the extraction against the routed nets
    signals = sorted({net for _, nets, _ in kept for net in nets} - {"vdd", "vss"})
    missing = [net for net in signals if net not in caps]
    if missing:
        raise NetlistError(f"{spef} has no capacitance for {' '.join(missing)}")
    wiring = sum(caps[net] for net in signals)

    # Give Yosys's inner nets (_0_) a leading letter. The extraction's net
    # names lose their outer underscores, and _0_ became ngspice's ground.
    inner = {net: "n" + net.strip("_") for net in signals if not net[0].isalpha()}
    if len(set(inner.values())) < len(inner) or set(inner.values()) & set(signals):
        raise NetlistError(f"{cdl}: renaming {' '.join(sorted(inner))} would join nets")
    kept = [(instance, [inner.get(net, net) for net in nets], master) for instance, nets, master in kept]

    # The drawn decoder's extraction gives the wires, and LVS refuses the
    # ideal capacitors that once stood for them, so no wire load is written.
    lines = [
        "* Hayslew gain decoder",
        f"* Generated by {generator} from the flow's routed netlist;",
        "* do not edit by hand, run make flow and copy build/flow/gain_decode.spice here.",
        "",
        f".subckt {name} {' '.join(PORTS)}",
        "",
        "* cells of the routed layout",
    ]
    for instance, nets, master in kept:
        lines.append(f"{instance} {' '.join(nets)} {master}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(kept), dropped, len(signals), wiring


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cdl", required=True, help="write_cdl output of the final database")
    parser.add_argument("--masters", required=True, help="the kit's CDL of the standard cells")
    parser.add_argument("--cells", required=True, help="the kit's SPICE of the standard cells")
    parser.add_argument("--spef", required=True, help="the flow's final SPEF, checked against the routed nets")
    parser.add_argument("--name", default="gain_decode")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text, cells, dropped, nets, wiring = build(args.cdl, args.masters, args.cells, args.spef,
                                                   args.name, "flow/netlist.py")
    except NetlistError as error:
        print(f"netlist.py: failed: {error}", file=sys.stderr)
        return 1
    temporary = args.out + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.out)
    print(f"netlist.py: wrote {args.out}, {cells} cells, {dropped} fill or decap cells left out")
    print(f"netlist.py: no wire loads written, the extraction holds {wiring * 1e15:.3f} fF on {nets} signal nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
