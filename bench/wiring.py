#!/usr/bin/env python3
"""Hayslew wiring capacitance of the channel's main nets"""

import argparse
import os
import re
import sys
from pathlib import Path

NETS = ("vgp", "vgn", "outp", "outn")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnau]?)$", re.IGNORECASE)


class BadInput(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise BadInput(f"{where}: cannot read the capacitance '{text}'")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def read_cells(path, cells):
    """Add {subcircuit: (ports, capacitors, instances)} of a netlist file; the first definition stands."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadInput(f"{path}: cannot read ({error.strerror})") from None
    current = None
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = None if words[1] in cells else ([w for w in words[2:] if "=" not in w], [], [])
            if current is not None:
                cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("c"):
            if len(words) < 4:
                raise BadInput(f"{path}:{number}: short capacitor line")
            current[1].append((words[1], words[2], value(words[3].split("=")[-1], f"{path}:{number}")))
        elif current is not None and keyword.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            current[2].append((nets[:-1], nets[-1]))


def capacitances(paths, cell):
    """Total capacitance on each net of a subcircuit, to ground and to every other net.

    Capacitors inside the subcircuits that it instantiates count on the nets that
    their ports join, so a top level of extracted blocks gives the blocks' own wiring.
    """
    cells = {}
    for path in paths:
        read_cells(path, cells)
    if cell not in cells:
        raise BadInput(f"no subcircuit {cell} in {', '.join(map(str, paths))}")
    totals = {}

    def add(name, mapping):
        ports, capacitors, instances = cells[name]
        for first, second, farads in capacitors:
            for net in {mapping.get(first), mapping.get(second)} - {None}:
                totals[net] = totals.get(net, 0.0) + farads
        for nets, model in instances:
            if model in cells:
                inner = dict(zip(cells[model][0], (mapping.get(net) for net in nets)))
                add(model, {port: net for port, net in inner.items() if net is not None})

    ports, capacitors, instances = cells[cell]
    local = {net for first, second, _ in capacitors for net in (first, second)}
    local |= {net for nets, _ in instances for net in nets}
    add(cell, {net: net for net in local | set(ports)})
    return totals


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="*", help="netlists to read after $SIGNOFF_NETLIST, such as the top level")
    parser.add_argument("--cell", default="hayslew")
    arguments = parser.parse_args(argv)
    netlists = ([os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else []) + arguments.netlists
    if not netlists:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    print(f"wiring: reading {', '.join(netlists)}", file=sys.stderr)
    try:
        totals = capacitances(netlists, arguments.cell)
    except BadInput as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    missing = [net for net in NETS if net not in totals]
    if missing:
        print(f"wiring: no capacitance on {', '.join(missing)} in {arguments.cell}", file=sys.stderr)
        return 1
    for net in NETS:
        print(f"c_{net}_ff = {totals[net] * 1e15:.4g}")
    print(f"c_summing_difference_ff = {abs(totals['vgp'] - totals['vgn']) * 1e15:.4g}")
    print(f"c_output_difference_ff = {abs(totals['outp'] - totals['outn']) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
